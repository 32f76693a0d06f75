# ngspice runs of the model benches

import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

# The kit's models read differently without signoff's ngspice settings, so every run
# folder gets the same .spiceinit that signoff writes for its own decks.
SPICEINIT_LINES = [
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
]

PLACEHOLDER = re.compile(r"\$([A-Z][A-Z0-9_]*)")


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    workdir: Path

    @classmethod
    def from_environment(cls, workdir=None):
        names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError("missing environment: " + ", ".join(missing))
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        for path in (header, netlist):
            if not path.is_file():
                raise SimulationError(f"no such file: {path}")
        folder = Path(workdir or os.environ.get("SIGNOFF_DIR") or ".")
        return cls(
            name=os.environ["SIGNOFF_CORNER"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            header=header,
            netlist=netlist,
            workdir=folder.resolve(),
        )


def fill(template, values):
    """Replace every $NAME of the template, and fail on a name without a value."""

    def replace(match):
        name = match.group(1)
        if name not in values:
            raise SimulationError(f"deck placeholder ${name} has no value")
        return str(values[name])

    return PLACEHOLDER.sub(replace, template)


def deck_values(corner, **extra):
    values = {
        "SIGNOFF_HEADER": corner.header,
        "SIGNOFF_NETLIST": corner.netlist,
        "ROOT": ROOT,
        "VDD": corner.vdd,
    }
    values.update(extra)
    return values


def run_deck(name, corner, values, timeout=900):
    """Write deck NAME into its own folder under the corner's work folder, run it, return the log."""
    folder = corner.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    template = (DECKS / f"{name}.sp").read_text()
    (folder / "run.sp").write_text(fill(template, values))
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT_LINES) + "\n")
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on the PATH")

    start = time.time()
    try:
        result = subprocess.run(
            ["ngspice", "-b", "run.sp"],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=timeout,
            env=dict(os.environ, OMP_NUM_THREADS="1"),
        )
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from error
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    print(f"model: {name} ran in {time.time() - start:.1f} s", flush=True)
    check_log(name, log, result.returncode)
    return log


FATAL = re.compile(
    r"^(?:.*\berror\b|.*\bfatal\b|.*singular matrix|.*timestep too small|.*no convergence|"
    r".*simulation\(s\) aborted|.*doAnalyses: .*)",
    re.IGNORECASE,
)


def check_log(name, log, returncode):
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {returncode}")
    for line in log.splitlines():
        if FATAL.match(line) and "warning" not in line.lower():
            raise SimulationError(f"{name}: {line.strip()}")


def tagged_rows(log, tag, columns):
    """Numbers of every line that starts with TAG, each with exactly COLUMNS values."""
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != columns + 1:
            raise SimulationError(f"{tag}: expected {columns} values, got {line.strip()!r}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise SimulationError(f"{tag}: unreadable line {line.strip()!r}") from error
        if any(value != value or abs(value) == float("inf") for value in values):
            raise SimulationError(f"{tag}: value not finite in {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise SimulationError(f"{tag}: no result in the ngspice log")
    return rows


def require_done(log, tag):
    if f"{tag}_done" not in log.split():
        raise SimulationError(f"{tag}: the deck did not reach its end")


def read_table(path, columns):
    """Read a wrdata table with a header of vector names; return the named columns."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no such table: {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"{path.name}: no data")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise SimulationError(f"{path.name}: no column {', '.join(missing)}")
    data = {name: [] for name in columns}
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise SimulationError(f"{path.name}: garbled line {line.strip()!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise SimulationError(f"{path.name}: unreadable line {line.strip()!r}") from error
        if any(value != value or abs(value) == float("inf") for value in values):
            raise SimulationError(f"{path.name}: value not finite in {line.strip()!r}")
        for name in columns:
            data[name].append(values[names.index(name)])
    return data
