"""Tank model parameters from sine-driven block runs: fundamental currents, describing function, fit."""

import math

import numpy

from ilona import waves

HENRY = 1.8e-9


class FitError(ValueError):
    """Runs that give no model: too few periods, a garbled current, or a fit that doesn't converge."""


# FUNDAMENTAL

def fundamental(time, current, frequency, periods):
    """In-phase and quadrature amplitudes of current against sin(2 pi f t), over the last whole periods.

    For a drive v = A sin(w t) into an admittance G + jwC, they are G A and w C A.
    """
    time = numpy.asarray(time, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if len(time) != len(current) or len(time) < 2:
        raise FitError("time and current differ in length or hold under two samples")
    period = 1.0 / frequency
    stop = math.floor(time[-1] / period + 1e-9) * period
    start = stop - periods * period
    if start < time[0]:
        raise FitError(f"the record holds fewer than {periods} whole periods")
    grid = numpy.linspace(start, stop, periods * 256, endpoint=False)
    sampled = numpy.interp(grid, time, current)
    phase = 2 * math.pi * frequency * grid
    return 2 * numpy.mean(sampled * numpy.sin(phase)), 2 * numpy.mean(sampled * numpy.cos(phase))


# DESCRIBING FUNCTION

_THETA = numpy.linspace(0, 2 * math.pi, 512, endpoint=False)


def describing_conductance(amplitude, g_neg, i_lim):
    """Fundamental conductance of i(v) = -i_lim tanh(g_neg v / i_lim) driven at amplitude."""
    current = -i_lim * numpy.tanh(g_neg * amplitude * numpy.sin(_THETA) / i_lim)
    return 2 * numpy.mean(current * numpy.sin(_THETA)) / amplitude


def limit_current(amplitude, conductance, g_neg):
    """i_lim that gives the describing function the measured conductance at amplitude."""
    if conductance >= 0:
        raise FitError(f"the core gives no energy at {amplitude * 1e3:.0f} mV ({conductance * 1e3:.3g} mS)")
    if -conductance >= g_neg:
        raise FitError(f"the core's {-conductance * 1e3:.3g} mS at {amplitude * 1e3:.0f} mV is not below "
                       f"its small-signal {g_neg * 1e3:.3g} mS, so it doesn't limit")
    low, high = 1e-9, g_neg * amplitude
    for _ in range(80):
        middle = math.sqrt(low * high)
        if -describing_conductance(amplitude, g_neg, middle) < -conductance:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def balance(amplitudes, gain, loss):
    """Amplitude at which the measured gain, falling with amplitude, meets the loss (both in S)."""
    margins = [g - l for g, l in zip(gain, loss)]
    if margins[0] <= 0:
        raise FitError(f"the core's {gain[0] * 1e3:.3g} mS doesn't overcome the tank's {loss[0] * 1e3:.3g} mS")
    for index in range(1, len(amplitudes)):
        if margins[index] <= 0:
            before, after = margins[index - 1], margins[index]
            share = before / (before - after)
            return amplitudes[index - 1] + share * (amplitudes[index] - amplitudes[index - 1])
    raise FitError(f"the core still overcomes the loss at {amplitudes[-1] * 1e3:.0f} mV: drive it harder")


def residual(amplitudes, conductances, g_neg, i_lim):
    """Largest misfit of the describing function, as a share of the small-signal conductance."""
    return max(abs(describing_conductance(a, g_neg, i_lim) - g) for a, g in zip(amplitudes, conductances)) / g_neg


# TANK

def coil_conductance(frequency, temp, henry=HENRY):
    """Parallel conductance of the coil's series L and R at frequency."""
    ohms = waves.coil_resistance(temp)
    reactance = 2 * math.pi * frequency * henry
    return ohms / (ohms ** 2 + reactance ** 2)


def coil_quadrature_capacitance(frequency, temp, henry=HENRY):
    """The coil's series L and R seen as a capacitance, -L / (R^2 + (w L)^2): a coil's measured
    quadrature current less this leaves the coil's own capacitance."""
    ohms = waves.coil_resistance(temp)
    reactance = 2 * math.pi * frequency * henry
    return -henry / (ohms ** 2 + reactance ** 2)


def resonance(capacitance, temp, henry=HENRY):
    """Frequency of the coil with its series R against capacitance."""
    ohms = waves.coil_resistance(temp)
    square = 1 / (henry * capacitance) - (ohms / henry) ** 2
    if square <= 0:
        raise FitError(f"no resonance with {capacitance:.4g} F")
    return math.sqrt(square) / (2 * math.pi)


def interpolate(amplitudes, values, amplitude):
    """Linear in amplitude, held at the ends."""
    return float(numpy.interp(amplitude, amplitudes, values))
