#!/usr/bin/env python3
"""Prints the rows of the typical runs left by `make typical`, one table."""

import os
import sys

rows = []
for bench in sys.argv[1:]:
    path = os.path.join("build", "signoff", f"txmod.sim.{bench}", "spec", "table.md")
    if not os.path.isfile(path):
        continue
    with open(path) as table:
        lines = [line for line in table if line.startswith("|")]
    if not rows:
        rows.extend(lines[:2])
    rows.extend(lines[2:])
if not rows:
    sys.exit("no tables found under build/signoff")
print("".join(rows), end="")
