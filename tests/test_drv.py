import json
from pathlib import Path

import numpy as np
import pytest

from hayret.measure import MeasureError
from model import bench, butterfly, ngspice, transistors
from model.cell import GRID, HALVES, KINDS, SUPPLY_ITERATIONS, Cell, ModelError, matched
from model.equations import Device, Junction, drv_limit, thermal_voltage
from model.fit import I0, FitError, Sweep, fit_device, fit_junction
from model.netlist import NetlistError, read_bitcell

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
VRET = 0.6


def tt_125c(with_junctions=True):
    """The cell as fitted at tt and 125 C."""
    fitted = json.loads((CASES / "drv_tt_125c.json").read_text())
    devices = {kind: Device(**values) for kind, values in fitted["devices"].items()}
    junctions = {kind: Junction(**values) for kind, values in fitted["junctions"].items()}
    return Cell(devices, junctions, fitted["vnb"], fitted["temp_c"], with_junctions)


def skewed():
    """A weak pull-up on the true half and a weak pull-down on the other, so q high is lost first."""
    offsets = matched()
    offsets["true"]["pull_up"][:] = 0.03
    offsets["comp"]["pull_down"][:] = 0.02
    return offsets


def mirrored(offsets):
    return {half: offsets[other] for half, other in zip(HALVES, reversed(HALVES))}


# Eq. 5

def test_eq5_ideal_swing_gives_36_mv_at_27c():
    assert 1e3 * drv_limit(1.0, 27) == pytest.approx(35.9, abs=0.2)


def test_eq5_grows_with_n_and_temperature():
    assert 1e3 * drv_limit(1.5, 27) == pytest.approx(47.4, abs=0.2)
    assert drv_limit(1.0, 125) / drv_limit(1.0, 27) == pytest.approx(398.15 / 300.15)


# junction term

def test_junctions_lower_drv_at_125c():
    # the n+ junctions of each storage node to PWA outleak the pull-up's p+ junction, so the low
    # node sinks below VSS and starves the opposite pull-down; transistors agree (tt, 125 C,
    # 112 mV with the cell's junction areas against 134 mV with none)
    for offsets in (matched(), skewed()):
        with_junctions = tt_125c().drv(offsets, VRET)[0]
        without = tt_125c(with_junctions=False).drv(offsets, VRET)[0]
        assert without - with_junctions > 0.010


def test_junctions_feed_the_node_from_vdda_and_drain_it_to_pwa():
    offsets = {kind: 0.0 for kind in KINDS}
    on, off = tt_125c(), tt_125c(with_junctions=False)
    up_on, down_on = on.node_currents(0.3, 0.0, 0.3, offsets)
    up_off, down_off = off.node_currents(0.3, 0.0, 0.3, offsets)
    junctions = on.junctions
    assert up_on - up_off == pytest.approx(junctions["pull_up"].saturation, rel=0.02)
    assert down_on - down_off == pytest.approx(junctions["pull_down"].saturation + junctions["access"].saturation,
                                               rel=0.02)


def test_matched_cell_without_junctions_sits_above_eq5():
    cell = tt_125c(with_junctions=False)
    limit = drv_limit(cell.devices["pull_down"].n, 125)
    assert cell.drv(matched(), VRET)[0] > limit


# worst and highest in both orders

def test_cell_drv_is_the_same_for_a_mirrored_cell():
    cell = tt_125c()
    offsets = skewed()
    drv = cell.drv(offsets, VRET)[0]
    assert cell.drv(mirrored(offsets), VRET)[0] == pytest.approx(drv, abs=0.3e-3)

    below = np.array([drv - 2e-3])
    high, low = cell.states(below, offsets)
    assert (high[0], low[0]) == (False, True)
    high, low = cell.states(below, mirrored(offsets))
    assert (high[0], low[0]) == (True, False)


def test_model_drv_of_several_cells_keeps_each_its_own():
    cell = tt_125c()
    offsets = {half: {kind: np.concatenate([matched()[half][kind], skewed()[half][kind]]) for kind in KINDS}
               for half in HALVES}
    both = cell.drv(offsets, VRET)
    alone = [cell.drv(matched(), VRET)[0], cell.drv(skewed(), VRET)[0]]
    assert both == pytest.approx(alone, abs=0.3e-3)
    assert both[1] - both[0] > 0.03


def skewed_the_other_way():
    """A weak pull-up on the comp half and a weak pull-down on the true one, so q low is lost
    first, and at a higher VDDA than in skewed()."""
    offsets = matched()
    offsets["comp"]["pull_up"][:] = 0.06
    offsets["true"]["pull_down"][:] = 0.03
    return offsets


def states_with_both_halves_solved(cell, vdda, offsets):
    """One cell's states with comp(q) and true(comp(q)) bisected to the end at every point."""
    q = cell.vnb + (vdda + 0.05 - cell.vnb) * np.linspace(0.0, 1.0, GRID)
    qb = cell.half_output(q, vdda, {kind: offsets["comp"][kind][0] for kind in KINDS})
    step = cell.half_output(qb, vdda, {kind: offsets["true"][kind][0] for kind in KINDS}) - q
    stable = (step[:-1] > 0) & (step[1:] <= 0)
    return bool(np.any(stable & (q[:-1] > qb[:-1]))), bool(np.any(stable & (q[:-1] < qb[:-1])))


def drv_with_both_halves_solved(cell, offsets):
    low, high = 0.0, VRET
    for _ in range(SUPPLY_ITERATIONS):
        middle = 0.5 * (low + high)
        if all(states_with_both_halves_solved(cell, middle, offsets)):
            high = middle
        else:
            low = middle
    return high


@pytest.mark.parametrize("with_junctions", [True, False])
def test_model_states_match_each_cell_with_both_halves_solved(with_junctions):
    cell = tt_125c(with_junctions)
    cells = [skewed(), skewed_the_other_way()]
    alone = [drv_with_both_halves_solved(cell, offsets) for offsets in cells]
    assert alone[1] - alone[0] > 0.015

    for order in ([0, 1], [1, 0]):
        offsets = {half: {kind: np.concatenate([cells[index][half][kind] for index in order]) for kind in KINDS}
                   for half in HALVES}
        assert cell.drv(offsets, VRET).tolist() == [alone[index] for index in order]
        for vdda in (alone[0] - 1e-3, alone[0] + 1e-3, alone[1] - 1e-3, alone[1] + 1e-3):
            high, low = cell.states(np.full(2, vdda), offsets)
            assert list(zip(high, low)) == [states_with_both_halves_solved(cell, vdda, cells[index])
                                            for index in order]


@pytest.mark.parametrize("measured, modelled", [([0.10, 0.05], [0.04, 0.12]), ([0.05, 0.10], [0.12, 0.04])])
def test_figures_take_each_highest_in_either_order(measured, modelled):
    assert bench.figures(measured, modelled) == pytest.approx((0.10, 0.12, 0.02))


@pytest.mark.parametrize("high, low", [([0.09, 0.0], [0.0, 0.07]), ([0.0, 0.07], [0.09, 0.0])])
def test_transistor_cell_drv_takes_the_later_flip(high, low):
    assert sorted(transistors.cell_drv([high, low])) == pytest.approx([0.07, 0.09])
    assert transistors.cell_drv([high, low]) == pytest.approx(np.maximum(high, low))


def test_flip_supply_takes_the_first_loss_going_down():
    supply = np.linspace(0.6, 0.0, 7)
    held = np.array([True, True, True, False, False, True, True])
    assert transistors.flip_supply(supply, held) == pytest.approx(0.4)
    assert transistors.flip_supply(supply, np.ones(7, bool)) == pytest.approx(0.0)


def ramp(flips):
    """VDDA down from VRET in 1 mV steps and cells that hold q high down to each flip."""
    supply = np.linspace(VRET, 0.0, 601)
    columns = []
    for flip in flips:
        held = supply > flip
        columns += [np.where(held, supply + 1e-3, 0.0), np.where(held, 0.0, supply + 1e-3)]
    return supply, np.column_stack(columns)


def test_state_flips_from_a_ramp():
    supply, nodes = ramp([0.1005, -1.0, 0.2495])
    assert transistors.state_flips(supply, nodes, +1, VRET) == pytest.approx([0.101, 0.0, 0.25])


def test_state_flips_refuses_a_cell_that_starts_wrong():
    supply, nodes = ramp([0.1005, 0.2005])
    with pytest.raises(ngspice.SimulationError):
        transistors.state_flips(supply, nodes, -1, VRET)


def test_state_flips_refuses_a_supply_that_does_not_fall():
    supply, nodes = ramp([0.1005])
    with pytest.raises(ngspice.SimulationError):
        transistors.state_flips(supply[::-1], nodes[::-1], +1, VRET)
    with pytest.raises(ngspice.SimulationError):
        transistors.state_flips(supply[:300], nodes[:300], +1, VRET)


# fit against known parameters

KNOWN = Device(w=0.84, l=0.30, n=1.42, i0=I0, vth0=0.52, gamma=0.50, eta=0.021)


def synthetic_sweeps(device, vsbs, offsets, vt):
    vgs, vds = (grid.ravel() for grid in np.meshgrid(np.arange(0, 0.61, 0.02), np.arange(0, 0.61, 0.01)))
    return [Sweep(vgs, vds, device.current(vgs, vds, vsb, vt, offset), vsb, offset)
            for vsb, offset in zip(vsbs, offsets)]


def test_fit_recovers_known_parameters():
    vt = thermal_voltage(125)
    sweeps = synthetic_sweeps(KNOWN, [0.2, 0.4, 0.6], [0.012, -0.020, 0.005], vt)
    device, rms = fit_device(KNOWN.w, KNOWN.l, sweeps, 0.4, vt, 0.3)
    assert device.n == pytest.approx(KNOWN.n, rel=1e-6)
    assert device.vth0 == pytest.approx(KNOWN.vth0, abs=1e-6)
    assert device.gamma == pytest.approx(KNOWN.gamma, rel=1e-5)
    assert device.eta == pytest.approx(KNOWN.eta, rel=1e-5)
    assert rms < 1e-9


def test_fit_subtracts_each_device_offset():
    vt = thermal_voltage(125)
    sweeps = synthetic_sweeps(KNOWN, [0.2, 0.4, 0.6], [0.0, 0.0, 0.0], vt)
    shifted = [Sweep(sweep.vgs, sweep.vds, sweep.current, sweep.vsb, 0.05) for sweep in sweeps]
    assert fit_device(KNOWN.w, KNOWN.l, shifted, 0.4, vt, 0.3)[0].vth0 == pytest.approx(KNOWN.vth0 - 0.05, abs=1e-6)


def test_fit_needs_the_standby_body_bias_and_a_second_one():
    vt = thermal_voltage(125)
    with pytest.raises(FitError):
        fit_device(KNOWN.w, KNOWN.l, synthetic_sweeps(KNOWN, [0.2, 0.6], [0, 0], vt), 0.4, vt, 0.3)
    with pytest.raises(FitError):
        fit_device(KNOWN.w, KNOWN.l, synthetic_sweeps(KNOWN, [0.4], [0], vt), 0.4, vt, 0.3)


def test_fit_refuses_a_current_that_is_not_positive():
    vt = thermal_voltage(125)
    sweeps = synthetic_sweeps(KNOWN, [0.2, 0.4], [0, 0], vt)
    sweeps[1].current[100] = 0.0
    with pytest.raises(FitError):
        fit_device(KNOWN.w, KNOWN.l, sweeps, 0.4, vt, 0.6)


def test_junction_fit_recovers_known_law():
    vt = thermal_voltage(125)
    reverse = np.arange(0.0, 0.61, 0.01)
    current = Junction(3.2e-12, 1.37).current(reverse, vt)
    junction, error = fit_junction(reverse, current, vt)
    assert junction.saturation == pytest.approx(3.2e-12, rel=2e-3)
    assert junction.ideality == pytest.approx(1.37, abs=2e-3)
    assert error < 1e-3


def test_junction_fit_refuses_a_wrong_sign():
    vt = thermal_voltage(125)
    reverse = np.arange(0.0, 0.61, 0.01)
    with pytest.raises(FitError):
        fit_junction(reverse, -Junction(3.2e-12, 1.37).current(reverse, vt), vt)


# netlist and simulator output

def test_bitcell_netlist_roles():
    bitcell = read_bitcell(ROOT / "cells" / "bitcell.spice")
    assert set(bitcell.transistors) == set(KINDS)
    assert bitcell.transistors["pull_up"].polarity == -1
    assert bitcell.transistors["pull_down"].node_side == "d"
    assert bitcell.transistors["access"].node_side == "s"
    assert bitcell.transistors["access"].sizes["as"] == pytest.approx(0.12075)
    assert bitcell.storage == ("q", "qb")


def test_missing_and_garbled_netlists_fail(tmp_path):
    with pytest.raises(NetlistError):
        read_bitcell(tmp_path / "absent.spice")
    with pytest.raises(NetlistError):
        read_bitcell(CASES / "bitcell_missing_ad.spice")
    (tmp_path / "open.spice").write_text((ROOT / "cells" / "bitcell.spice").read_text().replace(".ends", "", 1))
    with pytest.raises(NetlistError):
        read_bitcell(tmp_path / "open.spice")


def test_missing_and_garbled_ramps_fail(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.table(tmp_path / "absent.txt", 3)
    with pytest.raises(ngspice.SimulationError):
        ngspice.table(CASES / "ramp_garbled.txt", 3)


def test_simulator_errors_and_missing_values_fail():
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log("cells_high", (CASES / "ngspice_error.log").read_text())
    with pytest.raises(ngspice.SimulationError):
        ngspice.printed("@m.x1.msky130_fd_pr__nfet_01v8[delvto] = -2.28e-02\n",
                        ["@m.x1.msky130_fd_pr__nfet_01v8[delvto]", "@m.x2.msky130_fd_pr__nfet_01v8[delvto]"])
    with pytest.raises(ngspice.SimulationError):
        ngspice.printed("@m.x1.msky130_fd_pr__nfet_01v8[delvto] = garbled\n", ["@m.x1.msky130_fd_pr__nfet_01v8[delvto]"])


GMIN_FALLBACK = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"


@pytest.mark.parametrize("ending", ["Note: Starting true gmin stepping\nNote: True gmin stepping completed\n",
                                    "Warning: True gmin stepping failed\nNote: Source stepping completed\n"])
def test_a_gmin_stepping_that_a_later_homotopy_completes_passes(ending):
    ngspice.check_log("ladder", GMIN_FALLBACK + ending)


@pytest.mark.parametrize("log", [
    GMIN_FALLBACK + "Warning: True gmin stepping failed\nWarning: source stepping failed\n",
    GMIN_FALLBACK + "Warning: True gmin stepping failed\n",
    2 * GMIN_FALLBACK + "Note: True gmin stepping completed\n",
    "dc/op: simulation(s) aborted\n",
    "doAnalyses: iteration limit reached\n"])
def test_an_operating_point_that_no_homotopy_completes_fails(log):
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log("ladder", log)


def test_bench_refuses_a_missing_setting(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VNB", raising=False)
    with pytest.raises(bench.BenchError):
        bench.setting("VNB")
    monkeypatch.setenv("SIGNOFF_VNB", "minus")
    with pytest.raises(bench.BenchError):
        bench.setting("VNB")


def test_model_refuses_a_cell_that_cannot_hold_at_vret():
    offsets = matched()
    offsets["true"]["pull_up"][:] = 0.5
    offsets["true"]["pull_down"][:] = -0.2
    with pytest.raises(ModelError):
        tt_125c().drv(offsets, VRET)


# ramp rate

def lagging_ramps(lag, count=2):
    """Flips from ramps whose lag below the true DRV is lag times the ramp rate, so each halving
    of the rate halves the lag, with one set of offsets for every run."""
    truth = np.array([0.12, 0.08][:count])

    def ramp_flips(folder, header, netlist, bitcell, rails, count, state, ramp):
        return truth - lag * transistors.RAMP / ramp, np.arange(count * 6, dtype=float)
    return truth, ramp_flips


def test_run_cells_keeps_the_flips_once_halving_the_rate_moves_them_less_than_settled(monkeypatch):
    truth, ramp_flips = lagging_ramps(lag=1.5e-3)
    monkeypatch.setattr(transistors, "ramp_flips", ramp_flips)
    bitcell = read_bitcell(ROOT / "cells" / "bitcell.spice")
    drv, flips, _ = transistors.run_cells(None, None, None, bitcell, None, 2)
    assert drv == pytest.approx(truth - 0.75e-3, abs=1e-9)
    assert np.all(drv < truth)


def test_run_cells_fails_when_the_flips_keep_moving_with_the_rate(monkeypatch):
    _, ramp_flips = lagging_ramps(lag=0.05)
    monkeypatch.setattr(transistors, "ramp_flips", ramp_flips)
    bitcell = read_bitcell(ROOT / "cells" / "bitcell.spice")
    with pytest.raises(ngspice.SimulationError, match="still move"):
        transistors.run_cells(None, None, None, bitcell, None, 2)


def test_run_cells_fails_when_the_two_states_draw_different_offsets(monkeypatch):
    _, settled = lagging_ramps(lag=0.0)

    def ramp_flips(folder, header, netlist, bitcell, rails, count, state, ramp):
        flips, offsets = settled(folder, header, netlist, bitcell, rails, count, state, ramp)
        return flips, offsets + (state < 0)
    monkeypatch.setattr(transistors, "ramp_flips", ramp_flips)
    bitcell = read_bitcell(ROOT / "cells" / "bitcell.spice")
    with pytest.raises(ngspice.SimulationError, match="different threshold offsets"):
        transistors.run_cells(None, None, None, bitcell, None, 2)


# cold search

def ladder_columns(levels, collapses, points=butterfly.SWEEP_POINTS):
    """What ngspice writes for a ladder of opened cells that invert with gain down to each
    collapse and read in gmin's regime below it, the odd levels swept down: the path, and
    VDDA, the input and each cell's two outputs."""
    tables = []
    for index, level in enumerate(levels):
        vin = np.linspace(0, level, points + 1)
        holding = inverter(vin, level, 0.5 * level, 12)
        columns = [np.full_like(vin, level), vin]
        for collapse in collapses:
            columns += [holding, holding] if level > collapse - 1e-9 else [-0.1 + 0.2 * vin, holding]
        table = np.column_stack(columns)
        tables.append(table if index % 2 == 0 else table[::-1])
    values = np.vstack(tables)
    return np.arange(len(values), dtype=float), values


def ladder_bound(collapses, vret=VRET):
    levels = butterfly.ladder_levels(vret)
    tables = butterfly.level_tables(*ladder_columns(levels, collapses), levels)
    return butterfly.ladder_bounds(levels, butterfly.first_failures(tables))


def test_ladder_steps_down_from_vret_to_the_bottom():
    levels = butterfly.ladder_levels(VRET)
    assert len(levels) == 51
    assert levels[:2] == pytest.approx([0.60, 0.59])
    assert levels[-1] == pytest.approx(0.10)
    assert np.diff(levels) == pytest.approx(np.full(50, -0.01))
    assert butterfly.ladder_levels(0.605)[-1] == pytest.approx(0.105)


def test_ladder_path_moves_by_one_point_and_sweeps_each_level_from_0_to_its_vdda():
    levels = butterfly.ladder_levels(VRET)
    supply, share = butterfly.ladder_path(levels)
    scale = np.arange(len(levels) * (butterfly.SWEEP_POINTS + 1), dtype=float)
    vdda = np.interp(scale, *zip(*supply))
    vin = vdda * np.interp(scale, *zip(*share))
    assert np.abs(np.diff(vdda)).max() == pytest.approx(0.01)
    assert np.abs(np.diff(vin)).max() <= VRET / butterfly.SWEEP_POINTS + 1e-9
    tables = butterfly.level_tables(scale, np.column_stack([vdda, vin, np.zeros((len(scale), 2))]), levels)
    assert tables[:, 0, 1] == pytest.approx(np.zeros(len(levels)))
    assert tables[:, -1, 1] == pytest.approx(levels)


@pytest.mark.parametrize("collapses", [[0.25, 0.36], [0.36, 0.25]])
def test_ladder_bound_is_the_level_above_the_first_failing_one_in_either_order(collapses):
    assert ladder_bound(collapses) == pytest.approx(collapses, abs=1e-9)


@pytest.mark.parametrize("cell", [0, 1])
def test_ladder_stops_each_cell_at_its_first_failing_level(cell):
    levels = butterfly.ladder_levels(VRET)
    tables = butterfly.level_tables(*ladder_columns(levels, [0.25, 0.25]), levels)
    # a cell that fails at 0.45 V and holds again below it
    dip = int(np.argmin(np.abs(levels - 0.45)))
    tables[dip, :, 2 + 2 * cell] = -0.1 + 0.2 * tables[dip, :, 1]
    bound = butterfly.ladder_bounds(levels, butterfly.first_failures(tables))
    assert bound[cell] == pytest.approx(0.46)
    assert bound[1 - cell] == pytest.approx(0.25)


@pytest.mark.parametrize("collapses, says", [([0.25, 0.7], "hold no state at VRET"),
                                             ([0.6, 0.25], "no level below it"),
                                             ([0.25, 0.05], "every level down to 0.1 V")])
def test_ladder_reports_a_cell_without_a_bound(collapses, says):
    with pytest.raises(ngspice.SimulationError, match=says):
        ladder_bound(collapses)


def cut_short(scale, values):
    return scale[:-10], values[:-10]


def level_missing(scale, values):
    size = butterfly.SWEEP_POINTS + 1
    values = np.delete(values, slice(3 * size, 4 * size), axis=0)
    return scale[:len(values)], values


def swept_the_wrong_way(scale, values):
    size = butterfly.SWEEP_POINTS + 1
    values = values.copy()
    values[size:2 * size] = values[size:2 * size][::-1]
    return scale, values


def half_the_input(scale, values):
    values = values.copy()
    values[:, 1] *= 0.5
    return scale, values


def vdda_off_a_level(scale, values):
    values = values.copy()
    values[5 * (butterfly.SWEEP_POINTS + 1), 0] -= 0.01
    return scale, values


def path_skips_a_point(scale, values):
    scale = scale.copy()
    scale[5:] += 1
    return scale, values


@pytest.mark.parametrize("garble", [cut_short, level_missing, swept_the_wrong_way, half_the_input,
                                    vdda_off_a_level, path_skips_a_point])
def test_ladder_refuses_a_garbled_table(garble):
    levels = butterfly.ladder_levels(VRET)
    with pytest.raises(ngspice.SimulationError):
        butterfly.level_tables(*garble(*ladder_columns(levels, [0.25, 0.36])), levels)


def fake_ladder(monkeypatch, collapses, shift=0.0, swept=True, cut=False, notes=""):
    """ngspice's run of a ladder deck: the table it writes, and a log with notes and each offset
    printed before the sweep and, moved by shift, after it."""
    def run(folder, name, deck):
        levels = butterfly.ladder_levels(VRET)
        scale, values = ladder_columns(levels, collapses)
        written = np.column_stack([column for value in values.T for column in (scale, value)])
        np.savetxt(folder / butterfly.LADDER, written)
        if cut:
            text = (folder / butterfly.LADDER).read_text()
            (folder / butterfly.LADDER).write_text(text[:-40])
        names = [line.split()[1] for line in deck.splitlines() if line.startswith("print ")]
        names = names[:len(names) // 2]
        before = [f"{vector} = {1e-3 * index:.6e}" for index, vector in enumerate(names)]
        after = [f"{vector} = {1e-3 * index + shift:.6e}" for index, vector in enumerate(names)]
        return notes + "\n".join(before + ([butterfly.SWEPT] if swept else []) + after) + "\n"
    monkeypatch.setattr(ngspice, "run", run)


def run_fake_ladder(tmp_path):
    bitcell = read_bitcell(ROOT / "cells" / "bitcell.spice")
    rails = transistors.Rails(vret=VRET, vnb=-0.4)
    return butterfly.run_butterflies(tmp_path, "h.spice", "n.spice", bitcell, rails, 2)


def test_ladder_run_gives_each_bound_and_the_offsets_read(tmp_path, monkeypatch):
    fake_ladder(monkeypatch, [0.36, 0.25])
    bound, offsets = run_fake_ladder(tmp_path)
    assert bound == pytest.approx([0.36, 0.25], abs=1e-9)
    # cell 1's pull-down in the comp half, the 11th offset printed; pfets' offsets change sign
    assert offsets["comp"]["pull_down"][1] == pytest.approx(10e-3)
    assert offsets["true"]["pull_up"][0] == pytest.approx(0.0)
    assert offsets["comp"]["pull_up"][0] == pytest.approx(-3e-3)


@pytest.mark.parametrize("fault, says", [
    ({"shift": 1e-3}, "other threshold offsets"),
    ({"swept": False}, "did not end"),
    ({"cut": True}, "ladder.txt"),
    ({"notes": GMIN_FALLBACK + "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n"}, "fell back"),
    ({"notes": "Note: Starting source stepping\nNote: Source stepping completed\n"}, "fell back")])
def test_ladder_run_refuses_moved_offsets_an_unfinished_sweep_a_cut_table_and_a_cold_restart(
        tmp_path, monkeypatch, fault, says):
    fake_ladder(monkeypatch, [0.36, 0.25], **fault)
    with pytest.raises(ngspice.SimulationError, match=says):
        run_fake_ladder(tmp_path)


def inverter(vin, supply, trip, gain):
    return supply / (1 + np.exp(gain * (vin - trip) / supply))


def test_opened_cell_holds_with_gain_and_not_without():
    vin = np.linspace(0, 0.3, 301)
    assert butterfly.holds(vin, inverter(vin, 0.3, 0.15, 12), inverter(vin, 0.3, 0.15, 12))
    assert not butterfly.holds(vin, inverter(vin, 0.3, 0.15, 1.5), inverter(vin, 0.3, 0.15, 1.5))
    # the output of a half read in gmin's regime: below VSS and rising with its input
    rising = -0.1 + 0.2 * vin
    assert not butterfly.holds(vin, rising, inverter(vin, 0.3, 0.15, 12))


def test_opened_cell_refuses_a_garbled_sweep():
    vin = np.linspace(0, 0.3, 301)
    with pytest.raises(MeasureError):
        butterfly.holds(vin[::-1], inverter(vin, 0.3, 0.15, 12), inverter(vin, 0.3, 0.15, 12))
    with pytest.raises(MeasureError):
        butterfly.holds(vin, np.full_like(vin, np.nan), inverter(vin, 0.3, 0.15, 12))


@pytest.mark.parametrize("bound, modelled", [([0.30, 0.20], [0.18, 0.15]), ([0.20, 0.30], [0.15, 0.18])])
def test_bound_figures_take_each_highest_in_either_order(bound, modelled):
    highest, model_max, over = bench.bound_figures(bound, modelled)
    assert highest == pytest.approx(0.30)
    assert model_max == pytest.approx(0.18)
    assert over == pytest.approx(-0.05)


def test_bound_figures_show_a_model_above_the_bound():
    assert bench.bound_figures([0.20, 0.30], [0.25, 0.10])[2] == pytest.approx(0.05)
    with pytest.raises(bench.BenchError):
        bench.bound_figures([0.2, 0.3], [0.2])


def test_opened_cell_deck_drives_both_halves_from_one_input_on_one_path():
    bitcell = read_bitcell(ROOT / "cells" / "bitcell.spice")
    deck, offsets = butterfly.ladder_deck("h.spice", "n.spice", bitcell, transistors.Rails(vret=0.6, vnb=-0.4),
                                          [0.6, 0.59, 0.58], 2)
    assert "xtrue in out_true vss vss vdda vss pwa bitcell_half" in deck
    assert "xcomp in out_comp vss vss vdda vss pwa bitcell_half" in deck
    assert "xcell1 in true1 comp1 vdda vss pwa open_cell" in deck
    assert "bvdda vdda vss v=pwl(v(path), 0, 0.6, 50, 0.6, 51, 0.59, 101, 0.59, 102, 0.58, 152, 0.58)" in deck
    assert "bin in vss v=v(vdda)*pwl(v(path), 0, 0, 50, 1, 51, 1, 101, 0, 102, 0, 152, 1)" in deck
    assert "dc vpath 0 152 1" in deck
    assert "vpwa pwa vss -0.4" in deck
    assert ".option gmin=1e-15" in deck
    assert len(offsets) == 2 * 2 * 3
