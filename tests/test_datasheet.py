"""Datasheet reader and measurement tests"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
RUN = CASES / "datasheet_run"


# Curve slope and model errors

def test_slope_of_a_falling_line_is_negative_everywhere():
    vconts = [round(0.2 + 0.05 * i, 2) for i in range(17)]
    freqs = [2.5 - 0.35 * (v - 0.6) for v in vconts]
    assert datasheet.curve_slope(vconts, freqs) == pytest.approx([-0.35] * 17)


def test_slope_of_a_parabola_uses_central_differences_inside():
    assert datasheet.curve_slope([0, 1, 2, 3], [0, 1, 4, 9]) == pytest.approx([1, 2, 4, 5])


@pytest.mark.parametrize("xs, ys", [
    ([0, 1], [0, 1]),
    ([0, 2, 1], [0, 1, 2]),
    ([0, 1, 2], [0, float("nan"), 2]),
    ([0, 1, 2], [0, None, 2]),
])
def test_slope_rejects_short_unordered_or_broken_curves(xs, ys):
    with pytest.raises(DatasheetError):
        datasheet.curve_slope(xs, ys)


def test_model_kvco_reads_the_code_8_curve_in_mhz_per_v():
    vconts = list(datasheet.SWEEP_VCONTS)
    curve = [2.5 - 0.35 * (v - 0.6) for v in vconts]
    sweep = {"vcont": vconts, "corners": {"tt": {"freq_ghz": {"8": curve, "0": [3.0] * 17}}}}
    _, slopes = datasheet.model_kvco(sweep, "tt")
    assert slopes == pytest.approx([-350.0] * 17)
    curve[3] = None
    with pytest.raises(DatasheetError, match="lacks points"):
        datasheet.model_kvco(sweep, "tt")


def test_signed_error_is_model_less_transistor():
    assert datasheet.signed_error_pct(2.5, 2.0) == pytest.approx(25.0)
    assert datasheet.signed_error_pct(2.0, 2.5) == pytest.approx(-20.0)
    for model, transistor in ((None, 2.5), (2.5, 0.0), (float("nan"), 2.5)):
        with pytest.raises(DatasheetError):
            datasheet.signed_error_pct(model, transistor)


def test_worst_error_takes_the_largest_magnitude_in_either_order():
    assert datasheet.worst_error({"a": 0.1, "b": -0.3}) == ("b", -0.3)
    assert datasheet.worst_error({"b": -0.3, "a": 0.1}) == ("b", -0.3)
    assert datasheet.worst_error({"a": 0.3, "b": -0.1}) == ("a", 0.3)
    assert datasheet.worst_error({"b": -0.1, "a": 0.3}) == ("a", 0.3)
    with pytest.raises(DatasheetError):
        datasheet.worst_error({})
    with pytest.raises(DatasheetError):
        datasheet.worst_error({"a": 0.1, "b": float("nan")})


# Modulation transfer

def test_transfer_file_gives_each_gate_as_a_complex_number():
    freqs, gates = datasheet.read_transfer(CASES / "datasheet_transfer.txt")
    assert freqs == [1e3, 1e5, 1e7]
    assert gates["gatepl"][1] == pytest.approx(0.1j)
    assert gates["gatenh"][2] == pytest.approx(0.1)
    assert gates["gateph"][0] == 0


@pytest.mark.parametrize("name, message", [
    ("datasheet_transfer_garbled.txt", "line 3"),
    ("datasheet_transfer_no_gate.txt", "no column real\\(hnh\\)"),
    ("datasheet_transfer_absent.txt", "No such file"),
])
def test_garbled_or_missing_transfer_fails(name, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_transfer(CASES / name)


def test_modulation_kvco_falls_by_each_gate_transfer():
    freqs, gates = datasheet.read_transfer(CASES / "datasheet_transfer.txt")
    sensitivities = datasheet.gate_sensitivities(100.0, 50.0)
    curve, scale = datasheet.modulation_kvco(sensitivities, gates, 360.0)

    # four gates give 300 MHz/V at DC, scaled to 360
    assert scale == pytest.approx(1.2)
    assert curve[0] == pytest.approx(-360.0)
    # low gates at 0.1j: -(2 * 100 * (1 - 0.1j) + 2 * 50)
    assert curve[1] == pytest.approx(complex(-360.0, 24.0))
    # low gates at 0.2 and high gates at 0.1: -(2 * 100 * 0.8 + 2 * 50 * 0.9)
    assert curve[2] == pytest.approx(-300.0)
    assert datasheet.log_interpolate(freqs, [0, 2, 4], 1e4) == pytest.approx(1.0)


def test_modulation_rejects_bad_sensitivities_or_kvco():
    _, gates = datasheet.read_transfer(CASES / "datasheet_transfer.txt")
    with pytest.raises(DatasheetError):
        datasheet.gate_sensitivities(-100.0, 50.0)
    with pytest.raises(DatasheetError):
        datasheet.gate_sensitivities(100.0, None)
    with pytest.raises(DatasheetError):
        datasheet.modulation_kvco(datasheet.gate_sensitivities(100.0, 50.0), gates, None)
    short = dict(gates, gatenh=gates["gatenh"][:2])
    with pytest.raises(DatasheetError):
        datasheet.modulation_kvco(datasheet.gate_sensitivities(100.0, 50.0), short, 360.0)


# Logs of one run

def test_deck_log_is_read_with_its_post_log():
    text = datasheet.bench_text(RUN / "vco/spec/startup/tt", command=False, post=True)
    figures = datasheet.read_figures(text, ["t_edge_ns", "t90_ns"], "startup")
    assert figures == {"t_edge_ns": pytest.approx(2.05698), "t90_ns": pytest.approx(6.9345)}


def test_missing_post_log_fails():
    with pytest.raises(DatasheetError, match="post.log"):
        datasheet.bench_text(RUN / "vco/spec/startup/ss_hot", command=False, post=True)


def test_garbled_figure_fails():
    text = datasheet.bench_text(RUN / "vco/spec/osc/ss_hot", command=False)
    assert datasheet.read_figures(text, ["f_ghz"], "osc") == {"f_ghz": pytest.approx(2.39412)}
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_figures(text, ["swing_mvpp"], "osc")
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_figures(text, ["power_mw"], "osc")


def test_signoff_summary_must_list_every_figure():
    stdout = ("osc tt b0=0 b1=0 b2=0 b3=1 vc=0.2: f_ghz=2.5713, swing_mvpp=441.8\n"
              "row swing, met on the schematic: 441.8 mVpp (at least 250) at tt\n")
    line = datasheet.summary_line(stdout, "osc", "tt")
    datasheet.check_summary(line, ["f_ghz", "swing_mvpp"])
    with pytest.raises(DatasheetError, match="power_mw"):
        datasheet.check_summary(line, ["power_mw"])
    fault = "osc tt: ngspice: singular matrix; see build/x/run.log\n"
    with pytest.raises(DatasheetError, match="singular"):
        datasheet.check_summary(datasheet.summary_line(fault, "osc", "tt"), ["f_ghz"])
    with pytest.raises(DatasheetError, match="no line"):
        datasheet.summary_line(stdout, "osc", "ss_hot")


def test_only_folder_needs_exactly_one(tmp_path):
    with pytest.raises(DatasheetError, match="0 run folders"):
        datasheet.only_folder(tmp_path)
    (tmp_path / "tt").mkdir()
    assert datasheet.only_folder(tmp_path) == tmp_path / "tt"
    (tmp_path / "tt_sample_1").mkdir()
    with pytest.raises(DatasheetError, match="2 run folders"):
        datasheet.only_folder(tmp_path)
    with pytest.raises(DatasheetError):
        datasheet.only_folder(tmp_path / "absent")


# Whole signoff run

def config():
    return datasheet.load_config(CASES / "datasheet_config.toml", ROOT)


def test_run_folders_follow_conditions_and_samples():
    corners = config()["corner"]
    row = {"at": {"vdd": 1.2, "temp": 27}, "samples": 2}
    assert datasheet.point_folders(row, corners) == [
        ("tt", "tt_temp_27_vdd_1.2_sample_1"), ("tt", "tt_temp_27_vdd_1.2_sample_2")]
    assert datasheet.point_folders({"at": {"vdd": 1.2, "temp": 27}}, corners) == [
        ("tt", "tt_temp_27_vdd_1.2"), ("ss_hot", "ss_hot_temp_27_vdd_1.2")]
    assert datasheet.point_folders({"corners": ["ss_hot"]}, corners) == [("ss_hot", "ss_hot")]


def test_row_table_reads_every_row_and_writes_missing_ones():
    rows = {row["name"]: row for row in datasheet.row_table(config(), RUN / "vco")}
    assert list(rows) == ["swing", "swing_stretch", "power", "startup_time", "trim_accuracy",
                          "trim_mismatch"]

    def values(name, corner):
        return [point["value"] for point in rows[name]["corners"][corner]]

    # included rows, deck logs and a garbled figure
    assert values("swing", "tt") == [pytest.approx(441.83)]
    assert values("swing", "ss_hot") == [None]
    assert "not a number" in rows["swing"]["corners"]["ss_hot"][0]["error"]
    assert rows["swing"]["status"] == "met" and rows["swing"]["where"] == "tt"
    assert rows["swing_stretch"]["status"] == "stretch, not judged"

    # a row absent from the report and outside its corners
    assert values("power", "tt") == [pytest.approx(2.94306)]
    assert "ss_hot" not in rows["power"]["corners"]
    assert rows["power"]["status"] == "missing" and rows["power"]["worst"] is None

    # post log missing at one corner, pending status
    assert values("startup_time", "tt") == [pytest.approx(6.9345)]
    assert values("startup_time", "ss_hot") == [None]
    assert rows["startup_time"]["status"] == "failed, pending"

    # command logs with conditions and samples
    assert values("trim_accuracy", "ss_hot") == [pytest.approx(0.3824)]
    assert values("trim_mismatch", "tt") == [pytest.approx(0.3468), pytest.approx(0.4288)]
    assert rows["trim_mismatch"]["worst"] == pytest.approx(0.4288)
    assert rows["trim_mismatch"]["where"] == "tt temp=27 vdd=1.2 sample 2"


def test_report_row_that_is_absent_fails():
    report = datasheet.read_report(RUN / "vco/report.json")
    assert datasheet.report_row(report, "trim_accuracy")["worst"] == pytest.approx(0.4024)
    with pytest.raises(DatasheetError, match="power"):
        datasheet.report_row(report, "power")


def test_garbled_or_missing_report_fails(tmp_path):
    (tmp_path / "report.json").write_text('{"figures": {"spec.swing": 4')
    with pytest.raises(DatasheetError, match="not JSON"):
        datasheet.read_report(tmp_path / "report.json")
    with pytest.raises(DatasheetError, match="No such file"):
        datasheet.row_table(config(), tmp_path / "absent")


def test_block_areas_with_one_missing():
    areas = datasheet.block_areas([CASES / "datasheet_block.toml"], RUN)
    assert [area["cell"] for area in areas] == ["vco_blk", "vco_other"]
    assert areas[0]["area_um2"] == pytest.approx(482.6244)
    assert areas[1]["area_um2"] is None and "vco_other.area_um2" in areas[1]["error"]


def test_missing_signoff_run_stops_the_script(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "datasheet.py"), str(tmp_path / "absent"), "--steps", "rows"],
        capture_output=True, text=True, cwd=ROOT,
    )
    assert result.returncode == 1
    assert "does not exist" in result.stderr
    with pytest.raises(DatasheetError, match="does not exist"):
        datasheet.step_rows(tmp_path / "absent")


# Start-up corner against the rows run

def test_slowest_startup_names_the_worst_corner_of_the_rows_run():
    run = datasheet.Run(ident="R1", command="c", corner="all", folder="f", source="s",
                        started="t", seconds=0.0, error="")
    rows = {"rows": [{"name": "swing", "where": "ss_cold"},
                     {"name": "startup_time", "where": "ff_hot temp=27"}]}
    assert datasheet.slowest_startup({"rows": ([run], rows)}) == ("ff_hot", "R1")
    assert datasheet.slowest_startup({}) is None
    rows["rows"][1]["where"] = ""
    assert datasheet.slowest_startup({"rows": ([run], rows)}) is None
