"""Bank unit Q testbench tests"""

import math
import os
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from vcobench.bank_units import NetlistError, find_units, flatten, read_subcircuits, sensed_netlist
from vcobench.measure import MeasureError, read_figures
from vcobench.unit_q import bank_figures, quality, read_runs, side_admittance, unit_ff

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
RC = CASES / "bank_q_rc.spice"
OMEGA = 2 * math.pi * 2.5e9

# Each unit of bank_q_rc.spice: series ohm and fF on tankp, the same on tankn, and the
# wiring ohm in its switch path. Every plate has 100 kohm to vdd and 20 fF to vss, and the
# stand-in switch is 10 ohm on and 1 Tohm off.
RC_UNITS = {
    "bit1": [(15, 50, 15, 50, 1.5)],
    "bit2": [(20, 45, 20, 45, 0), (8, 60, 8, 60, 0)],
    "bit4": [(0, 55, 0, 55, 0)] * 2 + [(15, 55, 15, 55, 0)] * 2,
    "bit8": [(9, 52, 9, 52, 0)] * 7 + [(4, 52, 14, 52, 2)],
    "image": [(10, 50, 10, 50, 0)],
}
# Cw1 and Cw2 couple both plates of bit 2's second unit to tankp, in fF
RC_COUPLING = {("bit2", 1): (1.0, 0.3)}
RC_CAPACITORS = {
    "bit1": {"tankp": ["Xu10p"], "tankn": ["Xu10n"]},
    "bit2": {"tankp": ["Xu20p", "Xu21p"], "tankn": ["Xu20n", "Xu21n"]},
    "image": {"tankp": ["Xu90p"], "tankn": ["Xu90n"]},
}


def unit_admittance(r_p, c_p, r_n, c_n, r_switch, on, coupling=(0.0, 0.0)):
    """Admittance per side of one stand-in unit, from its two plate nodes."""
    y_p = 1 / (r_p + 1 / (1j * OMEGA * c_p * 1e-15))
    y_n = 1 / (r_n + 1 / (1j * OMEGA * c_n * 1e-15))
    plate = 1 / 100e3 + 1j * OMEGA * 20e-15
    switch = 1 / ((10 if on else 1e12) + r_switch)
    y_a, y_b = (1j * OMEGA * value * 1e-15 for value in coupling)
    v_p, v_n = 0.5, -0.5

    # solve the plate nodes
    a11, a12 = y_p + y_a + plate + switch, -switch
    a21, a22 = -switch, y_n + y_b + plate + switch
    b1 = (y_p + y_a) * v_p
    b2 = y_n * v_n + y_b * v_p
    det = a11 * a22 - a12 * a21
    v_a = (b1 * a22 - a12 * b2) / det
    v_b = (a11 * b2 - a21 * b1) / det

    current_p = (y_p + y_a) * (v_p - v_a) + y_b * (v_p - v_b)
    current_n = y_n * (v_n - v_b)
    return current_p - current_n


def expected_rc_figures():
    figures = {}
    states = []

    def group(name, on):
        return sum(unit_admittance(*unit, on, RC_COUPLING.get((name, index), (0.0, 0.0)))
                   for index, unit in enumerate(RC_UNITS[name]))

    for weight in (1, 2, 4, 8):
        name = f"bit{weight}"
        on, off = group(name, True), group(name, False)
        figures[f"q_on_{name}"] = on.imag / on.real
        figures[f"q_off_{name}"] = off.imag / off.real
        figures[f"q_delta_{name}"] = (on - off).imag / (on - off).real
        figures[f"c_on_{name}_ff"] = on.imag / OMEGA / weight * 1e15
        figures[f"c_off_{name}_ff"] = off.imag / OMEGA / weight * 1e15
        states += [figures[f"q_on_{name}"], figures[f"q_off_{name}"]]
    image = group("image", False)
    figures["q_off_image"] = image.imag / image.real
    figures["c_off_image_ff"] = image.imag / OMEGA * 1e15
    figures["q_state_min"] = min(states + [figures["q_off_image"]])
    return figures


def rc_bank(text=None):
    text = RC.read_text() if text is None else text
    return find_units(flatten(read_subcircuits(text), "vco_bank"))


def synthetic_runs(bank, admittance):
    """Runs in which each unit of a group takes an equal share of admittance(group, code)."""
    runs = {}
    for code in (0, 1, 2, 4, 8):
        currents = {}
        for index, unit in enumerate(bank.units):
            share = admittance(unit.group, code) / len(bank.group(unit.group))
            currents[unit.sense(index, "tankp")] = share / 2
            currents[unit.sense(index, "tankn")] = -share / 2
        runs[code] = (1 + 0j, currents)
    return runs


# unit finder

def test_units_are_found_by_connectivity():
    bank = rc_bank()
    for name, count in (("bit1", 1), ("bit2", 2), ("bit4", 4), ("bit8", 8), ("image", 1)):
        members = [bank.units[index] for index in bank.group(name)]
        print(f"{name}: {len(members)} units")
        assert len(members) == count
        for tank in ("tankp", "tankn"):
            assert sum(len(unit.capacitors[tank]) for unit in members) == count
    for name, sides in RC_CAPACITORS.items():
        for tank, expected in sides.items():
            found = sorted(cap for index in bank.group(name)
                           for cap in bank.units[index].capacitors[tank])
            assert found == expected
    assert bank.strays == ["X903"]


def test_sense_sits_at_the_tank_end_of_a_wire_chain():
    bank = rc_bank()
    sensed = sensed_netlist(bank).splitlines()
    unit = bank.group("bit1")[0]
    print("\n".join(line for line in sensed if "wire1 " in line or "wire2 " in line))

    # bit 1's tankp chain is RWIRE1 and RWIRE2 before its capacitor
    assert f"RWIRE1 sense{unit}p wire1 5 tc1=3.8e-3" in sensed
    assert "RWIRE2 wire1 wire2 7 tc1=3.8e-3" in sensed
    assert "Xu10p wire2 wire3 cap_cmim c=50f" in sensed
    assert f"RWIRE4 sense{unit}n wire4 12 tc1=3.8e-3" in sensed

    # the switch's own wire stays inside the unit
    assert "RWIRE6 net_10_5_n30_1 wire6 1.5 tc1=3.5e-3" in sensed


def test_couplings_from_the_tank_to_a_unit_are_sensed():
    bank = rc_bank()
    unit = bank.group("bit2")[1]
    sensed = sensed_netlist(bank).splitlines()
    assert f"Cw1 net_44_5_n30_1 sense{unit}p 1f" in sensed
    assert f"Cw2 net_44_6_26_7 sense{unit}p 0.3f" in sensed
    assert "X900 tankp tankn cap_cmim c=80f" in sensed
    assert "X903 tankn net_300_1_n2_5 cap_cmim c=50f" in sensed
    header = [line for line in sensed if line.startswith((".subckt", "+"))]
    ports = " ".join(header).replace("+", " ").split()[2:]
    print(f"sense ports: {len(ports) - 8}")
    assert len(ports) == 8 + 2 * 16


def test_plate_couplings_and_pull_downs_leave_the_units_apart():
    text = RC.read_text().replace(".ends vco_bank", "\n".join([
        "Cw9 net_10_5_n30_1 net_27_6_26_7 0.4f",
        "Xpd net_10_5_n30_1 en0 vss vss sg13_lv_nmos w=0.15u l=1u rfmode=1",
        ".ends vco_bank"]))
    bank = rc_bank(text)
    print([len(bank.group(name)) for name in ("bit1", "bit2", "bit4", "bit8", "image")])
    assert [len(bank.group(name)) for name in ("bit1", "bit2", "bit4", "bit8")] == [1, 2, 4, 8]


def test_schematic_units_are_flattened():
    cells = read_subcircuits((CASES / "bank_q_schematic.spice").read_text())
    bank = find_units(flatten(cells, "vco_bank"))
    counts = {name: len(bank.group(name)) for name in ("bit1", "bit2", "bit4", "bit8", "image")}
    print(counts)
    assert counts == {"bit1": 1, "bit2": 2, "bit4": 4, "bit8": 8, "image": 1}
    unit = bank.units[bank.group("image")[0]]
    assert unit.capacitors == {"tankp": ["xxu0i_xcp"], "tankn": ["xxu0i_xcn"]}
    assert unit.switches == ["xxu0i_xsw"]
    assert "xxu0i_xcp sense" in sensed_netlist(bank)


def test_missing_unit_fails():
    text = "\n".join(line for line in RC.read_text().splitlines()
                     if not line.startswith("Xu42s "))
    with pytest.raises(NetlistError, match="bit4 has 3 units") as error:
        rc_bank(text)
    print(error.value)


def test_extra_capacitor_on_one_side_fails():
    text = RC.read_text().replace(".ends vco_bank", "Xextra tankp net_78_5_n30_1 cap_cmim c=55f\n"
                                  ".ends vco_bank")
    with pytest.raises(NetlistError, match="5 capacitors on tankp and 4 on tankn") as error:
        rc_bank(text)
    print(error.value)


def test_second_image_unit_fails():
    extra = ["Xi1 tankp net_500_5 cap_cmim c=50f", "Xi2 tankn net_500_6 cap_cmim c=50f",
             "Xi3 net_500_5 vss net_500_6 vss sg13_lv_nmos w=2u l=0.13u rfmode=1"]
    text = RC.read_text().replace(".ends vco_bank", "\n".join(extra + [".ends vco_bank"]))
    with pytest.raises(NetlistError, match="image units are 2") as error:
        rc_bank(text)
    print(error.value)


def test_switches_on_two_enables_in_one_unit_fail():
    text = RC.read_text().replace(".ends vco_bank", "Xjoin net_27_5_n30_1 en2 net_61_5_n30_1 "
                                  "vss sg13_lv_nmos w=2u l=0.13u rfmode=1\n.ends vco_bank")
    with pytest.raises(NetlistError, match="driven as bit2, bit4") as error:
        rc_bank(text)
    print(error.value)


def test_branching_wire_chain_fails():
    text = RC.read_text().replace(".ends vco_bank", "Cw8 wire1 vss 1f\n.ends vco_bank")
    with pytest.raises(NetlistError, match="branches at wire1") as error:
        rc_bank(text)
    print(error.value)


def test_missing_enable_fails():
    text = RC.read_text().replace("en3", "en9")
    with pytest.raises(NetlistError, match="no net en3") as error:
        rc_bank(text)
    print(error.value)


def test_missing_cell_fails():
    with pytest.raises(NetlistError, match="no .subckt vco_bank"):
        flatten(read_subcircuits(".subckt other a b\nR1 a b 1\n.ends other\n"), "vco_bank")


# Q arithmetic

def test_series_rc_has_the_textbook_q():
    resistance, capacitance = 21.0, 50e-15
    admittance = 1 / (resistance + 1 / (1j * OMEGA * capacitance))
    q = quality("series RC", admittance)
    print(f"series RC: Q {q:.4f}")
    assert q == pytest.approx(1 / (OMEGA * resistance * capacitance))
    assert unit_ff(admittance, 1) == pytest.approx(
        50 / (1 + (OMEGA * resistance * capacitance) ** 2))


def test_side_admittance_of_a_balanced_pair():
    per_side = 2e-6 + 8e-4j
    assert side_admittance(per_side / 2, -per_side / 2, 1 + 0j) == pytest.approx(per_side)
    assert side_admittance(per_side, -per_side, 2 + 0j) == pytest.approx(per_side)
    with pytest.raises(MeasureError):
        side_admittance(per_side, -per_side, 0j)


@pytest.mark.parametrize("admittance", [0 + 8e-4j, -1e-6 + 8e-4j, 1e-6 - 8e-4j,
                                        complex(math.nan, 1e-4)])
def test_lossless_or_inductive_admittance_fails(admittance):
    with pytest.raises(MeasureError):
        quality("unit", admittance)


@pytest.mark.parametrize("worst", ["q_on_bit1", "q_off_bit8", "q_on_bit8", "q_off_bit1",
                                   "q_off_image"])
def test_state_min_picks_the_worst(worst):
    bank = rc_bank()
    q = {f"q_{state}_{name}": 80.0 + 3 * index
         for index, (state, name) in enumerate((state, name) for name in
                                               ("bit1", "bit2", "bit4", "bit8")
                                               for state in ("on", "off"))}
    q["q_off_image"] = 95.0
    q[worst] = 52.5

    def admittance(group, code):
        on = group != "image" and code == int(group[3:])
        key = "q_off_image" if group == "image" else f"q_{'on' if on else 'off'}_{group}"
        susceptance = OMEGA * (55e-15 if on else 17e-15) * len(bank.group(group))
        return susceptance / q[key] + 1j * susceptance

    figures = bank_figures(bank, synthetic_runs(bank, admittance))
    print(f"{worst}: q_state_min {figures['q_state_min']:.4f}")
    assert figures["q_state_min"] == pytest.approx(52.5)
    assert figures[worst] == pytest.approx(52.5)
    assert figures["c_on_bit4_ff"] == pytest.approx(55.0)
    assert figures["c_off_bit8_ff"] == pytest.approx(17.0)


def test_figures_from_the_log_match_the_circuit():
    bank = rc_bank()
    figures = bank_figures(bank, read_runs((CASES / "bank_q_rc.log").read_text(), bank))
    for name, value in expected_rc_figures().items():
        print(f"{name}: {figures[name]:.6g} against {value:.6g}")
        assert figures[name] == pytest.approx(value, rel=1e-4), name


@pytest.mark.parametrize("log", ["bank_q_missing.log", "bank_q_garbled.log"])
def test_missing_or_garbled_current_fails(log):
    bank = rc_bank()
    with pytest.raises(MeasureError) as error:
        read_runs((CASES / log).read_text(), bank)
    print(error.value)


# whole testbench

def bench(tmp_path, netlist=RC, path=None):
    work = tmp_path / "run"
    work.mkdir()
    environment = dict(os.environ, SIGNOFF_HEADER=str(CASES / "bank_q_header.spice"),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(work), SIGNOFF_TEMP="27",
                       PYTHONPATH=os.pathsep.join([str(ROOT / "python"), str(ROOT / "benches")]))
    if path is not None:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    return subprocess.run([sys.executable, str(ROOT / "benches" / "bank_q.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_bench_runs_ngspice_on_known_units(tmp_path):
    result = bench(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    figures = read_figures(result.stdout)
    for name, value in expected_rc_figures().items():
        assert figures[name] == pytest.approx(value, rel=1e-4), name


def fake_ngspice(tmp_path, log, status):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{CASES / log}'\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return folder


@pytest.mark.parametrize("log, status", [("bank_q_rc.log", 1), ("bank_q_missing.log", 0)])
def test_bench_fails_on_a_failed_run(tmp_path, log, status):
    result = bench(tmp_path, path=fake_ngspice(tmp_path, log, status))
    print(result.stderr)
    assert result.returncode != 0
    assert "q_state_min" not in result.stdout


def test_bench_fails_on_a_wrong_unit_count(tmp_path):
    short = tmp_path / "short.spice"
    short.write_text("\n".join(line for line in RC.read_text().splitlines()
                               if not line.startswith("Xu85s ")) + "\n")
    result = bench(tmp_path, netlist=short)
    print(result.stderr)
    assert result.returncode != 0
    assert "bit8 has 7 units" in result.stderr


def test_bench_prints_the_figures_of_its_log(tmp_path):
    result = bench(tmp_path, path=fake_ngspice(tmp_path, "bank_q_rc.log", 0))
    print(result.stdout)
    assert result.returncode == 0
    assert read_figures(result.stdout)["q_state_min"] == pytest.approx(
        expected_rc_figures()["q_state_min"], rel=1e-4)


def test_pull_devices_on_the_plates_go_on_the_rf_model():
    text = (CASES / "bank_q_rc.spice").read_text().replace(
        ".ends vco_bank",
        "Xpull net_61_5_n30_1 en2 vss vss sg13_lv_nmos w=0.15u l=0.5u\n"
        "Xup net_61_6_26_7 bias vdd vdd sg13_lv_pmos w=0.15u l=0.5u rfmode=0\n"
        "Xbuffer mid trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u\n.ends vco_bank")
    lines = sensed_netlist(rc_bank(text)).splitlines()
    pulls = {line.split()[0]: line for line in lines if line.split()[0] in ("Xpull", "Xup", "Xbuffer")}
    print(f"pull devices: {pulls}")
    assert pulls["Xpull"].endswith("rfmode=1")
    assert pulls["Xup"].endswith("rfmode=1") and "rfmode=0" not in pulls["Xup"]
    assert "rfmode" not in pulls["Xbuffer"]
    switches = [line for line in lines if line.startswith("Xu40s")]
    assert switches and switches[0].count("rfmode=1") == 1
