#!/usr/bin/env python3
"""Merges the per-finger transistors of a Magic extraction back into the schematic's instances."""

import argparse
import re
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
GEOMETRY = ("w", "ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumk]?)", text.strip().lower())
    if not match:
        raise MergeError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MergeError("continuation line before any device")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_mos(fields):
    """Instance name, pins, model and numeric parameters of one sg13_lv MOS line."""
    if len(fields) < 6 or fields[5] not in MOS:
        return None
    parameters, other = {}, []
    for item in fields[6:]:
        if "=" not in item:
            raise MergeError(f"{fields[0]}: parameter without value: {item}")
        key, value = item.split("=", 1)
        key = key.lower()
        if key in GEOMETRY or key in ("l", "ng", "m"):
            parameters[key] = number(value)
        else:
            other.append(item)
    if "w" not in parameters or "l" not in parameters:
        raise MergeError(f"{fields[0]}: no w or l")
    if parameters.get("m", 1.0) != 1.0:
        raise MergeError(f"{fields[0]}: m is not 1")
    name, drain, gate, source, bulk, model = fields[:6]
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, "p": parameters, "other": other}


def signature(device):
    """Devices with one signature are in parallel: the same gate, bulk, length and channel ends."""
    ends = tuple(sorted((device["drain"], device["source"])))
    return (device["model"], device["gate"], device["bulk"], round(device["p"]["l"] * 1e9), ends)


def schematic_devices(text, cell):
    inside, devices = False, []
    for line in logical_lines(text):
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside = True
        elif fields[0].lower() == ".ends" and inside:
            return devices
        elif inside and fields[0][0] in "Xx":
            device = parse_mos(fields)
            if device:
                devices.append(device)
    raise MergeError(f"no subcircuit {cell} in the schematic")


def merge(extracted_text, schematic_text, cell):
    """The extracted subcircuit of cell with its MOS fingers merged into the schematic's instances."""
    wanted = OrderedDict()
    for device in schematic_devices(schematic_text, cell):
        wanted.setdefault(signature(device), []).append(device)

    out, groups, inside, seen_cell = [], OrderedDict(), False, False
    for line in logical_lines(extracted_text):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            if len(fields) < 2 or fields[1] != cell:
                raise MergeError(f"extracted netlist holds {fields[1] if len(fields) > 1 else 'nothing'}, not {cell}")
            inside, seen_cell = True, True
            out.append(line)
            continue
        if head == ".ends":
            if not inside:
                raise MergeError(".ends outside the subcircuit")
            out.extend(merged_lines(groups, wanted, cell))
            out.append(line)
            inside = False
            continue
        device = parse_mos(fields) if head[0] == "x" else None
        if device:
            if not inside:
                raise MergeError(f"{device['name']} outside the subcircuit")
            groups.setdefault(signature(device), []).append(device)
        else:
            out.append(line)
    if not seen_cell or inside:
        raise MergeError(f"extracted netlist has no complete subcircuit {cell}")
    missing = [device["name"] for key, devices in wanted.items() if key not in groups for device in devices]
    if missing:
        raise MergeError(f"schematic devices with no extracted fingers: {', '.join(missing)}")
    return "\n".join(out) + "\n"


def merged_lines(groups, wanted, cell):
    lines = []
    for key, fingers in groups.items():
        # junction area and perimeter belong to a net, and neighbouring fingers swap drain and source
        width = sum(finger["p"]["w"] for finger in fingers)
        area, perimeter = {}, {}
        for finger in fingers:
            for net, a, p in ((finger["drain"], "ad", "pd"), (finger["source"], "as", "ps")):
                area[net] = area.get(net, 0.0) + finger["p"].get(a, 0.0)
                perimeter[net] = perimeter.get(net, 0.0) + finger["p"].get(p, 0.0)
        first = fingers[0]
        other = " ".join(first["other"])
        if key in wanted:
            targets = wanted[key]
            drawn = sum(target["p"]["w"] for target in targets)
            if abs(width - drawn) > 0.01 * drawn:
                raise MergeError(f"{cell}: fingers of {targets[0]['name']} add up to w={width * 1e6:.3f}u, "
                                 f"the schematic has {drawn * 1e6:.3f}u")
        elif first["drain"] == first["source"]:
            # a dummy, shorted, which no schematic device stands for
            targets = [{"name": first["name"], "p": {"w": width, "ng": len(fingers)}}]
        else:
            raise MergeError(f"{cell}: {len(fingers)} extracted fingers on gate {first['gate']} "
                             f"between {first['drain']} and {first['source']} match no schematic device")
        for target in targets:
            share = target["p"]["w"] / width
            drain, source = target.get("drain", first["drain"]), target.get("source", first["source"])
            if drain == source:
                # both ends on one net: split its junction evenly
                ad = as_ = area[drain] * share / 2
                pd = ps = perimeter[drain] * share / 2
            else:
                ad, as_ = area[drain] * share, area[source] * share
                pd, ps = perimeter[drain] * share, perimeter[source] * share
            fingers_of = int(round(target["p"].get("ng", 1)))
            lines.append(f"{target['name']} {drain} {first['gate']} {source} {first['bulk']} {first['model']} "
                         f"w={target['p']['w']:.6g} l={first['p']['l']:.6g} ng={fingers_of} "
                         f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g} {other}".rstrip())
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("extracted")
    parser.add_argument("schematic")
    parser.add_argument("output")
    options = parser.parse_args(argv)
    try:
        with open(options.extracted) as handle:
            extracted = handle.read()
        with open(options.schematic) as handle:
            schematic = handle.read()
        text = merge(extracted, schematic, options.cell)
    except (OSError, MergeError) as error:
        print(f"merge_fingers {options.cell}: {error}", file=sys.stderr)
        return 1
    with open(options.output, "w") as handle:
        handle.write(f"* {options.cell}, extracted by Magic, fingers merged by tools/merge_fingers.py\n")
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
