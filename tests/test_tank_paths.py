"""Tank path measurement"""

import math
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import tank_paths  # noqa: E402

HOT = 1 + 73 * 3800e-6  # TopMetal2 at 100 C


LAYERS = {"MIM": (36, 0), "Vmim": (129, 0), "Cont": (6, 0)}


def write_gds(folder, cell, boxes, nested=(), labels=None):
    """Write CELL.gds with boxes as (layer, x1, y1, x2, y2) in um, the nested ones in a subcell.

    The first box's centre is labelled tankp and a lone island far away tankn, unless labels
    gives (net, layer, x, y) of its own.
    """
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
            spec = LAYERS.get(name) or tank_paths.layer_of(name)
            target.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))
    if labels is None:
        every = list(boxes) + list(nested)
        name, x1, y1, x2, y2 = every[0]
        labels = [("tankp", name, (x1 + x2) / 2, (y1 + y2) / 2), ("tankn", name, -1000, -1000)]
    for net, name, x, y in labels:
        layer = tank_paths.layer_of(name)
        if net == "tankn" and not any(
                box[0] == name and box[1] <= x <= box[3] and box[2] <= y <= box[4]
                for box in list(boxes) + list(nested)):
            # a lone tankn island beside the block, so that both tank nets exist
            top.shapes(layout.layer(*layer)).insert(db.DBox(x - 0.5, y - 0.5, x + 0.5, y + 0.5))
        top.shapes(layout.layer(layer[0], 25)).insert(db.DText(net, x, y))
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


SWING_LOG = "f_ghz = 2.5\ntank_mvpp = 1000\n"


def osc_run(tmp_path, log=SWING_LOG):
    folder = tmp_path / "osc"
    (folder / "spec" / "osc" / "ff_hot").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "osc" / "ff_hot" / "run.log").write_text(log)
    return folder


def run(tmp_path, cell, boxes, paths, *extra):
    write_gds(tmp_path / "gds", cell, boxes)
    declare(tmp_path / "declared", cell, paths)
    return tank_paths.main([cell, "--declarations", str(tmp_path / "declared"),
                            "--gds", str(tmp_path / "gds"), "--table", str(tmp_path / "table.md"),
                            "--osc-run", str(osc_run(tmp_path)), *extra])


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
    metals = [("Metal1", -0.2, -0.2, 1.4, 1.4), ("Metal2", -0.2, -0.2, 1.4, 1.4)]
    gds = write_gds(tmp_path / "gds", "vco_pair", metals + via_array("Via1", 0, 0, 3, 3) + outside)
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
    paths = [{"net": "tankp", "port": "port", "sources": {"cap 0": "a"}, "c_ff": {"cap 0": 1.0},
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
              "current_ma": {"a": current}, "c_ff": {"finger 0": 0.0},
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
                            "--gds", str(gds), "--table", str(tmp_path / "table.md"),
                            "--osc-run", str(osc_run(tmp_path))])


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

BITS_OF = {1: "en0", 2: "en1", 4: "en2", 8: "en3"}
Q_LOG = "".join(f"q_on_bit{bit} = 60.0\nq_off_bit{bit} = 80.0\nc_on_bit{bit}_ff = 50.0\n"
                f"c_off_bit{bit}_ff = 12.0\n" for bit in (1, 2, 4, 8))


def bank_paths(squares):
    """One network per side with every unit at one node behind a strip, top and bottom branches."""
    networks = []
    for net in ("tankp", "tankn"):
        sources = {f"bit{bit} unit {k}": "u" for bit in BITS_OF for k in range(bit)}
        branches = []
        for bit, enable in BITS_OF.items():
            members = [f"bit{bit} unit {k}" for k in range(bit)]
            for at in (net, f"@switch:{enable}"):
                branches.append({"name": f"bit{bit} at {at}", "sources": members, "merged": False,
                                 "element": {"model": "cap_cmim", "nets": [net, f"@switch:{enable}"],
                                             "at": at}})
        networks.append({"net": net, "port": "port", "sources": sources,
                         "c_ff": {name: 50.0 for name in sources}, "branches": branches,
                         "legs": [("strip", "u", "port", "TopMetal2", (0, 1), (2 * squares, 1))]})
    return networks


def bank(tmp_path, squares, log=Q_LOG):
    runs = tmp_path / "run"
    if log is not None:
        (runs / "spec" / "bank_q" / "ss_hot").mkdir(parents=True)
        (runs / "spec" / "bank_q" / "ss_hot" / "command.log").write_text(log)
    return run(tmp_path, "vco_bank", [("TopMetal2", 0, 0, 2 * squares, 2)], bank_paths(squares),
               "--bank-run", str(runs))


def bit_q(bit, squares):
    # every unit of every bit drives the shared strip, on both plates of both sides
    shared = 15 * squares * (0.0145 - 0.011) * HOT_PER_TC["TopMetal2"]
    extra = 4 * shared
    on = 1 / (1 / 60.0 + tank_paths.OMEGA * extra * 50e-15 / 2)
    off = 1 / (1 / 80.0 + tank_paths.OMEGA * 2 * shared * 12e-15)
    return on, off


HOT_PER_TC = {"TopMetal2": 1 + 73 * 3800e-6}


def test_bank_bits_count_the_high_corner_on_both_states(tmp_path):
    on, off = bit_q(8, 10)
    print(f"bit8: Q on {on:.4g}, Q off {off:.4g}")
    assert min(on, off) > 50
    assert bank(tmp_path, 10) == 0
    table = (tmp_path / "table.md").read_text()
    assert f"| 60 | {on:.4g} | 80 | {off:.4g} | at least 50 | met |" in table


def test_bank_bit_below_q_at_the_high_corner_fails(tmp_path):
    on, _ = bit_q(8, 120)
    assert on < 50
    assert bank(tmp_path, 120) == 1
    assert "| over |" in (tmp_path / "table.md").read_text()


def test_missing_bank_log_fails(tmp_path):
    assert bank(tmp_path, 1, log=None) == 1
    assert "Not measured" in (tmp_path / "table.md").read_text()


@pytest.mark.parametrize("log", [
    Q_LOG.replace("q_on_bit8 = 60.0\n", ""),
    Q_LOG.replace("q_off_bit4 = 80.0", "q_off_bit4 = garbage"),
    Q_LOG.replace("c_on_bit2_ff = 50.0", "c_on_bit2_ff = nan"),
    "\x00\x17 binary noise\n",
])
def test_garbled_bank_log_fails(tmp_path, log):
    assert bank(tmp_path, 1, log=log) == 1


def test_bank_bit_without_a_bottom_plate_branch_fails(tmp_path):
    gds = write_gds(tmp_path / "gds", "vco_bank", [("TopMetal2", 0, 0, 2, 2)])
    paths = bank_paths(1)
    for network in paths:
        network["branches"] = [branch for branch in network["branches"]
                               if not branch["name"].startswith("bit4 at @")]
    figures = tank_paths.bank_figures(bank_log(tmp_path))
    with pytest.raises(tank_paths.PathError, match="bit4"):
        tank_paths.analyse("vco_bank", paths, gds, (2.5e9, 0.1), figures)


def bank_log(tmp_path):
    folder = tmp_path / "q" / "ss_hot"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(Q_LOG)
    return tmp_path / "q"


def test_bank_log_at_another_corner_fails(tmp_path):
    folder = tmp_path / "q" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(Q_LOG)
    with pytest.raises(tank_paths.PathError, match="not a run at ss_hot"):
        tank_paths.bank_figures(tmp_path / "q")


# branch resistance for the netlist

def test_merged_branch_counts_the_shared_path_once(tmp_path):
    # two fingers of 10 squares each behind a shared 20 square trunk
    boxes = [("Metal2", 0, 0, 20, 1), ("Metal2", 20, -10, 21, 11)]
    gds = write_gds(tmp_path / "gds", "vco_varactor", boxes)
    legs = tank_paths.measure(tank_paths.Layers(gds), [
        ("strip", "trunk", "port", "Metal2", (0, 0.5), (20, 0.5)),
        ("strip", "a", "trunk", "Metal2", (20.5, -10), (20.5, 0.5)),
        ("strip", "b", "trunk", "Metal2", (20.5, 11), (20.5, 0.5)),
    ])
    network = tank_paths.Network(legs, "port")
    sources = {"finger a": "a", "finger b": "b"}
    branch = {"name": "gate", "sources": list(sources), "merged": True,
              "element": {"model": "sg13_lv_pmos", "terminal": "g", "net": "gate"}}
    weights = {"finger a": 1.0, "finger b": 1.0}
    row, = tank_paths.branch_values(network, [branch], sources, weights)
    trunk, finger_a, finger_b = (leg.ohm("typ") for leg in legs)
    by_hand = trunk + (finger_a + finger_b) / 4
    print(f"merged branch: {row['ohm'][0]} ohm, by hand {by_hand}")
    assert trunk == pytest.approx(0.088 * 20, rel=1e-9)
    assert row["ohm"] == [pytest.approx(by_hand, rel=1e-9)]
    assert row["tc1"] == [pytest.approx(3500e-6, rel=1e-9)]
    apart = dict(branch, merged=False)
    row, = tank_paths.branch_values(network, [apart], sources, weights)
    assert row["ohm"] == [pytest.approx(2 * trunk + finger_a, rel=1e-9),
                          pytest.approx(2 * trunk + finger_b, rel=1e-9)]


def test_via_branch_keeps_its_value_hot(tmp_path):
    gds = write_gds(tmp_path / "gds", "vco_pair", [("Metal1", 0, 0, 1, 1), ("Metal2", 0, 0, 1, 1),
                                                   ("Via1", 0.4, 0.4, 0.59, 0.59)])
    legs = tank_paths.measure(tank_paths.Layers(gds), [("via", "a", "port", "Via1", (0, 0, 1, 1))])
    network = tank_paths.Network(legs, "port")
    branch = {"name": "cut", "sources": ["s"], "merged": True,
              "element": {"model": "cap_cmim", "nets": ["tankp", "x"], "at": "tankp"}}
    row, = tank_paths.branch_values(network, [branch], {"s": "a"}, {"s": 1.0})
    assert row["ohm"] == [pytest.approx(9.0)]
    assert row["tc1"] == [0.0]


def test_resistors_average_branches_of_one_element(tmp_path):
    element = {"model": "cap_cmim", "nets": ["tankp", "@switch:en3"], "at": "tankp"}
    block = tank_paths.Block("vco_bank", [], [], [
        {"net": "tankp", "name": "one", "element": element, "ohm": [1.0], "tc1": [0.002]},
        {"net": "tankp", "name": "two", "element": dict(element), "ohm": [3.0, 2.0],
         "tc1": [0.004, 0.0]},
    ])
    wire, = tank_paths.resistors(block)
    assert wire["count"] == 3
    assert wire["ohm"] == pytest.approx(2.0)
    assert wire["tc1"] == pytest.approx((0.002 + 0.012) / 6)


# RMS current

def test_leg_carries_the_tank_current_of_its_source(tmp_path):
    # 1 pF at 2.5 GHz and 1 Vpp differential (0.25 V peak per side): 2 pi f C V rms
    paths = [{"net": "tankp", "port": "port", "sources": {"cap": "a"}, "c_ff": {"cap": 1000.0},
              "legs": [("strip", "a", "port", "TopMetal2", (0, 1), (10, 1))]}]
    assert run(tmp_path, "vco_varactor", [("TopMetal2", 0, 0, 10, 2)], paths) == 0
    current = 2 * math.pi * 2.5e9 * 1e-12 * 0.25 / math.sqrt(2) * 1e3
    print(f"tank current {current:.4g} mA")
    assert f"| {current:.3g} mA | {current / 2:.3g} mA/um |" in (tmp_path / "table.md").read_text()


def test_leg_without_current_prints_no_density(tmp_path):
    paths = [{"net": "tankp", "port": "port", "sources": {"cap": "a"}, "c_ff": {"cap": 0.0},
              "legs": [("strip", "a", "port", "TopMetal2", (0, 1), (10, 1))]}]
    assert run(tmp_path, "vco_varactor", [("TopMetal2", 0, 0, 10, 2)], paths) == 0
    assert "| none | | | |" in (tmp_path / "table.md").read_text()


@pytest.mark.parametrize("log", ["f_ghz = 2.5\n", "tank_mvpp = 1000\n", "f_ghz = x\ntank_mvpp = 1\n"])
def test_garbled_osc_log_fails(tmp_path, log):
    boxes, paths = varactor(5)
    write_gds(tmp_path / "gds", "vco_varactor", boxes)
    declare(tmp_path / "declared", "vco_varactor", paths)
    assert tank_paths.main(["vco_varactor", "--declarations", str(tmp_path / "declared"),
                            "--gds", str(tmp_path / "gds"), "--table", str(tmp_path / "t.md"),
                            "--osc-run", str(osc_run(tmp_path, log))]) == 1


def test_source_without_a_capacitance_fails(tmp_path):
    boxes, paths = varactor(5)
    del paths[0]["c_ff"]
    assert run(tmp_path, "vco_varactor", boxes, paths) == 1


# coverage of the branch nets

def unit_cell(rows=3):
    """A MIM on tankp whose bottom plate reaches a Metal1 pad through a stack of single cuts."""
    boxes = [("TopMetal1", 0, 0, 10, 10), ("MIM", 1, 1, 9, 9), ("Vmim", 4, 4, 6, 6),
             ("Metal5", 0, 0, 10, 10)]
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4"):
        boxes.append((layer, 10, 0, 12, 10))
    boxes.append(("Metal5", 10, 0, 12, 10))
    for layer in ("Via1", "Via2", "Via3", "Via4"):
        boxes += [(layer, 10.9, 1 + 3 * row, 11.09, 1.19 + 3 * row) for row in range(rows)]
    labels = [("tankp", "TopMetal1", 5, 5), ("tankn", "TopMetal1", -5, 5)]
    return boxes, labels


def unit_paths(stack=True, strip=True):
    legs = [("strip", "plate", "edge", "Metal5", (5, 5), (11, 5))] if strip else []
    if stack:
        names = ["edge", "m4", "m3", "m2", "m1"]
        for (upper, lower), layer in zip(zip(names, names[1:]), ("Via4", "Via3", "Via2", "Via1")):
            legs.append(("via", upper, lower, layer, (10, 0, 12, 10)))
    if not legs:
        legs = [("strip", "plate", "edge", "Metal5", (1, 5), (9, 5))]
    source = "plate" if strip or not stack else "edge"
    return [{"net": "plate", "port": "m1" if stack else "edge", "sources": {"plate": source},
             "c_ff": {"plate": 50.0}, "legs": legs},
            {"net": "tankp", "port": "top", "sources": {"top": "top2"}, "c_ff": {"top": 50.0},
             "legs": [("strip", "top2", "top", "TopMetal1", (2, 5), (8, 5))]}]


def faults(tmp_path, boxes, labels, paths):
    gds = write_gds(tmp_path / "gds", "vco_bank", boxes, labels=labels)
    return tank_paths.analyse("vco_bank", paths, gds).faults


def test_complete_declaration_covers_the_plate(tmp_path):
    found = faults(tmp_path, *unit_cell(), unit_paths())
    print(f"complete: {found}")
    assert found == []


def test_undeclared_plate_stack_fails(tmp_path):
    found = faults(tmp_path, *unit_cell(), unit_paths(stack=False, strip=False))
    print(f"stack left out: {found}")
    assert any("3 Via1 cuts in no declared leg" in fault for fault in found)
    assert any("Via4" in fault for fault in found)


def test_plate_stack_with_cuts_removed_counts_fewer(tmp_path):
    # the same window over a copy with 2 of 3 cuts gone: one cut left, three times the resistance
    boxes, labels = unit_cell(rows=1)
    gds = write_gds(tmp_path / "gds", "vco_bank", boxes, labels=labels)
    full_boxes, _ = unit_cell()
    full = tank_paths.analyse("vco_bank", unit_paths(), write_gds(
        tmp_path / "full", "vco_bank", full_boxes, labels=labels)).sources
    thin = tank_paths.analyse("vco_bank", unit_paths(), gds).sources
    print(f"full {full[0][2]:.4g} ohm, thinned {thin[0][2]:.4g} ohm")
    assert thin[0][2] - full[0][2] == pytest.approx(4 * 9.0 * (1 - 1 / 3), rel=1e-6)


def test_undeclared_strip_in_series_fails(tmp_path):
    found = faults(tmp_path, *unit_cell(), unit_paths(strip=False))
    print(f"strip left out: {found}")
    assert any("Metal5" in fault and "no declared strip" in fault for fault in found)


def test_stub_exempts_a_dc_link(tmp_path):
    boxes, labels = unit_cell()
    boxes += [("Metal1", 12, 4, 20, 6), ("Via1", 19, 4.9, 19.19, 5.09), ("Metal2", 18, 4, 20, 6)]
    paths = unit_paths()
    assert any("Via1" in fault for fault in faults(tmp_path, boxes, labels, paths))
    paths[0]["stubs"] = [("Via1", (18, 4, 20, 6))]
    assert faults(tmp_path / "stub", boxes, labels, paths) == []


def test_cuts_without_their_upper_metal_fail(tmp_path):
    boxes = [("Metal1", 0, 0, 2, 2)] + via_array("Via1", 0.2, 0.2, 2, 2)
    gds = write_gds(tmp_path / "gds", "vco_pair", boxes)
    with pytest.raises(tank_paths.PathError, match="lack Metal2"):
        tank_paths.measure(tank_paths.Layers(gds), [("via", "a", "b", "Via1", (0, 0, 2, 2))])


def test_missing_tank_label_fails(tmp_path):
    gds = write_gds(tmp_path / "gds", "vco_bank", [("TopMetal2", 0, 0, 10, 2)], labels=[])
    with pytest.raises(tank_paths.PathError, match="no net labelled"):
        tank_paths.Connectivity(gds)


def test_drawn_blocks_are_covered_by_their_declarations():
    root = Path(__file__).resolve().parent.parent
    for cell in tank_paths.CELLS:
        gds = root / "build" / "gds" / f"{cell}.gds"
        if not gds.is_file():
            pytest.fail(f"{gds} is not built; run make layout first")
        block = tank_paths.analyse(cell, tank_paths.load_declarations(root / "layout", cell), gds)
        print(f"{cell}: {len(block.faults)} faults")
        assert block.faults == []


# inductance

def test_inductance_of_a_bar_by_hand():
    # 100 um of 2 um TopMetal2, 3 um thick: 0.2 * 0.1 mm * (ln 40 + 0.5 + 0.2235 * 0.05) nH
    by_hand = 0.2 * 0.1 * (3.688879 + 0.5 + 0.011175) * 1e-9
    assert by_hand == pytest.approx(84.0011e-12, rel=1e-6)
    assert tank_paths.inductance(100, 2, 3) == pytest.approx(by_hand, rel=1e-6)
