import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import FixedLocator, FuncFormatter, NullFormatter

from records.measure import RecordError, read_run_commit
from trim.procedure import SweepError, TARGET_HZ, check_sweep, measure_resonance, read_sweep

CORNERS = ("tt", "slow_cold", "fast_hot")
RESPONSE_CODES = (0, 16, 31)
FC_BAND_PCT = 3.0
THD_LIMIT_PCT = 1.0
DR_AGREEMENT_DB = 0.5
READOUT_V_PER_A = 1e6  # the dr bench's noiseless read-out, 1 V per uA
NOISE_LOW_HZ = 100.0
NOISE_HIGH_HZ = 10e3

SWEEP_NAME = re.compile(r"^search_code(\d+)\.txt$")
RECORDS_COMMIT = re.compile(r"^#.*\bcommit ([^,]+),")
EXTRACTED_CORE = "* resonator, extracted by Magic"

SIZE_INCHES = (6.4, 4.0)
DPI = 100
CAPTION_SIZE = 7
CORNER_STYLES = {"tt": ("tab:blue", "o"), "slow_cold": ("tab:green", "v"), "fast_hot": ("tab:red", "^")}


class PlotError(ValueError):
    pass


# RUN FOLDER

def read_commit(run: Path) -> str:
    try:
        return read_run_commit(run)
    except RecordError as error:
        raise PlotError(str(error)) from None


def read_values(run: Path) -> dict[tuple[str, str], float]:
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"no {path}")
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        missing = {"row", "where", "value"} - set(table.fieldnames or ())
        if missing:
            raise PlotError(f"{path}: no column {', '.join(sorted(missing))}")
        values = {}
        for number, line in enumerate(table, start=2):
            try:
                values[line["row"], line["where"]] = float(line["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number}: not a number in {line['value']!r}") from None
    return values


def row_value(values: dict, row: str, where: str) -> float:
    if (row, where) not in values:
        raise PlotError(f"values.csv has no row {row} at {where}")
    found = values[row, where]
    if not math.isfinite(found):
        raise PlotError(f"values.csv gives {found} for row {row} at {where}")
    return found


def bench_folder(run: Path, bench: str, corner: str) -> Path:
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"no folder {folder}: the run has no {bench} bench at {corner}")
    return folder


def core_view(folders: list[Path]) -> str:
    views = set()
    for folder in folders:
        path = folder / "cells.spice"
        if not path.is_file():
            raise PlotError(f"no {path}, so the core's netlist is unknown")
        views.add("extracted core" if EXTRACTED_CORE in path.read_text(errors="replace") else "schematic core")
    if len(views) != 1:
        raise PlotError(f"the benches mix an extracted and a schematic core: {', '.join(map(str, folders))}")
    return views.pop()


def read_log_number(path: Path, name: str) -> float:
    if not path.is_file():
        raise PlotError(f"no {path}")
    found = re.findall(rf"^{name} = (\S+)\s*$", path.read_text(errors="replace"), re.M)
    if not found:
        raise PlotError(f"{path} does not print {name}")
    try:
        number = float(found[-1])
    except ValueError:
        raise PlotError(f"{path}: {name} is not a number ({found[-1]!r})") from None
    if not math.isfinite(number) or number <= 0:
        raise PlotError(f"{path}: {name} = {number}")
    return number


def read_checked_sweep(path: Path) -> tuple[np.ndarray, np.ndarray]:
    try:
        frequency, magnitude = read_sweep(path)
        check_sweep(frequency, magnitude)
    except SweepError as error:
        message = str(error)
        raise PlotError(message if str(path) in message else f"{path}: {message}") from None
    return frequency, magnitude


# TRIM SWEEPS

def read_trim_sweeps(folder: Path) -> dict[int, tuple[np.ndarray, np.ndarray]]:
    sweeps = {}
    for path in sorted(folder.iterdir()):
        match = SWEEP_NAME.match(path.name)
        if match:
            sweeps[int(match.group(1))] = read_checked_sweep(path)
    missing = [code for code in RESPONSE_CODES if code not in sweeps]
    if missing:
        raise PlotError(f"{folder} has no sweep at code {', '.join(map(str, missing))}")
    return sweeps


def centre_by_code(folder: Path) -> dict[int, float]:
    centres = {}
    for code, (frequency, magnitude) in read_trim_sweeps(folder).items():
        try:
            centres[code] = measure_resonance(frequency, magnitude).centre_hz
        except SweepError as error:
            raise PlotError(f"{folder / f'search_code{code}.txt'}: {error}") from None
    return dict(sorted(centres.items()))


# THD AT THE TEST LEVEL

def read_thd_points(folders: dict[str, Path], values: dict) -> dict[str, tuple[float, float]]:
    return {corner: (read_log_number(folder / "run.log", "input_bias_na") / 4, row_value(values, "thd", corner))
            for corner, folder in folders.items()}


# NOISE AND SIGNAL

@dataclass(frozen=True)
class NoiseFigures:
    frequency: np.ndarray
    density_pa: np.ndarray  # pA/sqrt(Hz) at the output
    signal_frequency: np.ndarray
    signal_na: np.ndarray  # rms output at the test level
    centre_hz: float
    peak_signal_na: float
    noise_pa: float
    dr_db: float


def integrated_noise(frequency: np.ndarray, density: np.ndarray) -> float:
    power = density ** 2
    return math.sqrt(float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))


def read_noise(folder: Path) -> NoiseFigures:
    frequency, density = read_checked_sweep(folder / "noise_spectrum.txt")
    if frequency[0] > NOISE_LOW_HZ * 1.001 or frequency[-1] < NOISE_HIGH_HZ * 0.999:
        raise PlotError(f"{folder / 'noise_spectrum.txt'} spans {frequency[0]:g} Hz to {frequency[-1]:g} Hz, "
                        f"not {NOISE_LOW_HZ:g} Hz to {NOISE_HIGH_HZ:g} Hz")
    inside = (frequency >= NOISE_LOW_HZ * 0.999) & (frequency <= NOISE_HIGH_HZ * 1.001)
    frequency, density_a = frequency[inside], density[inside] / READOUT_V_PER_A

    signal_frequency, gain = read_checked_sweep(folder / "signal_gain.txt")
    try:
        resonance = measure_resonance(signal_frequency, gain / READOUT_V_PER_A)
    except SweepError as error:
        raise PlotError(f"{folder / 'signal_gain.txt'}: {error}") from None

    # The test level is the THD bench's, a quarter of the input stage's bias, as a sine.
    peak_input = read_log_number(folder / "run.log", "input_bias_na") * 1e-9 / 4
    signal = gain / READOUT_V_PER_A * peak_input / math.sqrt(2)
    peak_signal = resonance.peak * peak_input / math.sqrt(2)
    noise = integrated_noise(frequency, density_a)

    return NoiseFigures(
        frequency=frequency,
        density_pa=density_a * 1e12,
        signal_frequency=signal_frequency,
        signal_na=signal * 1e9,
        centre_hz=resonance.centre_hz,
        peak_signal_na=peak_signal * 1e9,
        noise_pa=noise * 1e12,
        dr_db=20 * math.log10(peak_signal / noise),
    )


# RECORDS

def read_record(path: Path, columns: tuple[str, ...]) -> tuple[str, dict[str, np.ndarray]]:
    if not path.is_file():
        raise PlotError(f"no {path}: make records writes it")
    lines = path.read_text().splitlines()
    notes = [line for line in lines if line.startswith("#")]
    commits = [match.group(1).strip() for match in map(RECORDS_COMMIT.match, notes) if match]
    if not commits:
        raise PlotError(f"{path} does not name the commit that made it")

    table = list(csv.reader(line for line in lines if line.strip() and not line.startswith("#")))
    if not table or tuple(word.strip() for word in table[0]) != columns:
        raise PlotError(f"{path}: expected the columns {','.join(columns)}")
    if len(table) < 3:
        raise PlotError(f"{path}: fewer than two rows of data")
    for row in table[1:]:
        if len(row) != len(columns):
            raise PlotError(f"{path}: the row {','.join(row)} does not have {len(columns)} values")
    try:
        data = np.array([[float(word) for word in row] for row in table[1:]])
    except ValueError:
        raise PlotError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: a value is NaN or infinite")
    return commits[0], {name: data[:, index] for index, name in enumerate(columns)}


# DRAWING

def new_figure(right=0.96) -> Figure:
    figure = Figure(figsize=SIZE_INCHES, dpi=DPI)
    figure.subplots_adjust(left=0.12, right=right, top=0.95, bottom=0.2)
    return figure


def plain_log_ticks(axis, limits) -> None:
    low, high = sorted(limits)
    decades = range(math.floor(math.log10(low)), math.ceil(math.log10(high)) + 1)
    for mantissas in ((1, 2, 5), (1, 2, 3, 5), range(1, 10)):
        ticks = [mantissa * 10.0 ** decade for decade in decades for mantissa in mantissas]
        ticks = [tick for tick in ticks if low <= tick <= high]
        if len(ticks) >= 4:
            break
    axis.set_major_locator(FixedLocator(ticks))
    axis.set_major_formatter(FuncFormatter(lambda tick, _: f"{tick:g}"))
    axis.set_minor_formatter(NullFormatter())


def save(figure: Figure, caption: str, path: Path) -> Figure:
    figure.text(0.01, 0.015, caption, fontsize=CAPTION_SIZE, color="0.3", wrap=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    return figure


def draw_response(path: Path, sweeps: dict, caption: str) -> Figure:
    figure = new_figure()
    axes = figure.add_subplot()
    for code in RESPONSE_CODES:
        frequency, magnitude = sweeps[code]
        axes.semilogx(frequency, 20 * np.log10(magnitude), label=f"code {code}")
    axes.axvline(TARGET_HZ, color="0.5", linestyle="--", linewidth=1, label="1 kHz")
    plain_log_ticks(axes.xaxis, axes.get_xlim())
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|IOUT/IIN| (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    return save(figure, caption, path)


def draw_fc_code(path: Path, model: dict, centres: dict, caption: str) -> Figure:
    figure = new_figure()
    axes = figure.add_subplot()
    axes.axhspan(TARGET_HZ * (1 - FC_BAND_PCT / 100), TARGET_HZ * (1 + FC_BAND_PCT / 100), color="0.9",
                 label=f"1 kHz \u00b1{FC_BAND_PCT:g} %")
    axes.axhline(TARGET_HZ, color="0.5", linestyle="--", linewidth=1)
    axes.plot(model["code"], model["fc_hz"], color="black", linewidth=1.2, label="model, tt")
    for corner, found in centres.items():
        colour, marker = CORNER_STYLES[corner]
        axes.plot(list(found), list(found.values()), linestyle="none", marker=marker, color=colour,
                  label=f"transistors, {corner}")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Centre frequency (Hz)")
    axes.set_xlim(-1, 32)
    axes.set_xticks([*range(0, 32, 4), 31])
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    return save(figure, caption, path)


def draw_thd_level(path: Path, model: dict, points: dict, caption: str) -> Figure:
    figure = new_figure()
    axes = figure.add_subplot()
    axes.loglog(model["ipk_na"], model["thd_pct"], color="black", linewidth=1.2, label="model, tt")
    axes.axhline(THD_LIMIT_PCT, color="tab:red", linestyle="--", linewidth=1, label=f"limit {THD_LIMIT_PCT:g} %")
    for corner, (level, thd) in points.items():
        colour, marker = CORNER_STYLES[corner]
        axes.plot([level], [thd], linestyle="none", marker=marker, color=colour, label=f"transistors, {corner}")
    plain_log_ticks(axes.xaxis, axes.get_xlim())
    plain_log_ticks(axes.yaxis, axes.get_ylim())
    axes.set_xlabel("Input peak (nA)")
    axes.set_ylabel("THD (%)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    return save(figure, caption, path)


def draw_noise(path: Path, noise: NoiseFigures, caption: str) -> Figure:
    figure = new_figure(right=0.88)
    axes = figure.add_subplot()
    axes.loglog(noise.frequency, noise.density_pa, color="tab:blue", label="output noise")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (pA/\u221aHz)", color="tab:blue")
    axes.grid(True, which="both", alpha=0.3)

    signal_axes = axes.twinx()
    signal_axes.loglog(noise.signal_frequency, noise.signal_na, color="tab:orange", linestyle="--",
                       label="signal at the test level")
    signal_axes.plot([noise.centre_hz], [noise.peak_signal_na], marker="o", color="tab:orange", linestyle="none")
    signal_axes.annotate(f"{noise.peak_signal_na:.3g} nA rms at {noise.centre_hz:.0f} Hz",
                         (noise.centre_hz, noise.peak_signal_na), textcoords="offset points", xytext=(8, 4),
                         fontsize=8)
    signal_axes.set_ylim(top=noise.peak_signal_na * 2)
    signal_axes.set_ylabel("Output signal (nA rms)", color="tab:orange")

    # The twin's log scale resets the shared frequency axis, so every axis is ticked last.
    axes.set_xlim(NOISE_LOW_HZ, NOISE_HIGH_HZ)
    plain_log_ticks(axes.xaxis, axes.get_xlim())
    plain_log_ticks(axes.yaxis, axes.get_ylim())
    plain_log_ticks(signal_axes.yaxis, signal_axes.get_ylim())

    lines = axes.get_lines()[:1] + signal_axes.get_lines()[:1]
    axes.legend(lines, [line.get_label() for line in lines], fontsize=8, loc="lower left")
    return save(figure, caption, path)


# MAIN

def make_plots(run: Path, records: Path, out: Path) -> list[Path]:
    commit = read_commit(run)
    values = read_values(run)

    trim_folders = {corner: bench_folder(run, "trim", corner) for corner in CORNERS}
    thd_folders = {corner: bench_folder(run, "thd", corner) for corner in CORNERS}
    dr_folder = bench_folder(run, "dr", "tt")

    sweeps = read_trim_sweeps(trim_folders["tt"])
    response_view = core_view([trim_folders["tt"]])
    centres = {corner: centre_by_code(folder) for corner, folder in trim_folders.items()}
    trim_view = core_view(list(trim_folders.values()))

    thd_points = read_thd_points(thd_folders, values)
    thd_view = core_view(list(thd_folders.values()))

    noise = read_noise(dr_folder)
    noise_view = core_view([dr_folder])
    reported = row_value(values, "dr", "tt")
    if abs(noise.dr_db - reported) > DR_AGREEMENT_DB:
        raise PlotError(f"the noise spectrum in {dr_folder} gives {noise.dr_db:.2f} dB of dynamic range, "
                        f"but the run's dr row at tt is {reported:.2f} dB")

    codes_commit, codes = read_record(records / "codes.csv", ("code", "fc_hz", "q", "peak"))
    thd_commit, thd_level = read_record(records / "thd_level.csv", ("ipk_na", "thd_pct"))

    out.mkdir(parents=True, exist_ok=True)
    draw_response(out / "response.png", sweeps, f"signoff run on {commit}, tt, {response_view}")
    draw_fc_code(out / "fc_code.png", codes, centres,
                 f"Points: signoff run on {commit}, {trim_view}. Line: model, make records on {codes_commit}.")
    draw_thd_level(out / "thd_level.png", thd_level, thd_points,
                   f"Points: signoff run on {commit}, {thd_view}, input peak a quarter of the input stage's bias. "
                   f"Line: model, make records on {thd_commit}.")
    draw_noise(out / "noise.png", noise,
               f"signoff run on {commit}, tt, {noise_view}. Output noise from {NOISE_LOW_HZ:g} Hz to "
               f"{NOISE_HIGH_HZ / 1e3:g} kHz {noise.noise_pa:.1f} pA rms, signal {noise.peak_signal_na:.2f} nA rms, "
               f"dynamic range {noise.dr_db:.1f} dB.")
    return [out / name for name in ("response.png", "fc_code.png", "thd_level.png", "noise.png")]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="plots.run")
    parser.add_argument("--run", default="build/signoff/wailog", help="folder of the full sign-off run")
    parser.add_argument("--records", default="build/records", help="folder of the model's records")
    parser.add_argument("--out", default="doc/plots", help="folder for the figures")
    args = parser.parse_args(argv)

    try:
        written = make_plots(Path(args.run), Path(args.records), Path(args.out))
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"plots: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
