"""Block runs of the gain step's devices at the corners, for its budget (doc/gain_step.md).

Each device is a 10 um kit transistor biased as it sits in lna_core, with the
well and fold voltages of the extracted core's operating point at that corner
(runs/operating_point.md). Writes a Markdown table on standard output. Run from
the project root:
    python3 studies/switch_sweep.py > studies/switch_sweep.md
"""
import os
import re
import subprocess
import sys
import tempfile

# corner, process, vdd, temperature, n-well (V), fold (V), M2's gate (V), from the operating point
CORNERS = [
    ("tt", "tt", 0.60, 27, 0.047, 0.592, 0.130),
    ("ss_cold", "ss", 0.57, 0, 0.010, 0.565, 0.019),
    ("ss_hot", "ss", 0.57, 70, 0.103, 0.563, 0.089),
    ("ff_cold", "ff", 0.63, 0, 0.024, 0.621, 0.150),
    ("ff_hot", "ff", 0.63, 70, 0.139, 0.619, 0.150),
]
W = 10.0
OMEGA = 2 * 3.141592653589793 * 2.44e9
PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PLVT = "sky130_fd_pr__pfet_01v8_lvt"
GEOMETRY = "w=10 l=0.15 nf=10 as=1.7 ad=1.7 ps=13.7 pd=13.7"
NGEOMETRY = "w=10 l=0.15 nf=10 as=1.7 ad=1.7 ps=13.7 pd=13.7"
# pfet_01v8_lvt has no length below 0.35 um in the kit
LGEOMETRY = "w=10 l=0.35 nf=10 as=1.7 ad=1.7 ps=13.7 pd=13.7"


def deck(process, vdd, temp, nw, fold, gate2):
    small = 0.01
    lines = [
        "switch sweep",
        f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
        f".temp {temp}",
        f"vvdd vdd 0 {vdd}", f"vnw nw 0 {nw}", f"vg0 g0 0 0", f"vgs gs 0 0.005",
        # steering pair on: gate at vss, source at the fold, drain near vss
        f"vf1 f1 0 {fold}", f"vd1 d1 0 0", f"xon d1 g0 f1 nw {PFET} {GEOMETRY}",
        f"vf2 f2 0 {fold}", f"vd2 d2 0 0", f"xgm d2 gs f2 nw {PFET} {GEOMETRY}",
        # M2's fingers off: gate at vdd, source at the fold, drain at the tank
        f"vf3 f3 0 {fold}", f"vd3 d3 0 0", f"xoff d3 vdd f3 nw {PFET} {GEOMETRY}",
        # the same with the fold lifted 50 mV by a blocker's peak
        f"vf4 f4 0 {fold + 0.05}", f"vd4 d4 0 0", f"xoffp d4 vdd f4 nw {PFET} {GEOMETRY}",
        # pass switch from M2's gate to the mirror: nfet_01v8_lvt on vss, gate at vdd
        f"vp1 p1 0 {gate2}", f"vp2 p2 0 {gate2 + small}", f"xpass p2 vdd p1 0 {NFET} {NGEOMETRY}",
        # pull-up of M2's gate: pfet_01v8 in the n-well, source at vdd, gate at vss
        f"vu1 u1 0 {vdd - small}", f"xup u1 g0 vdd nw {PFET} {GEOMETRY}",
        # buffer devices at full drive, near their rail
        f"vbn bn 0 {small}", f"xbn bn vdd 0 0 {NFET} {NGEOMETRY}",
        f"vbp bp 0 {vdd - small}", f"xbp bp g0 vdd vdd {PLVT} {LGEOMETRY}",
        # off-state capacitance at the fold: ac on the source of an off device
        f"vf5 f5 0 {fold} ac 1", f"vd5 d5 0 0", f"xcoff d5 vdd f5 nw {PFET} {GEOMETRY}",
        # the same four for pfet_01v8_lvt at L 0.35, the drawn steering pair
        f"vf6 f6 0 {fold}", f"vd6 d6 0 0", f"xlon d6 g0 f6 nw {PLVT} {LGEOMETRY}",
        f"vf7 f7 0 {fold}", f"vd7 d7 0 0", f"xlgm d7 gs f7 nw {PLVT} {LGEOMETRY}",
        f"vf8 f8 0 {fold}", f"vd8 d8 0 0", f"xloff d8 vdd f8 nw {PLVT} {LGEOMETRY}",
        f"vf9 f9 0 {fold} ac 1", f"vd9 d9 0 0", f"xlcoff d9 vdd f9 nw {PLVT} {LGEOMETRY}",
        ".control", "op",
        "print i(vd1) i(vd2) i(vd3) i(vd4) i(vp2) i(vu1) i(vbn) i(vbp) i(vd6) i(vd7) i(vd8)",
        "ac lin 1 2.44g 2.44g", "print imag(i(vf5)) imag(i(vf9))",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def run(corner):
    name, process, vdd, temp, nw, fold, gate2 = corner
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        with open(os.path.join(folder, "sweep.cir"), "w") as handle:
            handle.write(deck(process, vdd, temp, nw, fold, gate2))
        result = subprocess.run(["ngspice", "-b", "sweep.cir"], capture_output=True, text=True, cwd=folder)
    values = {key: float(value) for key, value in re.findall(r"^(i\(\w+\)|imag\(i\(vf[59]\)\)) = (\S+)", result.stdout, re.M)}
    wanted = ["i(vd1)", "i(vd2)", "i(vd3)", "i(vd4)", "i(vp2)", "i(vu1)", "i(vbn)", "i(vbp)", "imag(i(vf5))",
              "i(vd6)", "i(vd7)", "i(vd8)", "imag(i(vf9))"]
    missing = [key for key in wanted if key not in values]
    if result.returncode or missing:
        sys.exit(f"switch_sweep: ngspice failed at {name} (missing {missing}):\n{result.stderr[-500:]}")
    on = values["i(vd1)"] / W
    gm = (values["i(vd1)"] - values["i(vd2)"]) / 0.005 / W
    small = 0.01
    lvt_on = values["i(vd6)"] / W
    lvt_gm = (values["i(vd6)"] - values["i(vd7)"]) / 0.005 / W
    return {
        "corner": name,
        "lvt_on_ua_um": lvt_on * 1e6,
        "lvt_gm_over_i": lvt_gm / lvt_on,
        "lvt_off_na_um": values["i(vd8)"] / W * 1e9,
        "lvt_coff_ff_um": abs(values["imag(i(vf9))"]) / OMEGA / W * 1e15,
        "on_ua_um": on * 1e6,
        "gm_over_i": gm / on,
        "off_na_um": values["i(vd3)"] / W * 1e9,
        "off_peak_na_um": values["i(vd4)"] / W * 1e9,
        "pass_kohm_um": small / abs(values["i(vp2)"]) * W / 1e3,
        "pullup_kohm_um": small / abs(values["i(vu1)"]) * W / 1e3,
        "buf_n_kohm_um": small / abs(values["i(vbn)"]) * W / 1e3,
        "buf_p_kohm_um": small / abs(values["i(vbp)"]) * W / 1e3,
        "coff_ff_um": abs(values["imag(i(vf5))"]) / OMEGA / W * 1e15,
    }


COLUMNS = [
    ("corner", "corner", "{}"),
    ("on_ua_um", "pfet_01v8 on, gate at vss (uA/um)", "{:.2f}"),
    ("gm_over_i", "its gm/I (1/V)", "{:.1f}"),
    ("off_na_um", "pfet_01v8 off at vsg 0 (nA/um)", "{:.2f}"),
    ("off_peak_na_um", "off, fold 50 mV up (nA/um)", "{:.2f}"),
    ("coff_ff_um", "pfet_01v8 off at the fold (fF/um)", "{:.2f}"),
    ("lvt_on_ua_um", "pfet_01v8_lvt L 0.35 on (uA/um)", "{:.2f}"),
    ("lvt_gm_over_i", "its gm/I (1/V)", "{:.1f}"),
    ("lvt_off_na_um", "pfet_01v8_lvt off at vsg 0 (nA/um)", "{:.2f}"),
    ("lvt_coff_ff_um", "pfet_01v8_lvt off at the fold (fF/um)", "{:.2f}"),
    ("pass_kohm_um", "pass nfet_01v8_lvt R_on (kohm um)", "{:.0f}"),
    ("pullup_kohm_um", "pull-up pfet_01v8 R_on (kohm um)", "{:.0f}"),
    ("buf_n_kohm_um", "buffer nfet_01v8_lvt R_on (kohm um)", "{:.0f}"),
    ("buf_p_kohm_um", "buffer pfet_01v8_lvt R_on (kohm um)", "{:.0f}"),
]

if __name__ == "__main__":
    rows = [run(corner) for corner in CORNERS]
    print("# Gain-step devices at the corners\n")
    print("Generated by studies/switch_sweep.py (kit transistors of 10 um, at L 0.15 and pfet_01v8_lvt at its shortest L of 0.35, alone, at the "
          "well, fold and gate voltages of the extracted core's operating point, runs/operating_point.md). "
          "R_on is the small-signal resistance near the rail, times the width. The off-state capacitance "
          "is what an off device adds to the fold at 2.44 GHz, junction and gate overlap together. Every "
          "pfet sits in M2's n-well bias, except the buffer's, whose well is on vdd.\n")
    print("| " + " | ".join(title for _, title, _ in COLUMNS) + " |")
    print("|" + "---|" * len(COLUMNS))
    for row in rows:
        print("| " + " | ".join(fmt.format(row[key]) for key, _, fmt in COLUMNS) + " |")
