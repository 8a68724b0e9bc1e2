"""Testbench figure tests"""

import math
from pathlib import Path

import pytest

from vcobench.measure import (
    MeasureError,
    error_pct,
    figure,
    pushing_mhz_per_v,
    read_figures,
    tuning_figures,
    tuning_reach,
)

LOG = (Path(__file__).parent / "cases" / "osc_tt.log").read_text()


# Reading ngspice output

def test_read_figures_takes_echo_and_padded_measure_values_not_trailing_text():
    figures = read_figures(LOG)
    assert figures["f_ghz"] == 2.5012
    assert figures["swing_mvpp"] == 341.25
    assert figures["tper"] == 3.998081e-10
    assert figures["vmin_p"] == 0.429375
    assert "targ" not in figures and "trig" not in figures and "at" not in figures


def test_figure_gives_each_named_value():
    assert figure(LOG, "f_ghz") == 2.5012
    assert figure(LOG, "power_mw") == 4.1875
    assert figure(LOG, "vmax_p") == 0.770625


def test_name_printed_twice_keeps_last_value():
    text = "f_ghz = 2.4000e+00\nf_ghz = 2.5012e+00\n"
    assert read_figures(text)["f_ghz"] == 2.5012
    assert figure(text, "f_ghz") == 2.5012


def test_missing_figure_raises():
    with pytest.raises(MeasureError, match="f_mhz is missing"):
        figure(LOG, "f_mhz")


def test_failed_measure_raises():
    text = LOG + "t90                 =  failed\n"
    assert "t90" not in read_figures(text)
    with pytest.raises(MeasureError, match="t90 failed"):
        figure(text, "t90")


def test_measure_error_line_after_a_value_raises():
    text = (
        "t90 = 1.2e-08\n"
        "Error: measure  t90  trig(TRIG) : out of interval\n"
        " .meas tran t90 trig v(env) val=0.1 rise=1 targ v(env) val=0.9 rise=1 failed!\n"
    )
    with pytest.raises(MeasureError, match="t90 failed"):
        figure(text, "t90")


@pytest.mark.parametrize("value", ["2.5x01", "2,5012", "", "nan", "inf"])
def test_garbled_empty_or_nonfinite_value_raises(value):
    with pytest.raises(MeasureError, match="f_ghz"):
        figure(f"f_ghz = {value}\n", "f_ghz")


# Combining figures

def test_error_pct_same_for_deviation_of_either_sign():
    assert error_pct(2.5375, 2.5) == pytest.approx(1.5, rel=1e-9)
    assert error_pct(2.4625, 2.5) == pytest.approx(1.5, rel=1e-9)


@pytest.mark.parametrize("freq, target", [(0.0, 2.5), (-2.5, 2.5), (2.5, 0.0), (math.nan, 2.5), (2.5, math.inf)])
def test_error_pct_raises_on_bad_input(freq, target):
    with pytest.raises(MeasureError):
        error_pct(freq, target)


def test_pushing_same_for_frequency_rising_or_falling_with_supply():
    # 2.4 MHz over 60 mV = 40 MHz/V
    assert pushing_mhz_per_v(2.5000, 1.20, 2.5024, 1.26) == pytest.approx(40.0, rel=1e-9)
    assert pushing_mhz_per_v(2.5024, 1.20, 2.5000, 1.26) == pytest.approx(40.0, rel=1e-9)


def test_pushing_raises_on_equal_supplies_and_bad_input():
    with pytest.raises(MeasureError, match="two supplies"):
        pushing_mhz_per_v(2.5000, 1.20, 2.5024, 1.20)
    with pytest.raises(MeasureError):
        pushing_mhz_per_v(math.nan, 1.20, 2.5024, 1.26)
    with pytest.raises(MeasureError):
        pushing_mhz_per_v(2.5000, 0.0, 2.5024, 1.26)


# The worst point covers only 2.412 to 2.588 GHz; its tuning runs downward with Vcont
WORST = ("ss_1p14_100c", 2.588, 2.412)
OTHERS = [("tt_1p20_27c", 2.400, 2.600), ("ff_1p26_m10c", 2.390, 2.620)]


def test_tuning_figures_worst_point_first():
    assert tuning_figures([WORST] + OTHERS) == (2.412, 2.588)


def test_tuning_figures_worst_point_last():
    assert tuning_figures(OTHERS + [WORST]) == (2.412, 2.588)


# Trimmed at 2.5 GHz, the worst point reaches 3.52% up and 3.52% down
def test_tuning_reach_worst_point_first():
    up, down = tuning_reach(2.5, [WORST] + OTHERS)
    assert up == pytest.approx(3.52)
    assert down == pytest.approx(3.52)


def test_tuning_reach_worst_point_last():
    up, down = tuning_reach(2.5, OTHERS + [WORST])
    assert up == pytest.approx(3.52)
    assert down == pytest.approx(3.52)


# Each side has its own worst point, one above and one below the trim
def test_tuning_reach_takes_each_side_from_its_own_worst_point():
    points = [("hot", 2.60, 2.45), ("cold", 2.55, 2.40)]
    up, down = tuning_reach(2.5, points)
    assert up == pytest.approx(2.0)
    assert down == pytest.approx(2.0)
    up, down = tuning_reach(2.5, points[::-1])
    assert (up, down) == (pytest.approx(2.0), pytest.approx(2.0))


# A point that never reaches the trimmed frequency gives a negative reach
def test_tuning_reach_is_negative_when_a_point_misses_the_trim():
    up, down = tuning_reach(2.5, [("high", 2.53, 2.62)] + OTHERS)
    assert down == pytest.approx(-1.2)
    assert up == pytest.approx(4.0)
    up, down = tuning_reach(2.5, OTHERS + [("low", 2.38, 2.47)])
    assert up == pytest.approx(-1.2)
    assert down == pytest.approx(4.0)


@pytest.mark.parametrize("trimmed", [0.0, -2.5, math.nan, "2.5"], ids=["zero", "negative", "nan", "string"])
def test_tuning_reach_raises_on_bad_trimmed_frequency(trimmed):
    with pytest.raises(MeasureError):
        tuning_reach(trimmed, OTHERS)


@pytest.mark.parametrize(
    "points",
    [[], OTHERS + [("bad", math.nan, 2.6)], OTHERS + [("bad", 2.4, -2.6)], [("bad", "2.4", 2.6)]],
    ids=["empty", "nan", "negative", "string"],
)
def test_tuning_figures_raise_on_empty_list_or_bad_value(points):
    with pytest.raises(MeasureError):
        tuning_figures(points)
