from dataclasses import dataclass
from pathlib import Path

from analysis.loopgain import LoopGainError, read_raw
from analysis.thd import PERIODS, read_waveform
from model.deck import model_subckt
from records.measure import RecordError
from trim.ngspice import BenchFiles, ChannelSession, SimulationError, pdk_root

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "fixture.inc"
TEMPERATURE_C = 27.0
VDD = 1.2
SETTLING_PERIODS = 10
# The model's THD under the class-A limit is integration error that falls with the step
# (0.26 % at the test level with 400 points a period), so the records run 2000.
POINTS_PER_PERIOD = 2000
FALLBACK = "Transient op started"


@dataclass(frozen=True)
class Source:
    header: Path
    netlist: Path
    parameters: dict
    osdi: Path


@dataclass(frozen=True)
class OperatingPoint:
    vdd: float
    temperature_c: float
    v_ibias: float


# The model's OSDI must be loaded before the deck is parsed, so it goes into the folder's
# .spiceinit beside the kit's lines, and prepare_run_dir keeps that file.
def model_files(source: Source, run_dir: Path, parameters=None) -> BenchFiles:
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "wailog_channel.spice").write_text(model_subckt(parameters or source.parameters))
    kit = (pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (run_dir / ".spiceinit").write_text(kit.rstrip("\n") + f"\nosdi '{source.osdi}'\n")
    return BenchFiles(header=source.header, netlist=source.netlist, ip_dir=run_dir, fixture=FIXTURE,
                      run_dir=run_dir, temperature=TEMPERATURE_C)


# SESSION
# When every homotopy fails, ngspice falls back to a transient op, which on the model can end
# in a dead state without an error, so a model session refuses it.
class ModelSession(ChannelSession):
    def __init__(self, files: BenchFiles, name: str, code: int, temperature=None):
        super().__init__(files, name, code, temperature)
        if FALLBACK in (files.run_dir / f"{name}_start.log").read_text(errors="replace"):
            self.close()
            raise SimulationError(f"the start op needed ngspice's transient fallback (see {name}_start.log)")

    def wait_for_marker(self) -> list[str]:
        lines = super().wait_for_marker()
        if any(FALLBACK in line for line in lines):
            raise SimulationError(f"the op needed ngspice's transient fallback (see {self.log.name})")
        return lines

    # Supply, temperature probe and V(IBIAS) from the start op at code 16.
    def operating_point(self) -> OperatingPoint:
        try:
            vectors = read_raw(self.files.run_dir / f"{self.name}_start.raw")
            point = OperatingPoint(*(vectors[node][0].real for node in ("v(vdd)", "v(tsense)", "v(ibias)")))
        except LoopGainError as error:
            raise RecordError(f"start op of {self.name}: {error}") from None
        except KeyError as error:
            raise RecordError(f"start op of {self.name} holds no {error}") from None
        if abs(point.vdd - VDD) > 1e-3 or abs(point.temperature_c - TEMPERATURE_C) > 1e-3:
            raise RecordError(f"start op of {self.name} ran at {point.vdd:g} V and {point.temperature_c:g} C, "
                              f"not {VDD:g} V and {TEMPERATURE_C:g} C")
        return point


# TRANSIENT AT ONE LEVEL
# Ten settling and ten analysed periods, as the transistor bench runs them, on the grid of
# POINTS_PER_PERIOD.

def transient(session: ChannelSession, code: int, ipk: float, fsig: float, output: str):
    period = 1.0 / fsig
    step = period / POINTS_PER_PERIOD
    stop = (SETTLING_PERIODS + PERIODS) * period
    (session.files.run_dir / output).unlink(missing_ok=True)
    session.send([
        f"alterparam code={code}",
        f"alterparam ipk={ipk:.9g}",
        f"alterparam fsig={fsig:.9g}",
        "reset",
        f"tran {step:.9g} {stop:.9g} {SETTLING_PERIODS * period:.9g} {step:.9g}",
        "linearize i(vmeas)",
        f"wrdata {output} i(vmeas)",
    ])
    session.check_run(session.wait_for_marker(), output, TEMPERATURE_C)

    time, value = read_waveform(str(session.files.run_dir / output))
    span = PERIODS * period
    if abs((time[-1] - time[0]) - span) > 0.01 * span:
        raise RecordError(f"{output} spans {time[-1] - time[0]:.4g} s, not {PERIODS} periods of {fsig:.4g} Hz")
    return time, value

