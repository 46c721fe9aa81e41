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


def test_chain_known_answer(tmp_path):
    t = np.arange(0, 1340e-9, 1e-12)
    lo_en = np.where(t > 1001e-9, 1.2, 0.0)
    amplitude = np.where(t < 1060e-9, 0.8e-3, -0.8e-3)
    idiff = amplitude * np.cos(2 * math.pi * 5.5e9 * t)
    # the tank voltage lags by 30 deg and reads 250 Ohm times the current
    vtank = 250 * amplitude * np.cos(2 * math.pi * 5.5e9 * t - 0.52)
    write(tmp_path / "chain.txt", time=t[::4], idiff=idiff[::4], vtank=vtank[::4], lo_en=lo_en[::4])
    figures = run_bench("chain", tmp_path)
    assert figures["gm_max_ms"] == pytest.approx(4.0, rel=2e-3)
    assert figures["gm_meter_ms"] == pytest.approx(4.0, rel=2e-3)
    assert figures["drift_db"] < 0.01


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
    # a single pole at 10 MHz is 20.04 dB down at 100 MHz, and a flat part of 0.5 stops it at 6 dB
    write_pole(tmp_path, 0, f, 0.3e-3 / (1 + 1j * f / 10e6))
    assert run_bench("pole", tmp_path)["stop0_db"] == pytest.approx(20.04, abs=0.05)
    write_pole(tmp_path, 0, f, 0.3e-3 * (1 + 0.5j * f / 10e6) / (1 + 1j * f / 10e6))
    assert run_bench("pole", tmp_path)["stop0_db"] == pytest.approx(5.98, abs=0.1)


def test_pole_stopband_outside_sweep():
    f = np.logspace(5, 7.5, 101)
    with pytest.raises(measure.MeasureError):
        measure.stopband_db(f, 1 / (1 + 1j * f / 10e6), 100e6)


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


def run_bench(name, folder):
    result = subprocess.run([sys.executable, measure.__file__, name], env={**os.environ, "SIGNOFF_DIR": str(folder)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return figures


def test_offset_bench_from_file(tmp_path):
    write(tmp_path / "offset.txt", index=[0], izero=[-93e-6], ipos=[2.94e-3], ineg=[-2.94e-3])
    figures = run_bench("offset", tmp_path)
    assert figures["offset_pct"] == pytest.approx(-3.163, abs=0.002)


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
    write(tmp_path / "offset.txt", index=[0], izero=[1e-6], ipos=[1e-3])
    with pytest.raises(measure.MeasureError):
        measure.offset(str(tmp_path))


def test_case_file_reads():
    data = measure.load(os.path.join(CASES, "wake_settle.txt"))
    t = data["time"]
    t_en = measure.crossing(t, data["en"], 0.6)
    settled = measure.last_outside(t, data["iout"], data["iout"][-1], 0.5, t_en)
    # written with a 100 ns time constant from en at 100 ns, 0.5 dB band
    assert (settled - t_en) * 1e9 == pytest.approx(100 * math.log(1 / (1 - 10 ** (-0.5 / 20))), rel=0.01)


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
