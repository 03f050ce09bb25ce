"""drv bench: transistor DRV of a mismatch sample of bitcells against the model fitted at the same
corner, and the model's worst of 256 cells."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from model import butterfly, ngspice, transistors
from model.cell import Cell, ModelError, drawn
from model.equations import drv_limit, thermal_voltage
from model.fit import FitError, fit_device, fit_junction
from model.netlist import NetlistError, read_bitcell

SAMPLE_CELLS = 32
SPREAD_DEVICES = 200
WORST_CELLS = 256

# devices are fitted with Vgs and Vds below half of VRET, where the DRV of every cell lies,
# because the pull-up's subthreshold slope flattens above about 0.3 V at 125 C, and a fit out
# to VRET overstated its current near DRV by up to 45% at ss
FIT_REGION = 0.5


class BenchError(ValueError):
    pass


def setting(name, convert=float):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise BenchError(f"SIGNOFF_{name} is not set")
    try:
        return convert(value)
    except ValueError as error:
        raise BenchError(f"SIGNOFF_{name}={value!r}: {error}") from error


def fit_cell(sweeps, junction_data, bitcell, rails, temp_c, region):
    vt = thermal_voltage(temp_c)
    devices, junctions, quality = {}, {}, {}
    for kind, transistor in bitcell.transistors.items():
        devices[kind], channel_rms = fit_device(transistor.sizes["w"], transistor.sizes["l"], sweeps[kind],
                                                rails.standby_vsb(transistor.polarity), vt, region)
        junctions[kind], junction_rms = fit_junction(*junction_data[kind], vt)
        quality[kind] = (channel_rms, junction_rms)
    return devices, junctions, quality


def report_fit(devices, junctions, quality, spreads):
    print("kind       n      vth0 V  gamma   eta     ln rms  Is fA    nj     junction rms  offset mean mV  sigma mV")
    for kind, device in devices.items():
        junction = junctions[kind]
        channel_rms, junction_rms = quality[kind]
        print(f"{kind:<10} {device.n:.3f}  {device.vth0:.4f}  {device.gamma:.3f}  {device.eta:.4f}  "
              f"{channel_rms:.3f}   {junction.saturation * 1e15:8.1f} {junction.ideality:.3f}  "
              f"{junction_rms:.4f}        {1e3 * spreads[kind].mean():7.2f}         {1e3 * spreads[kind].std(ddof=1):.2f}")


def figures(measured, modelled):
    """Highest DRV of the sample on transistors and in the model, and their distance."""
    measured, modelled = np.asarray(measured), np.asarray(modelled)
    if measured.shape != modelled.shape or measured.size == 0:
        raise BenchError(f"{measured.size} transistor DRVs against {modelled.size} from the model")
    return measured.max(), modelled.max(), abs(modelled.max() - measured.max())


def bound_figures(bound, modelled):
    """Highest transistor bound of the sample, the model's highest DRV, and how far the model
    rises above the bound in any one cell (negative when every cell is below it)."""
    bound, modelled = np.asarray(bound), np.asarray(modelled)
    if bound.shape != modelled.shape or bound.size == 0:
        raise BenchError(f"{bound.size} transistor bounds against {modelled.size} DRVs from the model")
    return bound.max(), modelled.max(), (modelled - bound).max()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--search", choices=("ramp", "dc", "none"), default="ramp",
                        help="transistor DRV from a VDDA ramp of whole cells, its upper bound from "
                             "opened cells on a VDDA ladder, or none, the model alone (the last two "
                             "for -40 C)")
    search = parser.parse_args().search
    folder = Path(setting("DIR", str))
    header = setting("HEADER", str)
    netlist = setting("NETLIST", str)
    temp_c = setting("TEMP")
    seed = setting("SEED", int)
    rails = transistors.Rails(vret=setting("VRET"), vnb=setting("VNB"))
    bitcell = read_bitcell(netlist)

    # fits at this corner
    sweeps, junction_data, spreads = transistors.run_units(folder, header, netlist, bitcell, rails, SPREAD_DEVICES)
    region = FIT_REGION * rails.vret
    devices, junctions, quality = fit_cell(sweeps, junction_data, bitcell, rails, temp_c, region)
    report_fit(devices, junctions, quality, spreads)

    # The cold searches leave the junctions out of the model. At -40 C the junction current that
    # the unit devices show is gmin's, not the PDK's diode, whose saturation current falls by
    # about six decades from 27 to -40 C, so the balance is of channel currents alone.
    with_junctions = search == "ramp"
    model = Cell(devices, junctions, rails.vnb, temp_c, with_junctions=with_junctions)

    if search == "none":
        worst = model_figures(model, None, spreads, seed, rails, region)[1]
        print("sources: worst256_mv from the model without junctions, 256 cells drawn from the spread of "
              f"{SPREAD_DEVICES} unit devices of each kind")
        print(f"Eq. 5 limit with the fitted pull-down n: {1e3 * drv_limit(devices['pull_down'].n, temp_c):.1f} mV")
        print(f"worst256_mv = {1e3 * worst:.1f}")
        return

    # the same cells on transistors and in the model
    if search == "ramp":
        measured, _, offsets = transistors.run_cells(folder, header, netlist, bitcell, rails, SAMPLE_CELLS)
    else:
        measured, offsets = butterfly.run_butterflies(folder, header, netlist, bitcell, rails, SAMPLE_CELLS)
        print(f"sources: bound_mv from ngspice on {SAMPLE_CELLS} opened bitcells of the netlist, the lowest "
              f"VDDA at which each holds on a ladder stepped down from VRET in "
              f"{1e3 * butterfly.LEVEL_STEP:g} mV levels, each level started from the last in one DC "
              f"sweep at gmin 1e-15, an upper bound of each cell's DRV")
        print(f"bound_mv = {1e3 * np.max(measured):.1f}")
    try:
        modelled, worst = model_figures(model, offsets, spreads, seed, rails, region)
    except ModelError as error:
        if search == "ramp":
            raise
        print(f"the model does not apply at this corner: {error}")
        return
    with open(folder / "cells.csv", "w") as table:
        table.write("cell,transistors_mv,model_mv\n")
        for index in range(SAMPLE_CELLS):
            table.write(f"{index},{1e3 * measured[index]:.1f},{1e3 * modelled[index]:.2f}\n")

    print(f"Eq. 5 limit with the fitted pull-down n: {1e3 * drv_limit(devices['pull_down'].n, temp_c):.1f} mV")
    if search == "ramp":
        transistors_max, model_max, error = figures(measured, modelled)
        print(f"sources: transistors_max_mv from ngspice on {SAMPLE_CELLS} bitcells of the netlist, by a VDDA "
              f"ramp; model_max_mv and worst256_mv from the model with junctions; error_mv is the model "
              f"against the transistors on the same cells")
        print(f"transistors_max_mv = {1e3 * transistors_max:.1f}")
        print(f"model_max_mv = {1e3 * model_max:.1f}")
        print(f"error_mv = {1e3 * error:.1f}")
    else:
        _, model_max, over = bound_figures(measured, modelled)
        print("sources: model_max_mv and worst256_mv from the model without junctions; over_bound_mv is the "
              "model's largest excess over the transistors' bound in any one cell")
        print(f"model_max_mv = {1e3 * model_max:.1f}")
        print(f"over_bound_mv = {1e3 * over:.1f}")
    print(f"worst256_mv = {1e3 * worst:.1f}")


def model_figures(model, offsets, spreads, seed, rails, region):
    """The model's DRV of the sampled cells (none without offsets) and its worst of 256 cells
    drawn from the fitted spread, both inside the region that the devices were fitted over."""
    modelled = model.drv(offsets, rails.vret) if offsets is not None else np.zeros(1)
    means = {kind: spreads[kind].mean() for kind in spreads}
    sigmas = {kind: spreads[kind].std(ddof=1) for kind in spreads}
    worst = model.drv(drawn(np.random.default_rng(seed), WORST_CELLS, means, sigmas), rails.vret).max()
    if max(modelled.max(), worst) > region:
        raise ModelError(f"a model DRV of {1e3 * max(modelled.max(), worst):.1f} mV lies outside the fitted "
                         f"region of {1e3 * region:.0f} mV")
    return modelled, worst

if __name__ == "__main__":
    try:
        main()
    except (BenchError, NetlistError, FitError, ModelError, ngspice.SimulationError) as error:
        print(f"drv: {error}", file=sys.stderr)
        sys.exit(1)
