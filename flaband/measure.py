"""Measurements on waveforms and sweeps written by the benches."""
import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made from its input."""


def load_columns(path, columns):
    """Reads an ngspice wrdata file: whitespace-separated numbers, `columns` per row."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != columns:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: empty")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    return data.T


def _curve(x, y, least=2):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"x and y differ in shape: {x.shape} and {y.shape}")
    if len(x) < least:
        raise MeasureError(f"{len(x)} points, at least {least} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("nan or inf in the curve")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("the sweep does not rise monotonically")
    return x, y


def box_drift_ppm(temperature, voltage, nominal_temperature=27.0):
    """Box-method drift: (Vmax - Vmin) / (V(27 C) (Tmax - Tmin)), in ppm/C."""
    temperature, voltage = _curve(temperature, voltage, least=3)
    if not temperature[0] <= nominal_temperature <= temperature[-1]:
        raise MeasureError(f"{nominal_temperature} C lies outside the sweep")
    nominal = np.interp(nominal_temperature, temperature, voltage)
    if nominal <= 0:
        raise MeasureError(f"nominal output {nominal} V is not positive")
    span = temperature[-1] - temperature[0]
    return (voltage.max() - voltage.min()) / (nominal * span) * 1e6


def rejection_db(gain):
    """Supply rejection in dB from the complex or magnitude gain VREF/VDD."""
    magnitude = np.abs(np.asarray(gain))
    if np.any(magnitude <= 0):
        raise MeasureError("zero gain has no rejection in dB")
    return -20 * np.log10(magnitude)


def least_rejection_db(frequency, rejection, upper):
    """Smallest rejection from the first point up to `upper` Hz, with `upper` interpolated."""
    frequency, rejection = _curve(frequency, rejection)
    if not frequency[0] <= upper <= frequency[-1]:
        raise MeasureError(f"{upper} Hz lies outside the sweep")
    inside = rejection[frequency <= upper]
    return float(min(inside.min(), rejection_at_db(frequency, rejection, upper)))


def rejection_at_db(frequency, rejection, at):
    """Rejection at one frequency, interpolated on a logarithmic axis."""
    frequency, rejection = _curve(frequency, rejection)
    if frequency[0] <= 0:
        raise MeasureError("a logarithmic axis needs positive frequencies")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at} Hz lies outside the sweep")
    return float(np.interp(math.log10(at), np.log10(frequency), rejection))


def settling_time(time, value, start, band, final=None):
    """Time from `start` until `value` stays within `band` of its final value.

    The final value is the last sample unless given. A waveform that never
    leaves the band after `start` settles at once, and gives 0.
    """
    time, value = _curve(time, value)
    if band <= 0:
        raise MeasureError("the band must be positive")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start} lies outside the waveform")
    if final is None:
        final = value[-1]
    after = time >= start
    t, v = time[after], value[after]
    outside = np.abs(v - final) > band
    if outside[-1]:
        raise MeasureError("the waveform ends outside the band: it has not settled")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    # crossing into the band between the last sample outside and the next one
    v0, v1 = v[last] - final, v[last + 1] - final
    edge = band if v0 > 0 else -band
    fraction = (v0 - edge) / (v0 - v1) if v0 != v1 else 1.0
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def tian_loop_gain(driven_voltage, probe_current):
    """Loop gain from Tian's two runs at one break point (x driven, y the loop's input).

    The probe is a series source `Vi x y` and a shunt source `Ii 0 x`. Run 1 has
    Vi at 1 (AC): `driven_voltage` is v(x). Run 2 has Ii at 1 (AC): `probe_current`
    is i(Vi). Negative feedback gives a positive gain.
    """
    vx = np.asarray(driven_voltage, dtype=complex)
    current = np.asarray(probe_current, dtype=complex)
    if vx.shape != current.shape:
        raise MeasureError("the two runs differ in length")
    if np.any(vx == 1) or np.any(current == 0):
        raise MeasureError("the probe saw no loop")
    voltage_gain = -vx / (vx - 1)
    current_gain = (1 - current) / current
    denominator = 2 + voltage_gain + current_gain
    if np.any(denominator == 0):
        raise MeasureError("the two injections cancel")
    return (voltage_gain * current_gain - 1) / denominator


def phase_margin_deg(frequency, loop_gain):
    """Phase margin at the first crossing of |T| = 1, for a loop of gain T."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    _curve(frequency, np.abs(loop_gain))
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        raise MeasureError("the loop gain never falls below 1")
    k = below[0]
    # interpolate the crossing in log |T| against log f
    m0, m1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    fraction = m0 / (m0 - m1)
    phase = np.unwrap(np.angle(loop_gain))
    if abs(phase[0]) > math.pi / 4:
        raise MeasureError("the loop gain is not positive at the lowest frequency: no negative feedback")
    crossing = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return float(180 + math.degrees(crossing))


def unity_frequency(frequency, loop_gain):
    """Frequency where |T| first falls to 1, interpolated on log axes."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(loop_gain, dtype=complex))
    below = np.nonzero(magnitude < 1)[0]
    if not len(below) or below[0] == 0:
        raise MeasureError("no crossing of |T| = 1")
    k = below[0]
    m0, m1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    fraction = m0 / (m0 - m1)
    return float(10 ** (np.log10(frequency[k - 1]) + fraction * np.log10(frequency[k] / frequency[k - 1])))


def falling_crossings(time, value, threshold):
    """Times where `value` falls through `threshold`, a number or a curve of the same length.

    Each crossing is interpolated between the samples on either side.
    """
    time, value = _curve(time, value)
    threshold = np.broadcast_to(np.asarray(threshold, dtype=float), value.shape)
    if not np.all(np.isfinite(threshold)):
        raise MeasureError("nan or inf in the threshold")
    above = value - threshold
    edges = np.nonzero((above[:-1] >= 0) & (above[1:] < 0))[0]
    fraction = above[edges] / (above[edges] - above[edges + 1])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def high_while(flag, threshold, condition):
    """True where `flag` lies above `threshold` at any sample at which `condition` holds."""
    flag = np.asarray(flag, dtype=float)
    threshold = np.broadcast_to(np.asarray(threshold, dtype=float), flag.shape)
    condition = np.asarray(condition, dtype=bool)
    if condition.shape != flag.shape:
        raise MeasureError("flag and condition differ in length")
    return bool(np.any((flag > threshold) & condition))


def rising_crossings(time, value, threshold):
    """Times where `value` rises through `threshold`, interpolated as for falling_crossings."""
    return falling_crossings(time, -np.asarray(value, dtype=float), -np.asarray(threshold, dtype=float))


def temperature_terms(temperature, value, about=27.0):
    """Level, first and second temperature terms of a least-squares parabola about `about`."""
    temperature, value = _curve(temperature, value, least=3)
    if not temperature[0] <= about <= temperature[-1]:
        raise MeasureError(f"{about} C lies outside the sweep")
    second, first, level = np.polyfit(temperature - about, value, 2)
    return float(level), float(first), float(second)


def slew_and_delay(time, value, start, final, low=0.2, high=0.6):
    """Slew rate between two fractions of `final` on the first rise after `start`, and the delay.

    The delay runs from `start` to where the slew line, extended back, meets zero.
    """
    time, value = _curve(time, value)
    if final <= 0:
        raise MeasureError(f"final value {final} is not positive")
    if not 0 < low < high < 1:
        raise MeasureError(f"fractions {low} and {high} must rise within 0 to 1")
    after = time >= start
    if after.sum() < 2:
        raise MeasureError(f"start {start} leaves no waveform")
    edges = []
    for fraction in (low, high):
        rises = rising_crossings(time[after], value[after], fraction * final)
        if not len(rises):
            raise MeasureError(f"the waveform never rises through {fraction:g} of {final:g}")
        edges.append(rises[0])
    if edges[1] <= edges[0]:
        raise MeasureError("the waveform steps over its two fractions at once")
    slope = (high - low) * final / (edges[1] - edges[0])
    return float(slope), float(edges[0] - low * final / slope - start)


def decay_time_constant(time, value, start, high=0.5, low=0.1):
    """Time constant of a fall after `start`, from its first crossings of two fractions of its start value."""
    time, value = _curve(time, value)
    if not 0 < low < high < 1:
        raise MeasureError(f"fractions {low} and {high} must rise within 0 to 1")
    after = time >= start
    if after.sum() < 2:
        raise MeasureError(f"start {start} leaves no waveform")
    t, v = time[after], value[after]
    initial = np.interp(start, time, value)
    if initial <= 0:
        raise MeasureError(f"the waveform starts at {initial} and cannot fall to a fraction of it")
    edges = []
    for fraction in (high, low):
        falls = falling_crossings(t, v, fraction * initial)
        if not len(falls):
            raise MeasureError(f"the waveform never falls through {fraction:g} of {initial:g}")
        edges.append(falls[0])
    return float((edges[1] - edges[0]) / math.log(high / low))


def pair_response(frequency, pairs):
    """Product of (1 + j f/zero) / (1 + j f/pole) over (pole, zero) pairs in hertz."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.ones(frequency.shape, dtype=complex)
    for pole, zero in pairs:
        if not (pole > 0 and zero > 0):
            raise MeasureError(f"pole {pole} and zero {zero} must be positive")
        response *= (1 + 1j * frequency / zero) / (1 + 1j * frequency / pole)
    return response


def fit_pole_zero_pairs(frequency, response, seeds, iterations=300):
    """Real (pole, zero) pairs in hertz whose product fits a complex response.

    Levenberg-Marquardt on the complex logarithm, so magnitude in dB and phase
    weigh alike. Each frequency stays within a decade of two beyond the sweep,
    because a pair whose pole and zero coincide is free to wander. Returns the
    pairs and the worst magnitude error in dB.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise MeasureError(f"frequency and response differ in shape: {frequency.shape} and {response.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasureError("nan or inf in the response")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and rise")
    if np.any(response == 0):
        raise MeasureError("a zero response has no logarithm")
    seeds = np.asarray(seeds, dtype=float)
    if seeds.ndim != 2 or seeds.shape[1] != 2 or not np.all(seeds > 0):
        raise MeasureError("seeds must be positive (pole, zero) pairs")
    if len(frequency) < 2 * seeds.size:
        raise MeasureError(f"{len(frequency)} points are too few for {len(seeds)} pairs")

    lowest, highest = math.log10(frequency[0]) - 2, math.log10(frequency[-1]) + 2
    target = np.log(response)

    def residual(x):
        difference = np.log(pair_response(frequency, 10 ** x.reshape(-1, 2))) - target
        # the phase of a logarithm wraps, so compare it on the principal branch
        phase = np.angle(np.exp(1j * difference.imag))
        return np.concatenate([difference.real, phase])

    x = np.clip(np.log10(seeds.ravel()), lowest, highest)
    r = residual(x)
    damping = 1e-2
    for _ in range(iterations):
        jacobian = np.empty((len(r), len(x)))
        for k in range(len(x)):
            step = np.zeros(len(x))
            step[k] = 1e-6
            jacobian[:, k] = (residual(x + step) - r) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        trial = np.clip(x - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient),
                        lowest, highest)
        r_trial = residual(trial)
        if r_trial @ r_trial < r @ r:
            x, r = trial, r_trial
            damping = max(damping / 3, 1e-9)
        else:
            damping *= 4
            if damping > 1e9:
                break
    if not np.all(np.isfinite(x)):
        raise MeasureError("the fit diverged")
    pairs = [tuple(float(value) for value in pair) for pair in 10 ** x.reshape(-1, 2)]
    error_db = 20 / math.log(10) * np.abs(r[:len(frequency)]).max()
    return pairs, float(error_db)
