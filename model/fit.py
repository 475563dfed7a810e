"""Receiver figures from block runs: envelope law, time constants, noise moments, packet drift."""

import numpy as np
from scipy.optimize import curve_fit

from model.receiver import ModelError, available_nw


def _checked(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError(f"{name} is empty or not finite")
    return values


def fit_envelope(pin_dbm, envelope_mv):
    """Square-law sensitivity and compression power of V = S P / sqrt(1 + P / Pc)."""
    power = available_nw(_checked("pin_dbm", pin_dbm))
    envelope = _checked("envelope_mv", envelope_mv)
    if power.size != envelope.size or power.size < 2:
        raise ModelError("the envelope fit needs at least two powers, one envelope each")
    if np.any(envelope <= 0):
        raise ModelError(f"a settled envelope is not positive: {envelope}")
    if np.unique(power).size != power.size:
        raise ModelError("the envelope fit needs distinct powers")

    def law(log_power, log_sensitivity, log_compression):
        p = np.exp(log_power)
        return log_sensitivity + log_power - 0.5 * np.log1p(p / np.exp(log_compression))

    weakest = np.argmin(power)
    start = (np.log(envelope[weakest] / power[weakest]), np.log(power.max()))
    (log_sensitivity, log_compression), _ = curve_fit(
        law, np.log(power), np.log(envelope), p0=start,
        bounds=([-30, np.log(power.min()) - 10], [30, np.log(power.max()) + 10]))
    return float(np.exp(log_sensitivity)), float(np.exp(log_compression))


def time_constant_us(time_us, value, start_us, end_us):
    """Time for a first-order step from start_us to cover 1 - 1/e of its change by end_us."""
    time_us = _checked("time_us", time_us)
    value = _checked("value", value)
    window = (time_us >= start_us) & (time_us <= end_us)
    if np.count_nonzero(window) < 10:
        raise ModelError(f"too few points between {start_us} and {end_us} us")
    t, v = time_us[window], value[window]
    initial, final = v[0], v[-5:].mean()
    change = final - initial
    if abs(change) < 1e-9 or not np.isfinite(change):
        raise ModelError("the step has no change to time")
    progress = (v - initial) / change
    reached = np.flatnonzero(progress >= 1 - np.exp(-1))
    if reached.size == 0:
        raise ModelError("the step never reaches 1 - 1/e of its change")
    n = reached[0]
    if n == 0:
        return 0.0
    fraction = (1 - np.exp(-1) - progress[n - 1]) / (progress[n] - progress[n - 1])
    return float(t[n - 1] + fraction * (t[n] - t[n - 1]) - t[0])


def noise_moments(frequency_hz, density_v2_per_hz, response):
    """rms noise in uV and Rice's zero-crossing rate sqrt(m2 / m0) in Hz, shaped by the response over its peak."""
    f = _checked("frequency_hz", frequency_hz)
    density = _checked("density_v2_per_hz", density_v2_per_hz)
    h = np.abs(_checked("response", response))
    if not (f.size == density.size == h.size) or f.size < 3:
        raise ModelError("frequency, density and response need the same length, three or more")
    if np.any(np.diff(f) <= 0) or np.any(density < 0) or h.max() <= 0:
        raise ModelError("frequencies must rise, and density and response must not be negative")
    shaped = density * (h / h.max()) ** 2
    m0 = np.trapezoid(shaped, f)
    m2 = np.trapezoid(f**2 * shaped, f)
    if m0 <= 0:
        raise ModelError("the noise has no power")
    return float(1e6 * np.sqrt(m0)), float(np.sqrt(m2 / m0))


def band_rms_uv(frequency_hz, density_v2_per_hz, low_hz=100.0, high_hz=200e3):
    f = _checked("frequency_hz", frequency_hz)
    density = _checked("density_v2_per_hz", density_v2_per_hz)
    if f[0] > low_hz or f[-1] < high_hz:
        raise ModelError(f"the density covers {f[0]:g} to {f[-1]:g} Hz, not {low_hz:g} to {high_hz:g}")
    grid = np.geomspace(low_hz, high_hz, 400)
    return float(1e6 * np.sqrt(np.trapezoid(np.interp(grid, f, density), grid)))


def drift_mv_per_ms(weak_slew_mv_per_ms, threshold_per_trim):
    """Threshold drift at the input per ms of carrier: the weak side's slew on C_B times the
    threshold's shift per mV on C_B."""
    return float(weak_slew_mv_per_ms * threshold_per_trim)


def peak_error_pct(model_mv, transistor_mv):
    if not (np.isfinite(model_mv) and np.isfinite(transistor_mv)) or transistor_mv <= 0:
        raise ModelError(f"peak error needs a positive transistor peak, not {transistor_mv}")
    return float(100 * abs(model_mv - transistor_mv) / transistor_mv)
