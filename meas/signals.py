import numpy as np

from .spicedata import MeasurementError


def _check_trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 3 or time.size != value.size:
        raise MeasurementError("a trace needs three samples or more, time and value alike")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise")
    return time, value


def window(time, value, start, stop):
    time, value = _check_trace(time, value)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"window {start:g} s to {stop:g} s lies outside the trace")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasurementError(f"fewer than two samples from {start:g} s to {stop:g} s")
    return time[keep], value[keep]


def steady_value(time, value, start, stop, flat):
    """Mean over a window, refused unless the trace moves less than flat inside it."""
    _, part = window(time, value, start, stop)
    spread = part.max() - part.min()
    if spread > flat:
        raise MeasurementError(f"not settled: moves {spread:.3g} from {start:g} s to {stop:g} s (allowed {flat:.3g})")
    return float(part.mean())


def undershoot(time, value, step_start, step_window, before=20e-6):
    """Drop below the value held before a load step, over the window that follows it."""
    time, value = _check_trace(time, value)
    level = steady_value(time, value, step_start - before, step_start, flat=float("inf"))
    _, after = window(time, value, step_start, step_start + step_window)
    return level - float(after.min())


def settle_time(time, value, start, target, tolerance):
    """Time from start until value stays within tolerance (a fraction) of target."""
    time, value = _check_trace(time, value)
    if start < time[0] or start >= time[-1]:
        raise MeasurementError(f"start {start:g} s lies outside the trace")
    outside = np.abs(value - target) > tolerance * abs(target)
    after = time >= start
    if outside[-1]:
        raise MeasurementError(f"never settles within {tolerance:.1%} of {target:g}")
    late = np.nonzero(outside & after)[0]
    if late.size == 0:
        return 0.0
    last = late[-1]
    # interpolate the crossing back into the band
    edge = target + np.sign(value[last] - target) * tolerance * abs(target)
    span = value[last + 1] - value[last]
    share = (edge - value[last]) / span if span != 0 else 0.0
    crossing = time[last] + share * (time[last + 1] - time[last])
    return float(crossing - start)


def integrated_rms(frequency, density, low, high):
    """RMS of a one-sided spectral density (per root hertz) from low to high."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must rise over two points or more")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise MeasurementError(f"band {low:g} Hz to {high:g} Hz lies outside the sweep")
    if np.any(density < 0):
        raise MeasurementError("negative noise density")
    keep = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    power = density[keep] ** 2
    return float(np.sqrt(np.trapezoid(power, frequency[keep])))


def magnitude_at(frequency, response, at):
    """|response| at one frequency, interpolated on log axes."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if at < frequency[0] or at > frequency[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the sweep")
    return float(10 ** np.interp(np.log10(at), np.log10(frequency), np.log10(magnitude)))
