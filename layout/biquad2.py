#!/usr/bin/env python3
"""biquad2 core layout"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "layout"))

import carray_netlist  # noqa: E402

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
CELLS_GDS = PDK / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
MAGICRC = PDK / "libs.tech/magic/sky130A.magicrc"

LAYERS = {
    "nwell": (64, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# array grid; the row gaps carry the x and out wires and the C1 plate landings
PITCH = 7.0
ROW = 45.2
WIDTH = carray_netlist.WIDTH
BITS = carray_netlist.BITS
ROWS = 7
DUMMY_COLUMN = 10
DUMMY_LENGTH = 38.509
TRACKS = (-2.28, -0.76, 0.76, 2.28)
X_COLLECT = 78.9

# bands below the array, top down
Y_OUT = -47.5
Y_BUS = -50.0
BUS_PITCH = 2.0
Y_SWITCH_TOP = -92.0
Y_BUFFER = -107.0
Y_CODE = -109.0
Y_RESISTOR_TOP = -116.0
X_EDGE = 83.5

C1_FINGER = 7.28
RES_LENGTH = 85.6
SUM_X = 3.5 - 0.76
OUT_X = 0.945
VOCM_X = 71.3

# C1p on rows 1 to 6 of ten columns, column k left of the axis for even k and right
# of it for odd k. Slot (k, row) and slot (k xor 1, 7 - row) are point images about
# the C1p centroid (x = +3.5 um, between rows 3 and 4), so each pair below names a
# left column 2 * pair and its image on the right. A column has four plate tracks,
# one of them taken by the C2 element below it in columns 0 to 7, so each of those
# holds at most three C1 bits; b2 therefore sits with b5 in the second column pair.
C1_PAIRS = [
    ("b4", (0, 1)), ("b3", (0, 2)), ("b3", (0, 4)), ("b4", (0, 5)), ("b4", (0, 6)),
    ("b5", (1, 1)), ("b5", (1, 2)), ("b2", (1, 3)), ("b5", (1, 4)), ("b5", (1, 5)), ("b5", (1, 6)),
    ("fixed", (2, 1)), ("fixed", (2, 2)), ("b5", (2, 3)), ("b5", (2, 4)), ("fixed", (2, 5)), ("fixed", (2, 6)),
    ("fixed", (3, 1)), ("fixed", (3, 2)), ("fixed", (3, 3)), ("fixed", (3, 4)), ("fixed", (3, 5)),
    ("fixed", (3, 6)),
    ("fixed", (4, 3)), ("fixed", (4, 4)), ("fixed", (4, 5)),
]
# Bits of one element, and the odd element of b4, as (column, row)
C1_SINGLES = [("b0", (0, 3)), ("b1", (1, 4)), ("b4", (9, 5))]
# The five spare slots hold dummies next to the ring, tied to a neighbour towards it
C1_DUMMIES = [(8, 1), (8, 2), (8, 6), (9, 1), (9, 6)]
# C2p along row 0, next to the axis outwards
C2_ROW = ["fixed", "b5", "b3", "b1", "b0", "b2", "b4", "fixed"]

# rows of the plate bus band, p half; the n half mirrors every row but the C1 plates
BUS_ROWS = (["vocm"] + [f"p{bit}" for bit in range(BITS)] + [f"n{bit}" for bit in range(BITS)]
            + [f"q{bit}" for bit in reversed(range(BITS))] + ["sum"])


def um(value):
    return int(round(value * 1000))


GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def box(x1, y1, x2, y2, exact=False):
    """A box on the manufacturing grid, grown outwards to it unless exact."""
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    if not exact:
        x1, y1 = (math.floor(value / GRID + 1e-6) * GRID for value in (x1, y1))
        x2, y2 = (math.ceil(value / GRID - 1e-6) * GRID for value in (x2, y2))
    return db.Box(um(x1), um(y1), um(x2), um(y2))


def spread(low, high, size, pitch):
    """Centres of cuts of one size at one pitch, centred between two edges."""
    count = max(1, int(math.floor((high - low - size) / pitch + 1e-9)) + 1)
    start = (low + high) / 2 - (count - 1) * pitch / 2
    return [start + index * pitch for index in range(count)]


def bus_y(net):
    return Y_BUS - BUS_PITCH * BUS_ROWS.index(net)


class Canvas:
    """Shapes of the top cell. Every call with mirror=True also draws the n half."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}
        self.label_index = {name: layout.layer(*number) for name, number in LABELS.items()}

    def rect(self, layer, x1, y1, x2, y2, mirror=False):
        exact = layer == "capm" or layer.startswith("via") or layer == "mcon"
        self.cell.shapes(self.index[layer]).insert(box(x1, y1, x2, y2, exact))
        if mirror:
            self.cell.shapes(self.index[layer]).insert(box(-x1, y1, -x2, y2, exact))

    def cut(self, layer, x, y, size, mirror=False):
        x, y = snap(x), snap(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, mirror)

    def vertical(self, layer, x, y1, y2, width, mirror=False):
        self.rect(layer, x - width / 2, y1, x + width / 2, y2, mirror)

    def horizontal(self, layer, y, x1, x2, width, mirror=False):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2, mirror)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.label_index[layer]).insert(db.Text(text, db.Trans(um(x), um(y))))

    def via(self, lower, x, y, mirror=False):
        """One cut from metal `lower` to the one above, with pads that meet both enclosures."""
        cut, size, low_pad, high_pad = {
            "li": ("mcon", 0.17, (0.17, 0.17), (0.29, 0.32)),
            "met1": ("via1", 0.15, (0.26, 0.36), (0.26, 0.32)),
            "met2": ("via2", 0.2, (0.37, 0.37), (0.5, 0.5)),
            "met3": ("via3", 0.2, (0.5, 0.5), (0.4, 0.4)),
            "met4": ("via4", 0.8, (1.18, 1.18), (1.6, 1.6)),
        }[lower]
        upper = METALS[METALS.index(lower) + 1]
        x, y = snap(x), snap(y)
        for layer, (width, height) in ((lower, low_pad), (cut, (size, size)), (upper, high_pad)):
            self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2, mirror)

    def stack(self, lower, upper, x, y, mirror=False):
        for layer in METALS[METALS.index(lower):METALS.index(upper)]:
            self.via(layer, x, y, mirror)

    def place(self, child, x, y, mirror=False):
        x, y = snap(x), snap(y)
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Point(um(x), um(y)))))
        if mirror:
            self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Trans.M90, db.Point(um(-x), um(y)))))


# Device generation

def switch_sizes():
    """Switch widths of the two biquad2 arrays, as their netlists give them."""
    sizes = {}
    for array in ("14p79", "0p96"):
        text = (ROOT / "ip" / f"carray_{array}.spice").read_text()
        for bit, width in re.findall(r"^xsw(\d) \S+ \S+ \S+ \S+ \S+ w=(\S+)", text, re.M):
            sizes[array, int(bit)] = float(width)
    return sizes


def device_specs():
    specs = {"resistors": ["sky130_fd_pr__res_high_po_1p41", f"l {RES_LENGTH} nx 8"]}
    for (array, bit), width in sorted(switch_sizes().items()):
        fingers = max(1, round(width / C1_FINGER)) if array == "14p79" else 1
        finger = C1_FINGER if fingers > 1 else width
        specs[f"sw_{array}_{bit}"] = ["sky130_fd_pr__nfet_01v8_lvt",
                                      f"w {finger:.3f} l 0.15 nf {fingers} topc 1 botc 1 guard 1 "
                                      "viagb 0 viagt 0 viagl 0 viagr 0"]
    return specs


def run_magic(folder):
    lines = []
    for name, (device, parameters) in device_specs().items():
        lines += [f"load dev_{name}", "box 0 0 0 0", f"magic::gencell sky130::{device} {name} {parameters}",
                  f"gds write dev_{name}.gds"]
    lines.append("quit -noprompt")
    (folder / "devices.tcl").write_text("\n".join(lines) + "\n")
    print(f"running Magic's device generators in {folder}", flush=True)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "devices.tcl"], cwd=folder,
                            capture_output=True, text=True, timeout=600, env={**os.environ, "TMPDIR": "/tmp"})
    (folder / "devices.log").write_text(result.stdout + result.stderr)
    missing = [name for name in device_specs() if not (folder / f"dev_{name}.gds").exists()]
    if missing:
        sys.exit(f"Magic wrote no GDS for {' '.join(missing)}; see {folder}/devices.log")


def read_devices(layout, folder):
    """Read every device with its cells renamed, so that no other block's cell can take its name."""
    cells = {}
    for name in device_specs():
        source = db.Layout()
        source.read(str(folder / f"dev_{name}.gds"))
        for cell in list(source.each_cell()):
            cell.name = "biquad2_" + cell.name
        path = folder / f"renamed_{name}.gds"
        source.write(str(path))
        layout.read(str(path))
        cells[name] = layout.cell(f"biquad2_dev_{name}")
    kit = db.Layout()
    kit.read(str(CELLS_GDS))
    for name in ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"):
        target = layout.create_cell(name)
        target.copy_tree(kit.cell(name))
        cells[name] = target
    return cells


def boxes(layout, cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda b: (b.left, b.bottom))


# MIM elements

def mim(canvas, cx, cy, length, dummy=False, mirror=True):
    """One cap_mim_m3_1 element on its met3 plate; returns the capm's bottom and top."""
    half = WIDTH / 2
    bottom = snap(cy - length / 2)
    top = bottom + length
    canvas.rect("capm", cx - half, bottom, cx + half, top, mirror)
    canvas.rect("met3", cx - half - 0.2, bottom - 1.0, cx + half + 0.2, top + 0.2, mirror)
    if dummy:
        # tie the dummy's plates together through via3 beside the capm
        for x in spread(cx - half + 0.4, cx + half - 0.4, 0.2, 0.4):
            for y in spread(bottom + 0.4, top - 0.4, 0.2, 0.4):
                canvas.cut("via3", x, y, 0.2, mirror)
            canvas.cut("via3", x, bottom - 0.6, 0.2, mirror)
        canvas.rect("met4", cx - half + 0.195, bottom - 0.8, cx + half - 0.195, top - 0.195, mirror)
    return bottom, top


def top_contact(canvas, cx, bottom, top, gap_y):
    """Contact a top plate at the end nearest its wire, and leave the plate straight into the row gap.

    Magic counts met4 over the bottom plate as coupling on top of the device, about
    17 fF for a fully strapped 5 x 38.5 um element, so the strap is one small pad."""
    y = top - 0.45 if gap_y > top else bottom + 0.45
    for x in (cx - 0.2, cx + 0.2):
        canvas.cut("via3", x, y, 0.2)
    canvas.rect("met4", cx - 0.45, y - 0.25, cx + 0.45, y + 0.25)
    canvas.vertical("met4", cx, min(y, gap_y), max(y, gap_y), 0.3)


def c1_element(canvas, cx, cy, length, x_gap, plate_gap, track_x):
    """One C1 element with x on its met3 plate and the switched side on its capm; returns the landing y.

    The plate of a bit that is off puts its own parasitic in series with the bit at
    x, so the met3 plate, which carries the element's capacitance to the substrate,
    is x itself. The capm leaves through its end pad to a via3 and via2 landing
    beside the other half's x wire, and on down the column's plate track."""
    half = WIDTH / 2
    bottom = snap(cy - length / 2)
    top = bottom + length
    canvas.rect("capm", cx - half, bottom, cx + half, top)

    # met3 plate out under the x wire of its gap, joined through via3
    y_x = gap_y(x_gap)
    low, high = (bottom - 0.2, y_x + 0.35) if y_x > top else (y_x - 0.35, top + 0.2)
    canvas.rect("met3", cx - half - 0.2, low, cx + half + 0.2, high)
    for x in (cx - 1.0, cx, cx + 1.0):
        canvas.cut("via3", x, y_x, 0.2)

    # top plate to a landing between the element and the other x wire
    y_wire = gap_y(plate_gap)
    y_land = snap(y_wire - 0.75 if y_wire > top else y_wire + 0.75)
    top_contact(canvas, cx, bottom, top, y_land)
    canvas.horizontal("met4", y_land, min(cx, track_x) - 0.2, max(cx, track_x) + 0.2, 0.4)
    canvas.via("met3", track_x, y_land)
    canvas.cut("via2", track_x, y_land, 0.2)
    return y_land


def element_lengths():
    """Element length of each part of the two biquad2 arrays, from their netlists."""
    lengths = {}
    for array in ("14p79", "0p96"):
        text = (ROOT / "ip" / f"carray_{array}.spice").read_text()
        for part, length in re.findall(r"^xc(\w+?)_\d+ \S+ \S+ sky130_fd_pr__cap_mim_m3_1 w=\S+ l=(\S+)", text, re.M):
            lengths[array, part] = float(length)
    return lengths


def column_x(k):
    return 3.5 + PITCH * k


def slot_y(row):
    return row * ROW + ROW / 2


def gap_y(gap):
    return gap * ROW - 0.4


def c1_columns():
    """C1p parts by column index k (on the left for even k, on the right for odd k) and row."""
    columns = {k: {} for k in range(DUMMY_COLUMN)}
    slots = [(part, 2 * pair, row) for part, (pair, row) in C1_PAIRS]
    slots += [(part, 2 * pair + 1, ROWS - row) for part, (pair, row) in C1_PAIRS]
    slots += [(part, k, row) for part, (k, row) in C1_SINGLES]
    slots += [("dummy", k, row) for k, row in C1_DUMMIES]
    for part, k, row in slots:
        if row in columns[k]:
            sys.exit(f"C1 slot ({k}, {row}) is taken twice")
        columns[k][row] = part
    if sum(len(column) for column in columns.values()) != DUMMY_COLUMN * (ROWS - 1):
        sys.exit("the C1 grid has an empty slot")
    return columns


def check_counts(columns):
    """Stop unless the block holds exactly the elements of each part of both netlists."""
    drawn = {}
    for column in columns.values():
        for part in column.values():
            drawn["14p79", part] = drawn.get(("14p79", part), 0) + 1
    for part in C2_ROW:
        drawn["0p96", part] = drawn.get(("0p96", part), 0) + 1
    drawn.pop(("14p79", "dummy"), None)
    wanted = {}
    for array in ("14p79", "0p96"):
        text = (ROOT / "ip" / f"carray_{array}.spice").read_text()
        for part in re.findall(r"^xc(\w+?)_\d+ \S+ \S+ sky130_fd_pr__cap_mim_m3_1 ", text, re.M):
            wanted[array, part] = wanted.get((array, part), 0) + 1
    if drawn != wanted:
        sys.exit(f"the block does not hold the arrays' elements: drawn {sorted(drawn.items())}, "
                 f"netlists {sorted(wanted.items())}")


def draw_array(canvas):
    """The common-centroid block; returns the plate tracks of both halves and the x and out exits."""
    lengths = element_lengths()
    columns = c1_columns()
    check_counts(columns)
    tracks, exits = [], []

    def c1_bus(part):
        return "vocm" if part == "fixed" else "p" + part[1]

    def c2_bus(part):
        return "sum" if part == "fixed" else "q" + part[1]

    for k in range(DUMMY_COLUMN):
        side = -1 if k % 2 == 0 else 1
        nets = []
        for row in sorted(columns[k]):
            if columns[k][row] != "dummy" and c1_bus(columns[k][row]) not in nets:
                nets.append(c1_bus(columns[k][row]))
        c2 = c2_bus(C2_ROW[k]) if k < len(C2_ROW) else None
        if len(nets) + bool(c2) > len(TRACKS):
            sys.exit(f"column {k} needs {len(nets) + bool(c2)} plate tracks and has {len(TRACKS)}")
        # the sum track of the innermost column lines up with R2's head
        offsets = {}
        free = list(TRACKS)
        if c2 == "sum" and k == 0:
            offsets["c2"] = round(SUM_X - column_x(0), 3)
            free.remove(offsets["c2"])
        for net in nets:
            offsets[net] = free.pop(0)
        if c2 and "c2" not in offsets:
            offsets["c2"] = free.pop(0)

        # C1p column with its mirror C1n: xp joins in the odd row gaps, xn in the even ones
        tops = {}
        cx = side * column_x(k)
        for row, part in columns[k].items():
            if part == "dummy":
                continue
            length = lengths["14p79", part]
            odd, even = (row, row + 1) if row % 2 else (row + 1, row)
            for net, x_sign, x_gap, plate_gap in (("xp", 1, odd, even), ("xn", -1, even, odd)):
                track_x = x_sign * side * (column_x(k) + offsets[c1_bus(part)])
                y_land = c1_element(canvas, x_sign * cx, slot_y(row), length, x_gap, plate_gap, track_x)
                key = (track_x, c1_bus(part) if x_sign > 0 else mirror_net(c1_bus(part)))
                tops[key] = max(tops.get(key, -1e9), y_land + 0.185)
                exits.append((net, x_sign * cx, x_gap))
        for (x, net), top in tops.items():
            tracks.append((x, top, net))

        # C2p element on row 0, left half, with its mirror C2n
        if c2:
            length = lengths["0p96", C2_ROW[k]]
            cx = -column_x(k)
            bottom, top = mim(canvas, cx, slot_y(0), length)
            x = -(column_x(k) + offsets["c2"])
            y = snap(bottom - 0.6)
            canvas.cut("via2", x, y, 0.2, mirror=True)
            tracks += [(x, y + 0.185, c2), (-x, y + 0.185, mirror_net(c2))]
            for x_sign in (1, -1):
                top_contact(canvas, x_sign * cx, bottom, top, gap_y(0))
            exits.append(("outp", cx, 0))

    # dummy ring and the spare slots of row 0, plates tied to vss
    ring = [(k, row) for k in range(DUMMY_COLUMN + 1) for row in (-1, ROWS)]
    ring += [(DUMMY_COLUMN, row) for row in range(ROWS)]
    ring += [(k, 0) for k in range(len(C2_ROW), DUMMY_COLUMN)]
    for k, row in ring:
        mim(canvas, -column_x(k), slot_y(row), DUMMY_LENGTH, dummy=True)

    # spare C1 slots, each tied across the row gap to the dummy on its ring side
    spare = {(k, row) for k, row in ring}
    for k, row in sorted(C1_DUMMIES, key=lambda slot: abs(slot[1] - ROWS / 2), reverse=True):
        neighbour = row - 1 if row < ROWS / 2 else row + 1
        if (k, neighbour) not in spare:
            sys.exit(f"spare C1 slot ({k}, {row}) has no dummy beside it towards the ring")
        spare.add((k, row))
        cx = (-1 if k % 2 == 0 else 1) * column_x(k)
        mim(canvas, cx, slot_y(row), DUMMY_LENGTH, dummy=True)
        canvas.vertical("met3", cx, slot_y(min(row, neighbour)), slot_y(max(row, neighbour)), 2.0, mirror=True)
    for row in (-1, ROWS):
        y = snap(slot_y(row) - DUMMY_LENGTH / 2) - 0.6
        canvas.horizontal("met3", y, -column_x(DUMMY_COLUMN), column_x(DUMMY_COLUMN), 0.6)
    y = snap(slot_y(0) - DUMMY_LENGTH / 2) - 0.6
    canvas.horizontal("met3", y, -column_x(DUMMY_COLUMN), -column_x(len(C2_ROW)), 0.6, mirror=True)
    canvas.vertical("met3", -column_x(DUMMY_COLUMN), slot_y(-1), slot_y(ROWS), 1.0, mirror=True)
    return tracks, exits


def draw_top_wiring(canvas, exits):
    """x along the row gaps to a collector outside each side of the block; out along gap 0."""
    wires = {}
    for net, x, gap in exits:
        wires.setdefault((net, gap), []).append(x)
    for (net, gap), xs in wires.items():
        y = gap_y(gap)
        if net == "xp":
            canvas.horizontal("met4", y, -X_COLLECT - 0.3, max(xs) + 1.25, 0.4)
        elif net == "xn":
            canvas.horizontal("met4", y, min(xs) - 1.25, X_COLLECT + 0.3, 0.4)
        else:
            canvas.horizontal("met4", y, min(xs) - 0.15, max(xs + [-PITCH]) + 0.15, 0.4, mirror=True)
    top = max(gap_y(gap) for net, gap in wires if net == "xp") + 0.2
    canvas.vertical("met4", -X_COLLECT, Y_BUS, top, 0.6)
    top = max(gap_y(gap) for net, gap in wires if net == "xn") + 0.2
    canvas.vertical("met4", X_COLLECT, Y_BUS, top, 0.6)
    canvas.label("met4", "xp", -X_COLLECT, Y_BUS + 2.0)
    canvas.label("met4", "xn", X_COLLECT, Y_BUS + 2.0)

    # out leaves between two dummies next to the axis and turns in to the resistors
    canvas.vertical("met4", -PITCH, Y_OUT - 0.2, gap_y(0) + 0.2, 0.4, mirror=True)
    canvas.horizontal("met4", Y_OUT, -PITCH - 0.2, -OUT_X + 0.3, 0.4, mirror=True)


# Bit switches and their drivers

def draw_switches(canvas, cells):
    """Switches along the lower edge of the array, each with its buffer below it."""
    risers = []  # (x, bottom y, net), p frame
    # risers run between the plate tracks: in the gaps and at the centre and quarters of each column
    gap_slots = [-PITCH * g + side for g in range(1, DUMMY_COLUMN + 1) for side in (-0.6, 0.0, 0.6)]
    gap_slots += [-column_x(k) + side for k in range(DUMMY_COLUMN) for side in (-1.52, 0.0, 1.52)]
    gap_slots = sorted(round(x, 3) for x in gap_slots if -column_x(DUMMY_COLUMN) + 1.5 < x < -6.0)
    used = set()
    cursor = -column_x(DUMMY_COLUMN) + 2.0
    order = [(array, bit) for array in ("14p79", "0p96") for bit in reversed(range(BITS))]
    gates = []
    for array, bit in order:
        cell = cells[f"sw_{array}_{bit}"]
        layout = canvas.layout
        frame = cell.bbox().to_dtype(layout.dbu)
        metal = boxes(layout, cell, "met1")
        strips = [b for b in metal if b.height() > 0.4 and b.width() < 0.3 and b.height() > b.width()]
        strip_low = min(b.bottom for b in strips)
        strip_high = max(b.top for b in strips)
        strips = [b for b in strips if b.bottom == strip_low]
        pads_top = [b for b in metal if b.bottom >= strip_high]
        pads_bottom = [b for b in metal if b.top <= strip_low]
        c1 = array == "14p79"

        # choose the place: source riser left of the device, drain riser at a free x
        source_x = next(slot for slot in gap_slots if slot >= cursor and slot not in used)
        dx = snap(source_x + 0.6 - frame.left)
        drains = [b.center().x + dx for index, b in enumerate(strips) if index % 2 == 1]
        # on a short device the drain bar must not reach back over the source pads
        reach = drains[0] - 0.5 if strip_high - strip_low > 1.5 else drains[0]
        drain_x = next(slot for slot in gap_slots if slot >= max(source_x + 0.55, reach) and slot not in used)
        used.update({source_x, drain_x})
        y0 = snap(Y_SWITCH_TOP - frame.top)
        canvas.place(cell, dx, y0, mirror=True)
        right = frame.right + dx
        cursor = max(right + 0.3, drain_x + 0.55)

        # source and drain bars
        y_source = strip_low + y0 + 0.16
        y_drain = strip_high + y0 - 0.16
        for index, strip in enumerate(strips):
            x = strip.center().x + dx
            canvas.via("met1", x, y_drain if index % 2 else y_source, mirror=True)
        sources = [b.center().x + dx for index, b in enumerate(strips) if index % 2 == 0]
        canvas.horizontal("met2", y_source, source_x - 0.15, sources[-1] + 0.13, 0.32, mirror=True)
        canvas.horizontal("met2", y_drain, min(drains[0], drain_x) - 0.13, max(drains[-1], drain_x) + 0.13, 0.32,
                          mirror=True)
        top_bus = "vocm" if c1 else "sum"
        plate_bus = ("p" if c1 else "q") + str(bit)
        risers.append((source_x, y_source - 0.16, top_bus))
        risers.append((drain_x, y_drain - 0.16, plate_bus))

        # gate: pads joined above and below, down the right side to the buffer
        gate_x = max(b.right for b in strips) + dx + 0.4
        for pads in (pads_top, pads_bottom):
            if pads:
                low = min(b.bottom for b in pads) + y0
                high = max(b.top for b in pads) + y0
                canvas.rect("met1", min(b.left for b in pads) + dx, low, gate_x + 0.15, high, mirror=True)
        exit_y = frame.bottom + y0 - 0.45
        canvas.vertical("met1", gate_x, exit_y - 0.16, max(b.top for b in pads_top) + y0, 0.3, mirror=True)
        canvas.via("met1", gate_x, exit_y, mirror=True)
        gates.append((gate_x, exit_y, bit))

    # buffers, each under its switch, with a tap cell on its left
    buffer, tap = cells["sky130_fd_sc_hd__buf_1"], cells["sky130_fd_sc_hd__tapvpwrvgnd_1"]
    for gate_x, exit_y, bit in gates:
        bx = gate_x - 1.16
        canvas.place(buffer, bx, Y_BUFFER, mirror=True)
        canvas.place(tap, bx - 0.46, Y_BUFFER, mirror=True)
        canvas.stack("li", "met2", bx + 1.16, Y_BUFFER + 1.87, mirror=True)
        canvas.vertical("met2", gate_x, Y_BUFFER + 1.87, exit_y, 0.32, mirror=True)
        canvas.stack("li", "met2", bx + 0.275, Y_BUFFER + 1.19, mirror=True)
        code_y = Y_CODE - bit
        canvas.vertical("met2", bx + 0.275, code_y, Y_BUFFER + 1.19, 0.32, mirror=True)
        canvas.via("met2", bx + 0.275, code_y, mirror=True)

    # supply rails and the well of the buffer row
    canvas.horizontal("met1", Y_BUFFER, -X_EDGE, X_EDGE, 0.48)
    canvas.horizontal("met1", Y_BUFFER + 2.72, -X_EDGE, X_EDGE, 0.48)
    canvas.rect("nwell", -X_EDGE, Y_BUFFER + 1.305, X_EDGE, Y_BUFFER + 2.91)
    for bit in range(BITS):
        canvas.horizontal("met3", Y_CODE - bit, -X_EDGE, X_EDGE, 0.5)
        canvas.label("met3", f"c{bit}", -X_EDGE + 0.5, Y_CODE - bit)
    canvas.label("met1", "vss", -X_EDGE + 0.5, Y_BUFFER)
    canvas.label("met1", "vdd", -X_EDGE + 0.5, Y_BUFFER + 2.72)
    return risers


def mirror_net(net):
    return {"p": "n", "n": "p"}[net[0]] + net[1:] if net[0] in "pn" else net


def draw_buses(canvas, tracks, risers):
    """Plate buses on met3: tracks of both halves come down from the array, risers come up from the switches."""
    reach = {}
    ends = [(x, top, net, True) for x, top, net in tracks]
    ends += [(side, bottom, name, False) for x, bottom, net in risers for side, name in ((x, net), (-x, mirror_net(net)))]
    for side, end, name, down in ends:
        y = bus_y(name)
        if down:
            canvas.vertical("met2", side, y - 0.185, end, 0.3)
        else:
            canvas.vertical("met2", side, end, y + 0.185, 0.3)
        canvas.cut("via2", side, y, 0.2)
        key = (name, 0 if name[0] in "pnv" else (1 if side > 0 else -1))
        reach.setdefault(key, []).append(side)
    for (net, half), xs in reach.items():
        canvas.horizontal("met3", bus_y(net), min(xs) - 0.25, max(xs) + 0.25, 0.4)
    canvas.label("met3", "vocm", min(reach["vocm", 0]), bus_y("vocm"))


# Resistors

def draw_resistors(canvas, cell):
    """Eight strips on the axis: dummy, R1p, R2p, R3p, R3n, R2n, R1n, dummy."""
    layout = canvas.layout
    frame = cell.bbox().to_dtype(layout.dbu)
    dx, dy = snap(-frame.center().x), snap(Y_RESISTOR_TOP - frame.top)
    canvas.place(cell, dx, dy)
    heads = [db.DBox(b.left + dx, b.bottom + dy, b.right + dx, b.top + dy) for b in boxes(layout, cell, "met1")
             if b.height() > 1.0 and b.width() > 1.0 and b.height() < 5.0]
    top = sorted((b for b in heads if b.center().y > dy + frame.center().y), key=lambda b: b.center().x)
    bottom = sorted((b for b in heads if b.center().y < dy + frame.center().y), key=lambda b: b.center().x)
    if len(top) != 8 or len(bottom) != 8:
        sys.exit(f"expected eight resistor heads at each end, found {len(top)} and {len(bottom)}")
    top_y, bottom_y = top[0].center().y, bottom[0].center().y

    # top ends: inputs, summing nodes, outputs
    canvas.label("met1", "inp", top[1].center().x, top_y)
    canvas.label("met1", "inn", top[6].center().x, top_y)
    for side, name in ((-1, "sump"), (1, "sumn")):
        x = side * SUM_X
        canvas.vertical("met2", x, top_y, bus_y("sum"), 0.3)
        canvas.via("met1", x, top_y)
        canvas.label("met2", name, x, top_y + 1.0)
    for side, head in ((-1, top[3]), (1, top[4])):
        canvas.stack("met1", "met4", head.center().x, top_y)

    # bottom ends: x, over to the collectors
    for side, heads_x in ((-1, bottom[1:4]), (1, bottom[4:7])):
        left, right = min(b.left for b in heads_x), max(b.right for b in heads_x)
        canvas.rect("met1", left, bottom_y - 0.6, right, bottom_y + 0.6)
        x_stack = heads_x[0].center().x if side < 0 else heads_x[-1].center().x
        canvas.stack("met1", "met5", x_stack, bottom_y)
        canvas.horizontal("met5", bottom_y, min(x_stack, side * X_COLLECT) - 0.8, max(x_stack, side * X_COLLECT) + 0.8,
                          1.6)
        canvas.via("met4", side * X_COLLECT, bottom_y)
        canvas.vertical("met4", side * X_COLLECT, bottom_y, Y_BUS, 0.6)

    # dummies: both ends to vss
    for index in (0, 7):
        x = top[index].center().x
        canvas.vertical("met1", x, bottom_y, top_y, 0.6)
        canvas.via("met1", x, top_y)
        canvas.vertical("met2", x, top_y, Y_BUFFER, 0.32)
        canvas.via("met1", x, Y_BUFFER)
    return dy + frame.bottom


# Amplifier

def draw_amplifier(canvas, top_y):
    """The ota under the resistors, on the axis, wired to out, vocm and the supplies."""
    layout = canvas.layout
    try:
        import ota
        cell, pins = ota.draw_ota(layout)
    except ImportError:
        print("layout/ota.py is not there: keeping its place free", flush=True)
        return None
    frame = cell.bbox().to_dtype(layout.dbu)
    dy = snap(top_y - frame.top)
    canvas.place(cell, 0.0, dy)
    pin = {name: db.DBox(b.left * layout.dbu, b.bottom * layout.dbu + dy, b.right * layout.dbu, b.top * layout.dbu + dy)
           for name, b in pins.items()}
    left, right = frame.left, frame.right
    bottom = frame.bottom + dy

    # ports that end on the amplifier
    for name, port in (("inp", "gn"), ("inn", "gp"), ("outp", "drivep"), ("outn", "driven"), ("ib", "ib")):
        canvas.label("met2", port, pin[name].center().x, pin[name].center().y)

    # out to the sense inputs, around the amplifier's sides
    above = top_y + 2.0
    half = max(-left, right)
    for side, name in ((-1, "sensep"), (1, "sensen")):
        x_out, x_side = side * OUT_X, side * (half + 3.0)
        canvas.vertical("met4", x_out, above - 0.3, Y_OUT, 0.6)
        canvas.horizontal("met4", above, min(x_out, x_side), max(x_out, x_side), 0.6)
        y = pin[name].center().y
        canvas.vertical("met4", x_side, y - 0.3, above + 0.3, 0.6)
        canvas.stack("met2", "met4", x_side, y)
        edge = pin[name].left if side < 0 else pin[name].right
        canvas.horizontal("met2", y, min(x_side, edge - side * 0.3), max(x_side, edge - side * 0.3), pin[name].height())
    canvas.label("met4", "outp", -OUT_X, Y_OUT - 3.0)
    canvas.label("met4", "outn", OUT_X, Y_OUT - 3.0)

    # vocm from the top row of the plate band, down the right side outside the x collector
    x_vocm = max(half, X_COLLECT) + 6.0
    y_low = bottom - 4.0
    canvas.stack("met3", "met5", VOCM_X, bus_y("vocm"))
    canvas.horizontal("met3", bus_y("vocm"), VOCM_X - 2.0, VOCM_X, 0.4)
    canvas.horizontal("met5", bus_y("vocm"), VOCM_X - 0.8, x_vocm + 0.8, 1.6)
    canvas.via("met4", x_vocm, bus_y("vocm"))
    canvas.vertical("met4", x_vocm, y_low - 0.3, bus_y("vocm") + 0.3, 0.6)
    x_pin = pin["vocm"].center().x
    canvas.horizontal("met4", y_low, min(x_pin, x_vocm) - 0.3, max(x_pin, x_vocm) + 0.3, 0.6)
    canvas.stack("met2", "met4", x_pin, y_low)
    canvas.vertical("met2", x_pin, y_low, pin["vocm"].top, 0.5)

    # supplies: vdd rail up to the buffer row, vss rail round the left side
    rail = pin["vdd"]
    for side in (-1, 1):
        x = side * (half + 9.0)
        canvas.horizontal("met2", rail.center().y, min(x, side * (half - 1.0)) - 0.3, max(x, side * (half - 1.0)) + 0.3,
                          rail.height())
        canvas.vertical("met2", x, rail.center().y, Y_BUFFER + 2.72, 0.6)
        canvas.via("met1", x, Y_BUFFER + 2.72)
    x_vss = -(half + 12.0)
    canvas.horizontal("met2", pin["vss"].center().y, x_vss - 0.3, left + 1.0, pin["vss"].height())
    canvas.vertical("met2", x_vss, pin["vss"].center().y, Y_BUFFER, 0.6)
    canvas.via("met1", x_vss, Y_BUFFER)
    return half + 14.0


def extend_rails(canvas, x_low, x_high):
    canvas.horizontal("met1", Y_BUFFER, x_low, x_high, 0.48)
    canvas.horizontal("met1", Y_BUFFER + 2.72, x_low, x_high, 0.48)


def main():
    parser = argparse.ArgumentParser(description="Draw the biquad2 core.")
    parser.add_argument("--out", default=str(ROOT / "build/gds/biquad2.gds"))
    arguments = parser.parse_args()
    out = pathlib.Path(arguments.out)
    folder = out.parent / "biquad2_devices"
    folder.mkdir(parents=True, exist_ok=True)

    layout = db.Layout()
    layout.dbu = 0.001
    run_magic(folder)
    cells = read_devices(layout, folder)
    top = layout.create_cell("biquad2")
    canvas = Canvas(layout, top)

    print("drawing the capacitor block", flush=True)
    tracks, exits = draw_array(canvas)
    draw_top_wiring(canvas, exits)
    print("drawing the bit switches and their buffers", flush=True)
    risers = draw_switches(canvas, cells)
    draw_buses(canvas, tracks, risers)
    print("drawing the resistors", flush=True)
    resistor_bottom = draw_resistors(canvas, cells["resistors"])
    print("placing the amplifier", flush=True)
    reach_rails = draw_amplifier(canvas, resistor_bottom - 4.0) or X_EDGE

    # dummy ring to vss at the buffer row
    for side in (-1, 1):
        x = side * column_x(DUMMY_COLUMN)
        canvas.vertical("met3", x, Y_BUFFER, slot_y(-1), 1.0)
        canvas.stack("met1", "met3", x, Y_BUFFER)
    extend_rails(canvas, -max(reach_rails, X_EDGE), max(reach_rails, X_EDGE))

    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    frame = top.dbbox()
    print(f"wrote {out}: biquad2 is {frame.width():.1f} x {frame.height():.1f} um", flush=True)


if __name__ == "__main__":
    main()
