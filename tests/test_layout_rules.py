"""Own layout rule checks"""

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import layout_rules  # noqa: E402


def write(path, shapes, tops=1):
    """Write a GDS with boxes given as (layer, datatype, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(f"top{index}") for index in range(tops)]
    for layer, datatype, x1, y1, x2, y2 in shapes:
        index = layout.layer(layer, datatype)
        cells[0].shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def tie(x, y):
    return [(1, 0, x, y, x + 1, y + 1), (14, 0, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def nplus(x, y):
    return [(1, 0, x, y, x + 2, y + 1)]


def test_clean_layout_passes(tmp_path):
    path = write(tmp_path / "clean.gds", tie(0, 0) + nplus(10, 0)
                 + [(10, 0, 0, 10, 5, 11), (10, 0, 0, 11.3, 5, 11.5)])
    groups = layout_rules.check(path)
    assert groups == {"LU.b": [], "spacing": []}
    assert layout_rules.main([path]) == 0


def test_far_nplus_is_caught(tmp_path):
    path = write(tmp_path / "far.gds", tie(0, 0) + nplus(25, 0))
    findings = layout_rules.check(path)["LU.b"]
    assert len(findings) == 1
    assert findings[0].value_um == pytest.approx(26.0, abs=0.05)
    assert layout_rules.main([path]) == 1


@pytest.mark.parametrize("near, far", [(nplus(15, 0), nplus(30, 0)), (nplus(30, 0), nplus(15, 0))])
def test_only_the_far_area_is_caught_in_either_order(tmp_path, near, far):
    path = write(tmp_path / "two.gds", tie(0, 0) + near + far)
    findings = layout_rules.check(path)["LU.b"]
    assert len(findings) == 1
    assert findings[0].where[0] > 20
    assert findings[0].value_um == pytest.approx(31.0, abs=0.05)


def test_limit_sits_at_twenty_microns(tmp_path):
    inside = write(tmp_path / "inside.gds", tie(0, 0) + [(1, 0, 1, 0, 20.5, 1)])
    outside = write(tmp_path / "outside.gds", tie(0, 0) + [(1, 0, 1, 0, 21.5, 1)])
    assert layout_rules.check(inside)["LU.b"] == []
    assert len(layout_rules.check(outside)["LU.b"]) == 1


def test_nplus_inside_a_well_needs_no_tie(tmp_path):
    path = write(tmp_path / "well.gds", tie(0, 0) + nplus(40, 0) + [(31, 0, 38, -2, 45, 3)])
    assert layout_rules.check(path)["LU.b"] == []


def test_nplus_with_no_tie_at_all_is_caught(tmp_path):
    path = write(tmp_path / "untied.gds", nplus(0, 0))
    findings = layout_rules.check(path)["LU.b"]
    assert len(findings) == 1


@pytest.mark.parametrize("space, run, caught", [
    (0.20, 5.0, True),
    (0.25, 5.0, False),
    (0.20, 0.8, False),
])
def test_wide_metal2_spacing(tmp_path, space, run, caught):
    wide = (10, 0, 0, 0, 5, 1)
    neighbour = (10, 0, 0, 1 + space, run, 1 + space + 0.2)
    path = write(tmp_path / "metal2.gds", [wide, neighbour])
    rules = [finding.rule for finding in layout_rules.check(path)["spacing"]]
    assert ("Mn.e" in rules) == caught


def test_narrow_metal1_lines_are_not_judged_by_the_wide_rule(tmp_path):
    path = write(tmp_path / "narrow.gds", [(8, 0, 0, 0, 5, 0.25), (8, 0, 0, 0.45, 5, 0.7)])
    assert layout_rules.check(path)["spacing"] == []


def test_very_wide_metal3_needs_its_larger_space(tmp_path):
    wide = (30, 0, 0, 0, 12, 12)
    neighbour = (30, 0, 0, 12.5, 12, 13)
    path = write(tmp_path / "metal3.gds", [wide, neighbour])
    findings = layout_rules.check(path)["spacing"]
    assert [finding.rule for finding in findings] == ["Mn.f"]
    assert findings[0].value_um == pytest.approx(0.5)


@pytest.mark.parametrize("space, caught", [(4.0, True), (5.1, False)])
def test_wide_topmetal2_spacing(tmp_path, space, caught):
    wide = (134, 0, 0, 0, 60, 6)
    neighbour = (134, 0, 0, 6 + space, 60, 8 + space)
    path = write(tmp_path / "topmetal2.gds", [wide, neighbour])
    rules = [finding.rule for finding in layout_rules.check(path)["spacing"]]
    assert ("TM2.bR" in rules) == caught


def test_missing_file_fails(tmp_path):
    assert layout_rules.main([str(tmp_path / "absent.gds")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream file")
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.check(str(path))
    assert layout_rules.main([str(path)]) == 1


def test_two_top_cells_fail(tmp_path):
    path = write(tmp_path / "two_tops.gds", tie(0, 0), tops=2)
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.check(path)


def test_no_file_given_fails():
    assert layout_rules.main([]) == 2
