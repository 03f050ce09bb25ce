"""Decks of the drv bench: unit devices for the fits, and a mismatch sample of bitcells ramped down
in VDDA."""
from dataclasses import dataclass

import numpy as np

from model import ngspice
from model.cell import HALVES
from model.fit import Sweep

GATE_STEP = 0.02
DRAIN_STEP = 0.01
# VDDA ramp: held at VRET for a tenth of the ramp, then down to 0 with one timestep per 0.25 mV
RAMP = 1.2
HOLD = 0.1
RAMP_RESOLUTION = 0.25e-3
HALVINGS = 4
SETTLED = 1e-3
BODY_STEPS = (-0.2, 0.0, 0.2)

# gmin is lowered from ngspice's 1e-12 S because it is added across every junction, where at
# 1 V it would pass 1 pA beside the 2 to 4 pA of each storage-node junction at 125 C
OPTIONS = ".option gmin=1e-15"


@dataclass(frozen=True)
class Rails:
    vret: float
    vnb: float

    def standby_vsb(self, polarity):
        """Source-to-body reverse bias of each kind in standby: PWA under the nfets, VDDA at
        the pull-up's source and body."""
        return -self.vnb if polarity > 0 else 0.0


def kit_device(transistor, path):
    return f"m.{path}.m{transistor.model}"


def body_biases(rails, transistor):
    standby = rails.standby_vsb(transistor.polarity)
    return [round(standby + step, 6) for step in BODY_STEPS if standby + step >= 0]


def deck_head(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}", OPTIONS, ""]


def control(lines):
    return [".control", "set num_threads=1"] + lines + [".endc", ".end", ""]


def units_deck(header, netlist, bitcell, rails, spread_count):
    """Unit devices at the cell's own sizes: a Vgs and Vds grid at three body biases each,
    the storage-node junction of each kind, and spread_count idle copies of each kind whose
    threshold offsets give its spread."""
    lines = deck_head("drv: unit devices of the bitcell", header, netlist)
    lines += ["vg g 0 0", "vd d 0 0",
              "* pfets see the same grid below their source",
              "eg gneg 0 g 0 -1", "ed dneg 0 d 0 -1", f"vpwa pwa 0 {rails.vnb:g}", ""]

    vectors, fits, junctions = ["v(g)", "v(d)"], {}, {}
    for kind, transistor in bitcell.transistors.items():
        gate, drain = ("g", "d") if transistor.polarity > 0 else ("gneg", "dneg")
        fits[kind] = []
        for index, vsb in enumerate(body_biases(rails, transistor)):
            name = f"xfit_{kind}_{index}"
            body = f"body_{kind}_{index}"
            lines.append(f"vbody_{kind}_{index} {body} 0 {-transistor.polarity * vsb:g}")
            lines.append(f"{name} {drain} {gate} 0 {body} {transistor.model} {transistor.instance_params()}")
            fits[kind].append((name, vsb))
            # id is the channel current alone, without either junction
            vectors.append(f"@{kit_device(transistor, name)}[id]")

        # storage-node side of the junction on the swept node, the other diffusion and the gate off
        name = f"xjunction_{kind}"
        well = "pwa" if transistor.polarity > 0 else "0"
        node = "d" if transistor.polarity > 0 else "dneg"
        drain_node, source_node = (node, "0") if transistor.node_side == "d" else ("0", node)
        lines.append(f"{name} {drain_node} 0 {source_node} {well} {transistor.model} {transistor.instance_params()}")
        junctions[kind] = name
        vectors.append(f"@{kit_device(transistor, name)}[ib{transistor.node_side}]")

        for index in range(spread_count):
            lines.append(f"xspread_{kind}_{index} 0 0 0 0 {transistor.model} {transistor.instance_params()}")
        lines.append("")

    offsets = [f"@{kit_device(transistor, name)}[delvto]"
               for kind, transistor in bitcell.transistors.items()
               for name in [entry[0] for entry in fits[kind]] + [junctions[kind]]
               + [f"xspread_{kind}_{index}" for index in range(spread_count)]]
    body = ["op"] + [f"print {vector}" for vector in offsets]
    body += [f"save {' '.join(vectors)}",
             f"dc vd 0 {rails.vret:g} {DRAIN_STEP:g} vg 0 {rails.vret:g} {GATE_STEP:g}",
             f"wrdata units.txt {' '.join(vectors)}"]
    return "\n".join(lines + control(body)), vectors, fits, junctions, offsets


def run_units(folder, header, netlist, bitcell, rails, spread_count):
    deck, vectors, fits, junctions, offset_names = units_deck(header, netlist, bitcell, rails, spread_count)
    log = ngspice.run(folder, "units", deck)
    offsets = ngspice.printed(log, [name.lower() for name in offset_names])
    _, columns = ngspice.table(folder / "units.txt", len(vectors))
    vgs, vds = columns[:, 0], columns[:, 1]

    def column(vector):
        return np.abs(columns[:, vectors.index(vector)])

    def offset(transistor, name):
        return transistor.polarity * offsets[f"@{kit_device(transistor, name)}[delvto]".lower()]

    sweeps, junction_data, spreads = {}, {}, {}
    for kind, transistor in bitcell.transistors.items():
        sweeps[kind] = [Sweep(vgs, vds, column(f"@{kit_device(transistor, name)}[id]"), vsb,
                              offset(transistor, name))
                        for name, vsb in fits[kind]]

        at_zero_gate = np.isclose(vgs, 0.0)
        reverse = vds[at_zero_gate] - (rails.vnb if transistor.polarity > 0 else 0.0)
        current = column(f"@{kit_device(transistor, junctions[kind])}[ib{transistor.node_side}]")
        junction_data[kind] = (reverse, current[at_zero_gate])

        spreads[kind] = np.array([offset(transistor, f"xspread_{kind}_{index}")
                                  for index in range(spread_count)])
    return sweeps, junction_data, spreads


def cells_deck(header, netlist, bitcell, rails, count, state, ramp):
    """count bitcells in standby, every one set by .nodeset to state (+1 q high, -1 q low),
    with VDDA ramped from VRET down to 0 over ramp seconds.

    The ramp is a transient, not a DC sweep, because a cell that flips in a DC sweep sends
    ngspice into gmin stepping, which can knock cells that still hold over with it, and a
    DC sweep of one cell at a time in this deck takes about 20 s in ngspice's HSPICE
    compatibility mode.
    """
    title = f"drv: {count} bitcells ramped down from VRET, q {'high' if state > 0 else 'low'}"
    lines = deck_head(title, header, netlist)
    step = RAMP_RESOLUTION / rails.vret * ramp
    lines += ["vvss vss 0 0", f"vpwa pwa vss {rails.vnb:g}",
              f"vdda vdda vss pwl(0 {rails.vret:g} {HOLD * ramp:g} {rails.vret:g} {(1 + HOLD) * ramp:g} 0)", ""]
    true_node, comp_node = bitcell.storage
    high, low = (true_node, comp_node) if state > 0 else (comp_node, true_node)
    standby = {"vdda": "vdda", "vss": "vss", "pwa": "pwa"}
    nodes = " ".join(standby.get(port, "vss") for port in bitcell.ports)
    for index in range(count):
        lines.append(f"xcell{index} {nodes} bitcell")
        lines.append(f".nodeset v(xcell{index}.{high})={rails.vret:g} v(xcell{index}.{low})=0")

    vectors = ["v(vdda)"] + [f"v(xcell{index}.{node})" for index in range(count) for node in bitcell.storage]
    offsets = [f"@{kit_device(transistor, f'xcell{index}.{half}.{transistor.name}')}[delvto]"
               for index in range(count) for half in bitcell.halves
               for transistor in bitcell.transistors.values()]
    body = [f"save {' '.join(vectors)}",
            f"tran {step:g} {(1 + HOLD) * ramp:g} 0 {step:g}",
            f"wrdata {ramp_file(state, ramp)} {' '.join(vectors)}"]
    body += [f"print {vector}" for vector in offsets]
    return "\n".join(lines + [""] + control(body)), offsets


def ramp_file(state, ramp):
    return f"cells_{'high' if state > 0 else 'low'}_{1e3 * ramp:.0f}ms.txt"


def flip_supply(supply, held):
    """VDDA at the last point that holds the state before the first one that loses it, or the
    lowest VDDA if the state is never lost."""
    lost = np.nonzero(~held)[0]
    if len(lost) == 0:
        return supply[-1]
    return supply[lost[0] - 1]


def ramp_flips(folder, header, netlist, bitcell, rails, count, state, ramp):
    """VDDA at which each cell last holds state on one ramp, and the offsets that the run read."""
    name = f"cells_{'high' if state > 0 else 'low'}_{1e3 * ramp:.0f}ms"
    deck, offset_names = cells_deck(header, netlist, bitcell, rails, count, state, ramp)
    log = ngspice.run(folder, name, deck)
    values = ngspice.printed(log, [vector.lower() for vector in offset_names])
    offsets = np.array([values[vector.lower()] for vector in offset_names])

    _, columns = ngspice.table(folder / ramp_file(state, ramp), 1 + 2 * count)
    return state_flips(columns[:, 0], columns[:, 1:], state, rails.vret), offsets


def state_flips(supply, nodes, state, vret):
    """Flip supply of each cell from a ramp: VDDA, then the two storage nodes of each cell."""
    if not np.isclose(supply[0], vret) or supply[-1] > RAMP_RESOLUTION or np.any(np.diff(supply) > 1e-9):
        raise ngspice.SimulationError("VDDA does not fall from VRET to 0")
    if nodes.shape[1] % 2:
        raise ngspice.SimulationError(f"{nodes.shape[1]} node columns, not two for each cell")
    difference = state * (nodes[:, 0::2] - nodes[:, 1::2])
    wrong = np.nonzero(difference[0] < vret / 2)[0]
    if len(wrong):
        raise ngspice.SimulationError(f"cells {wrong.tolist()} do not start in their state")
    return np.array([flip_supply(supply, difference[:, index] > 0) for index in range(difference.shape[1])])


def cell_drv(flips):
    """A cell holds both states down to the higher of its two flip supplies."""
    return np.max(np.asarray(flips), axis=0)


def run_cells(folder, header, netlist, bitcell, rails, count):
    """Transistor DRV of each cell, the larger of its two states' flip supplies, and the
    threshold offsets read from the same runs.

    Each state is ramped at a rate and at half of it, and halved again while that moves any
    flip by more than SETTLED, so the lag of the ramp stays below it.
    """
    flips, offsets = [], None
    for state in (+1, -1):
        ramp = RAMP
        previous, read = ramp_flips(folder, header, netlist, bitcell, rails, count, state, ramp)
        for _ in range(HALVINGS):
            ramp *= 2
            current, read = ramp_flips(folder, header, netlist, bitcell, rails, count, state, ramp)
            settled = np.max(np.abs(current - previous)) <= SETTLED
            previous = current
            if settled:
                break
        else:
            raise ngspice.SimulationError(f"flips still move by more than {1e3 * SETTLED:g} mV "
                                          f"on a {ramp:g} s ramp")
        if offsets is None:
            offsets = read
        elif not np.allclose(read, offsets, rtol=0, atol=1e-9):
            raise ngspice.SimulationError("the two states' runs drew different threshold offsets")
        flips.append(previous)

    return cell_drv(flips), np.array(flips), model_offsets(offsets, bitcell, count)


def model_offsets(offsets, bitcell, count):
    """Threshold offsets read cell by cell, half by half and device by device, as the model's
    magnitudes for each half and kind."""
    per_cell = np.asarray(offsets).reshape(count, len(bitcell.halves), len(bitcell.transistors))
    polarity = np.array([transistor.polarity for transistor in bitcell.transistors.values()])
    kinds = list(bitcell.transistors)
    return {model_half: {kind: polarity[index] * per_cell[:, half_index, index]
                         for index, kind in enumerate(kinds)}
            for half_index, model_half in enumerate(HALVES)}
