"""Tank wiring resistors in a merged netlist"""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import wire_resistors  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "wires_bank.spice"


def lines():
    return CASE.read_text().splitlines()


def wire(element, count, ohm=0.5, tc1=3e-3):
    return {"element": element, "count": count, "ohm": ohm, "tc1": tc1, "branches": ["test"]}


def placed(out):
    """Resistors by name, and each element's nodes, from the written netlist."""
    resistors = {}
    nodes = {}
    for line in out:
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].startswith("RWIRE"):
            resistors[words[0]] = words[1:]
        elif words[0][:1] == "X":
            nodes[words[0]] = words[1:5]
    return resistors, nodes


def test_unit_top_plates_found_by_enable():
    element = {"model": "cap_cmim", "nets": ["tankp", "@switch:en3"], "at": "tankp"}
    out = wire_resistors.insert(lines(), [wire(element, 1)], "test")
    resistors, nodes = placed(out)
    print(f"top plate: {resistors}")
    assert resistors == {"RWIRE1": ["tankp", "wire1", "0.5", "tc1=0.003"]}
    assert nodes["X7"][:2] == ["wire1", "net_1_a"]
    assert out[0].startswith("* tank wiring resistance from test")


def test_bottom_plate_written_either_way_round():
    element = {"model": "cap_cmim", "nets": ["tankn", "@switch:en0"], "at": "@switch:en0"}
    out = wire_resistors.insert(lines(), [wire(element, 1, ohm=0.25)], "test")
    resistors, nodes = placed(out)
    assert resistors == {"RWIRE1": ["net_2_b", "wire1", "0.25", "tc1=0.003"]}
    assert nodes["X10"][:2] == ["wire1", "tankn"]
    assert "$ written the other way round" in " ".join(out)


def test_both_ends_of_a_centring_capacitor():
    wires = [wire({"model": "cap_cmim", "nets": ["tankp", "tankn"], "at": "tankp"}, 2, ohm=0.1),
             wire({"model": "cap_cmim", "nets": ["tankp", "tankn"], "at": "tankn"}, 2, ohm=0.2)]
    resistors, nodes = placed(wire_resistors.insert(lines(), wires, "test"))
    print(f"centring: {nodes['X11']} {nodes['X12']}")
    assert len(resistors) == 4
    for name in ("X11", "X12"):
        ends = {resistors[f"RWIRE{node[4:]}"][0]: resistors[f"RWIRE{node[4:]}"][2]
                for node in nodes[name][:2]}
        assert ends == {"tankp": "0.1", "tankn": "0.2"}


def test_pair_drain_whichever_diffusion_is_on_the_net():
    element = {"model": "sg13_lv_nmos", "terminal": "d", "net": "tankn", "gate": "tankp"}
    resistors, nodes = placed(wire_resistors.insert(lines(), [wire(element, 1)], "test"))
    assert nodes["X4"] == ["tail", "tankp", "wire1", "vss"]
    assert resistors["RWIRE1"][0] == "tankn"


def test_varactor_channel_moves_drain_source_and_well_together():
    element = {"model": "sg13_lv_pmos", "terminal": "channel", "net": "vcont", "gate": "gatepl"}
    resistors, nodes = placed(wire_resistors.insert(lines(), [wire(element, 1)], "test"))
    assert nodes["X5"] == ["wire1", "gatepl", "wire1", "wire1"]
    assert resistors["RWIRE1"][:2] == ["vcont", "wire1"]
    with pytest.raises(wire_resistors.WireError, match="channel"):
        element = {"model": "sg13_lv_pmos", "terminal": "d", "net": "vcont"}
        wire_resistors.insert(lines(), [wire(element, 1)], "test")


def test_dc_device_is_not_a_switch():
    # X3 shares the enable and a plate net but is not on the RF variant
    assert wire_resistors.switch_nets(wire_resistors.elements(lines()), "en3") == \
        {"net_1_a", "net_1_b"}


@pytest.mark.parametrize("element, count", [
    ({"model": "cap_cmim", "nets": ["tankp", "@switch:en3"], "at": "tankp"}, 2),
    ({"model": "cap_cmim", "nets": ["tankp", "@switch:en1"], "at": "tankp"}, 1),
    ({"model": "sg13_lv_pmos", "terminal": "g", "net": "gatepl"}, 2),
])
def test_count_mismatch_fails(element, count):
    with pytest.raises(wire_resistors.WireError, match="matches"):
        wire_resistors.insert(lines(), [wire(element, count)], "test")


def test_unknown_model_and_bad_at_fail():
    with pytest.raises(wire_resistors.WireError):
        wire_resistors.insert(lines(), [wire({"model": "rhigh"}, 1)], "test")
    with pytest.raises(wire_resistors.WireError):
        element = {"model": "cap_cmim", "nets": ["tankp", "tankn"], "at": "vss"}
        wire_resistors.insert(lines(), [wire(element, 2)], "test")


def test_zero_resistance_fails():
    element = {"model": "cap_cmim", "nets": ["tankp", "@switch:en3"], "at": "tankp"}
    with pytest.raises(wire_resistors.WireError, match="not positive"):
        wire_resistors.insert(lines(), [wire(element, 1, ohm=0.0)], "test")


def test_command_line_writes_the_netlist(tmp_path):
    table = tmp_path / "wires.json"
    element = {"model": "cap_cmim", "nets": ["tankp", "@switch:en3"], "at": "tankp"}
    table.write_text(json.dumps({"cell": "vco_bank", "resistors": [wire(element, 1)]}))
    target = tmp_path / "out.spice"
    assert wire_resistors.main([str(CASE), str(table), str(target)]) == 0
    assert "RWIRE1 tankp wire1 0.5 tc1=0.003" in target.read_text()
    table.write_text("{ not json")
    assert wire_resistors.main([str(CASE), str(table), str(target)]) == 1
