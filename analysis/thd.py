import os
import re
import sys

import numpy as np

HARMONICS = 10
PERIODS = 10


class WaveformError(ValueError):
    pass


def read_waveform(path):
    if not os.path.isfile(path):
        raise WaveformError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"unreadable waveform {path}: {error}") from None
    if data.shape[1] < 2 or data.shape[0] < 8 * HARMONICS * PERIODS:
        raise WaveformError(f"waveform {path} has {data.shape[0]} rows, too few for {PERIODS} periods")
    time, value = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data[:, :2])):
        raise WaveformError(f"waveform {path} holds NaN or infinite values")
    steps = np.diff(time)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-3 * np.mean(steps):
        raise WaveformError(f"waveform {path} is not on a uniform rising time grid")
    return time, value


def harmonic_amplitudes(time, value, periods=PERIODS, harmonics=HARMONICS):
    # Drop the closing sample so the record spans exactly the whole periods.
    time, value = time[:-1], value[:-1]
    spectrum = np.fft.rfft(value) * 2 / len(value)
    bins = periods * np.arange(1, harmonics + 1)
    if bins[-1] >= len(spectrum):
        raise WaveformError("record too coarse for the harmonics asked")
    return np.abs(spectrum[bins])


def thd_percent(time, value):
    amplitudes = harmonic_amplitudes(time, value)
    if amplitudes[0] <= 0:
        raise WaveformError("no fundamental in the record")
    return 100 * np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0]


def fundamental_from_log(path):
    with open(path) as log:
        found = re.findall(r"^thd_fundamental_hz = ([0-9.eE+-]+)", log.read(), re.M)
    if not found:
        raise WaveformError(f"{path} gives no fundamental")
    return float(found[-1])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    time, value = read_waveform(os.path.join(folder, "thd_wave.txt"))
    fundamental = fundamental_from_log(os.path.join(folder, "run.log"))
    span = PERIODS / fundamental
    if abs((time[-1] - time[0]) - span) > 0.01 * span:
        raise WaveformError(f"record spans {time[-1] - time[0]:.4g} s, not {PERIODS} periods of {fundamental:.4g} Hz")
    amplitudes = harmonic_amplitudes(time, value)
    print(f"thd_pct = {thd_percent(time, value):.4f}")
    print(f"fundamental_na = {amplitudes[0] * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        print(f"thd: {error}", file=sys.stderr)
        sys.exit(1)
