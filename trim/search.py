import sys

from trim.ngspice import BenchFiles, ChannelSession, SimulationError
from trim.procedure import CODE_MAX, CODE_MIN, TARGET_HZ, Resonance, SweepError, TrimResult, measure_resonance, search_code

UNTRIMMED_CODE = 16


def measure(session: ChannelSession, code: int, temperature=None) -> Resonance:
    try:
        return measure_resonance(*session.sweep(code, temperature))
    except SweepError as error:
        where = "" if temperature is None else f" at {temperature:g} C"
        raise SweepError(f"code {code}{where}: {error}") from error


def trim_channel(session: ChannelSession, temperature=None) -> TrimResult:
    return search_code(lambda code: measure(session, code, temperature), TARGET_HZ)


def print_figures(figures: dict) -> None:
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")


def run_search(files: BenchFiles) -> dict:
    with ChannelSession(files, "search", UNTRIMMED_CODE) as session:
        result = trim_channel(session)
        lowest = measure(session, CODE_MIN).centre_hz
        untrimmed = measure(session, UNTRIMMED_CODE).centre_hz
        highest = measure(session, CODE_MAX).centre_hz
        session.check_repeat(UNTRIMMED_CODE)

    return {
        "fc_err_pct": abs(result.error_pct),
        "fc_untrimmed_hz": untrimmed,
        "below_pct": (TARGET_HZ - lowest) / TARGET_HZ * 100.0,
        "above_pct": (highest - TARGET_HZ) / TARGET_HZ * 100.0,
        "q": result.resonances[result.code].q,
        "code": result.code,
        "fc_trimmed_hz": result.centre_hz,
    }


# A command bench prints its figures, or its error and exits non-zero.
def run_command(name: str, compute, errors: tuple) -> int:
    try:
        figures = compute(BenchFiles.from_environment())
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def main() -> int:
    return run_command("trim.search", run_search, (SimulationError, SweepError, OSError))


if __name__ == "__main__":
    sys.exit(main())
