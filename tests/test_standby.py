import numpy as np
import pytest

from hayret import measure, post, stimulus
from hayret.measure import MeasureError
from runs import figures, write

VDD, VRET, VNB = 1.8, 0.6, -0.4
STEP = 50e-12


def levels(points):
    times = [time for time, _ in points]
    values = [VDD if level == "{vdd}" else float(level) for _, level in points]
    return times, values


def synthetic(pwa_kick=0.03, retained=True):
    """A standby run as the circuit should give it, or with retention never entered."""
    program = stimulus.standby_program()
    time = np.arange(0, program.end(), STEP)
    clock = np.interp(time, *levels(stimulus.clock_points(program)))

    bits = np.zeros((stimulus.BITS, len(time)))
    for read in program.reads:
        after = time > read.fall() + 2e-9
        for bit in range(stimulus.BITS):
            bits[bit, after] = VDD * ((read.expected >> bit) & 1)

    pwa = np.zeros_like(time)
    vdda = np.full_like(time, VDD)
    if retained:
        entry, leave = (stimulus.clock_rise(cycle) for cycle in program.marks["bias"])
        ret_on = stimulus.clock_rise(program.marks["bias"][0] + 1)
        ret_off = stimulus.clock_rise(program.marks["wake"])
        pwa[(time > entry + 2e-9) & (time < leave + 2e-9)] = VNB
        vdda[(time > ret_on + 5e-9) & (time < ret_off + 5e-9)] = VRET
        kick = (time > ret_off + 1e-9) & (time < ret_off + 3e-9)
        pwa[kick] += pwa_kick
    return time, [pwa, vdda, clock] + list(bits)


def port_writes(program, cycles):
    """Words that the write port takes in the given cycles, decoded from the pin levels."""
    return [sum(program.cycles[cycle][f"wa{bit}"] << bit for bit in range(4))
            for cycle in cycles if program.cycles[cycle]["we"]]


def test_program_writes_three_words_before_entry_and_one_as_it_samples_sleep():
    program = stimulus.standby_program()
    sleep = program.marks["sleep"]
    assert port_writes(program, range(sleep)) == [0, 5, 10]
    assert port_writes(program, [sleep + 1]) == [15]
    for word in (0, 5, 10, 15):
        assert word not in program.preload


def test_program_with_one_word_before_entry_is_seen_as_such():
    program = stimulus.standby_program(written=(0,))
    assert port_writes(program, range(program.marks["sleep"])) == [0]


def test_retained_run_passes_with_the_kick_it_holds(run, capsys):
    write(run / "standby.txt", *synthetic(pwa_kick=0.03))
    post.standby()
    printed = figures(capsys.readouterr().out)
    assert printed["errors"] == 0
    assert printed["pwa_excursion_mv"] == pytest.approx(30, abs=0.5)
    assert printed["vdda_hold_error_mv"] == pytest.approx(0, abs=0.5)


def test_run_that_never_entered_retention_fails(run):
    write(run / "standby.txt", *synthetic(retained=False))
    with pytest.raises(MeasureError, match="not entered"):
        post.standby()


def test_kick_over_the_limit_fails(run):
    write(run / "standby.txt", *synthetic(pwa_kick=0.25))
    with pytest.raises(MeasureError, match="kick"):
        post.standby()


@pytest.mark.parametrize("order", [(0.02, 0.1), (0.1, 0.02)])
def test_excursion_takes_the_worst_span_in_either_order(order):
    time = np.linspace(0, 40e-9, 4001)
    wave = np.where(time < 20e-9, order[0], VNB + order[1])
    spans = [(0, 19e-9, 0.0), (21e-9, 40e-9, VNB)]
    assert measure.rail_excursion(time, wave, spans) == pytest.approx(0.1, abs=1e-9)


def test_excursion_on_the_wrong_rail_reads_the_gap():
    time = np.linspace(0, 40e-9, 401)
    assert measure.rail_excursion(time, time * 0, [(0, 40e-9, VNB)]) == pytest.approx(0.4)


def test_excursion_outside_the_run_or_without_spans_fails():
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(MeasureError):
        measure.rail_excursion(time, time * 0, [(0, 50e-9, 0.0)])
    with pytest.raises(MeasureError):
        measure.rail_excursion(time, time * 0, [])
