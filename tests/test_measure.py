import math
from pathlib import Path

import numpy as np
import pytest

from flaband.measure import (MeasureError, box_drift_ppm, falling_crossings, high_while,
                             least_rejection_db, load_columns, phase_margin_deg, rejection_at_db,
                             rejection_db, settling_time, tian_loop_gain, unity_frequency)

CASES = Path(__file__).parent / "cases"
TEMPERATURE = np.linspace(-40, 85, 126)


# drift

def test_drift_of_a_known_parabola():
    curvature = 2e-6
    voltage = 1.2 - curvature * (TEMPERATURE - 20) ** 2
    nominal = 1.2 - curvature * 7 ** 2
    expected = curvature * 65 ** 2 / (nominal * 125) * 1e6
    assert box_drift_ppm(TEMPERATURE, voltage) == pytest.approx(expected, rel=1e-3)


def test_drift_is_the_same_for_a_rising_and_a_falling_slope():
    rising = 1.2 + 20e-6 * (TEMPERATURE - 27)
    falling = 1.2 - 20e-6 * (TEMPERATURE - 27)
    assert box_drift_ppm(TEMPERATURE, rising) == pytest.approx(20 / 1.2, rel=1e-6)
    assert box_drift_ppm(TEMPERATURE, falling) == pytest.approx(20 / 1.2, rel=1e-6)


def test_drift_takes_the_extremes_wherever_they_fall():
    peak_cold = 1.2 - 1e-6 * (TEMPERATURE + 40) ** 2
    peak_hot = 1.2 - 1e-6 * (TEMPERATURE - 85) ** 2
    expected = 1e-6 * 125 ** 2 * 1e6 / 125
    assert box_drift_ppm(TEMPERATURE, peak_cold) == pytest.approx(expected / np.interp(27, TEMPERATURE, peak_cold), rel=1e-3)
    assert box_drift_ppm(TEMPERATURE, peak_hot) == pytest.approx(expected / np.interp(27, TEMPERATURE, peak_hot), rel=1e-3)


def test_drift_from_a_file():
    temperature, voltage = load_columns(CASES / "drift_good.txt", 2)
    assert box_drift_ppm(temperature, voltage) == pytest.approx(1.4e-3 / (1.2004 * 125) * 1e6, rel=1e-6)


def test_drift_refuses_a_sweep_without_27c():
    with pytest.raises(MeasureError):
        box_drift_ppm([30, 40, 50], [1.2, 1.2, 1.2])


# rejection

FREQUENCY = np.logspace(0, 8, 161)


def first_order(psr0_db, zero_hz, pole_hz=None):
    gain = 10 ** (-psr0_db / 20) * (1 + 1j * FREQUENCY / zero_hz)
    if pole_hz:
        gain = gain / (1 + 1j * FREQUENCY / pole_hz)
    return rejection_db(gain)


def test_rejection_of_a_known_zero():
    rejection = first_order(46, 1e5)
    expected = 46 - 10 * math.log10(1 + (1e6 / 1e5) ** 2)
    assert least_rejection_db(FREQUENCY, rejection, 1e6) == pytest.approx(expected, abs=0.01)
    assert rejection_at_db(FREQUENCY, rejection, 2e7) == pytest.approx(46 - 10 * math.log10(1 + 200 ** 2), abs=0.01)


def test_rejection_picks_a_dip_inside_the_band():
    # a zero at 100 kHz and a pole at 300 kHz leave a plateau 9.5 dB down, then a rise
    gain = 10 ** (-46 / 20) * (1 + 1j * FREQUENCY / 1e5) / (1 + 1j * FREQUENCY / 3e5) / (1 + 1j * FREQUENCY / 5e5)
    rejection = rejection_db(gain)
    assert least_rejection_db(FREQUENCY, rejection, 1e6) == pytest.approx(rejection[FREQUENCY <= 1e6].min(), abs=1e-9)
    assert least_rejection_db(FREQUENCY, rejection, 1e6) < rejection_at_db(FREQUENCY, rejection, 1e6)


def test_rejection_picks_the_band_edge_when_it_is_lowest():
    rejection = first_order(46, 1e5)
    assert least_rejection_db(FREQUENCY, rejection, 1e6) == pytest.approx(rejection_at_db(FREQUENCY, rejection, 1e6))
    flat = first_order(46, 1e12)
    assert least_rejection_db(FREQUENCY, flat, 1e6) == pytest.approx(46, abs=1e-6)


def test_rejection_sign():
    assert rejection_db([0.01])[0] == pytest.approx(40)
    assert rejection_db([100])[0] == pytest.approx(-40)


def test_rejection_refuses_an_upper_frequency_outside_the_sweep():
    with pytest.raises(MeasureError):
        least_rejection_db(FREQUENCY, first_order(46, 1e5), 1e9)


# settling

TIME = np.linspace(0, 20e-6, 20001)


def test_settling_of_a_known_exponential():
    tau = 0.4e-6
    start = 1e-6
    value = np.where(TIME < start, 0, 1.2 * (1 - np.exp(-(TIME - start) / tau)))
    assert settling_time(TIME, value, start, 1.2e-3) == pytest.approx(tau * math.log(1000), rel=1e-3)


def test_settling_from_above():
    tau = 0.4e-6
    value = 1.2 + 0.3 * np.exp(-TIME / tau)
    assert settling_time(TIME, value, 0, 1.2e-3) == pytest.approx(tau * math.log(250), rel=1e-3)


def test_settling_counts_from_start():
    tau = 0.4e-6
    value = 1.2 * (1 - np.exp(-TIME / tau))
    early = settling_time(TIME, value, 0, 1.2e-3)
    late = settling_time(TIME, value, 1e-6, 1.2e-3)
    assert early - late == pytest.approx(1e-6, rel=1e-6)


def test_settling_waits_for_the_last_excursion():
    value = 1.2 * (1 - np.exp(-TIME / 0.4e-6))
    value[(TIME > 5e-6) & (TIME < 5.5e-6)] += 5e-3
    assert settling_time(TIME, value, 0, 1.2e-3) == pytest.approx(5.5e-6, abs=2e-9)


def test_settling_of_a_ringing_waveform_runs_to_its_end():
    value = 1.2 * (1 - np.exp(-TIME / 0.4e-6)) + 0.01 * np.sin(2 * np.pi * 1e6 * TIME)
    assert settling_time(TIME, value, 0, 1.2e-3, final=1.2) > 19.9e-6


def test_settling_that_ends_outside_the_band_fails():
    value = 1.2 * (1 - np.exp(-TIME / 0.4e-6))
    with pytest.raises(MeasureError):
        settling_time(TIME, value, 0, 1.2e-3, final=1.25)


# loop

def two_pole(gain, pole1, pole2):
    frequency = np.logspace(0, 9, 901)
    s = 1j * frequency
    return frequency, gain / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_of_a_known_two_pole_loop():
    frequency, loop = two_pole(1000, 1e3, 1e6)
    unity = unity_frequency(frequency, loop)
    expected = 180 - math.degrees(math.atan(unity / 1e3) + math.atan(unity / 1e6))
    assert phase_margin_deg(frequency, loop) == pytest.approx(expected, abs=0.3)
    assert expected == pytest.approx(52, abs=1)


def test_phase_margin_of_a_single_pole_is_near_90():
    frequency, loop = two_pole(100, 1e3, 1e12)
    assert phase_margin_deg(frequency, loop) == pytest.approx(90.6, abs=0.3)


def test_phase_margin_refuses_positive_feedback():
    frequency, loop = two_pole(-100, 1e3, 1e6)
    with pytest.raises(MeasureError):
        phase_margin_deg(frequency, loop)


def test_tian_recovers_a_known_loop_gain():
    frequency, loop = two_pole(300, 1e4, 1e7)
    # with equal voltage and current gains of 2T + 1 the two injections combine to T
    split = 2 * loop + 1
    driven_voltage = split / (split + 1)
    probe_current = 1 / (1 + split)
    assert np.allclose(tian_loop_gain(driven_voltage, probe_current), loop)


def test_tian_of_a_unilateral_break_is_the_voltage_gain():
    frequency, loop = two_pole(300, 1e4, 1e7)
    driven_voltage = loop / (loop + 1)
    probe_current = np.full_like(loop, 1e-12)
    assert np.allclose(tian_loop_gain(driven_voltage, probe_current), loop, rtol=1e-6)


# files

@pytest.mark.parametrize("name", ["garbled.txt", "empty.txt", "short_row.txt", "nan.txt", "missing.txt"])
def test_bad_files_fail(name):
    with pytest.raises(MeasureError):
        load_columns(CASES / name, 2)


def test_empty_waveforms_fail():
    with pytest.raises(MeasureError):
        settling_time([], [], 0, 1e-3)
    with pytest.raises(MeasureError):
        least_rejection_db([], [], 1e6)
    with pytest.raises(MeasureError):
        box_drift_ppm([], [])
    with pytest.raises(MeasureError):
        phase_margin_deg([], [])


# crossings and flags

def test_falling_crossings_of_a_known_square_wave():
    time = np.linspace(0, 10, 1001)
    wave = np.where((time % 4) < 2, 1.0, 0.0)
    edges = falling_crossings(time, wave, 0.5)
    assert edges == pytest.approx([1.995, 5.995, 9.995], abs=1e-9)


def test_falling_crossings_skip_rising_edges_and_follow_a_moving_threshold():
    time = np.linspace(0, 1, 101)
    ramp = time * 3.0
    kick = np.where(time < 0.6, ramp, 0.0)
    edges = falling_crossings(time, kick, ramp / 2)
    assert len(edges) == 1
    # 1.77 above a threshold of 0.885 at 0.59, then 0.9 below it at 0.60
    assert edges[0] == pytest.approx(0.59 + 0.01 * 0.885 / 1.785, abs=1e-9)
    assert len(falling_crossings(time, 1 - kick, 0.5)) == 1


def test_falling_crossings_of_a_flat_signal_are_none():
    time = np.linspace(0, 1, 11)
    assert len(falling_crossings(time, np.ones(11), 0.5)) == 0


def test_falling_crossings_refuse_a_garbled_threshold():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        falling_crossings(time, np.ones(11), np.full(11, np.nan))


def test_high_while_sees_a_flag_only_under_its_condition():
    flag = np.array([0, 1, 1, 0, 0])
    assert high_while(flag, 0.5, np.array([1, 0, 0, 1, 1], dtype=bool)) is False
    assert high_while(flag, 0.5, np.array([0, 0, 1, 0, 0], dtype=bool)) is True
    assert high_while(flag, np.array([2, 2, 0.5, 2, 2]), np.ones(5, dtype=bool)) is True


def test_high_while_refuses_unequal_lengths():
    with pytest.raises(MeasureError):
        high_while(np.ones(3), 0.5, np.ones(4, dtype=bool))
