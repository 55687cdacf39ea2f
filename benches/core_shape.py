#!/usr/bin/env python3
"""biquad2 drawn against its schematic.

Runs benches/core_shape.inc on the netlist that signoff supplies, with a copy
of the schematic of biquad2 renamed beside it, and prints the figures. The
copy uses arrays whose fixed parts hold the whole 0.70 Cnom, because the
project's arrays leave out what the drawn wiring adds.
"""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import carray_netlist  # noqa: E402

ARRAYS = ("14p79", "0p96")
CODES = (0, 26, 63)
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class ShapeError(Exception):
    pass


def renamed(text, old, new):
    """The subcircuit old of a SPICE text, renamed to new."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\.subckt\s+{re.escape(old)}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise ShapeError(f"expected one subcircuit {old}")
    first = starts[0]
    for index in range(first + 1, len(lines)):
        if re.match(r"\.subckt\s", lines[index], re.IGNORECASE):
            break
        if re.match(r"\.ends\b", lines[index], re.IGNORECASE):
            lines[first] = re.sub(rf"^(\.subckt\s+){re.escape(old)}", rf"\g<1>{new}", lines[first],
                                  flags=re.IGNORECASE)
            lines[index] = f".ends {new}"
            return "\n".join(lines) + "\n"
    raise ShapeError(f"subcircuit {old} has no .ends")


def reference(text):
    """biquad2 renamed, with its arrays at their whole fixed parts."""
    parts = [renamed(text, "biquad2", "biquad2_schematic")]
    for name in ARRAYS:
        cell = f"carray_{name}"
        parts[0], count = re.subn(rf"(\s){cell}(\s*)$", rf"\g<1>{cell}_nominal\g<2>", parts[0],
                                  flags=re.MULTILINE)
        if count == 0:
            raise ShapeError(f"biquad2 holds no {cell}")
        nominal = carray_netlist.netlist(name, carray_netlist.ARRAYS[name], wiring=False)
        parts.append(renamed(nominal, cell, f"{cell}_nominal"))
    return "".join(parts)


def figures(log):
    """The name = value lines of an ngspice log, as floats."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ShapeError(f"garbled figure: {line.strip()}") from None
    return values


def worst_shift(values):
    """The f0 shift of largest magnitude over CODES, with its sign."""
    shifts = []
    for code in CODES:
        value = values.get(f"f0_shift_pct_code{code}")
        if value is None or not math.isfinite(value):
            raise ShapeError(f"no f0 shift at code {code}")
        shifts.append(value)
    return max(shifts, key=abs)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"core_shape: {missing} is not set", file=sys.stderr)
        return 1
    try:
        if not re.search(r"^\.subckt\s+biquad2\s", pathlib.Path(netlist).read_text(), re.I | re.M):
            raise ShapeError("the supplied netlist holds no biquad2")
        schematic = reference((ROOT / "ip" / "biquad2.spice").read_text())
    except (OSError, ShapeError) as error:
        print(f"core_shape: {error}", file=sys.stderr)
        return 1

    # Write the deck beside the renamed schematic
    (folder / "biquad2_schematic.spice").write_text(schematic)
    deck = folder / "core_shape.sp"
    bench = (ROOT / "benches" / "core_shape.inc").read_text().replace("$ROOT", str(ROOT))
    deck.write_text("biquad2 drawn against its schematic\n"
                    f".include {header}\n.include {netlist}\n"
                    f".include {folder / 'biquad2_schematic.spice'}\n"
                    f"{bench}.end\n")
    print(f"running {deck}", file=sys.stderr)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / "core_shape.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "error" in run.stderr.lower():
        print(f"core_shape: ngspice failed, see {folder / 'core_shape.log'}", file=sys.stderr)
        return 1
    try:
        values = figures(run.stdout)
        values["f0_shift_pct_worst"] = worst_shift(values)
    except ShapeError as error:
        print(f"core_shape: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
