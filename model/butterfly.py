"""Upper bound of the transistor DRV of a mismatch sample when cold, by a DC search: each cell
opened at its gates, and its hold butterfly swept at each level of a VDDA ladder from VRET down.

When cold, the leakage that moves a storage node is too small for the transient ramp of
transistors.run_cells to settle, while an opened cell has no feedback, so its DC sweep converges.
Near DRV at -40 C the channel currents are about 1e-18 A, below what gmin (1e-15 S across each
junction, towards the device's body) passes, so the high node is pulled towards PWA and the
search finds a supply at or above the cell's own DRV. A lower gmin is out of reach: at 1e-17 S
two sweeps took 1.6 million Newton iterations, against 12 thousand at 1e-15 S.

The whole ladder is one DC sweep, so that every point starts from the one before it. A fresh
operating point at each level, from a cold guess, failed in 3 of 4 bisections at tt and ss."""
import re

import numpy as np

from hayret.measure import MeasureError, butterfly_snm
from model import ngspice
from model.transistors import control, deck_head, kit_device, model_offsets

# 10 mV levels down to 0.1 V, 70 mV below the lowest cell's bound at fs -40 C, with the input in
# 50 steps a level: 100 steps gave the same bounds at tt in twice the time
LEVEL_STEP = 0.01
BOTTOM = 0.1
SWEEP_POINTS = 50
LADDER = "ladder.txt"
SWEPT = "ladder swept"

# node voltages converge to 100 uV, not 1 uV: where gmin starts to pull a high node down, the
# node's conductance is close to gmin, and at 1 uV (tt -40 C) and 10 uV (fs -40 C) points there
# did not converge from the point before them and fell back to a cold operating point
TOLERANCE = ".option vntol=1e-4"
HOMOTOPY = re.compile(r"\bstarting .*stepping", re.IGNORECASE)


def ladder_levels(vret, step=LEVEL_STEP, bottom=BOTTOM):
    """VDDA of each level, from VRET down to the last one at or above bottom."""
    count = int(np.floor((vret - bottom) / step + 1e-6)) + 1
    return np.round(vret - step * np.arange(count), 9)


def ladder_path(levels, points=SWEEP_POINTS):
    """Breakpoints of VDDA and of the input's share of it along the swept path, one unit a point.
    The input rises across the even levels and falls across the odd ones, and VDDA steps down to
    the next level with the input held at 0 or at VDDA, so each point moves one source by one step."""
    supply, share = [], []
    for index, level in enumerate(levels):
        start, end = index * (points + 1), index * (points + 1) + points
        rising = index % 2 == 0
        supply += [(start, level), (end, level)]
        share += [(start, 0.0 if rising else 1.0), (end, 1.0 if rising else 0.0)]
    return supply, share


def pwl(points):
    return "pwl(v(path), " + ", ".join(f"{x:g}, {y:.9g}" for x, y in points) + ")"


def ladder_deck(header, netlist, bitcell, rails, levels, count, points=SWEEP_POINTS):
    """count opened cells on one VDDA, their two halves driven from one input, wordline and
    bitlines at VSS, PWA at VNB, with VDDA and the input set by one swept path."""
    lines = deck_head(f"drv: {count} bitcells opened at their gates, on a VDDA ladder from VRET down",
                      header, netlist)
    lines += [TOLERANCE, ""]
    first, second = bitcell.halves
    outputs = {first: "out_true", second: "out_comp"}
    lines.append(".subckt open_cell in out_true out_comp vdda vss pwa")
    for half in bitcell.halves:
        nets = {"in": "in", "out": outputs[half], "vdda": "vdda", "vss": "vss", "pwa": "pwa"}
        lines.append(f"{half} {' '.join(nets.get(port, 'vss') for port in bitcell.half_ports)} bitcell_half")
    supply, share = ladder_path(levels, points)
    lines += [".ends", "", "vvss vss 0 0", f"vpwa pwa vss {rails.vnb:g}", "vpath path vss 0",
              f"bvdda vdda vss v={pwl(supply)}", f"bin in vss v=v(vdda)*{pwl(share)}"]
    lines += [f"xcell{index} in true{index} comp{index} vdda vss pwa open_cell" for index in range(count)]

    vectors = ["v(vdda)", "v(in)"] + [f"v({node}{index})" for index in range(count) for node in ("true", "comp")]
    offsets = [f"@{kit_device(transistor, f'xcell{index}.{half}.{transistor.name}')}[delvto]"
               for index in range(count) for half in bitcell.halves
               for transistor in bitcell.transistors.values()]
    prints = [f"print {vector}" for vector in offsets]
    body = prints + [f"save {' '.join(vectors)}", f"dc vpath 0 {len(levels) * (points + 1) - 1} 1",
                     f"wrdata {LADDER} {' '.join(vectors)}", f"echo {SWEPT}"] + prints
    return "\n".join(lines + [""] + control(body)), offsets


def level_tables(scale, columns, levels, points=SWEEP_POINTS):
    """The ladder's points level by level, each with its input rising from 0 to its VDDA:
    VDDA, the input, then each cell's two outputs."""
    size = points + 1
    if columns.shape[0] != len(levels) * size:
        raise ngspice.SimulationError(f"ladder: {columns.shape[0]} points for {len(levels)} levels of {size}")
    if not np.allclose(scale, np.arange(len(scale)), rtol=0, atol=1e-6):
        raise ngspice.SimulationError("ladder: the path does not step by one point")
    tables = columns.reshape(len(levels), size, columns.shape[1]).copy()
    tables[1::2] = tables[1::2, ::-1]

    for level, table in zip(levels, tables):
        supply, vin = table[:, 0], table[:, 1]
        if not np.allclose(supply, level, rtol=0, atol=1e-6):
            raise ngspice.SimulationError(f"ladder: VDDA strays from {level:g} V across its level")
        if not (np.isclose(vin[0], 0.0, atol=1e-9) and np.isclose(vin[-1], level, rtol=1e-3)
                and np.all(np.diff(vin) > 0)):
            raise ngspice.SimulationError(f"ladder: the input at {level:g} V is not swept from 0 to {level:g} V")
    return tables


def holds(vin, out_true, out_comp):
    """Whether an opened cell holds both states: two inverting curves with a positive SNM.
    A curve that does not invert has no gain left, so the cell holds no state."""
    try:
        return butterfly_snm(vin, out_true, out_comp) > 0
    except MeasureError as error:
        if "not an inverting one" in str(error):
            return False
        raise


def first_failures(tables):
    """Index of each cell's first level without a positive hold SNM, or the number of levels
    for a cell that holds at every one."""
    count = (tables.shape[2] - 2) // 2
    failures = np.full(count, len(tables))
    for cell in range(count):
        for index, table in enumerate(tables):
            try:
                held = holds(table[:, 1], table[:, 2 + 2 * cell], table[:, 3 + 2 * cell])
            except MeasureError as error:
                raise ngspice.SimulationError(f"ladder: cell {cell} at {table[0, 0]:g} V: {error}") from error
            if not held:
                failures[cell] = index
                break
    return failures


def ladder_bounds(levels, failures):
    """Lowest level at which each cell holds, the one above its first failing level."""
    levels, failures = np.asarray(levels), np.asarray(failures)
    for wrong, says in ((failures == 0, f"hold no state at VRET, {levels[0]:g} V"),
                        (failures == 1, f"hold at VRET, {levels[0]:g} V, and at no level below it"),
                        (failures == len(levels), f"hold at every level down to {levels[-1]:g} V, "
                                                  f"the bottom of the ladder")):
        if np.any(wrong):
            raise ngspice.SimulationError(f"cells {np.nonzero(wrong)[0].tolist()} {says}")
    return levels[failures - 1]


def ladder_offsets(log, names):
    """Threshold offsets printed before the sweep, which must be those printed after it."""
    lines = log.splitlines()
    if SWEPT not in lines:
        raise ngspice.SimulationError("ladder: the sweep did not end")
    split = lines.index(SWEPT)
    before = ngspice.printed("\n".join(lines[:split]), names)
    after = ngspice.printed("\n".join(lines[split + 1:]), names)
    offsets = np.array([before[name] for name in names])
    if not np.allclose([after[name] for name in names], offsets, rtol=0, atol=1e-9):
        raise ngspice.SimulationError("ladder: the levels ran on other threshold offsets than the first")
    return offsets


def run_ladder(folder, header, netlist, bitcell, rails, levels, count):
    """Each level's butterflies and the threshold offsets that the run drew."""
    deck, offset_names = ladder_deck(header, netlist, bitcell, rails, levels, count)
    log = ngspice.run(folder, "ladder", deck)

    # a point that fell back to gmin or source stepping fails the ladder, even when the stepping
    # completed: at fs -40 C that point and every one after it settled up to 58 mV from where
    # forcing each node reads no current, and 8 of 32 bounds came out 10 to 30 mV higher
    if any(HOMOTOPY.search(line) for line in log.splitlines()):
        raise ngspice.SimulationError("ladder: a point did not converge from the one before it and "
                                      "fell back to gmin or source stepping")
    offsets = ladder_offsets(log, [vector.lower() for vector in offset_names])
    scale, columns = ngspice.table(folder / LADDER, 2 + 2 * count)
    return level_tables(scale, columns, levels), offsets


def run_butterflies(folder, header, netlist, bitcell, rails, count):
    """Upper bound of each cell's transistor DRV and its threshold offsets."""
    levels = ladder_levels(rails.vret)
    tables, offsets = run_ladder(folder, header, netlist, bitcell, rails, levels, count)
    return ladder_bounds(levels, first_failures(tables)), model_offsets(offsets, bitcell, count)
