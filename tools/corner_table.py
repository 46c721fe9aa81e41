#!/usr/bin/env python3
"""Prints the figures of the last `signoff run` as one table, a column a corner."""

import csv
import os
import sys

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# The start-up bench holds tx_bias alone, which stays a schematic. The model rows set the fitted
# model against blocks and a chain of the core, and the logic rows are RTL and the routed flow.
# Every other bench holds the core, whose opamp, CMFB, mirror and RL array come from their
# extracted layouts.
NETLISTS = {
    "startup_current": "schematic",
    "startup_time": "schematic",
    "model_gm": "model, core extracted",
    "model_pole": "model, core extracted",
    "logic_bench": "RTL",
    "logic_reset": "RTL",
    "flow_violations": "routed layout",
    "flow_setup": "routed layout",
    "flow_hold": "routed layout",
}


def main(path):
    if not os.path.isfile(path):
        sys.exit(f"no {path}; run signoff run signoff/txmod.toml first")
    rows = {}
    order = []
    with open(path) as handle:
        for record in csv.DictReader(handle):
            name = record["row"]
            if name not in rows:
                rows[name] = {"unit": record["unit"], "netlist": record["netlist"]}
                order.append(name)
            where = record["where"]
            corner = where.split(",")[0].split()[0]
            value = float(record["value"])
            previous = rows[name].get(corner)
            if "3sigma" in where:
                # both signs of the three-sigma bound are listed, keep the larger
                if previous is not None and abs(float(previous)) >= abs(value):
                    continue
            elif " sample " in where:
                # every mismatch sample is listed, and the rows that have samples are upper limits
                if previous is not None and float(previous) >= value:
                    continue
            rows[name][corner] = f"{value:.4g}"
    print("| Row | Unit | Netlist | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for name in order:
        cells = [rows[name].get(corner, "") for corner in CORNERS]
        netlist = NETLISTS.get(name, "core extracted")
        print(f"| {name} | {rows[name]['unit']} | {netlist} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "signoff", "txmod", "spec", "values.csv"))
