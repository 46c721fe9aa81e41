#!/usr/bin/env python3
"""Conversion Gm at maximum code at each corner of a signoff run, held within 2 dB of its tt value."""

import csv
import math
import os
import sys

ROW = "gm_corners"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
LIMIT_DB = 2.0
VALUES = os.path.join("build", "signoff", "txmod", "spec", "values.csv")


class SpreadError(Exception):
    pass


def read(path):
    """The row's figure at each corner, as {corner: (value, unit, netlist)}."""
    if not os.path.isfile(path):
        raise SpreadError(f"no {path}")
    figures = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit", "netlist"} - set(reader.fieldnames or [])
        if missing:
            raise SpreadError(f"{path}: no column {', '.join(sorted(missing))}")
        for number, record in enumerate(reader, start=2):
            if record["row"] != ROW:
                continue
            where = (record["where"] or "").replace(",", " ").split()
            corner = where[0] if where else ""
            if corner not in CORNERS:
                continue
            if corner in figures:
                raise SpreadError(f"{path}:{number}: a second {ROW} figure at {corner}")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise SpreadError(f"{path}:{number}: value {record['value']!r} is not a number")
            if not math.isfinite(value) or value <= 0:
                raise SpreadError(f"{path}:{number}: value {record['value']!r} is not a positive number")
            figures[corner] = (value, record["unit"], record["netlist"])
    return figures


def spread(figures):
    """Distance of each corner from tt in dB, in corner order."""
    absent = [corner for corner in CORNERS if corner not in figures]
    if absent:
        raise SpreadError(f"no {ROW} figure at {', '.join(absent)}")
    units = {figures[corner][1] for corner in CORNERS}
    if len(units) != 1:
        raise SpreadError(f"{ROW} figures in different units: {', '.join(sorted(units))}")
    typical = figures["tt"][0]
    return [(corner, 20 * math.log10(figures[corner][0] / typical)) for corner in CORNERS]


def worst(distances):
    return max(distances, key=lambda item: abs(item[1]))


def main(argv):
    path = argv[1] if len(argv) > 1 else VALUES
    try:
        figures = read(path)
        distances = spread(figures)
    except SpreadError as error:
        print(f"gm_spread: {error}", file=sys.stderr)
        return 1

    print(f"| Corner | Gm ({figures['tt'][1]}) | From tt (dB) | Netlist |")
    print("|---|---|---|---|")
    for corner, distance in distances:
        value, _, netlist = figures[corner]
        print(f"| {corner} | {value:.4g} | {distance:+.2f} | {netlist} |")
    corner, distance = worst(distances)
    verdict = "met" if abs(distance) <= LIMIT_DB else "missed"
    print(f"gm spread {verdict}: {distance:+.2f} dB at {corner}, limit {LIMIT_DB:g} dB from tt")
    return 0 if verdict == "met" else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
