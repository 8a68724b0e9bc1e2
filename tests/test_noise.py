"""Phase-noise estimate tests"""

import math
from pathlib import Path

import pytest

from vcobench.measure import MeasureError
from vcobench import tables
from vcobench.noise import (
    kvco_at_offset,
    DeckError,
    fm_dbc,
    group_power,
    leeson_dbc,
    noise_factor,
    power_sum_dbc,
    read_noise,
    sensed_core,
    slope,
    tank_reactance,
    thermal_density,
    with_header,
)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
ACTIVE = ("xdut.xpair", "xdut.xtail")


def case(name):
    return (CASES / name).read_text()


# Formulas

def test_leeson_gives_the_worked_example():
    # QL 8.5, 0.63 V, F 3 at 2.5 GHz with 2.026 pF per side, so Rdiff = QL / (w C / 2)
    omega = 2 * math.pi * 2.5e9
    r_diff = 8.5 / (omega * 2.026e-12 / 2)
    assert leeson_dbc(2.5e9, 0.63, r_diff, 8.5, 3.0, 1e6, 27.0) == pytest.approx(-118.39, abs=0.02)


def test_leeson_follows_noise_factor_and_amplitude():
    base = leeson_dbc(2.5e9, 0.63, 534.0, 8.5, 3.0, 1e6, 27.0)
    assert leeson_dbc(2.5e9, 0.63, 534.0, 8.5, 6.0, 1e6, 27.0) - base == pytest.approx(3.0103, abs=1e-3)
    assert leeson_dbc(2.5e9, 1.26, 534.0, 8.5, 3.0, 1e6, 27.0) - base == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize(
    "arguments",
    [
        (2.5e9, math.nan, 534.0, 8.5, 3.0, 1e6, 27.0),
        (2.5e9, 0.63, 0.0, 8.5, 3.0, 1e6, 27.0),
        (2.5e9, 0.63, 534.0, 8.5, 0.5, 1e6, 27.0),
        (2.5e9, 0.63, 534.0, -8.5, 3.0, 1e6, 27.0),
        (2.5e9, "0.63", 534.0, 8.5, 3.0, 1e6, 27.0),
    ],
    ids=["nan", "no_loss", "factor_below_1", "negative_q", "string"],
)
def test_leeson_raises_on_bad_input(arguments):
    with pytest.raises(MeasureError):
        leeson_dbc(*arguments)


def test_fm_gives_known_answer_for_either_sign():
    # 100 MHz/V times 10 nV is 1 Hz per root hertz, so L = 1 / (2 * 1e12)
    assert fm_dbc(100e6, 10e-9, 1e6) == pytest.approx(-123.0103, abs=1e-3)
    assert fm_dbc(-100e6, 10e-9, 1e6) == pytest.approx(-123.0103, abs=1e-3)


@pytest.mark.parametrize("arguments", [(0.0, 1e-9, 1e6), (1e8, 0.0, 1e6), (1e8, math.inf, 1e6)])
def test_fm_raises_on_zero_or_bad_input(arguments):
    with pytest.raises(MeasureError):
        fm_dbc(*arguments)


def test_power_sum_of_unequal_terms_in_both_orders():
    assert power_sum_dbc([-120.0, -126.0]) == pytest.approx(-119.0268, abs=1e-3)
    assert power_sum_dbc([-126.0, -120.0]) == pytest.approx(-119.0268, abs=1e-3)
    assert power_sum_dbc([-118.0, -130.0, -120.0]) == power_sum_dbc([-130.0, -120.0, -118.0])


def test_power_sum_raises_on_empty_or_garbled_terms():
    with pytest.raises(MeasureError):
        power_sum_dbc([])
    with pytest.raises(MeasureError):
        power_sum_dbc([-120.0, math.nan])


def test_thermal_density_of_10_kohm_at_27_c():
    assert thermal_density(10e3, 27.0) == pytest.approx(12.872e-9, rel=1e-3)


def test_tank_reactance_recovers_a_parallel_lc():
    capacitance, inductance = 1.013e-12, 4e-9

    def susceptance(frequency):
        omega = 2 * math.pi * frequency
        return omega * capacitance - 1 / (omega * inductance)

    found = tank_reactance(2.40e9, susceptance(2.40e9), 2.60e9, susceptance(2.60e9))
    assert found == pytest.approx((capacitance, inductance), rel=1e-9)


def test_tank_reactance_raises_on_swapped_or_capacitive_points():
    with pytest.raises(MeasureError):
        tank_reactance(2.6e9, 1e-3, 2.4e9, -1e-3)
    with pytest.raises(MeasureError):
        tank_reactance(2.4e9, 1e-3, 2.6e9, -1e-3)


def test_slope_and_noise_factor():
    assert slope(0.55, 2.507296e9, 0.65, 2.469319e9) == pytest.approx(-379.77e6, rel=1e-4)
    assert noise_factor(2e-18, 1e-18) == 3.0
    with pytest.raises(MeasureError):
        slope(0.6, 2.5e9, 0.6, 2.4e9)
    with pytest.raises(MeasureError):
        noise_factor(2e-18, 0.0)


# Per-device noise output

def test_reader_keeps_device_totals_and_groups_them():
    reading = read_noise(case("noise_tank.txt"))
    assert reading.frequency_hz == 2.486918807e9
    assert sorted(reading.devices) == [
        "n.xdut.xpair.x1.nsg13_lv_nmos",
        "n.xdut.xpair.x3.nsg13_lv_nmos",
        "n.xdut.xtail.xms1.nsg13_lv_nmos",
        "n.xdut.xvar.x87.nr1",
        "rcn",
        "rcp",
    ]
    powers, rest = group_power(reading.devices, ACTIVE)
    assert powers["xdut.xpair"] == pytest.approx(8e-18, rel=1e-9)
    assert powers["xdut.xtail"] == pytest.approx(1e-18, rel=1e-9)
    assert rest == pytest.approx(3e-18, rel=1e-9)
    # powers, not densities: 1 + 9/3, where densities would give 1 + 5/3
    assert noise_factor(sum(powers.values()), rest) == pytest.approx(4.0, rel=1e-9)
    assert reading.output / reading.input == pytest.approx(392.16, rel=1e-4)


def test_missing_device_group_raises():
    devices = read_noise(case("noise_no_tail.txt")).devices
    with pytest.raises(MeasureError, match="xdut.xtail"):
        group_power(devices, ACTIVE)


def test_nothing_left_for_the_tank_raises():
    devices = {"n.xdut.xpair.x1.nsg13_lv_nmos": 2e-9, "n.xdut.xtail.xms1.nsg13_lv_nmos": 1e-9}
    with pytest.raises(MeasureError, match="no tank loss"):
        group_power(devices, ACTIVE)


@pytest.mark.parametrize(
    "name, message",
    [
        ("noise_garbled.txt", "line 22"),
        ("noise_empty.txt", "frequency 0 times"),
        ("noise_short.txt", "add up"),
    ],
)
def test_garbled_empty_or_incomplete_output_raises(name, message):
    with pytest.raises(MeasureError, match=message):
        read_noise(case(name))


# Deck rewriting

def test_sensed_core_breaks_the_tail_at_the_pair():
    core = (ROOT / "spice" / "vco_core.spice").read_text()
    sensed = sensed_core(core).splitlines()
    assert "XPAIR tankp tankn tailsense vdd vss vco_pair" in sensed
    assert "VTAILSENSE tailsense tail dc 0" in sensed
    assert "HTAILSENSE isense vss VTAILSENSE 1" in sensed
    assert any(line.startswith("XTAIL tail ") for line in sensed)


def test_core_rewrites_raise_on_a_missing_instance():
    core = (ROOT / "spice" / "vco_core.spice").read_text()
    tank = tables.drop_instances(core, ("XPAIR", "XTAIL"))
    assert "XPAIR" not in tank and "XTAIL" not in tank and "XVAR" in tank
    with pytest.raises(DeckError):
        sensed_core(tank)
    with pytest.raises(MeasureError):
        tables.drop_instances(tank, ("XPAIR",))


def test_with_header_roots_the_includes():
    deck = "gatenoise title\n.include spice/vco_core.spice\n.include /abs/cells.spice\nR1 a 0 1k\n"
    text = with_header(deck, "/run/header.spice", "/run/cells.spice", "/project").splitlines()
    assert text[:3] == ["gatenoise title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert ".include /project/spice/vco_core.spice" in text
    assert ".include /abs/cells.spice" in text
    with pytest.raises(DeckError):
        with_header("", "/run/header.spice", "/run/cells.spice", "/project")


def test_kvco_at_offset_weights_each_gate_by_what_it_does_not_follow():
    # gates following by 0.2 and 0.1 with sensitivities of 120 and 80: (96 + 72) / 200
    kvco = kvco_at_offset(-400e6, 120, 80, complex(0.2, 0), complex(0.1, 0))
    assert kvco == pytest.approx(400e6 * 168 / 200, rel=1e-9)
    assert kvco_at_offset(400e6, 120, 80, 0j, 0j) == pytest.approx(400e6)
    with pytest.raises(MeasureError):
        kvco_at_offset(400e6, 0, 80, 0j, 0j)
