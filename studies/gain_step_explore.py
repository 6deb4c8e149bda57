"""Variants of the gain step, edited into signoff's decks as studies/recentre.py does.

    python3 studies/gain_step_explore.py NAME '{"m2_gate": "vdd", ...}' BENCHES CORNERS JOBS [BASE]

BASE is a spec folder of signoff's runs (default build/corners/spec), and a
corner may carry the suffix that signoff gives a swept run, for example
tt_blocker_-20_gain_low_1. Results go to build/explore/NAME.json and NAME/.

Edits on top of recentre.py's:
    m2_gate       M2's gate on this net (vdd turns it off)
    cells_extra   lines added inside lna_core (devices lumped into the core)
    pair          the drawn steering pair's width times this factor
    blocker       the blocker testbench's level in dBm
    iref_n_scale  the bench reference into iref_n times this factor
    diag          also write the transients of M1's gate, the fold and the wells
"""
import json
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import recentre as R  # noqa: E402

M2 = re.compile(r"^(X\d+ (?:tank|fold)) gate2 ((?:fold|tank) nw sky130_fd_pr__pfet_01v8 .*)$", re.M)
PAIR = re.compile(r"^X\d+ (?:\S+ \S+ fold|fold \S+ \S+) nw sky130_fd_pr__pfet_01v8_lvt .*$", re.M)
DIAG = "v(rf_out) v(xlna.fold) v(xlna.nw) v(xlna.src) v(xlna.pw) v(xlna.rf_pad) v(xlna.tank) i(vdd)"
edit_cells_before, edit_run_before = R.edit_cells, R.edit_run


def scale_pair(line, factor):
    match = re.search(r" m=(\S+) mult=(\S+)", line)
    count = float(match.group(1)) if match else 1.0
    base = line[:match.start()] if match else line
    return base + f" m={count * factor:g} mult={count * factor:g}"


def edit_cells(text, v):
    text = edit_cells_before(text, v)
    if "m2_gate" in v:
        text = M2.sub(lambda m: f"{m.group(1)} {v['m2_gate']} {m.group(2)}", text)
    if "cells_extra" in v:
        text = re.sub(r"^(\.ends lna_core)", v["cells_extra"] + r"\n\1", text, flags=re.M)
    if "pair" in v:
        text = PAIR.sub(lambda m: scale_pair(m.group(0), v["pair"]), text)
    return text


def edit_run(text, v):
    text = edit_run_before(text, v)
    if "blocker" in v:
        text = re.sub(r"^\.param blocker=\S+", f".param blocker={v['blocker']}", text, flags=re.M)
    if v.get("diag"):
        text = text.replace("save v(rf_out)\n", f"save {DIAG}\n")
        # the raw files are written before linearize, which keeps v(rf_out) alone
        text = text.replace("run\nlinearize v(rf_out)", "run\nwrite diag_b.raw all\nlinearize v(rf_out)", 1)
        text = text.replace("run\nlinearize v(rf_out)", "run\nwrite diag_r.raw all\nlinearize v(rf_out)", 1)
    if "iref_n_scale" in v:
        text = re.sub(r"(iref_n=\{)([\d.]+)u", lambda m: f"{m.group(1)}{float(m.group(2)) * v['iref_n_scale']:.4g}u", text)
    return text


R.edit_cells, R.edit_run = edit_cells, edit_run

if __name__ == "__main__":
    name, variant, benches, corners, jobs = sys.argv[1:6]
    if len(sys.argv) > 6:
        base = os.path.abspath(sys.argv[6])
        for corner in corners.split(","):
            R.BASES[corner] = base
        R.INIT = os.path.join(R.ROOT, "build", "corners", "spice", ".spiceinit")
    R.explore(name, json.loads(variant), benches.split(","), corners.split(","), int(jobs))
