#!/usr/bin/env python3
"""Amplifier shares of the channel's input-referred noise.

Reads the integrated device contributions that benches/noise.sp writes into
$SIGNOFF_DIR and prints the share of each biquad's amplifier, rms over the
noise band. In a flat extraction of biquad2 the amplifier's devices are those
with a terminal on one of its inner nets (xota_*).
"""

import math
import os
import pathlib
import re
import sys

MOS = "inoise_total.m."
RESISTOR = "inoise_total_r."
GENERATOR = ("_thermal", "_1overf")


class NoiseError(Exception):
    pass


def read_raw(path):
    """Names and values of a one-point ascii raw file."""
    path = pathlib.Path(path)
    if not path.exists():
        raise NoiseError(f"{path} is missing")
    text = path.read_text()
    if "\nVariables:" not in text or "\nValues:" not in text:
        raise NoiseError(f"{path} is not an ascii raw file")
    head, body = text.split("\nValues:", 1)
    names = []
    for line in head.split("\nVariables:", 1)[1].splitlines():
        fields = line.split()
        if len(fields) >= 2:
            names.append(re.sub(r"^v\((.*)\)$", r"\1", fields[1]))
    try:
        values = [float(line.split()[-1]) for line in body.splitlines() if line.strip()]
    except ValueError:
        raise NoiseError(f"{path}: a value that is not a number") from None
    if not names or len(values) != len(names):
        raise NoiseError(f"{path}: {len(names)} names against {len(values)} values")
    return dict(zip(names, values))


def elements(values):
    """Integrated noise of each noise element, by instance path."""
    found = {}
    for name, value in values.items():
        if not name.startswith((MOS, RESISTOR)) or name.endswith(GENERATOR):
            continue
        if name.rsplit(".", 1)[0] in values:
            continue
        prefix = MOS if name.startswith(MOS) else RESISTOR
        instance = name[len(prefix):].rsplit(".", 1)[0]
        found[instance] = math.hypot(found.get(instance, 0.0), value)
    if not found:
        raise NoiseError("no device contributions")
    return found


def flat_amplifier(cells, cell):
    """Instances of a flat cell with a terminal on an amplifier net."""
    match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", cells, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise NoiseError(f"no subcircuit {cell}")
    instances = set()
    for line in match.group(0).splitlines():
        fields = line.split()
        if not fields or not fields[0][0] in "xXmMrR":
            continue
        terminals = []
        for field in fields[1:]:
            if field.startswith("sky130_fd_pr__") or "=" in field:
                break
            terminals.append(field)
        if any(net.startswith("xota_") for net in terminals):
            instances.add(fields[0].lower())
    return instances


def share(devices, instance_of):
    return math.sqrt(sum(value ** 2 for path, value in devices.items() if instance_of(path)))


def shares(values, cells):
    """rms share of each amplifier, and the rule used for the second one."""
    devices = elements(values)
    first = share(devices, lambda path: path.startswith("xdut.xbiquad1.xota."))
    if any(path.startswith("xdut.xbiquad2.xota.") for path in devices):
        second = share(devices, lambda path: path.startswith("xdut.xbiquad2.xota."))
        rule = "schematic"
    else:
        amplifier = flat_amplifier(cells, "biquad2")
        second = share(devices, lambda path: path.startswith("xdut.xbiquad2.")
                       and path.split(".")[2] in amplifier)
        rule = "flat"
    if first == 0 or second == 0:
        raise NoiseError("an amplifier has no device contributions")
    return first, second, rule


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        print(f"reading {folder / 'noise_devices.raw'}", file=sys.stderr)
        values = read_raw(folder / "noise_devices.raw")
        cells = (folder / "cells.spice").read_text() if (folder / "cells.spice").exists() else ""
        first, second, rule = shares(values, cells)
    except NoiseError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1
    print(f"ota1_uvrms = {first * 1e6:.6g}")
    print(f"ota2_uvrms = {second * 1e6:.6g}")
    print(f"info: ota2 from the {rule} netlist of biquad2", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
