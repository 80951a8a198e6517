import csv
import math
import re
from pathlib import Path

import numpy as np

from model.deck import DESIGN_PARAMETERS

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SAMPLES = 30
SAMPLE_PATTERN = re.compile(r"^tt sample (\d+)$")
PARAMETER_PATTERN = re.compile(r"^(\w+) = (\S+)$")
COMMIT_NAME = re.compile(r"^[\w.+/-]+$")


class RecordError(RuntimeError):
    pass


# INPUTS

def read_run_commit(run: Path) -> str:
    path = Path(run) / "commit.txt"
    if not path.is_file():
        raise RecordError(f"no {path}: make signoff writes the commit of the run there")
    words = path.read_text().split()
    if len(words) != 1 or not COMMIT_NAME.match(words[0]):
        raise RecordError(f"{path} does not hold a single commit name")
    return words[0]


def read_parameters(path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no model parameters at {path}")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = PARAMETER_PATTERN.match(line.strip())
        if not match:
            raise RecordError(f"{path}:{number}: expected 'name = value', got {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise RecordError(f"{path}:{number}: {match.group(1)} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: {match.group(1)} is not finite")
        parameters[match.group(1)] = value

    missing = sorted(set(DESIGN_PARAMETERS) - set(parameters))
    unknown = sorted(set(parameters) - set(DESIGN_PARAMETERS))
    if missing or unknown:
        raise RecordError(f"{path}: parameters missing: {missing or 'none'}, unknown: {unknown or 'none'}")
    return parameters


# Relative sigma of one row over the tt mismatch samples, or None when the run holds no such row.
def mismatch_spread(path, row: str, required=True) -> float | None:
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no values file at {path}")
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if not table.fieldnames or not {"row", "where", "value"} <= set(table.fieldnames):
            raise RecordError(f"{path}: expected the columns row, where and value, got {table.fieldnames}")
        found = {}
        for entry in table:
            if entry["row"] != row:
                continue
            match = SAMPLE_PATTERN.match(entry["where"] or "")
            if not match:
                raise RecordError(f"{path}: {row} at {entry['where']!r} is not a tt mismatch sample")
            sample = int(match.group(1))
            if sample in found:
                raise RecordError(f"{path}: {row} gives sample {sample} twice")
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise RecordError(f"{path}: {row} at sample {sample} is not a number: {entry['value']!r}") from None
            if not math.isfinite(value) or value <= 0.0:
                raise RecordError(f"{path}: {row} at sample {sample} is {value}, not a positive number")
            found[sample] = value

    if not found and not required:
        return None
    if sorted(found) != list(range(1, SAMPLES + 1)):
        raise RecordError(f"{path}: {row} has {len(found)} of the {SAMPLES} tt samples")
    values = np.array([found[sample] for sample in sorted(found)])
    return float(np.std(values, ddof=1) / np.mean(values))


# PARTS
# Both columns are drawn even when Q has no spread, so the f0 draw does not depend on it.

def draw_parts(count: int, sigma_g: float, sigma_q: float | None, seed: int) -> list[tuple[float, float]]:
    if count < 1 or not sigma_g > 0.0 or sigma_q is not None and not sigma_q > 0.0:
        raise RecordError(f"cannot draw {count} parts with sigma {sigma_g} and {sigma_q}")
    normal = np.random.default_rng(seed).standard_normal((count, 2))
    scale_g = 1.0 + sigma_g * normal[:, 0]
    scale_q = np.ones(count) if sigma_q is None else 1.0 + sigma_q * normal[:, 1]
    if np.any(scale_g <= 0.0) or np.any(scale_q <= 0.0):
        raise RecordError("a drawn scale is not positive, the sigma is too large for a normal draw")
    return list(zip(scale_g.tolist(), scale_q.tolist()))


def part_statistics(errors_pct, codes, limit_pct: float) -> dict:
    errors = np.abs(np.asarray(errors_pct, dtype=float))
    if errors.size == 0 or not np.all(np.isfinite(errors)) or len(codes) != errors.size:
        raise RecordError("no part results to summarize")
    worst = int(np.argmax(errors))
    return {
        "worst_pct": float(errors[worst]),
        "worst_part": worst,
        "p99_pct": float(np.percentile(errors, 99)),
        "mean_pct": float(np.mean(errors)),
        "misses": int(np.count_nonzero(errors > limit_pct)),
        "histogram": {code: int(np.count_nonzero(np.asarray(codes) == code)) for code in sorted(set(codes))},
    }


# BIAS

def thermal_voltage(temperature_c: float) -> float:
    return BOLTZMANN * (temperature_c + 273.15) / CHARGE


# The model sets I(IBIAS) from V(IBIAS) by its own law, so the op's node voltage gives I_T.
def input_bias(parameters: dict, v_ibias: float, temperature_c: float, code: int) -> float:
    ut = thermal_voltage(temperature_c)
    i_bias = parameters["i_ibias"] * math.exp((v_ibias - parameters["v_ibias"]) / (parameters["n_ibias"] * ut))
    i_t = parameters["ib_ratio"] * i_bias * (parameters["n_offset"] + code)
    return parameters["r_in"] * i_t


# THD AGAINST LEVEL

# Input level at which THD first reaches the limit, interpolated on log scales, or None if
# it stays below over the whole sweep.
def limit_level(levels, thd_pct, limit_pct: float) -> float | None:
    levels = np.asarray(levels, dtype=float)
    thd = np.asarray(thd_pct, dtype=float)
    if levels.shape != thd.shape or levels.ndim != 1 or levels.size < 2:
        raise RecordError("levels and THD must be vectors of the same length, two points or more")
    if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(thd)) or np.any(levels <= 0) or np.any(thd <= 0):
        raise RecordError("levels and THD must be finite and positive")
    if np.any(np.diff(levels) <= 0):
        raise RecordError("levels must rise")

    above = np.nonzero(thd >= limit_pct)[0]
    if above.size == 0:
        return None
    index = int(above[0])
    if index == 0:
        raise RecordError(f"THD is {thd[0]:.3g} % at the lowest level, so the {limit_pct:g} % crossing lies below the sweep")
    low, high = np.log(levels[index - 1:index + 1])
    below_thd, above_thd = np.log(thd[index - 1:index + 1])
    share = (math.log(limit_pct) - below_thd) / (above_thd - below_thd)
    return float(math.exp(low + share * (high - low)))


# TRIM LAW

# Deviation of every centre frequency from f = s (n_offset + code), s the geometric mean of
# f / (n_offset + code).
def law_deviation(codes, centres_hz, n_offset: float) -> np.ndarray:
    codes = np.asarray(codes, dtype=float)
    centres = np.asarray(centres_hz, dtype=float)
    if codes.shape != centres.shape or codes.size < 2 or not np.all(np.isfinite(centres)) or np.any(centres <= 0):
        raise RecordError("codes and centre frequencies must match, two or more, finite and positive")
    units = n_offset + codes
    scale = math.exp(np.mean(np.log(centres / units)))
    return (centres / (scale * units) - 1.0) * 100.0


def fitted_offset(codes, centres_hz) -> float:
    slope, intercept = np.polyfit(np.asarray(codes, dtype=float), np.asarray(centres_hz, dtype=float), 1)
    if slope <= 0:
        raise RecordError("the centre frequency does not rise with the code")
    return float(intercept / slope)


# Signed deviation in % of the value farthest from the reference.
def largest_deviation(reference: float, values) -> float:
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or not reference > 0:
        raise RecordError("no finite values to compare with the reference")
    deviations = (values - reference) / reference * 100.0
    return float(deviations[int(np.argmax(np.abs(deviations)))])
