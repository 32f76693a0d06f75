# Tests of the ladder model and its measurements

import math
import os
import stat
from pathlib import Path

import numpy as np
import pytest

from model import bench, harmonic, measure, parameters, spice
from model.ladder import N3, Ladder, NodeCaps, OtaInput, Slice

CASES = Path(__file__).resolve().parent / "cases"
GRID = measure.log_grid(100e3, 100e6, 100)


def db(response):
    return 20 * np.log10(np.abs(response))


# Edge search on known responses
def test_edge_of_single_rc():
    corner = 40e6
    response = 1 / (1 + 1j * GRID / corner)
    expected = corner * math.sqrt(10 ** (0.25 / 10) - 1)
    assert measure.passband_edge(GRID, db(response)) == pytest.approx(expected, rel=2e-3)


def test_edge_of_butterworth_biquad():
    corner = 12e6
    response = 1 / (1 - (GRID / corner) ** 2 + 1j * math.sqrt(2) * GRID / corner)
    expected = corner * (10 ** (0.25 / 10) - 1) ** 0.25
    assert measure.passband_edge(GRID, db(response)) == pytest.approx(expected, rel=2e-3)


def test_edge_of_notch_biquad_stops_below_the_zero():
    pole, zero, quality = 10e6, 30e6, 0.9
    s = 1j * GRID / pole
    z = zero / pole
    response = (s**2 + z**2) / (s**2 + s / quality + 1) / z**2
    # |H|^2 = 10^-0.025 is a quadratic in x = (f/fp)^2
    target = 10 ** (-0.025)
    a = 1 - target * z**4
    b = -2 * z**2 - target * z**4 * (1 / quality**2 - 2)
    c = z**4 * (1 - target)
    roots = [root.real for root in np.roots([a, b, c]) if 0 < root.real < z**2]
    assert len(roots) == 1
    expected = pole * math.sqrt(roots[0])
    edge = measure.passband_edge(GRID, db(response))
    assert edge == pytest.approx(expected, rel=2e-3)
    assert edge < zero


def test_edge_takes_the_last_fall_of_a_ripple():
    gain = np.zeros(GRID.size)
    gain[(GRID > 2e6) & (GRID < 3e6)] = -0.4
    gain[GRID > 8e6] = -20 * np.log10(GRID[GRID > 8e6] / 8e6) * 4
    edge = measure.passband_edge(GRID, gain)
    assert 8e6 < edge < 9e6


def test_edge_fails_on_a_flat_or_ragged_response():
    with pytest.raises(measure.MeasureError):
        measure.passband_edge(GRID, np.zeros(GRID.size))
    with pytest.raises(measure.MeasureError):
        measure.passband_edge(GRID, np.zeros(GRID.size - 1))
    gain = db(1 / (1 + 1j * GRID / 10e6))
    gain[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.passband_edge(GRID, gain)


# Worst picks in both orders
def test_stopband_takes_the_highest_point_in_either_order():
    gain = np.full(GRID.size, -50.0)
    gain[0] = 0.0
    early = gain.copy()
    early[np.searchsorted(GRID, 30e6)] = -20.0
    early[np.searchsorted(GRID, 80e6)] = -30.0
    late = gain.copy()
    late[np.searchsorted(GRID, 30e6)] = -30.0
    late[np.searchsorted(GRID, 80e6)] = -20.0
    assert measure.stopband_db(GRID, early, 10e6) == pytest.approx(20.0)
    assert measure.stopband_db(GRID, late, 10e6) == pytest.approx(20.0)
    # a peak below 2.5 times the edge is outside the band
    assert measure.stopband_db(GRID, early, 13e6) == pytest.approx(30.0)


def test_worst_and_nearest_code_in_both_orders():
    assert measure.worst({"tt": 0.4, "ss_hot": 2.1}) == ("ss_hot", 2.1)
    assert measure.worst({"ss_hot": 2.1, "tt": 0.4}) == ("ss_hot", 2.1)
    assert measure.nearest_code({3: 9.1e6, 4: 9.8e6}, 10e6) == 4
    assert measure.nearest_code({4: 9.8e6, 3: 9.1e6}, 10e6) == 4
    assert measure.nearest_code({5: 10.9e6, 4: 9.95e6}, 10e6) == 4
    with pytest.raises(measure.MeasureError):
        measure.worst({})


# Noise integration
def test_noise_integral_of_white_and_flicker_density():
    freq = measure.log_grid(100e3, 10e6, 20)
    white = np.full(freq.size, 4e-16)
    assert measure.integrate_noise(freq, white) == pytest.approx(4e-16 * (10e6 - 100e3), rel=1e-9)
    flicker = 1e-10 / freq
    assert measure.integrate_noise(freq, flicker) == pytest.approx(1e-10 * math.log(100), rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.integrate_noise(freq, np.zeros(freq.size))


# Harmonic balance against a cubic with a known HD3
def cubic_stage(g, a3, load):
    cmat = np.zeros((2, 2))
    gmat = np.array([[1.0, 0.0], [-g, load]])
    bvec = np.array([1.0, 0.0])
    return cmat, gmat, bvec, [(1, (0, 0, 0), g * a3)]


def test_balance_of_a_cubic_gives_its_hd3():
    cmat, gmat, bvec, terms = cubic_stage(g=160e-6, a3=-0.8, load=1e-3)
    harmonics = harmonic.balance(cmat, gmat, bvec, terms, 2e6, 0.2)
    measured = abs(harmonics[3][1]) / abs(harmonics[1][1])
    expected = harmonic.cubic_hd3(1.0, -0.8, 0.2)
    assert measured == pytest.approx(expected, rel=1e-6)
    assert 20 * math.log10(expected) == pytest.approx(-41.73, abs=0.01)
    assert abs(harmonics[5][1]) < 1e-9 * abs(harmonics[1][1])
    doubled = harmonic.balance(cmat, gmat, bvec, terms, 2e6, 0.4)
    ratio = abs(doubled[3][1]) / abs(doubled[1][1]) / measured
    assert ratio == pytest.approx(4.0, rel=0.1)


def test_thd_of_harmonics_sums_every_order():
    harmonics = {1: np.array([1.0]), 3: np.array([0.03]), 5: np.array([0.04])}
    assert harmonic.thd_db(harmonics, 0) == pytest.approx(20 * math.log10(0.05))


# Ladder reduced to cases with hand-derived answers
G = 157e-6
SCALE = G / (2 * math.pi * 10e6)


def ideal_ladder(c1, c4, c3, c2):
    unit = Slice(a=OtaInput(g=G), b=OtaInput(g=G))
    return Ladder({name: unit for name in "ABCD"}, NodeCaps(c1=c1, c4=c4, c3=c3, c2=c2))


def test_ladder_without_c2_matches_its_transfer_function():
    c1, c4, c3 = 3.0e-12, 2.6e-12, 3.1e-12
    ladder = ideal_ladder(c1, c4, c3, 0.0)
    freq = np.array([1e5, 5e6, 10e6, 20e6])
    s = 2j * np.pi * freq
    t1, t4, t3 = c1 / G, c4 / G, c3 / G
    expected = 2 / ((1 + s * t1) * (1 + s * t4 + s**2 * t3 * t4) + 1 + s * t3)
    assert np.allclose(ladder.response(freq), expected, rtol=1e-5)


def test_ladder_zero_and_prototype_edge():
    ladder = ideal_ladder(1.194 * SCALE, 1.035 * SCALE, 1.194 * SCALE, 0.125 * SCALE)
    zero = G / (2 * math.pi * math.sqrt(1.035 * SCALE * 0.125 * SCALE))
    assert abs(ladder.response([zero])[0]) < 1e-4
    assert zero / 10e6 == pytest.approx(2.78, abs=0.01)
    edge = measure.passband_edge(GRID, db(ladder.response(GRID)))
    assert edge == pytest.approx(10e6, rel=0.01)


def test_ladder_edge_follows_g_over_c():
    ladder = ideal_ladder(1.194 * SCALE, 1.035 * SCALE, 1.194 * SCALE, 0.125 * SCALE)
    doubled = ideal_ladder(2.388 * SCALE, 2.07 * SCALE, 2.388 * SCALE, 0.25 * SCALE)
    edge = measure.passband_edge(GRID, db(ladder.response(GRID)))
    half = measure.passband_edge(GRID, db(doubled.response(GRID)))
    assert edge / half == pytest.approx(2.0, rel=0.01)


def test_ladder_noise_of_one_white_slice():
    # A lone noisy slice D, whose current flows into node 3, against the ladder's own transfer.
    quiet = OtaInput(g=G)
    noisy = Slice(a=OtaInput(g=G, noise=10e-9), b=OtaInput(g=G, noise=10e-9))
    slices = {"A": Slice(quiet, quiet), "B": Slice(quiet, quiet), "C": Slice(quiet, quiet), "D": noisy}
    ladder = Ladder(slices, NodeCaps(c1=3e-12, c4=2.6e-12, c3=3.1e-12, c2=0.35e-12))
    freq = np.array([1e5])
    # at low frequency node 3 sees D's current through 1/G less the source path: solve directly
    unit = np.zeros(4)
    unit[N3] = 1.0
    transfer = ladder.solve(freq, unit)[0, N3]
    expected = abs(transfer) ** 2 * (G * 10e-9) ** 2
    assert ladder.output_noise_psd(freq)[0] == pytest.approx(expected, rel=1e-9)
    assert abs(transfer) == pytest.approx(1 / (2 * G), rel=0.01)


def test_ladder_excess_delay_raises_the_peaking():
    flat = ideal_ladder(1.194 * SCALE, 1.035 * SCALE, 1.194 * SCALE, 0.125 * SCALE)
    late = OtaInput(g=G, tau=0.5e-9)
    delayed = Ladder({name: Slice(late, late) for name in "ABCD"},
                     NodeCaps(c1=1.194 * SCALE, c4=1.035 * SCALE, c3=1.194 * SCALE, c2=0.125 * SCALE))
    near_edge = np.array([9e6])
    assert abs(delayed.response(near_edge)[0]) > abs(flat.response(near_edge)[0])


# Parameter fits on synthetic simulator output
def test_cubic_of_inputs_recovers_its_cross_terms():
    levels = np.arange(-0.25, 0.2501, 0.05)
    g1, c30, c21, c12, c03 = 157e-6, 55e-6, 105e-6, 90e-6, 60e-6

    def current(va, vb):
        return g1 * (va + vb) + c30 * va**3 + c21 * va**2 * vb + c12 * va * vb**2 + c03 * vb**3

    transfers = {
        "a": (levels, current(levels, 0)),
        "b": (levels, current(0, levels)),
        "sum": (levels, current(levels, levels)),
        "difference": (levels, current(levels, -levels)),
    }
    fitted = parameters.cubic_of_inputs(transfers)
    for name, value in {"c30": c30, "c21": c21, "c12": c12, "c03": c03}.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6)


def test_cubic_fit_fails_without_mirrored_levels():
    levels = np.array([-0.2, -0.1, 0.0, 0.1, 0.15, 0.2])
    with pytest.raises(parameters.FitError):
        parameters.fit_cubic(levels, 1e-4 * levels)


def test_slice_ac_log_is_read_and_checked():
    good = parameters.parse_slice_ac((CASES / "model_slice_ac_good.log").read_text())
    assert good[12].g_a == pytest.approx(1.57e-4)
    assert good[12].g_b == pytest.approx(1.58e-4)
    assert good[12].c_out == pytest.approx(4.2e-9 / (2 * math.pi * 10e6))
    assert good[12].tau_b == pytest.approx(7.7e-6 / (2 * math.pi * 10e6 * 1.58e-4))
    with pytest.raises(spice.SimulationError):
        parameters.parse_slice_ac((CASES / "model_slice_ac_garbled.log").read_text())
    with pytest.raises(spice.SimulationError):
        parameters.parse_slice_ac((CASES / "model_slice_ac_good.log").read_text().replace("slice_ac_done", ""))
    negative = (CASES / "model_slice_ac_good.log").read_text().replace("slice_ac 12 1.57e-04", "slice_ac 12 -1.57e-04")
    with pytest.raises(parameters.FitError):
        parameters.parse_slice_ac(negative)


def test_capacitors_are_placed_on_their_nodes():
    lines, probes, resistors = parameters.capacitor_deck(
        (CASES / "model_ladder_small.spice").read_text(), (CASES / "model_harness_small.inc").read_text())
    assert ".param cw_signal=10f" in lines
    assert not any("cwc1" in probe for probe, _, _ in probes)
    values = {}
    for probe, net_a, net_b in probes:
        if "xc2" in probe:
            values[probe] = 18e-15
        elif "cl" in probe:
            values[probe] = 0.5e-12
        elif "cw" in probe:
            values[probe] = 10e-15
        else:
            values[probe] = {"xc1p": 200e-15, "xc1n": 200e-15, "xc4p": 128e-15, "xc4n": 128e-15,
                             "xc3p": 288e-15, "xc3n": 292e-15}[probe.split("_", 2)[-1]]
    caps = parameters.assemble_caps(values, probes, resistors)
    assert caps.c1 == pytest.approx(210e-15)
    assert caps.c4 == pytest.approx(128e-15)
    assert caps.c3 == pytest.approx(290e-15 + 0.5e-12)
    assert caps.c2 == pytest.approx(18e-15)
    assert caps.c_in == pytest.approx(10e-15)
    assert caps.r_source == pytest.approx(200)


def test_capacitor_off_the_ladder_fails():
    probes = [("pf_ladder_cx", "V1P", "V4P")]
    with pytest.raises(parameters.FitError):
        parameters.assemble_caps({"pf_ladder_cx": 1e-15}, probes, [])


def test_value_parser():
    assert parameters.parse_value("200") == 200
    assert parameters.parse_value("0.5p") == pytest.approx(0.5e-12)
    assert parameters.parse_value("2Meg") == pytest.approx(2e6)
    with pytest.raises(parameters.FitError):
        parameters.parse_value("{cw_signal}")


# Simulator output that is missing or garbled
def test_tables_and_logs_that_must_fail(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "absent.txt", ["frequency"])
    table = tmp_path / "table.txt"
    table.write_text(" frequency gain_db\n 1e5 -0.1\n 2e5\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(table, ["frequency", "gain_db"])
    table.write_text(" frequency gain_db\n 1e5 nan\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(table, ["frequency", "gain_db"])
    table.write_text(" frequency gain_db\n 1e5 -0.1\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(table, ["frequency", "inoise_spectrum"])
    with pytest.raises(spice.SimulationError):
        spice.check_log("deck", "Error: Can't evaluate \"real(x)\"\n", 0)
    with pytest.raises(spice.SimulationError):
        spice.check_log("deck", "all fine\n", 1)
    with pytest.raises(spice.SimulationError):
        spice.tagged_rows("slice_ac 1 2 x\n", "slice_ac", 3)
    with pytest.raises(spice.SimulationError):
        spice.tagged_rows("nothing here\n", "slice_ac", 3)


def test_placeholder_without_a_value_fails():
    assert spice.fill("v1 a 0 $VDD", {"VDD": 1.8}) == "v1 a 0 1.8"
    with pytest.raises(spice.SimulationError):
        spice.fill(".include $SIGNOFF_HEADER", {})


def fake_corner(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return {
        "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run"),
    }


def test_garbled_simulator_fails_the_bench(tmp_path, monkeypatch, capsys):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'slice_ac 12 garbled'\necho 'filter_trim twelve'\nexit 0\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    for name, value in fake_corner(tmp_path).items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    assert bench.main([]) != 0
    captured = capsys.readouterr()
    assert "failed" in captured.err
    assert "fp_err_pct" not in captured.out


def test_missing_simulator_fails_the_bench(tmp_path, monkeypatch, capsys):
    for name, value in fake_corner(tmp_path).items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert bench.main([]) != 0
    assert "ngspice" in capsys.readouterr().err


def test_bench_without_a_corner_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main([]) != 0
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# Code sweep tables
def sweep_rows(corner, slope_mhz, offset_mhz):
    rows = []
    for code in range(32):
        edge = offset_mhz + slope_mhz * code
        error = abs(edge - 10) * 10
        rows.append({"corner": corner, "code": str(code), "g_us": "150.000", "fp_model_mhz": f"{edge:.4f}",
                     "error_pct": f"{error:.3f}", "within_band": "yes" if error <= 4 else "no"})
    return rows


def thd_rows(corner, unconverged=()):
    rows = []
    for amplitude in (50, 100, 150, 200):
        thd = "no convergence" if amplitude in unconverged else f"{-80 + 40 * amplitude / 200:.2f}"
        rows.append({"corner": corner, "code": "12", "amplitude_mv": str(amplitude), "thd_dbc": thd})
    return rows


def collect_arguments(folder, tmp_path):
    return ["collect", "--dir", str(folder), "--csv", str(tmp_path / "sweep.csv"), "--png", str(tmp_path / "sweep.png"),
            "--thd-csv", str(tmp_path / "thd.csv"), "--thd-png", str(tmp_path / "thd.png")]


def test_sweep_records_a_corner_without_a_code_in_the_band(tmp_path, capsys):
    from model import sweep

    folder = tmp_path / "runs"
    folder.mkdir()
    for corner in sweep.CORNERS:
        rows = sweep_rows(corner, 0.2, 7.0) if corner != "ss_hot" else sweep_rows(corner, 0.05, 5.0)
        sweep.write_rows(folder / f"{corner}.csv", rows)
        sweep.write_rows(folder / f"{corner}_thd.csv", thd_rows(corner, (200,) if corner == "ff_cold" else ()),
                         sweep.THD_FIELDS)
    csv_path, png_path = tmp_path / "sweep.csv", tmp_path / "sweep.png"
    assert sweep.main(collect_arguments(folder, tmp_path)) == 0
    thd_text = (tmp_path / "thd.csv").read_text()
    assert thd_text.startswith("# model THD of a 2 MHz tone")
    assert "ff_cold,12,200,no convergence" in thd_text
    assert "tt,12,100,-60.00" in thd_text
    text = csv_path.read_text()
    assert text.splitlines()[0].startswith("# model passband edge against code, generated by")
    assert "# ss_hot, 31, 6.5500, 34.500, no code within 4%" in text
    assert "# tt, 15, 10.0000, 0.000, within 4%" in text
    assert png_path.stat().st_size > 0
    assert "corners without a code within 4%: ss_hot" in capsys.readouterr().out


def test_sweep_best_code_in_both_orders():
    from model import sweep

    rows = sweep_rows("tt", 0.2, 7.0)
    assert sweep.best_of(rows)[0] == 15
    assert sweep.best_of(list(reversed(rows)))[0] == 15
    falling = sweep_rows("tt", -0.2, 13.0)
    assert sweep.best_of(falling)[0] == 15


def test_sweep_fails_on_a_missing_or_short_corner(tmp_path, capsys):
    from model import sweep

    folder = tmp_path / "runs"
    folder.mkdir()
    for corner in sweep.CORNERS[:-1]:
        sweep.write_rows(folder / f"{corner}.csv", sweep_rows(corner, 0.2, 7.0))
        sweep.write_rows(folder / f"{corner}_thd.csv", thd_rows(corner), sweep.THD_FIELDS)
    arguments = collect_arguments(folder, tmp_path)
    assert sweep.main(arguments) != 0
    sweep.write_rows(folder / "ff_hot.csv", sweep_rows("ff_hot", 0.2, 7.0)[:-1])
    assert sweep.main(arguments) != 0
    assert "every code" in capsys.readouterr().err


def test_sweep_fails_on_a_missing_or_garbled_thd_table(tmp_path, capsys):
    from model import sweep

    folder = tmp_path / "runs"
    folder.mkdir()
    for corner in sweep.CORNERS:
        sweep.write_rows(folder / f"{corner}.csv", sweep_rows(corner, 0.2, 7.0))
        if corner != "ff_hot":
            sweep.write_rows(folder / f"{corner}_thd.csv", thd_rows(corner), sweep.THD_FIELDS)
    arguments = collect_arguments(folder, tmp_path)
    assert sweep.main(arguments) != 0
    assert "no THD result" in capsys.readouterr().err
    garbled = thd_rows("ff_hot")
    garbled[1]["thd_dbc"] = "-4O.0"
    sweep.write_rows(folder / "ff_hot_thd.csv", garbled, sweep.THD_FIELDS)
    assert sweep.main(arguments) != 0


def test_cubic_fit_fails_on_a_falling_transfer():
    levels = np.arange(-0.25, 0.2501, 0.05)
    transfers = {name: (levels, 1e-4 * levels) for name in ("b", "sum", "difference")}
    transfers["a"] = (levels, -1e-4 * levels)
    with pytest.raises(parameters.FitError):
        parameters.cubic_of_inputs(transfers)
