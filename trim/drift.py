import sys

from trim.ngspice import BenchFiles, ChannelSession, SimulationError
from trim.procedure import SweepError
from trim.search import UNTRIMMED_CODE, measure, run_command, trim_channel

TRIM_TEMPERATURE = 27.0
COLD_TEMPERATURE = 0.0
HOT_TEMPERATURE = 70.0


def run_drift(files: BenchFiles) -> dict:
    with ChannelSession(files, "drift", UNTRIMMED_CODE, TRIM_TEMPERATURE) as session:
        result = trim_channel(session, TRIM_TEMPERATURE)
        trimmed = result.centre_hz
        cold = measure(session, result.code, COLD_TEMPERATURE).centre_hz
        hot = measure(session, result.code, HOT_TEMPERATURE).centre_hz
        session.check_repeat(UNTRIMMED_CODE, TRIM_TEMPERATURE)

    drift = max(abs(cold - trimmed), abs(hot - trimmed)) / trimmed * 100.0
    return {
        "drift_pct": drift,
        "fc_27_hz": trimmed,
        "fc_0_hz": cold,
        "fc_70_hz": hot,
        "code": result.code,
    }


def main() -> int:
    return run_command("trim.drift", run_drift, (SimulationError, SweepError, OSError))


if __name__ == "__main__":
    sys.exit(main())
