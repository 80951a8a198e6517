import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from analysis.loopgain import LoopGainError, loop_gain, phase_margin, raw_vector, read_raw

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CODE = 16
SWEEP = "ac dec 20 10 100meg"
OP_TOLERANCE = 1e-3  # V, between the ops of the decks

MOS_MODEL = re.compile(r"sg13_(lv|hv)_[np]mos", re.IGNORECASE)
ERROR_PATTERN = re.compile(r"error|abort|fatal|no such|could not|cannot|can't|singular|too small", re.IGNORECASE)
TEMPERATURE_PATTERN = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")

# Carrier levels (V(OUT) - V(R0)) / UT of the live operating point
CARRIERS = {"outa": math.log(2 / 9), "outb": math.log(4 / 15)}
CARRIER_SPREAD = math.log(1.2)


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Loop:
    name: str
    block: str
    node: str
    loads: int  # gates moved to the gate side of the probe
    path: str  # instance of the block under Xdut
    partner: str = ""  # when set, only gates of devices whose drain or source is on this net
    port: str = ""  # the node's name from the top when it is a port of the block

    @property
    def gate_node(self) -> str:
        return f"{self.node}_GATE"

    @property
    def probe_node(self) -> str:
        return (self.port or f"{self.path}.{self.node}").lower()


# The reference loop runs NRL -> XPS -> NB -> bottom units -> NRL, so it is broken at the
# gates of the seven bottom units alone; the copies on NB are outside it. A device whose
# channel touches the node (a diode such as XPS) keeps its gate. The discharge mirror loop
# runs DM -> XT5F -> DG -> bottoms -> DL -> XT5C -> DM and is broken at the follower's gate.
SCHEMATIC_LOOPS = (
    Loop("conveyor", "conveyor", "F", 6, "xdut.xconv"),
    Loop("fvfa", "integrator", "F", 1, "xdut.xcore.xa"),
    Loop("fvfb", "integrator", "F", 1, "xdut.xcore.xb"),
    Loop("r0", "resonator", "FR", 1, "xdut.xcore"),
    Loop("rk", "resonator", "GK", 1, "xdut.xcore"),
    Loop("reference", "resonator", "NB", 7, "xdut.xcore", "NRL", "xdut.nb"),
    Loop("mirrora", "integrator", "DM", 1, "xdut.xcore.xa", "DG"),
    Loop("mirrorb", "integrator", "DM", 1, "xdut.xcore.xb", "DG"),
)

# The extracted core is one flat subcircuit, and an integrator's net F is xa_f there.
EXTRACTED_LOOPS = (
    Loop("conveyor", "conveyor", "F", 6, "xdut.xconv"),
    Loop("fvfa", "resonator", "xa_f", 1, "xdut.xcore"),
    Loop("fvfb", "resonator", "xb_f", 1, "xdut.xcore"),
    Loop("r0", "resonator", "fr", 1, "xdut.xcore"),
    Loop("rk", "resonator", "gk", 1, "xdut.xcore"),
    Loop("reference", "resonator", "NB", 7, "xdut.xcore", "nrl", "xdut.nb"),
    Loop("mirrora", "resonator", "xa_dm", 1, "xdut.xcore", "xa_dg"),
    Loop("mirrorb", "resonator", "xb_dm", 1, "xdut.xcore", "xb_dg"),
)


def loops_for(netlist_text: str) -> tuple[Loop, ...]:
    blocks = {line.split()[1].lower() for line in netlist_text.splitlines()
              if line.lower().startswith(".subckt") and len(line.split()) > 1}
    if "resonator" not in blocks or "conveyor" not in blocks:
        raise BenchError("the netlist defines no resonator or no conveyor")
    return SCHEMATIC_LOOPS if "integrator" in blocks else EXTRACTED_LOOPS


# Nodes of the fixture that the previous channel gets its own copy of
PREVIOUS_NODES = {"iin": "iin_prev", "ibias": "ibias_prev"}
PREVIOUS_CHANNEL = "xprev"

# driver: (conditions, channels whose carriers are checked)
DRIVERS = {
    "preamp": (("rest", "trough"), ("xdut",)),
    "prev": (("prev_rest", "prev_trough"), ("xdut", "xprev")),
}


@dataclass(frozen=True)
class Setup:
    root: Path
    header: Path
    netlist: Path
    run_dir: Path
    temperature: float

    @property
    def thermal_voltage(self) -> float:
        return BOLTZMANN * (self.temperature + 273.15) / CHARGE

    @property
    def trough_current(self) -> float:
        return -5.16e-9 * (self.temperature + 273.15) / 300.15

    @classmethod
    def from_environment(cls) -> "Setup":
        values = {}
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
            values[name] = os.environ.get(name)
            if not values[name]:
                raise BenchError(f"environment variable {name} is not set")
        try:
            temperature = float(values["SIGNOFF_TEMP"])
        except ValueError:
            raise BenchError(f"SIGNOFF_TEMP is not a number: {values['SIGNOFF_TEMP']!r}") from None
        return cls(
            root=Path.cwd().resolve(),
            header=Path(values["SIGNOFF_HEADER"]).resolve(),
            netlist=Path(values["SIGNOFF_NETLIST"]).resolve(),
            run_dir=Path(values["SIGNOFF_DIR"]).resolve(),
            temperature=temperature,
        )


# NETLIST EDITS

def logical_lines(text: str) -> list[str]:
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def find_block(lines: list[str], name: str, source: str) -> tuple[int, int]:
    keys = [[field.lower() for field in line.split()[:2]] for line in lines]
    starts = [index for index, key in enumerate(keys) if key == [".subckt", name]]
    if len(starts) != 1:
        raise BenchError(f"{source} defines subckt {name} {len(starts)} times, expected once")
    for end in range(starts[0] + 1, len(lines)):
        if keys[end][:1] == [".ends"]:
            return starts[0], end
    raise BenchError(f"{source}: subckt {name} has no .ends")


def break_loop(text: str, loop: Loop, source: str) -> str:
    lines = logical_lines(text)
    start, end = find_block(lines, loop.block, source)

    names = set()
    for line in lines[start + 1:end]:
        names.update(field.lower() for field in line.partition(";")[0].split())
    for new in (loop.gate_node, "vloop", "iloop"):
        if new.lower() in names:
            raise BenchError(f"{source}: {new} is already used in subckt {loop.block}")

    moved = []
    for index in range(start + 1, end):
        code = lines[index].partition(";")[0]
        fields = code.split()
        if len(fields) < 6 or fields[0][0].lower() not in "xm" or not MOS_MODEL.fullmatch(fields[5]):
            continue
        if fields[2].lower() != loop.node.lower():
            continue
        if loop.node.lower() in (fields[1].lower(), fields[3].lower()):
            continue
        if loop.partner and loop.partner.lower() not in (fields[1].lower(), fields[3].lower()):
            continue
        lines[index] = re.sub(r"^(\s*\S+\s+\S+\s+)\S+", rf"\g<1>{loop.gate_node}", lines[index], count=1)
        moved.append(fields[0].upper())

    if len(moved) != loop.loads:
        raise BenchError(
            f"{source}: the gates on {loop.block}.{loop.node} are {', '.join(moved) or 'none'}, "
            f"the {loop.name} loop expects {loop.loads}"
        )

    probe = [
        "* LOOP PROBE",
        f"Vloop {loop.node} {loop.gate_node} dc 0 ac 0",
        f"Iloop 0 {loop.node} dc 0 ac 0",
    ]
    return "\n".join(lines[:end] + probe + lines[end:]) + "\n"


# The preamplifier source and a copy of the bias generator feed a second channel at the same
# code, and its output drives the DUT's input in place of the preamplifier.
def previous_channel_fixture(text: str) -> str:
    lines = []
    dut = None
    renamed = copied = 0
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*.+":
            lines.append(line)
            continue
        if fields[0][0].lower() == "x":
            lines.append(line)
            if fields[0].lower() == "xdut":
                dut = fields
            continue

        nodes = [node.lower() for node in fields[1:3]]
        if "iin" in nodes:
            fields[1:3] = [PREVIOUS_NODES["iin"] if node == "iin" else node for node in nodes]
            renamed += 1
        lines.append(" ".join(fields))
        if "ibias" in nodes:
            copy = [fields[0] + "_prev"] + [PREVIOUS_NODES.get(node, node) for node in nodes] + fields[3:]
            lines.append(" ".join(copy))
            copied += 1

    if dut is None or not renamed or not copied:
        raise BenchError("benches/fixture.inc has changed: no Xdut, preamplifier on iin or bias on ibias found")
    model = max(index for index, field in enumerate(dut) if "=" not in field)
    nodes = [node.lower() for node in dut[1:model]]
    if not {"iin", "ibias", "iout"} <= set(nodes):
        raise BenchError("benches/fixture.inc has changed: Xdut is not on iin, ibias and iout")
    mapping = dict(PREVIOUS_NODES, iout="iin")
    driver = [PREVIOUS_CHANNEL.capitalize()] + [mapping.get(node, node) for node in nodes] + dut[model:]
    lines += ["", "* PREVIOUS CHANNEL", " ".join(driver)]
    return "\n".join(lines) + "\n"


# Every digit of the raw file is kept. Rounded to 12 digits, the nodesets of the bias block's
# diode stack sent every op back to gmin stepping.
def nodeset_lines(vectors: dict) -> str:
    lines = []
    for name, value in vectors.items():
        if name.startswith("v(") and "#" not in name:
            lines.append(f".nodeset {name}={value[0].real:.17g}")
    return "\n".join(lines) + "\n"


# The previous channel runs at the same code from the same source, so its nodes and those of
# its copied fixture nodes start where the DUT's are.
def previous_channel_nodeset(vectors: dict) -> dict:
    nodes = dict(vectors)
    for name, value in vectors.items():
        if name.startswith("v(xdut."):
            nodes[f"v({PREVIOUS_CHANNEL}." + name[len("v(xdut."):]] = value
        elif name[2:-1] in PREVIOUS_NODES:
            nodes[f"v({PREVIOUS_NODES[name[2:-1]]})"] = value
    return nodes


# DECKS

def deck(setup: Setup, title: str, netlist: Path, fixture: Path, extra: list[str], commands: list[str]) -> str:
    lines = [
        f"* {title}",
        f".include {setup.header}",
        f".include {netlist}",
        f".include {setup.root / 'ip' / 'wailog_channel.spice'}",
        f".param code={CODE} ipk=0 fsig=1k",
        f".include {fixture}",
        *extra,
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        *commands,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def carrier_vectors(channels) -> list[str]:
    return [f"v({channel}.{name})" for channel in channels for name in ("outa", "outb", "xcore.r0")]


def loop_nodes(loops) -> list[str]:
    return [f"v({loop.probe_node})" for loop in loops]


def loop_commands(loop: Loop, loops, conditions, channels, trough_current: float) -> list[str]:
    node = loop.probe_node
    gate = f"{loop.path}.{loop.gate_node}".lower()
    probe = f"v.{loop.path}.vloop"
    injector = f"i.{loop.path}.iloop"
    observed = " ".join(carrier_vectors(channels) + loop_nodes(loops))

    commands = ["alter @iin[acmag]=0"]
    for condition in conditions:
        prefix = f"{loop.name}_{condition}"
        if condition.endswith("trough"):
            commands.append(f"alter @iin[dc]={trough_current:.6e}")
        commands += [
            "op",
            f"write {prefix}_op.raw {observed}",
            f"alter @{probe}[acmag]=1",
            SWEEP,
            f"write {prefix}_v.raw v({node}) v({gate})",
            f"alter @{probe}[acmag]=0",
            f"alter @{injector}[acmag]=1",
            SWEEP,
            f"write {prefix}_i.raw i({probe})",
            f"alter @{injector}[acmag]=0",
        ]
    return commands


# SIMULATION

def prepare_run_dir(run_dir: Path) -> None:
    run_dir.mkdir(parents=True, exist_ok=True)
    spiceinit = run_dir / ".spiceinit"
    if not spiceinit.exists():
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise BenchError("environment variable PDK_ROOT is not set")
        shutil.copyfile(Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", spiceinit)


def simulate(setup: Setup, name: str, text: str, outputs: list[str]) -> None:
    deck_path = setup.run_dir / f"{name}.sp"
    log_path = setup.run_dir / f"{name}.log"
    deck_path.write_text(text)
    for output in outputs:
        (setup.run_dir / output).unlink(missing_ok=True)

    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(log_path, "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name], cwd=setup.run_dir, env=environment,
            stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
        )

    lines = log_path.read_text(errors="replace").splitlines()
    problems = [line.strip() for line in lines if ERROR_PATTERN.search(line)]
    if result.returncode != 0 or problems:
        reason = problems[0] if problems else f"exit status {result.returncode}"
        raise BenchError(f"{name}: ngspice reported: {reason} (see {log_path})")

    used = {float(value) for value in TEMPERATURE_PATTERN.findall("\n".join(lines))}
    if any(abs(value - setup.temperature) > 1e-6 for value in used):
        raise BenchError(f"{name} ran at {sorted(used)} C instead of {setup.temperature:g} C")
    missing = [output for output in outputs if not (setup.run_dir / output).is_file()]
    if missing:
        raise BenchError(f"{name}: ngspice wrote no {missing[0]} (see {log_path})")


# At the trough the input's dc moves OUTB by the lowpass gain (0.24 UT at tt), more than the
# window allows, so only OUTA, which the bandpass holds, is checked there.
def check_carriers(setup: Setup, vectors: dict, channels, condition: str, where: str) -> None:
    names = ("outa",) if condition.endswith("trough") else tuple(CARRIERS)
    for channel in channels:
        r0 = raw_vector(vectors, f"v({channel}.xcore.r0)", where)[0].real
        for name in names:
            target = CARRIERS[name]
            level = (raw_vector(vectors, f"v({channel}.{name})", where)[0].real - r0) / setup.thermal_voltage
            if abs(level - target) > CARRIER_SPREAD:
                raise BenchError(
                    f"{where}: {channel} is not at the live operating point, (V({name}) - V(R0))/UT = {level:.3f}, "
                    f"expected {target:.3f} +- {CARRIER_SPREAD:.3f}"
                )


def check_same_op(loop_op: dict, reference: dict, names: list[str], where: str) -> None:
    for name in names:
        difference = raw_vector(loop_op, name, where)[0].real - raw_vector(reference, name, "reference op")[0].real
        if abs(difference) > OP_TOLERANCE:
            raise BenchError(f"{where}: {name} is {difference * 1e3:.2f} mV away from the op of the other decks")


# BENCH

def run(setup: Setup) -> dict:
    prepare_run_dir(setup.run_dir)
    directory = setup.run_dir
    netlist_text = setup.netlist.read_text()
    loops = loops_for(netlist_text)
    fixture = setup.root / "benches" / "fixture.inc"
    fixtures = {"preamp": fixture, "prev": directory / "fixture_prev.inc"}
    fixtures["prev"].write_text(previous_channel_fixture(fixture.read_text()))

    # one modified copy of the netlist per loop
    sources = {}
    for loop in loops:
        copy = directory / f"cells_{loop.name}.spice"
        copy.write_text(break_loop(netlist_text, loop, str(setup.netlist)))
        sources[loop.name] = copy

    # closed-loop operating point at rest, seed of every loop deck
    text = deck(setup, "wailog stability, operating point", setup.netlist, fixture, [], [
        "op",
        "write op_rest.raw all",
    ])
    simulate(setup, "op", text, ["op_rest.raw"])
    closed = read_raw(directory / "op_rest.raw")
    check_carriers(setup, closed, DRIVERS["preamp"][1], "rest", "op_rest.raw")
    (directory / "nodeset_preamp.inc").write_text(nodeset_lines(closed))
    (directory / "nodeset_prev.inc").write_text(nodeset_lines(previous_channel_nodeset(closed)))

    # Started from the nodesets, an op takes tens of iterations instead of thousands. Every
    # loop deck must land on the op of the first one, and at rest on the closed-loop op.
    references = {"rest": closed}
    margins = {}
    for loop in loops:
        for driver, (conditions, channels) in DRIVERS.items():
            name = f"{loop.name}_{driver}"
            outputs = [f"{loop.name}_{condition}_{kind}.raw" for condition in conditions for kind in ("op", "v", "i")]
            text = deck(setup, f"wailog stability, {loop.name} loop, {driver}", sources[loop.name],
                        fixtures[driver], [f".include {directory / f'nodeset_{driver}.inc'}"],
                        loop_commands(loop, loops, conditions, channels, setup.trough_current))
            simulate(setup, name, text, outputs)
            for condition in conditions:
                margins[(loop.name, condition)] = measure(setup, loop, loops, condition, channels, references)
    return figures(margins)


def measure(setup: Setup, loop: Loop, loops, condition: str, channels, references: dict):
    prefix = setup.run_dir / f"{loop.name}_{condition}"
    node = f"v({loop.probe_node})"
    gate = f"v({loop.path}.{loop.gate_node})".lower()
    probe = f"i(v.{loop.path}.vloop)".lower()

    where = f"{prefix.name}_op.raw"
    loop_op = read_raw(f"{prefix}_op.raw")
    check_carriers(setup, loop_op, channels, condition, where)
    reference = references.setdefault(condition, loop_op)
    check_same_op(loop_op, reference, carrier_vectors(channels) + loop_nodes(loops), where)

    voltage_run = read_raw(f"{prefix}_v.raw")
    current_run = read_raw(f"{prefix}_i.raw")
    frequency = raw_vector(voltage_run, "frequency", f"{prefix.name}_v.raw").real
    other = raw_vector(current_run, "frequency", f"{prefix.name}_i.raw").real
    if other.shape != frequency.shape or not np.allclose(other, frequency, rtol=1e-9, atol=0.0):
        raise BenchError(f"{prefix.name}: the two injections were not swept over the same frequencies")

    try:
        gain = loop_gain(
            frequency,
            raw_vector(voltage_run, node, f"{prefix.name}_v.raw"),
            raw_vector(voltage_run, gate, f"{prefix.name}_v.raw"),
            raw_vector(current_run, probe, f"{prefix.name}_i.raw"),
        )
        return phase_margin(frequency, gain)
    except LoopGainError as error:
        raise LoopGainError(f"{loop.name} loop, {condition}: {error}") from error


def figures(margins: dict) -> dict:
    values = {"pm_deg": min(margin.phase_margin_deg for margin in margins.values())}
    for (loop, condition), margin in margins.items():
        values[f"pm_{loop}_{condition}_deg"] = margin.phase_margin_deg
        if margin.unity_hz is None:
            values[f"gain0_{loop}_{condition}_db"] = margin.dc_gain_db
        else:
            values[f"ugf_{loop}_{condition}_hz"] = margin.unity_hz
    return values


def main() -> int:
    try:
        values = run(Setup.from_environment())
    except (BenchError, LoopGainError, OSError) as error:
        print(f"analysis.stability: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
