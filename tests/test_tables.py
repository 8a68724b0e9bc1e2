"""Model table tests"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from vcobench import tables
from vcobench.measure import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
FREQ = 2.5e9


def samples(function, periods=40, points=400, jitter=True):
    """A waveform on a non-uniform time grid, as a transient run writes it."""
    count = periods * points
    steps = np.ones(count)
    if jitter:
        steps += 0.5 * np.sin(np.arange(count) * 0.37)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    times *= periods / FREQ / times[-1]
    return times, function(times)


# Fundamental and harmonics

def test_phasor_reads_sine_and_cosine_parts():
    omega = 2 * math.pi * FREQ
    times, values = samples(lambda t: 2.0 * np.sin(omega * t) + 0.5 * np.cos(omega * t)
                            + 0.3 * np.sin(3 * omega * t) + 0.1)
    assert tables.phasor(times, values, FREQ, 5 / FREQ, 20) == pytest.approx(2.0 + 0.5j, abs=1e-4)
    assert tables.phasor(times, values, FREQ, 5 / FREQ, 20, 3) == pytest.approx(0.3 + 0j, abs=1e-4)
    assert tables.mean(times, values, FREQ, 5 / FREQ, 20) == pytest.approx(0.1, abs=1e-5)


def test_phasor_window_outside_the_run_fails():
    times, values = samples(np.sin, periods=10)
    with pytest.raises(MeasureError, match="outside the run"):
        tables.phasor(times, values, FREQ, 5 / FREQ, 20)


def test_capacitor_and_resistor_give_their_admittance_per_side():
    # 200 fF and 1 kohm on each side, driven with 0.6 V differential peak
    omega = 2 * math.pi * FREQ
    capacitance, conductance, amplitude = 200e-15, 1e-3, 0.6

    def into_p(t):
        voltage = amplitude / 2 * np.sin(omega * t)
        return conductance * voltage + capacitance * amplitude / 2 * omega * np.cos(omega * t)

    times, current = samples(into_p)
    columns = {"time": times, "into_p": current, "into_n": -current}
    drive = tables.drive(columns, amplitude, FREQ, 10 / FREQ, 20)
    assert drive.capacitance(FREQ) == pytest.approx(capacitance, rel=1e-4)
    assert drive.conductance == pytest.approx(conductance, rel=1e-4)
    assert drive.dc_current == pytest.approx(0, abs=1e-12)


def test_negative_conductance_keeps_its_sign():
    omega = 2 * math.pi * FREQ
    times, current = samples(lambda t: -4e-3 * 0.3 * np.sin(omega * t))
    drive = tables.drive({"time": times, "into_p": current, "into_n": -current}, 0.6, FREQ,
                         10 / FREQ, 20)
    assert drive.conductance == pytest.approx(-4e-3, rel=1e-4)


def test_drive_without_its_currents_fails():
    times, current = samples(np.sin)
    with pytest.raises(MeasureError, match="into_n"):
        tables.drive({"time": times, "into_p": current}, 0.6, FREQ, 10 / FREQ, 20)


# Operating point

def test_balance_amplitude_is_found_in_either_order():
    points = [(0.35, -2.0e-3), (0.5, -0.6e-3), (0.65, 0.3e-3), (0.8, 1.0e-3)]
    expected = 0.5 + 0.15 * 0.6 / 0.9
    assert tables.balance_amplitude(points) == pytest.approx(expected)
    assert tables.balance_amplitude(points[::-1]) == pytest.approx(expected)


@pytest.mark.parametrize("points", [
    [(0.35, -2e-3), (0.5, -1e-3)],
    [(0.35, 1e-3), (0.5, 2e-3)],
    [(0.35, -2e-3)],
    [(0.35, -2e-3), (0.5, math.nan)],
])
def test_balance_amplitude_without_a_crossing_fails(points):
    with pytest.raises(MeasureError):
        tables.balance_amplitude(points)


def test_groszkowski_shift_known_answer():
    # |I3| / (w C V1) = 0.02: df/f = -0.5 * 9/8 * 4e-4
    omega = 2 * math.pi * FREQ
    current = 0.02 * omega * 2e-12 * 0.3
    shift = tables.groszkowski({3: complex(0, current)}, FREQ, 2e-12, 0.6)
    assert shift == pytest.approx(-2.25e-4, rel=1e-9)


def test_resonance_of_the_coil_with_its_tank():
    assert tables.resonance(2e-9, 2.02642e-12) == pytest.approx(2.5e9, rel=1e-5)
    assert tables.resonance(2e-9, 2.02642e-12, -1e-3) == pytest.approx(2.4975e9, rel=1e-5)


def test_frequency_error_is_a_magnitude_of_either_sign():
    assert tables.freq_error_pct(2.525, 2.5) == pytest.approx(1.0)
    assert tables.freq_error_pct(2.475, 2.5) == pytest.approx(1.0)
    assert tables.freq_error_pct(2.5, 2.525) == pytest.approx(0.990099, rel=1e-5)


@pytest.mark.parametrize("model, transistor", [(0.0, 2.5), (2.5, -1.0), (math.nan, 2.5), ("2.5", 2.5)])
def test_frequency_error_of_a_bad_reading_fails(model, transistor):
    with pytest.raises(MeasureError):
        tables.freq_error_pct(model, transistor)


# Netlists

def test_coil_is_read_from_the_fixture():
    inductance, capacitance, conductance = tables.coil((ROOT / "benches" / "vco_fixture.spice").read_text())
    assert (inductance, capacitance) == (pytest.approx(2e-9), pytest.approx(100e-15))
    assert conductance == pytest.approx(1 / 314)


@pytest.mark.parametrize("text", ["LCP vdd tankp 2n\nCCP vdd tankp 100f\n",
                                  "LCP vdd tankp 2n\nRCP vdd tankp 3x4\nCCP vdd tankp 100f\n"])
def test_coil_missing_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        tables.coil(text)


def test_core_copies_keep_and_sense_the_named_instances():
    core = (ROOT / "spice" / "vco_core.spice").read_text()
    kept = tables.keep_instances(core, ["XVAR", "XBIAS"])
    assert "XVAR " in kept and "XBIAS " in kept
    assert "XPAIR" not in kept and "XCWP" not in kept and ".ends vco_core" in kept
    sensed = tables.sense_instances(core, ["XPAIR", "XBUF", "XCWP", "XCWN"])
    assert "XPAIR tankpcore tankncore tail vdd vss vco_pair" in sensed
    assert "XVAR tankp tankn" in sensed
    assert sensed.index("VSENSEP tankp tankpcore 0") < sensed.index(".ends")
    with pytest.raises(MeasureError, match="XMISSING"):
        tables.keep_instances(core, ["XMISSING"])
    with pytest.raises(MeasureError, match="XMISSING"):
        tables.sense_instances(core, ["XMISSING"])


# Table file

def test_table_file_reads_back():
    table = tables.read_tables(str(CASES / "model_tables_tt.txt"))
    assert table.c_core[6] == pytest.approx(206.82e-15, rel=1e-4)
    assert table.c_var[6] == pytest.approx(625.463e-15, rel=1e-5)
    assert table.c_bank[8] == pytest.approx(1114.06e-15, rel=1e-5)
    assert len(table.g_var) == tables.VCONT_POINTS and len(table.g_bank) == tables.CODES


def test_table_file_round_trip(tmp_path):
    table = tables.read_tables(str(CASES / "model_tables_tt.txt"))
    path = tmp_path / "copy.txt"
    tables.write_tables(str(path), table)
    assert tables.read_tables(str(path)) == table


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"(?m)^bank 7 ", "# bank 7 ", text), "bank 7"),
    (lambda text: re.sub(r"(?m)^dc_core \S+", "dc_core -7.5x3e-15", text), "dc_core"),
    (lambda text: re.sub(r"(?m)^vcont 0.300", "vcont 0.350", text), "off the grid"),
    (lambda text: text + "bank 3 1e-13 1e-5\n", "repeated"),
    (lambda text: re.sub(r"(?m)^bank 2 ", "bank 2 -", text), "positive"),
    (lambda text: re.sub(r"(?m)^eta .*$", "eta", text), "eta"),
    (lambda text: re.sub(r"(?m)^(vcont 0.500 \S+ \S+ \S+) \S+$", r"\1", text), "vcont 0.500"),
    (lambda text: re.sub(r"(?m)^vcont 0.400 ", "vcont 0.400 -", text), "positive"),
    (lambda text: "", "lacks"),
])
def test_missing_or_garbled_table_fails(tmp_path, edit, message):
    path = tmp_path / "bad.txt"
    path.write_text(edit((CASES / "model_tables_tt.txt").read_text()))
    with pytest.raises(MeasureError, match=message):
        tables.read_tables(str(path))


def test_missing_table_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        tables.read_tables(str(tmp_path / "none.txt"))


def test_model_card_sets_every_table_entry():
    table = tables.read_tables(str(CASES / "model_tables_tt.txt"))
    card = tables.model_card(table, (2e-9, 100e-15, 1 / 314))
    assert card.startswith(".model vco lcvco\n")
    for name in ["c_var12", "g_var0", "dc_var3", "c_core0", "c_bank15", "g_bank0", "dc_core",
                 "harmonic", "l_coil", "a_ref"]:
        assert f"+ {name}=" in card
    assert card.count("\n+ ") == 10 + 4 * tables.VCONT_POINTS + 2 * tables.CODES + 4


# Waveform file

def test_waveform_file_with_a_garbled_line_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time into_p\n 0 1e-3\n 1e-12 2e-3x\n 2e-12 3e-3\n")
    with pytest.raises(MeasureError, match="line 3"):
        tables.read_columns(str(path))


def test_waveform_file_reads_named_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time into_p into_n\n 0 1e-3 -1e-3\n 1e-12 2e-3 -2e-3\n 2e-12 3e-3 -3e-3\n")
    columns = tables.read_columns(str(path))
    assert list(columns) == ["time", "into_p", "into_n"]
    assert columns["into_n"][2] == pytest.approx(-3e-3)
