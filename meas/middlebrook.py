import numpy as np

from .spicedata import MeasurementError


def return_ratio(v_load, v_drive, i_series):
    """Loop return ratio from a voltage and a current injection at one break.

    Voltage run: a series source from the driven node to the load node,
    v_load - v_drive = v_inj, gives Tv = -v_drive / v_load.
    Current run: 1 A injected into the break node, i_series the current that
    flows through the zero series source into the driving side, gives
    Ti = i_series / (1 - i_series).
    """
    tv = -np.asarray(v_drive) / np.asarray(v_load)
    i_series = np.asarray(i_series)
    ti = i_series / (1 - i_series)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, ratio):
    """Worst phase margin over every unity crossing, and that crossing's frequency."""
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must rise over two points or more")
    if ratio.real[0] <= 0 or abs(ratio[0]) <= 1:
        raise MeasurementError(f"no negative feedback with gain at {frequency[0]:g} Hz (T = {ratio[0]:.3g})")

    magnitude_db = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    crossings = np.nonzero(np.sign(magnitude_db[:-1]) != np.sign(magnitude_db[1:]))[0]
    if crossings.size == 0:
        raise MeasurementError("the loop gain never crosses unity in the swept range")

    worst = None
    for k in crossings:
        log_f = np.log10(frequency[k:k + 2])
        share = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
        f_cross = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
        phase_cross = phase[k] + share * (phase[k + 1] - phase[k])
        margin = 180.0 + phase_cross
        if worst is None or margin < worst[0]:
            worst = (margin, f_cross)
    return worst


def stage_lags(frequency, responses, at):
    """Phase lag of each stage at one frequency, in degrees, from its ideal sign.

    responses maps a stage name to (complex transfer from its input node to its output node,
    True where the stage inverts). The reference is the sign and not the low-frequency phase,
    because below the outer crossover the outer loop still acts on every node of the shunt loop.
    """
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must rise over two points or more")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the sweep")
    lags = {}
    for name, (response, inverting) in responses.items():
        response = np.asarray(response, dtype=complex)
        if response.shape != frequency.shape or np.any(response == 0):
            raise MeasurementError(f"stage {name}: no response over the sweep")
        phase = np.degrees(np.unwrap(np.angle(response)))
        lag = (180.0 if inverting else 0.0) - np.interp(np.log10(at), np.log10(frequency), phase)
        lags[name] = float((lag + 180.0) % 360.0 - 180.0)
    return lags
