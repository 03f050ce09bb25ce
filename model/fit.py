"""Fits of the subthreshold and junction laws to unit-device currents."""
from dataclasses import dataclass

import numpy as np

from model.equations import PHI, Device, Junction

# i0 is held at 100 nA per square, which makes vth0 the constant-current threshold, because the
# subthreshold current fixes only the product i0 exp(-vth0 / (n vT))
I0 = 100e-9

IDEALITIES = np.arange(1.0, 2.5, 0.002)


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Sweep:
    """Channel current of one unit device over a Vgs and Vds grid at one body bias, with the
    device's own threshold offset."""
    vgs: np.ndarray
    vds: np.ndarray
    current: np.ndarray
    vsb: float
    offset: float


def body_term(vsb):
    return np.sqrt(PHI + vsb) - np.sqrt(PHI)


def log_current(sweep, vt, region):
    """ln of the current over the drain factor of Eq. 6.3, inside the fitted region."""
    inside = (sweep.vds > 0) & (sweep.vds <= region + 1e-9) & (sweep.vgs >= 0) & (sweep.vgs <= region + 1e-9)
    if not np.all(sweep.current[inside] > 0):
        raise FitError("a channel current inside the fitted region is not positive")
    drain = 1 - np.exp(-sweep.vds[inside] / vt)
    return sweep.vgs[inside] - sweep.offset, sweep.vds[inside], np.log(sweep.current[inside] / drain)


def fit_device(w, l, sweeps, standby_vsb, vt, region):
    """n and DIBL from the sweep at standby body bias, then body effect from the shift of the
    intercept across body biases, so the standby bias is fitted exactly."""
    standby = [sweep for sweep in sweeps if np.isclose(sweep.vsb, standby_vsb)]
    if len(standby) != 1:
        raise FitError(f"{len(standby)} sweeps at the standby body bias of {standby_vsb} V")
    if len({round(sweep.vsb, 6) for sweep in sweeps}) < 2:
        raise FitError("body effect needs sweeps at two body biases or more")

    vgs, vds, y = log_current(standby[0], vt, region)
    if len(y) < 4:
        raise FitError(f"{len(y)} points inside the fitted region")
    columns = np.column_stack([np.ones_like(y), vgs, vds])
    (intercept, slope, dibl), *_ = np.linalg.lstsq(columns, y, rcond=None)
    if slope <= 0:
        raise FitError("current does not rise with Vgs")
    n = 1 / (slope * vt)
    eta = dibl / slope
    residual = y - columns @ np.array([intercept, slope, dibl])

    terms, intercepts = [], []
    for sweep in sweeps:
        vgs, vds, y = log_current(sweep, vt, region)
        terms.append(body_term(sweep.vsb))
        intercepts.append(np.mean(y - slope * vgs - dibl * vds))
    gamma = -np.polyfit(terms, intercepts, 1)[0] / slope

    vth0 = (np.log(w / l * I0) - intercept) / slope - gamma * body_term(standby_vsb)
    device = Device(w=w, l=l, n=n, i0=I0, vth0=vth0, gamma=gamma, eta=eta)
    return device, float(np.sqrt(np.mean(residual ** 2)))


def fit_junction(reverse, current, vt):
    """Saturation current and ideality of a reverse-biased junction, least squares on the
    relative error."""
    reverse = np.asarray(reverse, dtype=float)
    current = np.asarray(current, dtype=float)
    used = reverse > 0
    if used.sum() < 3:
        raise FitError("fewer than three reverse-biased points")
    if not np.all(current[used] > 0):
        raise FitError("a reverse junction current is not positive")
    reverse, current = reverse[used], current[used]

    best = None
    for ideality in IDEALITIES:
        shape = (1 - np.exp(-reverse / (ideality * vt))) / current
        saturation = np.sum(shape) / np.sum(shape ** 2)
        error = np.sqrt(np.mean((saturation * shape - 1) ** 2))
        if best is None or error < best[2]:
            best = (saturation, ideality, error)
    saturation, ideality, error = best
    return Junction(saturation=float(saturation), ideality=float(ideality)), float(error)
