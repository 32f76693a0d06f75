#!/usr/bin/env python3
# Wake-up after power-downs of several lengths
"""Write one copy of benches/wake_gap.sp per power-down length and run them with signoff sim."""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GAPS = {"20n": 20e-9, "100n": 100e-9, "400n": 400e-9, "2u": 2e-6, "20u": 20e-6}
T_OFF = 1e-6
SETTLE = 2.1e-6


def write_decks(folder):
    """Copies of the wake_gap deck, one per power-down length, and a configuration naming them."""
    source = (ROOT / "benches" / "wake_gap.sp").read_text()
    for key in (".param gap=100n t_off=1u", "tran 1n 3.1u 0 1n"):
        if key not in source:
            sys.exit(f"powerdown_sweep.py: benches/wake_gap.sp lacks '{key}'")
    folder.mkdir(parents=True, exist_ok=True)
    config = ['include = "signoff/filter.toml"', 'name = "powerdown"', ""]
    for name, gap in GAPS.items():
        end = T_OFF + gap + SETTLE
        deck = source.replace(".param gap=100n t_off=1u", f".param gap={gap:g} t_off=1u")
        deck = deck.replace("tran 1n 3.1u 0 1n", f"tran 1n {end * 1e6:.3f}u 0 1n")
        path = folder / f"pd_{name}.sp"
        path.write_text(deck)
        config += ["[[bench]]", f'name = "pd_{name}"', f'deck = "{path.relative_to(ROOT)}"',
                   f'post = "python3 benches/post/wake.py --file wake_gap.txt --t-enable {T_OFF + gap:g} --f0 5e6"', ""]
    path = folder / "powerdown.toml"
    path.write_text("\n".join(config))
    print(f"powerdown_sweep.py: wrote {len(GAPS)} decks and {path.relative_to(ROOT)}")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt,ss_cold,ss_hot,ff_cold,ff_hot")
    parser.add_argument("-j", default="8", help="cores for signoff sim")
    args = parser.parse_args(argv)

    # Write the decks, then run them at the corners
    config = write_decks(ROOT / "build" / "powerdown")
    benches = [f"pd_{name}" for name in GAPS]
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *benches, "--corner", args.corner,
               "--samples", "0", "-j", args.j, "--out", "build/powerdown/runs"]
    print("powerdown_sweep.py: " + " ".join(command))
    return subprocess.run(command, cwd=ROOT).returncode


if __name__ == "__main__":
    sys.exit(main())
