"""Current density of M1's and M2's fingers against well bias, with the mirror pins 0.1 V inside the rails.

Writes a Markdown table on standard output. Run from the project root:
    python3 studies/device_sweep.py > studies/device_sweep.md
"""
import os
import re
import subprocess
import sys
import tempfile

CORNERS = [("tt", 0.60, 27), ("ss", 0.57, 0)]
BIASES = [0.0, 0.1, 0.2, 0.3, 0.4, 0.45, 0.5]
I1, I2 = 0.75e-3, 0.60e-3


def deck(process, vdd, temp):
    lines = ["device sweep", f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
             f".temp {temp}", f"vgn gn 0 {vdd - 0.1}", f"vs2 s2 0 {vdd - 0.02}", "vgp gp 0 0.1"]
    for index, bias in enumerate(BIASES):
        # M1 finger: gate at vdd - 0.1, drain near the rail, p-well at +bias
        lines += [f"vbn{index} bn{index} 0 {bias}", f"vdn{index} dn{index} 0 {vdd - 0.05}",
                  f"xn{index} dn{index} gn 0 bn{index} sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 nf=20 as=1.45 ad=1.45 ps=5.8 pd=5.8"]
        # M2 finger: source at the fold, gate at 0.1 V, n-well bias below the source
        lines += [f"vbp{index} bp{index} 0 {vdd - 0.02 - bias}", f"vdp{index} dp{index} 0 0.05",
                  f"xp{index} dp{index} gp s2 bp{index} sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=10 as=2.9 ad=2.9 ps=5.8 pd=5.8"]
    lines += [".control", "op"] + [f"print -i(vdn{index})\nprint i(vdp{index})" for index in range(len(BIASES))] + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def densities(process, vdd, temp):
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        path = os.path.join(folder, "sweep.cir")
        with open(path, "w") as handle:
            handle.write(deck(process, vdd, temp))
        text = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder, check=True).stdout
    values = {name: float(value) for name, value in re.findall(r"^-?(i\(v\w+\)) = (\S+)", text, re.M)}
    if len(values) != 2 * len(BIASES):
        sys.exit(f"device_sweep: ngspice gave {len(values)} of {2 * len(BIASES)} currents at {process}")
    return [(values[f"i(vdn{index})"] / 10, values[f"i(vdp{index})"] / 10) for index in range(len(BIASES))]


print("| corner | well bias (V) | M1 finger (uA/um) | M1 width for 0.75 mA (um) | M2 finger (uA/um) | M2 width for 0.6 mA (um) |")
print("|---|---|---|---|---|---|")
for process, vdd, temp in CORNERS:
    for bias, (n, p) in zip(BIASES, densities(process, vdd, temp)):
        print(f"| {process} {vdd} V {temp} C | {bias:.2f} | {n * 1e6:.3f} | {I1 / n:.0f} | {p * 1e6:.3f} | {I2 / p:.0f} |")
