import math
from pathlib import Path

import numpy as np
import pytest

from model.deck import DESIGN_PARAMETERS
from records.measure import (RecordError, draw_parts, fitted_offset, input_bias, largest_deviation, law_deviation,
                             limit_level, mismatch_spread, part_statistics, read_parameters, read_run_commit, thermal_voltage)
from records.report import Record, write_csv_files, write_document
from records.run import guarded, parts_record

CASES = Path(__file__).parent / "cases"
VALUES = CASES / "records_values.csv"
FC_SPREAD = 10 * math.sqrt(30 * 31 / 12) / 1000  # samples 992.5 + 10 n Hz, mean 1000 Hz
Q_SPREAD = 0.1 * math.sqrt(30 / 29) / 2.0  # samples alternate 2.1 and 1.9


def rewrite(tmp_path, keep=lambda line: True, change=lambda line: line) -> Path:
    path = tmp_path / "values.csv"
    lines = [change(line) for line in VALUES.read_text().splitlines() if keep(line)]
    path.write_text("\n".join(lines) + "\n")
    return path


# MISMATCH SPREAD

def test_spread_known_answer():
    assert mismatch_spread(VALUES, "fc_untrimmed_mismatch") == pytest.approx(FC_SPREAD, rel=1e-6)
    assert mismatch_spread(VALUES, "q_trimmed_mismatch", required=False) == pytest.approx(Q_SPREAD, rel=1e-6)


def test_spread_absent_q_row(tmp_path):
    path = rewrite(tmp_path, keep=lambda line: not line.startswith("q_trimmed_mismatch"))
    assert mismatch_spread(path, "q_trimmed_mismatch", required=False) is None
    assert mismatch_spread(path, "fc_untrimmed_mismatch") == pytest.approx(FC_SPREAD, rel=1e-6)


def test_spread_missing_file(tmp_path):
    with pytest.raises(RecordError, match="no values file"):
        mismatch_spread(tmp_path / "values.csv", "fc_untrimmed_mismatch")


def test_spread_garbled_value():
    with pytest.raises(RecordError, match="sample 24 is not a number"):
        mismatch_spread(CASES / "records_values_garbled.csv", "fc_untrimmed_mismatch")


def test_spread_missing_row(tmp_path):
    path = rewrite(tmp_path, keep=lambda line: not line.startswith("fc_untrimmed_mismatch"))
    with pytest.raises(RecordError, match="0 of the 30"):
        mismatch_spread(path, "fc_untrimmed_mismatch")


@pytest.mark.parametrize(
    "keep, change, message",
    [
        (lambda line: "fc_untrimmed_mismatch,tt sample 7," not in line, lambda line: line, "29 of the 30"),
        (lambda line: True, lambda line: line.replace("tt sample 7,", "tt sample 8,"), "sample 8 twice"),
        (lambda line: True, lambda line: line.replace("tt sample 7,", "slow_cold,"), "not a tt mismatch sample"),
        (lambda line: True, lambda line: line.replace("row,where,value", "row,corner,value"), "columns"),
        (lambda line: True, lambda line: line.replace(",1025,Hz", ",-1025,Hz"), "not a positive number"),
        (lambda line: True, lambda line: line.replace(",1025,Hz", ",nan,Hz"), "not a positive number"),
    ],
)
def test_spread_broken_table(tmp_path, keep, change, message):
    path = rewrite(tmp_path, keep, change)
    assert path.read_text() != VALUES.read_text()
    with pytest.raises(RecordError, match=message):
        mismatch_spread(path, "fc_untrimmed_mismatch")


# PART DRAW

def test_draw_repeats_with_seed():
    first = draw_parts(200, 0.05, 0.03, seed=1)
    assert draw_parts(200, 0.05, 0.03, seed=1) == first
    assert draw_parts(200, 0.05, 0.03, seed=2) != first
    assert len(first) == 200


def test_draw_spread_and_centre():
    scale_g, scale_q = np.array(draw_parts(200, 0.05, 0.03, seed=1)).T
    assert np.std(scale_g, ddof=1) == pytest.approx(0.05, rel=0.15)
    assert np.std(scale_q, ddof=1) == pytest.approx(0.03, rel=0.15)
    assert np.mean(scale_g) == pytest.approx(1.0, abs=0.015)
    assert abs(np.corrcoef(scale_g, scale_q)[0, 1]) < 0.2


def test_draw_without_q_keeps_the_f0_draw():
    with_q = draw_parts(50, 0.05, 0.03, seed=1)
    without_q = draw_parts(50, 0.05, None, seed=1)
    assert [g for g, _ in without_q] == [g for g, _ in with_q]
    assert all(q == 1.0 for _, q in without_q)


@pytest.mark.parametrize("count, sigma_g, sigma_q", [(0, 0.05, None), (200, 0.0, None), (200, 0.05, -0.01), (200, 0.6, None)])
def test_draw_refuses_bad_input(count, sigma_g, sigma_q):
    with pytest.raises(RecordError):
        draw_parts(count, sigma_g, sigma_q, seed=1)


# PART SUMMARY

@pytest.mark.parametrize("errors", [[0.5, -2.0, 3.5, -1.0], [-3.5, 2.0, -0.5, 1.0]])
def test_part_statistics_either_sign(errors):
    summary = part_statistics(errors, [12, 13, 13, 14], limit_pct=3.0)
    assert summary["worst_pct"] == pytest.approx(3.5)
    assert summary["worst_part"] == int(np.argmax(np.abs(errors)))
    assert summary["mean_pct"] == pytest.approx(1.75)
    assert summary["p99_pct"] == pytest.approx(3.455)
    assert summary["misses"] == 1
    assert summary["histogram"] == {12: 1, 13: 2, 14: 1}


@pytest.mark.parametrize("errors, codes", [([], []), ([1.0, math.nan], [1, 2]), ([1.0, 2.0], [1])])
def test_part_statistics_refuses_bad_input(errors, codes):
    with pytest.raises(RecordError):
        part_statistics(errors, codes, limit_pct=3.0)


def test_parts_record_names_parts_not_positions(tmp_path):
    rows = [
        {"part": 3, "scale_g": 0.97, "scale_q": 1.0, "code": 12, "fc_hz": 1004.0, "err_pct": 0.4},
        {"part": 1, "scale_g": 1.02, "scale_q": 1.0, "code": 14, "fc_hz": 988.0, "err_pct": -1.2},
        {"part": 2, "scale_g": 1.00, "scale_q": 1.0, "error": "code 16: peak at the edge of the sweep (300 Hz)"},
    ]
    record = parts_record(tmp_path, {"sigma_g": 0.05, "sigma_q": None}, rows)
    assert [row["part"] for row in record.rows] == [1, 2, 3]
    assert record.figures["worst_part"] == 1
    assert record.figures["worst_pct"] == pytest.approx(1.2)
    assert record.figures["failed"] == 1 and record.figures["count"] == 3
    assert "1 of 3 parts did not trim, the first (part 2)" in record.error


# INPUT BIAS

def test_input_bias_known_answer():
    parameters = dict(DESIGN_PARAMETERS)
    at_reference = input_bias(parameters, parameters["v_ibias"], 27.0, 16)
    assert at_reference == pytest.approx(12 / 7.2 / 64 * 20e-9 * 44, rel=1e-9)
    doubled = parameters["v_ibias"] + parameters["n_ibias"] * thermal_voltage(27.0) * math.log(2.0)
    assert input_bias(parameters, doubled, 27.0, 16) == pytest.approx(2 * at_reference, rel=1e-9)
    assert input_bias(parameters, parameters["v_ibias"], 27.0, 0) == pytest.approx(at_reference * 28 / 44, rel=1e-9)


def test_thermal_voltage():
    assert thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)
    assert thermal_voltage(70.0) / thermal_voltage(0.0) == pytest.approx(343.15 / 273.15, rel=1e-12)


# THD LIMIT

def test_limit_level_power_law():
    levels = np.array([1.0, 2.0, 4.0, 8.0])
    assert limit_level(levels, 0.05 * levels ** 2, 1.0) == pytest.approx(math.sqrt(20.0), rel=1e-9)


def test_limit_level_not_reached():
    assert limit_level([1.0, 2.0, 3.0], [0.1, 0.4, 0.9], 1.0) is None


def test_limit_level_first_crossing():
    assert limit_level([1.0, 2.0, 3.0, 4.0], [0.5, 2.0, 0.5, 4.0], 1.0) == pytest.approx(math.sqrt(2.0), rel=1e-9)


@pytest.mark.parametrize(
    "levels, thd, message",
    [
        ([1.0, 2.0], [1.5, 3.0], "below the sweep"),
        ([1.0, 2.0, 3.0], [0.1, 0.2], "same length"),
        ([1.0, 3.0, 2.0], [0.1, 0.2, 0.3], "rise"),
        ([1.0, 2.0, 3.0], [0.1, math.nan, 0.3], "finite"),
        ([1.0], [0.1], "two points"),
    ],
)
def test_limit_level_refuses(levels, thd, message):
    with pytest.raises(RecordError, match=message):
        limit_level(levels, thd, 1.0)


# TRIM LAW AND DEVIATIONS

def test_law_exact():
    codes = np.arange(32)
    centres = 24.0 * (28.0 + codes)
    assert np.max(np.abs(law_deviation(codes, centres, 28.0))) < 1e-9
    assert fitted_offset(codes, centres) == pytest.approx(28.0, rel=1e-9)


def test_law_catches_one_code():
    codes = np.arange(32)
    centres = 24.0 * (28.0 + codes)
    centres[5] *= 1.02
    deviation = law_deviation(codes, centres, 28.0)
    assert int(np.argmax(np.abs(deviation))) == 5
    assert deviation[5] == pytest.approx(2.0 * 31 / 32, rel=0.01)
    assert np.all(deviation[codes != 5] < 0)


def test_law_wrong_offset_shows():
    codes = np.arange(32)
    deviation = law_deviation(codes, 24.0 * (14.0 + codes), 28.0)
    assert deviation[0] < -10 and deviation[31] > 10


def test_fitted_offset_refuses_a_falling_law():
    with pytest.raises(RecordError):
        fitted_offset(np.arange(32), 2000.0 - 10.0 * np.arange(32))


@pytest.mark.parametrize("values, expected", [([1010.0, 970.0], -3.0), ([970.0, 1010.0], -3.0), ([1030.0, 990.0], 3.0),
                                              ([990.0, 1030.0], 3.0)])
def test_largest_deviation_either_order(values, expected):
    assert largest_deviation(1000.0, values) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("reference, values", [(1000.0, []), (1000.0, [math.nan]), (0.0, [1.0])])
def test_largest_deviation_refuses(reference, values):
    with pytest.raises(RecordError):
        largest_deviation(reference, values)


# PARAMETERS

def write_parameters(path: Path, parameters: dict) -> Path:
    path.write_text("".join(f"{name} = {value:.9g}\n" for name, value in parameters.items()))
    return path


def test_parameters_round_trip(tmp_path):
    path = write_parameters(tmp_path / "model_parameters.txt", DESIGN_PARAMETERS)
    assert read_parameters(path) == pytest.approx(DESIGN_PARAMETERS, rel=1e-8)


def test_parameters_missing_one(tmp_path):
    parameters = dict(DESIGN_PARAMETERS)
    del parameters["r_g"]
    with pytest.raises(RecordError, match="r_g"):
        read_parameters(write_parameters(tmp_path / "model_parameters.txt", parameters))


@pytest.mark.parametrize("line, message", [("r_x = 1e6x\n", "not a number"), ("r_x: 1e6\n", "name = value"),
                                           ("r_x = inf\n", "not finite"), ("r_spare = 1\n", "unknown")])
def test_parameters_garbled(tmp_path, line, message):
    path = write_parameters(tmp_path / "model_parameters.txt", DESIGN_PARAMETERS)
    path.write_text(path.read_text() + line)
    with pytest.raises(RecordError, match=message):
        read_parameters(path)


def test_parameters_missing_file(tmp_path):
    with pytest.raises(RecordError, match="no model parameters"):
        read_parameters(tmp_path / "model_parameters.txt")


# OUTPUTS

def test_failed_record_is_listed_and_writes_no_csv(tmp_path):
    def broken(source, folder):
        raise RecordError("the op needed ngspice's transient fallback")

    failed = guarded(broken, "codes", None, tmp_path / "codes")
    assert failed.error == "the op needed ngspice's transient fallback"

    drift = Record("drift", tmp_path / "drift", {"code": 14, "fc_trimmed_hz": 1011.5, "trim_err_pct": 1.15,
                                                 "drift_pct": -0.5},
                   [{"temp_c": 0.0, "fc_hz": 1015.4, "drift_pct": 0.38}, {"temp_c": 70.0, "fc_hz": 1006.5, "drift_pct": -0.5}])
    write_csv_files(tmp_path, [failed, drift], "abc1234")
    assert not (tmp_path / "codes.csv").exists()
    lines = (tmp_path / "drift.csv").read_text().splitlines()
    assert lines[0].startswith("# generated by make records")
    assert lines[1:] == ["temp_c,fc_hz", "0,1015.4", "70,1006.5"]

    document = tmp_path / "records.rst"
    write_document(document, [drift, failed], "abc1234", tmp_path, "def5678")
    text = document.read_text()
    assert "full sign-off run on commit def5678" in " ".join(text.split())
    assert text.startswith(".. This file is generated by make records")
    assert "This record failed: ``the op needed ngspice's transient fallback``" in text
    assert text.count("commit abc1234") >= 3


def test_run_commit(tmp_path):
    with pytest.raises(RecordError):
        read_run_commit(tmp_path)
    (tmp_path / "commit.txt").write_text("0c3913c\n")
    assert read_run_commit(tmp_path) == "0c3913c"
    (tmp_path / "commit.txt").write_text("0c3913c extra\n")
    with pytest.raises(RecordError):
        read_run_commit(tmp_path)
