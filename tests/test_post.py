# Tests of the bench post scripts

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "scripts"))

import plot_ac  # noqa: E402
import startup  # noqa: E402
import thd  # noqa: E402
import wake  # noqa: E402
import waves  # noqa: E402

F_THD = 2e6
F_TONE = 5e6
PERIOD = 1 / F_TONE
T_ENABLE = 100e-9


# Synthetic wrdata tables
def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def uniform_time(stop, points):
    return np.linspace(0, stop, points)


def uneven_time(stop, points, seed=7):
    """Steps that wander between half and one and a half times the mean, as ngspice takes them."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, points - 1)
    time = np.concatenate(([0], np.cumsum(steps)))
    return time * stop / time[-1]


def run_thd(tmp_path, argv):
    return thd.main(["--dir", str(tmp_path)] + argv)


def figures(text):
    result = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def tone(time, parts, f0):
    return sum(amplitude * np.sin(2 * np.pi * order * f0 * time + phase)
               for order, amplitude, phase in parts)


# THD
def make_thd(tmp_path, parts, time=None, name="thd.txt"):
    time = uniform_time(8 / F_THD, 8 * 200 + 1) if time is None else time
    return write_table(tmp_path / name, {"time": time, "vdiff": tone(time, parts, F_THD),
                                         "vcm": np.full_like(time, 0.9)})


def test_thd_third_harmonic(tmp_path, capsys):
    make_thd(tmp_path, [(1, 1.0, 0.0), (3, 0.01, 0.4)])
    assert run_thd(tmp_path, ["--f0", "2e6", "--hd3-name", "hd3", "--amp-name", "amp_mv"]) == 0
    result = figures(capsys.readouterr().out)
    assert result["thd_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert result["hd3"] == pytest.approx(-40.0, abs=0.1)
    assert result["amp_mv"] == pytest.approx(1000.0, abs=1.0)


def test_thd_second_and_third(tmp_path, capsys):
    make_thd(tmp_path, [(1, 1.0, 0.0), (2, 0.01, 1.0), (3, 0.01, -0.5)])
    assert run_thd(tmp_path, ["--f0", "2e6", "--hd3-name", "hd3"]) == 0
    result = figures(capsys.readouterr().out)
    assert result["thd_dbc"] == pytest.approx(-36.99, abs=0.1)
    assert result["hd3"] == pytest.approx(-40.0, abs=0.1)


def test_thd_second_apart_from_third(tmp_path, capsys):
    # HD2 at -30 dBc and HD3 at -46 dBc, so a swap of the two names shows.
    make_thd(tmp_path, [(1, 0.5, 0.0), (2, 0.5 * 10 ** (-30 / 20), 0.3), (3, 0.5 * 10 ** (-46 / 20), 0.0)])
    assert run_thd(tmp_path, ["--f0", "2e6", "--hd2-name", "hd2", "--hd3-name", "hd3"]) == 0
    result = figures(capsys.readouterr().out)
    assert result["hd2"] == pytest.approx(-30.0, abs=0.1)
    assert result["hd3"] == pytest.approx(-46.0, abs=0.1)


def test_thd_uneven_grid(tmp_path, capsys):
    make_thd(tmp_path, [(1, 1.0, 0.0), (3, 0.01, 0.4)], time=uneven_time(8 / F_THD, 8 * 150))
    assert run_thd(tmp_path, ["--f0", "2e6"]) == 0
    assert figures(capsys.readouterr().out)["thd_dbc"] == pytest.approx(-40.0, abs=0.1)


def test_thd_sparse_grid(tmp_path, capsys):
    # Linear interpolation of 32 uneven samples a period misses by about 0.2 dB here.
    make_thd(tmp_path, [(1, 1.0, 0.0), (3, 0.01, 0.4)], time=uneven_time(8 / F_THD, 8 * 32, seed=3))
    assert run_thd(tmp_path, ["--f0", "2e6"]) == 0
    assert figures(capsys.readouterr().out)["thd_dbc"] == pytest.approx(-40.0, abs=0.05)


def test_thd_uses_last_periods(tmp_path, capsys):
    time = uneven_time(10 / F_THD, 10 * 200)
    clean = tone(time, [(1, 0.2, 0.0), (3, 0.002, 0.0)], F_THD) + 0.9
    clipped = np.clip(clean, 0.8, 1.0)
    signal = np.where(time < 5 / F_THD, clipped, clean)
    write_table(tmp_path / "thd.txt", {"time": time, "vdiff": signal})
    assert run_thd(tmp_path, ["--f0", "2e6", "--cycles", "4", "--name", "thd_tone",
                              "--amp-name", "amp_mv"]) == 0
    result = figures(capsys.readouterr().out)
    assert result["thd_tone"] == pytest.approx(-40.0, abs=0.1)
    assert result["amp_mv"] == pytest.approx(200.0, abs=0.5)


def test_thd_harmonic_limit(tmp_path, capsys):
    make_thd(tmp_path, [(1, 1.0, 0.0), (3, 0.01, 0.0), (5, 0.01, 0.0)])
    assert run_thd(tmp_path, ["--f0", "2e6", "--harmonics", "4"]) == 0
    assert figures(capsys.readouterr().out)["thd_dbc"] == pytest.approx(-40.0, abs=0.1)


def test_thd_without_tone_fails_the_row(tmp_path, capsys):
    make_thd(tmp_path, [(1, 1e-5, 0.0)])
    assert run_thd(tmp_path, ["--f0", "2e6"]) == 0
    assert figures(capsys.readouterr().out)["thd_dbc"] == thd.NO_TONE_DBC


# Wake
def write_wake(tmp_path, tau, cm_of, amplitude=0.2, stop=30 * PERIOD, name="wake.txt"):
    time = uneven_time(T_ENABLE + stop, int((T_ENABLE + stop) / PERIOD * 100))
    after = np.clip(time - T_ENABLE, 0, None)
    envelope = amplitude * (1 - np.exp(-after / tau))
    vdiff = envelope * np.sin(2 * np.pi * F_TONE * after)
    vcm = np.where(time < T_ENABLE, 0.0, cm_of(after))
    return write_table(tmp_path / name, {"time": time, "vdiff": vdiff, "vcm": vcm})


def run_wake(tmp_path, capsys, extra=()):
    code = wake.main(["--dir", str(tmp_path), "--t-enable", "100e-9", "--f0", "5e6", *extra])
    return code, figures(capsys.readouterr().out)


def test_wake_amplitude_sets_time(tmp_path, capsys):
    # A window's amplitude is the mean envelope at its last two peaks, which fall every 100 ns
    # from 50 ns. The mean of exp(-q / 150 ns) and exp(-(q - 100 ns) / 150 ns) is under 5 % from
    # q = 508 ns, so the first good window ends on the peak at 550 ns.
    write_wake(tmp_path, 150e-9, lambda after: 0.9 + 0.1 * np.exp(-after / 20e-9))
    code, result = run_wake(tmp_path, capsys)
    assert code == 0
    assert result["t_us"] == pytest.approx(0.55, abs=0.015)


def test_wake_common_mode_step_to_one_step(tmp_path, capsys):
    # The common mode drops by 100 mV at 513 ns. A window's mean is within 20 mV once at most a
    # fifth of it lies before the step, so the first good window starts at 473 ns rounded up to
    # the 10 ns grid, 480 ns, and ends at 680 ns. Whole periods would give 800 ns.
    write_wake(tmp_path, 1e-9, lambda after: np.where(after < 513e-9, 1.0, 0.9))
    code, result = run_wake(tmp_path, capsys)
    assert code == 0
    assert result["t_us"] == pytest.approx(0.68, abs=0.005)


def test_wake_coarser_step(tmp_path, capsys):
    # The same step on a 50 ns grid: 473 ns rounds up to 500 ns, so the window ends at 700 ns.
    write_wake(tmp_path, 1e-9, lambda after: np.where(after < 513e-9, 1.0, 0.9))
    code, result = run_wake(tmp_path, capsys, ["--step", "50e-9"])
    assert code == 0
    assert result["t_us"] == pytest.approx(0.70, abs=0.005)


def test_wake_step_longer_than_a_period():
    with pytest.raises(SystemExit) as exit_info:
        wake.main(["--t-enable", "100e-9", "--f0", "5e6", "--step", "300e-9"])
    assert exit_info.value.code != 0


def test_wake_late_common_mode_sets_time(tmp_path, capsys):
    # The mean of 0.1 V * exp(-t / 400 ns) over a window from s is 78.7 mV * exp(-s / 400 ns),
    # under 20 mV from s = 548 ns; the window from 550 ns ends at 750 ns.
    write_wake(tmp_path, 150e-9, lambda after: 0.9 - 0.1 * np.exp(-after / 400e-9))
    code, result = run_wake(tmp_path, capsys, ["--name", "t_wake"])
    assert code == 0
    assert result["t_wake"] == pytest.approx(0.75, abs=0.011)


def test_wake_never_settles(tmp_path, capsys):
    write_wake(tmp_path, 150e-9, lambda after: 0.9 + 0.2 * after / 1e-6)
    code, result = run_wake(tmp_path, capsys)
    assert code == 0
    assert result["t_us"] == wake.NOT_SETTLED_US


def test_wake_without_tone(tmp_path, capsys):
    write_wake(tmp_path, 150e-9, lambda after: np.full_like(after, 0.9), amplitude=1e-4)
    code, result = run_wake(tmp_path, capsys)
    assert code == 0
    assert result["t_us"] == wake.NOT_SETTLED_US


def test_wake_help_defines_the_figure(capsys):
    with pytest.raises(SystemExit) as exit_info:
        wake.main(["--help"])
    assert exit_info.value.code == 0
    text = " ".join(capsys.readouterr().out.split())
    assert "end of the first window" in text
    assert "99 us" in text


def test_wake_too_few_periods(tmp_path, capsys):
    write_wake(tmp_path, 150e-9, lambda after: np.full_like(after, 0.9), stop=3.5 * PERIOD)
    assert wake.main(["--dir", str(tmp_path), "--t-enable", "100e-9", "--f0", "5e6"]) != 0
    assert "whole periods" in capsys.readouterr().err


# Startup
def write_start(path, cm, amplitude, stop=20 * PERIOD, seed=3):
    time = uneven_time(stop, int(stop / PERIOD * 100), seed)
    # Hold the outputs at a rail for the first half, as a start from that rail would.
    ramp = np.clip((time - stop / 2) / (2 * PERIOD), 0, 1)
    vdiff = ramp * amplitude * np.sin(2 * np.pi * F_TONE * time)
    vcm = cm * ramp + 1.8 * (cm > 0.9) * (1 - ramp)
    return write_table(path, {"time": time, "vdiff": vdiff, "vcm": vcm})


def run_startup(tmp_path, capsys, low, high):
    write_start(tmp_path / "wake_normal.txt", 0.9, 0.2, seed=1)
    write_start(tmp_path / "start_low.txt", *low, seed=2)
    write_start(tmp_path / "start_high.txt", *high, seed=3)
    code = startup.main(["--dir", str(tmp_path), "--f0", "5e6", "--cycles", "4"])
    return code, figures(capsys.readouterr().out)


def test_startup_high_worse(tmp_path, capsys):
    code, result = run_startup(tmp_path, capsys, (0.895, 0.2 * 1.01), (0.912, 0.2 * 0.97))
    assert code == 0
    assert result["cm_err_mv"] == pytest.approx(12.0, abs=0.2)
    assert result["gain_err_pct"] == pytest.approx(3.0, abs=0.2)


def test_startup_low_worse(tmp_path, capsys):
    code, result = run_startup(tmp_path, capsys, (0.885, 0.2 * 1.04), (0.903, 0.2 * 0.98))
    assert code == 0
    assert result["cm_err_mv"] == pytest.approx(15.0, abs=0.2)
    assert result["gain_err_pct"] == pytest.approx(4.0, abs=0.2)


def test_startup_without_tone_fails_the_row(tmp_path, capsys):
    write_start(tmp_path / "wake_normal.txt", 0.9, 1e-5)
    write_start(tmp_path / "start_low.txt", 0.9, 0.2)
    write_start(tmp_path / "start_high.txt", 0.9, 0.2)
    assert startup.main(["--dir", str(tmp_path), "--f0", "5e6"]) == 0
    assert figures(capsys.readouterr().out)["gain_err_pct"] == startup.NO_TONE_PCT


def test_startup_runs_of_other_length(tmp_path, capsys):
    write_start(tmp_path / "wake_normal.txt", 0.9, 0.2)
    write_start(tmp_path / "start_low.txt", 0.9, 0.2, stop=22 * PERIOD)
    write_start(tmp_path / "start_high.txt", 0.9, 0.2)
    assert startup.main(["--dir", str(tmp_path), "--f0", "5e6"]) != 0
    assert "ends at" in capsys.readouterr().err


# Failures
def test_missing_file(tmp_path, capsys):
    assert run_thd(tmp_path, ["--f0", "2e6", "--file", "absent.txt"]) != 0
    assert "file not found" in capsys.readouterr().err


def test_missing_column(tmp_path, capsys):
    make_thd(tmp_path, [(1, 1.0, 0.0)])
    assert run_thd(tmp_path, ["--f0", "2e6", "--column", "vout"]) != 0
    assert "no column 'vout'" in capsys.readouterr().err


def test_missing_vcm_column(tmp_path, capsys):
    time = uniform_time(20 * PERIOD, 2001)
    write_table(tmp_path / "wake.txt", {"time": time, "vdiff": np.sin(2 * np.pi * F_TONE * time)})
    assert wake.main(["--dir", str(tmp_path), "--t-enable", "100e-9", "--f0", "5e6"]) != 0
    assert "no column 'vcm'" in capsys.readouterr().err


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines.insert(50, " 1.0e-7  garbage  0.9"), "not a number"),
    (lambda lines: lines.insert(50, " 1.0e-7  0.5"), "fields"),
    (lambda lines: lines.__setitem__(50, " 1.0e-7  nan  0.9"), "NaN"),
    (lambda lines: lines.__setitem__(0, lines[1]), "not column names"),
    (lambda lines: lines.insert(1000, lines[10]), "backwards"),
])
def test_garbled_table(tmp_path, capsys, damage, message):
    path = make_thd(tmp_path, [(1, 1.0, 0.0)])
    lines = path.read_text().splitlines()
    damage(lines)
    path.write_text("\n".join(lines) + "\n")
    assert run_thd(tmp_path, ["--f0", "2e6"]) != 0
    assert message in capsys.readouterr().err


def test_empty_table(tmp_path, capsys):
    (tmp_path / "thd.txt").write_text("")
    assert run_thd(tmp_path, ["--f0", "2e6"]) != 0
    assert "empty" in capsys.readouterr().err


def test_record_too_short(tmp_path, capsys):
    make_thd(tmp_path, [(1, 1.0, 0.0)], time=uniform_time(3 / F_THD, 601))
    assert run_thd(tmp_path, ["--f0", "2e6", "--cycles", "4"]) != 0
    assert "4 are needed" in capsys.readouterr().err


def test_too_few_samples(tmp_path, capsys):
    make_thd(tmp_path, [(1, 1.0, 0.0)], time=uniform_time(8 / F_THD, 41))
    assert run_thd(tmp_path, ["--f0", "2e6"]) != 0
    assert "maximum time step" in capsys.readouterr().err


def test_no_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert thd.main(["--f0", "2e6"]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bad_argument():
    with pytest.raises(SystemExit) as exit_info:
        thd.main(["--dir", ".", "--f0", "-2e6"])
    assert exit_info.value.code != 0


def test_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency  v(b)  v(b)  gain_db\n 1e6 0.9 -0.1 -0.5\n 2e6 0.8 -0.2 -1.5\n")
    table = waves.read_table(path)
    assert table.names == ["frequency", "v(b)", "im(v(b))", "gain_db"]
    assert table["im(v(b))"][1] == -0.2


# Command line as signoff runs it
def test_command_line_from_root(tmp_path):
    make_thd(tmp_path, [(1, 1.0, 0.0), (3, 0.01, 0.0)])
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(
        [sys.executable, "benches/post/thd.py", "--file", "thd.txt", "--column", "vdiff",
         "--f0", "2e6", "--cycles", "4"],
        cwd=ROOT, env=environment, capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1 and lines[0].startswith("thd_dbc = ")
    assert float(lines[0].split(" = ")[1]) == pytest.approx(-40.0, abs=0.1)
    assert "fundamental" in result.stderr


def test_command_line_failure(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(
        [sys.executable, "benches/post/wake.py", "--t-enable", "100e-9", "--f0", "5e6"],
        cwd=ROOT, env=environment, capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "file not found" in result.stderr


# Response plot
def write_response(path, corner):
    frequency = np.logspace(5, 8, 61)
    gain = -10 * np.log10(1 + (frequency / corner) ** 6)
    return write_table(path, {"frequency": frequency, "gain_db": gain})


def test_plot_overlay(tmp_path):
    write_response(tmp_path / "slow.txt", 8e6)
    write_response(tmp_path / "fast.txt", 12e6)
    out = tmp_path / "doc" / "response.png"
    code = plot_ac.main(["--dir", str(tmp_path), "--file", "slow.txt", "--label", "code 0",
                         "--file", "fast.txt", "--label", "code 31", "--out", str(out),
                         "--title", "Trim range"])
    assert code == 0
    header = out.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    width = int.from_bytes(header[16:20], "big")
    height = int.from_bytes(header[20:24], "big")
    assert (width, height) == (640, 400)


def test_plot_label_count():
    with pytest.raises(SystemExit):
        plot_ac.main(["--file", "a.txt", "--file", "b.txt", "--label", "one"])


def test_plot_missing_column(tmp_path, capsys):
    write_response(tmp_path / "ac.txt", 10e6)
    code = plot_ac.main(["--dir", str(tmp_path), "--file", "ac.txt", "--column", "phase",
                         "--out", str(tmp_path / "r.png")])
    assert code != 0
    assert "no column 'phase'" in capsys.readouterr().err


def test_nan_figure_fails():
    with pytest.raises(waves.WaveError):
        waves.format_figures([("thd_dbc", float("nan"))])
