"""Upper bound of the transistor DRV of a mismatch sample when cold, by a DC search: each cell
opened at its gates, on a VDDA of its own, and its hold butterfly swept at each step of a
bisection over VDDA.

When cold, the leakage that moves a storage node is too small for the transient ramp of
transistors.run_cells to settle, while an opened cell has no feedback, so its DC sweep converges.
Near DRV at -40 C the channel currents are about 1e-18 A, below what gmin (1e-15 S across each
junction, towards the device's body) passes, so the high node is pulled towards PWA and the
search finds a supply at or above the cell's own DRV. A lower gmin is out of reach: at 1e-17 S
two sweeps took 1.6 million Newton iterations, against 12 thousand at 1e-15 S."""
import numpy as np

from hayret.measure import MeasureError, butterfly_snm
from model import ngspice
from model.transistors import control, deck_head, kit_device, model_offsets

STEPS = 10
SWEEP_POINTS = 100


def butterfly_deck(header, netlist, bitcell, rails, supplies, start=None):
    """One opened cell for each supply: its two halves driven from one input swept from 0 to
    its own VDDA, wordline and bitlines at VSS, PWA at VNB. start holds each cell's two outputs
    at input 0 from an earlier run, as the first point's guess."""
    count = len(supplies)
    lines = deck_head(f"drv: {count} bitcells opened at their gates, each on its own VDDA", header, netlist)
    first, second = bitcell.halves
    outputs = {first: "out_true", second: "out_comp"}
    lines.append(".subckt open_cell in out_true out_comp vdda vss pwa")
    for half in bitcell.halves:
        nets = {"in": "in", "out": outputs[half], "vdda": "vdda", "vss": "vss", "pwa": "pwa"}
        lines.append(f"{half} {' '.join(nets.get(port, 'vss') for port in bitcell.half_ports)} bitcell_half")
    lines += [".ends", "", "vvss vss 0 0", f"vpwa pwa vss {rails.vnb:g}", "vsweep sweep vss 0"]
    for index, supply in enumerate(supplies):
        lines += [f"vdda{index} vdda{index} vss {supply:.6g}",
                  f"bin{index} in{index} vss v={supply:.6g}*v(sweep)",
                  f"xcell{index} in{index} true{index} comp{index} vdda{index} vss pwa open_cell"]
    # At -40 C the outputs' conductances are near gmin, so the first point's operating point
    # can defeat gmin and source stepping from a cold guess; the neighbouring run's solution
    # starts it close.
    if start is not None:
        lines += [f".nodeset v(true{index})={true:.6g} v(comp{index})={comp:.6g}"
                  for index, (true, comp) in enumerate(start)]

    vectors = [f"v({node}{index})" for index in range(count) for node in ("in", "true", "comp")]
    offsets = [f"@{kit_device(transistor, f'xcell{index}.{half}.{transistor.name}')}[delvto]"
               for index in range(count) for half in bitcell.halves
               for transistor in bitcell.transistors.values()]
    body = [f"save {' '.join(vectors)}", f"dc vsweep 0 1 {1 / SWEEP_POINTS:g}",
            f"wrdata butterflies.txt {' '.join(vectors)}"] + [f"print {vector}" for vector in offsets]
    return "\n".join(lines + [""] + control(body)), offsets


def holds(vin, out_true, out_comp):
    """Whether an opened cell holds both states: two inverting curves with a positive SNM.
    A curve that does not invert has no gain left, so the cell holds no state."""
    try:
        return butterfly_snm(vin, out_true, out_comp) > 0
    except MeasureError as error:
        if "not an inverting one" in str(error):
            return False
        raise


def held(folder, header, netlist, bitcell, rails, supplies, name, start=None):
    """Which cells hold at their supplies, the threshold offsets that the run drew, and each
    cell's outputs at input 0."""
    deck, offset_names = butterfly_deck(header, netlist, bitcell, rails, supplies, start)
    log = ngspice.run(folder, name, deck)
    values = ngspice.printed(log, [vector.lower() for vector in offset_names])
    offsets = np.array([values[vector.lower()] for vector in offset_names])

    _, columns = ngspice.table(folder / "butterflies.txt", 3 * len(supplies))
    result = np.empty(len(supplies), dtype=bool)
    for index, supply in enumerate(supplies):
        vin, out_true, out_comp = columns[:, 3 * index:3 * index + 3].T
        if not (np.isclose(vin[0], 0.0, atol=1e-9) and np.isclose(vin[-1], supply, rtol=1e-3)):
            raise ngspice.SimulationError(f"{name}: cell {index} is not swept from 0 to {supply:g} V")
        result[index] = holds(vin, out_true, out_comp)
    return result, offsets, columns[0].reshape(len(supplies), 3)[:, 1:]


def bisect(check, vret, count, steps=STEPS):
    """Lowest supply seen to hold for each cell, by bisection between 0 V and VRET.

    check(supplies, step) gives which cells hold at those supplies and the offsets of the run,
    which must be the same in every run."""
    top, offsets = check(np.full(count, float(vret)), 0)
    if not np.all(top):
        raise ngspice.SimulationError(f"cells {np.nonzero(~top)[0].tolist()} hold no state at {vret:g} V")
    low, high = np.zeros(count), np.full(count, float(vret))
    for step in range(1, steps + 1):
        middle = 0.5 * (low + high)
        result, read = check(middle, step)
        if not np.allclose(read, offsets, rtol=0, atol=1e-9):
            raise ngspice.SimulationError(f"step {step} drew other threshold offsets than the first run")
        high = np.where(result, middle, high)
        low = np.where(result, low, middle)
    return high, offsets


def run_butterflies(folder, header, netlist, bitcell, rails, count):
    """Upper bound of each cell's transistor DRV and its threshold offsets."""
    previous = {"start": None}

    def check(supplies, step):
        result, offsets, start = held(folder, header, netlist, bitcell, rails, supplies,
                                      f"bisect_{step}", previous["start"])
        previous["start"] = start
        return result, offsets
    bound, offsets = bisect(check, rails.vret, count)
    return bound, model_offsets(offsets, bitcell, count)
