"""Trim search and command line tests"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from lcvco.cli import main
from lcvco.trim import TrimError, trim

CASES = Path(__file__).parent / "cases"
BAND = CASES / "band.txt"


def load_table(path):
    table = {}
    for line in path.read_text().splitlines():
        text = line.split("#")[0].strip()
        if text:
            code, freq = text.split()
            table[int(code)] = float(freq)
    return table


class Meter:
    """A read callable over a {code: reading} table that records the codes read."""

    def __init__(self, table):
        self.table = table
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return self.table[code]


# Linear band 2.72 - 0.02 * code: 2.52 GHz at code 10, 2.50 GHz at code 11
LINEAR = {code: round(2.72 - 0.02 * code, 4) for code in range(16)}


# Known answers on tests/cases/band.txt, worked out by hand

def test_band_2p5_ghz_reads_8_12_10_9_and_picks_closer_code_9():
    # 8: 2.5140 > 2.5 keep; 12: 2.4150 drop; 10: 2.4650 drop; 9: 2.4905 drop -> c = 8.
    # Neighbours 8 (+0.0140) and 9 (-0.0095): 9 is closer, error 0.0095 / 2.5 = 0.38 %.
    meter = Meter(load_table(BAND))
    result = trim(meter, 2.5)
    assert meter.codes == [8, 12, 10, 9]
    assert result.readings == [(8, 2.514), (12, 2.415), (10, 2.465), (9, 2.4905)]
    assert (result.code, result.freq_ghz, result.status) == (9, 2.4905, "ok")
    assert result.error_pct == pytest.approx(0.38, rel=1e-9)


def test_band_2p71_ghz_reads_code_0_fifth_and_picks_it():
    # No trial above 2.71 -> c = 0, read now; 0 (+0.0100) beats 1 (-0.0175).
    meter = Meter(load_table(BAND))
    result = trim(meter, 2.71)
    assert meter.codes == [8, 4, 2, 1, 0]
    assert (result.code, result.freq_ghz, result.status) == (0, 2.72, "ok")
    assert result.error_pct == pytest.approx(0.01 / 2.71 * 100, rel=1e-9)


def test_band_2p34_ghz_picks_last_code_15_in_band():
    # 8, 12, 14 keep; 15: 2.3340 drop -> c = 14; 15 (-0.0060) beats 14 (+0.0220).
    meter = Meter(load_table(BAND))
    result = trim(meter, 2.34)
    assert meter.codes == [8, 12, 14, 15]
    assert (result.code, result.status) == (15, "ok")
    assert result.error_pct == pytest.approx(0.006 / 2.34 * 100, rel=1e-9)


@pytest.mark.parametrize("target", [2.30, 2.34, 2.40, 2.5, 2.55, 2.6, 2.69, 2.71, 2.8])
def test_at_most_five_readings_and_no_code_read_twice(target):
    meter = Meter(load_table(BAND))
    result = trim(meter, target)
    assert len(meter.codes) <= 5
    assert len(set(meter.codes)) == len(meter.codes)
    assert [code for code, _ in result.readings] == meter.codes


# Neighbour choice on the linear band, codes 10 (2.52 GHz) and 11 (2.50 GHz)

def test_exact_tie_between_neighbours_picks_lower_code():
    # 2.51 is 0.01 from both (as binary floats 2.52 - 2.51 > 2.51 - 2.50)
    result = trim(Meter(LINEAR), 2.51)
    assert (result.code, result.freq_ghz) == (10, 2.52)


def test_target_nearer_lower_code_picks_it():
    result = trim(Meter(LINEAR), 2.512)  # 10 is 0.008 away, 11 is 0.012
    assert (result.code, result.freq_ghz) == (10, 2.52)


def test_target_nearer_higher_code_picks_it():
    result = trim(Meter(LINEAR), 2.508)  # 10 is 0.012 away, 11 is 0.008
    assert (result.code, result.freq_ghz) == (11, 2.50)


def test_reading_exactly_on_target_at_code_15_is_in_band():
    # Only a reading above the target keeps a bit: code 15 at 2.42 GHz is on target
    result = trim(Meter(LINEAR), 2.42)
    assert (result.code, result.status, result.error_pct) == (15, "ok", 0.0)


# Target outside the band

def test_target_above_band_top_gives_code_0_below_band():
    meter = Meter(load_table(BAND))
    result = trim(meter, 2.8)  # code 0 reads 2.72 < 2.8: every code reads below
    assert meter.codes[-1] == 0
    assert (result.code, result.freq_ghz, result.status) == (0, 2.72, "below_band")
    assert result.error_pct is None


def test_target_below_band_bottom_gives_code_15_above_band():
    meter = Meter(load_table(BAND))
    result = trim(meter, 2.3)  # code 15 reads 2.334 > 2.3: every code reads above
    assert meter.codes[-1] == 15
    assert (result.code, result.freq_ghz, result.status) == (15, 2.334, "above_band")
    assert result.error_pct is None


# Bad readings

@pytest.mark.parametrize(
    "bad",
    [None, "abc", math.nan, math.inf, -2.5, 0, 0.5, 7.0],
    ids=["none", "abc", "nan", "inf", "negative", "zero", "0p5_ghz", "7_ghz"],
)
def test_bad_first_reading_raises_trim_error_naming_code_and_value(bad):
    table = {**load_table(BAND), 8: bad}
    with pytest.raises(TrimError, match=r"code 8: bad reading ") as caught:
        trim(Meter(table), 2.5)
    assert repr(bad) in str(caught.value)


def test_bad_later_reading_stops_search_at_that_code():
    meter = Meter({**load_table(BAND), 12: "abc"})
    with pytest.raises(TrimError, match=r"code 12: bad reading 'abc'"):
        trim(meter, 2.5)
    assert meter.codes == [8, 12]


def test_numeric_string_readings_give_same_answer():
    table = {code: f"{freq:.4f}" for code, freq in load_table(BAND).items()}
    result = trim(Meter(table), 2.5)
    assert (result.code, result.freq_ghz) == (9, 2.4905)


# Command line

def test_cli_readings_file_gives_known_answer(capsys):
    assert main(["--readings", str(BAND)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == [
        "code 8 reads 2.514000 GHz",
        "code 12 reads 2.415000 GHz",
        "code 10 reads 2.465000 GHz",
        "code 9 reads 2.490500 GHz",
        "code = 9",
        "freq_ghz = 2.490500",
        "error_pct = 0.3800",
        "status = ok",
    ]


def test_cli_file_missing_needed_code_9_exits_2(capsys):
    assert main(["--readings", str(CASES / "band_missing.txt")]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "no code 9" in err


def test_cli_file_missing_unneeded_code_9_still_trims_2p6_ghz(capsys):
    # 8 drop, 4 keep (2.612), 6 drop, 5 drop -> c = 4; 4 (+0.012) beats 5 (-0.014)
    assert main(["--readings", str(CASES / "band_missing.txt"), "--target", "2.6"]) == 0
    assert "code = 4" in capsys.readouterr().out.splitlines()


def test_cli_file_with_garbled_line_exits_2(capsys):
    assert main(["--readings", str(CASES / "band_garbled.txt")]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "band_garbled.txt:13" in err


def test_cli_command_reads_last_line_of_output(capsys):
    script = "import sys; t = {%s}; print('measuring'); print(t[int(sys.argv[1])])" % ", ".join(
        f"{code}: {freq}" for code, freq in load_table(BAND).items()
    )
    command = f'"{sys.executable}" -c "{script}" {{code}}'
    assert main(["--command", command]) == 0
    assert "code = 9" in capsys.readouterr().out.splitlines()


def test_cli_failing_command_exits_2(capsys):
    command = f'"{sys.executable}" -c "import sys; sys.exit(3)" {{code}}'
    assert main(["--command", command]) == 2
    assert "code 8 failed with exit status 3" in capsys.readouterr().err


def test_python_m_lcvco_runs_the_cli():
    done = subprocess.run(
        [sys.executable, "-m", "lcvco", "--readings", str(BAND), "--target", "2.71"],
        capture_output=True, text=True,
    )
    assert done.returncode == 0
    assert done.stdout.splitlines()[-4:] == [
        "code = 0", "freq_ghz = 2.720000", "error_pct = 0.3690", "status = ok",
    ]


# Tester's package

def test_tester_package_needs_no_simulator():
    package = Path(__file__).parent.parent / "python" / "lcvco"
    for source in sorted(package.glob("*.py")):
        text = source.read_text()
        assert "ngspice" not in text, source.name
        assert "vcobench" not in text, source.name
