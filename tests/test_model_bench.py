import math
from pathlib import Path

import numpy as np
import pytest

from model.bench import (ModelBenchError, capacitor_lines, core_fit, corner_frequency, output_currents, read_values,
                         spice_number, trim_law)

CASES = Path(__file__).resolve().parent / "cases"


# NETLIST READING

def test_spice_numbers():
    assert spice_number("9.2936e-16") == pytest.approx(9.2936e-16)
    assert spice_number("62.5u") == pytest.approx(62.5e-6)
    assert spice_number("89.3217f") == pytest.approx(89.3217e-15)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("3m") == pytest.approx(3e-3)
    for garbled in ("abc", "1.5e-1x3", ""):
        with pytest.raises(ModelBenchError):
            spice_number(garbled)


def test_extracted_capacitor_net():
    lines = capacitor_lines(CASES / "extracted_caps.spice", "a")
    assert lines == ["X77 cap 0 cap_cmim l=62.5u w=32u", "X135 cap 0 cap_cmim l=62.5u w=32u",
                     "Cw27 cap 0 9.2936e-16", "Cw360 cap 0 8.93217e-14"]
    assert capacitor_lines(CASES / "extracted_caps.spice", "b") == [
        "X73 cap 0 cap_cmim l=62.5u w=32u", "Cw361 cap 0 1.5e-15"]


def test_schematic_capacitor_net():
    lines = capacitor_lines(CASES / "schematic_caps.spice", "a")
    assert lines == ["XC1 cap 0 cap_cmim w=32u l=62.5u", "XC2 cap 0 cap_cmim w=32u l=62.5u"]


def test_capacitor_net_missing(tmp_path):
    with pytest.raises(ModelBenchError):
        capacitor_lines(tmp_path / "absent.spice", "a")
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt resonator VDD VSS\nR1 VDD VSS 1k\n.ends\n")
    with pytest.raises(ModelBenchError):
        capacitor_lines(empty, "a")


def test_printed_values():
    lines = ["core_ut = 0.0258", "noise", "core_levels = 1 2.5", "conveyor_v_x = 0.5"]
    assert read_values(lines, "core") == {"core_ut": [0.0258], "core_levels": [1.0, 2.5]}
    with pytest.raises(ModelBenchError):
        read_values(["core_ut = nan-ish"], "core")
    with pytest.raises(ModelBenchError):
        read_values(["conveyor_v_x = 0.5"], "core")


# MEASUREMENTS

def core_transfer(frequency, i_g, i_q, tau, leak, ut, x_a, x_b):
    # node voltages for 1 A pushed into node A's input, against the sinks' direction
    s = 2j * math.pi * frequency
    denominator = (tau * s + i_q) * (tau * s + leak) + i_g**2
    pseudo_a, pseudo_b = (tau * s + leak) / denominator, i_g / denominator
    return -pseudo_a * ut / x_a, -pseudo_b * ut / x_b


CORE = {"i_g": 18e-9, "i_q": 9e-9, "tau": 2.6e-12}
CARRIERS = {"ut": 0.0259, "x_a": 0.22, "x_b": 0.25}
FREQUENCY = np.logspace(1, 5, 401)


@pytest.mark.parametrize("leak", [0.0, 0.6e-9])
def test_core_fit_known_answer(leak):
    node_a, node_b = core_transfer(FREQUENCY, leak=leak, **CORE, **CARRIERS)
    fit = core_fit(FREQUENCY, node_a, node_b, **CARRIERS)
    for name, expected in CORE.items():
        assert fit[name] == pytest.approx(expected, rel=2e-3), name
    assert fit["leak"] == pytest.approx(leak, abs=2e-12)


def test_core_fit_carriers_swapped():
    node_a, node_b = core_transfer(FREQUENCY, leak=0.0, **CORE, **CARRIERS)
    fit = core_fit(FREQUENCY, node_a, node_b, ut=0.0259, x_a=0.25, x_b=0.22)
    assert abs(fit["i_g"] / CORE["i_g"] - 1) > 0.1


def test_core_fit_wrong_sign_fails():
    node_a, node_b = core_transfer(FREQUENCY, leak=0.0, **CORE, **CARRIERS)
    with pytest.raises(ModelBenchError):
        core_fit(FREQUENCY, -node_a, -node_b, **CARRIERS)


def test_core_fit_refuses_a_short_sweep():
    frequency = np.logspace(2.5, 3.5, 50)
    node_a, node_b = core_transfer(frequency, leak=0.0, **CORE, **CARRIERS)
    with pytest.raises(ModelBenchError):
        core_fit(frequency, node_a, node_b, **CARRIERS)


def test_conveyor_pole_known_answer():
    frequency = np.logspace(1, 7, 301)
    gain = 0.2 / np.sqrt(1 + (frequency / 22e3) ** 2)
    assert corner_frequency(frequency, gain) == pytest.approx(22e3, rel=0.01)
    with pytest.raises(ModelBenchError):
        corner_frequency(frequency, np.full(301, 0.2))


def test_output_currents_known_answer():
    x_a, i_o, i_oc = 0.22, 35e-9, 7.7e-9
    currents = [i_o * x_a * math.exp(step) - i_oc for step in (-0.5, 0.5, 0.0)]
    assert output_currents(*currents, x_a) == pytest.approx((i_o, i_oc), rel=1e-9)
    reversed_o, _ = output_currents(currents[1], currents[0], currents[2], x_a)
    assert reversed_o == pytest.approx(-i_o)


def test_trim_law_known_answer():
    unit, offset = 0.32e-9, 28
    slope, intercept = trim_law(unit * (offset + np.arange(32)))
    assert slope == pytest.approx(unit)
    assert intercept / slope == pytest.approx(offset)
    with pytest.raises(ModelBenchError):
        trim_law(unit * (offset + np.arange(31)))
    stuck = unit * (offset + np.arange(32))
    stuck[17] = stuck[16]
    with pytest.raises(ModelBenchError):
        trim_law(stuck)
