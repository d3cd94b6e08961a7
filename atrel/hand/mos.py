import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from atrel.hand.kit import KitError, thermal_voltage

VT = thermal_voltage(27.0)


@dataclass(frozen=True)
class Fit:
    """EKV constants of one sg13_lv_nmos unit kind; beta scales with W/L, the capacitances with W."""
    l_um: float
    finger_um: float
    vth: float
    slope: float
    kp: float
    dibl: float
    dibl_volts: float
    vdsat_floor: float
    vdsat_gain: float
    gamma: float
    c_gate_f_um: float
    c_gate_drain_f_um: float
    c_drain_f_um: float


# fit of `python -m atrel.hand.mosfit` to sg13_lv_nmos at mos_tt and 27 C, on single-finger units of
# 40 um / 0.5 um, 20 um / 1 um and 60 um / 0.75 um. The hand model ignores the MOS corner, so ss, ff, sf and fs
# use these constants as well.
FITS = (
    Fit(l_um=0.5, finger_um=40, vth=0.233279, slope=1.26184, kp=0.000379178, dibl=0.0806658,
        dibl_volts=0.477342, vdsat_floor=0.0875813, vdsat_gain=0.620635, gamma=0.772396,
        c_gate_f_um=3.62682e-15, c_gate_drain_f_um=6.44791e-16, c_drain_f_um=3.80833e-16),
    Fit(l_um=1, finger_um=20, vth=0.214044, slope=1.2569, kp=0.000395753, dibl=0.0623438,
        dibl_volts=0.56326, vdsat_floor=0.0828524, vdsat_gain=0.631335, gamma=0.770935,
        c_gate_f_um=7.31153e-15, c_gate_drain_f_um=6.53113e-16, c_drain_f_um=3.88158e-16),
    Fit(l_um=0.75, finger_um=60, vth=0.201516, slope=1.23729, kp=0.000392808, dibl=0.0670273,
        dibl_volts=0.550855, vdsat_floor=0.0836766, vdsat_gain=0.637827, gamma=0.771931,
        c_gate_f_um=5.53705e-15, c_gate_drain_f_um=6.67557e-16, c_drain_f_um=3.98974e-16),
)


def softplus(x):
    return np.logaddexp(0.0, x)


def sigmoid(x):
    return 0.5 * (1 + np.tanh(0.5 * x))


@dataclass(frozen=True)
class Unit:
    """A device of repeated units, taken as one EKV transistor of the summed width."""
    fit: Fit
    w_um: float
    l_um: float
    ng: int
    units: int

    @property
    def beta(self):
        return self.fit.kp * self.units * self.w_um / self.l_um

    def _branch(self, v):
        scale = 2 * self.fit.slope * VT
        soft = softplus(v / scale)
        return soft ** 2, 2 * soft * sigmoid(v / scale) / scale

    def _shift(self, vds):
        # DIBL that levels off with Vds; linear below zero, where Newton may pass on its way
        fit = self.fit
        positive = np.maximum(vds, 0.0)
        shift = fit.dibl * fit.dibl_volts * np.log1p(positive / fit.dibl_volts) + fit.dibl * np.minimum(vds, 0.0)
        slope = np.where(vds > 0, fit.dibl / (1 + positive / fit.dibl_volts), fit.dibl)
        return shift, slope

    def drain_current(self, vgs, vds):
        """Drain current, gm and gds from the forward and reverse EKV branches."""
        vgs, vds = np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float)
        fit = self.fit
        shift, shift_slope = self._shift(vds)
        forward = vgs + shift - fit.vth
        reverse = forward - fit.slope * vds
        scale = 2 * fit.slope * self.beta * VT ** 2
        f, f_slope = self._branch(forward)
        r, r_slope = self._branch(reverse)
        current = scale * (f - r)
        gm = scale * (f_slope - r_slope)
        gds = scale * (shift_slope * f_slope - (shift_slope - fit.slope) * r_slope)
        return current, gm, gds

    def diode_voltage(self, current):
        """Vgs of the diode-connected device at a drain current."""
        if not current > 0:
            raise ValueError(f"a diode current must be positive, got {current}")
        return brentq(lambda v: float(self.drain_current(v, v)[0]) - current, -0.5, 2.0, xtol=1e-9)

    def vdsat(self, vgs):
        fit = self.fit
        scale = 2 * fit.slope * VT
        return fit.vdsat_floor + fit.vdsat_gain * scale * softplus((vgs - fit.vth) / scale)

    def capacitances(self):
        """Gate to source, gate to drain and drain to bulk, in F."""
        width = self.units * self.w_um
        return (self.fit.c_gate_f_um * width, self.fit.c_gate_drain_f_um * width,
                self.fit.c_drain_f_um * width)


def unit(w_um, l_um, ng, units, fits=FITS):
    finger = w_um / ng
    for fit in fits:
        if math.isclose(fit.l_um, l_um, rel_tol=1e-6) and math.isclose(fit.finger_um, finger, rel_tol=1e-6):
            return Unit(fit, float(w_um), float(l_um), int(ng), int(units))
    known = ", ".join(f"l={fit.l_um:g} um with {fit.finger_um:g} um fingers" for fit in fits)
    raise KitError(f"the hand model has no fit for sg13_lv_nmos l={l_um:g} um with {finger:g} um fingers "
                   f"(known: {known})")
