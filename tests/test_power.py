import numpy as np
import pytest

from hayret import post, stimulus
from hayret.measure import MeasureError
from runs import figures, write

VDD, VRET, VNB = 1.8, 0.6, -0.4
STEP = 1e-9

# pin currents in each window, flowing into the pins' sources
IDLE = {"i_vdd": -100e-9, "i_vret": 0.0, "i_vnb": 0.0}
STANDBY = {"i_vdd": -10e-9, "i_vret": -10e-9, "i_vnb": 10e-9}


def synthetic(retained=True, settling=0.0):
    """A power run with flat rails and currents in each window, or with standby never entered,
    or with standby currents still moving like 1/t from the start of the marked hold, by
    settling times their level 1 us after it (falling when positive, rising when negative)."""
    program = stimulus.power_program()
    time = np.arange(0, program.end(), STEP)
    sleep = stimulus.clock_rise(program.marks["idle"][1])
    asleep = time > sleep
    hold = stimulus.clock_rise(program.marks["standby"][0])
    tail = np.where(time > hold, settling * 1e-6 / np.maximum(time - hold, STEP), 0.0)
    columns = {name: np.where(asleep, STANDBY[name] * (1 + tail), IDLE[name]) for name in IDLE}
    columns["vdda"] = np.where(asleep & retained, VRET, VDD)
    columns["vddp"] = np.where(asleep & retained, 0.0, VDD)
    columns["pwa"] = np.where(asleep & retained, VNB, 0.0)
    columns["clk"] = np.full_like(time, VDD)
    return time, [columns[name] for name in ["i_vdd", "i_vret", "i_vnb", "vdda", "vddp", "pwa", "clk"]]


def test_standby_over_idle_is_the_ratio_of_pin_powers(run, capsys):
    write(run / "power.txt", *synthetic())
    post.power()
    printed = figures(capsys.readouterr().out)
    assert printed["idle_nw"] == pytest.approx(180, rel=1e-3)
    assert printed["standby_nw"] == pytest.approx(18 + 6 + 4, rel=1e-3)
    assert printed["standby_pct"] == pytest.approx(100 * 28 / 180, abs=0.01)
    assert printed["standby_vdda_error_mv"] == pytest.approx(0, abs=0.1)


def test_run_that_never_entered_standby_fails(run):
    write(run / "power.txt", *synthetic(retained=False))
    with pytest.raises(MeasureError, match="standby window"):
        post.power()


@pytest.mark.parametrize("settling", [1.0, -0.3])
def test_window_with_currents_still_moving_fails(run, settling):
    write(run / "power.txt", *synthetic(settling=settling))
    with pytest.raises(MeasureError, match="standby window: pin power moved"):
        post.power()


def test_window_with_a_small_tail_passes(run, capsys):
    write(run / "power.txt", *synthetic(settling=0.01))
    post.power()
    printed = figures(capsys.readouterr().out)
    assert 0 < printed["standby_drift_pct"] < 10
    assert printed["idle_drift_pct"] == pytest.approx(0, abs=1e-6)


def test_standby_window_follows_ten_microseconds_with_the_clock_stopped():
    program = stimulus.power_program()
    first, last = program.marks["standby"]
    window = (first + last) // 2
    stopped = window
    while not program.clocked[stopped - 1]:
        stopped -= 1
    assert stimulus.clock_rise(window) - stimulus.clock_rise(stopped) >= 10e-6 - 1e-12
    assert all(levels["sleep"] for levels in program.cycles[stopped:last])
    assert not any(program.clocked[stopped:last])
