import warnings

import numpy as np
import pytest

from meas.spicedata import MeasurementError
from model import fit

UT = 0.0259
PFET = {"k": 2e-6, "vt": 0.45, "n": 1.3, "lam": 0.1, "alpha": 1.6, "sigma": 0.05}
DIODE = {"k": 24e-6, "vt": 0.5, "n": 1.4, "lam": 0.15, "alpha": 1.8, "sigma": 0.0}
LADDER = {"ra": 71e3, "ca": 2e-12, "rz1": 1.9e3, "cc1": 60e-12, "rz2": 7.5e3, "cc2": 80e-12}
LADDER_GUESS = {"ra": 100e3, "ca": 1.2e-12, "rz1": 3.8e3, "cc1": 30e-12, "rz2": 4.5e3, "cc2": 150e-12}
AC_FREQUENCY = np.logspace(0, 9, 181)
POLE_FREQUENCY = np.logspace(3, 9, 121)


def pfet_grid():
    vsg, vsd = np.meshgrid(np.linspace(0.2, 1.2, 51), np.linspace(0.05, 1.0, 20))
    return vsg, vsd, fit.mos_current(vsg, vsd, **PFET, ut=UT)


def diode_sweep():
    vgs = np.linspace(0.0, 1.2, 121)
    return vgs, fit.mos_current(vgs, vgs, **DIODE, ut=UT)


def ladder(frequency, ra, ca, rz1, cc1, rz2, cc2):
    jw = 2j * np.pi * frequency
    return 1 / ra + jw * ca + 1 / (rz1 + 1 / (jw * cc1 + 1 / (rz2 + 1 / (jw * cc2))))


def transconductor_grid(vos):
    vd, ve = np.meshgrid(np.linspace(-0.05, 0.05, 41), np.linspace(0.6, 1.4, 9))
    current = 5e-6 * np.tanh(100e-6 * (vd - vos) / 5e-6) - (ve - 1.0) / 50e6
    return vd, ve, current


def assert_mos(found, expected):
    assert found["k"] == pytest.approx(expected["k"], rel=0.01)
    assert found["vt"] == pytest.approx(expected["vt"], abs=2e-3)
    assert found["n"] == pytest.approx(expected["n"], rel=0.01)
    assert found["lam"] == pytest.approx(expected["lam"], rel=0.1)
    assert found["alpha"] == pytest.approx(expected["alpha"], rel=0.02)
    assert found["sigma"] == pytest.approx(expected["sigma"], abs=5e-3)


def test_softplus_known_values_without_overflow():
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        values = fit.softplus(np.array([-1e3, -30.0, 0.0, 30.0, 1e3]))
    assert values[0] == pytest.approx(0.0, abs=1e-300)
    assert values[1] == pytest.approx(np.exp(-30.0), rel=1e-9)
    assert values[2] == pytest.approx(np.log(2), rel=1e-12)
    assert values[3] == pytest.approx(30.0 + np.exp(-30.0), rel=1e-12)
    assert values[4] == pytest.approx(1e3, rel=1e-12)


def test_softplus_refuses_bad_input():
    for bad in ([], [0.0, np.nan], [np.inf], "abc", None):
        with pytest.raises(MeasurementError):
            fit.softplus(bad)


def test_mos_current_follows_the_weak_inversion_slope():
    # one decade of current per 2 n ut ln(10) / alpha of gate drive, deep below threshold and in saturation
    step = 2 * PFET["n"] * UT * np.log(10) / PFET["alpha"]
    low, high = fit.mos_current(np.array([-0.15, -0.15 + step]), 1.0, **PFET, ut=UT)
    assert high / low == pytest.approx(10, rel=0.01)
    exponent = PFET["alpha"] * (-0.15 + PFET["sigma"] - PFET["vt"]) / (2 * PFET["n"] * UT)
    assert low == pytest.approx(PFET["k"] * (1 + PFET["lam"]) * np.exp(exponent), rel=0.01)


def test_mos_current_follows_the_square_law_with_its_corrections():
    drive = 0.6
    square = PFET["k"] * (drive / (2 * PFET["n"] * UT)) ** 2
    plain = fit.mos_current(PFET["vt"] + drive, 1.2, PFET["k"], PFET["vt"], PFET["n"], 0.0, 2.0, 0.0, UT)
    assert plain == pytest.approx(square, rel=1e-3)
    flatter = fit.mos_current(PFET["vt"] + drive, 1.2, PFET["k"], PFET["vt"], PFET["n"], 0.0, 1.6, 0.0, UT)
    assert flatter == pytest.approx(PFET["k"] * (drive / (2 * PFET["n"] * UT)) ** 1.6, rel=1e-3)
    lowered = fit.mos_current(PFET["vt"] + drive, 1.2, PFET["k"], PFET["vt"] + 0.1 * 1.2, PFET["n"], 0.0, 2.0, 0.1, UT)
    assert lowered == pytest.approx(plain, rel=1e-9)
    saturated = fit.mos_current(PFET["vt"] + drive, np.array([0.8, 1.2]), PFET["k"], PFET["vt"], PFET["n"],
                                PFET["lam"], 2.0, 0.0, UT)
    assert saturated[1] / saturated[0] == pytest.approx((1 + 0.12) / (1 + 0.08), rel=1e-6)


def test_mos_current_in_triode_and_at_zero_vds():
    drive, vds = 0.6, 0.05
    xs = drive / (2 * PFET["n"] * UT)
    xd = (drive - PFET["n"] * vds) / (2 * PFET["n"] * UT)
    triode = fit.mos_current(PFET["vt"] + drive, vds, PFET["k"], PFET["vt"], PFET["n"], 0.0, 2.0, 0.0, UT)
    assert triode == pytest.approx(PFET["k"] * (xs ** 2 - xd ** 2), rel=1e-3)
    assert fit.mos_current(1.0, 0.0, **PFET, ut=UT) == 0.0


def test_mos_current_refuses_bad_input():
    with pytest.raises(MeasurementError, match="negative"):
        fit.mos_current(1.0, -0.1, **PFET, ut=UT)
    with pytest.raises(MeasurementError, match="shape"):
        fit.mos_current(np.zeros(3), np.zeros(4), **PFET, ut=UT)
    with pytest.raises(MeasurementError, match="nan"):
        fit.mos_current(np.nan, 1.0, **PFET, ut=UT)
    with pytest.raises(MeasurementError, match="unreadable"):
        fit.mos_current("one", 1.0, **PFET, ut=UT)
    with pytest.raises(MeasurementError, match="empty"):
        fit.mos_current([], 1.0, **PFET, ut=UT)


def test_fit_mos_recovers_a_pfet_grid():
    assert_mos(fit.fit_mos(*pfet_grid(), ut=UT), PFET)


def test_fit_mos_recovers_a_pfet_grid_under_noise():
    vsg, vsd, current = pfet_grid()
    noisy = current * (1 + 1e-3 * np.random.default_rng(7).standard_normal(current.shape))
    assert_mos(fit.fit_mos(vsg, vsd, noisy, ut=UT), PFET)


def test_fit_mos_recovers_a_diode_sweep():
    vgs, current = diode_sweep()
    assert_mos(fit.fit_mos(vgs, vgs, current, ut=UT), DIODE)


def test_fit_mos_starts_from_a_given_guess():
    guess = {"k": 5e-6, "vt": 0.3, "n": 1.8, "lam": 0.3, "alpha": 2.0, "sigma": 0.0}
    assert_mos(fit.fit_mos(*pfet_grid(), ut=UT, guess=guess), PFET)
    with pytest.raises(MeasurementError, match="lacks"):
        fit.fit_mos(*pfet_grid(), ut=UT, guess={"k": 5e-6, "vt": 0.3})


def test_fit_mos_refuses_a_linear_current():
    vsg, vsd, _ = pfet_grid()
    with pytest.raises(MeasurementError, match="rms residual"):
        fit.fit_mos(vsg, vsd, 10e-6 * vsg, ut=UT)


def test_fit_mos_refuses_bad_input():
    vsg, vsd, current = pfet_grid()
    with pytest.raises(MeasurementError, match="vary"):
        fit.fit_mos(vsg[0], vsd[0], current[0], ut=UT)
    with pytest.raises(MeasurementError, match="negative"):
        fit.fit_mos(vsg, -vsd, current, ut=UT)
    with pytest.raises(MeasurementError, match="shape"):
        fit.fit_mos(vsg, vsd[:-1], current, ut=UT)
    with pytest.raises(MeasurementError, match="points"):
        fit.fit_mos(vsg.ravel()[:6], vsd.ravel()[:6], current.ravel()[:6], ut=UT)
    with pytest.raises(MeasurementError, match="positive current"):
        fit.fit_mos(vsg, vsd, -current, ut=UT)
    with pytest.raises(MeasurementError, match="ut"):
        fit.fit_mos(vsg, vsd, current, ut=-UT)
    broken = current.copy()
    broken[3, 4] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        fit.fit_mos(vsg, vsd, broken, ut=UT)
    with pytest.raises(MeasurementError, match="unreadable"):
        fit.fit_mos(vsg, vsd, [["garbled"] * 51] * 20, ut=UT)
    with pytest.raises(MeasurementError, match="empty"):
        fit.fit_mos([], [], [], ut=UT)


def test_fit_diode_bleed_recovers_the_diode_and_the_bleed():
    vgs, current = diode_sweep()
    found = fit.fit_diode_bleed(vgs, current + 1e-6 * np.tanh(vgs / 0.05), ut=UT)
    assert_mos(found, DIODE)
    assert found["ibl"] == pytest.approx(1e-6, rel=0.01)


def test_fit_diode_bleed_refuses_a_falling_current():
    vgs = np.linspace(0.0, 1.2, 121)
    with pytest.raises(MeasurementError, match="rms residual"):
        fit.fit_diode_bleed(vgs, 5e-6 * np.exp(-vgs / 0.3), ut=UT)


def test_fit_diode_bleed_refuses_bad_input():
    vgs, current = diode_sweep()
    with pytest.raises(MeasurementError, match="shape"):
        fit.fit_diode_bleed(vgs, current[:-1], ut=UT)
    with pytest.raises(MeasurementError, match="inf"):
        fit.fit_diode_bleed(vgs, np.where(vgs > 1, np.inf, current), ut=UT)
    with pytest.raises(MeasurementError, match="knee"):
        fit.fit_diode_bleed(vgs, current, ut=UT, knee=0.0)
    with pytest.raises(MeasurementError, match="points"):
        fit.fit_diode_bleed(vgs[-7:], current[-7:], ut=UT)
    with pytest.raises(MeasurementError, match="unreadable"):
        fit.fit_diode_bleed(vgs, "1 2 3", ut=UT)


def test_fit_sink_recovers_either_sign():
    v = np.linspace(0.0, 1.2, 61)
    current = 30e-6 * np.tanh(v / 0.1) * (1 + 0.05 * v)
    for sign in (1, -1):
        found = fit.fit_sink(v, sign * current)
        assert found["isat"] == pytest.approx(sign * 30e-6, rel=0.01)
        assert found["vk"] == pytest.approx(0.1, rel=0.01)
        assert found["lam"] == pytest.approx(0.05, rel=0.1)


def test_fit_sink_refuses_a_late_turn_on():
    v = np.linspace(0.0, 1.2, 61)
    with pytest.raises(MeasurementError, match="rms residual"):
        fit.fit_sink(v, 30e-6 / (1 + np.exp(-(v - 0.5) / 0.05)))


def test_fit_sink_refuses_bad_input():
    v = np.linspace(0.0, 1.2, 61)
    current = 30e-6 * np.tanh(v / 0.1)
    with pytest.raises(MeasurementError, match="negative"):
        fit.fit_sink(v - 0.6, current)
    with pytest.raises(MeasurementError, match="shape"):
        fit.fit_sink(v, current[1:])
    with pytest.raises(MeasurementError, match="points"):
        fit.fit_sink(v[:4], current[:4])
    with pytest.raises(MeasurementError, match="no current"):
        fit.fit_sink(v, 0 * current)
    with pytest.raises(MeasurementError, match="nan"):
        fit.fit_sink(v, np.where(v > 1, np.nan, current))
    with pytest.raises(MeasurementError, match="unreadable"):
        fit.fit_sink(v, ["x"] * v.size)


def test_fit_transconductor_recovers_either_offset():
    for vos in (0.3e-3, -0.3e-3):
        found = fit.fit_transconductor(*transconductor_grid(vos), ve0=1.0)
        assert found["imax"] == pytest.approx(5e-6, rel=0.01)
        assert found["gm"] == pytest.approx(100e-6, rel=0.01)
        assert found["vos"] == pytest.approx(vos, abs=0.01e-3)
        assert found["rout"] == pytest.approx(50e6, rel=0.1)


def test_fit_transconductor_refuses_another_law():
    vd, ve, _ = transconductor_grid(0.0)
    collapsing = 5e-6 * np.tanh(100e-6 * vd / 5e-6) * (ve - 0.5) / 0.5
    with pytest.raises(MeasurementError, match="rms residual"):
        fit.fit_transconductor(vd, ve, collapsing, ve0=1.0)
    with pytest.raises(MeasurementError, match="does not rise"):
        fit.fit_transconductor(vd, ve, -transconductor_grid(0.0)[2], ve0=1.0)


def test_fit_transconductor_refuses_bad_input():
    vd, ve, current = transconductor_grid(0.0)
    with pytest.raises(MeasurementError, match="vary"):
        fit.fit_transconductor(vd[0], ve[0], current[0], ve0=1.0)
    with pytest.raises(MeasurementError, match="shape"):
        fit.fit_transconductor(vd, ve[:-1], current, ve0=1.0)
    with pytest.raises(MeasurementError, match="ve0"):
        fit.fit_transconductor(vd, ve, current, ve0=[1.0, 1.1])
    with pytest.raises(MeasurementError, match="nan"):
        fit.fit_transconductor(vd, ve, current, ve0=np.nan)
    with pytest.raises(MeasurementError, match="points"):
        fit.fit_transconductor(vd[:2, :2], ve[:2, :2], current[:2, :2], ve0=1.0)
    with pytest.raises(MeasurementError, match="empty"):
        fit.fit_transconductor([], [], [], ve0=1.0)


def test_fit_ladder_recovers_the_six_values():
    found = fit.fit_ladder(AC_FREQUENCY, ladder(AC_FREQUENCY, **LADDER), LADDER_GUESS)
    for key, value in LADDER.items():
        assert found[key] == pytest.approx(value, rel=0.01), key


def test_fit_ladder_refuses_an_inductive_branch():
    jw = 2j * np.pi * AC_FREQUENCY
    admittance = 1 / 71e3 + jw * 2e-12 + 1 / (1.9e3 + jw * 1e-3)
    with pytest.raises(MeasurementError, match="rms residual"):
        fit.fit_ladder(AC_FREQUENCY, admittance, LADDER_GUESS)


def test_fit_ladder_refuses_a_missing_section():
    jw = 2j * np.pi * AC_FREQUENCY
    admittance = 1 / 71e3 + jw * 2e-12 + 1 / (1.9e3 + 1 / (jw * 60e-12))
    with pytest.raises(MeasurementError, match="not resolved"):
        fit.fit_ladder(AC_FREQUENCY, admittance, LADDER_GUESS)


def test_fit_ladder_refuses_bad_input():
    admittance = ladder(AC_FREQUENCY, **LADDER)
    with pytest.raises(MeasurementError, match="complex"):
        fit.fit_ladder(AC_FREQUENCY, np.abs(admittance), LADDER_GUESS)
    with pytest.raises(MeasurementError, match="shape"):
        fit.fit_ladder(AC_FREQUENCY[1:], admittance, LADDER_GUESS)
    with pytest.raises(MeasurementError, match="keys"):
        fit.fit_ladder(AC_FREQUENCY, admittance, {"ra": 71e3})
    with pytest.raises(MeasurementError, match="positive"):
        fit.fit_ladder(AC_FREQUENCY, admittance, {**LADDER_GUESS, "cc2": -80e-12})
    with pytest.raises(MeasurementError, match="rise"):
        fit.fit_ladder(AC_FREQUENCY[::-1], admittance, LADDER_GUESS)
    with pytest.raises(MeasurementError, match="points"):
        fit.fit_ladder(AC_FREQUENCY[:7], admittance[:7], LADDER_GUESS)
    broken = admittance.copy()
    broken[50] = complex(np.nan, 0)
    with pytest.raises(MeasurementError, match="nan"):
        fit.fit_ladder(AC_FREQUENCY, broken, LADDER_GUESS)


def test_fit_pole_recovers_either_sign():
    for h0 in (-3.0, 3.0):
        found = fit.fit_pole(POLE_FREQUENCY, h0 / (1 + 1j * POLE_FREQUENCY / 2e6))
        assert found["h0"] == pytest.approx(h0, rel=0.01)
        assert found["fp"] == pytest.approx(2e6, rel=0.01)


def test_fit_pole_recovers_a_pole_beside_a_feedthrough_zero():
    frequency = np.logspace(3, 10.5, 76)
    s = 2j * np.pi * frequency
    response = (-1e-3 + s * 20e-15) / (2.5e-3 + s * 0.26e-12)
    found = fit.fit_pole(frequency, response)
    assert found["h0"] == pytest.approx(-0.4, rel=0.01)
    assert found["fp"] == pytest.approx(2.5e-3 / (2 * np.pi * 0.26e-12), rel=0.01)
    assert found["fz"] == pytest.approx(1e-3 / (2 * np.pi * 20e-15), rel=0.01)


def test_fit_pole_refuses_two_poles():
    response = -3 / ((1 + 1j * POLE_FREQUENCY / 2e6) * (1 + 1j * POLE_FREQUENCY / 6e6))
    with pytest.raises(MeasurementError, match="rms residual"):
        fit.fit_pole(POLE_FREQUENCY, response)


def test_fit_pole_refuses_a_band_below_the_pole():
    low = POLE_FREQUENCY[POLE_FREQUENCY < 1e5]
    with pytest.raises(MeasurementError, match="0.7"):
        fit.fit_pole(low, -3 / (1 + 1j * low / 2e6))


def test_fit_pole_refuses_bad_input():
    response = -3 / (1 + 1j * POLE_FREQUENCY / 2e6)
    with pytest.raises(MeasurementError, match="complex"):
        fit.fit_pole(POLE_FREQUENCY, np.abs(response))
    with pytest.raises(MeasurementError, match="shape"):
        fit.fit_pole(POLE_FREQUENCY, response[:-1])
    with pytest.raises(MeasurementError, match="rise"):
        fit.fit_pole(-POLE_FREQUENCY, response)
    with pytest.raises(MeasurementError, match="points"):
        fit.fit_pole(POLE_FREQUENCY[[0, 100, 120]], response[[0, 100, 120]])
    with pytest.raises(MeasurementError, match="nan"):
        fit.fit_pole(np.where(POLE_FREQUENCY > 1e8, np.nan, POLE_FREQUENCY), response)
    with pytest.raises(MeasurementError, match="empty"):
        fit.fit_pole([], np.array([], dtype=complex))


def test_capacitance_over_the_sweep_and_over_a_band():
    jw = 2j * np.pi * AC_FREQUENCY
    assert fit.capacitance(AC_FREQUENCY, 1 / 1e3 + jw * 3e-12) == pytest.approx(3e-12, rel=1e-9)
    stepped = 1 / 1e3 + jw * np.where(AC_FREQUENCY < 1e6, 2e-12, 5e-12)
    assert fit.capacitance(AC_FREQUENCY, stepped, (1e2, 1e5)) == pytest.approx(2e-12, rel=1e-9)
    assert fit.capacitance(AC_FREQUENCY, stepped, (1e7, 1e9)) == pytest.approx(5e-12, rel=1e-9)


def test_capacitance_refuses_bad_input():
    jw = 2j * np.pi * AC_FREQUENCY
    admittance = 1 / 1e3 + jw * 3e-12
    with pytest.raises(MeasurementError, match="is empty"):
        fit.capacitance(AC_FREQUENCY, admittance, (1e5, 1e2))
    with pytest.raises(MeasurementError, match="points"):
        fit.capacitance(AC_FREQUENCY, admittance, (1e10, 1e11))
    with pytest.raises(MeasurementError, match="pair"):
        fit.capacitance(AC_FREQUENCY, admittance, 1e5)
    with pytest.raises(MeasurementError, match="complex"):
        fit.capacitance(AC_FREQUENCY, admittance.imag)
    with pytest.raises(MeasurementError, match="shape"):
        fit.capacitance(AC_FREQUENCY, admittance[:-1])
    with pytest.raises(MeasurementError, match="nan"):
        fit.capacitance(AC_FREQUENCY, admittance, (np.nan, 1e5))
