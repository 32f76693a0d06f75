# Parameter benches of the slice and the node capacitors

import math
import re
from dataclasses import dataclass

import numpy as np

from . import spice
from .ladder import NodeCaps, OtaInput, Slice
from .spice import ROOT, SimulationError

CODES = tuple(range(32))
FREQ_LOW = 100e3
FREQ_HIGH = 10e6
CAP_FREQ = 1e6
DC_SPAN = 0.25
DC_STEP = 0.05

FILTER = ROOT / "circuits" / "pf_filter.spice"
HARNESS = ROOT / "benches" / "harness.inc"


class FitError(ValueError):
    pass


def code_levels(code, vdd):
    if not 0 <= code <= 31:
        raise ValueError(f"code {code} is outside 0 to 31")
    return {f"LEVEL{bit}": vdd * ((code >> bit) & 1) for bit in range(5)}


@dataclass
class SliceAc:
    """Small-signal figures of one slice at one code, per side and differential."""

    code: int
    g_a: float
    tau_a: float
    c_in_a: float
    g_in_a: float
    g_b: float
    tau_b: float
    c_in_b: float
    g_in_b: float
    g_out: float
    c_out: float


def parse_slice_ac(log):
    spice.require_done(log, "slice_ac")
    omega = 2 * math.pi * FREQ_HIGH
    result = {}
    for row in spice.tagged_rows(log, "slice_ac", 14):
        code = int(row[0])
        ga_low, ga_real, ga_imag, gin_a, bin_a = row[1:6]
        gb_low, gb_real, gb_imag, gin_b, bin_b = row[6:11]
        go_low, go_real, go_imag = row[11:14]

        # The currents are read out of the outputs, and into the inputs and the driven outputs.
        if ga_low <= 0 or gb_low <= 0:
            raise FitError(f"code {code}: transconductance not positive ({ga_low:.3g}, {gb_low:.3g} S)")
        if go_low <= 0 or go_imag <= 0 or bin_a <= 0 or bin_b <= 0:
            raise FitError(f"code {code}: a port admittance has the wrong sign")
        result[code] = SliceAc(
            code=code,
            g_a=ga_low,
            tau_a=-ga_imag / (omega * ga_real),
            c_in_a=bin_a / omega,
            g_in_a=gin_a,
            g_b=gb_low,
            tau_b=-gb_imag / (omega * gb_real),
            c_in_b=bin_b / omega,
            g_in_b=gin_b,
            g_out=go_low,
            c_out=go_imag / omega,
        )
    return result


def slice_ac(corner, codes=CODES):
    values = spice.deck_values(corner, CODES=" ".join(str(code) for code in codes))
    log = spice.run_deck("slice_ac", corner, values)
    result = parse_slice_ac(log)
    missing = [code for code in codes if code not in result]
    if missing:
        raise SimulationError(f"slice_ac: no result for code {missing}")
    return result


def odd_part(vin, iout):
    """Positive levels and the odd part of a transfer sampled at +-v."""
    vin = np.asarray(vin, dtype=float)
    iout = np.asarray(iout, dtype=float)
    levels, odd = [], []
    for index, level in enumerate(vin):
        if level <= 1e-9:
            continue
        mirror = np.flatnonzero(np.abs(vin + level) < 1e-6 * max(1.0, level))
        if mirror.size != 1:
            raise FitError(f"the DC transfer has no point at {-level:g} V")
        levels.append(level)
        odd.append(0.5 * (iout[index] - iout[mirror[0]]))
    return np.asarray(levels), np.asarray(odd)


def fit_cubic(vin, iout):
    """g1 and g3 of i = g1 v + g3 v^3 + g5 v^5, fitted to the odd part of a DC transfer."""
    levels, odd = odd_part(vin, iout)
    if levels.size < 3:
        raise FitError("the DC transfer has fewer than three levels on each side")
    basis = np.column_stack([levels, levels**3, levels**5])
    (g1, g3, _), *_ = np.linalg.lstsq(basis, odd, rcond=None)
    if not np.isfinite(g1) or not np.isfinite(g3):
        raise FitError("the cubic fit of the DC transfer is not finite")
    return g1, g3


def cubic_of_inputs(transfers):
    """Third-order coefficients of i(va, vb), in A/V^3, from the four DC transfers.

    i3 = c30 va^3 + c21 va^2 vb + c12 va vb^2 + c03 vb^3, with the sweep on input A alone,
    on input B alone, on both, and on A with B inverted.
    """
    g3 = {}
    for name in ("a", "b", "sum", "difference"):
        g1, g3[name] = fit_cubic(*transfers[name])
        # With B inverted the two linear parts cancel, so that slope is near zero and not checked.
        if name != "difference" and g1 <= 0:
            raise FitError(f"the DC transfer {name} has no positive slope (g1 = {g1:.3g} S)")
    c30, c03 = g3["a"], g3["b"]
    c12 = 0.5 * (g3["sum"] + g3["difference"]) - c30
    c21 = 0.5 * (g3["sum"] - g3["difference"]) - c03
    return {"c30": c30, "c21": c21, "c12": c12, "c03": c03}


def slice_dc(corner, code):
    values = spice.deck_values(corner, SPAN=DC_SPAN, STEP=DC_STEP, **code_levels(code, corner.vdd))
    log = spice.run_deck("slice_dc", corner, values)
    spice.require_done(log, "slice_dc")
    names = ["vin", "i_a", "i_b", "i_sum", "i_difference"]
    table = spice.read_table(corner.workdir / "slice_dc" / "transfer.txt", names)
    transfers = {name[2:]: (table["vin"], table[name]) for name in names[1:]}
    return cubic_of_inputs(transfers)


def slice_noise(corner, code):
    values = spice.deck_values(corner, **code_levels(code, corner.vdd))
    log = spice.run_deck("slice_noise", corner, values)
    spice.require_done(log, "slice_noise")
    folder = corner.workdir / "slice_noise"
    result = {}
    for port in ("a", "b"):
        table = spice.read_table(folder / f"noise_{port}.txt", ["frequency", "inoise_spectrum"])
        freq = np.asarray(table["frequency"])
        density = np.asarray(table["inoise_spectrum"])
        if np.any(density <= 0) or freq[0] > 100e3 * 1.001 or freq[-1] < 10e6 * 0.999:
            raise FitError(f"noise of input {port}: density not positive or band not covered")
        result[port] = (freq, density)
    return result


def noise_function(freq, density):
    """Density between the simulated points, interpolated on log-log axes."""
    log_freq = np.log(freq)
    log_density = np.log(density)

    def density_at(at):
        at = np.asarray(at, dtype=float)
        if np.any(at < freq[0] * 0.999) or np.any(at > freq[-1] * 1.001):
            raise FitError("noise density asked for outside the simulated band")
        return np.exp(np.interp(np.log(at), log_freq, log_density))

    return density_at


# Ladder nets of the filter and the harness, per side, and the ladder node each belongs to
NET_NODES = {
    "V1P": "1", "V1N": "1",
    "V4P": "4", "V4N": "4",
    "OUTP": "3", "OUTN": "3",
    "INP": "in", "INN": "in",
}
GROUND = {"VSS", "0", "GND"}
COMMON_MODE_NETS = re.compile(r"^CMC\d*$|^CMO\d*$")


def subckt_body(text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?$(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise FitError(f"no subcircuit {name}")
    return match.group(1).splitlines()


def capacitor_lines(text, subckt):
    """Parameters, capacitors and resistors of one subcircuit as (kind, name, net a, net b, rest)."""
    params = []
    devices = []
    for line in subckt_body(text, subckt):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].upper()
        if head == ".PARAM":
            params.append(line.strip())
        elif head.startswith("C") and len(fields) >= 4:
            devices.append(("c", fields[0], fields[1].upper(), fields[2].upper(), " ".join(fields[3:])))
        elif head.startswith("X") and len(fields) >= 4 and "cap_mim" in fields[3]:
            devices.append(("mim", fields[0], fields[1].upper(), fields[2].upper(), " ".join(fields[3:])))
        elif head.startswith("R") and len(fields) == 4:
            devices.append(("r", fields[0], fields[1].upper(), fields[2].upper(), fields[3]))
    return params, devices


def capacitor_deck(filter_text, harness_text):
    """Deck lines and probe list for every capacitor of pf_ladder and of the harness load."""
    params, ladder = capacitor_lines(filter_text, "pf_ladder")
    _, harness = capacitor_lines(harness_text, "pf_bench")
    lines = list(params)
    probes = []
    resistors = []
    for source, devices in (("pf_ladder", ladder), ("pf_bench", harness)):
        for kind, name, net_a, net_b, rest in devices:
            if kind == "r":
                resistors.append((name, net_a, net_b, rest))
                continue
            if COMMON_MODE_NETS.match(net_a) and net_b in GROUND:
                continue
            probe = f"{source}_{name}".lower()
            lines.append(f"{name}_{source} p_{probe} 0 {rest}")
            lines.append(f"v_{probe} p_{probe} 0 dc 0 ac 1")
            probes.append((probe, net_a, net_b))
    return lines, probes, resistors


def parse_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise FitError(f"unreadable value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def assemble_caps(probe_caps, probes, resistors):
    """Per-side node capacitors and the source resistance from the probed capacitors."""
    sums = {"1": [], "4": [], "3": [], "in": [], "2": []}
    for probe, net_a, net_b in probes:
        value = probe_caps[probe]
        node_a, node_b = NET_NODES.get(net_a), NET_NODES.get(net_b)
        if node_a and net_b in GROUND:
            sums[node_a].append((net_a, value))
        elif node_b and net_a in GROUND:
            sums[node_b].append((net_b, value))
        elif {node_a, node_b} == {"1", "3"} and net_a[-1] == net_b[-1]:
            sums["2"].append((net_a, value))
        else:
            raise FitError(f"capacitor {probe} between {net_a} and {net_b} has no place in the model")

    def per_side(entries):
        positive = sum(value for net, value in entries if net.endswith("P"))
        negative = sum(value for net, value in entries if net.endswith("N"))
        if positive <= 0 or negative <= 0:
            raise FitError("a ladder node has no capacitor on one side")
        return 0.5 * (positive + negative)

    source = [parse_value(value) for name, net_a, net_b, value in resistors
              if {net_a, net_b} in ({"SP", "INP"}, {"SN", "INN"})]
    if len(source) != 2:
        raise FitError("the harness has no source resistor on each side")
    return NodeCaps(
        c1=per_side(sums["1"]),
        c4=per_side(sums["4"]),
        c3=per_side(sums["3"]),
        c2=per_side(sums["2"]),
        c_in=per_side(sums["in"]),
        r_source=0.5 * sum(source),
    )


def node_caps(corner):
    lines, probes, resistors = capacitor_deck(FILTER.read_text(), HARNESS.read_text())
    probe_lines = []
    for probe, _, _ in probes:
        probe_lines.append(f"let c_{probe} = -imag(i(v_{probe}))/(2*pi*{CAP_FREQ:g})")
        probe_lines.append(f'echo "node_cap {probe} $&c_{probe}"')
    values = spice.deck_values(corner, CAPACITORS="\n".join(lines), PROBES="\n".join(probe_lines))
    log = spice.run_deck("node_caps", corner, values)
    spice.require_done(log, "node_caps")
    probe_caps = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "node_cap":
            try:
                probe_caps[fields[1]] = float(fields[2])
            except ValueError as error:
                raise SimulationError(f"node_caps: unreadable line {line!r}") from error
    missing = [probe for probe, _, _ in probes if probe not in probe_caps]
    if missing:
        raise SimulationError(f"node_caps: no value for {', '.join(missing)}")
    if any(not value > 0 for value in probe_caps.values()):
        raise FitError("node_caps: a capacitor is not positive")
    return assemble_caps(probe_caps, probes, resistors)


def slice_at(admittance, cubic=None, noise=None):
    """Slice of the ladder model from its parameter bench results at one code."""
    cubic = cubic or {"c30": 0.0, "c21": 0.0, "c12": 0.0, "c03": 0.0}
    noise = noise or {}

    def port(name, coefficient):
        density = noise_function(*noise[name]) if name in noise else None
        g = getattr(admittance, f"g_{name}")
        return OtaInput(
            g=g,
            tau=getattr(admittance, f"tau_{name}"),
            c_in=getattr(admittance, f"c_in_{name}"),
            g_in=getattr(admittance, f"g_in_{name}"),
            a3=coefficient / g,
            noise=density,
        )

    return Slice(
        a=port("a", cubic["c30"]),
        b=port("b", cubic["c03"]),
        g_out=admittance.g_out,
        c_out=admittance.c_out,
        c21=cubic["c21"],
        c12=cubic["c12"],
    )


def transistor_filter(corner):
    """Code that the trim search chooses, and the response of the transistor filter there."""
    log = spice.run_deck("filter_ac", corner, spice.deck_values(corner))
    spice.require_done(log, "filter_ac")
    rows = spice.tagged_rows(log, "filter_trim", 3)
    code, trim_edge_mhz, mid_edge_mhz = rows[-1]
    table = spice.read_table(corner.workdir / "filter_ac" / "response.txt", ["frequency", "gain_db"])
    return int(code), np.asarray(table["frequency"]), np.asarray(table["gain_db"]), trim_edge_mhz * 1e6
