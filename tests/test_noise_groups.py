import os

import pytest

from analysis import noise_groups

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_known_shares():
    shares = noise_groups.group_shares(noise_groups.read_contributions(os.path.join(CASES, "noise_contrib.txt")))
    assert shares["follower"] == pytest.approx(50.0)
    assert shares["capacitor_side"] == pytest.approx(30.0)
    assert shares["references"] == pytest.approx(20.0)
    assert shares["conveyor"] == 0


def test_shares_follow_power_not_amplitude():
    totals = {"xdut.xcore.xa.xt7": 3.0 ** 2, "xdut.xcore.xb.xt2": 4.0 ** 2}
    shares = noise_groups.group_shares(totals)
    assert shares["follower"] == pytest.approx(36.0)
    assert shares["capacitor_side"] == pytest.approx(64.0)


def test_missing_report(tmp_path):
    with pytest.raises(noise_groups.NoiseReportError, match="no noise report"):
        noise_groups.read_contributions(str(tmp_path / "absent.txt"))


def test_report_without_devices(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("onoise_total = 1.0e-02\n")
    with pytest.raises(noise_groups.NoiseReportError, match="no device"):
        noise_groups.read_contributions(str(path))


def test_garbled_value(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text("onoise_total_n.xdut.xcore.xa.xt7.nsg13_lv_pmos = nan\n")
    with pytest.raises(noise_groups.NoiseReportError, match="bad contribution"):
        noise_groups.read_contributions(str(path))


def test_extracted_core_devices_form_one_group():
    shares = noise_groups.group_shares({"xdut.xcore.x12": 3.0, "xdut.xcore.xa.xt1": 1.0})
    assert shares["core_extracted"] == pytest.approx(75.0)
    assert shares["compressors"] == pytest.approx(25.0)
    assert shares["other"] == 0.0


def test_resistors_counted_once(tmp_path):
    path = tmp_path / "resistors.txt"
    path.write_text(
        "onoise_total_rshot = 3.0e-03\n"
        "onoise_total_rshot_thermal = 3.0e-03\n"
        "onoise_total_r.xdut.xcore.xa.xc1.r1 = 4.0e-03\n"
        "onoise_total_r.xdut.xcore.xa.xc1.r1_thermal = 4.0e-03\n"
        "onoise_total_rpre = 0.0\n"
    )
    totals = noise_groups.read_contributions(str(path))
    assert sorted(totals) == ["rpre", "rshot", "xdut.xcore.xa.xc1.r1"]
    shares = noise_groups.group_shares(totals)
    assert shares["bias_source"] == pytest.approx(36.0)
    assert shares["capacitor_side"] == pytest.approx(64.0)
