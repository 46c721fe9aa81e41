#!/usr/bin/env python3
"""Model bench: block runs at one corner, fitted parameters, the model in Icarus, and the transistor chain."""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

import fit
from measure import MeasureError, column, load

ROOT = os.getcwd()
HERE = os.path.dirname(os.path.abspath(__file__))
TANK_OHM = 250.0
FLO = 5.5e9
STEP_V = 0.4
AMPLITUDE_V = 0.2
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


def inline(text):
    """The deck's own includes written out, because ngspice does not expand $ROOT in them."""
    lines = []
    for line in text.splitlines():
        found = INCLUDE.match(line)
        if found:
            with open(os.path.join(ROOT, found.group(1))) as handle:
                lines.append(inline(handle.read()))
        else:
            lines.append(line.replace("$ROOT", ROOT))
    return "\n".join(lines)


def run_deck(name, folder, substitutions=None):
    """One deck of model/decks at the corner, and the name = value lines that it echoes."""
    with open(os.path.join(HERE, "decks", f"{name}.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    body = inline(body) + "\n"
    for key, value in (substitutions or {}).items():
        body = body.replace(f"${key}", f"{value:.9e}")
    if re.search(r"\$[A-Z]", body):
        raise BenchError(f"deck {name}: a placeholder is left")
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n.include {environment('SIGNOFF_HEADER')}\n"
                     f".include {environment('SIGNOFF_NETLIST')}\n{body}")
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        lines = handle.read().splitlines()
    if result.returncode != 0:
        raise BenchError(f"deck {name}: ngspice exited {result.returncode}, see {log}")
    if any(line.lower().startswith(("error", "fatal")) for line in lines):
        raise BenchError(f"deck {name}: ngspice reported an error, see {log}")
    figures = {}
    for line in lines:
        found = FIGURE.match(line.strip())
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise BenchError(f"deck {name}: {line.strip()} is not a number")
    return figures


def need(figures, name, deck):
    if name not in figures:
        raise BenchError(f"deck {deck}: {name} missing")
    return figures[name]


def fit_blocks(folder):
    """Every parameter of the model, from the block runs."""
    table = fit.rl_table(run_deck("rl", folder))

    currents = run_deck("feedback", folder)
    resistor_ratio = fit.feedback_ratio(need(currents, "i_from_input", "feedback"),
                                        need(currents, "i_from_output", "feedback"))

    run_deck("mirror", folder)
    sweep = load(os.path.join(folder, "mirror.txt"))
    k_mirror = fit.mirror_ratio(column(sweep, "i_in"), column(sweep, "i_copy"))

    static = run_deck("core", folder)
    levels, poles = {}, {}
    for code in (31, 0):
        response = load(os.path.join(folder, f"core_ac{code}.txt"))
        levels[code], poles[code] = fit.level_and_pole(column(response, "frequency"), column(response, "ire"),
                                                       column(response, "iim"))
    slope, shunt = fit.slope_and_shunt(levels[31], levels[0], table[31], table[0])
    closed_loop = 2 * slope / k_mirror
    pole = poles[31]

    targets = {name.upper(): need(static, name, "core")
               for name in ("i_rfp_positive", "i_rfn_positive", "i_rfp_negative", "i_rfn_negative")}
    solved = run_deck("eta", folder, targets)
    tank, halves = [], []
    for case in (1, 2):
        record = load(os.path.join(folder, f"eta_case{case}.txt"))
        t = column(record, "time")
        tank.append(fit.phasor(t, column(record, "vtank"), FLO, t[-1] - 10e-9, t[-1]))
        halves.append((need(solved, f"static_p_case{case}", "eta") - need(solved, f"static_n_case{case}", "eta")) / 2)
    eta = fit.commutation_efficiency(tank[0], tank[1], halves[0], halves[1], TANK_OHM)

    run_deck("twotone", folder)
    cubic = {}
    for code in (31, 0):
        record = load(os.path.join(folder, f"twotone_code{code}.txt"))
        cubic[code] = fit.cubic_term(column(record, "time"), column(record, "iout"), AMPLITUDE_V, 2e6, 2.5e6,
                                     1e-6, 3e-6, pole)

    run_deck("wake", folder)
    record = load(os.path.join(folder, "wake.txt"))
    supply = float(environment("SIGNOFF_VDD"))
    delay, tau = fit.wake_fit(column(record, "time"), column(record, "iout"), column(record, "cmfb_en"), supply / 2)

    parameters = {"FEEDBACK_RATIO": closed_loop, "K_MIRROR": k_mirror, "G_SHUNT": shunt, "ETA": eta, "F_POLE": pole,
                  "CUBIC_CODE0": cubic[0], "CUBIC_CODE31": cubic[31], "WAKE_DELAY": delay, "WAKE_TAU": tau}
    checks = {"rf_rin": resistor_ratio, "pole_code0_mhz": poles[0] / 1e6}
    return parameters, table, checks


def run_model(folder, package_path, mode, output, extra=()):
    """tb_model in Icarus with a fitted package."""
    folder = os.path.abspath(folder)
    output = os.path.abspath(output)
    binary = os.path.join(folder, "tb_model.vvp")
    if not os.path.isfile(binary) or os.path.getmtime(binary) < os.path.getmtime(package_path):
        sources = [package_path, os.path.join(HERE, "tx_model.sv"), os.path.join(HERE, "tb_model.sv")]
        result = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"iverilog: {result.stderr.strip()}")
    command = ["vvp", "-n", binary, f"+mode={mode}", f"+out={output}"] + list(extra)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "$finish called" not in result.stdout + result.stderr:
        raise BenchError(f"vvp {mode}: {(result.stdout + result.stderr).strip()[-400:]}")
    return load(output)


def split(record, case):
    keep = column(record, "case") == case
    if not np.any(keep):
        raise BenchError(f"model record has no case {case}")
    return column(record, "time")[keep], column(record, "i_rf")[keep]


def model_gm(folder, package_path, periods=55):
    record = run_model(folder, package_path, "gm", os.path.join(folder, "model_gm.txt"),
                       (f"+amplitude={AMPLITUDE_V}", "+settle_ns=2000", f"+periods={periods}"))
    t_positive, positive = split(record, 0)
    t_negative, negative = split(record, 1)
    frequency = periods / (t_positive[-1] - t_positive[0])
    return fit.conversion_gm(t_positive, positive, t_negative, negative, frequency, periods, STEP_V)


def transistor_gm(folder):
    run_deck("chain", folder)
    records = [load(os.path.join(folder, f"chain_case{case}.txt")) for case in (1, 2)]
    return fit.conversion_gm(column(records[0], "time"), column(records[0], "vtank"),
                             column(records[1], "time"), column(records[1], "vtank"),
                             FLO, 55, STEP_V, 1 / TANK_OHM)


def figure(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit-only", action="store_true", help="fit and run the model, without the chain")
    parser.add_argument("--package", help="also write the fitted package here")
    arguments = parser.parse_args(argv[1:])

    try:
        folder = environment("SIGNOFF_DIR")
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        parameters, table, checks = fit_blocks(folder)
        text = fit.package(parameters, table, corner)
        package_path = os.path.join(folder, "tx_model_params.sv")
        for path in filter(None, (package_path, arguments.package)):
            with open(path, "w") as handle:
                handle.write(text)

        gm_model = model_gm(folder, package_path)
        figure("gm_model_ms", gm_model * 1e3)
        figure("pole_mhz", parameters["F_POLE"] / 1e6)
        figure("eta", parameters["ETA"])
        figure("g_shunt_us", parameters["G_SHUNT"] * 1e6)
        figure("k_mirror", parameters["K_MIRROR"])
        figure("feedback_ratio", parameters["FEEDBACK_RATIO"])
        figure("rf_rin", checks["rf_rin"])
        figure("pole_code0_mhz", checks["pole_code0_mhz"])
        figure("cubic_code31", parameters["CUBIC_CODE31"])
        figure("cubic_code0", parameters["CUBIC_CODE0"])
        figure("wake_delay_ns", parameters["WAKE_DELAY"] * 1e9)
        figure("wake_tau_ns", parameters["WAKE_TAU"] * 1e9)
        figure("range_db", 20 * math.log10((table[31] + parameters["G_SHUNT"]) / (table[0] + parameters["G_SHUNT"])))
        if not arguments.fit_only:
            gm_chain = transistor_gm(folder)
            figure("gm_chain_ms", gm_chain * 1e3)
            figure("gm_error_db", 20 * math.log10(gm_model / gm_chain))
    except (BenchError, fit.FitError, MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
