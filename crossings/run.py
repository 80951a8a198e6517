import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from trim.ngspice import ERROR_PATTERN, ngspice_environment, pdk_root, prepare_run_dir

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "wailog.toml"
FIGURE_PATTERN = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
CODE_PATTERN = re.compile(r"^(\.param\b.*?\bcode\s*=\s*)(\S+)", re.IGNORECASE | re.MULTILINE)
VOID_PATTERN = re.compile(r"no figure")
SEED = 1
WORKERS = 2


class CrossingError(ValueError):
    pass


# CROSSINGS
# Each is a sign-off corner with one or two of its settings moved. The passives of
# slow_cold and fast_hot stay at that corner's wcs or bcs.
@dataclass(frozen=True)
class Crossing:
    name: str
    corner: str
    changes: dict
    benches: tuple
    code: int | None = None


CROSSINGS = (
    Crossing("ss_70c", "slow_cold", {"temp": 70}, ("op", "trim_dac", "thd")),
    Crossing("ff_1v08", "fast_hot", {"vdd": 1.08}, ("op", "trim_dac", "thd")),
    Crossing("tt_cap_wcs", "tt", {"cap": "wcs"}, ("op", "trim_dac", "thd")),
    Crossing("tt_cap_bcs", "tt", {"cap": "bcs"}, ("op", "trim_dac", "thd")),
    Crossing("ff_1v08_code0", "fast_hot", {"vdd": 1.08}, ("op",), code=0),
    Crossing("ff_1v08_code31", "fast_hot", {"vdd": 1.08}, ("op",), code=31),
    Crossing("tt_code0", "tt", {}, ("thd",), code=0),
    Crossing("tt_code31", "tt", {}, ("thd",), code=31),
)


@dataclass
class Result:
    crossing: str
    bench: str
    figures: dict = field(default_factory=dict)
    failure: str = ""


# CONFIGURATION
def load_config(path=CONFIG):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    included = config.get("include")
    if included:
        with open(ROOT / included, "rb") as handle:
            extra = tomllib.load(handle)
        for key, value in extra.items():
            if isinstance(value, list) and isinstance(config.get(key), list):
                config[key] = config[key] + value
            else:
                config.setdefault(key, value)
    return config


def corner_settings(config, crossing):
    corners = {corner["name"]: corner for corner in config["corner"]}
    if crossing.corner not in corners:
        raise CrossingError(f"no corner {crossing.corner}")
    settings = {"res": "typ", "cap": "typ", "hbt": "typ"}
    settings.update(corners[crossing.corner])
    settings.update(crossing.changes)
    return settings


def expected_figures(config, bench):
    names = {spec["figure"].split(".", 1)[1] for spec in config["spec"] if spec["figure"].startswith(bench + ".")}
    return sorted(names)


def limits(config, bench, figure):
    windows = []
    for spec in config["spec"]:
        if spec["figure"] == f"{bench}.{figure}" and not spec.get("stretch") and "samples" not in spec:
            windows.append((spec.get("min"), spec.get("max")))
    return windows[0] if windows else (None, None)


# DECK
def header(settings, options, models):
    process = settings["process"]
    sections = [
        ("cornerMOSlv.lib", f"mos_{process}"),
        ("cornerMOShv.lib", f"mos_{process}"),
        ("cornerRES.lib", f"res_{settings['res']}"),
        ("cornerCAP.lib", f"cap_{settings['cap']}"),
        ("cornerHBT.lib", f"hbt_{settings['hbt']}"),
        ("cornerDIO.lib", f"dio_{process}"),
    ]
    lines = [f"* {process}, {settings['vdd']} V, {settings['temp']} C, res {settings['res']}, cap {settings['cap']}, hbt {settings['hbt']}"]
    lines += [f".lib {models / name} {section}" for name, section in sections]
    lines += [f".option seed={SEED} {options}", f".temp {settings['temp']}", f".param vdd={settings['vdd']}"]
    return "\n".join(lines) + "\n"


def set_code(text, code):
    changed, count = CODE_PATTERN.subn(lambda match: f"{match.group(1)}{code}", text)
    if count != 1:
        raise CrossingError(f"expected one .param code line in the deck, found {count}")
    return changed


# A drawn cell runs from its extraction, as in sign-off; `signoff extract` writes it. A
# [[cell]] entry may also give its own schematic, a file or a list of files.
def schematic_files(config, extracted=ROOT / "build" / "extracted"):
    library = config["library"]
    cells = {cell["name"]: cell for cell in config.get("cell", [])}
    files = []
    for cell in library["cells"]:
        entry = cells.get(cell, {})
        if entry.get("layout"):
            path = extracted / f"{cell}.spice"
            if not path.is_file():
                raise CrossingError(f"no extraction of {cell} at {path}: run signoff extract first")
            files.append(path)
            continue
        names = entry.get("schematic", library["schematic"])
        names = names if isinstance(names, list) else [names]
        files += [ROOT / name.format(cell=cell) for name in names]
    return files


def compose_deck(deck_text, header_text, cells_path, root, code=None):
    if code is not None:
        deck_text = set_code(deck_text, code)
    title, _, body = deck_text.partition("\n")
    body = body.replace("$ROOT", str(root))
    return f"{title}\n{header_text}.include {cells_path}\n{body}"


# FIGURES
def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_PATTERN.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def judge_run(log_text, figures, expected, returncode):
    voids = [line.strip() for line in log_text.splitlines() if VOID_PATTERN.search(line)]
    if voids:
        return voids[0]
    errors = [line.strip() for line in log_text.splitlines() if ERROR_PATTERN.search(line)]
    if errors:
        return errors[0]
    if returncode != 0:
        return f"exit status {returncode}"
    for name in expected:
        if name not in figures:
            return f"no figure {name}"
        try:
            value = float(figures[name])
        except ValueError:
            return f"garbled figure {name} = {figures[name]}"
        if not math.isfinite(value):
            return f"garbled figure {name} = {figures[name]}"
    return ""


# RUN
def run_one(config, crossing, bench_name, build):
    result = Result(crossing.name, bench_name)
    bench = {entry["name"]: entry for entry in config["bench"]}[bench_name]
    folder = Path(build).resolve() / crossing.name / bench_name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.iterdir():
        if stale.is_file():
            stale.unlink()
    try:
        settings = corner_settings(config, crossing)
        models = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
        netlist = "".join(path.read_text() + "\n" for path in schematic_files(config))
        (folder / "cells.spice").write_text(netlist)
        deck = compose_deck(
            (ROOT / bench["deck"]).read_text(),
            header(settings, config["spice"]["options"], models),
            folder / "cells.spice",
            ROOT,
            crossing.code,
        )
    except (CrossingError, OSError, KeyError) as error:
        result.failure = str(error)
        return result
    (folder / "run.sp").write_text(deck)
    prepare_run_dir(folder)

    environment = ngspice_environment()
    environment["OMP_NUM_THREADS"] = "1"
    with open(folder / "run.log", "w") as log:
        process = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    log_text = (folder / "run.log").read_text(errors="replace")
    figures = read_figures(log_text)
    returncode = process.returncode

    if "post" in bench and returncode == 0 and not VOID_PATTERN.search(log_text):
        environment.update(
            SIGNOFF_DIR=str(folder),
            SIGNOFF_CORNER=crossing.name,
            SIGNOFF_PROCESS=settings["process"],
            SIGNOFF_VDD=str(settings["vdd"]),
            SIGNOFF_TEMP=str(settings["temp"]),
            SIGNOFF_SEED=str(SEED),
        )
        post = subprocess.run(bench["post"], shell=True, cwd=ROOT, capture_output=True, text=True, env=environment)
        (folder / "post.log").write_text(post.stdout + post.stderr)
        figures.update(read_figures(post.stdout))
        if post.returncode != 0:
            lines = (post.stderr or post.stdout).strip().splitlines()
            result.failure = lines[-1] if lines else f"post exit status {post.returncode}"

    result.figures = figures
    if not result.failure:
        result.failure = judge_run(log_text, figures, expected_figures(config, bench_name), returncode)
    return result


# TABLE
def number(text):
    try:
        return f"{float(text):.4g}"
    except ValueError:
        return text


def window(low, high):
    if low is not None and high is not None:
        return f"{low} to {high}"
    if low is not None:
        return f">= {low}"
    if high is not None:
        return f"<= {high}"
    return ""


def table(config, results):
    rows = [("crossing", "bench", "figure", "value", "limit", "run")]
    for result in results:
        names = expected_figures(config, result.bench)
        status = f"failed: {result.failure}" if result.failure else "ran"
        for name in names:
            value = number(result.figures[name]) if name in result.figures else "-"
            rows.append((result.crossing, result.bench, name, value, window(*limits(config, result.bench, name)), status))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows)


def write_csv(path, config, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "bench", "figure", "value", "failure"])
        for result in results:
            for name in sorted(result.figures):
                writer.writerow([result.crossing, result.bench, name, result.figures[name], result.failure])
            if not result.figures:
                writer.writerow([result.crossing, result.bench, "", "", result.failure])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings")
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    arguments = parser.parse_args(argv)
    build = Path(arguments.out).resolve()
    build.mkdir(parents=True, exist_ok=True)
    config = load_config()

    # Transients go first so the two workers finish close together.
    jobs = [(crossing, bench) for crossing in CROSSINGS for bench in crossing.benches]
    jobs.sort(key=lambda job: job[1] != "thd")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_one, config, crossing, bench, build) for crossing, bench in jobs]
        finished = {(future.result().crossing, future.result().bench): future.result() for future in futures}
    results = [finished[(crossing.name, bench)] for crossing in CROSSINGS for bench in crossing.benches]

    write_csv(build / "results.csv", config, results)
    print(table(config, results))
    failures = [result for result in results if result.failure]
    for result in failures:
        print(f"FAILED {result.crossing} {result.bench}: {result.failure}")
    print(f"{len(results) - len(failures)} of {len(results)} runs gave their figures; logs in {build}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
