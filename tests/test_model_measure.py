import math

import numpy as np
import pytest

from flaband import model, spice
from flaband.measure import (MeasureError, decay_time_constant, fit_pole_zero_pairs, pair_response,
                             rising_crossings, slew_and_delay, temperature_terms)

TEMPERATURE = np.linspace(-40, 85, 26)
TIME = np.linspace(0, 10e-6, 10001)


# temperature terms

def test_terms_of_a_known_parabola():
    vref = 1.2008 - 4.3e-6 * (TEMPERATURE - 27) - 0.2e-6 * (TEMPERATURE - 27) ** 2
    level, first, second = temperature_terms(TEMPERATURE, vref)
    assert level == pytest.approx(1.2008, abs=1e-9)
    assert first == pytest.approx(-4.3e-6, rel=1e-6)
    assert second == pytest.approx(-0.2e-6, rel=1e-6)


def test_terms_are_taken_about_27c_and_not_zero():
    vref = 1.2 + 1e-6 * TEMPERATURE ** 2
    level, first, _ = temperature_terms(TEMPERATURE, vref)
    assert level == pytest.approx(1.2 + 1e-6 * 27 ** 2, rel=1e-9)
    assert first == pytest.approx(2e-6 * 27, rel=1e-6)


@pytest.mark.parametrize("temperature, vref", [
    ([30, 40, 50], [1.2, 1.2, 1.2]),
    ([0, 27], [1.2, 1.2]),
    ([0, 27, 50], [1.2, float("nan"), 1.2]),
    ([0, 50, 27], [1.2, 1.2, 1.2]),
])
def test_terms_refuse_a_sweep_they_cannot_fit(temperature, vref):
    with pytest.raises(MeasureError):
        temperature_terms(temperature, vref)


# slew, delay and decay

def ramp(start, delay, slope, final):
    return np.clip(slope * (TIME - start - delay), 0, final)


def test_slew_and_delay_of_a_clipped_ramp():
    vref = ramp(1e-6, 120e-9, 0.8e6, 1.2)
    slope, delay = slew_and_delay(TIME, vref, 1e-6, 1.2)
    assert slope == pytest.approx(0.8e6, rel=1e-3)
    assert delay == pytest.approx(120e-9, abs=2e-9)


def test_rising_crossings_are_interpolated():
    assert rising_crossings([0, 1, 2, 3], [0, 1, 0, 1], 0.25) == pytest.approx([0.25, 2.25])


@pytest.mark.parametrize("vref, final", [
    (ramp(1e-6, 0, 0.8e6, 0.5), 1.2),
    (ramp(1e-6, 0, 0.8e6, 1.2), 0),
    (np.zeros_like(TIME), 1.2),
])
def test_slew_refuses_a_waveform_that_never_gets_there(vref, final):
    with pytest.raises(MeasureError):
        slew_and_delay(TIME, vref, 1e-6, final)


def test_slew_refuses_a_garbled_time_axis():
    vref = ramp(1e-6, 0, 0.8e6, 1.2)
    with pytest.raises(MeasureError):
        slew_and_delay(TIME[::-1], vref, 1e-6, 1.2)
    with pytest.raises(MeasureError):
        slew_and_delay(TIME, vref[:-1], 1e-6, 1.2)


def test_decay_of_a_known_exponential():
    vref = np.where(TIME < 5e-6, 1.2, 1.2 * np.exp(-(TIME - 5e-6) / 35e-9))
    assert decay_time_constant(TIME, vref, 5e-6) == pytest.approx(35e-9, rel=0.01)


@pytest.mark.parametrize("vref", [np.full_like(TIME, 1.2), np.zeros_like(TIME)])
def test_decay_refuses_a_waveform_that_does_not_fall(vref):
    with pytest.raises(MeasureError):
        decay_time_constant(TIME, vref, 5e-6)


# pole-zero pairs

FREQUENCY = np.logspace(6, 8, 41)
PAIRS = [(12e6, 500e6), (30e6, 6e6)]


def test_a_pair_is_half_power_at_its_pole():
    response = pair_response([1e6], [(1e6, 1e15)])
    assert abs(response[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert pair_response([3e6], [(5e6, 5e6)])[0] == pytest.approx(1)


def test_fit_recovers_known_pairs_from_seeds_a_factor_off():
    response = pair_response(FREQUENCY, PAIRS)
    pairs, error_db = fit_pole_zero_pairs(FREQUENCY, response, [(20e6, 200e6), (60e6, 3e6)])
    for (pole, zero), (true_pole, true_zero) in zip(pairs, PAIRS):
        assert pole == pytest.approx(true_pole, rel=0.02)
        assert zero == pytest.approx(true_zero, rel=0.02)
    assert error_db < 0.01


@pytest.mark.parametrize("frequency, response, seeds", [
    (FREQUENCY, np.full(41, np.nan + 0j), PAIRS),
    (FREQUENCY, np.zeros(41, dtype=complex), PAIRS),
    (FREQUENCY[:-1], np.ones(41, dtype=complex), PAIRS),
    (FREQUENCY[::-1], np.ones(41, dtype=complex), PAIRS),
    (FREQUENCY[:5], np.ones(5, dtype=complex), PAIRS),
    (FREQUENCY, np.ones(41, dtype=complex), [(1e6, -1e6)]),
    (FREQUENCY, np.ones(41, dtype=complex), [1e6, 2e6]),
])
def test_fit_refuses_garbled_input(frequency, response, seeds):
    with pytest.raises(MeasureError):
        fit_pole_zero_pairs(frequency, response, seeds)


# parameter files

SETTINGS = {"temperature": 27.0, "vdd": 3.3, "vddd": 1.2}


def test_parameters_survive_a_round_trip(tmp_path):
    parameters = {name: float(index + 1) * 1.5e-6 for index, name in enumerate(model.PARAMETERS)}
    model.write_parameters(tmp_path / "p.txt", parameters, SETTINGS)
    read, settings = model.read_parameters(tmp_path / "p.txt")
    assert read == pytest.approx(parameters, rel=1e-8)
    assert settings == SETTINGS


def test_parameters_refuse_a_missing_name_or_a_garbled_line(tmp_path):
    parameters = {name: 1.0 for name in model.PARAMETERS}
    model.write_parameters(tmp_path / "p.txt", parameters, SETTINGS)
    text = (tmp_path / "p.txt").read_text()
    (tmp_path / "short.txt").write_text(text.replace("gm = 1\n", ""))
    (tmp_path / "garbled.txt").write_text(text.replace("gm = 1\n", "gm = one\n"))
    for name in ("short.txt", "garbled.txt", "absent.txt"):
        with pytest.raises(ValueError):
            model.read_parameters(tmp_path / name)


def test_corner_settings_need_temperature_and_supplies(tmp_path):
    (tmp_path / "good.spice").write_text(".temp -40\n.param vdd=3.0\n.param vddd=1.08\n")
    (tmp_path / "bad.spice").write_text(".param vdd=3.0\n.param vddd=1.08\n")
    assert model.corner_settings(tmp_path / "good.spice") == {"temperature": -40, "vdd": 3.0, "vddd": 1.08}
    with pytest.raises(spice.SpiceError):
        model.corner_settings(tmp_path / "bad.spice")
