import math
import shutil
import struct
from pathlib import Path

import pytest

from plots import run as plots

CASES = Path(__file__).parent / "cases"
RUN = CASES / "plots" / "run"
RECORDS = CASES / "plots" / "records"
FIGURES = ("response.png", "fc_code.png", "thd_level.png", "noise.png")


@pytest.fixture
def run_copy(tmp_path):
    return Path(shutil.copytree(RUN, tmp_path / "run"))


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# READERS

def test_trim_centres():
    centres = plots.centre_by_code(RUN / "spec" / "trim" / "tt")
    assert list(centres) == [0, 14, 16, 31]
    for code, expected in {0: 700, 14: 1005, 16: 1050, 31: 1400}.items():
        assert centres[code] == pytest.approx(expected, rel=0.005)


def test_noise_and_signal():
    noise = plots.read_noise(RUN / "spec" / "dr" / "tt")
    assert noise.density_pa[0] == pytest.approx(0.4, rel=1e-3)
    assert noise.density_pa[-1] == pytest.approx(0.04, rel=1e-3)
    assert noise.noise_pa == pytest.approx(4 * math.sqrt(math.log(100)), rel=0.005)
    assert noise.centre_hz == pytest.approx(1000, rel=0.005)
    assert noise.peak_signal_na == pytest.approx(0.8 * 6 / math.sqrt(2), rel=0.005)
    assert noise.dr_db == pytest.approx(51.94, abs=0.1)


def test_thd_points():
    folders = {corner: RUN / "spec" / "thd" / corner for corner in plots.CORNERS}
    points = plots.read_thd_points(folders, plots.read_values(RUN))
    assert points == {"tt": (6.0, 0.31), "slow_cold": (5.0, 0.35), "fast_hot": (7.0, 0.3)}


def test_records_and_commits():
    commit, codes = plots.read_record(RECORDS / "codes.csv", ("code", "fc_hz", "q", "peak"))
    assert commit == "def5678"
    assert len(codes["code"]) == 32
    assert codes["fc_hz"][16] == pytest.approx(1050)
    assert plots.read_commit(RUN) == "abc1234"
    assert plots.row_value(plots.read_values(RUN), "thd", "slow_cold") == pytest.approx(0.35)


# FAILURES

def test_missing_corner(run_copy, tmp_path):
    shutil.rmtree(run_copy / "spec" / "trim" / "slow_cold")
    with pytest.raises(plots.PlotError, match="no trim bench at slow_cold"):
        plots.make_plots(run_copy, RECORDS, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_garbled_sweep(run_copy, tmp_path):
    shutil.copy(CASES / "garbled_nan.txt", run_copy / "spec" / "trim" / "fast_hot" / "search_code16.txt")
    with pytest.raises(plots.PlotError, match=r"fast_hot/search_code16\.txt.*NaN"):
        plots.make_plots(run_copy, RECORDS, tmp_path / "out")


def test_missing_sweep_code(run_copy, tmp_path):
    (run_copy / "spec" / "trim" / "tt" / "search_code31.txt").unlink()
    with pytest.raises(plots.PlotError, match="no sweep at code 31"):
        plots.make_plots(run_copy, RECORDS, tmp_path / "out")


def test_garbled_values(run_copy, tmp_path):
    path = run_copy / "spec" / "values.csv"
    path.write_text(path.read_text().replace("0.35", "n/a"))
    with pytest.raises(plots.PlotError, match=r"values\.csv:3: not a number"):
        plots.make_plots(run_copy, RECORDS, tmp_path / "out")


def test_missing_input_bias(run_copy, tmp_path):
    (run_copy / "spec" / "thd" / "tt" / "run.log").write_text("dead operating point, no figure\n")
    with pytest.raises(plots.PlotError, match="does not print input_bias_na"):
        plots.make_plots(run_copy, RECORDS, tmp_path / "out")


def test_noise_against_reported_dr(run_copy, tmp_path):
    path = run_copy / "spec" / "values.csv"
    path.write_text(path.read_text().replace("dr,tt,51.", "dr,tt,45."))
    with pytest.raises(plots.PlotError, match="dynamic range"):
        plots.make_plots(run_copy, RECORDS, tmp_path / "out")


def test_records_without_commit(tmp_path):
    lines = (RECORDS / "thd_level.csv").read_text().splitlines()[1:]
    (tmp_path / "thd_level.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError, match="does not name the commit"):
        plots.read_record(tmp_path / "thd_level.csv", ("ipk_na", "thd_pct"))


def test_main_reports_missing_run(tmp_path, capsys):
    assert plots.main(["--run", str(tmp_path / "none"), "--records", str(RECORDS), "--out", str(tmp_path)]) == 1
    assert "commit.txt" in capsys.readouterr().err


# FIGURES

def test_figures(tmp_path):
    assert plots.main(["--run", str(RUN), "--records", str(RECORDS), "--out", str(tmp_path)]) == 0
    for name in FIGURES:
        path = tmp_path / name
        assert png_size(path) == (640, 400)
        assert 5_000 < path.stat().st_size < 80_000


def test_response_data(tmp_path):
    sweeps = plots.read_trim_sweeps(RUN / "spec" / "trim" / "tt")
    figure = plots.draw_response(tmp_path / "response.png", sweeps, "signoff run on abc1234, tt, extracted core")
    lines = {line.get_label(): line for line in figure.axes[0].get_lines()}
    frequency, level = lines["code 16"].get_xdata(), lines["code 16"].get_ydata()
    assert level.max() == pytest.approx(20 * math.log10(0.86), abs=0.05)
    assert frequency[level.argmax()] == pytest.approx(1050, rel=0.03)
    assert lines["code 31"].get_xdata()[lines["code 31"].get_ydata().argmax()] == pytest.approx(1400, rel=0.03)
    assert figure.texts[0].get_text() == "signoff run on abc1234, tt, extracted core"
