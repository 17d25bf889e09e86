import numpy as np
import pytest

from meas import signals
from meas.spicedata import MeasurementError


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 1e-3, 100001)
    tau = 50e-6
    value = 1.2 * (1 - np.exp(-np.clip(time - 10e-6, 0, None) / tau))
    # within 1 % once exp(-t/tau) < 0.01
    assert signals.settle_time(time, value, 10e-6, 1.2, 0.01) == pytest.approx(tau * np.log(100), rel=1e-3)
    assert signals.settle_time(time, value, 10e-6, 1.2, 0.02) == pytest.approx(tau * np.log(50), rel=1e-3)


def test_settle_time_counts_a_late_excursion():
    time = np.linspace(0, 1e-3, 10001)
    value = np.full_like(time, 1.2)
    value[(time > 400e-6) & (time < 410e-6)] = 1.0
    assert signals.settle_time(time, value, 0.0, 1.2, 0.01) == pytest.approx(410e-6, abs=2e-7)


def test_settle_time_refuses_an_output_that_never_arrives():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasurementError, match="never settles"):
        signals.settle_time(time, np.full_like(time, 0.3), 0.0, 1.2, 0.01)


def test_undershoot_of_a_known_dip():
    time = np.linspace(0, 100e-6, 10001)
    value = 1.2 - 0.035 * np.exp(-((time - 60e-6) / 2e-6) ** 2)
    assert signals.undershoot(time, value, 50e-6, 20e-6) == pytest.approx(0.035, rel=1e-3)
    assert signals.undershoot(time, 2.4 - value, 50e-6, 20e-6) == pytest.approx(0.0, abs=1e-9)


def test_steady_value_refuses_a_moving_trace():
    time = np.linspace(0, 1e-3, 1001)
    assert signals.steady_value(time, 1.2 + 0 * time, 0.5e-3, 1e-3, 1e-3) == pytest.approx(1.2)
    with pytest.raises(MeasurementError, match="not settled"):
        signals.steady_value(time, time * 100, 0.5e-3, 1e-3, 1e-3)


def test_integrated_rms_of_white_noise():
    frequency = np.logspace(1, 5, 401)
    density = np.full_like(frequency, 100e-9)
    expected = 100e-9 * np.sqrt(100e3 - 10)
    assert signals.integrated_rms(frequency, density, 10, 100e3) == pytest.approx(expected, rel=1e-3)
    assert signals.integrated_rms(frequency, 2 * density, 10, 100e3) == pytest.approx(2 * expected, rel=1e-3)
    with pytest.raises(MeasurementError, match="outside"):
        signals.integrated_rms(frequency, density, 1, 100e3)


def test_magnitude_at_interpolates_on_log_axes():
    frequency = np.logspace(2, 6, 5)
    response = 1 / frequency
    assert signals.magnitude_at(frequency, response, 3e3) == pytest.approx(1 / 3e3, rel=1e-9)
