"""Tank path measurement"""

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import tank_paths  # noqa: E402

HOT = 1 + 73 * 3800e-6  # TopMetal2 at 100 C


def write_gds(folder, cell, boxes, nested=()):
    """Write CELL.gds with boxes as (layer, x1, y1, x2, y2) in um, the nested ones in a subcell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for cell_boxes, target in ((boxes, top), (nested, None)):
        if not cell_boxes:
            continue
        if target is None:
            target = layout.create_cell("child")
            top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(0, 0)))
        for name, x1, y1, x2, y2 in cell_boxes:
            index = layout.layer(*tank_paths.layer_of(name))
            target.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / f"{cell}.gds"))
    return folder / f"{cell}.gds"


def declare(folder, cell, paths):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.py").write_text(f"def tank_paths():\n    return {paths!r}\n")
    return folder


def strip_ohm(tmp_path, boxes, start, end, layer="TopMetal2", nested=()):
    gds = write_gds(tmp_path / "gds", "vco_varactor", boxes, nested)
    leg, = tank_paths.measure(tank_paths.Layers(gds), [("strip", "a", "b", layer, start, end)])
    return leg


def via_array(layer, x0, y0, columns, rows, size=0.19, pitch=0.41):
    return [(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
            for i in range(columns) for j in range(rows)]


def run(tmp_path, cell, boxes, paths, *extra):
    write_gds(tmp_path / "gds", cell, boxes)
    declare(tmp_path / "declared", cell, paths)
    return tank_paths.main([cell, "--declarations", str(tmp_path / "declared"),
                            "--gds", str(tmp_path / "gds"), "--table", str(tmp_path / "table.md"),
                            *extra])


# strips

def test_straight_strip_is_sheet_times_squares(tmp_path):
    leg = strip_ohm(tmp_path, [("TopMetal2", 0, 0, 100, 2)], (0, 1), (100, 1))
    print(f"strip: {leg.squares} squares, {leg.ohm('typ')} ohm")
    assert leg.squares == pytest.approx(50, rel=1e-12)
    assert leg.ohm("typ") == pytest.approx(0.011 * 50, rel=1e-12)
    assert leg.ohm("max") == pytest.approx(0.0145 * 50, rel=1e-12)
    assert leg.ohm("hot") == pytest.approx(0.0145 * HOT * 50, rel=1e-12)


def test_vertical_strip_in_a_subcell_is_measured_flat(tmp_path):
    leg = strip_ohm(tmp_path, [], (0.3, 0), (0.3, 6), "Metal1", nested=[("Metal1", 0, -1, 0.6, 7)])
    assert leg.squares == pytest.approx(10, rel=1e-12)
    assert leg.narrowest == pytest.approx(0.6)


def test_narrowed_strip_raises_the_resistance_exactly(tmp_path):
    boxes = [("TopMetal2", 0, 0, 6, 2), ("TopMetal2", 6, 0.5, 10, 1.5)]
    leg = strip_ohm(tmp_path, boxes, (0, 1), (10, 1))
    print(f"narrowed strip: {leg.squares} squares")
    assert leg.squares == pytest.approx(6 / 2 + 4 / 1, rel=1e-12)
    assert leg.narrowest == pytest.approx(1)
    assert leg.widest == pytest.approx(2)


def test_cut_strip_fails(tmp_path):
    boxes = [("TopMetal2", 0, 0, 4.9, 2), ("TopMetal2", 5, 0, 10, 2)]
    with pytest.raises(tank_paths.PathError, match="leaves the metal"):
        strip_ohm(tmp_path, boxes, (0, 1), (10, 1))


def test_strip_beside_its_metal_fails(tmp_path):
    with pytest.raises(tank_paths.PathError, match="leaves the metal"):
        strip_ohm(tmp_path, [("TopMetal2", 0, 0, 10, 2)], (0, 3), (10, 3))


def test_diagonal_strip_fails(tmp_path):
    with pytest.raises(tank_paths.PathError, match="along x or y"):
        strip_ohm(tmp_path, [("TopMetal2", 0, 0, 10, 10)], (1, 1), (9, 9))


# vias

def test_via_array_is_per_cut_over_count(tmp_path):
    outside = [("Via1", 1.1, 0, 1.29, 0.19)]  # straddles the box edge, not counted
    gds = write_gds(tmp_path / "gds", "vco_pair", via_array("Via1", 0, 0, 3, 3) + outside)
    window = (-0.1, -0.1, 1.2, 1.2)
    leg, = tank_paths.measure(tank_paths.Layers(gds), [("via", "a", "b", "Via1", window)])
    print(f"via array: {leg.cuts} cuts, {leg.ohm('typ')} ohm")
    assert leg.cuts == 9
    assert leg.ohm("typ") == pytest.approx(9 / 9)
    assert leg.ohm("max") == pytest.approx(20 / 9)
    assert leg.ohm("hot") == pytest.approx(20 / 9)


def test_via_box_without_a_cut_fails(tmp_path):
    gds = write_gds(tmp_path / "gds", "vco_pair", via_array("Via1", 0, 0, 2, 2))
    with pytest.raises(tank_paths.PathError, match="no Via2 cut"):
        tank_paths.measure(tank_paths.Layers(gds), [("via", "a", "b", "Via2", (-0.1, -0.1, 1, 1))])


# networks

def test_two_branches_are_in_parallel(tmp_path):
    boxes = [("Metal2", 0, 0, 10, 1), ("Metal3", 0, 0, 10, 2)]
    gds = write_gds(tmp_path / "gds", "vco_varactor", boxes)
    legs = tank_paths.measure(tank_paths.Layers(gds), [
        ("strip", "a", "port", "Metal2", (0, 0.5), (10, 0.5)),
        ("strip", "a", "port", "Metal3", (0, 0.5), (10, 0.5)),
    ])
    network = tank_paths.Network(legs, "port")
    narrow, wide = 0.088 * 10, 0.088 * 5
    print(f"two branches: {network.ohm(['a'], 'typ')} ohm")
    assert network.ohm(["a"], "typ") == pytest.approx(narrow * wide / (narrow + wide), rel=1e-12)


def test_stranded_node_fails(tmp_path):
    gds = write_gds(tmp_path / "gds", "vco_varactor", [("TopMetal2", 0, 0, 10, 2)])
    strip = ("strip", "a", "b", "TopMetal2", (0, 1), (10, 1))
    legs = tank_paths.measure(tank_paths.Layers(gds), [strip])
    with pytest.raises(tank_paths.PathError, match="not joined"):
        tank_paths.Network(legs, "port")


def test_shared_trunk_counts_each_unit_current(tmp_path):
    gds = write_gds(tmp_path / "gds", "vco_bank", [("TopMetal2", 0, 0, 20, 2)])
    legs = tank_paths.measure(tank_paths.Layers(gds), [
        ("strip", "u", "port", "TopMetal2", (0, 1), (20, 1)),
    ])
    network = tank_paths.Network(legs, "port")
    assert network.ohm(["u"] * 4, "typ") == pytest.approx(4 * 0.011 * 10, rel=1e-12)


# budgets

def varactor(squares):
    boxes = [("TopMetal2", 0, 0, 2 * squares, 2)]
    paths = [{"net": "tankp", "port": "port", "sources": {"cap 0": "a"},
              "legs": [("strip", "a", "port", "TopMetal2", (0, 1), (2 * squares, 1))]}]
    return boxes, paths


def test_varactor_within_budget_passes(tmp_path):
    boxes, paths = varactor(5)
    assert 0.0145 * HOT * 5 < 0.1
    assert run(tmp_path, "vco_varactor", boxes, paths) == 0
    assert "| tankp | cap 0 |" in (tmp_path / "table.md").read_text()


def test_path_over_budget_fails(tmp_path):
    boxes, paths = varactor(20)
    assert run(tmp_path, "vco_varactor", boxes, paths) == 1
    assert "| over |" in (tmp_path / "table.md").read_text()


def pair(current, window=(0, 0, 3, 2)):
    # 24 cuts of Via1: 0.83 ohm at the high corner, 9.6 mA at their limit
    boxes = [("Metal1", 0, 0, 3, 2), ("Metal2", 0, 0, 3, 2)] + via_array("Via1", 0.2, 0.2, 6, 4)
    paths = [{"net": "tankp", "port": "port", "sources": {"finger 0": "a"},
              "current_ma": {"a": current},
              "legs": [("via", "a", "port", "Via1", window)]}]
    return boxes, paths


def test_pair_within_its_budgets_passes(tmp_path):
    assert run(tmp_path, "vco_pair", *pair(9.5)) == 0


def test_pair_over_its_resistance_budget_fails(tmp_path):
    assert run(tmp_path, "vco_pair", *pair(0.1, window=(0, 0, 3, 1.1))) == 1
    assert "| 12 | 0.75 | 1.667 |" in (tmp_path / "table.md").read_text()


def test_pair_breach_listed_as_pending_is_open(tmp_path, capsys):
    listed = tmp_path / "pending"
    listed.write_text("tank-paths-vco_pair      over 1 ohm\n")
    assert run(tmp_path, "vco_pair", *pair(0.1, window=(0, 0, 3, 1.1)),
               "--pending", str(listed)) == 0
    assert "tank_paths: OPEN" in capsys.readouterr().out


def test_pending_row_of_a_block_within_budget_fails(tmp_path):
    listed = tmp_path / "pending"
    listed.write_text("tank-paths-vco_pair      over 1 ohm\n")
    assert run(tmp_path, "vco_pair", *pair(9.5), "--pending", str(listed)) == 1


def test_pending_row_does_not_excuse_a_block_it_does_not_name(tmp_path):
    listed = tmp_path / "pending"
    listed.write_text("tank-paths-vco_varactor      over budget\n")
    assert run(tmp_path, "vco_pair", *pair(0.1, window=(0, 0, 3, 1.1)),
               "--pending", str(listed)) == 1


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(SystemExit):
        run(tmp_path, "vco_pair", *pair(9.5), "--pending", str(tmp_path / "absent"))


def test_pair_via_over_its_current_limit_fails(tmp_path):
    assert run(tmp_path, "vco_pair", *pair(10.2)) == 1
    assert "0.425 mA per cut" in (tmp_path / "table.md").read_text()


def test_pair_without_a_current_fails(tmp_path):
    boxes, paths = pair(1.0)
    del paths[0]["current_ma"]
    assert run(tmp_path, "vco_pair", boxes, paths) == 1


def test_narrow_metal1_has_an_absolute_limit():
    leg = tank_paths.Leg("strip", "a", "b", "Metal1", narrowest=0.3)
    assert leg.density(0.3) == (0.3, 0.36, "mA")
    wide = tank_paths.Leg("strip", "a", "b", "Metal1", narrowest=0.5)
    assert wide.density(0.6) == (pytest.approx(1.2), 1.0, "mA/um")


# layout files

def judge(tmp_path, cell, gds):
    return tank_paths.main([cell, "--declarations", str(tmp_path / "declared"),
                            "--gds", str(gds), "--table", str(tmp_path / "table.md")])


def test_missing_gds_fails(tmp_path):
    declare(tmp_path / "declared", "vco_varactor", varactor(5)[1])
    assert judge(tmp_path, "vco_varactor", tmp_path / "absent") == 1


def test_missing_gds_fails_even_when_listed_as_pending(tmp_path):
    declare(tmp_path / "declared", "vco_varactor", varactor(5)[1])
    listed = tmp_path / "pending"
    listed.write_text("tank-paths-vco_varactor      over budget\n")
    assert tank_paths.main(["vco_varactor", "--declarations", str(tmp_path / "declared"),
                            "--gds", str(tmp_path / "absent"), "--table", str(tmp_path / "t.md"),
                            "--pending", str(listed)]) == 1


def test_garbled_gds_fails(tmp_path):
    declare(tmp_path / "declared", "vco_varactor", varactor(5)[1])
    (tmp_path / "gds").mkdir()
    garbled = b"\x00\x06\x00\x02\x02\x58 not a stream file"
    (tmp_path / "gds" / "vco_varactor.gds").write_bytes(garbled)
    assert judge(tmp_path, "vco_varactor", tmp_path / "gds") == 1


def test_missing_declaration_fails(tmp_path):
    write_gds(tmp_path / "gds", "vco_varactor", varactor(5)[0])
    (tmp_path / "declared").mkdir()
    (tmp_path / "declared" / "vco_varactor.py").write_text("LAYERS = {}\n")
    assert judge(tmp_path, "vco_varactor", tmp_path / "gds") == 1


# bank

STEP_FF = 40.0
PLATE_FF = 1.65 * 5.91 * 5.91 + 0.040 * 2 * (5.91 + 5.91)
BANK_LOG = "".join(f"c_code{code}_ff = {800 + code * STEP_FF}\n" for code in (0, 1, 2, 4, 8, 7)) \
    + "".join(f"q_bit{bit} = 56.0\n" for bit in (1, 2, 4, 8))
NETLIST = """* vco_bank
X1 tankp a cap_cmim l=5.91u w=5.91u
X2 tankn a cap_cmim l=5.91u w=5.91u
X3 tankp tankn cap_cmim l=8.5u w=8.5u
"""


def write_netlist(tmp_path):
    path = tmp_path / "bank.spice"
    path.write_text(NETLIST)
    return path


def bank(tmp_path, squares, log=BANK_LOG, extra=None):
    # every unit at one node behind a shared trunk
    sources = {f"bit{bit} unit {k}": "u" for bit in (1, 2, 4, 8) for k in range(bit)}
    sources.update(extra or {})
    paths = [{"net": "tankp", "port": "port", "sources": sources,
              "legs": [("strip", "u", "port", "TopMetal2", (0, 1), (2 * squares, 1))]}]
    runs = tmp_path / "run"
    if log is not None:
        (runs / "spec" / "bank" / "ss_hot").mkdir(parents=True)
        (runs / "spec" / "bank" / "ss_hot" / "run.log").write_text(log)
    return run(tmp_path, "vco_bank", [("TopMetal2", 0, 0, 2 * squares, 2)], paths,
               "--bank-run", str(runs), "--bank-netlist", str(write_netlist(tmp_path)))


def bit_q(bit, squares):
    ohm = bit * 0.0145 * HOT * squares
    return 1 / (1 / 56.0 + tank_paths.OMEGA * ohm * (PLATE_FF * 1e-15) ** 2 / (STEP_FF * 1e-15))


def test_bank_bits_count_their_shared_path(tmp_path):
    assert tank_paths.plate_ff(write_netlist(tmp_path)) == pytest.approx(PLATE_FF * 1e-15)
    assert bit_q(8, 10) > 50
    assert bank(tmp_path, 10) == 0
    table = (tmp_path / "table.md").read_text()
    for bit in (1, 2, 4, 8):
        print(f"bit{bit}: Q {bit_q(bit, 10):.4g}")
        assert f"| bit{bit} | {bit * 0.0145 * HOT * 10:.4g} |" in table
        assert f"| {bit_q(bit, 10):.4g} | at least 50 | met |" in table


def test_bank_centring_capacitor_is_reported_not_judged(tmp_path):
    assert bank(tmp_path, 10, extra={"centring capacitor XCF1": "u"}) == 0
    assert "| tankp | centring capacitor XCF1 |" in (tmp_path / "table.md").read_text()


def test_bank_bit_below_q_fails(tmp_path):
    assert bit_q(8, 20) < 50 < bit_q(4, 20)
    assert bank(tmp_path, 20) == 1
    assert "| tankp | bit8 |" in (tmp_path / "table.md").read_text()


def test_missing_bank_log_fails(tmp_path):
    assert bank(tmp_path, 1, log=None) == 1
    assert "Not measured" in (tmp_path / "table.md").read_text()


@pytest.mark.parametrize("log", [
    BANK_LOG.replace("q_bit8 = 56.0\n", ""),
    BANK_LOG.replace("q_bit4 = 56.0", "q_bit4 = garbage"),
    BANK_LOG.replace("q_bit2 = 56.0", "q_bit2 = nan"),
    "\x00\x17 binary noise\n",
])
def test_garbled_bank_log_fails(tmp_path, log):
    assert bank(tmp_path, 1, log=log) == 1


def test_bank_source_without_a_bit_fails(tmp_path):
    gds = write_gds(tmp_path / "gds", "vco_bank", [("TopMetal2", 0, 0, 2, 2)])
    paths = [{"net": "tankp", "port": "port", "sources": {"unit 0": "u"},
              "legs": [("strip", "u", "port", "TopMetal2", (0, 1), (2, 1))]}]
    figures = {f"q_bit{bit}": 56.0 for bit in (1, 2, 4, 8)}
    figures.update({f"c_code{code}_ff": 800 + code * STEP_FF for code in (0, 1, 2, 4, 8)})
    with pytest.raises(tank_paths.PathError, match="names no bit"):
        tank_paths.analyse("vco_bank", paths, gds, (figures, PLATE_FF * 1e-15))


# inductance

def test_inductance_of_a_bar_by_hand():
    # 100 um of 2 um TopMetal2, 3 um thick: 0.2 * 0.1 mm * (ln 40 + 0.5 + 0.2235 * 0.05) nH
    by_hand = 0.2 * 0.1 * (3.688879 + 0.5 + 0.011175) * 1e-9
    assert by_hand == pytest.approx(84.0011e-12, rel=1e-6)
    assert tank_paths.inductance(100, 2, 3) == pytest.approx(by_hand, rel=1e-6)
