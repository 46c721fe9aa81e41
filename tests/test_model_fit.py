import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import fit  # noqa: E402


# bridge table

def test_rl_table_in_code_order():
    figures = {f"g_rl_{code}": 1e-3 * (code + 1) for code in range(32)}
    table = fit.rl_table(figures)
    assert table[0] == 1e-3 and table[31] == 32e-3


@pytest.mark.parametrize("change", [{"g_rl_7": None}, {"g_rl_7": -1e-3}, {"g_rl_7": "x"}, {"g_rl_7": math.nan}])
def test_rl_table_refuses_missing_or_bad_codes(change):
    figures = {f"g_rl_{code}": 1e-3 for code in range(32)}
    for name, value in change.items():
        if value is None:
            del figures[name]
        else:
            figures[name] = value
    with pytest.raises(fit.FitError):
        fit.rl_table(figures)


# feedback and mirror ratios

def test_feedback_ratio_known_answer():
    assert fit.feedback_ratio(0.2 / 57e3, 0.2 / 20e3) == pytest.approx(20 / 57, rel=1e-12)
    assert fit.feedback_ratio(-0.2 / 57e3, -0.2 / 20e3) == pytest.approx(20 / 57, rel=1e-12)


@pytest.mark.parametrize("currents", [(1e-6, -1e-6), (1e-6, 0.0), (math.inf, 1e-6)])
def test_feedback_ratio_refuses_bad_currents(currents):
    with pytest.raises(fit.FitError):
        fit.feedback_ratio(*currents)


def test_mirror_ratio_of_a_square_law_copy():
    gate = np.linspace(0.3, 0.8, 251)
    current_in = 20e-3 * (gate - 0.25) ** 2
    assert fit.mirror_ratio(current_in, 2 * current_in + 5e-6) == pytest.approx(2.0, rel=1e-3)
    assert fit.mirror_ratio(current_in, 1 * current_in) == pytest.approx(1.0, rel=1e-3)


def test_mirror_ratio_refuses_short_or_falling_sweeps():
    with pytest.raises(fit.FitError):
        fit.mirror_ratio([0.1e-3, 0.9e-3], [0.2e-3, 1.8e-3])
    with pytest.raises(fit.FitError):
        fit.mirror_ratio([1.5e-3, 1.0e-3, 0.5e-3], [3e-3, 2e-3, 1e-3])
    with pytest.raises(fit.FitError):
        fit.mirror_ratio([0.5e-3, 1.5e-3], [1e-3])


def test_slope_and_shunt_known_answer():
    slope, shunt = 0.356, 0.49e-3
    slope_found, shunt_found = fit.slope_and_shunt(slope * (6.6e-3 + shunt), slope * (0.55e-3 + shunt), 6.6e-3, 0.55e-3)
    assert slope_found == pytest.approx(slope, rel=1e-9)
    assert shunt_found == pytest.approx(shunt, rel=1e-9)


def test_slope_and_shunt_refuses_swapped_or_short_levels():
    high, low = 0.356 * (6.6e-3 + 0.49e-3), 0.356 * (0.55e-3 + 0.49e-3)
    with pytest.raises(fit.FitError):
        fit.slope_and_shunt(low, high, 6.6e-3, 0.55e-3)
    with pytest.raises(fit.FitError):
        fit.slope_and_shunt(high, low, 0.55e-3, 6.6e-3)
    with pytest.raises(fit.FitError):
        fit.slope_and_shunt(high, 0.01 * high, 6.6e-3, 0.55e-3)
    with pytest.raises(fit.FitError):
        fit.slope_and_shunt(high, math.nan, 6.6e-3, 0.55e-3)


# pole

def test_level_and_pole_of_one_pole():
    frequency = np.logspace(5, 9, 201)
    response = 2.5e-3 / (1 + 1j * frequency / 9.5e6)
    level, pole = fit.level_and_pole(frequency, response.real, response.imag)
    assert level == pytest.approx(2.5e-3, rel=1e-3)
    assert pole == pytest.approx(9.5e6, rel=5e-3)


def test_level_and_pole_refuses_a_flat_response():
    frequency = np.logspace(5, 9, 21)
    with pytest.raises(fit.FitError):
        fit.level_and_pole(frequency, np.ones(21), np.zeros(21))


# commutation

def test_commutation_efficiency_known_answer():
    ideal = (4 / math.pi) * 0.5e-3
    tank = 250 * 1.2 * ideal / 2
    assert fit.commutation_efficiency(tank, -tank, 0.25e-3, -0.25e-3, 250) == pytest.approx(1.2, rel=1e-12)
    assert fit.commutation_efficiency(-tank, tank, -0.25e-3, 0.25e-3, 250) == pytest.approx(1.2, rel=1e-12)
    with pytest.raises(fit.FitError):
        fit.commutation_efficiency(tank, -tank, 0.25e-3, 0.25e-3, 250)


# cubic term

def two_tone(cubic, pole_hz=10e6, amplitude=0.2, gain=2.5e-3):
    t = np.linspace(0, 3e-6, 30001)
    x = np.zeros_like(t)
    for frequency in (2e6, 2.5e6):
        response = 1 / (1 + 1j * frequency / pole_hz)
        x += amplitude * abs(response) * np.cos(2 * math.pi * frequency * t + np.angle(response))
    return t, gain * (x + cubic * x ** 3)


@pytest.mark.parametrize("cubic", [0.02, -0.02, 0.005])
def test_cubic_term_size_and_sign(cubic):
    t, signal = two_tone(cubic)
    found = fit.cubic_term(t, signal, 0.2, 2e6, 2.5e6, 1e-6, 3e-6, 10e6)
    assert found == pytest.approx(cubic, rel=0.02)


def test_cubic_term_refuses_a_window_of_broken_periods():
    t, signal = two_tone(0.02)
    with pytest.raises(fit.FitError):
        fit.cubic_term(t, signal, 0.2, 2e6, 2.5e6, 1e-6, 2.9e-6, 10e6)


# wake-up

def rise(delay, tau, release=400e-9, final=5e-4):
    t = np.linspace(0, 2e-6, 4001)
    enable = np.where(t >= release, 1.2, 0.0)
    current = np.where(t > release + delay, final * (1 - np.exp(-(t - release - delay) / tau)), 0.0)
    return t, current, enable


def test_wake_fit_known_answer():
    delay, tau = fit.wake_fit(*rise(20e-9, 30e-9), 0.6)
    assert delay == pytest.approx(20e-9, abs=1e-9)
    assert tau == pytest.approx(30e-9, rel=0.02)
    delay, tau = fit.wake_fit(*rise(40e-9, 60e-9), 0.6)
    assert delay == pytest.approx(40e-9, abs=1e-9)
    assert tau == pytest.approx(60e-9, rel=0.02)


def test_wake_fit_refuses_no_release_or_no_current():
    t, current, enable = rise(20e-9, 30e-9)
    with pytest.raises(fit.FitError):
        fit.wake_fit(t, current, np.zeros_like(t), 0.6)
    with pytest.raises(fit.FitError):
        fit.wake_fit(t, np.zeros_like(t), enable, 0.6)


# conversion Gm

def square(level, frequency=5.5e9, periods=55):
    t = np.linspace(0, periods / frequency, periods * 64 + 1)
    return t, level * np.sign(np.cos(2 * math.pi * frequency * t) + 1e-12)


def test_conversion_gm_of_square_waves():
    t, positive = square(0.5e-3)
    _, negative = square(-0.5e-3)
    gm = fit.conversion_gm(t, positive, t, negative, 5.5e9, 55, 0.4)
    assert gm == pytest.approx(2 * (4 / math.pi) * 0.5e-3 / 0.4, rel=1e-3)
    assert fit.conversion_gm(t, negative, t, positive, 5.5e9, 55, 0.4) == pytest.approx(gm, rel=1e-12)
    assert fit.conversion_gm(t, positive, t, negative, 5.5e9, 55, 0.4, 1 / 250) == pytest.approx(gm / 250, rel=1e-12)


def test_conversion_gm_refuses_a_record_too_short():
    t, positive = square(0.5e-3, periods=20)
    with pytest.raises(fit.FitError):
        fit.conversion_gm(t, positive, t, -positive, 5.5e9, 55, 0.4)


# package

PARAMETERS = {"FEEDBACK_RATIO": 0.35, "K_MIRROR": 2.0, "G_SHUNT": 4.9e-4, "ETA": 1.25, "F_POLE": 9.5e6,
              "CUBIC_CODE0": 0.02, "CUBIC_CODE31": 0.01, "WAKE_DELAY": 2e-8, "WAKE_TAU": 3e-8}


def test_package_lists_every_parameter_and_code():
    text = fit.package(PARAMETERS, [1e-3] * 32, "tt")
    assert "package tx_model_params;" in text
    assert "localparam real ETA = 1.250000000e+00;" in text
    assert "31: rl_conductance = 1.000000000e-03;" in text


def test_package_refuses_missing_parameters_or_codes():
    with pytest.raises(fit.FitError):
        fit.package({k: v for k, v in PARAMETERS.items() if k != "ETA"}, [1e-3] * 32, "tt")
    with pytest.raises(fit.FitError):
        fit.package(PARAMETERS, [1e-3] * 31, "tt")
