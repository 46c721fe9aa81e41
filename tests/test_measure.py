import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def sampled(frequency, amplitude, phase, start, stop, points=20001):
    t = np.linspace(start, stop, points)
    return t, amplitude * np.cos(2 * math.pi * frequency * t + phase)


# phasors and Gm

def test_phasor_amplitude_and_phase():
    t, x = sampled(5.5e9, 1.6e-3, 0.3, 0, 30e-9, 200001)
    value = measure.phasor(t, x, 5.5e9, 10e-9, 20e-9)
    assert abs(value) == pytest.approx(1.6e-3, rel=1e-3)
    assert np.angle(value) == pytest.approx(0.3, abs=1e-3)


def test_phasor_rejects_part_period():
    t, x = sampled(5.5e9, 1e-3, 0, 0, 30e-9)
    with pytest.raises(measure.MeasureError):
        measure.phasor(t, x, 5.5e9, 10e-9, 19.9e-9)


def test_phasor_window_outside_record():
    t, x = sampled(5.5e9, 1e-3, 0, 0, 15e-9)
    with pytest.raises(measure.MeasureError):
        measure.phasor(t, x, 5.5e9, 10e-9, 20e-9)


def test_gm_from_phasor_difference():
    # 1.6 mA at +200 mV and -1.6 mA at -200 mV is 8 mS, not 4 mS
    assert measure.gm_from_phasors(1.6e-3 + 0j, -1.6e-3 + 0j, 0.4) == pytest.approx(8e-3)
    # a common feedthrough phasor cancels
    assert measure.gm_from_phasors(1.6e-3 + 5e-4j, -1.6e-3 + 5e-4j, 0.4) == pytest.approx(8e-3)


FLO = 5.5e9
CHAIN_TIMES = dict(lo_hz=FLO, burst1_start=5475 / FLO, burst1_stop=5704 / FLO, input_step=5854 / FLO,
                   burst2_start=7174 / FLO, burst2_stop=7345 / FLO)


def chain_record(folder, t_lo=1001e-9, tau=1e-9, times=CHAIN_TIMES):
    t = np.concatenate((np.arange(0, 990e-9, 0.1e-9), np.arange(990e-9, times["burst2_stop"], 4e-12)))
    en = 1.2 * np.clip((t - 100e-9) / 0.2e-9, 0, 1)
    lo_en = np.where(t > t_lo, 1.2, 0.0)
    # the static quad gives no fundamental before lo_en, and the first case settles with tau
    amplitude = np.where(t > t_lo, 0.8e-3 * (1 - np.exp(-np.maximum(t - t_lo, 0) / tau)), 0.0)
    amplitude = np.where(t < times["input_step"], amplitude, -0.8e-3)
    idiff = amplitude * np.cos(2 * math.pi * FLO * t)
    # the tank voltage lags by 30 deg and reads 250 Ohm times the current
    vtank = 250 * amplitude * np.cos(2 * math.pi * FLO * t - 0.52)
    write(folder / "chain.txt", time=t, idiff=idiff, vtank=vtank, lo_en=lo_en, en=en)
    write(folder / "chain_times.txt", yes=[1.0], **{key: [value] for key, value in times.items()})


def test_chain_known_answer(tmp_path):
    chain_record(tmp_path)
    figures = run_bench("chain", tmp_path)
    assert figures["gm_max_ms"] == pytest.approx(4.0, rel=2e-3)
    assert figures["gm_meter_ms"] == pytest.approx(4.0, rel=2e-3)
    assert figures["drift_db"] < 0.01
    # 0.5 dB below final is 2.88 time constants after lo_en, read in whole LO periods
    assert figures["t_full_ns"] == pytest.approx(1001 - 100.1 + 2.88, abs=0.25)
    assert figures["t_lo_en_ns"] == pytest.approx(1001 - 100.1, abs=0.01)


def test_chain_full_conversion_follows_the_time_constant(tmp_path):
    chain_record(tmp_path, tau=2e-9)
    assert run_bench("chain", tmp_path)["t_full_ns"] == pytest.approx(1001 - 100.1 + 5.77, abs=0.25)


@pytest.mark.parametrize("t_lo", [994e-9, 1006e-9])
def test_chain_lo_en_outside_the_bursts_fails(tmp_path, t_lo):
    # the first burst starts at 995.45 ns, and its first window less 10 ns is 1005.09 ns
    chain_record(tmp_path, t_lo=t_lo)
    assert "lo_en at" in bench_error("chain", tmp_path)


def test_chain_lo_en_at_the_latest_passes(tmp_path):
    chain_record(tmp_path, t_lo=1004.9e-9, tau=0.2e-9)
    assert run_bench("chain", tmp_path)["gm_max_ms"] == pytest.approx(4.0, rel=2e-3)


def test_chain_needs_its_burst_times(tmp_path):
    chain_record(tmp_path)
    os.remove(tmp_path / "chain_times.txt")
    assert "missing data file" in bench_error("chain", tmp_path)
    times = {key: [value] for key, value in CHAIN_TIMES.items() if key != "input_step"}
    write(tmp_path / "chain_times.txt", yes=[1.0], **times)
    assert "no vector input_step" in bench_error("chain", tmp_path)


def test_chain_step_inside_a_burst_fails(tmp_path):
    chain_record(tmp_path, times=dict(CHAIN_TIMES, input_step=1030e-9))
    assert "input step" in bench_error("chain", tmp_path)


def test_burst_times_as_ngspice_writes_them():
    # written by the chain deck at tt, with the scale column that ngspice adds to a new plot
    times = measure.burst_times(CASES, "chain_times.txt", ("burst1_start", "burst1_stop"))
    assert times["lo_hz"] == pytest.approx(5.5e9)
    assert times["burst1_start"] * 5.5e9 == pytest.approx(5475, abs=1e-6)
    assert times["burst1_stop"] * 5.5e9 == pytest.approx(5704, abs=1e-6)


def test_full_conversion_window_by_window():
    t = np.linspace(0, 20e-9, 200001)
    x = np.where(t > 5e-9, 1.0, 0.0) * np.cos(2 * math.pi * FLO * t)
    # every period that ends before the step at 5 ns reads nothing
    settled = measure.full_conversion(t, x, FLO, 0.0, 20e-9, 1.0)
    assert settled == pytest.approx(math.ceil(5e-9 * FLO) / FLO, abs=1e-13)


# power

def power_record(folder, t_lo=1001e-9):
    start, stop = 5475 / FLO, 5669 / FLO
    t = np.arange(900e-9, stop, 2e-12)
    lo_en = np.where(t > t_lo, 1.2, 0.0)
    # 9 mA in the 20 LO periods before the guard, other currents outside
    window_stop = stop - 2e-9
    window_start = window_stop - 20 / FLO
    isupply = np.where(t < window_start, 5e-3, np.where(t < window_stop, 9e-3, 20e-3))
    write(folder / "power.txt", time=t, lo_en=lo_en, isupply=isupply, vsupply=np.full_like(t, 1.2))
    write(folder / "power_times.txt", yes=[1.0], lo_hz=[FLO], burst_start=[start], burst_stop=[stop])


def test_power_known_answer(tmp_path):
    power_record(tmp_path)
    assert run_bench("power", tmp_path)["p_mw"] == pytest.approx(10.8, rel=2e-3)


@pytest.mark.parametrize("t_lo", [994e-9, 1006e-9])
def test_power_lo_en_outside_the_burst_fails(tmp_path, t_lo):
    # the burst starts at 995.45 ns, and its window less 20 ns is 1005.09 ns
    power_record(tmp_path, t_lo=t_lo)
    assert "lo_en at" in bench_error("power", tmp_path)


def test_eta_known_answer(tmp_path):
    t = np.linspace(0, 30e-9, 60001)
    for case, sign in ((1, 1), (2, -1)):
        iin = sign * 2.96e-3 * np.ones_like(t)
        vtank = 250 * 0.85 * (4 / math.pi) * (iin / 2) * np.cos(2 * math.pi * 5.5e9 * t + 0.7)
        write(tmp_path / f"eta_case{case}.txt", time=t[::2], idiff=vtank[::2] / 250, vtank=vtank[::2],
              iin=iin[::2], vsource=np.full(len(t[::2]), 0.40 + 0.03 * case))
    figures = run_bench("eta", tmp_path)
    assert figures["eta"] == pytest.approx(0.85, rel=2e-3)
    assert figures["mp_v"] == pytest.approx(0.43)


# settling and edges

def test_settle_from_below():
    tau = 100e-9
    t = np.linspace(0, 2e-6, 200001)
    x = 1 - np.exp(-t / tau)
    expected = -tau * math.log(1 - 10 ** (-0.5 / 20))
    assert measure.last_outside(t, x, x[-1], 0.5, 0) == pytest.approx(expected, rel=1e-3)


def test_settle_from_above():
    tau = 100e-9
    t = np.linspace(0, 2e-6, 200001)
    x = 1 + np.exp(-t / tau)
    expected = -tau * math.log(10 ** (0.5 / 20) - 1)
    assert measure.last_outside(t, x, x[-1], 0.5, 0) == pytest.approx(expected, rel=1e-3)


def test_crossing_direction():
    t = np.linspace(0, 4, 401)
    x = np.where((t > 1) & (t < 3), 1.0, 0.0)
    assert measure.crossing(t, x, 0.5, rising=True) == pytest.approx(1.005, abs=0.01)
    assert measure.crossing(t, x, 0.5, rising=False) == pytest.approx(3.005, abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.crossing(t, np.zeros_like(t), 0.5)


# gain table

def test_gain_steps_known_table():
    gains = 1e-3 * 10 ** (np.arange(32) * 0.6 / 20)
    span, smallest, largest = measure.gain_steps(gains)
    assert span == pytest.approx(18.6)
    assert smallest == pytest.approx(0.6)
    assert largest == pytest.approx(0.6)


@pytest.mark.parametrize("order", [(0.5, 0.8), (0.8, 0.5)])
def test_gain_steps_pick_both_ends(order):
    gains = [1.0, 10 ** (order[0] / 20), 10 ** (sum(order) / 20)]
    _, smallest, largest = measure.gain_steps(gains)
    assert smallest == pytest.approx(0.5)
    assert largest == pytest.approx(0.8)


def test_gain_steps_sees_a_drop():
    _, smallest, _ = measure.gain_steps([1.0, 1.1, 1.05, 1.2])
    assert smallest < 0


# IM3

def two_tone(low_dbc, high_dbc):
    t = np.linspace(0, 5e-6, 50001)
    x = 1e-3 * (np.cos(2 * math.pi * 2e6 * t) + np.cos(2 * math.pi * 2.5e6 * t))
    x += 1e-3 * 10 ** (low_dbc / 20) * np.cos(2 * math.pi * 1.5e6 * t + 0.4)
    x += 1e-3 * 10 ** (high_dbc / 20) * np.cos(2 * math.pi * 3e6 * t - 1.1)
    return t, x


@pytest.mark.parametrize("low, high", [(-50, -60), (-60, -50)])
def test_im3_picks_worse_product(low, high):
    t, x = two_tone(low, high)
    assert measure.im3_dbc(t, x, 1e-6, 5e-6, 2e6, 2.5e6) == pytest.approx(-50, abs=0.05)


def im3_records(folder, tone_ua=(1000.0, 1000.0), expected_ua=(1000.0, 1000.0), cm=0.35):
    t = np.linspace(0, 5e-6, 50001)
    for code in (31, 0):
        x = 1e-6 * (tone_ua[0] * np.cos(2 * math.pi * 2e6 * t + 0.2) + tone_ua[1] * np.cos(2 * math.pi * 2.5e6 * t - 0.4))
        x += 1e-6 * 10 ** (-60 / 20) * 1000 * np.cos(2 * math.pi * 1.5e6 * t)
        write(folder / f"im3_code{code}.txt", time=t, iout=x)
        first = 1e-6 * expected_ua[0] * np.exp(1j * 0.5)
        second = 1e-6 * expected_ua[1] * np.exp(-1j * 0.9)
        write(folder / f"im3_ac_code{code}.txt", frequency=[2.5e6], tone1_re=[first.real], tone1_im=[first.imag],
              tone2_re=[second.real], tone2_im=[second.imag], outp=[cm + 0.01], outn=[cm - 0.01])


def test_im3_bench_known_answer(tmp_path):
    im3_records(tmp_path)
    figures = run_bench("im3", tmp_path)
    assert figures["im3_dbc"] == pytest.approx(-60, abs=0.05)
    assert figures["tone_error_db"] == pytest.approx(0, abs=0.01)


def test_im3_dead_tones_fail(tmp_path):
    # 0.1 uA tones once read -240 dBc and passed
    im3_records(tmp_path, tone_ua=(0.1, 0.1))
    assert "off its small-signal gain" in bench_error("im3", tmp_path)


@pytest.mark.parametrize("tone_ua", [(1000.0, 870.0), (870.0, 1000.0), (1000.0, 1130.0), (1130.0, 1000.0)])
def test_im3_tone_more_than_1db_off_fails(tmp_path, tone_ua):
    # 870 uA is 1.21 dB below 1 mA and 1130 uA is 1.06 dB above
    im3_records(tmp_path, tone_ua=tone_ua)
    assert "off its small-signal gain" in bench_error("im3", tmp_path)


@pytest.mark.parametrize("tone_ua", [(1000.0, 900.0), (1100.0, 1000.0)])
def test_im3_tone_within_1db_passes(tmp_path, tone_ua):
    # 900 uA is 0.92 dB low, 1100 uA 0.83 dB high
    im3_records(tmp_path, tone_ua=tone_ua)
    expected = max(abs(20 * math.log10(value / 1000.0)) for value in tone_ua)
    assert run_bench("im3", tmp_path)["tone_error_db"] == pytest.approx(expected, abs=0.01)


def test_im3_stuck_operating_point_fails(tmp_path):
    im3_records(tmp_path, cm=0.47)
    assert "output common mode" in bench_error("im3", tmp_path)


def test_im3_needs_the_small_signal_file(tmp_path):
    im3_records(tmp_path)
    os.remove(tmp_path / "im3_ac_code0.txt")
    assert "missing data file" in bench_error("im3", tmp_path)


# offset

def test_offset_known_93_ua():
    # 93 uA against a full scale of 2.94 mA is the 3.16 % limit
    assert measure.offset_pct(93e-6, 2.94e-3, -2.94e-3) == pytest.approx(3.163, abs=0.002)


def test_offset_full_scale_is_half_the_difference():
    # dividing by the whole difference would read 1.58 %
    assert measure.offset_pct(93e-6, 3.0e-3, -2.88e-3) == pytest.approx(3.163, abs=0.002)


def test_offset_keeps_sign():
    assert measure.offset_pct(-50e-6, 1e-3, -1e-3) == pytest.approx(-5.0)
    with pytest.raises(measure.MeasureError):
        measure.offset_pct(50e-6, -1e-3, 1e-3)


# pole

def test_corner_of_single_pole():
    f = np.logspace(5, 9, 201)
    h = 1 / (1 + 1j * f / 10e6)
    assert measure.corner_frequency(f, h) == pytest.approx(10e6, rel=0.01)
    assert measure.corner_frequency(f, 2 * h) == pytest.approx(10e6, rel=0.01)


def test_corner_missing():
    f = np.logspace(5, 6, 11)
    with pytest.raises(measure.MeasureError):
        measure.corner_frequency(f, np.ones_like(f))


def write_pole(folder, code, frequency, response):
    write(folder / f"pole_code{code}.txt", frequency=frequency, ire=response.real, iim=response.imag)


def test_pole_takes_the_code_furthest_from_10mhz(tmp_path):
    f = np.logspace(5, 9, 401)
    # code 31 at 8 MHz is 2 MHz off, code 0 at 12.5 MHz is 2.5 MHz off
    write_pole(tmp_path, 31, f, 2e-3 / (1 + 1j * f / 8e6))
    write_pole(tmp_path, 0, f, 0.3e-3 / (1 + 1j * f / 12.5e6))
    figures = run_bench("pole", tmp_path)
    assert figures["f3db_mhz"] == pytest.approx(12.5, rel=0.01)
    assert figures["f3db_code31_mhz"] == pytest.approx(8.0, rel=0.01)
    # the other order picks the other code
    write_pole(tmp_path, 31, f, 2e-3 / (1 + 1j * f / 12.5e6))
    write_pole(tmp_path, 0, f, 0.3e-3 / (1 + 1j * f / 8e6))
    figures = run_bench("pole", tmp_path)
    assert figures["f3db_mhz"] == pytest.approx(12.5, rel=0.01)
    assert figures["f3db_code0_mhz"] == pytest.approx(8.0, rel=0.01)


def test_pole_stopband_of_code0(tmp_path):
    f = np.logspace(5, 9, 401)
    write_pole(tmp_path, 31, f, 2e-3 / (1 + 1j * f / 10e6))
    # a single pole at 10 MHz is 20.04 dB down at 100 MHz and keeps falling
    write_pole(tmp_path, 0, f, 0.3e-3 / (1 + 1j * f / 10e6))
    figures = run_bench("pole", tmp_path)
    assert figures["stop0_db"] == pytest.approx(20.04, abs=0.05)
    assert figures["peak0_db"] == pytest.approx(0.0, abs=1e-9)
    # a flat part of 0.5 stops it at 5.89 dB at 100 MHz, and near 6.02 dB above
    write_pole(tmp_path, 0, f, 0.3e-3 * (1 + 0.5j * f / 10e6) / (1 + 1j * f / 10e6))
    assert run_bench("pole", tmp_path)["stop0_db"] == pytest.approx(5.89, abs=0.02)


def band_response(frequency, points):
    """Magnitude with straight lines in dB against log frequency through (frequency, dB) points."""
    x, level = zip(*points)
    return 10 ** (np.interp(np.log10(frequency), np.log10(x), level) / 20)


@pytest.mark.parametrize("peak_exponent", [8.5, 8.9])
def test_pole_stopband_takes_the_worst_point(tmp_path, peak_exponent):
    f = np.logspace(5, 9, 401)
    write_pole(tmp_path, 31, f, 2e-3 / (1 + 1j * f / 10e6))
    # flat to 10 MHz, -20 dB at 100 MHz, back up to -14 dB on a point of the sweep, then -30 dB at 1 GHz
    points = [(1e5, 0), (1e7, 0), (1e8, -20), (10 ** peak_exponent, -14), (1e9, -30)]
    write_pole(tmp_path, 0, f, 1e-3 * band_response(f, points) + 0j)
    figures = run_bench("pole", tmp_path)
    assert figures["stop0_db"] == pytest.approx(14.0, abs=0.05)
    assert figures["peak0_db"] == pytest.approx(6.0, abs=0.05)


def test_pole_stopband_at_the_last_point(tmp_path):
    f = np.logspace(5, 9, 401)
    # falling to 100 MHz, then rising to the end of the sweep
    points = [(1e5, 0), (1e7, 0), (1e8, -20), (1e9, -15)]
    assert measure.stopband_db(f, band_response(f, points), 100e6, 1e9) == pytest.approx(15.0, abs=1e-6)
    assert measure.peak_db(f, band_response(f, points), 100e6, 1e9) == pytest.approx(5.0, abs=1e-6)


def test_pole_stopband_outside_sweep():
    f = np.logspace(5, 8.5, 101)
    with pytest.raises(measure.MeasureError):
        measure.stopband_db(f, 1 / (1 + 1j * f / 10e6), 100e6, 1e9)
    with pytest.raises(measure.MeasureError):
        measure.peak_db(f, 1 / (1 + 1j * f / 10e6), 100e6, 1e9)


def test_pole_missing_code(tmp_path):
    f = np.logspace(5, 9, 401)
    write_pole(tmp_path, 31, f, 2e-3 / (1 + 1j * f / 10e6))
    with pytest.raises(measure.MeasureError):
        measure.pole(str(tmp_path))


# loop gain and phase margin

def tian_runs(gain, r_out, z_in):
    """Probe readings of a loop y -> -gain -> r_out -> x -> probe -> y loaded by z_in."""
    readings = []
    for vi, ii in ((1, 0), (0, 1)):
        # v_x - v_y = vi, current ii into x, i through the probe from x to y
        # x: (-gain*v_y - v_x)/r_out + ii - i = 0 ; y: i = v_y/z_in
        v_y = (ii * r_out - vi) / (r_out / z_in + 1 + gain)
        v_x = v_y + vi
        current = v_y / z_in
        readings.append((v_x, current))
    (vx1, ix1), (vx2, ix2) = readings
    return vx1, ix1, vx2, ix2


def test_tian_unilateral_known_answer():
    f = np.logspace(3, 8, 101)
    z_in = 1 / (1 / 1e3 + 2j * math.pi * f * 1.3e-9)
    loop = measure.tian_loop_gain(*tian_runs(100, 1e3, z_in))
    expected = 100 * z_in / (1e3 + z_in)
    assert np.allclose(loop, expected, rtol=1e-9)


def test_phase_margin_two_poles():
    f = np.logspace(3, 10, 2001)
    s = 2j * math.pi * f
    loop = 1000 / ((1 + s / (2 * math.pi * 1e5)) * (1 + s / (2 * math.pi * 1e8)))
    # crossing where u^2 (1 + u^2) = 1 with u = f/100 MHz, about 78.6 MHz
    f_c = 1e8 * math.sqrt((math.sqrt(5) - 1) / 2)
    expected = 180 - math.degrees(math.atan(f_c / 1e5)) - math.degrees(math.atan(f_c / 1e8))
    assert measure.phase_margin(f, loop) == pytest.approx(expected, abs=1)


def test_phase_margin_sign_of_loop():
    f = np.logspace(3, 10, 2001)
    s = 2j * math.pi * f
    loop = 1000 / ((1 + s / (2 * math.pi * 1e5)) * (1 + s / (2 * math.pi * 1e8)))
    # the inverted loop is positive feedback at DC and reads 180 deg less
    assert measure.phase_margin(f, -loop) == pytest.approx(measure.phase_margin(f, loop) - 180, abs=0.5)


def test_phase_margin_needs_gain():
    f = np.logspace(3, 6, 11)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(f, 0.5 * np.ones_like(f, dtype=complex))


def two_crossing_loop(first, second, rising=70.0):
    """Loop gain that falls through one at 10 MHz, rises through it at 100 MHz and falls again at
    10^8.7 Hz, with the given margins there."""
    f = np.logspace(5, 9.5, 901)
    x = np.log10(f)
    magnitude = 10 ** np.interp(x, [5, 7, 7.5, 8, 8.35, 8.7, 9.5], [1, 0, -0.3, 0, 0.3, 0, -1])
    phase = np.interp(x, [5, 7, 8, 8.7, 9.5], [-10, first - 180, rising - 180, second - 180, -300])
    return f, magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(60.0, 30.0), (30.0, 60.0)])
def test_phase_margin_takes_the_worst_crossing(first, second):
    f, loop = two_crossing_loop(first, second)
    margins = measure.phase_margins(f, loop)
    assert [value for value, _ in margins] == pytest.approx([first, 70.0, second], abs=0.01)
    assert [where for _, where in margins] == pytest.approx([1e7, 1e8, 10 ** 8.7], rel=1e-3)
    assert measure.phase_margin(f, loop) == pytest.approx(30.0, abs=0.01)


def test_phase_margin_at_a_rising_crossing():
    f, loop = two_crossing_loop(60.0, 50.0, rising=20.0)
    assert measure.phase_margin(f, loop) == pytest.approx(20.0, abs=0.01)


def test_return_difference_known_minimum():
    f = np.logspace(5, 9, 401)
    # 1 + T = r e^(j 0.3) with r smallest, 0.4, at 10 MHz
    distance = 0.4 + (np.log10(f) - 7) ** 2
    loop = -1 + distance * np.exp(0.3j)
    smallest, where = measure.return_difference(f, loop)
    assert smallest == pytest.approx(0.4)
    assert where == pytest.approx(1e7)


def write_stab(folder, loops, common=0.35):
    """Files of the stab deck with the loop gain of each code, read through a Tian probe with
    r_out = z_in = 1 kOhm, where the loop is half the gain."""
    for loop, gains in loops.items():
        for code, (f, gain) in enumerate(gains):
            vx1, ix1, vx2, ix2 = tian_runs(2 * gain, 1e3, 1e3)
            columns = {"frequency": f}
            for name, value in (("vx1", vx1), ("ix1", ix1), ("vx2", vx2), ("ix2", ix2)):
                columns[f"{name}re"] = np.real(value) * np.ones_like(f)
                columns[f"{name}im"] = np.imag(value) * np.ones_like(f)
            write(folder / f"stab_{loop}_code{code}.txt", **columns)
    for code in range(32):
        write(folder / f"stab_op_code{code}.txt", sump=[0.3], outp=[common + 0.001], outn=[common - 0.001])


def two_pole_loop(second_pole):
    f = np.logspace(5, 9.5, 451)
    s = 2j * math.pi * f
    return f, 1000 / ((1 + s / (2 * math.pi * 1e5)) * (1 + s / (2 * math.pi * second_pole)))


@pytest.mark.parametrize("dm_code, cm_code", [(3, 28), (28, 3)])
def test_stab_bench_worst_code(tmp_path, dm_code, cm_code):
    plain = two_pole_loop(1e9)
    dm = [plain] * 32
    cm = [plain] * 32
    # a second crossing reads 25 deg at one code of each loop, and 40 deg at another
    dm[dm_code] = two_crossing_loop(80.0, 25.0)
    dm[31 - dm_code] = two_crossing_loop(40.0, 80.0)
    cm[cm_code] = two_crossing_loop(80.0, 25.0)
    cm[31 - cm_code] = two_crossing_loop(40.0, 80.0)
    write_stab(tmp_path, {"dm": dm, "cm": cm})
    figures = run_bench("stab", tmp_path)
    assert figures["pm_dm_deg"] == pytest.approx(25.0, abs=0.05)
    assert figures["pm_cm_deg"] == pytest.approx(25.0, abs=0.05)
    assert figures["worst_dm_code"] == dm_code
    assert figures["worst_cm_code"] == cm_code
    expected = min(measure.return_difference(*two_crossing_loop(80.0, 25.0))[0],
                   measure.return_difference(*two_crossing_loop(40.0, 80.0))[0])
    assert figures["return_dm_min"] == pytest.approx(expected, rel=1e-6)
    assert figures["return_cm_min"] == pytest.approx(expected, rel=1e-6)


def test_stab_bench_stuck_operating_point_fails(tmp_path):
    plain = two_pole_loop(1e9)
    write_stab(tmp_path, {"dm": [plain] * 32, "cm": [plain] * 32}, common=0.6)
    assert "output common mode" in bench_error("stab", tmp_path)
    write_stab(tmp_path, {"dm": [plain] * 32, "cm": [plain] * 32})
    os.remove(tmp_path / "stab_op_code17.txt")
    assert "missing data file" in bench_error("stab", tmp_path)


def test_stab_bench_loop_without_crossing_fails(tmp_path):
    plain = two_pole_loop(1e9)
    f = plain[0]
    dm = [plain] * 32
    dm[9] = (f, 0.5 * np.ones_like(f, dtype=complex))
    write_stab(tmp_path, {"dm": dm, "cm": [plain] * 32})
    assert "below one at the lowest frequency" in bench_error("stab", tmp_path)
    dm[9] = (f, 10 * np.ones_like(f, dtype=complex))
    write_stab(tmp_path, {"dm": dm, "cm": [plain] * 32})
    assert "never falls to one" in bench_error("stab", tmp_path)


# noise

def test_noise_known_answer():
    assert measure.noise_dbc(1e-9, 1e-3) == pytest.approx(-123.01, abs=0.01)
    assert measure.noise_dbc(2e-9, 1e-3) == pytest.approx(-123.01 + 6.02, abs=0.01)


# files

def write(path, **columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def bench_error(name, folder):
    result = subprocess.run([sys.executable, measure.__file__, name], env={**os.environ, "SIGNOFF_DIR": str(folder)},
                            capture_output=True, text=True)
    assert result.returncode == 1, result.stdout
    return result.stderr


def run_bench(name, folder):
    result = subprocess.run([sys.executable, measure.__file__, name], env={**os.environ, "SIGNOFF_DIR": str(folder)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return figures


def offset_record(folder, **common):
    points = {f"{side}_{case}": [0.35 + (0.2 if side == "outp" else -0.2)] for side in ("outp", "outn")
              for case in ("zero", "pos", "neg")}
    for case, value in common.items():
        points[f"outp_{case}"] = [value + 0.2]
        points[f"outn_{case}"] = [value - 0.2]
    write(folder / "offset.txt", index=[0], izero=[-93e-6], ipos=[2.94e-3], ineg=[-2.94e-3], **points)


def test_offset_bench_from_file(tmp_path):
    offset_record(tmp_path)
    figures = run_bench("offset", tmp_path)
    assert figures["offset_pct"] == pytest.approx(-3.163, abs=0.002)


@pytest.mark.parametrize("case, common", [("zero", 0.46), ("pos", 0.24), ("neg", 1.1)])
def test_offset_stuck_operating_point_fails(tmp_path, case, common):
    offset_record(tmp_path, **{case: common})
    assert "output common mode" in bench_error("offset", tmp_path)


def test_output_cm_band():
    # outputs far apart with their mean at 0.35 V are a differential state, not a stuck one
    assert measure.output_cm(0.55, 0.15, "test") == pytest.approx(0.35)
    assert measure.output_cm(0.44, 0.44, "test") == pytest.approx(0.44)
    assert measure.output_cm(0.26, 0.26, "test") == pytest.approx(0.26)
    for value in (0.46, 0.24):
        with pytest.raises(measure.MeasureError):
            measure.output_cm(value, value, "test")


def test_noise_bench_from_file(tmp_path):
    write(tmp_path / "noise.txt", frequency=[1e8], onoise=[1e-9], full=[1e-3], outp=[0.36], outn=[0.34])
    assert run_bench("noise", tmp_path)["n100_dbc"] == pytest.approx(-123.01, abs=0.01)
    write(tmp_path / "noise.txt", frequency=[1e8], onoise=[1e-9], full=[1e-3], outp=[0.02], outn=[0.01])
    assert "output common mode" in bench_error("noise", tmp_path)
    write(tmp_path / "noise.txt", frequency=[1e8], onoise=[1e-9], full=[1e-3])
    assert "no vector outp" in bench_error("noise", tmp_path)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, measure.__file__, "offset"], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing data file" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "offset.txt"
    path.write_text("index izero ipos ineg\n0 1e-6 nonsense 2e-3\n")
    with pytest.raises(measure.MeasureError):
        measure.load(str(path))
    path.write_text("index izero ipos ineg\n0 1e-6 2e-3\n")
    with pytest.raises(measure.MeasureError):
        measure.load(str(path))


def test_missing_column_fails(tmp_path):
    write(tmp_path / "offset.txt", index=[0], izero=[1e-6], ipos=[1e-3], outp_zero=[0.35], outn_zero=[0.35],
          outp_pos=[0.35], outn_pos=[0.35], outp_neg=[0.35], outn_neg=[0.35])
    with pytest.raises(measure.MeasureError):
        measure.offset(str(tmp_path))


def test_case_file_reads():
    data = measure.load(os.path.join(CASES, "wake_settle.txt"))
    t = data["time"]
    t_en = measure.crossing(t, data["en"], 0.6)
    settled = measure.last_outside(t, data["iout"], data["iout"][-1], 0.5, t_en)
    # written with a 100 ns time constant from en at 100 ns, 0.5 dB band
    assert (settled - t_en) * 1e9 == pytest.approx(100 * math.log(1 / (1 - 10 ** (-0.5 / 20))), rel=0.01)


# wake-up

def wake_record(folder, before_share=0.0, outp=0.355, outn=0.335, vcm=0.352, lo_rises=1000e-9, tau=400e-9,
                overshoot=0.0):
    t = np.linspace(0, 2.5e-6, 25001)
    en = 1.2 * np.clip((t - 100e-9) / 0.2e-9, 0, 1)
    lo_en = 1.2 * np.clip((t - lo_rises) / 0.2e-9, 0, 1)
    # 0.5 mA with a time constant from en, from below or from an overshoot, and a share of it before en
    start = -1.0 if not overshoot else overshoot
    current = 0.5e-3 * np.where(t > 100.1e-9, 1 + start * np.exp(-(t - 100.1e-9) / tau), 0.0)
    current += 0.5e-3 * before_share * (t <= 100.1e-9)
    ends = {name: np.full_like(t, value) for name, value in (("outp", outp), ("outn", outn), ("vcm", vcm))}
    write(folder / "wake.txt", time=t, iout=current, en=en, lo_en=lo_en, **ends)


def test_wake_known_answer(tmp_path):
    wake_record(tmp_path)
    figures = run_bench("wake", tmp_path)
    final = 1 - math.exp(-2400 / 400)
    # the 0.5 dB band is left where 1 - exp(-x) = final * 10^(-0.5/20)
    assert figures["t_wake_ns"] == pytest.approx(-400 * math.log(1 - final * 10 ** (-0.5 / 20)), abs=0.5)
    # and the 0.05 dB band, which the LO wait is set from
    assert figures["t_fine_ns"] == pytest.approx(-400 * math.log(1 - final * 10 ** (-0.05 / 20)), abs=0.5)
    assert figures["t_fine_ns"] > figures["t_wake_ns"] + 700
    at_lo = 1 - math.exp(-899.9 / 400)
    assert figures["residual_lo_db"] == pytest.approx(-20 * math.log10(at_lo / final), abs=0.005)
    assert figures["cm_error_mv"] == pytest.approx(5.0)
    assert figures["cmfb_error_mv"] == pytest.approx(7.0)
    assert figures["vcm_error_mv"] == pytest.approx(2.0)


def test_wake_common_mode_against_vcm_both_sides(tmp_path):
    wake_record(tmp_path, outp=0.37, outn=0.36, vcm=0.341)
    figures = run_bench("wake", tmp_path)
    assert figures["cm_error_mv"] == pytest.approx(15.0)
    assert figures["cmfb_error_mv"] == pytest.approx(24.0)
    assert figures["vcm_error_mv"] == pytest.approx(9.0)


def test_wake_residual_grows_with_an_early_lo_en(tmp_path):
    wake_record(tmp_path, lo_rises=500e-9)
    at_lo = 1 - math.exp(-399.9 / 400)
    final = 1 - math.exp(-2400 / 400)
    assert run_bench("wake", tmp_path)["residual_lo_db"] == pytest.approx(-20 * math.log10(at_lo / final), abs=0.005)


def test_wake_current_before_en_fails(tmp_path):
    # a record already at its final current before en once read a wake-up of 0 ns
    wake_record(tmp_path, before_share=1.0)
    assert "before en" in bench_error("wake", tmp_path)
    wake_record(tmp_path, before_share=0.06)
    assert "before en" in bench_error("wake", tmp_path)
    wake_record(tmp_path, before_share=0.04)
    assert run_bench("wake", tmp_path)["t_wake_ns"] > 1000


def mean_of_settling(start, tau, t0, t1):
    """Average of 1 + start exp(-t / tau) from t0 to t1."""
    return 1 + start * tau * (math.exp(-t0 / tau) - math.exp(-t1 / tau)) / (t1 - t0)


def test_wake_end_drift_known_answer(tmp_path):
    # windows of 100 ns at the end and 500 ns earlier, times from the 100.1 ns start
    wake_record(tmp_path)
    late = mean_of_settling(-1, 400e-9, 2299.9e-9, 2399.9e-9)
    earlier = mean_of_settling(-1, 400e-9, 1799.9e-9, 1899.9e-9)
    expected = 20 * math.log10(late / earlier)
    assert expected == pytest.approx(0.061, abs=0.001)
    assert run_bench("wake", tmp_path)["end_drift_db"] == pytest.approx(expected, rel=0.01)


def test_wake_end_drift_from_either_side(tmp_path):
    # a current still rising and one still falling from an overshoot read the same drift
    wake_record(tmp_path, tau=300e-9)
    rising = run_bench("wake", tmp_path)["end_drift_db"]
    wake_record(tmp_path, tau=300e-9, overshoot=1.0)
    falling = run_bench("wake", tmp_path)["end_drift_db"]
    assert rising > 0 and falling > 0
    assert falling == pytest.approx(rising, rel=0.05)

    # a settled record reads far less than one with twice the time constant
    wake_record(tmp_path, tau=100e-9)
    settled = run_bench("wake", tmp_path)["end_drift_db"]
    wake_record(tmp_path, tau=200e-9)
    slower = run_bench("wake", tmp_path)["end_drift_db"]
    assert settled < 1e-4 < slower


def test_wake_end_drift_through_zero_fails(tmp_path):
    wake_record(tmp_path)
    data = measure.load(str(tmp_path / "wake.txt"))
    # the current swings through zero in the last 600 ns
    late = data["time"] > 1.85e-6
    data["iout"] = np.where(late & (data["time"] < 2.05e-6), -data["iout"], data["iout"])
    write(tmp_path / "wake.txt", **data)
    assert "changes sign" in bench_error("wake", tmp_path)


def test_wake_needs_lo_en_and_vcm(tmp_path):
    wake_record(tmp_path)
    data = measure.load(str(tmp_path / "wake.txt"))
    for missing in ("lo_en", "vcm"):
        write(tmp_path / "wake.txt", **{name: values for name, values in data.items() if name != missing})
        assert f"no vector {missing}" in bench_error("wake", tmp_path)


# gain signs

def gain_record(folder, gains):
    t = np.linspace(0, 13900e-9, 13901)
    current = np.zeros_like(t)
    for code, value in enumerate(gains):
        start = 1100e-9 + code * 400e-9
        # +-100 mV settled well around the windows that the measurement reads
        current[(t >= start + 100e-9) & (t <= start + 201e-9)] = 0.1 * value
        current[(t >= start + 300e-9) & (t <= start + 401e-9)] = -0.1 * value
    write(folder / "gain.txt", time=t, iout=current)


def test_gain_bench_known_table(tmp_path):
    gains = 0.36e-3 * 10 ** (np.arange(32) * 0.55 / 20)
    gain_record(tmp_path, gains)
    figures = run_bench("gain", tmp_path)
    assert figures["range_db"] == pytest.approx(31 * 0.55, abs=1e-3)
    assert figures["min_step_db"] == pytest.approx(0.55, abs=1e-3)
    assert figures["g0_ms"] == pytest.approx(0.36, rel=1e-4)


@pytest.mark.parametrize("flipped", [[5], [0], [31], list(range(32))])
def test_gain_bench_sign_flip_fails(tmp_path, flipped):
    gains = 0.36e-3 * 10 ** (np.arange(32) * 0.55 / 20)
    gains[flipped] *= -1
    gain_record(tmp_path, gains)
    assert "wrong sign" in bench_error("gain", tmp_path)


def test_gain_signs_name_the_codes():
    gains = [1e-3] * 32
    gains[7] = -1e-3
    gains[30] = 0.0
    with pytest.raises(measure.MeasureError, match=r"\[7, 30\]"):
        measure.gain_signs(gains)


# start-up

def startup_record(folder, before_ua, final_ua, tau):
    t = np.linspace(0, 15e-6, 30001)
    en = np.where((t < 12e-6) | (t >= 14e-6), 1.2, 0.0)
    current = np.where(t < 12e-6, before_ua * 1e-6, 0.0)
    rising = t >= 14e-6
    current[rising] = final_ua * 1e-6 * (1 - np.exp(-(t[rising] - 14e-6) / tau))
    lines = {name: np.full_like(t, value) for name, value in
             (("vcm", 0.35), ("vbn", 0.49), ("vcn", 0.74), ("vbp", 0.54), ("vcp", 0.27))}
    write(folder / "startup.txt", time=t, iref=current, en=en, vdd=np.full_like(t, 1.2), **lines)


@pytest.mark.parametrize("before, final", [(19.0, 20.0), (20.0, 19.0)])
def test_startup_lower_reference(tmp_path, before, final):
    startup_record(tmp_path, before, final, 50e-9)
    figures = run_bench("startup", tmp_path)
    assert figures["iref_ua"] == pytest.approx(19.0, rel=1e-3)
    # 5% band around the final value of an exponential start
    assert figures["settle_ns"] == pytest.approx(50 * math.log(20), rel=0.02)
    assert figures["vcn_vbn_v"] == pytest.approx(0.25)
    assert figures["vbp_vcp_v"] == pytest.approx(0.27)


def test_startup_stuck_reference_reads_low(tmp_path):
    startup_record(tmp_path, 0.0005, 0.0005, 50e-9)
    figures = run_bench("startup", tmp_path)
    assert figures["iref_ua"] < 5
    assert figures["settle_ns"] > 900
