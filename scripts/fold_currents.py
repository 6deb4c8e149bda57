"""Table of the fold currents and the current into iref_n that the power-up testbench printed at each corner."""
import argparse
import re
import sys
from pathlib import Path

NAMES = ("i1_ma", "i2_ma", "i2_over_i1")


def read(log):
    text = Path(log).read_text()
    values = {}
    for name in NAMES:
        match = re.search(rf"^{name} = (\S+)$", text, re.M)
        if not match:
            raise SystemExit(f"fold_currents: {log} prints no {name}")
        values[name] = float(match.group(1))
    # a measure line: "reference_a = 2.06e-05 from= ... to= ..."
    match = re.search(r"^reference_a\s*=\s*(\S+)", text, re.M)
    if not match:
        raise SystemExit(f"fold_currents: {log} prints no reference_a")
    values["iref_n_ua"] = float(match.group(1)) * 1e6
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="signoff's spec folder, holding powerup/CORNER/run.log")
    parser.add_argument("corners", help="comma-separated corner names")
    args = parser.parse_args()
    print("| corner | I1 (mA) | I2 (mA) | I2/I1 | into iref_n (uA) |")
    print("|---|---|---|---|---|")
    for corner in args.corners.split(","):
        values = read(Path(args.runs) / "powerup" / corner / "run.log")
        print(f"| {corner} | {values['i1_ma']:.3f} | {values['i2_ma']:.3f} | {values['i2_over_i1']:.3f} | {values['iref_n_ua']:.2f} |")


if __name__ == "__main__":
    sys.exit(main())
