"""Steady run tests with a stand-in ngspice"""

import os
import stat
from pathlib import Path

import pytest

from vcobench.simulate import Setting, SimulationError, steady_frequency

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Put an ngspice on PATH that prints a chosen log and exits with a chosen code."""
    folder = tmp_path / "bin"
    folder.mkdir()
    work = tmp_path / "run"
    work.mkdir()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* stand-in\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(work))
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def install(log, status=0):
        script = folder / "ngspice"
        script.write_text(f"#!/bin/sh\ncat '{CASES / log}'\nexit {status}\n")
        script.chmod(script.stat().st_mode | stat.S_IEXEC)
        return work

    return install


def test_frequency_is_read_from_the_log(fake_ngspice):
    work = fake_ngspice("steady_27c.log")
    assert steady_frequency(Setting(code=8, vdd=1.2, temp=27)) == pytest.approx(2.48416)
    deck = (work / "code8_vc0.6_vdd1.2_t27.sp").read_text()
    assert ".temp 27" in deck and ".param b3=1 b2=0 b1=0 b0=0" in deck


def test_code_bits_reach_the_deck(fake_ngspice):
    work = fake_ngspice("steady_27c.log")
    steady_frequency(Setting(code=5))
    deck = (work / "code5_vc0.6.sp").read_text()
    assert ".param b3=0 b2=1 b1=0 b0=1" in deck
    assert ".param vsup={vdd}" in deck


def test_run_at_another_temperature_fails(fake_ngspice):
    fake_ngspice("steady_100c.log")
    with pytest.raises(SimulationError, match="ran at"):
        steady_frequency(Setting(code=8, temp=27))


def test_failed_measure_fails(fake_ngspice):
    fake_ngspice("steady_no_edge.log")
    with pytest.raises(SimulationError):
        steady_frequency(Setting(code=8))


def test_ngspice_exit_status_fails(fake_ngspice):
    fake_ngspice("steady_27c.log", status=1)
    with pytest.raises(SimulationError):
        steady_frequency(Setting(code=8))


def test_code_outside_the_bank_is_refused(fake_ngspice):
    fake_ngspice("steady_27c.log")
    with pytest.raises(ValueError):
        steady_frequency(Setting(code=16))


def test_missing_signoff_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SimulationError, match="is not set"):
        steady_frequency(Setting(code=8))
