import importlib.util
import math
import re
from pathlib import Path

import numpy
import pytest

from ilona import bench, tankfit, waves

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

FREQUENCY = 2.45e9


def driven(conductance, capacitance, amplitude=0.5, periods=12, samples=100):
    time = numpy.linspace(0, periods / FREQUENCY, periods * samples + 1)
    omega = 2 * math.pi * FREQUENCY
    current = conductance * amplitude * numpy.sin(omega * time) + capacitance * amplitude * omega * numpy.cos(omega * time)
    return time, current


# FUNDAMENTAL

@pytest.mark.parametrize("conductance, capacitance", [(-10e-3, 400e-15), (5e-3, 100e-15)])
def test_fundamental_separates_conductance_and_capacitance(conductance, capacitance):
    time, current = driven(conductance, capacitance)
    in_phase, quadrature = tankfit.fundamental(time, current, FREQUENCY, 8)
    assert in_phase / 0.5 == pytest.approx(conductance, rel=1e-3)
    assert quadrature / (0.5 * 2 * math.pi * FREQUENCY) == pytest.approx(capacitance, rel=1e-3)


def test_fundamental_ignores_second_harmonic():
    time, current = driven(-10e-3, 400e-15)
    current = current + 3e-3 * numpy.sin(2 * 2 * math.pi * FREQUENCY * time)
    in_phase, _ = tankfit.fundamental(time, current, FREQUENCY, 8)
    assert in_phase / 0.5 == pytest.approx(-10e-3, rel=1e-3)


def test_fundamental_needs_whole_periods():
    time, current = driven(-10e-3, 400e-15, periods=4)
    with pytest.raises(tankfit.FitError):
        tankfit.fundamental(time, current, FREQUENCY, 8)


# DESCRIBING FUNCTION AND FIT

def test_describing_function_limits():
    assert tankfit.describing_conductance(1e-4, 12e-3, 3e-3) == pytest.approx(-12e-3, rel=1e-4)
    # far into limiting the core gives a square wave of i_lim: 4 i_lim / (pi A)
    assert tankfit.describing_conductance(5.0, 12e-3, 3e-3) == pytest.approx(-4 * 3e-3 / (math.pi * 5.0), rel=0.02)


def test_limit_current_recovers_the_model():
    conductance = tankfit.describing_conductance(0.8, 11e-3, 2.5e-3)
    assert tankfit.limit_current(0.8, conductance, 11e-3) == pytest.approx(2.5e-3, rel=1e-4)
    assert tankfit.residual([0.02, 0.8], [tankfit.describing_conductance(a, 11e-3, 2.5e-3) for a in (0.02, 0.8)],
                            11e-3, 2.5e-3) < 1e-6


@pytest.mark.parametrize("conductance", [1e-3, -12e-3])
def test_limit_current_refuses_a_core_that_gives_nothing_or_does_not_limit(conductance):
    with pytest.raises(tankfit.FitError):
        tankfit.limit_current(0.8, conductance, 11e-3)


def test_balance_meets_the_loss_between_points():
    # gain falls 10 mS to 2 mS over 0.2 to 1.0 V, the loss is flat at 4 mS: they meet at 0.8 V
    amplitudes = [0.2, 0.6, 1.0]
    assert tankfit.balance(amplitudes, [10e-3, 6e-3, 2e-3], [4e-3] * 3) == pytest.approx(0.8)
    # a loss that rises with amplitude meets it earlier
    assert tankfit.balance(amplitudes, [10e-3, 6e-3, 2e-3], [4e-3, 4e-3, 6e-3]) < 0.8


@pytest.mark.parametrize("gain", [[3e-3, 2e-3, 1e-3], [10e-3, 8e-3, 6e-3]])
def test_balance_refuses_no_start_or_no_limit(gain):
    with pytest.raises(tankfit.FitError):
        tankfit.balance([0.2, 0.6, 1.0], gain, [4e-3] * 3)


# TANK

def test_coil_conductance_and_resonance():
    # 1.8 nH and 2.714 ohm at 27 C: Q of 10 at 2.4 GHz, so a parallel resistance near Q^2 R
    assert 1 / tankfit.coil_conductance(2.4e9, 27) == pytest.approx(2.714 * (1 + 10.0 ** 2), rel=0.01)
    assert tankfit.coil_conductance(2.4e9, 85) > tankfit.coil_conductance(2.4e9, 27)
    frequency = tankfit.resonance(2.4e-12, 27)
    assert frequency == pytest.approx(1 / (2 * math.pi * math.sqrt(1.8e-9 * 2.4e-12)), rel=0.01)
    assert frequency < 1 / (2 * math.pi * math.sqrt(1.8e-9 * 2.4e-12))


def test_interpolate_holds_at_ends():
    assert tankfit.interpolate([0.1, 0.5], [1.0, 2.0], 0.3) == pytest.approx(1.5)
    assert tankfit.interpolate([0.1, 0.5], [1.0, 2.0], 0.9) == pytest.approx(2.0)


# TOP-LEVEL SPLIT

def test_split_top_keeps_every_instance_but_the_coil():
    core, rest = model.split_top((ROOT / "spice" / "ilona_tank.spice").read_text())
    core_names = {line.split()[0] for line in core}
    rest_names = {line.split()[0] for line in rest}
    assert core_names == set(model.CORE)
    assert {"xarray", "xbufp", "xbufn", "xdiv", "xwire_tankp", "xwire_tankn"} <= rest_names
    assert "xcoil" not in core_names | rest_names


def test_bias_current_comes_from_the_fixture():
    assert model.bias_current((ROOT / "benches" / "ilona_bench.spice").read_text()) == "120u"
    with pytest.raises(bench.BenchError):
        model.bias_current("* no bias here\n")


@pytest.mark.parametrize("text", [
    "* no top level\n",
    ".subckt ilona_tank A B\nxgm a b ilona_gm\n.ends\n",
    ".subckt ilona_tank A B\nxtail a b t\nxgm a b g\nxwire_tail a c\n+ more\n.ends\n",
])
def test_split_top_refuses_garbled_top_level(text):
    with pytest.raises(bench.BenchError):
        model.split_top(text)


def test_coil_quadrature_capacitance_leaves_the_coil_capacitance():
    # a coil of 1.8 nH and R(T) beside 25 fF, driven at 2.45 GHz: the fit's quadrature over w
    frequency, temp, henry, own = 2.45e9, 27.0, 1.8e-9, 25e-15
    omega = 2 * math.pi * frequency
    admittance = 1 / complex(waves.coil_resistance(temp), omega * henry) + 1j * omega * own
    measured = admittance.imag / omega
    assert measured - tankfit.coil_quadrature_capacitance(frequency, temp) == pytest.approx(own, rel=1e-9)
    assert tankfit.coil_quadrature_capacitance(frequency, temp) == pytest.approx(-1 / (omega ** 2 * henry), rel=0.02)
    assert tankfit.coil_quadrature_capacitance(frequency, 85.0) != tankfit.coil_quadrature_capacitance(frequency, -40.0)


def test_coil_deck_drives_the_coil_alone():
    deck = model.coil_deck(ROOT, "header.spice")
    assert "spice/ilona_coil.spice" in deck and "spice/ilona_coil_model.spice" in deck
    assert "xcoil coilp coiln ilona_coil" in deck
    assert "ilona_tank" not in deck


def largest_step_ps(deck):
    found = re.search(r"(?m)^tran \S+ \S+ 0 (\S+)p$", deck)
    assert found, "no transient with a largest step"
    return float(found.group(1))


def test_model_deck_takes_the_step_it_is_given():
    # model_step compares two runs of this deck, so a step that did not reach it would read 0%
    coarse = model.model_deck(ROOT, "header.spice", 1.0, 14e-3, 2e-3, 1.2e-12)
    fine = model.model_deck(ROOT, "header.spice", 1.0, 14e-3, 2e-3, 1.2e-12, model.MODEL_STEP_PS / 5)
    assert largest_step_ps(coarse) == model.MODEL_STEP_PS <= 1.0
    assert largest_step_ps(fine) == pytest.approx(model.MODEL_STEP_PS / 5)
