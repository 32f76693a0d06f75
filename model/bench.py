# Model bench: ladder model against the transistor filter at one corner

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure, parameters, spice
from .harmonic import thd_db
from .ladder import N3, Ladder

THD_FREQ = 2e6
THD_AMPLITUDE = 0.2
AC_GRID = measure.log_grid(100e3, 100e6, 100)
NOISE_GRID = measure.log_grid(*measure.NOISE_BAND, 20)


def build_ladder(corner, admittance, caps, cubic=None, noise=None):
    unit = parameters.slice_at(admittance, cubic, noise)
    slices = {name: unit for name in "ABCD"}
    return Ladder(slices=slices, caps=caps, temp_c=corner.temp)


def model_edge(ladder):
    gain = 20 * np.log10(np.abs(ladder.response(AC_GRID)))
    return measure.passband_edge(AC_GRID, gain), gain


def model_figures(ladder):
    edge, gain = model_edge(ladder)
    noise_psd = ladder.input_noise_psd(NOISE_GRID)
    harmonics = ladder.harmonics(THD_FREQ, THD_AMPLITUDE)
    return {
        "edge": edge,
        "stopband_db": measure.stopband_db(AC_GRID, gain, edge),
        "noise_uv": np.sqrt(measure.integrate_noise(NOISE_GRID, noise_psd)) * 1e6,
        "thd_dbc": thd_db(harmonics, N3),
    }


def run(corner):
    start = time.time()
    print(f"model: corner {corner.name}, {corner.vdd} V, {corner.temp} C", flush=True)

    # the transistor trim and the slice sweep run side by side, one ngspice thread each
    with ThreadPoolExecutor(max_workers=2) as pool:
        trim_job = pool.submit(parameters.transistor_filter, corner)
        admittance_job = pool.submit(parameters.slice_ac, corner)
        code, freq, gain, trim_edge = trim_job.result()
        admittances = admittance_job.result()
    print(f"model: trim chose code {code} at {trim_edge / 1e6:.4f} MHz", flush=True)

    with ThreadPoolExecutor(max_workers=2) as pool:
        cubic_job = pool.submit(parameters.slice_dc, corner, code)
        noise_job = pool.submit(parameters.slice_noise, corner, code)
        caps = parameters.node_caps(corner)
        cubic = cubic_job.result()
        noise = noise_job.result()

    transistor_edge = measure.passband_edge(freq, gain)
    if measure.error_pct(transistor_edge, trim_edge) > 0.05:
        raise measure.MeasureError(
            f"edge of the transistor response {transistor_edge:.6g} Hz differs from the trim's {trim_edge:.6g} Hz")

    unit = admittances[code]
    print(f"model: code {code}: G {unit.g_a * 1e6:.2f} and {unit.g_b * 1e6:.2f} uS, "
          f"g_out {unit.g_out * 1e6:.3f} uS, c_in {unit.c_in_a * 1e15:.1f} and {unit.c_in_b * 1e15:.1f} fF, "
          f"c_out {unit.c_out * 1e15:.1f} fF, tau {unit.tau_a * 1e12:.0f} and {unit.tau_b * 1e12:.0f} ps", flush=True)
    print(f"model: a3 {cubic['c30'] / unit.g_a:.3f} and {cubic['c03'] / unit.g_b:.3f} 1/V^2, "
          f"cross terms {cubic['c21'] * 1e6:.2f} and {cubic['c12'] * 1e6:.2f} uA/V^3", flush=True)
    print(f"model: node capacitors per side C1 {caps.c1 * 1e12:.4f}, C4 {caps.c4 * 1e12:.4f}, "
          f"C3 {caps.c3 * 1e12:.4f}, C2 {caps.c2 * 1e12:.4f}, input {caps.c_in * 1e12:.4f} pF, "
          f"source {caps.r_source:g} ohm", flush=True)

    ladder = build_ladder(corner, unit, caps, cubic, noise)
    figures = model_figures(ladder)
    print(f"model: done in {time.time() - start:.1f} s", flush=True)
    return {
        "fp_err_pct": measure.error_pct(figures["edge"], transistor_edge),
        "code": code,
        "fp_model_mhz": figures["edge"] / 1e6,
        "fp_transistor_mhz": transistor_edge / 1e6,
        "noise_uv": figures["noise_uv"],
        "thd_dbc": figures["thd_dbc"],
        "stopband_db": figures["stopband_db"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="ladder model against the transistor filter at the corner that signoff sets")
    parser.parse_args(argv)
    try:
        corner = spice.Corner.from_environment()
        figures = run(corner)
    except (spice.SimulationError, parameters.FitError, measure.MeasureError, RuntimeError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
