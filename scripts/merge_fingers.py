#!/usr/bin/env python3
"""Merge parallel transistor fingers of an extracted netlist."""

import argparse
import pathlib
import sys

GEOMETRY = ("ad", "as", "pd", "ps")
SWAPPED = ("as", "ad", "ps", "pd")


class MergeError(Exception):
    pass


def parse_device(line):
    """Terminals, model and parameters of one transistor line, or None for any other line."""
    fields = line.split()
    if not fields or not fields[0][0] in "xX" or "fet" not in line:
        return None
    models = [index for index, field in enumerate(fields) if field.startswith("sky130_fd_pr__") and "fet" in field]
    if len(models) != 1 or models[0] != 5:
        raise MergeError(f"garbled transistor line: {line.strip()}")
    params = {}
    for field in fields[6:]:
        name, equals, value = field.partition("=")
        if not equals or not value:
            raise MergeError(f"garbled parameter '{field}': {line.strip()}")
        try:
            params[name.lower()] = float(value)
        except ValueError:
            raise MergeError(f"garbled parameter '{field}': {line.strip()}") from None
    for name in ("w", "l"):
        if params.get(name, 0) <= 0:
            raise MergeError(f"transistor without {name}: {line.strip()}")
    if "m" in params or "mult" in params or params.get("nf", 1) != 1:
        raise MergeError(f"transistor already multiplied: {line.strip()}")
    drain, gate, source, bulk = fields[1:5]
    return {"name": fields[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": fields[5], "params": params}


def merge(lines):
    """Lines with each group of parallel equal fingers written as one device with m and mult, and
    the counts of fingers and devices."""
    groups = {}
    out = []
    for line in lines:
        device = parse_device(line)
        if device is None:
            out.append(line)
            continue
        pair = tuple(sorted((device["drain"], device["source"])))
        key = (device["model"], device["gate"], device["bulk"], pair, device["params"]["w"], device["params"]["l"])
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append(device)

    merged = ["* parallel fingers merged by scripts/merge_fingers.py\n"]
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        fingers = groups[item]
        first = fingers[0]
        count = len(fingers)

        # sum each terminal's diffusion over the fingers, then share it out per finger
        totals = {name: 0.0 for name in GEOMETRY}
        for finger in fingers:
            names = GEOMETRY if finger["drain"] == first["drain"] else SWAPPED
            for name, own in zip(GEOMETRY, names):
                totals[name] += finger["params"].get(own, 0.0)
        params = {"w": first["params"]["w"], "l": first["params"]["l"]}
        params.update({name: totals[name] / count for name in GEOMETRY})
        text = " ".join(f"{name}={value:.6g}" for name, value in params.items())
        if count > 1:
            text += f" mult={count} m={count}"
        merged.append(f"{first['name']} {first['drain']} {first['gate']} {first['source']} {first['bulk']} "
                      f"{first['model']} {text}\n")
    return merged, sum(len(fingers) for fingers in groups.values()), len(groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    args = parser.parse_args()

    try:
        lines = args.netlist.read_text().splitlines(keepends=True)
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise MergeError(f"{args.netlist}: no subcircuit")
        merged, before, after = merge(lines)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("".join(merged))
    print(f"merged {before} transistor fingers into {after} devices: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
