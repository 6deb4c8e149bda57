"""A mirror bias for the steering pair, lumped into signoff's runs of the extracted core.

    python3 studies/mirror_explore.py NAME VARIANT RUN...

VARIANT is JSON with width (um a pair finger, 6 as drawn), replica (um of
pfet_01v8_lvt), diode and sink (um of nfet_01v8_lvt in 5 um fingers), and
optionally replica_length (0.35), nfet_length (0.15), replica_well and
copy_well (nw). Each RUN is a run folder of signoff sim
(build/OUT/spec/BENCH/CORNER), which is copied to build/mirror/NAME/BENCH/CORNER,
edited, simulated again and passed to its bench's post. Not drawn.

The edit splits the extracted net xstep_steer: the pair, Cst and the wiring
stay on it as the pair's gate, and the inverter, the pass and M2's gate
pull-up move to xstep_high_gain. The bias then holds the pair's gate:
  - a 4 um pfet_01v8_lvt from vdd, on in the high-gain mode (gate steer_b)
  - the replica, a diode of pfet_01v8_lvt L 0.35 from vdd, in nw like the pair
  - a sink of nfet_01v8_lvt, mirrored from a diode that a copy of one
    mirror_p unit (pfet_01v8 2/0.15, gate iref_p, source vdd, in nw) feeds
  - a 10 um nfet_01v8_lvt that holds the diode at vss in the high-gain mode
"""
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PAIR = re.compile(r"^(X\d+ \S+ )xstep_steer( \S+ nw sky130_fd_pr__pfet_01v8_lvt )(.*)$")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+\d.eE]+)\s*$")


def junctions(line):
    """Drain and source estimates, because zero areas on a source at vdd in nw
    inject into the n-well feed (5.5 % less high-gain power at ss_cold)."""
    width = float(re.search(r" w=([\d.]+)", line).group(1))
    return line + f" as={0.2 * width:.3g} ad={0.2 * width:.3g} ps={1.2 * width + 0.6:.3g} pd={1.2 * width + 0.6:.3g}"


def bias(v):
    length = v.get("nfet_length", 0.15)
    lines = [
        "XB1 xstep_steer xstep_steer_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35",
        f"XB2 xstep_steer xstep_steer vdd {v.get('replica_well', 'nw')} sky130_fd_pr__pfet_01v8_lvt w={v['replica']:g} l={v.get('replica_length', 0.35):g}",
        f"XB3 xstep_steer xstep_sink vss vss sky130_fd_pr__nfet_01v8_lvt w={v['sink']:g} l={length:g} nf={round(v['sink'] / 5)}",
        f"XB4 xstep_sink xstep_sink vss vss sky130_fd_pr__nfet_01v8_lvt w={v['diode']:g} l={length:g} nf={round(v['diode'] / 5)}",
        f"XB5 xstep_sink iref_p vdd {v.get('copy_well', 'nw')} sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2",
        "XB6 xstep_sink xstep_high_gain vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2",
    ]
    return "\n".join(junctions(line) for line in lines)


def widen(rest, width):
    """A pair finger width other than 6 um, with its diffusions scaled."""
    scale = width / 6.0
    for key in ("ad", "as"):
        rest = re.sub(rf"\b{key}=([\d.]+)", lambda m: f"{key}={float(m.group(1)) * scale:.4g}", rest)
    for key in ("pd", "ps"):
        rest = re.sub(rf"\b{key}=([\d.]+)", lambda m: f"{key}={float(m.group(1)) * (width + 0.29) / 6.29:.4g}", rest)
    return re.sub(r"\bw=6\b", f"w={width:g}", rest)


def edit_cells(text, v):
    lines = []
    for line in text.splitlines():
        pair = PAIR.match(line)
        cst = line.startswith("X") and "cap_mim" in line and line.split()[1] == "xstep_steer"
        if pair and v.get("width", 6) != 6:
            line = pair.group(1) + "xstep_steer" + pair.group(2) + widen(pair.group(3), v["width"])
        elif not (pair or cst or line.startswith("Cw")):
            line = re.sub(r"\bxstep_steer\b", "xstep_high_gain", line)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    return re.sub(r"^(\.ends lna_core)", bias(v) + r"\n\1", text, count=1, flags=re.M)


def run(source, target, v, post):
    if os.path.exists(target):
        shutil.rmtree(target)
    shutil.copytree(source, target, ignore=shutil.ignore_patterns("*.raw", "*.s2p", "run.log*"))
    cells = os.path.join(target, "cells.spice")
    text = edit_cells(open(cells).read(), v)
    open(cells, "w").write(text)
    spec = os.path.dirname(os.path.dirname(source))
    shutil.copy(os.path.join(os.path.dirname(spec), "spice", ".spiceinit"), target)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if post:
        env = dict(os.environ, SIGNOFF_DIR=target)
        result = subprocess.run(post, shell=True, cwd=ROOT, env=env, capture_output=True, text=True)
        log += result.stdout + result.stderr
    open(os.path.join(target, "run.log"), "w").write(log)
    return {m.group(1): float(m.group(2)) for m in map(FIGURE.match, log.splitlines()) if m}


if __name__ == "__main__":
    name, variant = sys.argv[1], json.loads(sys.argv[2])
    config = tomllib.loads(open(os.path.join(ROOT, "signoff", "clinicfold.toml")).read())
    posts = {bench["name"]: bench.get("post") for bench in config["bench"]}
    for source in map(os.path.abspath, sys.argv[3:]):
        corner, bench = os.path.basename(source), os.path.basename(os.path.dirname(source))
        figures = run(source, os.path.join(ROOT, "build", "mirror", name, bench, corner), variant, posts.get(bench))
        print(f"{bench} {corner}: " + ", ".join(f"{key}={value:.5g}" for key, value in figures.items()), flush=True)
