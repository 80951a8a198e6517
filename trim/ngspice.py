import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from analysis.loopgain import LoopGainError, read_raw
from analysis.stability import nodeset_lines
from trim.procedure import read_sweep

SWEEP = "ac dec 800 300 3500"
ERROR_PATTERN = re.compile(r"error|aborted|fatal|no such|could not|cannot|can't", re.IGNORECASE)
TEMPERATURE_PATTERN = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")
PROMPT_PATTERN = re.compile(r"^ngspice \d+ -> ")


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class BenchFiles:
    header: Path
    netlist: Path
    ip_dir: Path
    fixture: Path
    run_dir: Path
    temperature: float | None = None

    @classmethod
    def from_environment(cls, root=None) -> "BenchFiles":
        root = Path(root or os.getcwd()).resolve()
        return cls(
            header=required_path("SIGNOFF_HEADER"),
            netlist=required_path("SIGNOFF_NETLIST"),
            ip_dir=Path(os.environ.get("WAILOG_IP_DIR") or root / "ip").resolve(),
            fixture=root / "benches" / "fixture.inc",
            run_dir=required_path("SIGNOFF_DIR"),
            temperature=header_temperature(),
        )


def required_path(name: str) -> Path:
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"environment variable {name} is not set")
    return Path(value).resolve()


def header_temperature() -> float | None:
    value = os.environ.get("SIGNOFF_TEMP")
    if not value:
        return None
    try:
        return float(value)
    except ValueError:
        raise SimulationError(f"SIGNOFF_TEMP is not a number: {value!r}") from None


# DECK

def channel_deck(files: BenchFiles, title: str, code: int, commands: list[str], extra=()) -> str:
    lines = [
        f"* {title}",
        f".include {files.header}",
        f".include {files.netlist}",
        f".include {files.ip_dir / 'wailog_channel.spice'}",
        f".param code={code} ipk=0 fsig=1k",
        f".include {files.fixture}",
        *extra,
        ".control",
        "set num_threads=1",
        *commands,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# A reset reloads the header's .temp, so an override is sent again after every reset.
def temperature_commands(temperature) -> list[str]:
    return [] if temperature is None else [f"option temp={temperature:g}"]


def sweep_commands(output: str, temperature=None) -> list[str]:
    return temperature_commands(temperature) + [SWEEP, f"wrdata {output} mag(i(Vmeas))"]


def start_commands(output: str, temperature=None) -> list[str]:
    return temperature_commands(temperature) + ["set filetype=ascii", "op", f"write {output} all"]


# START POINT
# Every deck starts Newton from the operating point at code 16, whatever its own code, so a
# code gives the same sweep in any session. From ngspice's own start, the op at code 0 of
# mismatch sample 15 failed at tt, although a dc sweep of the trim pin reaches the same point
# from code 16 (review case V5).
START_CODE = 16


def write_start_nodesets(files: BenchFiles, name: str, temperature=None) -> Path:
    raw = files.run_dir / f"{name}_start.raw"
    raw.unlink(missing_ok=True)
    deck_path = files.run_dir / f"{name}_start.sp"
    deck_path.write_text(channel_deck(files, f"wailog {name} start", START_CODE, start_commands(raw.name, temperature)))

    try:
        run_batch(deck_path)
    except SimulationError as error:
        raise SimulationError(f"the start op at code {START_CODE} failed: {error}") from None

    try:
        vectors = read_raw(raw)
    except LoopGainError as error:
        raise SimulationError(f"the start op at code {START_CODE}: {error}") from None
    nodesets = files.run_dir / f"{name}_start.inc"
    nodesets.write_text(nodeset_lines(vectors))
    return nodesets


# BATCH RUN

# A deck that runs a stopped transient again and judges the second run itself may pass
# the messages of the first stop as tolerated, so they are not taken as its failure.
def run_batch(deck_path: Path, temperature=None, tolerated=None) -> list[str]:
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, env=ngspice_environment(),
                                stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, text=True)
    lines = log_path.read_text(errors="replace").splitlines()
    problems = [line.strip() for line in lines
                if ERROR_PATTERN.search(line) and not (tolerated and tolerated.search(line))]
    if result.returncode != 0 or problems:
        reason = problems[0] if problems else f"exit code {result.returncode}"
        raise SimulationError(f"{reason} (see {log_path})")

    if temperature is not None:
        used = {float(value) for value in TEMPERATURE_PATTERN.findall("\n".join(lines))}
        if not used or any(abs(value - temperature) > 1e-6 for value in used):
            raise SimulationError(f"{deck_path.name} ran at {sorted(used)} C instead of {temperature:g} C")
    return lines


# SESSION

# Every code and temperature of a bench runs in this one ngspice process. The
# mismatch draw is made when the deck is parsed and a reset repeats it.
class ChannelSession:
    def __init__(self, files: BenchFiles, name: str, code: int, temperature=None):
        self.files = files
        self.name = name
        self.sweeps: dict[tuple[int, object], tuple[np.ndarray, np.ndarray]] = {}
        self.marker_count = 0
        self.process = None

        files.run_dir.mkdir(parents=True, exist_ok=True)
        prepare_run_dir(files.run_dir)
        nodesets = write_start_nodesets(files, name, temperature)
        output = self.output_name(code, temperature)
        (files.run_dir / output).unlink(missing_ok=True)
        deck_path = files.run_dir / f"{name}.sp"
        deck_path.write_text(channel_deck(files, f"wailog {name}", code, sweep_commands(output, temperature),
                                          [f".include {nodesets.name}"]))

        self.log = open(files.run_dir / f"{name}.log", "w")
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", deck_path.name],
                cwd=files.run_dir,
                env=ngspice_environment(),
                stdin=subprocess.PIPE,
                stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT,
                text=True,
                bufsize=1,
            )
            self.sweeps[(code, temperature)] = self.collect(output, temperature)
        except BaseException:
            self.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self) -> None:
        if self.process is not None and self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

    def output_name(self, code: int, temperature) -> str:
        suffix = "" if temperature is None else f"_t{temperature:g}"
        return f"{self.name}_code{code}{suffix}.txt"

    def sweep(self, code: int, temperature=None) -> tuple[np.ndarray, np.ndarray]:
        key = (code, temperature)
        if key not in self.sweeps:
            self.sweeps[key] = self.simulate(code, temperature)
        return self.sweeps[key]

    def check_repeat(self, code: int, temperature=None) -> None:
        first = self.sweep(code, temperature)
        again = self.simulate(code, temperature, self.output_name(code, temperature).replace(".txt", "_again.txt"))
        if not np.allclose(first, again, rtol=1e-6, atol=0.0):
            raise SimulationError(f"code {code} gave a different sweep when run again, the mismatch draw was not kept")

    def simulate(self, code: int, temperature, output=None) -> tuple[np.ndarray, np.ndarray]:
        output = output or self.output_name(code, temperature)
        (self.files.run_dir / output).unlink(missing_ok=True)
        self.send([f"alterparam code={code}", "reset", *sweep_commands(output, temperature)])
        return self.collect(output, temperature)

    def send(self, commands: list[str]) -> None:
        try:
            self.process.stdin.write("\n".join(commands) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice stopped early, see {self.log.name}") from None

    def collect(self, output: str, temperature) -> tuple[np.ndarray, np.ndarray]:
        self.check_run(self.wait_for_marker(), output, temperature)
        return read_sweep(self.files.run_dir / output)

    def check_run(self, lines: list[str], output: str, temperature) -> None:
        problems = [line for line in lines if ERROR_PATTERN.search(line)]
        if problems:
            raise SimulationError(f"ngspice reported: {problems[0].strip()} (see {self.log.name})")

        used = [float(value) for value in TEMPERATURE_PATTERN.findall("\n".join(lines))]
        if len(used) != 1:
            raise SimulationError(f"expected one analysis for {output}, ngspice ran {len(used)}")
        expected = self.files.temperature if temperature is None else temperature
        if expected is not None and abs(used[0] - expected) > 1e-6:
            raise SimulationError(f"{output} ran at {used[0]:g} C instead of {expected:g} C")

    def wait_for_marker(self) -> list[str]:
        self.marker_count += 1
        marker = f"@@{self.name}_done_{self.marker_count}"
        self.send([f"echo {marker}"])

        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                self.log.flush()
                return lines
            lines.append(PROMPT_PATTERN.sub("", line))
        self.log.flush()
        problems = [line.strip() for line in lines if ERROR_PATTERN.search(line)]
        reason = f" after: {problems[0]}" if problems else ""
        raise SimulationError(f"ngspice stopped early{reason} (see {self.log.name})")


def prepare_run_dir(run_dir: Path) -> None:
    spiceinit = run_dir / ".spiceinit"
    if not spiceinit.exists():
        shutil.copyfile(pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", spiceinit)


def pdk_root() -> Path:
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise SimulationError("environment variable PDK_ROOT is not set")
    return Path(value)


def ngspice_environment() -> dict:
    environment = dict(os.environ)
    environment["PDK"] = "ihp-sg13g2"
    return environment
