#!/usr/bin/env python3
"""Runs the benches that carry binding rows at the crossings and writes doc/crossings.md."""

import argparse
import csv
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

BENCHES = ["startup", "stab", "pole", "wake", "gain", "im3", "chain", "model"]
MAIN = "signoff/txmod.toml"
SIDE = "signoff/side/crossings.toml"


class Crossing:
    def __init__(self, name, config, corner, at, transistors, passives, temp, vdd):
        self.name = name
        self.config = config
        self.corner = corner
        self.at = at
        self.transistors = transistors
        self.passives = passives
        self.temp = temp
        self.vdd = vdd


# The supply crossings move vdd_lo with vdd, as the locked corners do, because --at vdd alone
# leaves the LO driver on the corner's own supply.
CROSSINGS = [
    Crossing("ff_hot_1v14", MAIN, "ff_hot", ["vdd=1.14", "vdd_lo=1.14"], "ff", "bcs", 85, 1.14),
    Crossing("ss_cold_1v26", MAIN, "ss_cold", ["vdd=1.26", "vdd_lo=1.26"], "ss", "wcs", -20, 1.26),
    Crossing("ss_bcs_cold", SIDE, "ss_bcs_cold", [], "ss", "bcs", -20, 1.14),
    Crossing("ss_bcs_hot", SIDE, "ss_bcs_hot", [], "ss", "bcs", 85, 1.14),
    Crossing("ff_wcs_cold", SIDE, "ff_wcs_cold", [], "ff", "wcs", -20, 1.26),
    Crossing("ff_wcs_hot", SIDE, "ff_wcs_hot", [], "ff", "wcs", 85, 1.26),
    Crossing("sf_tt", SIDE, "sf_tt", [], "sf", "typical", 27, 1.2),
    Crossing("sf_wcs_cold", SIDE, "sf_wcs_cold", [], "sf", "wcs", -20, 1.14),
    Crossing("fs_tt", SIDE, "fs_tt", [], "fs", "typical", 27, 1.2),
    Crossing("fs_bcs_hot", SIDE, "fs_bcs_hot", [], "fs", "bcs", 85, 1.14),
]


class Run:
    def __init__(self, bench, crossing, out):
        self.bench = bench
        self.crossing = crossing
        self.folder = os.path.join(out, bench, crossing.name)
        self.log = self.folder + ".log"
        self.command = ["signoff", "sim", crossing.config, bench, "--corner", crossing.corner]
        for setting in crossing.at:
            # the start-up bench holds tx_bias alone and has no LO supply
            if bench == "startup" and setting.startswith("vdd_lo="):
                continue
            self.command += ["--at", setting]
        self.command += ["-j", "1", "--out", self.folder]
        self.status = None
        self.seconds = None
        self.figures = None
        self.rows = []

    def text(self):
        return " ".join(self.command)


# running

def execute(run):
    os.makedirs(os.path.dirname(run.folder), exist_ok=True)
    start = time.monotonic()
    with open(run.log, "w") as log:
        try:
            run.status = subprocess.run(run.command, stdout=log, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            log.write(f"{error}\n")
            run.status = -1
    run.seconds = time.monotonic() - start
    collect(run)
    return run


def collect(run):
    with open(run.log) as handle:
        lines = handle.read().splitlines()
    head = re.compile(rf"^{re.escape(run.bench)} {re.escape(run.crossing.corner)}\b[^:]*: (.*=.*)$")
    for line in lines:
        found = head.match(line)
        if found and run.figures is None:
            run.figures = found.group(1)
        found = re.match(r"^row (\S+), ([^:]+): (.*)$", line)
        if found:
            run.rows.append({"row": found.group(1), "status": found.group(2), "text": found.group(3)})

    # figure, unit and netlist of each row as signoff recorded them
    values = os.path.join(run.folder, "spec", "values.csv")
    recorded = {}
    if os.path.isfile(values):
        with open(values, newline="") as handle:
            for record in csv.DictReader(handle):
                recorded[record.get("row")] = record
    for row in run.rows:
        record = recorded.get(row["row"], {})
        row["value"] = record.get("value", "")
        row["unit"] = record.get("unit", "")
        row["netlist"] = record.get("netlist", "")


def outcome(run):
    if run.figures is None or not run.rows:
        return "no figures"
    if run.status not in (0, 1):
        return f"failed (exit {run.status})"
    judged = [row for row in run.rows if row["row"] not in TYPICAL_ONLY]
    if not judged:
        return "no figures"
    if any(row["status"].startswith("missed") for row in judged):
        return "missed"

    # signoff may print a figure and still not judge its row, for example when the value looks as
    # if it lacked its unit's prefix, so a row counts only when it says met and has a value
    if not all(row["status"].startswith("met") for row in judged):
        return "not measured"
    if not all(row["value"] for row in judged):
        return "no value recorded"
    return "met"


def typical_rows(path):
    """Names of the rows that hold at the typical corner alone, in a configuration and its includes."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    names = {row["name"] for row in config.get("spec", []) if row.get("corners") == ["tt"]}
    included = config.get("include", [])
    for child in [included] if isinstance(included, str) else included:
        names |= typical_rows(child)
    return names


TYPICAL_ONLY = typical_rows(MAIN)

# The start-up bench holds tx_bias alone, and the model bench sets the fitted model against a chain
# of the core. Every other bench holds the whole core, whose opamp,
# CMFB, mirror and RL array come from their extracted layouts, while signoff calls the mixed
# netlist a schematic.
NETLIST = {"startup": "schematic (tx_bias)", "model": "model against the core extracted"}
CORE = "core extracted, tx_bias, tx_feedback and tx_quad schematic"


def stretch_rows(path):
    """Names of the stretch rows of a configuration and the files it includes."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    names = {row["name"] for row in config.get("spec", []) if row.get("stretch")}
    included = config.get("include", [])
    for child in [included] if isinstance(included, str) else included:
        names |= stretch_rows(child)
    return names


# report

def cell(text):
    # signoff and the model bench name some logs by absolute path, which the report gives from the
    # project's root
    return str(text).replace(os.getcwd() + os.sep, "").replace("|", "\\|")


def report(runs, benches, path):
    lines = ["# Crossing runs", ""]
    lines += [
        "The five locked corners move transistors, passives, temperature and supply together, with slow",
        "transistors always beside wcs passives at 1.14 V and fast ones beside bcs passives at 1.26 V.",
        "The crossings pair them the other way round, and the kit's skew corners (sf is slow NMOS with fast",
        "PMOS, fs the reverse) move the two device types apart. Every bench that carries a binding row is run",
        "once at each crossing before the corners count as closed. The runs are made outside CI by `make crossings`",
        "(tools/crossings.py), one `signoff sim` a bench and crossing, each in its own folder under",
        "build/crossings/, and this file is written from what they print.",
        "",
        "| Crossing | Transistors | Resistors, capacitors, HBT | Temperature (C) | vdd and vdd_lo (V) | Configuration |",
        "|---|---|---|---|---|---|",
    ]
    for crossing in CROSSINGS:
        lines.append(f"| {crossing.name} | {crossing.transistors} | {crossing.passives} | {crossing.temp} | "
                     f"{crossing.vdd} | {crossing.config} |")
    lines += [
        "",
        "The supply crossings run a locked corner with `--at`, and set vdd_lo as well as vdd, because the LO",
        "driver would otherwise stay on the corner's own supply. The passive and skew crossings are corners of",
        "the side configuration signoff/side/crossings.toml, which includes signoff/txmod.toml and is kept out",
        "of signoff/ so that CI does not run it. Rows with mismatch samples run their samples at every crossing.",
        "",
    ]

    lines += ["## Results", ""]
    left_out = [bench for bench in BENCHES if bench not in benches]
    if left_out:
        lines += [
            f"This is a trial run on the {words(benches)} bench{'es' if len(benches) > 1 else ''} only.",
            f"The {words(left_out)} bench{'es were' if len(left_out) > 1 else ' was'} not run, "
            "so the crossings are not closed.",
            "",
        ]

    stretch = stretch_rows(MAIN)
    lines += ["| Crossing | Bench | Row | Figure | Unit | Status | Netlist |", "|---|---|---|---|---|---|---|"]
    for run in runs:
        if not run.rows:
            lines.append(f"| {run.crossing.name} | {run.bench} | none | | | no row judged, see {run.log} | |")
        for row in run.rows:
            status = cell(row["status"]) + " (stretch)" * (row["row"] in stretch)
            if not row["status"].startswith(("met", "missed")):
                status += f": {cell(row['text'])}"
            if row["row"] in TYPICAL_ONLY:
                status = "not judged, a row of the typical corner alone"
            lines.append(f"| {run.crossing.name} | {run.bench} | {row['row']} | {row['value']} | {row['unit']} | "
                         f"{status} | {NETLIST.get(run.bench, CORE)} |")

    lines += ["", "Each run printed these figures:", "",
              "| Crossing | Bench | Outcome | Printed figures | Time (s) | Command |",
              "|---|---|---|---|---|---|"]
    for run in runs:
        figures = cell(run.figures) if run.figures is not None else f"none (exit {run.status}), see {run.log}"
        lines.append(f"| {run.crossing.name} | {run.bench} | {outcome(run)} | {figures} | {run.seconds:.0f} | "
                     f"`{run.text()}` |")
    total = sum(run.seconds for run in runs)
    good = sum(outcome(run) == "met" for run in runs)
    lines += ["", f"{good} of {len(runs)} runs met every binding row. The runs took {total / 60:.1f} minutes "
              "in all, added up one after the other.", ""]

    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def words(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*", help=f"some of {', '.join(BENCHES)} (default: all)")
    parser.add_argument("--jobs", type=int, default=2, choices=range(1, 9))
    parser.add_argument("--out", default=os.path.join("build", "crossings"))
    parser.add_argument("--doc", default=os.path.join("doc", "crossings.md"))
    options = parser.parse_args(argv[1:])

    benches = options.benches or BENCHES
    unknown = [bench for bench in benches if bench not in BENCHES]
    if unknown:
        parser.error(f"no binding bench {', '.join(unknown)}")
    benches = [bench for bench in BENCHES if bench in benches]

    runs = [Run(bench, crossing, options.out) for bench in benches for crossing in CROSSINGS]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        for run in pool.map(execute, runs):
            print(f"{run.bench} {run.crossing.name}: {outcome(run)} in {run.seconds:.0f} s, {run.figures or 'no figures'}",
                  flush=True)

    report(runs, benches, options.doc)
    bad = [run for run in runs if outcome(run) != "met"]
    print(f"{len(runs) - len(bad)} of {len(runs)} runs met every row, written to {options.doc}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
