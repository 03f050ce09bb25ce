"""Figures of the whole-circuit benches, printed as name = value after each ngspice run."""
import os
import sys

import numpy as np
from pathlib import Path

from hayret import measure, stimulus

BITS = [f"q{index}" for index in range(stimulus.BITS)]
EDGE_WINDOW = 5e-9


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    return float(os.environ["SIGNOFF_VDD"])


def snm():
    sweep, curves = measure.read_wrdata(run_dir() / "snm.txt", ["out_true", "out_comp"])
    print(f"hold_mv = {1e3 * measure.butterfly_snm(sweep, curves['out_true'], curves['out_comp']):.2f}")


def rw():
    program = stimulus.rw_program()
    time, waves = measure.read_wrdata(run_dir() / "rw.txt", ["clk"] + BITS)
    bits = [waves[name] for name in BITS]
    vdd = supply()
    print(f"errors = {measure.read_errors(time, waves['clk'], bits, program.reads, vdd, EDGE_WINDOW)}")
    access = measure.access_time(time, waves["clk"], bits, program.reads, vdd, EDGE_WINDOW)
    print(f"access_ns = {access * 1e9:.3f}")


def pins():
    return {"vdd": supply(), "vret": float(os.environ["SIGNOFF_VRET"]),
            "vnb": float(os.environ["SIGNOFF_VNB"])}


def pin_power(waves, levels):
    """Power delivered by each supply pin into the macro, signed, so that numerical ringing
    of the integration averages out instead of being rectified."""
    return {name: -levels[name] * waves[f"i_{name}"] for name in levels}


# the rails must be within this of their pins through the hold
HOLD_MARGIN_V = 0.05
# largest p-well kick off its rail that the array header and bias switch allow
EXCURSION_LIMIT_V = 0.2
# the p-well is judged on its new rail from half a cycle after the rise that moves bias
BIAS_SETTLE = stimulus.PERIOD / 2


def standby():
    program = stimulus.standby_program()
    time, waves = measure.read_wrdata(run_dir() / "standby.txt", ["pwa", "vdda", "clk"] + BITS)
    bits = [waves[name] for name in BITS]
    levels = pins()
    vdd, vret, vnb = levels["vdd"], levels["vret"], levels["vnb"]
    print(f"errors = {measure.read_errors(time, waves['clk'], bits, program.reads, vdd, EDGE_WINDOW)}")
    wake_read = next(read for read in program.reads if read.cycle > program.marks["wake"])
    wake = measure.wake_time(time, waves["clk"], bits, stimulus.clock_rise(program.marks["wake"]),
                             wake_read, vdd, EDGE_WINDOW)
    print(f"wake_ns = {wake * 1e9:.2f}")

    # hold
    hold = [stimulus.clock_rise(cycle) for cycle in program.marks["hold"]]
    vdda_error = measure.rail_excursion(time, waves["vdda"], [(*hold, vret)])
    pwa_error = measure.rail_excursion(time, waves["pwa"], [(*hold, vnb)])
    print(f"vdda_hold_error_mv = {1e3 * vdda_error:.1f}")
    print(f"pwa_hold_error_mv = {1e3 * pwa_error:.1f}")

    # p-well against the rail it should be on
    entry, leave = (stimulus.clock_rise(cycle) for cycle in program.marks["bias"])
    spans = [(stimulus.clock_rise(stimulus.RESET_CYCLES), entry, 0.0),
             (entry + BIAS_SETTLE, leave, vnb),
             (leave + BIAS_SETTLE, time[-1], 0.0)]
    excursion = measure.rail_excursion(time, waves["pwa"], spans)
    print(f"pwa_excursion_mv = {1e3 * excursion:.1f}")

    if max(vdda_error, pwa_error) > HOLD_MARGIN_V:
        raise measure.MeasureError("standby was not entered: the array rail or the p-well is off its pin in the hold")
    if excursion > EXCURSION_LIMIT_V:
        raise measure.MeasureError("the p-well left its rail by more than the kick allowed")


def energy():
    program = stimulus.energy_program()
    names = ["i_vdd", "i_vret", "i_vnb", "clk"] + BITS
    time, waves = measure.read_wrdata(run_dir() / "energy.txt", names)
    bits = [waves[name] for name in BITS]
    vdd = supply()
    print(f"errors = {measure.read_errors(time, waves['clk'], bits, program.reads, vdd, EDGE_WINDOW)}")
    power = pin_power(waves, pins())
    worst = 0.0
    for pattern, (first, last) in program.marks.items():
        start, stop = stimulus.clock_rise(first), stimulus.clock_rise(last)
        reads = last - first
        total = sum(measure.energy(time, value, start, stop) for value in power.values()) / reads
        worst = max(worst, total)
        print(f"{pattern}_pj = {total * 1e12:.3f}")
        for name, value in power.items():
            print(f"{pattern}_{name}_pj = {measure.energy(time, value, start, stop) / reads * 1e12:.4f}")
    print(f"read_pj = {worst * 1e12:.3f}")


# estimated rail capacitance for the settling test, on the high side
RAIL_CAPACITANCE = {"vdda": 5e-12, "vddp": 8e-12, "pwa": 2e-12}

# pin power allowed to change between a window's first and last quarter
WINDOW_DRIFT = 0.1

# the rails each window must hold, by pin name; a periphery rail switched off reads 0 V
WINDOW_RAILS = {"idle": {"vdda": "vdd", "vddp": "vdd", "pwa": "vss"},
                "standby": {"vdda": "vret", "vddp": "vss", "pwa": "vnb"}}


def power():
    program = stimulus.power_program()
    names = ["i_vdd", "i_vret", "i_vnb", "vdda", "vddp", "pwa", "clk"]
    time, waves = measure.read_wrdata(run_dir() / "power.txt", names)
    levels = pins()
    power = pin_power(waves, levels)
    figures = {}
    for mode, (first, last) in program.marks.items():
        # the second half of the stopped-clock hold is the window
        start = stimulus.clock_rise((first + last) // 2)
        stop = stimulus.clock_rise(last) - stimulus.PERIOD / 4
        # each pin's |V I| from its average current
        shares = {name: abs(measure.average_power(time, value, start, stop)) for name, value in power.items()}
        total = sum(shares.values())

        # Leakage-limited nodes can still be settling when the window opens, which the rails
        # alone do not show: at tt -40 C the standby pin currents fell like 1/t through it.
        quarter = (stop - start) / 4
        early, late = (sum(abs(measure.average_power(time, value, begin, begin + quarter))
                           for value in power.values()) for begin in (start, stop - quarter))
        drift = abs(early - late) / late
        current = sum(abs(measure.average_power(time, waves[f"i_{name}"], start, stop)) for name in levels)
        rails = {name: (waves[name], RAIL_CAPACITANCE[name]) for name in RAIL_CAPACITANCE}
        ratio = measure.settling_ratio(time, rails, start, stop, current)
        pin_levels = dict(levels, vss=0.0)
        errors = {rail: measure.rail_excursion(time, waves[rail], [(start, stop, pin_levels[pin])])
                  for rail, pin in WINDOW_RAILS[mode].items()}
        print(f"{mode}_nw = {total * 1e9:.4f}")
        for name, value in shares.items():
            print(f"{mode}_{name}_pct = {100 * value / total:.2f}")
        print(f"{mode}_settling_pct = {100 * ratio:.3f}")
        print(f"{mode}_drift_pct = {100 * drift:.2f}")
        for rail, error in errors.items():
            print(f"{mode}_{rail}_error_mv = {1e3 * error:.1f}")
        if max(errors.values()) > HOLD_MARGIN_V:
            raise measure.MeasureError(f"{mode} window: a rail is off its pin")
        if ratio > 0.01:
            raise measure.MeasureError(f"{mode} window opened before the rails settled ({100 * ratio:.2f}%)")
        if drift > WINDOW_DRIFT:
            raise measure.MeasureError(f"{mode} window: pin power moved by {100 * drift:.1f}% across it")
        figures[mode] = total
    print(f"vddp_standby_mv = {1e3 * measure.sample(time, waves['vddp'], stop):.2f}")
    print(f"standby_pct = {100 * figures['standby'] / figures['idle']:.2f}")


# gate drive below which a switch is taken as off: under every corner's threshold
THIN_ON_V = 0.5
THICK_ON_V = 0.6
RAIL_TOLERANCE_V = 0.05


def startup():
    program = stimulus.startup_program()
    gates = ["bias_to_vss", "bias_to_vnb", "periphery_header", "periphery_discharge",
             "array_weak", "array_main", "retention"]
    names = ["vdd", "pwa", "vdda", "ready", "clk"] + BITS + gates
    time, waves = measure.read_wrdata(run_dir() / "startup.txt", names)
    levels = pins()
    vdd, vret, vnb = levels["vdd"], levels["vret"], levels["vnb"]
    bits = [waves[name] for name in BITS]
    errors = 0

    # rails after each reset; ready stays low while the clock is stopped
    for mark in ("first", "second", "stopped", "third"):
        at = stimulus.clock_rise(program.marks[mark]) + stimulus.PERIOD / 2
        ready = measure.sample(time, waves["ready"], at) > vdd / 2
        checks = {"pwa": abs(measure.sample(time, waves["pwa"], at)) < RAIL_TOLERANCE_V,
                  "vdda": abs(measure.sample(time, waves["vdda"], at) - vdd) < RAIL_TOLERANCE_V,
                  "ready": not ready if mark == "stopped" else ready}
        for name, passed in checks.items():
            print(f"{mark}_{name}_ok = {int(passed)}")
            errors += 0 if passed else 1
    for read in program.reads:
        wrong = measure.read_errors(time, waves["clk"], bits, [read], vdd, EDGE_WINDOW)
        errors += 1 if wrong else 0
    print(f"read_bits_wrong = {measure.read_errors(time, waves['clk'], bits, program.reads, vdd, EDGE_WINDOW)}")

    supply_now = waves["vdd"]
    pairs = {
        "bias": (waves["bias_to_vss"] - np.minimum(waves["pwa"], 0.0) > THICK_ON_V,
                 waves["bias_to_vnb"] - vnb > THICK_ON_V),
        "periphery": (supply_now - waves["periphery_header"] > THIN_ON_V,
                      waves["periphery_discharge"] > THIN_ON_V),
        "array": (np.maximum(supply_now - waves["array_weak"], supply_now - waves["array_main"]) > THIN_ON_V,
                  waves["retention"] - np.minimum(waves["vdda"], vret) > THIN_ON_V),
    }
    for name, (first, second) in pairs.items():
        both = measure.overlap_time(time, first, second)
        print(f"{name}_overlap_ns = {both * 1e9:.3f}")
        errors += 1 if both > 0 else 0
    print(f"errors = {errors}")


def same_address():
    """Which data a read returns in the cycle that writes its own word; a record, not a row."""
    program = stimulus.same_address_program()
    time, waves = measure.read_wrdata(run_dir() / "same_address.txt", ["clk"] + BITS)
    bits = [waves[name] for name in BITS]
    vdd = supply()
    same = next(read for read in program.reads if read.cycle == program.marks["same"])
    others = [read for read in program.reads if read is not same]
    capture = measure.nearest_edge(time, waves["clk"], vdd / 2, +1, same.capture(), EDGE_WINDOW)
    word = measure.word_at(time, bits, capture, vdd)
    written = program.memory[stimulus.SAME_ADDRESS_WORD]
    mask = (1 << stimulus.BITS) - 1
    print(f"same_word = {word}")
    print(f"same_old_bits = {stimulus.BITS - bin((word ^ same.expected) & mask).count('1')}")
    print(f"same_new_bits = {stimulus.BITS - bin((word ^ written) & mask).count('1')}")
    print(f"errors = {measure.read_errors(time, waves['clk'], bits, others, vdd, EDGE_WINDOW)}")


BENCHES = {"startup": startup, "snm": snm, "rw": rw, "standby": standby, "energy": energy, "power": power,
           "same_address": same_address}

if __name__ == "__main__":
    BENCHES[sys.argv[1]]()
