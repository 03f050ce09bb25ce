"""Figures taken from ngspice waveforms: sampled data, access and wake times, energy, butterfly SNM."""
import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: one time column, then one value column per name."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if table.shape[1] != 2 * len(names) or table.shape[0] < 2:
        raise MeasureError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows for {len(names)} vectors")
    time = table[:, 0]
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: time is not monotonic or a value is not finite")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, value, level, direction=0):
    """Times at which value crosses level, by linear interpolation; direction +1 rising, -1 falling."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) * (time[index + 1] - time[index]) / (v1 - v0)


def sample(time, value, at):
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"sample at {at:g} s is outside the run")
    return float(np.interp(at, time, value))


def nearest_edge(time, clock, level, direction, near, window):
    edges = crossings(time, clock, level, direction)
    edges = edges[np.abs(edges - near) < window]
    if len(edges) != 1:
        raise MeasureError(f"expected one clock edge near {near:g} s, found {len(edges)}")
    return float(edges[0])


def word_at(time, bits, at, vdd):
    word = 0
    for index, value in enumerate(bits):
        if sample(time, value, at) > vdd / 2:
            word |= 1 << index
    return word


def read_errors(time, clock, bits, reads, vdd, window):
    """Wrong bits over every read, each word sampled at the clk rise that ends its access."""
    errors = 0
    for read in reads:
        if read.expected is None:
            raise MeasureError(f"read of word {read.word} has no expected value")
        capture = nearest_edge(time, clock, vdd / 2, +1, read.capture(), window)
        errors += bin(word_at(time, bits, capture, vdd) ^ read.expected).count("1")
    return errors


def last_crossing(time, bits, level, start, stop):
    last = None
    for value in bits:
        times = crossings(time, value, level)
        times = times[(times > start) & (times < stop)]
        if len(times):
            last = times[-1] if last is None else max(last, times[-1])
    return last


def access_time(time, clock, bits, reads, vdd, window):
    """Worst clk fall to last dout crossing of vdd/2 over the reads in which some bit moves."""
    worst = None
    for read in reads:
        fall = nearest_edge(time, clock, vdd / 2, -1, read.fall(), window)
        rise = nearest_edge(time, clock, vdd / 2, +1, read.capture(), window)
        last = last_crossing(time, bits, vdd / 2, fall, rise)
        if last is not None:
            worst = last - fall if worst is None else max(worst, last - fall)
    if worst is None:
        raise MeasureError("no dout bit moved in any read")
    return worst


def wake_time(time, clock, bits, wake_near, read, vdd, window):
    """From the clk rise that samples wake to the last dout crossing of the first read."""
    wake = nearest_edge(time, clock, vdd / 2, +1, wake_near, window)
    fall = nearest_edge(time, clock, vdd / 2, -1, read.fall(), window)
    rise = nearest_edge(time, clock, vdd / 2, +1, read.capture(), window)
    last = last_crossing(time, bits, vdd / 2, fall, rise)
    if last is None:
        raise MeasureError("the first read after wake moved no dout bit")
    return last - wake


def energy(time, power, start, stop):
    """Integral of power over [start, stop] by the trapezoid rule on the simulator's own steps."""
    values = window(time, power, start, stop)
    grid = window(time, time, start, stop)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid) / 2))


def butterfly_snm(vin, out_a, out_b):
    """Hold SNM of two cross-coupled inverters from their open-loop transfer curves.

    Inverter a gives the curve y = a(x) and inverter b, mirrored, the curve x = b(y).
    Along each line y = x + c the two curves are a square's diagonal apart, so the side
    is the difference of their x, positive above the metastable point and negative below
    it. The SNM is the smaller lobe's largest side. A pair with no metastable point holds
    no state, and its SNM is the widest gap between the curves, negated.
    """
    vin, out_a, out_b = (np.asarray(v, dtype=float) for v in (vin, out_a, out_b))
    if len(vin) < 3 or not (len(vin) == len(out_a) == len(out_b)) or np.any(np.diff(vin) <= 0):
        raise MeasureError("transfer curves must share a rising input sweep")
    if not (np.all(np.isfinite(out_a)) and np.all(np.isfinite(out_b))):
        raise MeasureError("transfer curve holds a value that is not finite")
    offset_a = out_a - vin
    offset_b = vin - out_b
    if np.any(np.diff(offset_a) >= 0) or np.any(np.diff(offset_b) <= 0):
        raise MeasureError("transfer curve is not an inverting one")
    lines = np.linspace(max(offset_a.min(), offset_b.min()), min(offset_a.max(), offset_b.max()), 4001)
    x_a = np.interp(lines, offset_a[::-1], vin[::-1])
    x_b = np.interp(lines, offset_b, out_b)
    side = x_a - x_b
    rising = np.nonzero((side[:-1] <= 0) & (side[1:] > 0))[0]
    if len(rising) == 0:
        return -float(np.abs(side).max())
    middle = rising[np.argmin(np.abs(rising - len(lines) / 2))]
    return float(min(side[middle + 1:].max(), (-side[:middle + 1]).max()))


def average_power(time, power, start, stop):
    return energy(time, power, start, stop) / (stop - start)


def settling_ratio(time, rails, start, stop, current):
    """Largest C |dV/dt| of the rails over a window, as a share of the pin current.

    rails maps a name to (waveform, capacitance); dV/dt is taken across the window.
    """
    if current <= 0:
        raise MeasureError("pin current must be positive")
    worst = 0.0
    for name, (value, capacitance) in rails.items():
        slope = (sample(time, value, stop) - sample(time, value, start)) / (stop - start)
        worst = max(worst, capacitance * abs(slope) / current)
    return worst


def overlap_time(time, first, second):
    """Total time in which two boolean conduction waveforms are both true."""
    both = np.logical_and(first, second).astype(float)
    return float(np.sum((both[1:] + both[:-1]) / 2 * np.diff(time)))


def window(time, value, start, stop):
    """Samples of value over [start, stop], with both ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the run")
    inside = (time > start) & (time < stop)
    return np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))


def rail_excursion(time, value, spans):
    """Largest distance of value from the level that it should hold, over spans of
    (start, stop, level); a signed level, so a wave on the wrong rail reads the rails' gap."""
    if not spans:
        raise MeasureError("no span to judge")
    return max(float(np.abs(window(time, value, start, stop) - level).max()) for start, stop, level in spans)
