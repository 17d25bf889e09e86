import numpy as np
import pytest

from meas.middlebrook import phase_margin, return_ratio, stage_lags
from meas.spicedata import MeasurementError

FREQUENCY = np.logspace(0, 9, 901)


def injections(gain, z_out, z_in):
    """Node and branch values of a loop with forward gain, driver impedance and load impedance."""
    v_load = 1 / (1 + gain + z_out / z_in)
    v_drive = v_load - 1
    i_series = (1 + gain) * z_in / ((1 + gain) * z_in + z_out)
    return v_load, v_drive, i_series


def two_pole(t0, p1, p2):
    s = 2j * np.pi * FREQUENCY
    return t0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def test_double_injection_recovers_the_loop_with_comparable_impedances():
    s = 2j * np.pi * FREQUENCY
    gain = two_pole(1000, 1e3, 1e7)
    z_out = 500 / (1 + s * 1e-9)
    z_in = 800 / (1 + s * 2e-10)
    expected = gain * z_in / (z_in + z_out)
    measured = return_ratio(*injections(gain, z_out, z_in))
    assert np.allclose(measured, expected, rtol=1e-9)


def test_voltage_injection_alone_would_misread():
    gain = two_pole(100, 1e3, 1e6)
    v_load, v_drive, _ = injections(gain, 1000.0, 1000.0)
    assert abs(-v_drive[0] / v_load[0]) == pytest.approx(101.0)
    assert abs(return_ratio(*injections(gain, 1000.0, 1000.0))[0]) == pytest.approx(50.0)


def test_phase_margin_of_a_two_pole_loop():
    ratio = two_pole(1000, 1e3, 1e6)
    margin, crossover = phase_margin(FREQUENCY, ratio)
    # |T| = 1 where f^2 (1 + f^2/p2^2) = (1000 p1)^2 approximately, solved exactly here
    f = np.logspace(5, 7, 200001)
    exact_f = f[np.argmin(np.abs(np.abs(1000 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e6))) - 1))]
    exact_margin = 180 - np.degrees(np.arctan(exact_f / 1e3) + np.arctan(exact_f / 1e6))
    assert crossover == pytest.approx(exact_f, rel=2e-3)
    assert margin == pytest.approx(exact_margin, abs=0.2)
    assert 50 < margin < 53


def test_worst_crossing_is_taken_in_either_order():
    s = 2j * np.pi * FREQUENCY
    base = two_pole(1e4, 10, 1e8)
    notch = (1 + s / (2 * np.pi * 1e4)) ** 2 / (1 + s / (2 * np.pi * 3e3)) ** 2
    early_dip = base * notch
    late_dip = base / (1 + s / (2 * np.pi * 3e6))
    for ratio in (early_dip, late_dip):
        margins = []
        magnitude = np.abs(ratio)
        assert np.count_nonzero(np.diff(np.sign(magnitude - 1))) >= 1
        margin, _ = phase_margin(FREQUENCY, ratio)
        phase = np.degrees(np.unwrap(np.angle(ratio)))
        for k in np.nonzero(np.diff(np.sign(magnitude - 1)))[0]:
            margins.append(180 + phase[k])
        assert margin == pytest.approx(min(margins), abs=1.0)


def test_two_crossings_pick_the_smaller_margin_both_ways():
    frequency = np.logspace(0, 6, 6001)
    log_f = np.log10(frequency)
    # unity at 100 Hz (falling), 1 kHz (rising) and 10 kHz (falling)
    magnitude_db = np.interp(log_f, [0, 2, 2.5, 3, 3.5, 4, 6], [40, 0, -10, 0, 10, 0, -40])

    def loop(bump_at):
        phase = -100 * np.clip(log_f, 0, 1) - 50 * np.exp(-((log_f - bump_at) / 0.1) ** 2)
        return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))

    first, first_f = phase_margin(frequency, loop(2))
    last, last_f = phase_margin(frequency, loop(4))
    assert first == pytest.approx(30, abs=0.5) and first_f == pytest.approx(100, rel=1e-2)
    assert last == pytest.approx(30, abs=0.5) and last_f == pytest.approx(1e4, rel=1e-2)


def test_positive_feedback_and_missing_crossing_fail():
    with pytest.raises(MeasurementError, match="negative feedback"):
        phase_margin(FREQUENCY, -two_pole(100, 1e3, 1e6))
    with pytest.raises(MeasurementError, match="never crosses"):
        phase_margin(FREQUENCY[:300], two_pole(1e6, 1e6, 1e9)[:300])


def test_stage_lags_read_each_pole_against_its_sign():
    frequency = np.logspace(0, 9, 181)
    pole = 1 / (1 + 1j * frequency / 1e6)
    responses = {"inverting": (-pole, True), "plain": (pole * pole, False), "flat": (np.full(181, 3 + 0j), False)}
    lags = stage_lags(frequency, responses, 1e6)
    assert lags["inverting"] == pytest.approx(45, abs=0.2)
    assert lags["plain"] == pytest.approx(90, abs=0.4)
    assert lags["flat"] == pytest.approx(0, abs=1e-9)


def test_stage_lags_with_the_wrong_sign_read_far_off():
    frequency = np.logspace(0, 9, 181)
    pole = 1 / (1 + 1j * frequency / 1e6)
    lag = stage_lags(frequency, {"swapped": (pole, True)}, 1e6)["swapped"]
    assert abs(lag) > 130


@pytest.mark.parametrize("response, at", [(np.zeros(181, complex), 1e6), (np.ones(90, complex), 1e6),
                                          (np.ones(181, complex), 1e10)])
def test_stage_lags_refuse_a_missing_response_or_frequency(response, at):
    with pytest.raises(MeasurementError):
        stage_lags(np.logspace(0, 9, 181), {"stage": (response, False)}, at)
