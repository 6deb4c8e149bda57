import pytest

from clinicfold import linearity


def sweep(im3_at_minus_40):
    lines = []
    for level in (-50, -45, -40):
        fund = level + 10
        im3 = 3 * level + 20 if level != -40 else im3_at_minus_40
        lines.append(f"twotone tt pin={level}.0: iip3_dbm=0, im3_dbc=0, fund_dbm={fund}, im3_dbm={im3}")
    return "\n".join(["noise line"] + lines)


def test_cubic_sweep_has_slope_three_and_no_floor():
    points = linearity.read_sweep(sweep(-100))
    _, _, im3 = linearity.slopes(points, "im3_dbm")
    assert im3 == pytest.approx([3.0, 3.0])
    assert "no numerical floor" in linearity.report(points, "tt")


def test_flat_low_end_is_reported_as_floor():
    text = "\n".join(f"twotone tt pin={level}.0: iip3_dbm=0, im3_dbc=0, fund_dbm={level + 10}, im3_dbm={-140 if level < -45 else 3 * level + 20}"
                     for level in (-55, -50, -45, -40))
    report = linearity.report(linearity.read_sweep(text), "tt")
    assert "leaves the 3:1 slope below -45" in report


def test_too_few_levels_fail():
    with pytest.raises(ValueError, match="at least 3"):
        linearity.read_sweep("twotone tt pin=-45.0: iip3_dbm=0, im3_dbc=0, fund_dbm=0, im3_dbm=0")


def test_garbled_line_fails():
    with pytest.raises(ValueError, match="unreadable"):
        linearity.read_sweep(sweep(-100).replace("im3_dbm=-100", "im3_dbm=x"))


def test_corner_titles_the_report():
    text = sweep(-100)
    assert linearity.sweep_corner(text) == "tt"
    assert linearity.report(linearity.read_sweep(text), "ss_cold").startswith("# Two-tone level sweep at ss_cold")


def test_mixed_corners_fail():
    with pytest.raises(ValueError, match="one corner"):
        linearity.sweep_corner(sweep(-100) + "\ntwotone ss_cold pin=-35.0: iip3_dbm=0, im3_dbc=0, fund_dbm=0, im3_dbm=0")
