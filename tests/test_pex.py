import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import pex  # noqa: E402

FINGER = "tank gate2 fold nw sky130_fd_pr__pfet_01v8 ad=0.165 pd=1.33 as=0.165 ps=1.33 w=1 l=0.15"
FLIPPED = "fold gate2 tank nw sky130_fd_pr__pfet_01v8 ad=0.165 pd=1.33 as=0.165 ps=1.33 w=1 l=0.15"
END = "tank gate2 fold nw sky130_fd_pr__pfet_01v8 ad=0.165 pd=1.33 as=0.31 ps=2.62 w=1 l=0.15"


def netlist(*lines):
    return [".subckt core tank fold gate2 nw vss\n", *(line + "\n" for line in lines), ".ends core\n"]


def test_identical_fingers_merge_with_mult():
    lines, groups = pex.merge(netlist(f"X0 {FINGER}", f"X1 {FLIPPED}", f"X2 {FINGER}", f"X3 {END}", f"X4 {FINGER}"))
    devices = [line for line in lines if line.startswith("X")]
    assert devices == [f"X0 {FINGER} m=3 mult=3\n", f"X1 {FLIPPED}\n", f"X3 {END}\n"]
    assert sorted(len(names) for names in groups.values()) == [1, 1, 3]


def test_lines_that_are_no_device_stay_in_place():
    lines, _ = pex.merge(netlist(f"X0 {FINGER}", "C0 tank vss 1e-15", f"X1 {FINGER}"))
    assert lines[1:3] == [f"X0 {FINGER} m=2 mult=2\n", "C0 tank vss 1e-15\n"]


def test_a_multiplier_in_the_extraction_fails():
    with pytest.raises(ValueError, match="multiplier"):
        pex.merge(netlist(f"X0 {FINGER} m=2"))


def test_drop_takes_both_orders_and_sums():
    lines, dropped = pex.drop_capacitors(netlist("C0 nw vss 1e-13", "C1 vss nw 3e-13", "C2 nw tank 1e-15"), [("nw", "vss")])
    assert dropped[frozenset(("nw", "vss"))] == pytest.approx(4e-13)
    assert [line for line in lines if line.startswith("C")] == ["C2 nw tank 1e-15\n"]


def test_drop_of_an_absent_pair_fails():
    with pytest.raises(ValueError, match="no capacitance from pw to vdd"):
        pex.drop_capacitors(netlist("C0 nw vss 1e-13"), [("pw", "vdd")])


def run(tmp_path, lines, *options):
    source = tmp_path / "extracted.spice"
    source.write_text("".join(lines))
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "pex.py"), str(source), str(tmp_path / "out.spice"), *options],
                          capture_output=True, text=True)


def test_flat_keeps_every_finger(tmp_path):
    result = run(tmp_path, netlist(f"X0 {FINGER}", f"X1 {FINGER}", "C0 nw vss 1e-13"), "--flat", "--drop", "nw:vss")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out.spice").read_text()
    assert text.count(FINGER) == 2 and "m=" not in text and "C0" not in text
    assert text.startswith("* Written by scripts/pex.py")


@pytest.mark.parametrize("lines, message", [
    (netlist(f"X0 {FINGER}", "+ nrd=0"), "continues a line"),
    ([f"X0 {FINGER}\n"], "no whole subcircuit"),
    (netlist("C0 nw vss 1e-13"), "no kit MOS device"),
])
def test_garbled_extraction_fails(tmp_path, lines, message):
    result = run(tmp_path, lines)
    assert result.returncode != 0 and message in result.stderr
