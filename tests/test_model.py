"""Verilog-A model tests"""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from vcobench import tables
from vcobench.measure import figure
from vcobench.simulate import STEADY, code_bits

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
COIL = (2e-9, 100e-15, 1 / 314)

DECK = """model check
.param vsup=1.2 vc={vcont} b3={b3} b2={b2} b1={b1} b0={b0}
.include {root}/benches/vco_sources.spice
Ven enin 0 {enable}
NVCO vdd 0 iref en vcont trim3 trim2 trim1 trim0 outp outn vco
{card}
.control
pre_osdi {osdi}
set num_threads=1
{steady}meas tran top max v(outp) from=20n to=30n
meas tran bottom min v(outp) from=20n to=30n
let swing = top - bottom
echo "swing_v = $&swing"
echo "top_v = $&top"
.endc
.end
"""


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    """The model compiled by OpenVAF into a folder of the test's own."""
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not installed")
    path = tmp_path_factory.mktemp("model") / "lcvco.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "lcvco.va"), "-o", str(path)], check=True,
                   capture_output=True)
    return path


def run_model(osdi, tmp_path, code=8, vcont=0.6, enable=1.2):
    table = tables.read_tables(str(CASES / "model_tables_tt.txt"))
    deck = DECK.format(root=ROOT, osdi=osdi, card=tables.model_card(table, COIL), vcont=vcont,
                       enable=enable, steady=STEADY, **code_bits(code))
    path = tmp_path / f"model_{code}_{vcont}_{enable}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    return table, result.stdout


def expected_ghz(table, code, vcont_index):
    """The model's frequency on a table point, worked out from its tables."""
    loss = COIL[2] + table.g_var[vcont_index] + table.g_bank[code]
    amplitude = 4 / math.pi * table.eta * table.i_tail / loss
    capacitance = COIL[1] + table.c_core[vcont_index] + table.c_var[vcont_index] + table.c_bank[code] \
        + (amplitude - table.amplitude) * (table.dc_core + table.dc_var[vcont_index])
    return tables.resonance(COIL[0], capacitance, table.harmonic) / 1e9


def test_frequency_on_a_table_point(osdi, tmp_path):
    table, log = run_model(osdi, tmp_path, code=8, vcont=0.6)
    assert figure(log, "f_ghz") == pytest.approx(expected_ghz(table, 8, 6), rel=2e-4)


def test_band_codes_read_from_the_trim_pins(osdi, tmp_path):
    table, low = run_model(osdi, tmp_path, code=15, vcont=0.3)
    _, high = run_model(osdi, tmp_path, code=0, vcont=0.3)
    assert figure(low, "f_ghz") == pytest.approx(expected_ghz(table, 15, 3), rel=2e-4)
    assert figure(high, "f_ghz") == pytest.approx(expected_ghz(table, 0, 3), rel=2e-4)


def test_frequency_between_table_points_lies_between_them(osdi, tmp_path):
    table, log = run_model(osdi, tmp_path, code=8, vcont=0.65)
    frequency = figure(log, "f_ghz")
    assert expected_ghz(table, 8, 7) < frequency < expected_ghz(table, 8, 6)


def test_output_swing_and_standby(osdi, tmp_path):
    table, running = run_model(osdi, tmp_path)
    assert figure(running, "swing_v") == pytest.approx(table.out_swing, rel=1e-3)
    _, standby = run_model(osdi, tmp_path, enable=0.0)
    assert figure(standby, "swing_v") < 1e-3
    assert figure(standby, "top_v") == pytest.approx(1.2, abs=1e-3)
