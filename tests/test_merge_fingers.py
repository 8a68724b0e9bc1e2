"""Finger merge tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import merge_fingers  # noqa: E402

CASES = Path(__file__).parent / "cases"


def devices(lines):
    return [line for line in lines if " sg13_lv_" in line]


def field(line, key):
    for word in line.split():
        if word.startswith(key + "="):
            return merge_fingers.value(word.split("=", 1)[1])
    raise KeyError(key)


def test_swapped_fingers_merge_with_their_areas():
    lines = (CASES / "fingers.spice").read_text().splitlines()
    merged = devices(merge_fingers.merge(lines))
    pair = [line for line in merged if " tankn " in line and " tail " in line]
    assert len(pair) == 3
    first = next(line for line in pair if line.split()[2] == "tankn")
    assert field(first, "m") == 3
    # tankp carries 0.38p twice and 0.68p once, tail the same the other way
    nets = first.split()[1:5]
    drain_area = field(first, "ad") * 3
    source_area = field(first, "as") * 3
    areas = {nets[0]: drain_area, nets[2]: source_area}
    assert areas["tankp"] == pytest.approx(1.44e-12)
    assert areas["tail"] == pytest.approx(1.14e-12)


def test_varactor_fingers_keep_the_whole_area_on_one_net():
    lines = (CASES / "fingers.spice").read_text().splitlines()
    merged = devices(merge_fingers.merge(lines))
    varactor = next(line for line in merged if "sg13_lv_pmos" in line)
    total = (field(varactor, "ad") + field(varactor, "as")) * field(varactor, "m")
    assert field(varactor, "m") == 2
    assert total == pytest.approx(0.76e-12 * 2 + 100e-12)


def test_other_sizes_and_lines_are_kept():
    lines = (CASES / "fingers.spice").read_text().splitlines()
    merged = merge_fingers.merge(lines)
    assert any("w=4u" in line and "m=1" in line for line in devices(merged))
    assert "Cw0 tankp vss 8.01e-15" in merged
    assert merged[-1] == ".ends vco_test"


def test_rf_variant_follows_the_schematic_size():
    lines = (CASES / "fingers.spice").read_text().splitlines()
    radio = merge_fingers.radio_sizes([
        "XM1 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 m=40 rfmode=1",
        "XM2 d g s b sg13_lv_nmos w=4u l=0.13u $ a DC device of another size",
    ])
    merged = devices(merge_fingers.merge(lines, radio))
    assert all("rfmode=1" in line for line in merged if "w=2u" in line)
    assert all("rfmode" not in line for line in merged if "w=4u l=0.13u" in line)
    assert all("rfmode=1" in line for line in merged if "sg13_lv_pmos" in line)


def test_schematic_size_both_on_and_off_the_rf_variant_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.radio_sizes([
            "XM1 d g s b sg13_lv_nmos w=2u l=0.13u rfmode=1",
            "XM2 d g s b sg13_lv_nmos w=2u l=0.13u",
        ])


def run_main(tmp_path, source):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text("XM1 d g s b sg13_lv_nmos w=2u l=0.13u\n")
    return merge_fingers.main([str(source), str(schematic), str(tmp_path / "out.spice")])


def test_missing_file_fails(tmp_path):
    assert run_main(tmp_path, tmp_path / "absent.spice") == 1


def test_garbled_device_line_fails(tmp_path):
    source = tmp_path / "garbled.spice"
    source.write_text(".subckt a d g s b\nX1 d g s b sg13_lv_nmos w=2u l=oops\n.ends a\n")
    assert run_main(tmp_path, source) == 1


def test_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing here\n")
    assert run_main(tmp_path, source) == 1
