"""The drawn core's table of runs/mode_power.md, from the runs of make corners.

    python3 studies/mode_power_table.py build/corners/spec

Each row takes the mode_power testbench's figures and, for comparison, the
power-up testbench's power_mw in both modes at the same corner.
"""
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def figure(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", Path(log).read_text(), re.M)
    if not match:
        raise SystemExit(f"mode_power_table: {log} prints no {name}")
    return float(match.group(1))


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    spec = Path(sys.argv[1])
    print("| corner | high gain (mW) | low gain (mW) | low over high | from the power-up testbench |")
    print("|---|---|---|---|---|")
    for corner in CORNERS:
        log = spec / "mode_power" / corner / "run.log"
        high, low, ratio = (figure(log, name) for name in ("power_high_mw", "power_low_mw", "power_ratio"))
        powerup_high = figure(spec / "powerup" / corner / "run.log", "power_mw")
        powerup_low = figure(spec / "powerup" / f"{corner}_gain_low_1" / "run.log", "power_mw")
        print(f"| {corner} | {high:.5f} | {low:.5f} | {ratio:.4f} | {powerup_low:.4g} / {powerup_high:.4g} |")


if __name__ == "__main__":
    main()
