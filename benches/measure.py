#!/usr/bin/env python3
"""Figures of the txmod benches, computed from the vectors that each deck writes."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


trapezoid = getattr(np, "trapezoid", None) or np.trapz


# reading

def load(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    with open(path) as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, start=1)]
    lines = [(number, fields) for number, fields in lines if fields and not fields[0].startswith("#")]
    if not lines:
        raise MeasureError(f"{path}: no data")
    header = lines[0][1]
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
    if len(header) < 2 or not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    columns = {}
    for index, name in enumerate(header):
        if name in columns:
            raise MeasureError(f"{path}: column {name} twice")
        columns[name] = data[:, index]
    return columns


def column(columns, name):
    if name not in columns:
        raise MeasureError(f"no vector {name}")
    return columns[name]


# signal measures

def window(t, t0, t1):
    if t1 <= t0:
        raise MeasureError("empty window")
    slack = 1e-6 * (t1 - t0)
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise MeasureError(f"window {t0:.4g} to {t1:.4g} s lies outside the record")
    return max(t0, t[0]), min(t1, t[-1])


def integral(t, x, t0, t1):
    """Trapezoidal integral of a sampled signal from t0 to t1, with interpolated ends."""
    t0, t1 = window(t, t0, t1)
    inside = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[inside], [t1]))
    xs = np.concatenate(([np.interp(t0, t, x)], x[inside], [np.interp(t1, t, x)]))
    return float(np.sum((xs[1:] + xs[:-1]) * np.diff(ts)) / 2)


def average(t, x, t0, t1):
    return integral(t, x, t0, t1) / (t1 - t0)


def phasor(t, x, frequency, t0, t1):
    """Complex amplitude of the component at frequency, over a whole number of periods."""
    periods = (t1 - t0) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"window holds {periods:.4f} periods, not a whole number")
    t0, t1 = window(t, t0, t1)
    # sample finely enough for the products, then integrate
    steps = int(round(periods)) * 64
    grid = np.linspace(t0, t1, steps + 1)
    signal = np.interp(grid, t, x)
    angle = 2 * math.pi * frequency * grid
    real = trapezoid(signal * np.cos(angle), grid)
    imag = trapezoid(signal * np.sin(angle), grid)
    return 2 * complex(real, -imag) / (t1 - t0)


def gm_from_phasors(positive, negative, step_v):
    if step_v <= 0:
        raise MeasureError("input step must be positive")
    return abs(positive - negative) / step_v


def last_outside(t, x, final, band_db, t_start):
    """Last time after t_start at which x lies outside band_db of final, or t_start."""
    if final == 0:
        raise MeasureError("final value is zero")
    ratio = x / final
    low = 10 ** (-band_db / 20)
    high = 10 ** (band_db / 20)
    outside = ((ratio < low) | (ratio > high)) & (t >= t_start)
    if not np.any(outside):
        return t_start
    return float(t[outside][-1])


def last_outside_share(t, x, final, share, t_start):
    """Last time after t_start at which x differs from final by more than share of it."""
    if final == 0:
        raise MeasureError("final value is zero")
    outside = (np.abs(x - final) > share * abs(final)) & (t >= t_start)
    if not np.any(outside):
        return t_start
    return float(t[outside][-1])


def crossing(t, x, level, rising=True, after=None):
    """First time x crosses level in the given direction, after a time if one is given."""
    if after is not None:
        keep = t >= after
        t, x = t[keep], x[keep]
        if len(t) < 2:
            raise MeasureError("no record after the given time")
    above = x >= level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(edges) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level}")
    k = edges[0]
    return float(t[k] + (level - x[k]) * (t[k + 1] - t[k]) / (x[k + 1] - x[k]))


def gain_steps(gains):
    """Range and smallest and largest step in dB of a gain table ordered by code."""
    gains = np.asarray(gains, dtype=float)
    if len(gains) < 2 or np.any(gains <= 0):
        raise MeasureError("gain table needs two or more positive entries")
    steps = 20 * np.log10(gains[1:] / gains[:-1])
    return float(20 * np.log10(gains[-1] / gains[0])), float(steps.min()), float(steps.max())


def im3_dbc(t, x, t0, t1, f1, f2):
    """Worse of the two third-order products against the tone next to it."""
    tone1 = abs(phasor(t, x, f1, t0, t1))
    tone2 = abs(phasor(t, x, f2, t0, t1))
    low = abs(phasor(t, x, 2 * f1 - f2, t0, t1))
    high = abs(phasor(t, x, 2 * f2 - f1, t0, t1))
    if tone1 == 0 or tone2 == 0:
        raise MeasureError("a tone is missing")
    return 20 * math.log10(max(low / tone1, high / tone2, 1e-12))


def offset_pct(zero, positive, negative):
    """Offset at 0 V as a share of full scale, half the difference at +-full-scale input."""
    full = (positive - negative) / 2
    if full <= 0:
        raise MeasureError("full-scale current is not positive")
    return 100 * zero / full


def corner_frequency(frequency, magnitude, drop_db=3.0):
    """First frequency where magnitude falls drop_db below its first point."""
    level = 20 * np.log10(np.abs(magnitude))
    target = level[0] - drop_db
    below = np.nonzero(level <= target)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("no -3 dB point in the sweep")
    k = below[0]
    # interpolate on a log frequency axis
    f0, f1 = math.log10(frequency[k - 1]), math.log10(frequency[k])
    l0, l1 = level[k - 1], level[k]
    return 10 ** (f0 + (target - l0) * (f1 - f0) / (l1 - l0))


def tian_loop_gain(vx1, ix1, vx2, ix2):
    """Loop gain from the two runs of a Tian probe: voltage injected, then current."""
    return -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))


def phase_margins(frequency, gain):
    """Phase margin at every unity crossing of the loop gain, falling or rising, phase unwrapped
    from the lowest frequency."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # start near 0 deg, or near -180 deg for a loop that is positive feedback at DC, which
    # then reads a negative margin
    start = 0.0 if gain[0].real > 0 else -180.0
    phase -= 360 * round((phase[0] - start) / 360)
    above = magnitude > 1
    edges = np.nonzero(above[:-1] != above[1:])[0]
    if len(edges) == 0:
        raise MeasureError("loop gain never falls to one")
    margins = []
    for k in edges:
        l0, l1 = math.log10(magnitude[k]), math.log10(magnitude[k + 1])
        share = l0 / (l0 - l1)
        margins.append((180 + phase[k] + share * (phase[k + 1] - phase[k]),
                        10 ** (math.log10(frequency[k]) + share * math.log10(frequency[k + 1] / frequency[k]))))
    return margins


def phase_margin(frequency, gain):
    """Worst phase margin over the unity crossings."""
    return min(margin for margin, _ in phase_margins(frequency, gain))


def return_difference(frequency, gain):
    """Smallest |1 + T| over the sweep, and the frequency where it occurs."""
    distance = np.abs(1 + np.asarray(gain))
    k = int(np.argmin(distance))
    return float(distance[k]), float(frequency[k])


def noise_dbc(density, full_scale):
    """Noise in one sideband against the carrier, for a baseband current commutated by a square wave."""
    if full_scale <= 0 or density <= 0:
        raise MeasureError("noise density and full scale must be positive")
    return 10 * math.log10(density ** 2 / (2 * full_scale ** 2))


# benches

TANK_OHM = 250.0
OUTPUT_CM_V = 0.35
OUTPUT_CM_BAND_V = 0.1


def figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def scalar(data, name):
    values = column(data, name)
    if len(values) != 1:
        raise MeasureError(f"{name} holds {len(values)} values, not one")
    return float(values[0])


def output_cm(outp, outn, where):
    """Output common mode of an operating point, which must sit near 0.35 V."""
    common = (float(outp) + float(outn)) / 2
    if abs(common - OUTPUT_CM_V) > OUTPUT_CM_BAND_V:
        raise MeasureError(f"{where}: output common mode {common:.3f} V, operating point off")
    return common


STARTUP_DOWN = 12e-6      # en falls, tdown of the startup deck
STARTUP_UP = 14e-6        # en rises again, tup of the startup deck


def startup(folder):
    data = load(os.path.join(folder, "startup.txt"))
    t, current = column(data, "time"), column(data, "iref")
    # a reference that never starts reads its stuck current here, which the row's limit fails
    before = float(np.interp(STARTUP_DOWN - 50e-9, t, current))
    final = float(current[-1])
    t_en = crossing(t, column(data, "en"), column(data, "vdd")[-1] / 2, after=STARTUP_UP - 100e-9)
    figure("iref_ua", min(before, final) * 1e6)
    if final < 5e-6:
        # no start after release: it has not settled anywhere in the record
        settled = float(t[-1])
    else:
        settled = last_outside_share(t, current, final, 0.05, t_en)
    figure("settle_ns", (settled - t_en) * 1e9)
    ends = {name: float(column(data, name)[-1]) for name in ("vcm", "vbn", "vcn", "vbp", "vcp")}
    figure("vcm_v", ends["vcm"])
    figure("vbn_v", ends["vbn"])
    figure("vcn_vbn_v", ends["vcn"] - ends["vbn"])
    figure("vbp_vcp_v", ends["vbp"] - ends["vcp"])


# LO bursts of the chain and power decks
# The windows end a little before each burst, because the driver and the tank lag the source.
BURST_GUARD = 2e-9
GM_WINDOW = 10e-9
LO_SETTLE = 10e-9
POWER_SETTLE = 20e-9
POWER_PERIODS = 20


def burst_times(folder, name, names):
    times = load(os.path.join(folder, name))
    values = {key: scalar(times, key) for key in ("lo_hz",) + names}
    if values["lo_hz"] <= 0:
        raise MeasureError("LO frequency is not positive")
    return values


def lo_room(t_lo, start, latest):
    """lo_en must rise while the LO burst runs and early enough for the windows that follow."""
    if not start <= t_lo <= latest:
        raise MeasureError(f"lo_en at {t_lo * 1e9:.2f} ns, outside {start * 1e9:.2f} to {latest * 1e9:.2f} ns, "
                           "where the LO bursts need it")


def full_conversion(t, current, flo, start, stop, final, band_db=0.5):
    """End of the last one-period window from start whose LO fundamental lies outside band_db of
    final, or start."""
    low, high = 10 ** (-band_db / 20), 10 ** (band_db / 20)
    period = 1 / flo
    settled = start
    k = 0
    while start + (k + 1) * period <= stop * (1 + 1e-12):
        t0 = start + k * period
        ratio = abs(phasor(t, current, flo, t0, t0 + period)) / final
        if not low <= ratio <= high:
            settled = t0 + period
        k += 1
    if k == 0:
        raise MeasureError("no whole LO period between the burst start and the final window")
    return settled


def chain(folder):
    data = load(os.path.join(folder, "chain.txt"))
    times = burst_times(folder, "chain_times.txt", ("burst1_start", "burst1_stop", "input_step", "burst2_start", "burst2_stop"))
    flo = times["lo_hz"]
    t = column(data, "time")
    t_en = crossing(t, column(data, "en"), 0.6)
    t_lo = crossing(t, column(data, "lo_en"), 0.6)
    if not times["burst1_stop"] <= times["input_step"] < times["burst2_start"]:
        raise MeasureError("the input step does not lie between the LO bursts")

    # two 10 ns windows at the end of each burst, +200 mV in the first, -200 mV in the second
    windows = []
    for burst in ("burst1", "burst2"):
        end = times[f"{burst}_stop"] - BURST_GUARD
        if end - 2 * GM_WINDOW < times[f"{burst}_start"]:
            raise MeasureError(f"{burst} is too short for its windows")
        windows.append((end - 2 * GM_WINDOW, end - GM_WINDOW))
    lo_room(t_lo, times["burst1_start"], windows[0][0] - LO_SETTLE)

    def gm(signal, scale):
        values = []
        for offset in (0, GM_WINDOW):
            start_p, start_n = windows[0][0] + offset, windows[1][0] + offset
            positive = phasor(t, signal, flo, start_p, start_p + GM_WINDOW)
            negative = phasor(t, signal, flo, start_n, start_n + GM_WINDOW)
            values.append(gm_from_phasors(positive, negative, 0.4) * scale)
        return values

    # Gm is the current into the tank's 250 Ohm, from its differential voltage. The meters also
    # carry the reactive current of the quad's drain capacitance, so they read higher.
    vtank = column(data, "vtank")
    tank = gm(vtank, 1 / TANK_OHM)
    meter = gm(column(data, "idiff"), 1.0)
    figure("gm_max_ms", tank[1] * 1e3)
    figure("drift_db", abs(20 * math.log10(tank[1] / tank[0])))
    figure("gm_meter_ms", meter[1] * 1e3)

    # full conversion, en to the LO fundamental within 0.5 dB of the last +200 mV window
    current = vtank / TANK_OHM
    final_start = windows[0][0] + GM_WINDOW
    final = abs(phasor(t, current, flo, final_start, final_start + GM_WINDOW))
    if final == 0:
        raise MeasureError("no LO fundamental in the last +200 mV window")
    full = full_conversion(t, current, flo, times["burst1_start"], final_start + GM_WINDOW, final)
    figure("t_full_ns", (full - t_en) * 1e9)
    figure("t_lo_en_ns", (t_lo - t_en) * 1e9)


def eta(folder):
    cases = [load(os.path.join(folder, f"eta_case{case}.txt")) for case in (1, 2)]
    flo = 5.5e9
    values = []
    for start in (10e-9, 20e-9):
        stop = start + 10e-9
        tank = [phasor(column(data, "time"), column(data, "vtank"), flo, start, stop) / TANK_OHM for data in cases]
        inputs = [average(column(data, "time"), column(data, "iin"), start, stop) for data in cases]
        ideal = (4 / math.pi) * abs(inputs[0] - inputs[1]) / 2
        if ideal == 0:
            raise MeasureError("the two cases carry the same input")
        values.append(abs(tank[0] - tank[1]) / ideal)
    source = min(average(column(data, "time"), column(data, "vsource"), 20e-9, 30e-9) for data in cases)
    figure("eta", values[1])
    figure("mp_v", source)
    figure("drift_db", abs(20 * math.log10(values[1] / values[0])))


def power(folder):
    data = load(os.path.join(folder, "power.txt"))
    times = burst_times(folder, "power_times.txt", ("burst_start", "burst_stop"))
    t = column(data, "time")
    t_lo = crossing(t, column(data, "lo_en"), 0.6)
    stop = times["burst_stop"] - BURST_GUARD
    start = stop - POWER_PERIODS / times["lo_hz"]
    lo_room(t_lo, times["burst_start"], start - POWER_SETTLE)
    current = average(t, column(data, "isupply"), start, stop)
    supply = average(t, column(data, "vsupply"), start, stop)
    figure("p_mw", current * supply * 1e3)


WAKE_QUIET_SHARE = 0.05
WAKE_QUIET_WINDOW = 10e-9
WAKE_DRIFT_WINDOW = 100e-9
WAKE_FINE_DB = 0.05
WAKE_DRIFT_SPAN = 500e-9


def wake(folder):
    data = load(os.path.join(folder, "wake.txt"))
    t = column(data, "time")
    current = column(data, "iout")
    t_en = crossing(t, column(data, "en"), 0.6)
    final = float(current[-1])
    if abs(final) < 1e-4:
        raise MeasureError("no mirrored current at the end of the run")

    # a record that already carries its current before en would read a wake-up of zero
    before = (t >= t_en - WAKE_QUIET_WINDOW) & (t <= t_en)
    if not np.any(before):
        raise MeasureError("no record just before en")
    residual = float(np.max(np.abs(current[before])))
    if residual >= WAKE_QUIET_SHARE * abs(final):
        raise MeasureError(f"mirrored current {residual * 1e6:.1f} uA before en, "
                           f"{100 * residual / abs(final):.1f}% of its final value")
    figure("t_wake_ns", (last_outside(t, current, final, 0.5, t_en) - t_en) * 1e9)
    figure("t_fine_ns", (last_outside(t, current, final, WAKE_FINE_DB, t_en) - t_en) * 1e9)

    t_lo = crossing(t, column(data, "lo_en"), 0.6, after=t_en)
    at_lo = float(np.interp(t_lo, t, current))
    if at_lo * final <= 0:
        raise MeasureError(f"mirrored current {at_lo * 1e6:.1f} uA at lo_en, not of the final sign")
    figure("residual_lo_db", abs(20 * math.log10(at_lo / final)))

    # drift of the last 500 ns, which shows whether the end of the record is final
    late = average(t, current, t[-1] - WAKE_DRIFT_WINDOW, t[-1])
    earlier = average(t, current, t[-1] - WAKE_DRIFT_SPAN - WAKE_DRIFT_WINDOW, t[-1] - WAKE_DRIFT_SPAN)
    if late * earlier <= 0:
        raise MeasureError("mirrored current changes sign in the last 600 ns")
    figure("end_drift_db", abs(20 * math.log10(late / earlier)))

    common = (column(data, "outp")[-1] + column(data, "outn")[-1]) / 2
    vcm = float(column(data, "vcm")[-1])
    figure("cm_end_v", common)
    figure("cm_error_mv", abs(common - OUTPUT_CM_V) * 1e3)
    figure("cmfb_error_mv", abs(common - vcm) * 1e3)
    figure("vcm_error_mv", abs(vcm - OUTPUT_CM_V) * 1e3)


GAIN_SIGN = 1


def gain_table(data):
    """Signed static gain of every code, from the +-100 mV steps that the gain deck holds at each."""
    t = column(data, "time")
    current = column(data, "iout")
    first, period = 1100e-9, 400e-9
    gains = []
    for code in range(32):
        start = first + code * period + 150e-9
        high = average(t, current, start, start + 50e-9)
        low = average(t, current, start + 200e-9, start + 250e-9)
        gains.append((high - low) / 0.2)
    return gains


def gain_signs(gains):
    """Every code must give the design's sign."""
    # +100 mV on dacp raises the current into rfp, so (i_rfp - i_rfn)/2 is positive at tt
    wrong = [code for code, value in enumerate(gains) if value * GAIN_SIGN <= 0]
    if wrong:
        raise MeasureError(f"gain of the wrong sign at codes {wrong}")


def gain(folder):
    gains = gain_table(load(os.path.join(folder, "gain.txt")))
    gain_signs(gains)
    gains = [abs(value) for value in gains]
    span, smallest, largest = gain_steps(gains)
    figure("range_db", span)
    figure("min_step_db", smallest)
    figure("max_step_db", largest)
    figure("g0_ms", gains[0] * 1e3)
    figure("g31_ms", gains[31] * 1e3)


IM3_TONES = (2e6, 2.5e6)
TONE_BAND_DB = 1.0


def im3(folder):
    worst = []
    tone_errors = []
    for code in (31, 0):
        data = load(os.path.join(folder, f"im3_code{code}.txt"))
        t, current = column(data, "time"), column(data, "iout")
        value = im3_dbc(t, current, 1e-6, 5e-6, *IM3_TONES)
        worst.append(value)

        # each tone against the small-signal gain of the same operating point
        small = load(os.path.join(folder, f"im3_ac_code{code}.txt"))
        output_cm(scalar(small, "outp"), scalar(small, "outn"), f"code {code}")
        for number, frequency in enumerate(IM3_TONES, start=1):
            expected = abs(complex(scalar(small, f"tone{number}_re"), scalar(small, f"tone{number}_im")))
            if expected == 0:
                raise MeasureError(f"code {code}: no small-signal gain at {frequency / 1e6:g} MHz")
            tone = abs(phasor(t, current, frequency, 1e-6, 5e-6))
            error = 20 * math.log10(max(tone, 1e-30) / expected)
            if abs(error) > TONE_BAND_DB:
                raise MeasureError(f"code {code}: tone at {frequency / 1e6:g} MHz is {error:+.2f} dB "
                                   "off its small-signal gain")
            tone_errors.append(abs(error))
        figure(f"im3_code{code}_dbc", value)
    figure("im3_dbc", max(worst))
    figure("tone_error_db", max(tone_errors))


def offset(folder):
    data = load(os.path.join(folder, "offset.txt"))
    for case in ("zero", "pos", "neg"):
        output_cm(scalar(data, f"outp_{case}"), scalar(data, f"outn_{case}"), f"input {case}")
    zero, positive, negative = (scalar(data, name) for name in ("izero", "ipos", "ineg"))
    figure("offset_pct", offset_pct(zero, positive, negative))
    figure("offset_ua", zero * 1e6)
    figure("full_scale_ma", (positive - negative) / 2 * 1e3)


def band_levels(frequency, magnitude, low, high):
    """Levels in dB of the sweep from low to high, both ends interpolated on a log axis."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] < low < high <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"{low:.3g} to {high:.3g} Hz lies outside the sweep")
    level = 20 * np.log10(np.abs(magnitude))
    axis = np.log10(frequency)
    inside = (frequency > low) & (frequency < high)
    ends = np.interp([math.log10(low), math.log10(high)], axis, level)
    return level[0], np.concatenate(([ends[0]], level[inside], [ends[1]]))


def stopband_db(frequency, magnitude, low, high):
    """Smallest attenuation below the first point from low to high, in dB."""
    first, levels = band_levels(frequency, magnitude, low, high)
    return float(first - levels.max())


def peak_db(frequency, magnitude, low, high):
    """Highest level from low to high against the level at low, in dB."""
    _, levels = band_levels(frequency, magnitude, low, high)
    return float(levels.max() - levels[0])


def pole(folder):
    found = {}
    for code in (31, 0):
        data = load(os.path.join(folder, f"pole_code{code}.txt"))
        magnitude = np.hypot(column(data, "ire"), column(data, "iim"))
        found[code] = corner_frequency(column(data, "frequency"), magnitude) / 1e6
        if code == 0:
            stop = stopband_db(column(data, "frequency"), magnitude, 100e6, 1e9)
            peak = peak_db(column(data, "frequency"), magnitude, 100e6, 1e9)
    figure("f3db_mhz", max(found.values(), key=lambda value: abs(value - 10)))
    figure("f3db_code31_mhz", found[31])
    figure("f3db_code0_mhz", found[0])
    figure("stop0_db", stop)
    figure("peak0_db", peak)


def stab(folder):
    margins = {}
    returns = {}
    for loop in ("dm", "cm"):
        margins[loop] = []
        returns[loop] = []
        for code in range(32):
            if loop == "dm":
                point = load(os.path.join(folder, f"stab_op_code{code}.txt"))
                output_cm(scalar(point, "outp"), scalar(point, "outn"), f"code {code}")
            data = load(os.path.join(folder, f"stab_{loop}_code{code}.txt"))
            vx1 = column(data, "vx1re") + 1j * column(data, "vx1im")
            ix1 = column(data, "ix1re") + 1j * column(data, "ix1im")
            vx2 = column(data, "vx2re") + 1j * column(data, "vx2im")
            ix2 = column(data, "ix2re") + 1j * column(data, "ix2im")
            gain = tian_loop_gain(vx1, ix1, vx2, ix2)
            frequency = column(data, "frequency")
            margins[loop].append((phase_margin(frequency, gain), code))
            returns[loop].append((return_difference(frequency, gain)[0], code))
    for loop in ("dm", "cm"):
        worst = min(margins[loop])
        figure(f"pm_{loop}_deg", worst[0])
        figure(f"worst_{loop}_code", worst[1])
    for loop in ("dm", "cm"):
        smallest = min(returns[loop])
        figure(f"return_{loop}_min", smallest[0])
        figure(f"return_{loop}_code", smallest[1])


def noise(folder):
    data = load(os.path.join(folder, "noise.txt"))
    output_cm(scalar(data, "outp"), scalar(data, "outn"), "noise")
    density = scalar(data, "onoise")
    full = scalar(data, "full")
    figure("n100_dbc", noise_dbc(density, full))
    figure("full_scale_ma", full * 1e3)


BENCHES = {function.__name__: function for function in (startup, chain, eta, power, wake, gain, im3, offset, pole, stab, noise)}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
