"""Start-up envelope tests"""

import math
import shutil
from pathlib import Path

import pytest

from vcobench import envelope
from vcobench.envelope import cycle_peaks, read_waveform, startup_figures
from vcobench.measure import MeasureError

CASES = Path(__file__).parent / "cases"
PERIOD = 0.4e-9
STEP = 2e-12


def waveform(amplitude, stop=60e-9):
    times = [index * STEP for index in range(int(stop / STEP) + 1)]
    values = [amplitude(time) * math.sin(2 * math.pi * time / PERIOD) for time in times]
    return times, values


def growing(edge, tau, final=0.5):
    return lambda time: final * (1 - math.exp(-(time - edge) / tau)) if time > edge else 0.0


def write(path, times, values):
    path.write_text("".join(f"{time:.6e} {value:.6e}\n" for time, value in zip(times, values)))


# Known answers
def test_t90_matches_the_exponential_envelope():
    edge, tau = 2e-9, 3e-9
    times, values = waveform(growing(edge, tau))
    t90, ripple = startup_figures(times, values, edge)
    expected = tau * math.log(10) * 1e9
    print(f"t90 {t90:.3f} ns, expected {expected:.3f} ns")
    assert expected <= t90 <= expected + PERIOD * 1e9
    assert ripple < 0.1


def test_t90_counts_from_the_edge():
    tau = 3e-9
    early = startup_figures(*waveform(growing(2e-9, tau)), 2e-9)[0]
    late = startup_figures(*waveform(growing(6e-9, tau)), 6e-9)[0]
    assert abs(early - late) < PERIOD * 1e9


def test_t90_doubles_with_the_time_constant():
    short = startup_figures(*waveform(growing(2e-9, 2e-9)), 2e-9)[0]
    long = startup_figures(*waveform(growing(2e-9, 4e-9)), 2e-9)[0]
    assert 1.8 < long / short < 2.2


def test_ripple_of_a_modulated_envelope():
    # 2% peak-to-peak modulation at 50 MHz
    times, values = waveform(lambda time: 0.5 * (1 + 0.01 * math.sin(2 * math.pi * 50e6 * time)))
    ripple = startup_figures(times, values, 0.0)[1]
    assert ripple == pytest.approx(2.0, abs=0.1)


@pytest.mark.parametrize("bump_time", [42e-9, 58e-9])
def test_ripple_takes_the_largest_peak_wherever_it_falls(bump_time):
    def amplitude(time):
        return 0.55 if abs(time - bump_time) < PERIOD / 2 else 0.5

    ripple = startup_figures(*waveform(amplitude), 0.0)[1]
    assert ripple == pytest.approx(10.0, rel=0.05)


def test_cycle_peaks_of_a_sine():
    times, values = waveform(lambda time: 0.3, stop=4e-9)
    peaks = cycle_peaks(times, values)
    # complete cycles between rising crossings only
    assert len(peaks) == 8
    assert all(value == pytest.approx(0.3, rel=1e-3) for _, value in peaks)


# Bad inputs
def test_no_oscillation_fails():
    times, values = waveform(lambda time: 0.0)
    with pytest.raises(MeasureError):
        startup_figures(times, values, 0.0)


def test_envelope_still_growing_reads_as_large_ripple():
    times, values = waveform(lambda time: 1e-3 * math.exp(time / 10e-9))
    ripple = startup_figures(times, values, 0.0)[1]
    assert ripple > 150


def test_edge_after_every_cycle_fails():
    times, values = waveform(lambda time: 0.5)
    with pytest.raises(MeasureError):
        startup_figures(times, values, 70e-9)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_waveform(str(tmp_path / "tankd.txt"))


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        read_waveform(str(CASES / "tankd_garbled.txt"))


# Testbench entry point
def test_main_prints_both_figures(tmp_path, monkeypatch, capsys):
    edge = 2e-9
    write(tmp_path / "tankd.txt", *waveform(growing(edge, 3e-9)))
    (tmp_path / "run.log").write_text(f"t_edge_ns = {edge * 1e9}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert envelope.main() == 0
    output = capsys.readouterr().out
    assert "t90_ns = " in output and "ripple_pct = " in output


def test_main_fails_without_an_edge(tmp_path, monkeypatch):
    write(tmp_path / "tankd.txt", *waveform(growing(2e-9, 3e-9)))
    shutil.copy(CASES / "startup_no_edge.log", tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert envelope.main() == 1
