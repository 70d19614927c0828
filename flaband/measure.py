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
