import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from model.deck import model_subckt
from trim.ngspice import SWEEP, BenchFiles, ChannelSession, SimulationError, prepare_run_dir, run_batch
from trim.procedure import SweepError, measure_resonance, read_sweep
from trim.search import run_command

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"
OSDI = ROOT / "build" / "model" / "wailog_channel.osdi"
MODEL_SOURCE = Path(__file__).resolve().parent / "wailog_channel.va"

CODE = 16
OFFSET_UNITS = 28
ITAIL_27C = (OFFSET_UNITS + CODE) * 20e-9 / 64
CONVEYOR_UNITS = 3
MINUS_A_UNITS = 5
PLUS_B_UNITS = 2
LOW_BAND_HZ = (10.0, 40.0)
OUTPUT_STEP_UT = 0.5
PREAMP_OHM = 1e9
CAP_TEST_HZ = 1e3

FIGURE_PATTERN = re.compile(r"^(\w+) = (.+)$")
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER_PATTERN = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


class ModelBenchError(RuntimeError):
    pass


# BLOCK RUNS

def block_deck(files: BenchFiles, name: str, parameters: dict, body: str) -> Path:
    lines = [f"* wailog model bench: {name}", f".include {files.header}", f".include {files.netlist}"]
    lines += [f".param {key}={value:.12g}" for key, value in parameters.items()]
    lines += [body, ".end"]
    deck = files.run_dir / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_block(files: BenchFiles, name: str, parameters: dict, body=None) -> dict[str, list[float]]:
    body = body if body is not None else f".include {DECKS / (name + '.sp')}"
    deck = block_deck(files, name, parameters, body)
    try:
        lines = run_batch(deck, files.temperature)
    except SimulationError as error:
        raise ModelBenchError(f"{name} deck: {error}") from None
    return read_values(lines, name)


def read_values(lines, name: str) -> dict[str, list[float]]:
    values = {}
    for line in lines:
        match = FIGURE_PATTERN.match(line.strip())
        if not match or not match.group(1).startswith(name):
            continue
        try:
            values[match.group(1)] = [float(word) for word in match.group(2).split()]
        except ValueError:
            raise ModelBenchError(f"{name} deck printed a value that is not a number: {line.strip()!r}") from None
    if not values:
        raise ModelBenchError(f"{name} deck printed no values")
    return values


def value(values: dict, key: str, index=0) -> float:
    try:
        return values[key][index]
    except (KeyError, IndexError):
        raise ModelBenchError(f"missing value {key}") from None


def read_complex(path: Path, count: int) -> list[np.ndarray]:
    if not path.is_file():
        raise ModelBenchError(f"no output file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * count or len(data) < 2:
        raise ModelBenchError(f"{path.name}: expected {3 * count} columns, got {data.shape[1]}")
    return [data[:, 0]] + [data[:, 3 * column + 1] + 1j * data[:, 3 * column + 2] for column in range(count)]


def read_columns(path: Path, count: int) -> np.ndarray:
    if not path.is_file():
        raise ModelBenchError(f"no output file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or len(data) < 2:
        raise ModelBenchError(f"{path.name}: expected {2 * count} columns, got {data.shape[1]}")
    return np.column_stack([data[:, 0]] + [data[:, 2 * column + 1] for column in range(count)])


# CORE
# k from the shift between R0 and RK, the carriers from OUTA and OUTB against R0. A test
# current into node A's input gives the pseudo-voltage transfers hA and hB. Node B obeys
# tau s xB = I_G xA - g xB, with g the leak of its capacitor (k times the leakage current),
# so xA/xB = (tau s + g)/I_G, and node A gives i/xB = I_G + (tau s + I_Q) xA/xB. I_G and g
# come from a band well under f0, I_Q from node A's peak of 1/(I_Q + g), and tau, which is
# only printed against k C UT, by least squares from the octaves around f0.

def pseudo_transfers(frequency, node_a, node_b, ut: float, x_a: float, x_b: float):
    # the test current flows into IN, against the current that the sinks draw from it
    return -node_a * x_a / ut, -node_b * x_b / ut


def core_fit(frequency, node_a, node_b, ut: float, x_a: float, x_b: float) -> dict:
    frequency = np.asarray(frequency, dtype=float)
    h_a, h_b = pseudo_transfers(frequency, np.asarray(node_a), np.asarray(node_b), ut, x_a, x_b)
    peak = int(np.argmax(np.abs(h_a)))
    if peak in (0, len(h_a) - 1):
        raise ModelBenchError("node A's transfer peaks at the edge of its sweep")
    centre = frequency[peak]
    low = (frequency >= LOW_BAND_HZ[0]) & (frequency <= LOW_BAND_HZ[1])
    near = (frequency >= centre / 2) & (frequency <= centre * 2)
    if low.sum() < 3 or near.sum() < 8 or LOW_BAND_HZ[1] > centre / 10:
        raise ModelBenchError(f"the core's transfer must cover {LOW_BAND_HZ[0]:g} Hz to two octaves around f0")

    ratio = h_a / h_b
    response = 1.0 / h_b
    leak = 0.0
    for _ in range(4):
        i_q = 1.0 / abs(h_a[peak]) - leak
        i_g = float(np.mean((response[low].real - i_q * ratio[low].real) / (1.0 - ratio[low].imag ** 2)))
        leak = float(np.mean(ratio[low].real)) * i_g

    omega = 2 * np.pi * frequency[near]
    slope = 1j * omega * ratio[near]
    rest = response[near] - i_g - i_q * ratio[near]
    tau = float(np.real(np.vdot(slope, rest) / np.vdot(slope, slope)))
    if min(i_g, i_q, tau) <= 0:
        raise ModelBenchError(f"the core's transfer gives I_G {i_g:.3g}, I_Q {i_q:.3g}, tau {tau:.3g}")
    return {"i_g": i_g, "i_q": i_q, "leak": leak, "tau": tau}


def core_parameters(files: BenchFiles) -> dict:
    core = run_block(files, "core", {"itail": ITAIL_27C})
    ut = value(core, "core_ut")
    i_t = value(core, "core_i_t")
    r0 = value(core, "core_v_r0")
    x_a = math.exp((value(core, "core_v_outa") - r0) / ut)
    x_b = math.exp((value(core, "core_v_outb") - r0) / ut)

    frequency, node_a, node_b = read_complex(files.run_dir / "core_ac.txt", 2)
    fit = core_fit(frequency, node_a, node_b, ut, x_a, x_b)

    return {
        "ut": ut, "i_t": i_t, "x_a": x_a, "x_b": x_b,
        "k": math.exp((r0 - value(core, "core_v_rk")) / ut),
        "r_unit": value(core, "core_i_bias_conv") / CONVEYOR_UNITS / i_t,
        "r_g": fit["i_g"] / i_t, "r_q": fit["i_q"] / i_t, "r_lb": fit["leak"] / i_t, "tau": fit["tau"],
        "i_dd": value(core, "core_i_dd"),
        "levels": {name: value(core, f"core_v_{name}") for name in ("outa", "in", "it", "vg", "nb")},
        "bias_conv": value(core, "core_i_bias_conv"),
    }


# CONVEYOR
# N from the low-frequency current gain, the input pole from its -3 dB point, and the
# input resistance from V(X) with the preamplifier's 1 GOhm taken away.

def corner_frequency(frequency, gain) -> float:
    level = gain[0] / math.sqrt(2.0)
    below = np.nonzero(gain < level)[0]
    if len(below) == 0:
        raise ModelBenchError(f"the conveyor's gain does not fall by 3 dB below {frequency[-1]:.3g} Hz")
    edge = below[0]
    share = math.log(level / gain[edge - 1]) / math.log(gain[edge] / gain[edge - 1])
    return math.exp(math.log(frequency[edge - 1]) + share * math.log(frequency[edge] / frequency[edge - 1]))


def conveyor_parameters(files: BenchFiles, core: dict) -> dict:
    conveyor = run_block(files, "conveyor", {"bias_sink": core["bias_conv"], "v_out": core["levels"]["in"]})
    frequency, gain, impedance = read_columns(files.run_dir / "conveyor_ac.txt", 2).T
    n_conv = 1.0 / gain[0]
    f_conv = corner_frequency(frequency, gain)
    r_x = 1.0 / (1.0 / impedance[0] - 1.0 / PREAMP_OHM)

    return {
        "n_conv": n_conv, "f_conv": f_conv, "r_x": r_x,
        "v_x": value(conveyor, "conveyor_v_x"),
        "r_in": n_conv * value(conveyor, "conveyor_i_out") / core["i_t"],
    }


# OUTPUT MIRROR
# IOUT = I_o x_A - I_oc, from node A held half a UT either side of its operating point.

def output_parameters(files: BenchFiles, core: dict, v_load: float) -> dict:
    levels = core["levels"]
    currents = []
    for step in (-OUTPUT_STEP_UT, OUTPUT_STEP_UT, 0.0):
        parameters = {"v_va": levels["outa"] + step * core["ut"], "v_vg": levels["vg"], "v_nb": levels["nb"],
                      "v_it": levels["it"], "v_load": v_load}
        currents.append(value(run_block(files, "output", parameters), "output_i_out"))
    i_o, i_oc = output_currents(*currents, core["x_a"])
    return {"r_o": i_o / core["i_t"], "r_oc": i_oc / core["i_t"]}


def output_currents(low: float, high: float, rest: float, x_a: float) -> tuple[float, float]:
    i_o = (high - low) / (x_a * (math.exp(OUTPUT_STEP_UT) - math.exp(-OUTPUT_STEP_UT)))
    return i_o, i_o * x_a - rest


# BIAS AND TRIM DAC
# I_T(code) = I_u (n_offset + code) by least squares over the 32 codes.

def trim_law(currents) -> tuple[float, float]:
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (32,) or not np.all(np.isfinite(currents)) or np.any(np.diff(currents) <= 0):
        raise ModelBenchError("I_T must rise with every one of the 32 codes")
    slope, intercept = np.polyfit(np.arange(32), currents, 1)
    return float(slope), float(intercept)


def reference_parameters(files: BenchFiles, core: dict) -> dict:
    reference = run_block(files, "reference", {"code": 0, "bias_scale": 1.0, "v_it": core["levels"]["it"]})
    rows = [reference.get(f"reference_code_{code}", []) for code in range(32)]
    if any(len(row) != 4 for row in rows):
        raise ModelBenchError("the reference deck did not print all 32 codes")
    rows = np.array(rows)
    i_t, i_dd, i_bias, v_bias = rows.T
    slope, intercept = trim_law(i_t)
    supply_slope, supply_fixed = np.polyfit(i_t, i_dd, 1)

    low_current, low_voltage = reference["reference_low_bias"]
    n_ibias = (v_bias[CODE] - low_voltage) / (core["ut"] * math.log(i_bias[CODE] / low_current))
    return {
        "i_u": slope, "n_offset": intercept / slope, "ib_ratio": slope / i_bias[CODE],
        "span": i_t[31] / i_t[0], "i_t_code": i_t[CODE],
        "v_ibias": v_bias[CODE], "i_ibias": i_bias[CODE], "n_ibias": n_ibias,
        "i_dd0": supply_fixed, "supply_slope": supply_slope,
    }


# INTEGRATOR CAPACITANCE
# The MIM units and the extracted wiring capacitance on each capacitor net, read from the
# netlist and simulated with the corner's capacitor models. The device capacitances on the
# net are left out.

def capacitor_lines(netlist: Path, net: str) -> list[str]:
    if not netlist.is_file():
        raise ModelBenchError(f"no netlist {netlist}")
    cells = subcircuits(netlist.read_text().splitlines())
    if "resonator" not in cells:
        raise ModelBenchError(f"{netlist} holds no resonator")
    found = net_capacitors(cells["resonator"], f"x{net}_cap")
    if not found and "integrator" in cells:
        found = net_capacitors(cells["integrator"], "cap")
    if not any("cap_cmim" in line for line in found):
        raise ModelBenchError(f"no cap_cmim on integrator {net.upper()}'s capacitor net in {netlist}")
    return found


def subcircuits(lines: list[str]) -> dict[str, list[str]]:
    cells, name = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            cells[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            cells[name].append(line)
    return cells


def net_capacitors(body: list[str], net: str) -> list[str]:
    found = []
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "c" and net in (words[1].lower(), words[2].lower()):
            found.append(f"{words[0]} cap 0 {spice_number(words[3]):.6g}")
        elif kind == "x" and "cap_cmim" in [word.lower() for word in words] and words[1].lower() == net:
            sizes = [word for word in words[3:] if "=" in word]
            found.append(f"{words[0]} cap 0 cap_cmim {' '.join(sizes)}")
    return found


def spice_number(text: str) -> float:
    match = NUMBER_PATTERN.match(text)
    rest = text[match.end():] if match else ""
    if not match or rest and not rest.isalpha():
        raise ModelBenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SPICE_SCALE.get((match.group(2) or "").lower(), 1.0)


def capacitance(files: BenchFiles, net: str) -> float:
    body = "\n".join([
        "Itest 0 cap dc 0 ac 1",
        "Rdc cap 0 1e12",
        *capacitor_lines(files.netlist, net),
        ".control",
        "set num_threads=1",
        f"ac lin 1 {CAP_TEST_HZ:g} {CAP_TEST_HZ:g}",
        "let c = imag(1/v(cap))/(2*pi*{:g})".format(CAP_TEST_HZ),
        f"echo \"capacitor_{net} = $&c\"",
        ".endc",
    ])
    return value(run_block(files, f"capacitor_{net}", {}, body), f"capacitor_{net}")


# PARAMETERS

def extract(files: BenchFiles) -> dict:
    core = core_parameters(files)
    conveyor = conveyor_parameters(files, core)
    output = output_parameters(files, core, conveyor["v_x"])
    reference = reference_parameters(files, core)

    r_unit = core["r_unit"]
    r_g, r_q = core["r_g"], core["r_q"]
    r_na = MINUS_A_UNITS * r_unit
    r_pb = PLUS_B_UNITS * r_unit
    parameters = {
        "ib_ratio": reference["ib_ratio"], "n_offset": reference["n_offset"],
        "v_ibias": reference["v_ibias"], "i_ibias": reference["i_ibias"], "n_ibias": reference["n_ibias"],
        "r_unit": r_unit, "r_g": r_g, "r_q": r_q,
        "r_na": r_na, "r_fba": r_na + r_g * core["x_b"] + r_q * core["x_a"] - conveyor["r_in"] / conveyor["n_conv"],
        "r_pb": r_pb, "r_fab": r_pb + r_g * core["x_a"] - core["r_lb"] * core["x_b"], "r_lb": core["r_lb"],
        "k": core["k"], "c_a": capacitance(files, "a"), "c_b": capacitance(files, "b"),
        "n_conv": conveyor["n_conv"], "r_in": conveyor["r_in"], "v_x": conveyor["v_x"],
        "r_x": conveyor["r_x"], "f_conv": conveyor["f_conv"],
        "r_o": output["r_o"], "r_oc": output["r_oc"],
        "i_dd0": reference["i_dd0"], "r_dd": reference["supply_slope"] + core["i_dd"] / core["i_t"],
    }
    return {"parameters": parameters, "core": core, "reference": reference}


# MODEL AGAINST TRANSISTORS

def model_deck(files: BenchFiles, parameters: dict, output: str) -> Path:
    text = "\n".join([
        "* wailog model bench: model channel at code 16",
        ".control",
        f"pre_osdi {OSDI}",
        ".endc",
        f".include {files.header}",
        f".include {files.netlist}",
        model_subckt(parameters),
        f".param code={CODE} ipk=0 fsig=1k",
        f".include {files.fixture}",
        "Hsense sense 0 Vmeas 1e6",
        ".control",
        "set num_threads=1",
        SWEEP,
        f"wrdata {output} mag(i(Vmeas))",
        "noise v(sense) Iin dec 50 100 10k",
        "setplot noise2",
        "let noise_rms = onoise_total/1e6",
        "echo \"model_noise_rms = $&noise_rms\"",
        ".endc",
        ".end",
    ])
    deck = files.run_dir / "model_channel.sp"
    deck.write_text(text + "\n")
    return deck


def check_model_build() -> None:
    if not OSDI.is_file():
        raise ModelBenchError(f"{OSDI} is missing: run make model")
    if MODEL_SOURCE.stat().st_mtime > OSDI.stat().st_mtime:
        raise ModelBenchError(f"{OSDI} is older than {MODEL_SOURCE.name}: run make model")


def compare(files: BenchFiles, parameters: dict, i_t_code: float) -> dict:
    output = "model_channel.txt"
    (files.run_dir / output).unlink(missing_ok=True)
    try:
        lines = run_batch(model_deck(files, parameters, output), files.temperature)
    except SimulationError as error:
        raise ModelBenchError(f"model deck: {error}") from None
    model = measure_resonance(*read_sweep(files.run_dir / output))
    noise = value(read_values(lines, "model"), "model_noise_rms")

    with ChannelSession(files, "channel", CODE) as session:
        channel = measure_resonance(*session.sweep(CODE))

    signal = model.peak * parameters["r_in"] * i_t_code / 4.0 / math.sqrt(2.0)
    return {
        "fc_hz": model.centre_hz, "q": model.q,
        "channel_fc_hz": channel.centre_hz, "channel_q": channel.q,
        "fc_err_pct": abs(model.centre_hz - channel.centre_hz) / channel.centre_hz * 100.0,
        "dr_db": 20.0 * math.log10(signal / noise),
    }


def run_model_bench(files: BenchFiles) -> dict:
    check_model_build()
    files.run_dir.mkdir(parents=True, exist_ok=True)
    prepare_run_dir(files.run_dir)
    found = extract(files)
    parameters = found["parameters"]
    core, reference = found["core"], found["reference"]

    figures = {
        "i_u_na": reference["i_u"] * 1e9, "n_offset": reference["n_offset"], "span": reference["span"],
        "i_t16_na": reference["i_t_code"] * 1e9, "k": parameters["k"],
        "c_a_pf": parameters["c_a"] * 1e12, "c_b_pf": parameters["c_b"] * 1e12,
        "r_unit": parameters["r_unit"], "r_g": parameters["r_g"], "r_q": parameters["r_q"], "r_lb": parameters["r_lb"],
        "tau_ratio": core["tau"] / (parameters["k"] * parameters["c_b"] * core["ut"]),
        "carrier_a_ut": math.log(core["x_a"]), "carrier_b_ut": math.log(core["x_b"]),
        "r_o": parameters["r_o"], "r_oc": parameters["r_oc"],
        "n_conv": parameters["n_conv"], "v_x_v": parameters["v_x"], "r_x_mohm": parameters["r_x"] * 1e-6,
        "f_conv_khz": parameters["f_conv"] * 1e-3, "r_in": parameters["r_in"],
        "ib_ratio": parameters["ib_ratio"], "v_ibias_v": parameters["v_ibias"], "n_ibias": parameters["n_ibias"],
        "i_dd0_na": parameters["i_dd0"] * 1e9, "r_dd": parameters["r_dd"],
    }
    figures.update(compare(files, parameters, reference["i_t_code"]))
    write_parameters(files.run_dir / "model_parameters.txt", parameters)
    return figures


def write_parameters(path: Path, parameters: dict) -> None:
    path.write_text("".join(f"{name} = {number:.9g}\n" for name, number in parameters.items()))


def main() -> int:
    return run_command("model.bench", run_model_bench, (ModelBenchError, SimulationError, SweepError, OSError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
