import math

import pytest

from ilona import resolution


def test_count_step_is_one_divided_period_over_the_gate():
    # 2.4 GHz / 16 = 150 MHz: 150 counts in 1 us
    assert resolution.count_step(2.4e9, 1e-6) == pytest.approx(1 / 150)
    assert resolution.count_step(2.4e9, 2e-6) == pytest.approx(resolution.count_step(2.4e9, 1e-6) / 2)


def test_noise_deviation_known_value():
    # -120 dBc/Hz at 1 MHz from 2.4 GHz, over 1 ms: (1e6 / 2.4e9) sqrt(1e-12 / 1e-3)
    expected = 1e6 / 2.4e9 * math.sqrt(1e-9)
    assert resolution.noise_deviation(-120, 1e6, 2.4e9, 1e-3) == pytest.approx(expected)
    # four times the gate halves it, 20 dB more noise multiplies it by 10
    assert resolution.noise_deviation(-120, 1e6, 2.4e9, 4e-3) == pytest.approx(expected / 2)
    assert resolution.noise_deviation(-100, 1e6, 2.4e9, 1e-3) == pytest.approx(expected * 10)


def test_sensitivity_and_capacitance_step():
    # f = 1 / sqrt(L (C0 + C)): fractional slope is 1 / (2 (C0 + C)) per pF
    sensors = [0.8, 0.9, 1.0, 1.1, 1.2]
    frequencies = [1 / math.sqrt(1.8e-9 * (1.4 + c) * 1e-12) for c in sensors]
    per_pf = resolution.sensitivity(sensors, frequencies)
    assert per_pf == pytest.approx(1 / (2 * 2.4), rel=3e-3)
    assert resolution.capacitance_step_af(1e-6, per_pf) == pytest.approx(4.8, rel=3e-3)


@pytest.mark.parametrize("sensors, frequencies", [
    ([0.8, 1.0], [2.5e9, 2.4e9]),
    ([0.8, 1.0, 1.2], [2.3e9, 2.4e9, 2.5e9]),
    ([0.8, 1.0, 1.2], [2.5e9, 2.4e9]),
])
def test_sensitivity_refuses_bad_input(sensors, frequencies):
    with pytest.raises(resolution.ResolutionError):
        resolution.sensitivity(sensors, frequencies)


def test_non_positive_inputs_fail():
    with pytest.raises(resolution.ResolutionError):
        resolution.count_step(2.4e9, 0)
    with pytest.raises(resolution.ResolutionError):
        resolution.noise_deviation(-120, 1e6, 2.4e9, -1)
    with pytest.raises(resolution.ResolutionError):
        resolution.capacitance_step_af(1e-6, 0)
