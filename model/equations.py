"""Subthreshold and junction laws of the DRV model ("SRAM Cell Optimization for Ultra-Low Power
Standby", Sections 2.1 and 3)."""
from dataclasses import dataclass

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5
CELSIUS_ZERO = 273.15

# body-effect surface potential, held fixed because gamma and phi cannot both be told apart
# over a few hundred millivolts of body bias
PHI = 0.8


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + CELSIUS_ZERO)


def drv_limit(n, temp_c):
    """Eq. 5: DRV of a matched cell with leakage-free access devices and P/N = 1."""
    return 2 * thermal_voltage(temp_c) * np.log(1 + n)


@dataclass(frozen=True)
class Device:
    """One device kind of the cell, magnitudes throughout (Vsg, Vsd and |Vth| for a pfet)."""
    w: float
    l: float
    n: float
    i0: float
    vth0: float
    gamma: float
    eta: float

    def threshold(self, vsb, vds, offset=0.0):
        """Eq. 7: body effect raises it, DIBL lowers it, and mismatch shifts it."""
        body = self.gamma * (np.sqrt(PHI + vsb) - np.sqrt(PHI))
        return self.vth0 + body - self.eta * vds + offset

    def current(self, vgs, vds, vsb, vt, offset=0.0):
        """Eq. 6.3 with Eq. 7: channel current, source to drain for vds > 0."""
        vth = self.threshold(vsb, vds, offset)
        return (self.w / self.l) * self.i0 * np.exp((vgs - vth) / (self.n * vt)) * (1 - np.exp(-vds / vt))


@dataclass(frozen=True)
class Junction:
    """Reverse-biased diffusion to its well: saturation current and ideality."""
    saturation: float
    ideality: float

    def current(self, reverse, vt):
        return self.saturation * (1 - np.exp(-reverse / (self.ideality * vt)))
