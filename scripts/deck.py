import os
import re
import shutil
import subprocess

CONFIG = "signoff/clinicfold.toml"
CORNERS = {
    "tt": "0.60 V, 27 C",
    "ss_cold": "0.57 V, 0 C",
    "ss_hot": "0.57 V, 70 C",
    "ff_cold": "0.63 V, 0 C",
    "ff_hot": "0.63 V, 70 C",
}


def written(bench, corners, out, gain_low=None):
    """Run signoff sim once for the corners and return {corner: folder of its deck}.

    signoff sim exits 1 where a row is missed (the reference pins at the slow
    corners), so a corner's deck is taken whenever the run wrote one and its
    post-processing printed figures. gain_low=1 runs the low-gain mode.
    """
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(min(2, len(corners))), "--out", out]
    if gain_low is not None:
        command += ["--at", f"gain_low={gain_low}"]
    subprocess.run(command, capture_output=True, text=True)
    folders = {}
    for corner in corners:
        name = corner if gain_low is None else f"{corner}_gain_low_{float(gain_low)}"
        folder = os.path.join(out, "spec", bench, name)
        for name in ("run.sp", "cells.spice", "post.log"):
            if not os.path.exists(os.path.join(folder, name)):
                raise SystemExit(f"{bench} at {corner}: signoff sim wrote no {name} in {folder}")
        folders[corner] = folder
    return folders


def figures(folder):
    """The figures that the bench's post-processing printed, as {name: value}."""
    with open(os.path.join(folder, "post.log")) as handle:
        found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", handle.read(), re.M)}
    if not found:
        raise SystemExit(f"{folder}: the post-processing printed no figure")
    return found


def rerun(folder, edits, target):
    """Copy the deck from folder to target with each (old, new) edit applied, and run ngspice there.

    Every old text must occur exactly once, so a change of the bench stops the
    record in place of changing it unseen. Returns the ngspice log.
    """
    shutil.rmtree(target, ignore_errors=True)
    os.makedirs(target)
    spiceinit = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(folder))), "spice", ".spiceinit")
    shutil.copy(spiceinit, target)
    shutil.copy(os.path.join(folder, "cells.spice"), target)
    with open(os.path.join(folder, "run.sp")) as handle:
        deck = handle.read()
    for old, new in edits:
        if deck.count(old) != 1:
            raise SystemExit(f"{folder}/run.sp: {old!r} occurs {deck.count(old)} times, expected once")
        deck = deck.replace(old, new)
    with open(os.path.join(target, "run.sp"), "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(target, "run.log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|Fatal)", line, re.I)]
    if result.returncode != 0 or errors:
        raise SystemExit(f"{target}: ngspice failed ({errors[0] if errors else 'exit ' + str(result.returncode)})")
    return log


def touchstone(source, target, comments):
    """Copy an ngspice Touchstone file with own comment lines in place of ngspice's header."""
    with open(source) as handle:
        lines = handle.read().splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith("#"))
    with open(target, "w") as handle:
        handle.write("".join(f"! {line}\n" for line in comments))
        handle.write("\n".join(lines[start:]) + "\n")
