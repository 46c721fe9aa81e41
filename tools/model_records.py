#!/usr/bin/env python3
"""Records of the model too long for the transistors, set beside the transistor runs of each corner.

Reads the run folder of `signoff sim signoff/txmod.toml model im3 gain pole`, runs the fitted
model of every corner in Icarus (upconverted two-tone at codes 31 and 0, DC conversion at all 32
codes), and writes doc/model_records.md with two plots.
"""

import argparse
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import bench  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
TWO_TONE_PERIODS = 11000
TONE_CYCLES = (4, 5)          # cycles of each tone in the record
PRODUCT_CYCLES = (3, 6)       # 2*f1 - f2 and 2*f2 - f1


class RecordError(Exception):
    pass


def spectrum_lines(t, signal, f_lo, record_s):
    """Phasors of the LO and the sidebands of every tone and product, keyed by offset in cycles."""
    lines = {}
    t0, t1 = t[0], t[0] + record_s
    for cycles in TONE_CYCLES + PRODUCT_CYCLES:
        for sign in (1, -1):
            offset = sign * cycles
            lines[offset] = measure.phasor(t, signal, f_lo + offset / record_s, t0, t1)
    return lines


def two_tone(folder, package, code):
    output = os.path.join(folder, f"twotone_code{code}.txt")
    record = bench.run_model(folder, package, "twotone", output,
                             ("+amplitude=0.2", "+settle_ns=1000", f"+periods={TWO_TONE_PERIODS}", f"+code={code}"))
    t, signal = bench.split(record, 0)
    record_s = t[-1] - t[0]
    f_lo = TWO_TONE_PERIODS / record_s
    lines = spectrum_lines(t, signal, f_lo, record_s)
    levels = {offset: abs(value) for offset, value in lines.items()}
    worst, sideband = im3_and_sidebands(levels)
    os.remove(output)
    return {"im3_dbc": worst, "sideband_db": sideband, "levels": levels, "record_s": record_s}


def im3_and_sidebands(levels):
    """Worst third-order product against the tone beside it, and the worst upper-lower imbalance."""
    needed = [sign * cycles for sign in (1, -1) for cycles in TONE_CYCLES + PRODUCT_CYCLES]
    if any(offset not in levels for offset in needed):
        raise RecordError("spectrum lacks a tone or a product")
    if any(levels[sign * cycles] <= 0 for sign in (1, -1) for cycles in TONE_CYCLES):
        raise RecordError("a tone is missing")
    worst = max(20 * math.log10(max(levels[sign * product], 1e-30) / levels[sign * tone])
                for sign in (1, -1) for product, tone in zip(PRODUCT_CYCLES, TONE_CYCLES))
    sideband = max(abs(20 * math.log10(levels[cycles] / levels[-cycles])) for cycles in TONE_CYCLES)
    return worst, sideband


def code_sweep(folder, package):
    output = os.path.join(folder, "sweep.txt")
    record = bench.run_model(folder, package, "sweep", output,
                             ("+amplitude=0.1", "+settle_ns=300", "+periods=55"))
    conversion, static = [], []
    for code in range(32):
        t_positive, positive = bench.split(record, 2 * code)
        t_negative, negative = bench.split(record, 2 * code + 1)
        frequency = 55 / (t_positive[-1] - t_positive[0])
        conversion.append(fit.conversion_gm(t_positive, positive, t_negative, negative, frequency, 55, 0.2))
        keep_p = measure.column(record, "case") == 2 * code
        keep_n = measure.column(record, "case") == 2 * code + 1
        static.append((measure.column(record, "i_bb")[keep_p][-1] - measure.column(record, "i_bb")[keep_n][-1]) / 0.2)
    os.remove(output)
    return conversion, static


def transistor(runs, corner):
    im3 = {}
    for code in (31, 0):
        data = measure.load(os.path.join(runs, "spec", "im3", corner, f"im3_code{code}.txt"))
        im3[code] = measure.im3_dbc(measure.column(data, "time"), measure.column(data, "iout"), 1e-6, 5e-6, 2e6, 2.5e6)
    gains = measure.gain_table(measure.load(os.path.join(runs, "spec", "gain", corner, "gain.txt")))
    poles = {}
    for code in (31, 0):
        data = measure.load(os.path.join(runs, "spec", "pole", corner, f"pole_code{code}.txt"))
        magnitude = np.hypot(measure.column(data, "ire"), measure.column(data, "iim"))
        poles[code] = measure.corner_frequency(measure.column(data, "frequency"), magnitude) / 1e6
    return im3, gains, poles


def model_figures(runs, corner):
    figures = {}
    with open(os.path.join(runs, "spec", "model", corner, "command.log")) as handle:
        for line in handle:
            found = bench.FIGURE.match(line.strip())
            if found:
                figures[found.group(1)] = float(found.group(2))
    for name in ("gm_model_ms", "gm_chain_ms", "gm_error_db", "pole_mhz", "eta"):
        if name not in figures:
            raise RecordError(f"{corner}: the model bench printed no {name}")
    return figures


def plots(results, path_two_tone, path_sweep):
    import matplotlib
    import matplotlib.ticker
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    tt = results["tt"]
    levels = tt["two_tone"][31]["levels"]
    record_s = tt["two_tone"][31]["record_s"]
    carrier = max(levels[cycles] for cycles in TONE_CYCLES)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for offset, level in sorted(levels.items()):
        value = 20 * math.log10(level / carrier)
        axis.vlines(offset / record_s / 1e6, -120, value, color="C0" if abs(offset) in TONE_CYCLES else "C3")
    axis.set_xlabel("offset from the LO (MHz)")
    axis.set_ylabel("dBc")
    axis.set_ylim(-120, 5)
    axis.set_title("Model, tt, code 31: tones at 2 and 2.5 MHz, 200 mV each, and their products", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path_two_tone)
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for index, corner in enumerate(CORNERS):
        entry = results[corner]
        axis.plot(range(32), np.array(entry["static_model"]) * 1e3, color=f"C{index}", label=f"{corner} model")
        axis.plot(range(32), np.array(entry["static_transistor"]) * 1e3, "o", color=f"C{index}", markersize=2.5)
    axis.set_yscale("log")
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.ScalarFormatter())
    axis.set_xlabel("gain code")
    axis.set_ylabel("static gain (mS)")
    axis.set_title("Static gain, model (lines) and transistors (dots)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path_sweep)
    plt.close(figure)


def table(results):
    lines = ["# Model records", "",
             "Generated by tools/model_records.py (`make model_records`). Do not edit.", "",
             "Each corner's model was fitted by the model bench in the same run that made the transistor",
             "figures beside it (`signoff sim signoff/txmod.toml model im3 gain pole`, core extracted).",
             "Both two-tones have tones of 200 mV peak differential each, half of full scale. The model's",
             "is upconverted by its LO, and the transistor IM3 comes from the im3 bench with the quad held",
             "static. The code sweep steps the input by +-100 mV at each code, as the gain bench does.", "",
             "## Conversion Gm at code 31", "",
             "| Corner | Model (mS) | Transistor chain (mS) | Error (dB) | eta |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        figures = results[corner]["figures"]
        lines.append(f"| {corner} | {figures['gm_model_ms']:.3f} | {figures['gm_chain_ms']:.3f} | "
                     f"{figures['gm_error_db']:+.3f} | {figures['eta']:.3f} |")
    lines += ["", "## Two-tone", "",
              "| Corner | Code | Model IM3, upconverted (dBc) | Transistor IM3, quad static (dBc) | Sideband pair (dB) |",
              "|---|---|---|---|---|"]
    for corner in CORNERS:
        for code in (31, 0):
            model = results[corner]["two_tone"][code]
            lines.append(f"| {corner} | {code} | {model['im3_dbc']:.1f} | {results[corner]['im3'][code]:.1f} | "
                         f"{model['sideband_db']:.3f} |")
    lines += ["", "## Code sweep", "",
              "| Corner | Range, model (dB) | Range, transistors (dB) | Largest step, model (dB) | "
              "Largest static difference (dB) | Pole at 31 / 0, transistors (MHz) | Pole, model (MHz) |",
              "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        entry = results[corner]
        model_span, _, model_step = measure.gain_steps(entry["conversion"])
        transistor_span, _, _ = measure.gain_steps(entry["static_transistor"])
        difference = max(abs(20 * math.log10(m / t)) for m, t in zip(entry["static_model"], entry["static_transistor"]))
        lines.append(f"| {corner} | {model_span:.2f} | {transistor_span:.2f} | {model_step:.3f} | {difference:.2f} | "
                     f"{entry['poles'][31]:.2f} / {entry['poles'][0]:.2f} | {entry['figures']['pole_mhz']:.2f} |")
    lines.append("")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", help="run folder of signoff sim")
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc"))
    arguments = parser.parse_args(argv[1:])

    results = {}
    try:
        for corner in CORNERS:
            folder = os.path.join(arguments.runs, "spec", "model", corner)
            package = os.path.join(folder, "tx_model_params.sv")
            if not os.path.isfile(package):
                raise RecordError(f"{corner}: no fitted package in {folder}")
            im3, gains, poles = transistor(arguments.runs, corner)
            conversion, static = code_sweep(folder, package)
            results[corner] = {"figures": model_figures(arguments.runs, corner),
                               "two_tone": {code: two_tone(folder, package, code) for code in (31, 0)},
                               "im3": im3, "poles": poles, "conversion": conversion,
                               "static_model": static, "static_transistor": gains}
            print(f"{corner}: done", file=sys.stderr)
        with open(os.path.join(arguments.doc, "model_records.md"), "w") as handle:
            handle.write(table(results))
        plots(results, os.path.join(arguments.doc, "plots", "model_twotone.png"),
              os.path.join(arguments.doc, "plots", "model_sweep.png"))
    except (RecordError, bench.BenchError, fit.FitError, measure.MeasureError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
