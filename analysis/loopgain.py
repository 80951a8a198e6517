from dataclasses import dataclass
from pathlib import Path

import numpy as np


class LoopGainError(ValueError):
    pass


@dataclass(frozen=True)
class Margin:
    phase_margin_deg: float
    unity_hz: float | None  # crossing that sets the margin, None if the gain stays below unity
    dc_gain_db: float  # at the lowest frequency of the sweep
    crossings: tuple[tuple[float, float], ...]  # (frequency, margin) of every crossing


# INPUT CHECKS

def check_sweep(frequency, **values) -> tuple[np.ndarray, dict]:
    try:
        frequency = np.asarray(frequency, dtype=float)
    except (TypeError, ValueError):
        raise LoopGainError("the frequency sweep holds values that are not numbers") from None
    if frequency.ndim != 1:
        raise LoopGainError(f"the frequency sweep has {frequency.ndim} dimensions, expected one")
    if frequency.size == 0:
        raise LoopGainError("the frequency sweep is empty")
    if frequency.size < 2:
        raise LoopGainError("the frequency sweep has a single point")
    bad = ~np.isfinite(frequency)
    if np.any(bad):
        raise LoopGainError(f"the frequency sweep has {np.count_nonzero(bad)} points that are not finite")
    if frequency[0] <= 0.0:
        raise LoopGainError(f"the frequency sweep starts at {frequency[0]:g} Hz, it must be positive")
    steps = np.diff(frequency)
    if np.any(steps <= 0.0):
        index = int(np.argmax(steps <= 0.0)) + 1
        raise LoopGainError(
            f"the frequency is not increasing at point {index} "
            f"({frequency[index - 1]:g} Hz then {frequency[index]:g} Hz)"
        )

    checked = {}
    for name, value in values.items():
        try:
            value = np.asarray(value, dtype=complex)
        except (TypeError, ValueError):
            raise LoopGainError(f"{name} holds values that are not numbers") from None
        if value.shape != frequency.shape:
            raise LoopGainError(f"{name} has {value.size} points for {frequency.size} frequencies")
        bad = ~np.isfinite(value)
        if np.any(bad):
            first = frequency[np.argmax(bad)]
            raise LoopGainError(f"{name} is not finite at {np.count_nonzero(bad)} points, the first at {first:g} Hz")
        checked[name] = value
    return frequency, checked


# DOUBLE INJECTION

def loop_gain(frequency, drive_voltage, gate_voltage, probe_current, injected_current=1.0) -> np.ndarray:
    """Loop gain T(f) from the two runs of a series probe.

    drive_voltage and gate_voltage are the two sides of the probe in the run with the voltage
    injection. probe_current flows through the probe from the driving side to the gates in the
    run with injected_current pushed into the driving side.
    """
    frequency, values = check_sweep(
        frequency, drive_voltage=drive_voltage, gate_voltage=gate_voltage, probe_current=probe_current
    )
    drive = values["drive_voltage"]
    gate = values["gate_voltage"]
    current = values["probe_current"]

    across = gate - drive
    if np.any(across == 0):
        raise LoopGainError("the voltage injection does not appear across the probe")

    # 1/(1+T) = 1/(1+Tv) + 1/(1+Ti), with Tv = -drive/gate and Ti = injected/current - 1
    inverse = gate / across + current / injected_current
    if np.any(inverse == 0):
        raise LoopGainError("the two injections give an infinite loop gain")
    return 1.0 / inverse - 1.0


# PHASE MARGIN

def wrap_deg(angle):
    return 180.0 - np.mod(180.0 - angle, 360.0)


# Every margin is 180 degrees plus the phase at the crossing, wrapped into (-180, 180], so a lag
# past 180 degrees gives a negative margin. The phase is not unwrapped from dc because an opened
# loop can turn by whole turns below the crossing (the B integrator's follower turns by +360
# degrees near f0), which says nothing about the distance from -1.
def phase_margin(frequency, gain) -> Margin:
    frequency, values = check_sweep(frequency, gain=gain)
    gain = values["gain"]
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise LoopGainError(f"the loop gain is zero at {frequency[np.argmax(magnitude == 0)]:g} Hz")

    gain_db = 20.0 * np.log10(magnitude)
    phase = np.degrees(np.angle(gain))
    log_frequency = np.log10(frequency)

    above = gain_db >= 0.0
    crossings = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        unity_hz = 10.0 ** (log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index]))
        step = wrap_deg(phase[index + 1] - phase[index])
        crossing_phase = phase[index] + fraction * step
        crossings.append((float(unity_hz), float(wrap_deg(180.0 + crossing_phase))))

    if above[-1]:
        raise LoopGainError(
            f"the loop gain is above unity at the end of the sweep ({gain_db[-1]:.1f} dB at "
            f"{frequency[-1]:g} Hz), the sweep does not reach the last crossing"
        )
    if not crossings:
        # A loop that never reaches unity has no margin. It counts as 180 degrees, and the
        # bench prints its dc gain in place of the unity frequency.
        return Margin(180.0, None, float(gain_db[0]), ())

    unity_hz, worst = min(crossings, key=lambda crossing: crossing[1])
    return Margin(worst, unity_hz, float(gain_db[0]), tuple(crossings))


# NGSPICE ASCII RAW FILES

def read_raw(path) -> dict[str, np.ndarray]:
    """Vectors of the single plot in an ngspice ascii raw file, by lower-case name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LoopGainError(f"cannot read {path}: {error.strerror}") from None

    header = {}
    position = 0
    while position < len(lines) and not lines[position].startswith("Variables:"):
        key, _, value = lines[position].partition(":")
        header[key.strip()] = value.strip()
        position += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise LoopGainError(f"{path} is not an ngspice ascii raw file") from None
    if position == len(lines) or count < 1 or points < 1:
        raise LoopGainError(f"{path} holds no data")
    complex_data = "complex" in header.get("Flags", "")

    names = []
    for line in lines[position + 1:position + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise LoopGainError(f"{path} has a garbled variable line: {line!r}")
        names.append(fields[1].lower())
    position += 1 + count
    if len(names) != count or position >= len(lines) or not lines[position].startswith("Values:"):
        raise LoopGainError(f"{path} is cut short in its variable list")

    tokens = " ".join(lines[position + 1:]).split()
    expected = points * (count + 1)
    if len(tokens) != expected:
        raise LoopGainError(f"{path} has {len(tokens)} value fields, expected {expected} for {points} points")

    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    if list(table[:, 0]) != [str(index) for index in range(points)]:
        raise LoopGainError(f"{path} has its points out of order")

    vectors = {}
    for column, name in enumerate(names, start=1):
        try:
            if complex_data:
                pairs = [field.split(",") for field in table[:, column]]
                vectors[name] = np.array([complex(float(real), float(imaginary)) for real, imaginary in pairs])
            else:
                vectors[name] = np.array([float(field) for field in table[:, column]])
        except ValueError:
            raise LoopGainError(f"{path} has a value of {name} that is not a number") from None
    return vectors


def raw_vector(vectors: dict, name: str, path="raw file") -> np.ndarray:
    try:
        return vectors[name.lower()]
    except KeyError:
        raise LoopGainError(f"{path} has no vector {name}") from None
