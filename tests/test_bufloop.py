import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "bufloop.py"
spec = importlib.util.spec_from_file_location("bufloop", SCRIPT)
bufloop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bufloop)

NETLIST = """** sch_path: xschem/ilona_buffer.sch
**.subckt ilona_buffer VDD IN OUT VSS
XCC IN IN1 cap_cmim w=10.0e-6 l=10.0e-6 m=1
XRFB O1 IN1 VSS rppd w=0.5e-6 l=24e-6 m=1 b=7
XMP1 O1 IN1 VDD VDD sg13_lv_pmos w=8u l=0.2u ng=4 m=1
XMN1 O1 IN1 VSS VSS sg13_lv_nmos w=4u l=0.2u ng=2 m=1
**.ends
.subckt ilona_prescaler VDD CLK OUT VSS
XMN1 OUT CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""


# SYNTHETIC LOOP

def single_pole_with_delay(freqs, dc_gain=100.0, pole_hz=1e6, delay_s=1e-9):
    s = 2j * math.pi * freqs
    return dc_gain / (1 + s / (2 * math.pi * pole_hz)) * np.exp(-s * delay_s)


def known_margin(dc_gain=100.0, pole_hz=1e6, delay_s=1e-9):
    w_pole = 2 * math.pi * pole_hz
    w_unity = w_pole * math.sqrt(dc_gain ** 2 - 1)
    return 180 - math.degrees(math.atan(w_unity / w_pole)) - math.degrees(w_unity * delay_s)


def injections(freqs, driver_gain, z_driver, z_load):
    """What the two runs measure when a Thevenin driver (-H, Zo) feeds a load Zi through the break."""
    v_break = 1 / (1 + driver_gain + z_driver / z_load)
    v_driver = v_break - 1
    v_node = 1 / (1 / z_load + (1 + driver_gain) / z_driver)
    i_series = -v_node / z_load
    return (v_driver, v_break), i_series


def test_margin_of_single_pole_with_delay():
    freqs = np.logspace(4, 10, 4000)
    margin = bufloop.phase_margin(freqs, single_pole_with_delay(freqs))
    assert margin == pytest.approx(known_margin(), abs=0.2)


def test_double_injection_recovers_loop_gain():
    freqs = np.logspace(4, 10, 400)
    z_driver = 2e3 / (1 + 2j * math.pi * freqs * 2e3 * 50e-15)
    z_load = 1e5 + 1 / (2j * math.pi * freqs * 200e-15)
    driver_gain = single_pole_with_delay(freqs, 30.0, 1e8, 20e-12)
    true_gain = driver_gain * z_load / (z_load + z_driver)
    voltage_run, current_run = injections(freqs, driver_gain, z_driver, z_load)
    assert np.allclose(bufloop.loop_gain(voltage_run, current_run), true_gain, rtol=1e-9)


def test_swapped_injections_are_wrong():
    freqs = np.logspace(4, 10, 400)
    z_driver = np.full(freqs.shape, 2e3, dtype=complex)
    z_load = np.full(freqs.shape, 1e5, dtype=complex)
    driver_gain = single_pole_with_delay(freqs, 30.0, 1e8, 20e-12)
    voltage_run, current_run = injections(freqs, driver_gain, z_driver, z_load)
    true_gain = driver_gain * z_load / (z_load + z_driver)
    swapped = bufloop.loop_gain((current_run, voltage_run[0]), voltage_run[1])
    assert not np.allclose(swapped, true_gain, rtol=0.01)


def test_gain_below_one_fails():
    freqs = np.logspace(6, 9, 100)
    with pytest.raises(bufloop.BenchError):
        bufloop.phase_margin(freqs, 0.5 / (1 + 1j * freqs / 1e7))


def test_gain_never_falling_through_one_fails():
    freqs = np.logspace(6, 9, 100)
    with pytest.raises(bufloop.BenchError, match="never falls"):
        bufloop.phase_margin(freqs, np.full(freqs.shape, 10 + 0j))


# NETLIST EDIT

def test_loop_copy_breaks_driven_end():
    text, driver = bufloop.loop_copy(NETLIST)
    assert driver == "o1"
    assert text.startswith(".subckt ilona_buffer_loop VDD IN OUT VSS vac=0 iac=0")
    assert "XRFB loop_break IN1 VSS rppd" in text
    assert "vloopinj loop_break O1 dc 0 ac {vac}" in text
    assert "iloopinj 0 O1 dc 0 ac {iac}" in text
    assert text.rstrip().endswith(".ends")
    assert "ilona_prescaler" not in text


def test_loop_copy_with_reversed_resistor():
    text, driver = bufloop.loop_copy(NETLIST.replace("XRFB O1 IN1", "XRFB IN1 O1"))
    assert driver == "o1"
    assert "XRFB IN1 loop_break VSS rppd" in text


def test_netlist_without_feedback_resistor_fails():
    with pytest.raises(bufloop.BenchError, match="XRFB"):
        bufloop.loop_copy(NETLIST.replace("XRFB", "XR2"))


def test_netlist_without_buffer_fails():
    with pytest.raises(bufloop.BenchError, match="ilona_buffer"):
        bufloop.loop_copy(NETLIST.replace("ilona_buffer", "ilona_other"))


# DIVISION CHECK

INPUT_PERIOD = 1 / 2.7e9


def test_exact_periods_divide():
    assert bufloop.divides([16 * INPUT_PERIOD] * bufloop.MIN_PERIODS, INPUT_PERIOD)


def test_one_period_off_by_two_percent_fails():
    periods = [16 * INPUT_PERIOD] * 7
    periods[3] *= 1.02
    assert not bufloop.divides(periods, INPUT_PERIOD)
    periods[3] = 16 * INPUT_PERIOD * 0.98
    assert not bufloop.divides(periods, INPUT_PERIOD)


def test_too_few_periods_fail():
    assert not bufloop.divides([16 * INPUT_PERIOD] * (bufloop.MIN_PERIODS - 1), INPUT_PERIOD)


def test_divide_by_eight_fails():
    assert not bufloop.divides([8 * INPUT_PERIOD] * 8, INPUT_PERIOD)


def test_crossings_of_a_square_wave():
    times = np.linspace(0, 10e-9, 10001)
    values = np.where((times % 2e-9) < 1e-9, 0.0, 1.2)
    edges = bufloop.rising_crossings(times, values, 0.6)
    assert np.allclose(np.diff(edges), 2e-9, rtol=1e-3)


def threshold(least):
    calls = []

    def divides_at(amplitude):
        calls.append(amplitude)
        return amplitude >= least

    return divides_at, calls


@pytest.mark.parametrize("least", [41.0, 137.0, 300.0, 599.0])
def test_bisection_lands_just_above_the_threshold(least):
    divides_at, calls = threshold(least)
    found, results = bufloop.least_amplitude(divides_at)
    step = (bufloop.HIGHEST_MV - bufloop.LOWEST_MV) / 2 ** bufloop.BISECTIONS
    assert least <= found <= least + step
    assert results[found]
    assert len(calls) == bufloop.BISECTIONS + 2


def test_bisection_is_not_a_grid_edge():
    first, _ = bufloop.least_amplitude(threshold(137.0)[0])
    second, _ = bufloop.least_amplitude(threshold(151.0)[0])
    assert first != second


def test_dividing_at_the_lowest_amplitude_reports_it():
    found, results = bufloop.least_amplitude(threshold(10.0)[0])
    assert found == bufloop.LOWEST_MV
    assert len(results) == 2


def test_no_division_at_the_highest_amplitude_fails():
    with pytest.raises(bufloop.BenchError, match="largest amplitude"):
        bufloop.least_amplitude(threshold(700.0)[0])


def test_second_loop_is_broken_at_its_own_resistor():
    netlist = NETLIST.replace("**.ends", "XCC2 O1 IN2 cap_cmim w=8e-6 l=8e-6 m=1\n"
                              "XRFB2 O2 IN2 VSS rppd w=0.5e-6 l=24e-6 m=1 b=7\n"
                              "XMP2 O2 IN2 VDD VDD sg13_lv_pmos w=4u l=0.2u ng=2 m=1\n**.ends")
    text, driver = bufloop.loop_copy(netlist, "XRFB2")
    assert driver == "o2"
    assert "XRFB2 loop_break IN2 VSS rppd" in text
    assert "XRFB O1 IN1 VSS rppd" in text


# CLOCK-INPUT LOAD

PRESCALER_GATES = """.subckt ilona_prescaler VDD CLK OUT VSS
XMP2_1 A1 CLK N1_1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP3_1 B1 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN3_1 N2_1 CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMN9_1 OUT Q4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""


def test_clock_gates_copy_only_the_clock_inputs():
    text = bufloop.clock_gates(PRESCALER_GATES)
    lines = text.splitlines()
    assert lines[0] == ".subckt ilona_clock_gates VDD CLK VSS"
    assert lines[1:-1] == ["XMP2_1 VDD CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1",
                           "XMP3_1 VDD CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1",
                           "XMN3_1 VSS CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1"]
    assert lines[-1] == ".ends ilona_clock_gates"


@pytest.mark.parametrize("text, message", [
    (PRESCALER_GATES.replace(" CLK ", " CK "), "no CLK port|no device"),
    (PRESCALER_GATES.replace("A1 CLK", "A1 Q1").replace("B1 CLK", "B1 Q1").replace("N2_1 CLK", "N2_1 Q1"), "no device"),
    (PRESCALER_GATES.replace("N1_1 VDD sg13", "N1_1 NW sg13"), "VDD and VSS"),
    ("* nothing\n", "no subcircuit"),
])
def test_clock_gates_refuse_an_odd_prescaler(text, message):
    with pytest.raises(bufloop.BenchError, match=message):
        bufloop.clock_gates(text)
