import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOG = ROOT / "build" / "layout" / "lna_core.log"
WELLS = ROOT / "spice" / "wells.spice"


DRAWN = {"pwell", "nwell", "nwell_pair", "nwell_vdd", "nwell_vdd_east"}


def drawn_wells(text):
    """Area and perimeter of each biased well as the layout script prints them.

    M2's n-well and the steering pair's are both on nw, so wells.spice holds
    them as one junction. The two inverters' n-wells are on vdd and have no
    diode there.
    """
    wells = {name: (float(area), float(perim))
             for name, area, perim in re.findall(r"^WELL (\w+) area_um2=(\S+) perim_um=(\S+)$", text, re.M)}
    if set(wells) != DRAWN:
        raise ValueError(f"the layout log names wells {sorted(wells)}, not {', '.join(sorted(DRAWN))}")
    nwell = tuple(a + b for a, b in zip(wells["nwell"], wells["nwell_pair"]))
    return {"pwell": wells["pwell"], "nwell": nwell}


def planned_wells(text):
    """Area and perimeter of the two junction diodes in wells.spice."""
    wells = {}
    for model, name in (("diode_pw2dn", "pwell"), ("diode_pd2nw", "nwell")):
        match = re.search(rf"__{model} area=(\S+) perim=(\S+)", text)
        if not match:
            raise ValueError(f"wells.spice has no {model} line")
        wells[name] = (float(match.group(1)), float(match.group(2)))
    return wells


def mismatches(drawn, planned, tolerance=0.05):
    """Each well figure of wells.spice that is more than tolerance off the drawing."""
    return [f"{name} {quantity}: {planned[name][index]:g} against {drawn[name][index]:g} drawn"
            for name in ("pwell", "nwell")
            for index, quantity in enumerate(("area", "perimeter"))
            if abs(planned[name][index] - drawn[name][index]) > tolerance * drawn[name][index]]


def test_wells_spice_follows_the_drawing():
    if not LOG.exists():
        pytest.fail(f"{LOG} is missing: run make layout first")
    assert mismatches(drawn_wells(LOG.read_text()), planned_wells(WELLS.read_text())) == []


def test_missing_well_line_fails():
    with pytest.raises(ValueError, match="not nwell, nwell_pair, nwell_vdd, nwell_vdd_east, pwell"):
        drawn_wells("WELL pwell area_um2=362.88 perim_um=77.20\n")


def test_both_nw_wells_add_up():
    text = ("WELL pwell area_um2=362.88 perim_um=77.20\nWELL nwell area_um2=992.24 perim_um=126.00\n"
            "WELL nwell_pair area_um2=72.52 perim_um=34.40\nWELL nwell_vdd area_um2=57.75 perim_um=30.40\n"
            "WELL nwell_vdd_east area_um2=49.50 perim_um=28.20\n")
    assert drawn_wells(text)["nwell"] == pytest.approx((1064.76, 160.4))


def test_garbled_diode_line_fails():
    with pytest.raises(ValueError, match="diode_pd2nw"):
        planned_wells("xdpw pw vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=362.88 perim=77.2\n")


def test_six_percent_off_is_caught_either_way():
    drawn = {"pwell": (100.0, 40.0), "nwell": (1000.0, 130.0)}
    high = {"pwell": (106.0, 40.0), "nwell": (1000.0, 130.0)}
    low = {"pwell": (100.0, 40.0), "nwell": (1000.0, 122.0)}
    assert mismatches(drawn, high) == ["pwell area: 106 against 100 drawn"]
    assert mismatches(drawn, low) == ["nwell perimeter: 122 against 130 drawn"]
    assert mismatches(drawn, drawn) == []
