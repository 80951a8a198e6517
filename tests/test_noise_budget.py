from pathlib import Path

import pytest

from analysis import noise_budget


def write_log(folder: Path, text: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(text)
    return folder


def test_figures_from_log(tmp_path):
    folder = write_log(tmp_path, "carrier_a_ut = -1.5\nnoise_rms_pa = 45.9607\ndr_db = 37.4896\n")
    figures = noise_budget.collect(folder, "extracted")
    assert figures == {"dr_db": 37.4896, "noise_rms_pa": 45.9607}


def test_missing_log(tmp_path):
    with pytest.raises(noise_budget.BudgetError, match="no dr log"):
        noise_budget.read_figures(tmp_path / "run.log")


def test_log_without_figure(tmp_path):
    folder = write_log(tmp_path, "noise_rms_pa = 45.9\ndead operating point, no figure\n")
    with pytest.raises(noise_budget.BudgetError, match="printed no dr_db"):
        noise_budget.read_figures(folder / "run.log")


def test_garbled_figure(tmp_path):
    folder = write_log(tmp_path, "noise_rms_pa = 45.9\ndr_db = nan-ish\n")
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.read_figures(folder / "run.log")


def test_nan_figure(tmp_path):
    folder = write_log(tmp_path, "noise_rms_pa = nan\ndr_db = 37.0\n")
    with pytest.raises(noise_budget.BudgetError):
        noise_budget.read_figures(folder / "run.log")


def test_report_places_each_corner(tmp_path):
    results = {}
    for number, corner in enumerate(noise_budget.CORNERS):
        shares = {"capacitor_side": 60.0 - number, "references": 40.0 + number, "other": 0.0}
        results[("schematic", corner)] = {"dr_db": 37.0 + number, "noise_rms_pa": 45.0, "shares": shares}
        results[("extracted", corner)] = {"dr_db": 36.0 + number, "noise_rms_pa": 50.0}
    text = noise_budget.report(results, "abc1234")
    assert "commit abc1234" in text
    row = next(line for line in text.splitlines() if line.startswith("references"))
    assert row.split()[1:] == ["40.0", "41.0", "42.0"]
    row = next(line for line in text.splitlines() if line.startswith("dr on the extracted"))
    assert row.split()[-3:] == ["36.00", "37.00", "38.00"]
