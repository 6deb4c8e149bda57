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


def levels(errors, reference=-45):
    """A sweep whose IM3 lies the given dB off its 3:1 line at -45, -40, -35 and -30 dBm."""
    return {level: {"iip3_dbm": 0.0, "fund_dbm": level + 10.0, "im3_dbm": 3 * level + 20.0 + error}
            for level, error in zip((-45, -40, -35, -30), errors)}


@pytest.mark.parametrize("sign", [1, -1])
def test_departure_by_one_db_either_way(sign):
    level, crossed = linearity.departure(levels([0, 0.2 * sign, 0.6 * sign, 1.6 * sign]))
    assert crossed and level == pytest.approx(-35 + 5 * 0.4)


def test_departure_within_the_line_gives_the_highest_level():
    level, crossed = linearity.departure(levels([0, 0.1, -0.3, 0.9]))
    assert not crossed and level == -30
    assert "up to -30 dBm" in linearity.departure_line(levels([0, 0.1, -0.3, 0.9]))


def test_departure_needs_its_reference_level():
    with pytest.raises(ValueError, match="no level at -45"):
        linearity.departure({level: point for level, point in levels([0, 0, 0, 0]).items() if level != -45})


def test_record_reads_back(tmp_path):
    text = linearity.report(levels([0, 0, 0.5, 2.5]), "tt")
    path = tmp_path / "linearity_tt.md"
    path.write_text(text)
    points = linearity.read_record(str(path))
    assert list(points) == [-45, -40, -35, -30]
    assert linearity.departure(points)[0] == pytest.approx(-33.75)
    assert "leaves its 3:1 line through -45 dBm by 1 dB at -33.8 dBm" in text


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "linearity_tt.md"
    path.write_text(linearity.report(levels([0, 0, 0.5, 2.5]), "tt").replace("| -40 |", "| minus forty |"))
    with pytest.raises(ValueError, match="unreadable row"):
        linearity.read_record(str(path))


def test_the_model_is_compared_from_the_bench_level_up():
    points = {level: {"im3_dbm": 3 * level, "model_im3_dbm": 3 * level} for level in (-60.0, -55.0, -45.0, -40.0, -35.0)}
    points[-60.0]["im3_dbm"] -= 6.0   # a numerical floor of the sweep below the bench level
    points[-35.0]["model_im3_dbm"] += 4.0
    level, crossed = linearity.model_departure(points)
    assert crossed and level == pytest.approx(-37.5)


def test_a_model_without_a_solution_ends_at_the_level_below():
    points = {level: {"im3_dbm": 3 * level, "model_im3_dbm": 3 * level} for level in (-50.0, -45.0, -40.0, -35.0)}
    points[-35.0]["model_im3_dbm"] = None
    assert linearity.model_departure(points) == (-40.0, True)
