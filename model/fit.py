import numpy as np
from scipy.optimize import least_squares

from meas.spicedata import MeasurementError

# worst rms residual a fit may leave
MOS_TOLERANCE = 0.05  # of ln(current)
SINK_TOLERANCE = 0.02  # of the largest current
TRANSCONDUCTOR_TOLERANCE = 0.02  # of the largest current
LADDER_TOLERANCE = 0.02  # of |y|
POLE_TOLERANCE = 0.02  # of |h|
LADDER_DRIFT = 2.0  # decades a ladder value may move from its guess

MOS_KEYS = ("k", "vt", "n", "lam", "alpha", "sigma")
LADDER_KEYS = ("ra", "ca", "rz1", "cc1", "rz2", "cc2")

MOS_LOWER = np.array([-np.inf, -0.5, 1.0, 0.0, 1.0, 0.0])
MOS_UPPER = np.array([np.inf, 1.5, 3.0, 5.0, 2.5, 0.5])

VT_GRID = np.arange(-0.5, 1.5001, 0.05)
N_GRID = np.arange(1.0, 3.0001, 0.25)
ALPHA_GRID = np.array([1.2, 1.6, 2.0])
DIODE_SIGMA = 1e-12


def _convert(values, dtype):
    try:
        arrays = [np.asarray(value, dtype=dtype) for value in values]
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"unreadable input ({error})") from None
    for array in arrays:
        if array.size == 0:
            raise MeasurementError("empty input")
        if not np.all(np.isfinite(array)):
            raise MeasurementError("input holds nan or inf")
    return arrays


def _broadcast(*values):
    arrays = _convert(values, float)
    shapes = {array.shape for array in arrays if array.ndim > 0}
    if len(shapes) > 1:
        raise MeasurementError(f"inputs differ in shape: {sorted(shapes)}")
    return np.broadcast_arrays(*arrays)


def _points(*values):
    arrays = _convert(values, float)
    shapes = {array.shape for array in arrays}
    if len(shapes) > 1:
        raise MeasurementError(f"inputs differ in shape: {sorted(shapes)}")
    return [array.ravel() for array in arrays]


def _spectrum(frequency, values):
    if not np.iscomplexobj(values):
        raise MeasurementError("an AC sweep must be complex")
    (frequency,) = _convert([frequency], float)
    (values,) = _convert([values], complex)
    if frequency.shape != values.shape:
        raise MeasurementError(f"inputs differ in shape: {frequency.shape} and {values.shape}")
    if np.any(frequency <= 0) or np.any(np.diff(frequency.ravel()) <= 0):
        raise MeasurementError("frequency must be positive and rise")
    return frequency.ravel(), values.ravel()


def _number(value, name, positive=False):
    (value,) = _convert([value], float)
    if value.ndim != 0 or (positive and value <= 0):
        raise MeasurementError(f"{name} must be one {'positive ' if positive else ''}number, not {value}")
    return float(value)


def _enough(count, parameters):
    if count < parameters + 2:
        raise MeasurementError(f"{count} points cannot fit {parameters} parameters")


def _solve(residual, start, lower, upper, tolerance, what):
    """Least squares from start, refused unless it converges to an rms residual within tolerance."""
    start = np.clip(start, lower, upper)
    try:
        result = least_squares(residual, start, bounds=(lower, upper),
                               xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=5000)
    except ValueError as error:
        raise MeasurementError(f"{what}: {error}") from None
    if not result.success:
        raise MeasurementError(f"{what} does not converge: {result.message}")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if not rms <= tolerance:
        raise MeasurementError(f"{what} leaves an rms residual of {rms:.3g} (allowed {tolerance:g})")
    return result.x


def softplus(x):
    (x,) = _broadcast(x)
    return np.logaddexp(0.0, x)


def _law(vgs, vds, k, vt, n, lam, alpha, sigma, ut):
    scale = 2 * n * ut
    overdrive = vgs + sigma * vds - vt
    source = np.logaddexp(0.0, overdrive / scale)
    drain = np.logaddexp(0.0, (overdrive - n * vds) / scale)
    return k * (source ** alpha - drain ** alpha) * (1 + lam * vds)


def mos_current(vgs, vds, k, vt, n, lam, alpha, sigma, ut):
    values = _broadcast(vgs, vds, k, vt, n, lam, alpha, sigma, ut)
    if np.any(values[1] < 0):
        raise MeasurementError("vds must not be negative (a pfet takes vsg and vsd)")
    return _law(*values)


def _mos_points(vgs, vds, current, ut, parameters):
    vgs, vds, current = _points(vgs, vds, current)
    ut = _number(ut, "ut", positive=True)
    if np.any(vds < 0):
        raise MeasurementError("vds must not be negative (a pfet takes vsg and vsd)")
    if current.max() <= 0:
        raise MeasurementError("no positive current to fit")
    keep = current > current.max() * 1e-6
    _enough(np.count_nonzero(keep), parameters)
    if np.ptp(vds[keep]) == 0:
        raise MeasurementError("vds must vary, else k and lam only appear as k (1 + lam vds)")
    return vgs[keep], vds[keep], current[keep], ut


def _mos_start(vgs, vds, current, ut, bleed=None):
    """Grid over vt, n and alpha with k (and the bleed) solved linearly on the relative error."""
    vt, n, alpha = (grid.ravel()[:, None] for grid in np.meshgrid(VT_GRID, N_GRID, ALPHA_GRID, indexing="ij"))
    shape = _law(vgs, vds, 1.0, vt, n, 0.0, alpha, 0.0, ut) / current
    extra = np.zeros_like(current) if bleed is None else bleed / current
    saa = np.sum(shape ** 2, axis=1)
    sab = shape @ extra
    sbb = np.sum(extra ** 2)
    sa = np.sum(shape, axis=1)
    sb = np.sum(extra)
    with np.errstate(divide="ignore", invalid="ignore"):
        det = saa * sbb - sab ** 2
        k = (sa * sbb - sb * sab) / det
        ibl = (saa * sb - sab * sa) / det
    lone = ~((k > 0) & (ibl > 0))
    k[lone] = sa[lone] / saa[lone]
    ibl[lone] = 0.0
    model = k[:, None] * shape + ibl[:, None] * extra
    cost = np.mean(np.log(np.maximum(model, 1e-300)) ** 2, axis=1)
    best = int(np.argmin(cost))
    if not np.isfinite(cost[best]):
        raise MeasurementError("no starting point found for the MOS fit")
    return np.array([np.log(k[best]), vt[best, 0], n[best, 0], 0.05, alpha[best, 0], 0.0]), ibl[best]


def _mos_guess(guess):
    missing = set(MOS_KEYS) - set(guess)
    if missing:
        raise MeasurementError(f"guess lacks {sorted(missing)}")
    values = np.array([_convert([guess[key]], float)[0] for key in MOS_KEYS], dtype=float)
    if values[0] <= 0:
        raise MeasurementError("guess k must be positive")
    values[0] = np.log(values[0])
    return values


def _log_residual(model, current):
    return np.log(np.maximum(model, 1e-300)) - np.log(current)


def _mos_result(x):
    return dict(zip(MOS_KEYS, (float(value) for value in (np.exp(x[0]), *x[1:6]))))


def _mos_bounds(vgs, vds):
    """In a diode sweep sigma only scales the gate drive, so it is held at zero there."""
    upper = MOS_UPPER.copy()
    if np.allclose(vgs, vds):
        upper[-1] = DIODE_SIGMA
    return MOS_LOWER, upper


def fit_mos(vgs, vds, current, ut, guess=None):
    """MOS law fitted on ln(current) over the points above a millionth of the largest current."""
    vgs, vds, current, ut = _mos_points(vgs, vds, current, ut, len(MOS_KEYS))
    start = _mos_start(vgs, vds, current, ut)[0] if guess is None else _mos_guess(guess)

    def residual(x):
        return _log_residual(_law(vgs, vds, np.exp(x[0]), *x[1:], ut), current)

    lower, upper = _mos_bounds(vgs, vds)
    return _mos_result(_solve(residual, start, lower, upper, MOS_TOLERANCE, "MOS fit"))


def fit_diode_bleed(vgs, current, ut, knee=0.05):
    """Diode-connected nfet beside a sink of ibl tanh(vgs / knee), fitted on ln(current)."""
    knee = _number(knee, "knee", positive=True)
    vgs, vds, current, ut = _mos_points(vgs, vgs, current, ut, len(MOS_KEYS) + 1)
    bleed = np.tanh(vgs / knee)
    start, ibl = _mos_start(vgs, vds, current, ut, bleed)
    scale = current.max()

    def residual(x):
        return _log_residual(_law(vgs, vds, np.exp(x[0]), *x[1:6], ut) + x[6] * scale * bleed, current)

    lower, upper = _mos_bounds(vgs, vds)
    lower, upper = np.append(lower, 0.0), np.append(upper, np.inf)
    x = _solve(residual, np.append(start, ibl / scale), lower, upper, MOS_TOLERANCE, "diode and bleed fit")
    return {**_mos_result(x), "ibl": float(x[6] * scale)}


def fit_sink(v, current):
    """Current sink isat tanh(v / vk) (1 + lam v), fitted on the error over the largest current."""
    v, current = _points(v, current)
    _enough(v.size, 3)
    if np.any(v < 0):
        raise MeasurementError("v must not be negative")
    scale = np.abs(current).max()
    if scale == 0:
        raise MeasurementError("no current to fit")

    end = current[np.argmax(v)]
    reached = v[(np.abs(current) >= np.tanh(1) * abs(end)) & (v > 0)]
    start = [end / scale, np.log(reached.min() if reached.size else v.max() / 3), 0.0]

    def residual(x):
        return (x[0] * scale * np.tanh(v / np.exp(x[1])) * (1 + x[2] * v) - current) / scale

    # bound the knee to three decades about the sweep and lam as in fit_mos, else a rising current
    # that never saturates runs vk and lam off to infinity instead of failing on its residual
    knee = np.log(v.max()) + np.array([-3, 3]) * np.log(10)
    x = _solve(residual, start, [-np.inf, knee[0], 0.0], [np.inf, knee[1], 2.0], SINK_TOLERANCE, "sink fit")
    return {"isat": float(x[0] * scale), "vk": float(np.exp(x[1])), "lam": float(x[2])}


def fit_transconductor(vd, ve, current, ve0):
    """Output current imax tanh(gm (vd - vos) / imax) - (ve - ve0) / rout over a grid of vd and ve."""
    vd, ve, current = _points(vd, ve, current)
    ve0 = _number(ve0, "ve0")
    _enough(vd.size, 4)
    if np.ptp(vd) == 0 or np.ptp(ve) == 0:
        raise MeasurementError("vd and ve must both vary")
    scale = np.abs(current).max()
    span = np.abs(vd).max()
    if scale == 0:
        raise MeasurementError("no current to fit")

    # straight-line start
    columns = np.column_stack([np.ones_like(vd), vd, ve - ve0])
    offset, slope, conductance = np.linalg.lstsq(columns, current, rcond=None)[0]
    if slope <= 0:
        raise MeasurementError("output current does not rise with vd")
    # an output conductance of the wrong sign starts rout at a gain of 1000
    rout = -1 / conductance if conductance < 0 else 1e3 / slope
    start = [np.log(scale), np.log(slope), -offset / slope / span, np.log(rout)]

    def residual(x):
        imax, gm, vos, rout = np.exp(x[0]), np.exp(x[1]), x[2] * span, np.exp(x[3])
        return (imax * np.tanh(gm * (vd - vos) / imax) - (ve - ve0) / rout - current) / scale

    x = _solve(residual, start, -np.inf, np.inf, TRANSCONDUCTOR_TOLERANCE, "transconductor fit")
    imax, gm, rout = np.exp(x[[0, 1, 3]])
    return {"imax": float(imax), "gm": float(gm), "vos": float(x[2] * span), "rout": float(rout)}


def _ladder(frequency, ra, ca, rz1, cc1, rz2, cc2):
    jw = 2j * np.pi * frequency
    return 1 / ra + jw * ca + 1 / (rz1 + 1 / (jw * cc1 + 1 / (rz2 + 1 / (jw * cc2))))


def fit_ladder(frequency, admittance, guess):
    """Shunt ra and ca with an RC ladder to AC ground, fitted on the complex error over |y|."""
    frequency, admittance = _spectrum(frequency, admittance)
    _enough(frequency.size, len(LADDER_KEYS))
    try:
        start = _convert([[guess[key] for key in LADDER_KEYS]], float)[0]
    except (KeyError, TypeError) as error:
        raise MeasurementError(f"guess needs the keys {LADDER_KEYS} ({error!r})") from None
    if np.any(start <= 0):
        raise MeasurementError("guess values must be positive")
    magnitude = np.abs(admittance)
    if np.any(magnitude == 0):
        raise MeasurementError("admittance is zero at some frequency")

    def residual(x):
        error = (_ladder(frequency, *np.exp(x)) - admittance) / magnitude
        return np.concatenate([error.real, error.imag])

    x = _solve(residual, np.log(start), -np.inf, np.inf, LADDER_TOLERANCE, "ladder fit")
    # a value that runs far from its guess means a section went unused, as when two time constants merge
    drift = np.abs(x - np.log(start)) / np.log(10)
    if drift.max() > LADDER_DRIFT:
        worst = int(np.argmax(drift))
        moved = f"{LADDER_KEYS[worst]} from {start[worst]:g} to {np.exp(x[worst]):g}"
        raise MeasurementError(f"ladder fit moves {moved}, a section is not resolved")
    return dict(zip(LADDER_KEYS, (float(value) for value in np.exp(x))))


def fit_pole(frequency, response):
    """One pole with a right-half-plane zero, h0 (1 - j f / fz) / (1 + j f / fp) with h0 real,
    fitted on the complex error over |h|; a lone pole leaves fz far above the sweep."""
    frequency, response = _spectrum(frequency, response)
    _enough(frequency.size, 3)
    magnitude = np.abs(response)
    low = magnitude[0]
    if low == 0 or np.any(magnitude == 0):
        raise MeasurementError("response is zero at some frequency")
    below = np.nonzero(magnitude < 0.7 * low)[0]
    if below.size == 0:
        raise MeasurementError(f"response never falls below 0.7 of its value at {frequency[0]:g} Hz")

    pair = [below[0], below[0] - 1]
    fp = np.exp(np.interp(np.log(low / np.sqrt(2)), np.log(magnitude[pair]), np.log(frequency[pair])))
    top = np.log(frequency[-1] * 1e6)
    start = [np.sign(response[0].real) or 1.0, np.log(fp), top - np.log(10)]

    def residual(x):
        model = x[0] * low * (1 - 1j * frequency / np.exp(x[2])) / (1 + 1j * frequency / np.exp(x[1]))
        error = (model - response) / magnitude
        return np.concatenate([error.real, error.imag])

    x = _solve(residual, start, [-np.inf, -np.inf, np.log(frequency[0])], [np.inf, np.inf, top],
               POLE_TOLERANCE, "pole fit")
    return {"h0": float(x[0] * low), "fp": float(np.exp(x[1])), "fz": float(np.exp(x[2]))}


def capacitance(frequency, admittance, band=None):
    """Median of imag(y) / (2 pi f) over the band (low, high), or over the whole sweep."""
    frequency, admittance = _spectrum(frequency, admittance)
    keep = np.ones(frequency.size, dtype=bool)
    if band is not None:
        try:
            low, high = band
        except (TypeError, ValueError):
            raise MeasurementError(f"band must be a pair (low, high), not {band!r}") from None
        low, high = (float(value[0]) for value in _points(low, high))
        if not low < high:
            raise MeasurementError(f"band {low:g} Hz to {high:g} Hz is empty")
        keep = (frequency >= low) & (frequency <= high)
    _enough(np.count_nonzero(keep), 1)
    return float(np.median(admittance[keep].imag / (2 * np.pi * frequency[keep])))
