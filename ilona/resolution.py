"""Capacitance resolution of a counted frequency: count quantisation and an estimate of frequency noise."""

import math

DIVIDE_RATIO = 16


class ResolutionError(ValueError):
    """Inputs that give no resolution: a non-positive time, frequency or slope."""


def count_step(tank_hz, gate_s, ratio=DIVIDE_RATIO):
    """Fractional frequency of one count of the divided clock over the gate."""
    if tank_hz <= 0 or gate_s <= 0:
        raise ResolutionError("tank frequency and gate time must be positive")
    return ratio / (tank_hz * gate_s)


def noise_deviation(phase_noise_dbc, offset_hz, tank_hz, gate_s):
    """Fractional frequency deviation over the gate from 1/f^2 phase noise (white FM).

    With L(fm) in the 1/f^2 region, S_y = 2 L(fm) fm^2 / f0^2 is flat and the Allan deviation
    over tau is sqrt(S_y / (2 tau)) = (fm / f0) sqrt(L(fm) / tau).
    """
    if offset_hz <= 0 or tank_hz <= 0 or gate_s <= 0:
        raise ResolutionError("offset, tank frequency and gate time must be positive")
    return offset_hz / tank_hz * math.sqrt(10 ** (phase_noise_dbc / 10) / gate_s)


def sensitivity(sensors_pf, frequencies):
    """Fractional frequency change per pF at the middle sensor value, from its two neighbours."""
    if len(sensors_pf) != len(frequencies) or len(sensors_pf) < 3:
        raise ResolutionError("sensitivity needs three or more sensor values, each with its frequency")
    middle = len(sensors_pf) // 2
    slope = (frequencies[middle + 1] - frequencies[middle - 1]) / (sensors_pf[middle + 1] - sensors_pf[middle - 1])
    if slope >= 0:
        raise ResolutionError("the frequency does not fall as the sensor grows")
    return -slope / frequencies[middle]


def capacitance_step_af(fractional, per_pf):
    """Capacitance in aF that moves the frequency by a fractional amount."""
    if per_pf <= 0:
        raise ResolutionError("sensitivity must be positive")
    return fractional / per_pf * 1e6
