import argparse
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from analysis.thd import WaveformError, thd_percent
from model.bench import OSDI, ModelBenchError, check_model_build
from records.channel import ROOT, ModelSession, Source, model_files, transient
from records.measure import (RecordError, draw_parts, fitted_offset, input_bias, largest_deviation, law_deviation,
                             limit_level, mismatch_spread, part_statistics, read_parameters, read_run_commit)
from records.report import Record, write_csv_files, write_document
from trim.ngspice import SimulationError
from trim.procedure import CODE_MAX, CODE_MIN, SweepError
from trim.search import measure, trim_channel

OUT = ROOT / "build" / "records"
DOCUMENT = ROOT / "doc" / "records.rst"
WORKERS = 3
CODE = 16

LEVEL_SHARES = (0.1, 0.2, 0.25, 0.3, 0.4, 0.45, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
TEST_SHARE = 0.25
THD_LIMIT_PCT = 1.0
INPUT_DESIGN = 1.5 * 44 / 64 * 20e-9  # the transistor bench's design class-A bias at 27 C

TRIM_TEMPERATURE = 27.0
DRIFT_TEMPERATURES = tuple(float(temperature) for temperature in range(0, 71, 10))

PART_COUNT = 200
PART_SEED = 1
FC_LIMIT_PCT = 3.0
FC_ROW = "fc_untrimmed_mismatch"
Q_ROW = "q_trimmed_mismatch"

FAILURES = (RecordError, SimulationError, SweepError, WaveformError, ModelBenchError, OSError, ValueError)


# THD AGAINST LEVEL

def thd_record(source: Source, folder: Path) -> Record:
    files = model_files(source, folder)
    with ModelSession(files, "thd", CODE) as session:
        centre = measure(session, CODE).centre_hz
        point = session.operating_point()
        i_in = input_bias(source.parameters, point.v_ibias, point.temperature_c, CODE)
        if not 0.5 < i_in / INPUT_DESIGN < 2.0:
            raise RecordError(f"I_in of {i_in * 1e9:.3g} nA lies outside half to twice the design "
                              f"{INPUT_DESIGN * 1e9:.3g} nA")
        rows = []
        for index, share in enumerate(LEVEL_SHARES):
            time, value = transient(session, CODE, share * i_in, centre, f"thd_level_{index}.txt")
            rows.append({"share": share, "ipk_na": share * i_in * 1e9, "thd_pct": thd_percent(time, value),
                         "test": share == TEST_SHARE})

    test = next(row for row in rows if row["test"])
    record = Record("thd", folder, {"fc_hz": centre, "i_in_na": i_in * 1e9, "test_na": test["ipk_na"],
                                    "test_thd_pct": test["thd_pct"]}, rows)
    try:
        record.figures["limit_na"] = limit_level([row["ipk_na"] for row in rows], [row["thd_pct"] for row in rows],
                                                 THD_LIMIT_PCT)
    except RecordError as error:
        record.error = str(error)
    return record


# RESPONSE AT EVERY CODE

def codes_record(source: Source, folder: Path) -> Record:
    files = model_files(source, folder)
    with ModelSession(files, "codes", CODE) as session:
        resonances = [measure(session, code) for code in range(CODE_MIN, CODE_MAX + 1)]

    codes = list(range(CODE_MIN, CODE_MAX + 1))
    centres = [resonance.centre_hz for resonance in resonances]
    n_offset = source.parameters["n_offset"]
    deviations = law_deviation(codes, centres, n_offset)
    rows = [{"code": code, "fc_hz": resonance.centre_hz, "q": resonance.q, "peak": resonance.peak,
             "law_pct": float(deviation)} for code, resonance, deviation in zip(codes, resonances, deviations)]
    worst = max(rows, key=lambda row: abs(row["law_pct"]))
    qs = [row["q"] for row in rows]
    figures = {"n_offset": n_offset, "fitted_offset": fitted_offset(codes, centres),
               "law_pct": worst["law_pct"], "law_code": worst["code"],
               "span": centres[-1] / centres[0], "law_span": (n_offset + CODE_MAX) / (n_offset + CODE_MIN),
               "q_min": min(qs), "q_max": max(qs)}
    return Record("codes", folder, figures, rows)


# DRIFT

def drift_record(source: Source, folder: Path) -> Record:
    files = model_files(source, folder)
    with ModelSession(files, "drift", CODE, TRIM_TEMPERATURE) as session:
        result = trim_channel(session, TRIM_TEMPERATURE)
        rows = [{"temp_c": temperature, "fc_hz": measure(session, result.code, temperature).centre_hz}
                for temperature in DRIFT_TEMPERATURES]

    trimmed = result.centre_hz
    for row in rows:
        row["drift_pct"] = (row["fc_hz"] - trimmed) / trimmed * 100.0
    figures = {"code": result.code, "fc_trimmed_hz": trimmed, "trim_err_pct": result.error_pct,
               "drift_pct": largest_deviation(trimmed, [row["fc_hz"] for row in rows])}
    return Record("drift", folder, figures, rows)


# TRIM ON SIMULATED PARTS
# Each part is the model with r_g and r_q scaled, in its own folder under its worker's.

def run_parts(source: Source, folder: Path, parts: list[tuple[int, float, float]]) -> list[dict]:
    rows = []
    for number, scale_g, scale_q in parts:
        parameters = dict(source.parameters, r_g=source.parameters["r_g"] * scale_g,
                          r_q=source.parameters["r_q"] * scale_q)
        row = {"part": number, "scale_g": scale_g, "scale_q": scale_q}
        try:
            files = model_files(source, folder / f"part_{number:03d}", parameters)
            with ModelSession(files, "part", CODE) as session:
                result = trim_channel(session)
            row.update(code=result.code, fc_hz=result.centre_hz, err_pct=result.error_pct)
        except FAILURES as error:
            row["error"] = str(error)
        rows.append(row)
    return rows


def parts_record(folder: Path, spread: dict, rows: list[dict]) -> Record:
    rows = sorted(rows, key=lambda row: row["part"])
    done = [row for row in rows if "error" not in row]
    failed = [row for row in rows if "error" in row]
    figures = dict(spread, count=len(rows), failed=len(failed))
    if done:
        figures.update(part_statistics([row["err_pct"] for row in done], [row["code"] for row in done], FC_LIMIT_PCT))
        figures["worst_part"] = done[figures["worst_part"]]["part"]
    record = Record("parts", folder, figures, rows)
    if failed:
        first = failed[0]
        record.error = f"{len(failed)} of {len(rows)} parts did not trim, the first (part {first['part']}): {first['error']}"
    return record


def draw_spread(values: Path) -> dict:
    sigma_g = mismatch_spread(values, FC_ROW)
    sigma_q = mismatch_spread(values, Q_ROW, required=False)
    return {"values": values, "sigma_g": sigma_g, "sigma_q": sigma_q,
            "draws": draw_parts(PART_COUNT, sigma_g, sigma_q, PART_SEED)}


# RUN

def guarded(function, name: str, source: Source, folder: Path) -> Record:
    try:
        return function(source, folder)
    except FAILURES as error:
        return Record(name, folder, error=str(error))


def run_commit() -> str:
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()

    changed = git("status", "--porcelain")
    return git("rev-parse", "--short", "HEAD") + (" with uncommitted changes" if changed else "")


def clear_outputs() -> None:
    for name in ("thd", "codes", "drift", "parts"):
        shutil.rmtree(OUT / name, ignore_errors=True)
    for name in ("thd_level.csv", "codes.csv", "drift.csv", "parts.csv"):
        (OUT / name).unlink(missing_ok=True)


def run_records(source: Source, values: Path) -> list[Record]:
    try:
        spread = draw_spread(values)
    except RecordError as error:
        spread = {"error": str(error)}

    singles = {"thd": thd_record, "codes": codes_record, "drift": drift_record}
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {name: pool.submit(guarded, function, name, source, OUT / name) for name, function in singles.items()}
        workers = []
        if "draws" in spread:
            numbered = [(number + 1, *draw) for number, draw in enumerate(spread["draws"])]
            workers = [pool.submit(run_parts, source, OUT / "parts" / f"worker_{index + 1}", numbered[index::WORKERS])
                       for index in range(WORKERS)]

        records = []
        for name, job in jobs.items():
            try:
                records.append(job.result())
            except Exception as error:
                records.append(Record(name, OUT / name, error=f"worker stopped: {error!r}"))

        if "error" in spread:
            records.append(Record("parts", OUT / "parts", error=spread["error"]))
            return records
        rows, lost = [], []
        for index, job in enumerate(workers):
            try:
                rows += job.result()
            except Exception as error:
                lost.append(f"worker {index + 1} stopped: {error!r}")
        spread = {key: value for key, value in spread.items() if key != "draws"}
        record = parts_record(OUT / "parts", spread, rows)
        if lost:
            record.error = "; ".join(lost + ([record.error] if record.error else []))
        records.append(record)
    return records


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="records.run")
    parser.add_argument("--run", required=True, help="folder of the full sign-off run")
    parser.add_argument("--values", help="values.csv with the mismatch samples, by default the run's own")
    args = parser.parse_args(argv)

    run = Path(args.run).resolve()
    model_folder = run / "spec" / "model" / "tt"
    values = Path(args.values).resolve() if args.values else run / "spec" / "values.csv"
    try:
        check_model_build()
        for path in (model_folder / "header.spice", model_folder / "cells.spice"):
            if not path.is_file():
                raise RecordError(f"no {path.name} in {model_folder}: the run has no tt model bench")
        parameters = read_parameters(model_folder / "model_parameters.txt")
        commit = run_commit()
        sign_off_commit = read_run_commit(run)

        # The run loads its own copy of the OSDI, so a make model meanwhile cannot change it.
        OUT.mkdir(parents=True, exist_ok=True)
        clear_outputs()
        osdi = shutil.copy2(OSDI, OUT / OSDI.name)
    except (RecordError, ModelBenchError, subprocess.CalledProcessError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    source = Source(model_folder / "header.spice", model_folder / "cells.spice", parameters, Path(osdi))
    records = run_records(source, values)
    write_csv_files(OUT, records, commit)
    write_document(DOCUMENT, records, commit, model_folder, sign_off_commit)

    for record in records:
        print(f"{record.name}: {'failed: ' + record.error if record.error else 'done'}")
    return 1 if any(record.error for record in records) else 0


if __name__ == "__main__":
    sys.exit(main())
