"""The model of both outputs, from device curves fitted to block runs at the model's own sizes.

Each generator's output solves

    VGS,D(ID, T) = VGS,F(IF, T, VSB = VREF) + VREF

with VGS = Vth + n VT [ln(J / J0) + sqrt(J / Jspec)] for a device at density J = I / (W/L): the weak-inversion log
and the first term of moderate inversion, Jspec being the specific current density. F's threshold is a function of
its own source voltage. The core current solves I R1 (1 + beta12) = VGS,D(I / K11) - VGS,D(I / K12), D's curve at the
densities of M11 and M12, where beta12 is M12's fitted body effect. ID is a 1:1 copy of it and IF is the sink's share
of it, IF = r(T, VREF, I) I. The range switch scales every current and every width by the same factor, so the
densities are those of the sleep range.
"""

from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq, least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
REFERENCE_TEMP = 27.0
REFERENCE_DENSITY = 10e-9
R1_NOMINAL_TEMP = 25.0
NOISE_FREQUENCY = 1e3
SPECIFIC_GUESS = (1e-6, 1.0)


def thermal_voltage(temp):
    return BOLTZMANN * (np.asarray(temp, float) + KELVIN) / CHARGE


def r1_coefficients(sheet):
    """(tc1, tc2) of res_xhigh_po's body at a sheet resistance in ohm/sq, from the kit's model card."""
    return -1.47e-3 - 5e-7 * sheet, 2.7e-6


def specific_density(temp, specific):
    """Jspec = Jspec,27 (T / 300 K)^m from specific = (Jspec,27 in A per square, m)."""
    at_27, exponent = specific
    return at_27 * ((np.asarray(temp, float) + KELVIN) / (REFERENCE_TEMP + KELVIN)) ** exponent


def inversion(current, ratio, temp, specific):
    """ln(J/J0) + sqrt(J/Jspec), the weak-inversion log with the first moderate-inversion term."""
    density = np.asarray(current, float) / ratio
    return np.log(density / REFERENCE_DENSITY) + np.sqrt(density / specific_density(temp, specific))


def inversion_slope(current, ratio, temp, specific):
    """The slope of ln(J/J0) + sqrt(J/Jspec) against ln(J), which sets gm."""
    density = np.asarray(current, float) / ratio
    return 1 + 0.5 * np.sqrt(density / specific_density(temp, specific))


@dataclass
class Sizes:
    """The design's sizes (W, L in um), as drawn in the schematic and the layout."""

    diode: tuple = (2.0, 4.0)
    follower: tuple = (3.25, 2.0)
    m11: tuple = (2.0, 4.0)
    m12: tuple = (14.0, 4.0)
    sink: tuple = (2.0, 4.0)
    mirror: tuple = (2.0, 4.0)
    r1_segments: int = 10
    r1_length: float = 62.3
    range_factor: int = 10

    @staticmethod
    def ratio(size):
        width, length = size
        return width / length

    @property
    def k12_over_k11(self):
        return self.ratio(self.m12) / self.ratio(self.m11)


@dataclass
class DiodeCurve:
    """VGS = Vth(T) + n(T) VT [ln(J/J0) + sqrt(J/Jspec(T))], with Vth and n polynomials in T - 27 C."""

    vth: tuple
    slope: tuple
    specific: tuple

    def threshold(self, temp):
        return np.polyval(self.vth[::-1], np.asarray(temp, float) - REFERENCE_TEMP)

    def slope_factor(self, temp):
        return np.polyval(self.slope[::-1], np.asarray(temp, float) - REFERENCE_TEMP)

    def vgs(self, current, temp, ratio):
        return (self.threshold(temp)
                + self.slope_factor(temp) * thermal_voltage(temp) * inversion(current, ratio, temp, self.specific))

    def gm(self, current, temp, ratio):
        return np.asarray(current, float) / (self.slope_factor(temp) * thermal_voltage(temp)
                                             * inversion_slope(current, ratio, temp, self.specific))


@dataclass
class FollowerCurve:
    """VGS = Vth(T, VSB) + n(T, VSB) VT [ln(J/J0) + sqrt(J/Jspec(T))], with
    Vth(T, VSB) = Vth(T) + b1 VSB + b2 VSB^2 + b3 VSB (T - 27)."""

    vth: tuple
    body: tuple
    slope: tuple
    slope_body: float
    specific: tuple

    def threshold(self, temp, vsb):
        t = np.asarray(temp, float) - REFERENCE_TEMP
        vsb = np.asarray(vsb, float)
        return np.polyval(self.vth[::-1], t) + self.body[0] * vsb + self.body[1] * vsb**2 + self.body[2] * vsb * t

    def slope_factor(self, temp, vsb):
        t = np.asarray(temp, float) - REFERENCE_TEMP
        return np.polyval(self.slope[::-1], t) + self.slope_body * np.asarray(vsb, float)

    def vgs(self, current, temp, vsb, ratio):
        return (self.threshold(temp, vsb) + self.slope_factor(temp, vsb) * thermal_voltage(temp)
                * inversion(current, ratio, temp, self.specific))

    def beta(self, temp, vsb, step=1e-3):
        """dVth/dVSB, the tangent at VSB."""
        return float((self.threshold(temp, vsb + step) - self.threshold(temp, vsb - step)) / (2 * step))

    def gm(self, current, temp, vsb, ratio):
        return np.asarray(current, float) / (self.slope_factor(temp, vsb) * thermal_voltage(temp)
                                             * inversion_slope(current, ratio, temp, self.specific))


@dataclass
class SinkRatio:
    """The sink's current over M11's, r = c0 + c1 (T - 27) + c2 (VDS - 0.125) + c3 ln(I / 15 nA)."""

    coefficients: tuple

    def ratio(self, temp, vds, current):
        c0, c1, c2, c3 = self.coefficients
        return (c0 + c1 * (np.asarray(temp, float) - REFERENCE_TEMP) + c2 * (np.asarray(vds, float) - 0.125)
                + c3 * np.log(np.asarray(current, float) / 15e-9))


@dataclass
class Core:
    """I R1 (1 + beta12) = VGS,D(I / K11) - VGS,D(I / K12), with beta12 = a0 + a1 (T - 27) and R1 of the sleep range.

    R1's body follows R (1 + tc1 dT + tc2 dT^2) from 25 C where the coefficient is applied. ngspice leaves it
    out, so the plain model holds R1 at its simulated value."""

    beta12: tuple
    r1: float
    r1_body_share: float
    tc1: float
    tc2: float

    def resistance(self, temp, r1tc=False):
        if not r1tc:
            return self.r1 * np.ones_like(np.asarray(temp, float))
        dt = np.asarray(temp, float) - R1_NOMINAL_TEMP
        return self.r1 + self.r1 * self.r1_body_share * (self.tc1 * dt + self.tc2 * dt**2)

    def body_effect(self, temp):
        return np.polyval(self.beta12[::-1], np.asarray(temp, float) - REFERENCE_TEMP)


@dataclass
class Noise:
    """Drain-current noise density at 1 kHz (A^2/Hz) of one unit of each kind, at the current (A) of its block run.

    Over its shot noise 2qI the density is flicker noise, gm^2 Svg with Svg in inverse proportion to the gate
    area, so it scales with the square of the current in weak inversion and with the inverse of the area."""

    svt: float
    lvt: float
    pfet: float
    svt_current: float
    lvt_current: float
    pfet_current: float

    def density(self, kind, current, area, unit_area, count):
        """Noise of count units of one size in parallel, each at current."""
        measured, at = getattr(self, kind), getattr(self, f"{kind}_current")
        flicker = max(measured - 2 * CHARGE * at, 0.0) * (current / at) ** 2 * unit_area / area
        return count * (2 * CHARGE * current + flicker)


def core_drop(diode, current, temp, sizes):
    """M11's gate voltage over M12's at one current, both on D's curve and without M12's body effect."""
    return (diode.vgs(current, temp, Sizes.ratio(sizes.m11))
            - diode.vgs(current, temp, Sizes.ratio(sizes.m12)))


@dataclass
class Model:
    diode: DiodeCurve
    follower: FollowerCurve
    sink: SinkRatio
    core: Core
    sizes: Sizes = field(default_factory=Sizes)
    noise: Noise = None

    def core_current(self, temp, active=False, r1tc=False):
        """The core current; in the active range R1 is one segment and every width ten units."""
        scale = self.sizes.range_factor if active else 1

        def solve(temp):
            load = self.core.resistance(temp, r1tc) * (1 + self.core.body_effect(temp))
            return brentq(lambda current: core_drop(self.diode, current, temp, self.sizes) - current * load,
                          1e-12, 1e-5, xtol=1e-18)

        currents = np.vectorize(solve)(np.asarray(temp, float))
        return scale * (float(currents) if currents.ndim == 0 else currents)

    def vref(self, temp, active=False, r1tc=False):
        """One output at one temperature, solved with F's threshold at VSB = VREF."""
        scale = self.sizes.range_factor if active else 1
        current = self.core_current(temp, active, r1tc)
        unit = current / scale
        diode = self.diode.vgs(unit, temp, Sizes.ratio(self.sizes.diode))

        def balance(vref):
            follower = self.sink.ratio(temp, vref, unit) * unit
            return diode - self.follower.vgs(follower, temp, vref, Sizes.ratio(self.sizes.follower)) - vref

        return brentq(balance, 0.0, 0.4, xtol=1e-9)

    def vref_constant_beta(self, temp, active=False, vsb=0.12):
        """The first-order form VREF = (VGS,D - VGS,F(VSB = 0)) / (1 + beta) with beta the tangent at vsb, which
        the bench prints beside the solved output to show what solving at VSB = VREF changes."""
        scale = self.sizes.range_factor if active else 1
        unit = self.core_current(temp, active) / scale
        solved = self.vref(temp, active)
        follower = self.sink.ratio(temp, solved, unit) * unit
        drop = (self.diode.vgs(unit, temp, Sizes.ratio(self.sizes.diode))
                - self.follower.vgs(follower, temp, 0.0, Sizes.ratio(self.sizes.follower)))
        return drop / (1 + self.follower.beta(temp, vsb))

    def curve(self, temps, active=False, r1tc=False):
        return np.array([self.vref(temp, active, r1tc) for temp in temps])

    def spot_noise(self, temp, active=True):
        """{name: density in V/rtHz} at 1 kHz of one output: the total, R1's share and the total without it.

        With GD = 1/gmD, GF = 1/gmF, c = GD - GF and L = ln(K12/K11), the core current's noise is
        (ib - ia - i11 + i12)/L - vR/R1, D's current is that less MPA's noise plus MPD's, and the sink's is that
        less M11's noise plus MPB's and its own. Each device's current noise then reaches the output through
        the weight below, divided by 1 + beta."""
        if self.noise is None:
            raise ValueError("the model has no fitted noise terms")
        sizes = self.sizes
        units = sizes.range_factor if active else 1
        current = self.core_current(temp, active)
        unit = current / units
        vref = self.vref(temp, active)
        follower = self.sink.ratio(temp, vref, unit) * unit
        beta = 1 + self.follower.beta(temp, vref)
        to_diode = 1 / (self.diode.gm(unit, temp, Sizes.ratio(sizes.diode)) * units)
        to_follower = 1 / (self.follower.gm(follower, temp, vref, Sizes.ratio(sizes.follower)) * units)
        common = to_diode - to_follower
        log_ratio = np.log(sizes.k12_over_k11)

        def area(size):
            return size[0] * size[1]

        def svt(size, at):
            return self.noise.density("svt", at, area(size), area(sizes.diode), units)

        mirror = self.noise.density("pfet", unit, area(sizes.mirror), area(sizes.mirror), units)
        sources = {
            "mpa": (mirror, -common / log_ratio - common),
            "mpb": (mirror, common / log_ratio - to_follower),
            "m11": (svt(sizes.m11, unit), -common / log_ratio + to_follower),
            "m12": (svt(sizes.m12, unit), common / log_ratio),
            "mpd": (mirror, to_diode),
            "d": (svt(sizes.diode, unit), -to_diode),
            "sink": (svt(sizes.sink, follower), -to_follower),
            "f": (self.noise.density("lvt", follower, area(sizes.follower), area(sizes.follower), units),
                  to_follower),
        }
        without = sum(density * weight**2 for density, weight in sources.values()) / beta**2
        r1 = 4 * BOLTZMANN * (temp + KELVIN) / (self.core.resistance(temp) / units)
        share = r1 * common**2 / beta**2
        return {"total": float(np.sqrt(without + share)), "r1": float(np.sqrt(share)),
                "without_r1": float(np.sqrt(without))}


def _linear_fit(columns, target):
    matrix = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ solution
    return solution, residual


def _fit_with_specific(columns, target):
    """(specific, solution, residual) of a fit that is linear once Jspec,27 and m are set; columns(specific) gives
    its columns. Jspec,27 is searched on a log scale, so it stays positive."""

    def specific(parameters):
        return float(np.exp(parameters[0])), float(parameters[1])

    def residual(parameters):
        return _linear_fit(columns(specific(parameters)), target)[1]

    start = [np.log(SPECIFIC_GUESS[0]), SPECIFIC_GUESS[1]]
    best = least_squares(residual, start, xtol=1e-12, ftol=1e-12, gtol=1e-12)
    solution, remaining = _linear_fit(columns(specific(best.x)), target)
    return specific(best.x), solution, remaining


def fit_diode(current, vgs, temp, ratio):
    """(curve, largest residual in V) of VGS = a0 + a1 t + a2 t^2 + (n0 + n1 t) VT [ln(J/J0) + sqrt(J/Jspec)],
    t = T - 27 C."""
    current, vgs, temp = (np.asarray(value, float) for value in (current, vgs, temp))
    t = temp - REFERENCE_TEMP

    def columns(specific):
        log = thermal_voltage(temp) * inversion(current, ratio, temp, specific)
        return [np.ones_like(t), t, t**2, log, t * log]

    specific, solution, residual = _fit_with_specific(columns, vgs)
    curve = DiodeCurve(vth=tuple(solution[:3]), slope=tuple(solution[3:]), specific=specific)
    return curve, float(np.abs(residual).max())


def fit_follower(current, vgs, temp, vsb, ratio):
    """(curve, largest residual in V) of F's VGS against current, temperature and source voltage."""
    current, vgs, temp, vsb = (np.asarray(value, float) for value in (current, vgs, temp, vsb))
    t = temp - REFERENCE_TEMP

    def columns(specific):
        log = thermal_voltage(temp) * inversion(current, ratio, temp, specific)
        return [np.ones_like(t), t, t**2, vsb, vsb**2, vsb * t, log, t * log, vsb * log]

    specific, solution, residual = _fit_with_specific(columns, vgs)
    curve = FollowerCurve(vth=tuple(solution[:3]), body=tuple(solution[3:6]), slope=tuple(solution[6:8]),
                          slope_body=float(solution[8]), specific=specific)
    return curve, float(np.abs(residual).max())


def fit_sink(current, ratio, temp, vds):
    """(sink ratio, largest residual) of the sink's current over M11's."""
    current, ratio, temp, vds = (np.asarray(value, float) for value in (current, ratio, temp, vds))
    columns = [np.ones_like(temp), temp - REFERENCE_TEMP, vds - 0.125, np.log(current / 15e-9)]
    solution, residual = _linear_fit(columns, ratio)
    return SinkRatio(coefficients=tuple(solution)), float(np.abs(residual).max())


def fit_core(temp, current, r1, diode, sizes):
    """(beta12 polynomial, largest residual of beta12) from the core's current and R1 at each temperature."""
    temp, current = np.asarray(temp, float), np.asarray(current, float)
    beta = core_drop(diode, current, temp, sizes) / (current * r1) - 1
    solution, residual = _linear_fit([np.ones_like(temp), temp - REFERENCE_TEMP], beta)
    return tuple(solution), float(np.abs(residual).max())
