#!/usr/bin/env python3
# Amplifier (ota) layout

import os
import shutil
import subprocess
import tempfile

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20),
}

# cut, lower metal, upper metal, lower pad, upper pad
VIAS = {
    "mcon": (0.17, "li", "m1", 0.17, 0.29),
    "via1": (0.15, "m1", "m2", 0.32, 0.32),
    "via2": (0.20, "m2", "m3", 0.37, 0.37),
    "via3": (0.20, "m3", "m4", 0.38, 0.38),
}

NFET, NLVT = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"
PFET, PLVT = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"
RES, RESZ = "sky130_fd_pr__res_high_po_0p35", "sky130_fd_pr__res_high_po_2p85"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Magic's gencell takes w per finger. Tail, ctail, bias, pair and the diodes
# are placed twice, so each cell here is half of the schematic's device. The
# snake lengths are trimmed so that extraction reports 300, 150 and 500 um.
DEVICES = {
    "ota_tail": (NFET, "w 11 l 1 nf 4"),
    "ota_ctail": (NFET, "w 11 l 1 nf 2"),
    "ota_bias": (NFET, "w 4 l 1 nf 1"),
    "ota_pair": (NLVT, "w 7.5 l 0.4 nf 5"),
    "ota_cpair": (NLVT, "w 6 l 0.5 nf 2"),
    "ota_det": (NLVT, "w 1 l 1 nf 1"),
    "ota_pull": (NFET, "w 2 l 0.5 nf 1"),
    "ota_sink": (NFET, "w 8 l 0.3 nf 10"),
    "ota_load": (PLVT, "w 4 l 2 nf 2"),
    "ota_diode": (PLVT, "w 4 l 2 nf 1"),
    "ota_drv": (PFET, "w 7 l 0.3 nf 16"),
    "ota_rb": (RES, "l 15.08 nx 20 snake 1"),
    "ota_rs": (RES, "l 15.3 nx 10 snake 1"),
    "ota_rsa": (RES, "l 25"),
    "ota_rdet": (RES, "l 31.39 nx 16 snake 1"),
    "ota_rz": (RESZ, "l 0.51"),
    "ota_cb": (MIM, "w 20 l 20"),
    "ota_cc": (MIM, "w 32.4 l 32.4 wmax 32.4 lmax 32.4"),
    "ota_cs": (MIM, "w 4.85 l 4.85"),
    "ota_csa": (MIM, "w 11.7 l 11.7"),
}


def generate_devices():
    work = tempfile.mkdtemp(prefix="ota_devices_", dir="/tmp")
    lines = ["load ota_devices"]
    for name, (kind, params) in DEVICES.items():
        lines += ["box 0 0 0 0",
                  f"magic::gencell sky130::{kind} {name} {params}",
                  f"cellname rename [instance list celldef] {name}"]
    lines += ["gds write ota_devices.gds", "quit -noprompt"]
    with open(os.path.join(work, "ota_devices.tcl"), "w") as script:
        script.write("\n".join(lines) + "\n")
    rc = os.path.join(PDK, "sky130A/libs.tech/magic/sky130A.magicrc")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "ota_devices.tcl"],
                         cwd=work, env=dict(os.environ, TMPDIR="/tmp"),
                         capture_output=True, text=True)
    gds = os.path.join(work, "ota_devices.gds")
    if run.returncode != 0 or not os.path.exists(gds):
        raise RuntimeError("magic failed:\n" + run.stdout[-2000:] + run.stderr[-2000:])
    return gds


class Drawer:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.index = {k: layout.layer(*v) for k, v in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, kind, x, y, low_pad=None):
        cut, low, up, pad_low, pad_up = VIAS[kind]
        wx, wy = low_pad or (pad_low, pad_low)
        self.box(kind, x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
        self.box(low, x - wx / 2, y - wy / 2, x + wx / 2, y + wy / 2)
        self.box(up, x - pad_up / 2, y - pad_up / 2, x + pad_up / 2, y + pad_up / 2)

    def stack(self, x, y, kinds):
        for kind in kinds:
            self.via(kind, x, y)
        # widen the m3 landing between via2 and via3 to the m3 minimum area
        if "via2" in kinds and "via3" in kinds:
            self.box("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def hwire(self, layer, y, x1, x2, width=0.4):
        self.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=0.4):
        self.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def rail(self, x1, y1, x2, y2):
        self.box("m1", x1, y1, x2, y2)
        self.box("m2", x1, y1, x2, y2)
        for i in range(int((x2 - x1 - 0.4) / 0.5) + 1):
            for j in range(int((y2 - y1 - 0.4) / 0.5) + 1):
                x, y = x1 + 0.2 + i * 0.5, y1 + 0.2 + j * 0.5
                self.box("via1", x, y, x + 0.15, y + 0.15)

    def riser(self, x, y1, y2):
        """An m3 riser from an m2 spot at y1 to an m2 spot at y2."""
        self.via("via2", x, y1)
        self.vwire("m3", x, y1, y2)
        self.via("via2", x, y2)

    def link(self, points, y):
        """Join m2 spots to one horizontal m2 track at y."""
        for x, y0 in points:
            self.riser(x, y0, y)
        xs = [x for x, _ in points]
        self.hwire("m2", y, min(xs), max(xs))


class Device:
    """A placed device cell and its geometry in ota coordinates."""

    def __init__(self, drawer, source, name, x, y, rot=0, mirror=False):
        self.drawer = drawer
        trans = db.DCplxTrans(1, 180, True, x, y) if mirror else db.DCplxTrans(1, rot, False, x, y)
        drawer.cell.insert(db.DCellInstArray(drawer.layout.cell(name).cell_index(), trans))
        local = source.cell(name)

        def shapes(layer):
            index = source.find_layer(*LAYERS[layer])
            if index is None:
                return []
            return [trans * p.bbox().to_dtype(source.dbu)
                    for p in db.Region(local.shapes(index)).each()]

        self.x, self.y = x, y
        self.bbox = trans * local.dbbox()
        self.diff, self.m1, self.m4, self.li = shapes("diff"), shapes("m1"), shapes("m4"), shapes("li")
        self.ring = db.DBox()
        for b in shapes("tap"):
            self.ring += b

    def mos(self, gate="top", source="bottom"):
        """Strap sources and drains on m2 and every gate pad row on m1."""
        d, diff = self.drawer, self.diff[0]
        strips = sorted((b for b in self.m1 if b.height() > b.width()
                         and diff.bottom <= b.center().y <= diff.top), key=lambda b: b.center().x)
        above = [b for b in self.m1 if b.bottom > diff.top and b.top < self.ring.top - 0.3]
        below = [b for b in self.m1 if b.top < diff.bottom and b.bottom > self.ring.bottom + 0.3]
        offset, height = (0.35, 0.5) if diff.height() >= 2 else (diff.height() / 2 - 0.27, 0.34)
        low, high = diff.bottom + offset, diff.top - offset
        self.s, self.d = (low, high) if source == "bottom" else (high, low)
        for i, strip in enumerate(strips):
            d.via("via1", strip.center().x, self.s if i % 2 == 0 else self.d, low_pad=(0.26, 0.32))
        for y in (self.s, self.d):
            d.box("m2", diff.left - 0.25, y - height / 2, diff.right + 0.25, y + height / 2)

        # join the pads on both sides, so that no pad is left under the m1 minimum area
        for row in (above, below):
            y = row[0].center().y
            d.box("m1", diff.left, y - 0.115, diff.right, y + 0.115)
        self.g = (above if gate == "top" else below)[0].center().y
        return self

    def gate(self, x):
        """Take the gate bar up to m2 at x."""
        self.drawer.via("via1", x, self.g, low_pad=(0.32, 0.26))
        return (x, self.g)

    def tie(self, side, rail_y):
        """Contact one side of the guard ring on m1 and run it to a rail edge."""
        d, r = self.drawer, self.ring
        y = r.bottom + 0.085 if side == "bottom" else r.top - 0.085
        n = int((r.width() - 1.0) / 0.4)
        for i in range(n + 1):
            d.box("mcon", r.left + 0.5 + i * 0.4, y - 0.085, r.left + 0.67 + i * 0.4, y + 0.085)
        d.box("m1", r.left + 0.44, y - 0.145, r.left + 0.73 + n * 0.4, y + 0.145)
        d.box("m1", r.center().x - 0.6, y, r.center().x + 0.6, rail_y)

    def heads(self):
        """Contact each resistor head up to m2 and return the spots."""
        inner = self.ring.enlarged(-0.3, -0.3)
        heads = [b for b in self.li if inner.contains(b.p1) and inner.contains(b.p2)
                 and min(b.width(), b.height()) >= 0.3 and max(b.width(), b.height()) < 3.2]
        spots = []
        for b in sorted(heads, key=lambda b: (round(b.center().x, 1), b.center().y)):
            c = b.center()
            if not any(m.contains(c) for m in self.m1):
                vertical = b.height() > b.width()
                for k in (-0.5, 0, 0.5):
                    x, y = (c.x, c.y + k) if vertical else (c.x + k, c.y)
                    self.drawer.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
                dx, dy = (0.16, 0.8) if vertical else (0.8, 0.16)
                self.drawer.box("m1", c.x - dx, c.y - dy, c.x + dx, c.y + dy)
            self.drawer.via("via1", c.x, c.y)
            spots.append((c.x, c.y))
        return spots

    def plates(self):
        """Return the top plate and the bottom-plate strip of a MIM cell, both m4."""
        return max(self.m4, key=lambda b: b.area()), min(self.m4, key=lambda b: b.area())


def li_bridge(d, a, b):
    """Join two guard rings through li across the gap between them."""
    if a.ring.right < b.ring.left or b.ring.right < a.ring.left:
        left, right = (a, b) if a.ring.right < b.ring.left else (b, a)
        y = max(left.ring.bottom, right.ring.bottom) + 0.5
        d.box("li", left.ring.right - 0.17, y, right.ring.left + 0.17, y + 0.5)
    else:
        low, high = (a, b) if a.ring.top < b.ring.bottom else (b, a)
        x = max(low.ring.left, high.ring.left) + 0.5
        d.box("li", x, low.ring.top - 0.17, x + 0.5, high.ring.bottom + 0.17)


def guard_ring(d, box):
    """Draw a p+ tap ring just outside box, contacted to li."""
    outer = box.enlarged(0.29, 0.29)
    sides = [db.DBox(outer.left, outer.bottom, outer.right, box.bottom),
             db.DBox(outer.left, box.top, outer.right, outer.top),
             db.DBox(outer.left, box.bottom, box.left, box.top),
             db.DBox(box.right, box.bottom, outer.right, box.top)]
    for s in sides:
        d.box("tap", s.left, s.bottom, s.right, s.top)
        d.box("li", s.left, s.bottom, s.right, s.top)
        c = s.center()
        horizontal = s.width() > s.height()
        n = int(((s.width() if horizontal else s.height()) - 0.8) / 0.4)
        for i in range(n + 1):
            t = -n * 0.2 + i * 0.4
            x, y = (c.x + t, c.y) if horizontal else (c.x, c.y + t)
            d.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    # Fill psdm up to the enclosed cells, because a gap to their own psdm
    # rings would be under the 0.38 um implant spacing
    inner, edge = box.enlarged(-0.4, -0.4), outer.enlarged(0.125, 0.125)
    d.box("psdm", edge.left, edge.bottom, edge.right, inner.bottom)
    d.box("psdm", edge.left, inner.top, edge.right, edge.top)
    d.box("psdm", edge.left, inner.bottom, inner.left, inner.top)
    d.box("psdm", inner.right, inner.bottom, edge.right, inner.top)
    return outer


def draw_ota(layout):
    print("ota: generating device cells in Magic", flush=True)
    gds = generate_devices()
    source = db.Layout()
    source.read(gds)
    shutil.rmtree(os.path.dirname(gds), ignore_errors=True)
    for name in DEVICES:
        if layout.has_cell(name):
            raise RuntimeError(f"cell {name} exists already")
        layout.create_cell(name).copy_tree(source.cell(name))
    cell = layout.create_cell("ota")
    d = Drawer(layout, cell)
    size = {n: source.cell(n).dbbox() for n in DEVICES}
    pins = {}

    def dev(name, x, y, **kw):
        return Device(d, source, name, x, y, **kw)

    # plan the rows and channels from the bottom up
    rail0 = (0.0, 2.0)
    rdet_y = rail0[1] + 0.6 + size["ota_rdet"].width() / 2
    rsa_y = rdet_y + size["ota_rdet"].width() / 2 + 0.6 + size["ota_rsa"].width() / 2
    rail_a = (rsa_y + 1.55, rsa_y + 2.95)
    row_a = rail_a[1] + 0.6
    ib_y, det_y, sense_y, g7_y, ctail_y, tail_y, vocm_y, cm_y, out_y = [
        row_a + size["ota_tail"].height() + 0.8 * (k + 1) for k in range(9)]
    row_b = out_y + 1.2
    pair_h = size["ota_pair"].height()
    quad_box = db.DBox(-5.71, row_b + 0.5, 5.71, row_b + 1.9 + 2 * pair_h)
    cmd_y, cmb_y, x1p_y, x1n_y, inp_y, inn_y = [
        quad_box.top + 0.415 + 0.8 * (k + 1) for k in range(6)]
    row_c_top = inn_y + 0.8 + size["ota_drv"].height()
    rail_c = (row_c_top + 0.6, row_c_top + 2.6)
    height = rail_c[1]
    wing = 37.0
    half = wing + size["ota_cc"].width() + 0.5

    # draw the supply rails
    print("ota: rails and shared passives", flush=True)
    d.rail(-half, rail0[0], -12.0, rail0[1])
    d.rail(12.0, rail0[0], half, rail0[1])
    d.box("m1", -12.0, rail0[0], 12.0, rail0[1])
    d.rail(-32.3, rail_a[0], 32.3, rail_a[1])
    for s in (-1, 1):
        d.box("m1", s * 17.2, rail0[1] - 0.1, s * 18.4, rail_a[0] + 0.1)
    d.rail(-half, rail_c[0], half, rail_c[1])
    pins["vss"] = db.DBox(-30.0, rail0[0], -26.0, rail0[1])
    pins["vdd"] = db.DBox(-2.0, rail_c[0], 2.0, rail_c[1])

    # place rdet, rsa and csa on the axis, csa over rdet
    rdet = dev("ota_rdet", 0, rdet_y, rot=90)
    rsa = dev("ota_rsa", 0, rsa_y, rot=90)
    csa = dev("ota_csa", 0, rdet_y)
    rdet.tie("bottom", rail0[1])
    li_bridge(d, rdet, rsa)
    rdet_vdd, rdet_det = sorted(rdet.heads(), key=lambda p: p[1])
    rsa_cm, rsa_vocm = rsa.heads()
    csa_top = csa.plates()[0]

    # bring ib and vocm up from the bottom edge, vocm also to the csa bottom plate
    lane_ib, lane_cm, lane_vocm, lane_det = -8.4, -9.2, 8.4, 9.2
    for name, x, y in (("ib", lane_ib, ib_y), ("vocm", lane_vocm, vocm_y)):
        pins[name] = db.DBox(x - 0.5, 0.0, x + 0.5, 1.2)
        d.box("m2", x - 0.5, 0.0, x + 0.5, 1.2)
        d.riser(x, 0.6, y)
    d.box("m3", size["ota_csa"].right - 0.3, rdet_y - 0.3, lane_vocm, rdet_y + 0.3)
    d.hwire("m2", rsa_vocm[1], rsa_vocm[0], lane_vocm)
    d.via("via2", lane_vocm, rsa_vocm[1])

    # take cm from the csa top plate out on m4
    d.box("m4", lane_cm - 0.25, rdet_y - 0.25, csa_top.left + 1.0, rdet_y + 0.25)
    d.stack(lane_cm, rdet_y, ("via3", "via2"))
    d.vwire("m3", lane_cm, rdet_y, cm_y)
    d.hwire("m2", rsa_cm[1], rsa_cm[0], lane_cm)
    d.via("via2", lane_cm, rsa_cm[1])

    # wire rdet to det and to a vdd riser beside the core
    d.hwire("m2", rdet_det[1], rdet_det[0], lane_det)
    d.riser(lane_det, rdet_det[1], det_y)
    riser_vdd = 34.4
    d.hwire("m2", rdet_vdd[1], rdet_vdd[0], riser_vdd)
    d.riser(riser_vdd, rdet_vdd[1], (rail_c[0] + rail_c[1]) / 2)

    # mirror the vdd riser on the left, so that x1p and x1n see the same neighbour
    d.riser(-riser_vdd, rdet_vdd[1], (rail_c[0] + rail_c[1]) / 2)

    # place row A, nmos on the vss rail
    print("ota: transistors", flush=True)
    ib_points, det_points = [(lane_ib, ib_y)], [(lane_det, det_y)]
    ctail_points, tail_points = [], []
    vocm_points, cm_points = [(lane_vocm, vocm_y)], [(lane_cm, cm_y)]
    side = {}
    for s in (-1, 1):
        row = {}
        for name, u in (("ota_tail", 3.66), ("ota_ctail", 12.07), ("ota_bias", 16.165),
                        ("ota_det", 19.615), ("ota_pull", 22.815), ("ota_sink", 28.32)):
            m = row[name] = dev(name, s * u, row_a + size[name].height() / 2).mos()
            m.tie("bottom", rail_a[1])
            d.box("m2", s * u - 0.25, m.s, s * u + 0.25, rail_a[1] - 0.3)
        tail, ctail, bias = row["ota_tail"], row["ota_ctail"], row["ota_bias"]
        det, pull, sink = row["ota_det"], row["ota_pull"], row["ota_sink"]
        ib_points += [tail.gate(s * 5.6), ctail.gate(s * 12.98), bias.gate(s * 16.165)]
        d.via("via2", s * 16.165, bias.d)
        d.vwire("m3", s * 16.165, bias.d, bias.g)
        tail_points.append((s * 2.0, tail.d))
        ctail_points.append((s * 11.4, ctail.d))
        det_points += [(s * 20.18, det.d), pull.gate(s * 22.43)]
        side[s] = dict(sense=det.gate(s * 19.08), x1=(s * 23.23, pull.d),
                       g7=sink.gate(s * 26.08), out=(s * 27.775, sink.d))

    # place the input quad in its guard ring; top-left and bottom-right are m1p
    quad = {}
    for s in (-1, 1):
        for level, yb in (("bottom", row_b + 0.9), ("top", row_b + 1.5 + pair_h)):
            quad[(s, level)] = dev("ota_pair", s * 2.805, yb + pair_h / 2).mos()
    ring = guard_ring(d, quad_box)
    x1 = {-1: [], 1: []}
    inputs = {-1: [], 1: []}
    for s in (-1, 1):
        c = s * 2.805
        top, bottom = quad[(s, "top")], quad[(s, "bottom")]
        li_bridge(d, bottom, top)
        d.box("li", s * 5.0, bottom.y - 0.25, s * (quad_box.right + 0.15), bottom.y + 0.25)
        d.box("li", s * 1.15, row_a + size["ota_tail"].height() - 0.3, s * 1.65, ring.bottom + 0.2)
        d.via("via2", c, top.s)
        d.vwire("m3", c, bottom.s, top.s)
        tail_points.append((c, bottom.s))
        x1[s].append((c + s * 1.4, top.d))
        inputs[-s].append(top.gate(c + s * 0.7))
        x1[-s].append((c - s * 0.7, bottom.d))
        inputs[s].append(bottom.gate(c - s * 1.4))

    # place the CMFB pair as mc1 mc2 | quad | mc2 mc1
    cpair = {}
    for s in (-1, 1):
        for name, u in (("mc2", 11.3), ("mc1", 15.04)):
            m = cpair[name, s] = dev("ota_cpair", s * u, row_b + 0.9 + size["ota_cpair"].height() / 2)
            m.mos(gate="bottom")
            ctail_points.append((s * (u - 0.7), m.s))
        li_bridge(d, cpair["mc2", s], cpair["mc1", s])
        d.box("li", s * (quad_box.right + 0.2), cpair["mc2", s].y - 0.25, s * 10.0, cpair["mc2", s].y + 0.25)
        vocm_points.append(cpair["mc2", s].gate(s * 12.0))
        cm_points.append(cpair["mc1", s].gate(s * 15.74))

    # place row C, pmos under the vdd rail, loads as m3p m3n m3p m3n
    cmb_points = [(s * 15.04, cpair["mc1", s].d) for s in (-1, 1)]
    cmd_points = [(s * 11.3, cpair["mc2", s].d) for s in (-1, 1)]
    pmos = []

    def pfet(name, x):
        m = dev(name, x, row_c_top - size[name].height() / 2).mos(gate="bottom", source="top")
        pmos.append(m)
        return m

    for x, owner in ((-9.975, -1), (-3.325, 1), (3.325, -1), (9.975, 1)):
        s = 1 if x > 0 else -1
        ud, ug = (4.95, 5.65) if abs(x) < 5 else (8.4, 7.7)
        m = pfet("ota_load", x)
        x1[owner].append((s * ud, m.d))
        cmb_points.append(m.gate(s * ug))
    for s in (-1, 1):
        for u, xr, points in ((15.48, 16.2, cmb_points), (19.84, 19.84, cmd_points)):
            m = pfet("ota_diode", s * u)
            d.via("via2", s * xr, m.d)
            d.vwire("m3", s * xr, m.d, m.g)
            points.append(m.gate(s * xr))
        drv = pfet("ota_drv", s * 27.775)
        x1[s] += [drv.gate(s * 24.2), side[s]["x1"]]
        out = side[s]["out"]
        d.riser(out[0], out[1], drv.d)
    for m in pmos:
        m.tie("top", rail_c[0])
        d.box("m2", m.x - 0.25, m.s, m.x + 0.25, rail_c[0] + 0.3)
    left = min(m.bbox.left for m in pmos)
    d.box("nwell", left, min(m.bbox.bottom for m in pmos), -left, row_c_top)

    # route the channel tracks
    print("ota: channel tracks", flush=True)
    for points, y in ((tail_points, tail_y), (ctail_points, ctail_y), (cmb_points, cmb_y),
                      (cmd_points, cmd_y), (det_points, det_y), (vocm_points, vocm_y),
                      (ib_points, ib_y), (cm_points, cm_y)):
        d.link(points, y)

    # place the passives of each half in its wing
    print("ota: wings", flush=True)
    lane_x1 = 35.2
    for s in (-1, 1):
        mirror = s < 0
        cb = dev("ota_cb", s * (wing + size["ota_cb"].width() / 2),
                 rail0[1] + 0.6 + size["ota_cb"].height() / 2, mirror=mirror)
        # Keep 1.4 um between MIM cells, since Magic wants 1.34 um from a capm edge to other m3
        cs = dev("ota_cs", s * (wing + size["ota_cb"].width() + 1.4 + size["ota_cs"].width() / 2),
                 rail0[1] + 0.6 + size["ota_cs"].height() / 2, mirror=mirror)
        strip = cb.bbox.top + 0.8
        rb_u = wing + 0.5 + size["ota_rb"].width() / 2
        rb = dev("ota_rb", s * rb_u, strip + size["ota_rb"].height() / 2)
        rs = dev("ota_rs", s * (rb_u + (size["ota_rb"].width() + size["ota_rs"].width()) / 2 + 0.8),
                 strip + size["ota_rs"].height() / 2)
        cc = dev("ota_cc", s * (wing + size["ota_cc"].width() / 2),
                 height - 0.3 - size["ota_cc"].height() / 2, mirror=mirror)
        rz = dev("ota_rz", s * (wing + 0.5 + size["ota_rz"].width() / 2),
                 cc.bbox.bottom - 1.0 - size["ota_rz"].height() / 2)
        li_bridge(d, rb, rs)
        li_bridge(d, rz, rb)
        rb.tie("bottom", rail0[1])

        # join g7 at the sink gate, the inner rb head and the cb bottom plate
        g7_head, ib_head = sorted(rb.heads(), key=lambda q: abs(q[0]))
        d.via("via2", g7_head[0], g7_head[1])
        d.vwire("m3", g7_head[0], cb.bbox.top - 0.3, g7_y)
        d.via("via2", g7_head[0], g7_y)
        d.riser(side[s]["g7"][0], side[s]["g7"][1], g7_y)
        d.hwire("m2", g7_y, side[s]["g7"][0], g7_head[0])

        # take ib from the outer rb head to its track
        d.riser(ib_head[0], ib_head[1], ib_y)
        d.hwire("m2", ib_y, ib_head[0], 0)

        # join cm at the inner rs head and the cs bottom plate
        cm_head, sense_head = sorted(rs.heads(), key=lambda q: abs(q[0]))
        cs_top = cs.plates()[0]
        x_cm = cs.x - s * 2.0
        d.hwire("m2", cm_head[1], cm_head[0], x_cm)
        d.via("via2", x_cm, cm_head[1])
        d.vwire("m3", x_cm, cs.bbox.top - 0.3, cm_y)
        d.via("via2", x_cm, cm_y)
        d.hwire("m2", cm_y, x_cm, 0)

        # join sense at the det gate, the outer rs head and the cs top plate (m4)
        x_sense = cs_top.center().x + s * 1.0
        d.hwire("m2", sense_head[1], sense_head[0], x_sense)
        d.stack(x_sense, sense_head[1], ("via2", "via3"))
        d.stack(x_sense, sense_y, ("via2", "via3"))
        d.vwire("m4", x_sense, cs_top.center().y, sense_y)
        d.riser(side[s]["sense"][0], side[s]["sense"][1], sense_y)
        d.box("m2", side[s]["sense"][0], sense_y - 0.2, s * half, sense_y + 0.2)

        # run out to the side pin and up to the cc bottom plate
        d.via("via2", side[s]["out"][0], out_y)
        d.box("m2", side[s]["out"][0], out_y - 0.2, s * half, out_y + 0.2)
        d.via("via2", s * (wing + 10.0), out_y)
        d.vwire("m3", s * (wing + 10.0), out_y, cc.bbox.bottom + 0.3)

        # join cz at the upper rz head and the cc top plate on m4
        x1_head, cz_head = sorted(rz.heads(), key=lambda q: q[1])
        d.stack(cz_head[0], cz_head[1], ("via2", "via3"))
        d.vwire("m4", cz_head[0], cz_head[1], cc.plates()[0].bottom + 0.5, width=0.6)

        # bring x1 down a lane to the lower rz head and the cb top plate
        y_cb = cb.plates()[0].center().y
        x1_y = x1p_y if s < 0 else x1n_y
        d.hwire("m2", x1_head[1], x1_head[0], s * lane_x1)
        d.via("via2", s * lane_x1, x1_head[1])
        d.box("m4", s * (lane_x1 - 0.25), y_cb - 0.25, s * (wing + 1.5), y_cb + 0.25)
        d.via("via3", s * lane_x1, y_cb)
        d.vwire("m3", s * lane_x1, y_cb, x1_y)
        d.via("via2", s * lane_x1, x1_y)
        x1[s].append((s * lane_x1, x1_y))

    # route x1 and the inputs, inp stepping up to the level of inn so that the pins mirror
    for s, y in ((-1, x1p_y), (1, x1n_y)):
        d.link([q for q in x1[s] if q[1] != y], y)
        d.hwire("m2", y, min(q[0] for q in x1[s]), max(q[0] for q in x1[s]))
    d.link(inputs[1] + [(30.5, inp_y)], inp_y)
    d.riser(30.5, inp_y, inn_y)
    d.box("m2", 30.5, inn_y - 0.2, half, inn_y + 0.2)
    d.link(inputs[-1], inn_y)
    d.box("m2", inputs[-1][0][0], inn_y - 0.2, -half, inn_y + 0.2)

    # mark the side pins on the cell edges
    for s, names in ((-1, ("inn", "outp", "sensep")), (1, ("inp", "outn", "sensen"))):
        for name, y in zip(names, (inn_y, out_y, sense_y)):
            x1, x2 = sorted((s * half, s * (half - 1.2)))
            box = db.DBox(x1, y - 0.5, x2, y + 0.5)
            d.box("m2", box.left, box.bottom, box.right, box.top)
            pins[name] = box

    return cell, {name: box.to_itype(layout.dbu) for name, box in pins.items()}


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell, pins = draw_ota(layout)

    # label the ports for the stand-alone check only
    label = layout.layer(69, 5)
    for name, box in pins.items():
        cell.shapes(label).insert(db.Text(name, box.center().x, box.center().y))
    out = os.path.join(ROOT, "build/gds/ota.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)
    b = cell.dbbox()
    print(f"ota: {b.width():.2f} x {b.height():.2f} um, written to {out}", flush=True)


if __name__ == "__main__":
    main()
