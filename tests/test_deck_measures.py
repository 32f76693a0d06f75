"""Tests of the measurements inside the bench decks"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
SUPPLY = 1.8
FILTER_LINES = (
    ".include $ROOT/circuits/pf_filter.spice",
    ".include $ROOT/benches/harness.inc",
)

LADDER = dict(cap=1.8e-12, c1=1.5963, l2=1.0967, c2=0.146, c3=1.5963)
LOOP = dict(gm1=1e-3, r1=20e3, c1=10e-12, ry=20e3, cy=5.9155e-12, gm2=1e-3, r2=10e3, c2=0.3183e-12)


# Deck handling

def run_deck(text, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=20,
    )
    output = result.stdout + result.stderr
    print(output)
    return result.returncode, output


def printed(output, name):
    found = re.findall(rf"^{re.escape(name)} = *(.*?)\s*$", output, re.M)
    return found[-1] if found else None


def figure(output, name):
    value = printed(output, name)
    assert value, f"{name} not printed"
    return float(value)


def assert_failure_visible(returncode, output, name):
    value = printed(output, name)
    assert returncode != 0 or "Error" in output or not value, f"{name} = {value} printed without an error"


def finish(text):
    """Add the supply value that the sign-off tool supplies and resolve $ROOT"""
    lines = text.splitlines()
    lines.insert(1, f".param vdd={SUPPLY}")
    return "\n".join(lines).replace("$ROOT", str(ROOT)) + "\n"


def with_network(bench, network, drop=()):
    """Return the bench deck with its filter replaced by the network lines"""
    lines = (BENCHES / bench).read_text().splitlines()
    filter_at = [
        number for number, line in enumerate(lines)
        if line.strip() in FILTER_LINES or line.startswith("x1 ")
    ]
    assert filter_at == list(range(filter_at[0], filter_at[0] + 3)), f"{bench}: filter lines not found"
    lines[filter_at[0]:filter_at[-1] + 1] = network
    kept = [line for line in lines if line.partition(" ")[0] not in drop]
    assert len(kept) == len(lines) - len(drop), f"{bench}: not every line of {drop} found"
    return finish("\n".join(kept))


def control_block(bench):
    text = (BENCHES / bench).read_text()
    found = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert found, f"{bench}: no control block"
    return found.group(0)


def probe_lines(bench, pattern):
    lines = [line for line in (BENCHES / bench).read_text().splitlines() if re.match(pattern, line)]
    assert lines, f"{bench}: no probe lines"
    return lines


# Analytic answers

def ladder_gain_db(frequency, conductance, cap, c1, l2, c2, c3):
    s = 2j * np.pi * frequency
    nodal = np.array([
        [s * cap * (c1 + c2) + conductance, conductance, -s * cap * c2],
        [-conductance, s * cap * l2, conductance],
        [-s * cap * c2, -conductance, s * cap * (c3 + c2) + conductance],
    ])
    return 20 * np.log10(abs(np.linalg.solve(nodal, [conductance, 0, 0])[2]))


ALWAYS_ON = 12  # DAC units that conduct at every code


def ladder_edge_mhz(code, unit, fixed):
    conductance = (ALWAYS_ON + code) * unit + fixed

    def relative(frequency):
        return ladder_gain_db(frequency, conductance, **LADDER) - reference + 0.25

    # Take the last fall through -0.25 dB below the transmission zero.
    reference = ladder_gain_db(100e3, conductance, **LADDER)
    zero = conductance / (2 * np.pi * LADDER["cap"] * math.sqrt(LADDER["l2"] * LADDER["c2"]))
    grid = np.geomspace(100e3, zero, 2000)
    values = np.array([relative(frequency) for frequency in grid])
    falls = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
    assert len(falls) > 1, "the ripple should cross -0.25 dB more than once"
    return brentq(relative, grid[falls[-1]], grid[falls[-1] + 1]) / 1e6


def loop_gain(frequency, sign, gm1, r1, c1, ry, cy, gm2, r2, c2):
    s = 2j * np.pi * frequency
    first = 1 / (1 / r1 + 1 / ry)
    return sign * gm1 * first / (1 + s * first * (c1 + cy)) * gm2 * r2 / (1 + s * r2 * c2)


def loop_margin(sign=1, **values):
    crossing = brentq(lambda frequency: abs(loop_gain(frequency, sign, **values)) - 1, 1e4, 2e9)
    return 180 + np.degrees(np.angle(loop_gain(crossing, sign, **values)))


def loop_instance(name, x, y, **values):
    assignments = " ".join(f"{key}={value}" for key, value in values.items())
    return f"{name} {x} {y} deck_loop_pair {assignments}"


# Trim search

def trim_deck(unit, fixed, scale=1, drop=(), codes="code0 code1 code2 code3 code4"):
    values = dict(LADDER, cap=LADDER["cap"] * scale)
    assignments = " ".join(f"{key}={value}" for key, value in values.items())
    network = [
        ".include $ROOT/tests/cases/deck_trim_ladder.inc",
        f"xdut sp sn outp outn {codes} vdd deck_ladder unit={unit} fixed={fixed} {assignments}",
    ]
    return with_network("trim.sp", network, drop)


def with_readback(text):
    """Append a block that reads back the code the sources are left at"""
    readback = "\n".join([
        ".control",
        "op",
        "let level = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4))/v(vdd)",
        'echo "source_code = $&level"',
        ".endc",
    ])
    assert text.rstrip().endswith(".end")
    return text.rstrip()[:-len(".end")] + readback + "\n.end\n"


@pytest.mark.parametrize("unit, fixed, side", [
    (2.5e-6, 37.5e-6, "above"),
    (3.0e-6, 60e-6, "below"),
], ids=["above", "below"])
def test_trim_search(tmp_path, unit, fixed, side):
    edges = [ladder_edge_mhz(code, unit, fixed) for code in range(32)]
    best = min(range(32), key=lambda code: abs(edges[code] - 10))
    predicted = math.floor((ALWAYS_ON + 16) * 10 / edges[16] - ALWAYS_ON + 0.5)

    # Check that the case needs steps past the prediction and its neighbours
    if side == "above":
        assert best > predicted + 1
    else:
        assert best < predicted - 1
    errors = sorted(abs(edge - 10) for edge in edges)
    assert errors[1] - errors[0] > 0.05

    returncode, output = run_deck(with_readback(trim_deck(unit, fixed)), tmp_path)
    assert returncode == 0
    assert "Error" not in output

    # Compare the chosen code and edges with the transfer function
    chosen = re.findall(r"^trim: chose code (\d+), edge (\S+) MHz$", output, re.M)
    assert len(chosen) == 1
    code, edge = int(chosen[0][0]), float(chosen[0][1])
    tried = [int(value) for value in re.findall(r"^trim: code (\d+), edge", output, re.M)]
    assert tried[0] == 16
    assert predicted in tried
    assert code == best
    assert figure(output, "code") == best
    assert figure(output, "source_code") == best
    assert edge == pytest.approx(edges[best], rel=0.005)
    assert figure(output, "fp_mid_mhz") == pytest.approx(edges[16], rel=0.005)
    assert figure(output, "fp_err_pct") == pytest.approx(10 * abs(edge - 10), abs=1e-3)


def test_trim_without_code_sources(tmp_path):
    # Hold the ladder at code 16 by wiring, not by sources.
    text = trim_deck(2.21e-6, 22.1e-6, drop=("vc0", "vc1", "vc2", "vc3", "vc4"), codes="0 0 0 0 vdd")
    returncode, output = run_deck(text, tmp_path)
    assert_failure_visible(returncode, output, "fp_err_pct")
    assert re.search(r"^Error: .*\bvc0\b", output, re.M)


def test_trim_without_cutoff(tmp_path):
    # Shrink the capacitors so the response stays flat over the 100 MHz sweep.
    returncode, output = run_deck(trim_deck(2.21e-6, 22.1e-6, scale=1e-4), tmp_path)
    assert_failure_visible(returncode, output, "fp_err_pct")
    assert re.search(r"^Error: measure\s+f3db", output, re.M)
    assert not printed(output, "fp_mid_mhz")


# Tone correlation

@pytest.mark.parametrize("network, low, high", [
    ("deck_tone_divider", 0.5, 0.5),
    ("deck_tone_lowpass", 0.5 / math.sqrt(1 + 0.2**2), 0.5 / math.sqrt(1 + 5**2)),
], ids=["divider", "lowpass"])
def test_tone_correlation(tmp_path, network, low, high):
    lines = [
        ".include $ROOT/tests/cases/deck_tone_networks.inc",
        f"xnet sp sn outp outn {network}",
    ]
    returncode, output = run_deck(with_network("function.sp", lines), tmp_path)
    assert returncode == 0
    assert "Error" not in output
    assert figure(output, "gain_db") == pytest.approx(20 * math.log10(low), abs=0.05)
    assert figure(output, "reject_db") == pytest.approx(20 * math.log10(low / high), abs=0.05)


# Tian loop probe

def vb_loop_deck(**values):
    return finish("\n".join([
        "Loop probe on an ideal two-pole loop",
        ".include $ROOT/tests/cases/deck_loop_pair.inc",
        loop_instance("xloop", "vgo", "vgi", **values),
        *probe_lines("vb_loop.sp", r"[vi]p "),
        control_block("vb_loop.sp"),
        ".end",
    ]))


def test_vb_loop_margin(tmp_path):
    margin = loop_margin(**LOOP)
    returncode, output = run_deck(vb_loop_deck(sign=1, **LOOP), tmp_path)
    assert returncode == 0
    assert "Error" not in output
    assert figure(output, "pm_deg") == pytest.approx(margin, abs=1)


def test_vb_loop_flipped_sign(tmp_path):
    margin = loop_margin(**LOOP)
    returncode, output = run_deck(vb_loop_deck(sign=-1, **LOOP), tmp_path)

    # Expect the reading to move by about 180 degrees
    assert returncode == 0
    assert abs(figure(output, "pm_deg") - margin) > 90


def test_vb_loop_below_unity(tmp_path):
    weak = dict(LOOP, gm1=1e-6)
    returncode, output = run_deck(vb_loop_deck(sign=1, **weak), tmp_path)
    assert_failure_visible(returncode, output, "pm_deg")
    assert re.search(r"^Error: measure\s+fc", output, re.M)


def cmfb_loop_deck(title, loops, flipped=None, servos=None):
    # Close each fold servo on an ideal loop too, opened between SRO and SRG like the filter's.
    servos = servos or {node: dict(LOOP, c2=0.05e-12) for node in loops}
    instances = [
        loop_instance(f"xloop{node}", f"cmo{node}", f"cmc{node}", sign=-1 if node == flipped else 1, **values)
        for node, values in loops.items()
    ] + [
        loop_instance(f"xservo{node}", f"sro{node}", f"srg{node}", **values)
        for node, values in servos.items()
    ]
    return finish("\n".join([
        title,
        ".include $ROOT/tests/cases/deck_loop_pair.inc",
        *instances,
        *probe_lines("cmfb_loop.sp", r"([vi]p|[vi]s|ik)\d "),
        control_block("cmfb_loop.sp"),
        ".end",
    ]))


def test_cmfb_loop_worst(tmp_path):
    # Give each probe its own second pole and put the worst margin in the middle.
    second_poles = {1: 0.1e-12, 3: 0.3183e-12, 4: 0.05e-12}
    margins = {node: loop_margin(**dict(LOOP, c2=c2)) for node, c2 in second_poles.items()}
    loops = {node: dict(LOOP, c2=c2) for node, c2 in second_poles.items()}
    returncode, output = run_deck(cmfb_loop_deck("Loop probes on three ideal two-pole loops", loops), tmp_path)
    assert returncode == 0
    assert "Error" not in output

    # Check each probe, then the worst one
    for node, margin in margins.items():
        found = re.findall(rf"^node {node}: unity at \S+ Hz, margin (\S+) deg", output, re.M)
        assert len(found) == 1
        assert float(found[0]) == pytest.approx(margin, abs=1)
    assert figure(output, "pm_deg") == pytest.approx(min(margins.values()), abs=1)


def test_cmfb_loop_servo_worst(tmp_path):
    # Give the servo of node 4 the least margin of all six loops.
    loops = {node: dict(LOOP, c2=0.1e-12) for node in (1, 3, 4)}
    servos = {1: dict(LOOP, c2=0.05e-12), 3: dict(LOOP, c2=0.1e-12), 4: dict(LOOP, c2=0.5e-12)}
    margins = {node: loop_margin(**values) for node, values in servos.items()}
    returncode, output = run_deck(
        cmfb_loop_deck("Loop probes with the weakest servo at node 4", loops, servos=servos), tmp_path)
    assert returncode == 0
    assert "Error" not in output
    for node, margin in margins.items():
        found = re.findall(rf"^servo {node}: unity at \S+ Hz, margin (\S+) deg", output, re.M)
        assert len(found) == 1
        assert float(found[0]) == pytest.approx(margin, abs=1)
    assert figure(output, "pm_deg") == pytest.approx(margins[4], abs=1)


def test_cmfb_loop_wrong_sign(tmp_path):
    # Flip the feedback of node 3; the kick must grow and fail the row.
    loops = {node: LOOP for node in (1, 3, 4)}
    returncode, output = run_deck(
        cmfb_loop_deck("Loop probes with one loop of the wrong sign", loops, flipped=3), tmp_path)
    assert "node 3: the closed loop does not settle" in output
    assert figure(output, "pm_deg") == -180


# Slice transconductance

def unit_gm_deck(conductance, swapped=False, hold=True):
    outp, outn = ("outn", "outp") if swapped else ("outp", "outn")
    lines = [
        "Ideal slice for the transconductance measure",
        "vcm vcm 0 0.9",
        "vd vd 0 dc 0 ac 1",
        "ep inp vcm vd 0 0.5",
        "en inn vcm vd 0 -0.5",
        f"gp 0 {outp} inp inn {conductance / 2}",
        f"gn 0 {outn} inn inp {conductance / 2}",
        "rp outp 0 1e9",
        "rn outn 0 1e9",
        "eh hold 0 vcm 0 1",
        "von outn hold 0",
    ]
    if hold:
        lines.append("vop outp hold 0")
    return finish("\n".join(lines + [control_block("unit_gm.sp"), ".end"]))


@pytest.mark.parametrize("conductance", [170e-6, 85e-6])
def test_unit_gm_known(tmp_path, conductance):
    returncode, output = run_deck(unit_gm_deck(conductance), tmp_path)
    assert returncode == 0
    assert figure(output, "gm_us") == pytest.approx(conductance * 1e6, rel=1e-3)


def test_unit_gm_sign(tmp_path):
    returncode, output = run_deck(unit_gm_deck(170e-6, swapped=True), tmp_path)
    assert returncode == 0
    assert figure(output, "gm_us") == pytest.approx(-170, rel=1e-3)


def test_unit_gm_without_output_source(tmp_path):
    returncode, output = run_deck(unit_gm_deck(170e-6, hold=False), tmp_path)
    assert_failure_visible(returncode, output, "gm_us")
