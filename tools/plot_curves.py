#!/usr/bin/env python3
"""Draws doc/plots/*.png from the tt runs that `make typical` leaves under build/signoff."""

import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

RUNS = os.path.join("build", "signoff")
OUT = os.path.join("doc", "plots")
NOTE = "tt, core extracted"


def run_folder(bench):
    return os.path.join(RUNS, f"txmod.sim.{bench}", "spec", bench, "tt")


def gain_plot():
    gains = measure.gain_table(measure.load(os.path.join(run_folder("gain"), "gain.txt")))
    level = 20 * np.log10(np.array(gains) / gains[-1])
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(range(32), level, "o-", markersize=3)
    axis.set_xlabel("gain code")
    axis.set_ylabel("gain to code 31 (dB)")
    axis.set_title(f"Baseband gain against code ({NOTE})", fontsize=9)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "gain_code.png"))


def pole_plot():
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for code in (31, 0):
        data = measure.load(os.path.join(run_folder("pole"), f"pole_code{code}.txt"))
        magnitude = np.hypot(data["ire"], data["iim"])
        axis.semilogx(data["frequency"], 20 * np.log10(magnitude / magnitude[0]), label=f"code {code}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("mirrored current (dB)")
    axis.set_ylim(-30, 5)
    axis.set_title(f"Mirrored current against frequency ({NOTE})", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "pole.png"))


def wake_plot():
    data = measure.load(os.path.join(run_folder("wake"), "wake.txt"))
    t = data["time"] * 1e9
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(t, data["iout"] * 1e3, label="mirrored current (mA)")
    axis.plot(t, data["outp"], label="outp (V)")
    axis.plot(t, data["outn"], label="outn (V)")
    axis.axvline(measure.crossing(data["time"], data["en"], 0.6) * 1e9, color="gray", linestyle=":")
    axis.set_xlabel("time (ns)")
    axis.set_title(f"Wake-up at +200 mV, quad static ({NOTE})", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "wake.png"))


def main():
    os.makedirs(OUT, exist_ok=True)
    try:
        gain_plot()
        pole_plot()
        wake_plot()
    except measure.MeasureError as error:
        sys.exit(f"plot_curves: {error}; run make typical first")
    print(f"plots written to {OUT}")


if __name__ == "__main__":
    main()
