"""Parameters of the real-number model, fitted from the block runs of one corner."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from measure import MeasureError, corner_frequency, crossing, phasor  # noqa: E402


class FitError(Exception):
    pass


CODES = 32
PARAMETERS = ("FEEDBACK_RATIO", "K_MIRROR", "G_SHUNT", "ETA", "F_POLE", "CUBIC_CODE0", "CUBIC_CODE31",
              "WAKE_DELAY", "WAKE_TAU")


def finite(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"{name} is not a finite number")
    return float(value)


def rl_table(figures):
    """Bridge conductance per side (2/RL) at every code, from g_rl_0 to g_rl_31."""
    table = []
    for code in range(CODES):
        name = f"g_rl_{code}"
        if name not in figures:
            raise FitError(f"{name} missing")
        value = finite(name, figures[name])
        if value <= 0:
            raise FitError(f"{name} is not positive")
        table.append(value)
    return table


def feedback_ratio(from_input, from_output):
    """Rf/Rin from the summing-node currents of equal steps at the input and at the output."""
    from_input = finite("input current", from_input)
    from_output = finite("output current", from_output)
    if from_output == 0:
        raise FitError("no current from the output step")
    ratio = from_input / from_output
    if ratio <= 0:
        raise FitError("input and output steps pull the summing node opposite ways")
    return ratio


def mirror_ratio(current_in, current_copy, low=0.75e-3, high=1.25e-3):
    """Small-signal copy ratio between two currents of the output device, from a gate sweep."""
    current_in = np.asarray(current_in, dtype=float)
    current_copy = np.asarray(current_copy, dtype=float)
    if len(current_in) < 2 or len(current_in) != len(current_copy):
        raise FitError("mirror sweep needs two or more points of each current")
    if np.any(np.diff(current_in) <= 0):
        raise FitError("output device current does not rise through the sweep")
    if not current_in[0] <= low < high <= current_in[-1]:
        raise FitError(f"sweep does not reach {low * 1e3:.2f} to {high * 1e3:.2f} mA")
    copies = np.interp([low, high], current_in, current_copy)
    return float((copies[1] - copies[0]) / (high - low))


def slope_and_shunt(level_max, level_min, g_max, g_min):
    """Conversion per unit of bridge conductance, and the conductance beside the bridge.

    The static conversion is slope * (G_RL + Gsh) at every code, so its levels at the two end
    codes give both. The slope carries K and the closed-loop ratio of the opamp together.
    """
    for name, value in (("level at code 31", level_max), ("level at code 0", level_min),
                        ("bridge at code 31", g_max), ("bridge at code 0", g_min)):
        if finite(name, value) <= 0:
            raise FitError(f"{name} is not positive")
    if g_max <= g_min or level_max <= level_min:
        raise FitError("conversion does not rise with the bridge conductance")
    slope = (level_max - level_min) / (g_max - g_min)
    shunt = level_max / slope - g_max
    if shunt < 0:
        raise FitError(f"the levels leave a negative conductance beside the bridge ({shunt * 1e6:.1f} uS)")
    return slope, shunt


def level_and_pole(frequency, real, imaginary):
    """Low-frequency level and -3 dB frequency of a single-pole response."""
    magnitude = np.hypot(np.asarray(real, dtype=float), np.asarray(imaginary, dtype=float))
    if len(magnitude) < 2 or magnitude[0] == 0:
        raise FitError("empty response")
    try:
        pole = corner_frequency(np.asarray(frequency, dtype=float), magnitude)
    except MeasureError as error:
        raise FitError(str(error))
    return float(magnitude[0]), float(pole)


def commutation_efficiency(tank_case1, tank_case2, static_case1, static_case2, tank_ohm):
    """Fundamental into the tank over (4/pi) times the static half-difference current, both cases apart."""
    ideal = (4 / math.pi) * abs(finite("static case 1", static_case1) - finite("static case 2", static_case2))
    if ideal == 0:
        raise FitError("the two cases carry the same static current")
    if tank_ohm <= 0:
        raise FitError("tank resistance is not positive")
    return abs(tank_case1 - tank_case2) / tank_ohm / ideal


def cubic_term(t, signal, amplitude, f1, f2, t0, t1, pole_hz):
    """Coefficient c of x + c*x^3 on the filtered input, from a two-tone record.

    The size comes from the third-order products against their tones and the sign from their
    phase against 2*phase(f1) - phase(f2). The tones reach the cubic through the pole.
    """
    if amplitude <= 0 or pole_hz <= 0:
        raise FitError("tone amplitude and pole must be positive")
    try:
        tone1 = phasor(t, signal, f1, t0, t1)
        tone2 = phasor(t, signal, f2, t0, t1)
        low = phasor(t, signal, 2 * f1 - f2, t0, t1)
        high = phasor(t, signal, 2 * f2 - f1, t0, t1)
    except MeasureError as error:
        raise FitError(str(error))
    if abs(tone1) == 0 or abs(tone2) == 0:
        raise FitError("a tone is missing")
    unit1, unit2 = tone1 / abs(tone1), tone2 / abs(tone2)
    values = []
    for product, expected, tone, frequency in ((low, unit1 ** 2 * np.conj(unit2), tone1, f1),
                                                (high, unit2 ** 2 * np.conj(unit1), tone2, f2)):
        filtered = amplitude / math.hypot(1, frequency / pole_hz)
        size = (4 / 3) * abs(product) / (abs(tone) * filtered ** 2)
        values.append(size if (product * np.conj(expected)).real >= 0 else -size)
    return float(sum(values) / 2)


def wake_fit(t, current, release, threshold):
    """Delay after release and time constant of a first-order rise, from its 10% and 90% times."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    try:
        t_release = crossing(t, np.asarray(release, dtype=float), threshold)
    except MeasureError as error:
        raise FitError(f"release: {error}")
    final = current[-1]
    if final == 0:
        raise FitError("no current at the end of the record")
    share = current / final
    try:
        t10 = crossing(t, share, 0.1, after=t_release)
        t90 = crossing(t, share, 0.9, after=t_release)
    except MeasureError as error:
        raise FitError(f"rise: {error}")
    tau = (t90 - t10) / math.log(9)
    if tau <= 0:
        raise FitError("rise has no time constant")
    delay = t10 - t_release - tau * math.log(10 / 9)
    # A foot steeper than one pole reads a negative delay, which the model cannot take.
    return max(delay, 0.0), tau


def conversion_gm(time_positive, signal_positive, time_negative, signal_negative, frequency, periods, step_v, scale=1.0):
    """Difference of the LO-fundamental phasors of two DC cases over the input step, last periods of each."""
    if step_v <= 0:
        raise FitError("input step must be positive")
    values = []
    for t, x in ((time_positive, signal_positive), (time_negative, signal_negative)):
        t = np.asarray(t, dtype=float)
        t1 = float(t[-1])
        t0 = t1 - periods / frequency
        try:
            values.append(phasor(t, np.asarray(x, dtype=float) * scale, frequency, t0, t1))
        except MeasureError as error:
            raise FitError(str(error))
    return abs(values[0] - values[1]) / step_v


def package(parameters, table, corner):
    """SystemVerilog package of the fitted parameters."""
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise FitError(f"parameters missing: {', '.join(missing)}")
    if len(table) != CODES:
        raise FitError(f"bridge table has {len(table)} codes")
    lines = [f"// Generated by model/bench.py from the block runs at {corner}. Do not edit.",
             "", "`timescale 1ps / 1fs", "", "package tx_model_params;", ""]
    for name in PARAMETERS:
        lines.append(f"    localparam real {name} = {finite(name, parameters[name]):.9e};")
    lines += ["", "    function automatic real rl_conductance(input int code);", "        case (code)"]
    for code, value in enumerate(table):
        lines.append(f"            {code}: rl_conductance = {finite('bridge', value):.9e};")
    lines += ["            default: rl_conductance = 0.0;", "        endcase", "    endfunction", "",
              "endpackage", ""]
    return "\n".join(lines)
