"""Figures that ngspice's own measures can't give: box drift, supply rejection, spot noise, settling, worst corner."""

import math

import numpy as np


def box_drift_ppm(temperature, voltage):
    """Box-method drift in ppm/C: (max - min) / (mean x temperature span)."""
    temperature, voltage = np.asarray(temperature, float), np.asarray(voltage, float)
    if temperature.size < 2 or temperature.size != voltage.size:
        raise ValueError("box drift needs at least two temperatures, each with a voltage")
    span = temperature.max() - temperature.min()
    mean = voltage.mean()
    if span <= 0 or mean <= 0:
        raise ValueError("box drift needs a temperature span and a positive mean voltage")
    return (voltage.max() - voltage.min()) / (mean * span) * 1e6


def _at(frequency, values, at):
    """Log-frequency interpolation of a magnitude, refusing to extrapolate."""
    frequency = np.real(np.asarray(frequency))
    magnitude = np.abs(np.asarray(values))
    if not frequency.min() <= at <= frequency.max():
        raise ValueError(f"{at} Hz lies outside the swept {frequency.min():g} to {frequency.max():g} Hz")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(magnitude))))


def psrr_at_db(frequency, output, supply, at=100.0):
    """Supply rejection in dB at one frequency, from AC responses of the output and the supply."""
    gain = _at(frequency, np.asarray(output) / np.asarray(supply), at)
    if gain <= 0:
        raise ValueError("the output does not respond to the supply at all")
    return -20 * math.log10(gain)


def supply_gain(time, supply, output, step_time, settle=None):
    """Signed change of the output over the change of the supply across a supply step.

    A positive gain means the output moves with the supply. The levels are taken just before the step and at the
    end of the record (or settle seconds after the step)."""
    time, supply, output = (np.asarray(one, float) for one in (time, supply, output))
    before = time < step_time
    after = time >= (step_time + settle if settle is not None else time[-1])
    if not before.any() or not after.any():
        raise ValueError("the record must hold points before the step and after it has settled")
    change = supply[after][-1] - supply[before][-1]
    if abs(change) < 1e-9:
        raise ValueError("the supply does not step")
    return (output[after][-1] - output[before][-1]) / change


def spot_noise(frequency, density, at=1e3):
    """Noise density at one frequency, in the density's own unit."""
    return _at(frequency, density, at)


def settling_time(time, voltage, start, tolerance=0.01, final=None):
    """Seconds from start until the voltage stays within tolerance of its final value (default: the last one)."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    after = time >= start
    if after.sum() < 2:
        raise ValueError("no record after the start")
    final = voltage[-1] if final is None else final
    outside = np.abs(voltage[after] - final) > tolerance * abs(final)
    if outside[-1]:
        raise ValueError("the voltage has not settled by the end of the record")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(time[after][last + 1] - start)


def worst(values, bound="max"):
    """(name, value) of the worst of {name: value}: the largest against a maximum, the smallest against a minimum."""
    if not values:
        raise ValueError("no values to choose from")
    if bound not in ("max", "min"):
        raise ValueError("bound is 'max' or 'min'")
    pick = max if bound == "max" else min
    name = pick(values, key=lambda key: values[key])
    return name, values[name]
