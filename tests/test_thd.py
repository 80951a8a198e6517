import os

import numpy as np
import pytest

from analysis import thd

CASES = os.path.join(os.path.dirname(__file__), "cases")


def record(fundamental=1085.0, second=0.0, third=0.0, points_per_period=400):
    time = np.arange(10 * points_per_period + 1) / (points_per_period * fundamental)
    phase = 2 * np.pi * fundamental * time
    value = 3e-10 + 5e-9 * (np.sin(phase) + second * np.sin(2 * phase + 0.7) + third * np.cos(3 * phase))
    return time, value


def test_known_distortion():
    time, value = record(second=0.01, third=0.005)
    assert thd.thd_percent(time, value) == pytest.approx(100 * np.hypot(0.01, 0.005), rel=1e-3)


def test_fundamental_amplitude():
    time, value = record()
    assert thd.harmonic_amplitudes(time, value)[0] == pytest.approx(5e-9, rel=1e-3)
    assert thd.thd_percent(time, value) < 1e-6


def test_order_of_harmonics_matters():
    time, value = record(second=0.02)
    amplitudes = thd.harmonic_amplitudes(time, value)
    assert amplitudes[1] == pytest.approx(1e-10, rel=1e-3)
    assert amplitudes[2] < 1e-15


def test_missing_file(tmp_path):
    with pytest.raises(thd.WaveformError, match="no waveform"):
        thd.read_waveform(str(tmp_path / "absent.txt"))


def test_garbled_file():
    with pytest.raises(thd.WaveformError, match="NaN"):
        thd.read_waveform(os.path.join(CASES, "thd_garbled.txt"))


def test_uneven_grid(tmp_path):
    time, value = record()
    time[100] += 0.3 * (time[101] - time[100])
    path = tmp_path / "uneven.txt"
    np.savetxt(path, np.column_stack([time, value]))
    with pytest.raises(thd.WaveformError, match="uniform"):
        thd.read_waveform(str(path))


def test_truncated_file(tmp_path):
    time, value = record()
    path = tmp_path / "short.txt"
    np.savetxt(path, np.column_stack([time[:50], value[:50]]))
    with pytest.raises(thd.WaveformError, match="too few"):
        thd.read_waveform(str(path))
