import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from trim.ngspice import BenchFiles, SimulationError, prepare_run_dir, run_batch
from trim.search import run_command

CASES = tuple(range(1, 13))
CASE_BODY = Path(__file__).resolve().parent.parent / "benches" / "startup_case.inc"
SETTLE_PATTERN = re.compile(r"^settle_case_ms = (\S+)$")
VERDICT_PATTERN = re.compile(r"not judged|dead operating point")

# The deck runs a case that stops with "timestep too small" once more and refuses it if
# that run stops too, so the first stop's message is not the case's failure.
RETRY_PATTERN = re.compile(r"^tran simulation\(s\) aborted$")


# CASE DECKS
# Each case is its own ngspice run of one thread, and all cases run side by side: as one
# deck the first seven took 21 to 30 minutes a corner, against the sign-off's 30 minutes a run.

def case_deck(files: BenchFiles, case: int) -> Path:
    lines = [
        f"* wailog start-up case {case}",
        f".include {files.header}",
        f".include {files.netlist}",
        f".include {files.ip_dir / 'wailog_channel.spice'}",
        f".param code=16 ipk=0 fsig=1k case={case}",
        f".include {files.fixture}",
        f".include {CASE_BODY}",
        ".end",
    ]
    path = files.run_dir / f"startup_case{case}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_case(files: BenchFiles, case: int) -> float:
    deck = case_deck(files, case)
    try:
        lines = run_batch(deck, files.temperature, tolerated=RETRY_PATTERN)
    except SimulationError as error:
        log = deck.with_suffix(".log")
        verdicts = [line.strip() for line in log.read_text(errors="replace").splitlines()
                    if VERDICT_PATTERN.search(line)] if log.is_file() else []
        raise SimulationError(f"case {case}: {verdicts[0] if verdicts else error}") from None
    return settle_time(lines, case)


def settle_time(lines, case: int) -> float:
    values = [match.group(1) for match in (SETTLE_PATTERN.match(line.strip()) for line in lines) if match]
    if len(values) != 1:
        raise SimulationError(f"case {case} printed {len(values)} settling times, expected one")
    try:
        value = float(values[0])
    except ValueError:
        raise SimulationError(f"case {case} printed a settling time that is not a number: {values[0]!r}") from None
    if not 0.0 <= value < 1e3:
        raise SimulationError(f"case {case} printed a settling time of {value} ms")
    return value


# WORST CASE

def startup_figures(settle_ms: dict) -> dict:
    missing = [case for case in CASES if case not in settle_ms]
    if missing:
        raise SimulationError(f"cases {missing} were not judged")
    worst = max(CASES, key=lambda case: settle_ms[case])
    figures = {"settle_ms": settle_ms[worst], "worst_case": worst}
    figures.update({f"case{case}_ms": settle_ms[case] for case in CASES})
    return figures


def run_startup(files: BenchFiles) -> dict:
    files.run_dir.mkdir(parents=True, exist_ok=True)
    prepare_run_dir(files.run_dir)
    with ThreadPoolExecutor(max_workers=len(CASES)) as pool:
        jobs = {case: pool.submit(run_case, files, case) for case in CASES}
        settle_ms, problems = {}, []
        for case, job in jobs.items():
            try:
                settle_ms[case] = job.result()
            except (SimulationError, OSError) as error:
                problems.append(str(error))
    if problems:
        raise SimulationError(f"{len(problems)} of {len(CASES)} cases not judged, no figure: " + "; ".join(problems))
    return startup_figures(settle_ms)


def main() -> int:
    return run_command("analysis.startup", run_startup, (SimulationError, OSError))


if __name__ == "__main__":
    sys.exit(main())
