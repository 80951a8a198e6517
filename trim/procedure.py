import math
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import numpy as np

TARGET_HZ = 1000.0
CODE_MIN = 0
CODE_MAX = 31
HALF_POWER_DB = 10.0 * math.log10(2.0)
MINIMUM_POINTS = 16


class SweepError(ValueError):
    pass


@dataclass(frozen=True)
class Resonance:
    centre_hz: float
    peak: float
    low_hz: float
    high_hz: float

    @property
    def bandwidth_hz(self) -> float:
        return self.high_hz - self.low_hz

    @property
    def q(self) -> float:
        return self.centre_hz / self.bandwidth_hz


@dataclass
class TrimResult:
    code: int
    target_hz: float
    resonances: dict[int, Resonance] = field(default_factory=dict)

    @property
    def centre_hz(self) -> float:
        return self.resonances[self.code].centre_hz

    @property
    def error_pct(self) -> float:
        return (self.centre_hz - self.target_hz) / self.target_hz * 100.0


# READING

def read_sweep(path) -> tuple[np.ndarray, np.ndarray]:
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"sweep file not found: {path}")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.replace(",", " ").split()
        if not words:
            continue
        if len(words) != 2:
            raise SweepError(f"{path}:{number}: expected frequency and magnitude, got {line!r}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SweepError(f"{path}:{number}: not a number in {line!r}") from None

    if not rows:
        raise SweepError(f"{path}: no data")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def check_sweep(frequency: np.ndarray, magnitude: np.ndarray) -> None:
    if frequency.shape != magnitude.shape or frequency.ndim != 1:
        raise SweepError("frequency and magnitude must be vectors of the same length")
    if len(frequency) < MINIMUM_POINTS:
        raise SweepError(f"sweep too short: {len(frequency)} points, at least {MINIMUM_POINTS} needed")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(magnitude)):
        raise SweepError("sweep contains NaN or infinite values")
    if np.any(frequency <= 0.0):
        raise SweepError("sweep contains a frequency at or below zero")
    if np.any(np.diff(frequency) <= 0.0):
        index = int(np.argmin(np.diff(frequency)))
        raise SweepError(f"frequency not strictly increasing at point {index + 1} ({frequency[index + 1]:g} Hz)")
    if np.any(magnitude <= 0.0):
        raise SweepError("sweep contains a magnitude at or below zero")


# MEASUREMENT

def measure_resonance(frequency, magnitude) -> Resonance:
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    check_sweep(frequency, magnitude)

    log_frequency = np.log(frequency)
    level_db = 20.0 * np.log10(magnitude)

    index = int(np.argmax(level_db))
    if index == 0 or index == len(level_db) - 1:
        raise SweepError(f"peak at the edge of the sweep ({frequency[index]:g} Hz)")

    log_centre, peak_db = parabola_vertex(log_frequency[index - 1:index + 2], level_db[index - 1:index + 2])
    edge_db = peak_db - HALF_POWER_DB
    low = edge_crossing(log_frequency, level_db, index, edge_db, step=-1)
    high = edge_crossing(log_frequency, level_db, index, edge_db, step=+1)

    return Resonance(
        centre_hz=math.exp(log_centre),
        peak=10.0 ** (peak_db / 20.0),
        low_hz=math.exp(low),
        high_hz=math.exp(high),
    )


def parabola_vertex(x: np.ndarray, y: np.ndarray) -> tuple[float, float]:
    curvature, slope, offset = np.polyfit(x - x[1], y, 2)
    if curvature >= 0.0:
        raise SweepError("no curvature at the peak, cannot place the centre frequency")
    shift = -slope / (2.0 * curvature)
    return x[1] + shift, offset - slope * slope / (4.0 * curvature)


def edge_crossing(x: np.ndarray, y: np.ndarray, start: int, level: float, step: int) -> float:
    side = "below" if step < 0 else "above"
    index = start
    while 0 <= index + step < len(y):
        inner, outer = index, index + step
        if y[outer] <= level:
            fraction = (y[inner] - level) / (y[inner] - y[outer])
            return x[inner] + fraction * (x[outer] - x[inner])
        index = outer
    raise SweepError(f"sweep truncated: no -3 dB point {side} the peak")


# CODE SEARCH

def search_code(measure: Callable[[int], Resonance], target_hz: float = TARGET_HZ) -> TrimResult:
    result = TrimResult(code=CODE_MIN, target_hz=target_hz)

    def centre(code: int) -> float:
        if code not in result.resonances:
            result.resonances[code] = measure(code)
        return result.resonances[code].centre_hz

    low, high = CODE_MIN, CODE_MAX
    while low < high:
        middle = (low + high + 1) // 2
        if centre(middle) <= target_hz:
            low = middle
        else:
            high = middle - 1

    # The trim DAC may step backwards at a carry, so both neighbours are measured.
    candidates = [code for code in (low - 1, low, low + 1) if CODE_MIN <= code <= CODE_MAX]
    result.code = min(candidates, key=lambda code: (abs(centre(code) - target_hz), code))
    return result
