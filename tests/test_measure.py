import numpy as np
import pytest

from hayret import measure
from hayret.measure import MeasureError
from hayret.stimulus import Read, clock_rise, PERIOD

VDD = 1.8


def clock_wave(time):
    phase = np.mod(time - clock_rise(0), PERIOD)
    return np.where(phase < PERIOD / 2, VDD, 0.0)


def ramp(time, start, level_from, level_to, width=50e-12):
    fraction = np.clip((time - start) / width, 0, 1)
    return level_from + (level_to - level_from) * fraction


def bits_for(time, word_before, word_after, switch):
    bits = []
    for index in range(16):
        before = VDD * ((word_before >> index) & 1)
        after = VDD * ((word_after >> index) & 1)
        bits.append(ramp(time, switch, before, after))
    return bits


TIME = np.arange(0, 200e-9, 10e-12)
CLOCK = ramp(TIME, 0, 0, 0) + clock_wave(TIME)


def test_crossings_direction_and_time():
    value = ramp(TIME, 10e-9, 0, VDD, 1e-9)
    assert measure.crossings(TIME, value, VDD / 2, +1) == pytest.approx([10.5e-9], abs=1e-13)
    assert len(measure.crossings(TIME, value, VDD / 2, -1)) == 0


def test_read_errors_counts_wrong_bits():
    read = Read(cycle=2, word=3, expected=0x00F0)
    switch = read.fall() + 2e-9
    bits = bits_for(TIME, 0, 0x00F1, switch)
    assert measure.read_errors(TIME, CLOCK, bits, [read], VDD, 2e-9) == 1


def test_read_errors_needs_an_expected_value():
    with pytest.raises(MeasureError):
        measure.read_errors(TIME, CLOCK, bits_for(TIME, 0, 0, 0), [Read(2, 3, None)], VDD, 2e-9)


def test_access_time_from_the_fall_not_the_rise():
    read = Read(cycle=2, word=0, expected=0xFFFF)
    bits = bits_for(TIME, 0, 0xFFFF, read.fall() + 2.0e-9)
    assert measure.access_time(TIME, CLOCK, bits, [read], VDD, 2e-9) == pytest.approx(2.025e-9, abs=1e-11)


@pytest.mark.parametrize("delays", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_access_time_takes_the_worst_in_either_order(delays):
    reads = [Read(cycle=2, word=0, expected=0xFFFF), Read(cycle=4, word=1, expected=0)]
    bits = [np.minimum(a, b) for a, b in zip(bits_for(TIME, 0, 0xFFFF, reads[0].fall() + delays[0]),
                                             bits_for(TIME, 0xFFFF, 0, reads[1].fall() + delays[1]))]
    bits = [np.where(TIME < reads[1].fall(), a, b) for a, b in
            zip(bits_for(TIME, 0, 0xFFFF, reads[0].fall() + delays[0]),
                bits_for(TIME, 0xFFFF, 0, reads[1].fall() + delays[1]))]
    assert measure.access_time(TIME, CLOCK, bits, reads, VDD, 2e-9) == pytest.approx(3.025e-9, abs=1e-11)


def test_access_time_fails_when_nothing_moves():
    with pytest.raises(MeasureError):
        measure.access_time(TIME, CLOCK, bits_for(TIME, 0, 0, 0), [Read(2, 0, 0)], VDD, 2e-9)


def test_wake_time_from_the_waking_edge():
    read = Read(cycle=5, word=0, expected=1)
    bits = bits_for(TIME, 0, 1, read.fall() + 2e-9)
    wake = clock_rise(1)
    expected = read.fall() + 2.025e-9 - wake
    assert measure.wake_time(TIME, CLOCK, bits, wake, read, VDD, 2e-9) == pytest.approx(expected, abs=1e-11)


def test_energy_of_a_known_pulse():
    power = np.where((TIME > 50e-9) & (TIME < 60e-9), 1e-3, 0.0)
    assert measure.energy(TIME, power, 40e-9, 80e-9) == pytest.approx(10e-12, rel=2e-3)
    assert measure.energy(TIME, power, 40e-9, 55e-9) == pytest.approx(5e-12, rel=5e-3)


def test_energy_window_outside_the_run():
    with pytest.raises(MeasureError):
        measure.energy(TIME, TIME * 0, -1e-9, 10e-9)


def step_inverter(vin, trip, vdd=1.0, gain=1e4):
    return np.clip(vdd / 2 - gain * (vin - trip), 0, vdd)


SWEEP = np.linspace(0, 1.0, 2001)


def test_snm_of_ideal_inverters_is_half_the_supply():
    curve = step_inverter(SWEEP, 0.5)
    assert measure.butterfly_snm(SWEEP, curve, curve) == pytest.approx(0.5, abs=2e-3)


@pytest.mark.parametrize("trips", [(0.4, 0.5), (0.5, 0.4)])
def test_snm_takes_the_smaller_lobe_in_either_order(trips):
    a = step_inverter(SWEEP, trips[0])
    b = step_inverter(SWEEP, trips[1])
    assert measure.butterfly_snm(SWEEP, a, b) == pytest.approx(0.4, abs=2e-3)


def test_snm_is_negative_once_a_lobe_closes():
    a = step_inverter(SWEEP, 0.9, gain=0.5)
    assert measure.butterfly_snm(SWEEP, a, a) < 0


@pytest.mark.parametrize("broken", ["short", "nan", "reversed"])
def test_snm_refuses_garbled_curves(broken):
    curve = step_inverter(SWEEP, 0.5)
    vin, a = SWEEP, curve
    if broken == "short":
        a = curve[:-5]
    elif broken == "nan":
        a = curve.copy()
        a[100] = np.nan
    else:
        vin = SWEEP[::-1]
    with pytest.raises(MeasureError):
        measure.butterfly_snm(vin, a, curve)


def test_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 2\n1e-9 1\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(garbled, ["a", "b"])
    good = tmp_path / "good.txt"
    good.write_text(" 0 1 0 2\n 1e-9 3 1e-9 4\n")
    time, values = measure.read_wrdata(good, ["a", "b"])
    assert list(values["b"]) == [2, 4]
