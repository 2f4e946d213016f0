"""rows: the drawing of a block in rows, shared by the block scripts

Each block has its own short script in layout/ (layout/gain_cell.py, layout/inj_pair.py, ...) that
names its rows and calls draw(); this module places the kit's devices and wires them. Every device
is a KLayout PCell of the kit (library SG13_dev, drawn by layout/kit_pcells.py), sized from the
cell's schematic (cells/CELL.sp) by instance name at build time; the instance list there must
equal the one placed.

Style: devices in rows; each row has a wiring channel below (bases, resistor bottoms) and one
above (collectors, emitters, resistor tops), and two rows may share the channel between them. A
terminal drops a straight Metal2 stub, from the point of its pin nearest the net's other
terminals, to its net's Metal3 track in that channel; a net that reaches more than one channel
gets a Metal4 spine where its tracks grow least (or outside its stubs). A dummy npn's terminals
are strapped together with one stub. Every port and every probed inner net is labelled on its
Metal3 track. Placement and matching are by hand, in each block's rows; no general router.
"""
import hashlib
import json
import math
import os
import re
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_PATH = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "klayout")

# kit layers (libs.tech/klayout/tech/sg13g2.map)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
V1, V2, V3, V4, TV1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
M3PIN, M3TXT = (30, 2), (30, 25)

VIA = 0.19       # Via1..Via4 size
WIRE = 0.2       # Metal2 stubs, Metal3 tracks, Metal4 spines (the width rule)
PADW = 0.29      # Metal2 pad on a Via1: the via with 0.05 on each side
END = VIA / 2 + 0.05   # a wire runs this far past its last via (the 0.05 end rule)
PITCH = 1.5      # track and spine pitch: wide, so a track couples little to its neighbours
GAP = 0.6        # space between neighbouring devices in a row
ROWGAP = 1.0     # space between a channel and the next one
SNUG = 0.2       # space between a shared channel's tracks and its rows
PADLEN = 0.75    # a lone pad or short wire of width WIRE is made this long (0.144 um2 area rule)

MODELS = ("npn13G2", "rppd", "cap_cmim")


# ---------------------------------------------------------------- the schematic
def read_schematic(cell, path=None):
    """Instances of subcircuit `cell` in cells/CELL.sp: name -> (nodes, model, params in um)."""
    path = path or os.path.join(ROOT, "cells", cell + ".sp")
    insts, ports, inside = {}, None, False
    for raw in open(path):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        tok = line.split()
        if tok[0].lower() == ".subckt" and tok[1] == cell:
            ports, inside = tok[2:], True
        elif tok[0].lower() == ".ends":
            inside = False
        elif inside:
            model = next((t for t in tok if t in MODELS), None)
            if model is None:
                sys.exit("rows: %s: %s is not a kit device this script draws" % (cell, tok[0]))
            k = tok.index(model)
            params = {}
            for t in tok[k + 1:]:
                key, val = t.split("=")
                v = float(val)
                params[key] = v if key == "Nx" else v * 1e6
            insts[tok[0]] = (tok[1:k], model, params)
    if ports is None:
        sys.exit("rows: no subcircuit %s in %s" % (cell, path))
    return ports, insts


# ---------------------------------------------------------------- kit devices
def um(v):
    return "%.4gu" % v


def pcell_key(model, p):
    if model == "npn13G2":
        return "npn_x%d" % int(p["Nx"]), ["npn13G2", {"Nx": int(p["Nx"]), "le": "0.9u", "we": "0.07u"}]
    if model == "rppd":
        # drawn straight (b = 0): the extracted l is the schematic's, whatever the length
        name = "rppd_w%g_l%g" % (p["w"], p["l"])
        return name.replace(".", "p"), ["rppd", {"w": um(p["w"]), "l": um(p["l"]), "b": 0}]
    if model == "cap_cmim":
        name = "cmim_w%g_l%g" % (p["w"], p["l"])
        return name.replace(".", "p"), ["cmim", {"w": um(p["w"]), "l": um(p["l"])}]
    if model == "ptap1":
        return "ptap_1x1", ["ptap1", {"w": "1u", "l": "1u"}]
    sys.exit("rows: no PCell for %s" % model)


def draw_pcells(specs):
    """All PCells in one KLayout run, cached in build/devices by the hash of what is asked."""
    blob = json.dumps(specs, sort_keys=True)
    tag = hashlib.sha1(blob.encode()).hexdigest()[:12]
    folder = os.path.join(ROOT, "build", "devices")
    os.makedirs(folder, exist_ok=True)
    gds, spec = os.path.join(folder, tag + ".gds"), os.path.join(folder, tag + ".json")
    if not os.path.exists(gds):
        open(spec, "w").write(blob)
        env = dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH)
        subprocess.run(["klayout", "-zz", "-rd", "spec=" + spec, "-rd", "out=" + gds[:-4] + ".part.gds",
                        "-r", os.path.join(ROOT, "layout", "kit_pcells.py")], check=True, env=env)
        os.replace(gds[:-4] + ".part.gds", gds)
    lib = gdstk.read_gds(gds)
    cells = {c.name: c for c in lib.cells}
    missing = [n for n in specs if n not in cells]
    if missing:
        sys.exit("rows: KLayout drew no %s" % missing)
    return cells


def rects(cell, layer):
    out = []
    for p in cell.polygons:
        if (p.layer, p.datatype) == layer:
            (x0, y0), (x1, y1) = p.bounding_box()
            out.append((x0, y0, x1, y1))
    return out


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def via_at(cell, layer, x, y, size=VIA):
    h = size / 2
    box(cell, layer, x - h, y - h, x + h, y + h)


def pad_at(cell, layer, x, y, size=WIRE, tall=0.0):
    """A square pad, or one of width `size` and height `tall` (the 0.144 um2 area rule)."""
    h, v = size / 2, max(size, tall) / 2
    box(cell, layer, x - h, y - v, x + h, y + v)


class Device:
    """One placed kit device: its cell, outline, and terminals (net, stub x, start y, direction, and
    the x range along the terminal's pin where its stub may start)."""

    def __init__(self, name, model, nodes, pcell, mirror=False, flip=False, edown=False):
        self.name, self.model, self.nodes, self.edown = name, model, nodes, edown
        self.cell = pcell
        self.extra = gdstk.Cell(name + "_wiring")   # tabs and via stacks of this device
        terms = self._terminals()
        self.extra.add(gdstk.Reference(pcell))
        (x0, y0), (x1, y1) = self.extra.bounding_box()
        # mirror: about the device's vertical axis (x -> -x); flip: about its horizontal one
        self.sx, self.sy = (-1 if mirror else 1), (-1 if flip else 1)
        self.terms = [(net, self.sx * x, self.sy * y, self.sy * d, min(self.sx * lo, self.sx * hi),
                       max(self.sx * lo, self.sx * hi), v1) for (net, x, y, d, lo, hi, v1) in terms]
        self.bbox = (min(self.sx * x0, self.sx * x1), min(self.sy * y0, self.sy * y1),
                     max(self.sx * x0, self.sx * x1), max(self.sy * y0, self.sy * y1))

    def reference(self, origin):
        rot = {(1, 1): (0, False), (-1, 1): (math.pi, True), (1, -1): (0, True), (-1, -1): (math.pi, False)}
        r, refl = rot[(self.sx, self.sy)]
        return gdstk.Reference(self.extra, origin, rotation=r, x_reflection=refl)

    def _terminals(self):
        """[(net, x, y, dir, lo, hi, v1)]: a Metal2 stub starts at (x, y) on Metal2 and runs dir (+1
        up); it may start anywhere in lo..hi along its pin (a collector's stays clear of the emitter's),
        on a Via1 and Metal2 pad where v1 (a Metal1 pin)."""
        c, t, e = self.cell, [], self.extra
        if self.model == "npn13G2":
            pins = sorted(rects(c, (8, 2)), key=lambda r: r[1])
            base, coll = pins[0], pins[-1]
            emit = rects(c, (10, 2))[0]
            xc = coll[0] + 0.45
            yc = (coll[1] + coll[3]) / 2
            xb = (base[0] + base[2]) / 2
            yb = (base[1] + base[3]) / 2
            xe = emit[2] - 0.3
            if len(set(self.nodes)) == 1:       # a dummy: base, emitter and collector strapped
                box(e, M2, xb - WIRE / 2, yb - 0.1, xb + WIRE / 2, yc + 0.1)
                for y in (yb, yc):
                    via_at(e, V1, xb, y)
                    box(e, M2, xb - PADW / 2, y - 0.1, xb + PADW / 2, y + 0.1)
                t = [(self.nodes[0], xb, yb, -1, xb, xb, False)]
            elif self.edown:    # the emitter's stub runs down, past the base's
                t = [(self.nodes[0], xc, yc, +1, coll[0] + 0.2, coll[2] - 0.2, True),
                     (self.nodes[1], xb, yb, -1, base[0] + 0.2, xe - 0.55, True),
                     (self.nodes[2], xe, emit[1] + 0.1, -1, xe, xe, False)]
            else:
                t = [(self.nodes[0], xc, yc, +1, coll[0] + 0.2, xe - 0.55, True),
                     (self.nodes[1], xb, yb, -1, base[0] + 0.2, base[2] - 0.2, True),
                     (self.nodes[2], xe, emit[3] - 0.1, +1, xe, xe, False)]
        elif self.model == "rppd":
            pins = sorted(rects(c, (8, 2)), key=lambda r: r[1])
            for node, r, d in ((self.nodes[0], pins[0], -1), (self.nodes[1], pins[-1], +1)):
                x, y = (r[0] + r[2]) / 2, (r[1] + r[3]) / 2
                t.append((node, x, y, d, r[0] + 0.2, r[2] - 0.2, True))
        elif self.model == "cap_cmim":
            (mx0, my0, mx1, my1) = rects(c, (36, 0))[0]        # MIM
            (bx0, by0, bx1, by1) = rects(c, M5)[0]             # bottom plate
            cx = (mx0 + mx1) / 2
            # top plate: a TopMetal1 strap out past the bottom plate, TopVia1 to a Metal5 pad
            yv = by1 + 0.3 + 0.31
            box(e, TM1, cx - 0.82, my1 - 0.06 - 0.5, cx + 0.82, yv + 0.82)
            via_at(e, TV1, cx, yv, 0.42)
            pad_at(e, M5, cx, yv, 0.62)
            # bottom plate: a Metal5 tab below
            yb = by0 - 0.5
            box(e, M5, cx - 0.31, yb - 0.31, cx + 0.31, by0 + 0.01)
            for y in (yv, yb):
                for via, metal in ((V4, M4), (V3, M3), (V2, M2)):
                    via_at(e, via, cx, y)
                    pad_at(e, metal, cx, y, tall=PADLEN)
            t = [(self.nodes[0], cx, yv, +1, cx, cx, False), (self.nodes[1], cx, yb, -1, cx, cx, False)]
        elif self.model == "ptap1":
            r = rects(c, (8, 2))[0]
            x, y = (r[0] + r[2]) / 2, (r[1] + r[3]) / 2
            t = [(self.nodes[0], x, y, +1, x, x, True)]
        return t


# ---------------------------------------------------------------- the block
class Block:
    """Rows of devices with a channel below and above each; straight stubs, tracks and spines."""

    def __init__(self, cell, rows, labels, critical=(), shared=(), top=(), apart=None, outside=(),
                 schematic=None):
        # shared: rows r whose channel above is also the channel below row r + 1 (else one each);
        # top: rows whose devices hang from the row's top edge (else they stand on its bottom)
        # apart: extra space after the named devices, beyond GAP; outside: nets whose spine runs
        # beyond their outermost stub, away from the axis
        self.outside = set(outside)
        self.name, self.critical, self.shared, self.top = cell, list(critical), set(shared), set(top)
        self.apart = dict(apart or {})
        ports, insts = read_schematic(cell, schematic)
        names = [n.lstrip("~^_") for row in rows for n in row]
        names = [n for n in names if n != "T" and not n.startswith("D:")]
        if sorted(names) != sorted(insts) or len(set(names)) != len(names):
            sys.exit("rows: %s: schematic instances %s differ from the placed ones %s"
                     % (cell, sorted(insts), sorted(names)))
        self.ports, self.labels = ports, labels
        # "D:REF" is a dummy sized as instance REF with every terminal on gnd, "T" a substrate
        # tie (ptap1) on gnd; a leading "~" mirrors the device about its own vertical axis, a
        # "^" flips it about its horizontal one (a two-terminal device's ends change channel) and
        # a "_" sends an npn's emitter to the channel below
        items, self._rows = [], []
        for row in rows:
            line = []
            for n in row:
                mirror, flip, edown = "~" in n[:3], "^" in n[:3], "_" in n[:3]
                n = n.lstrip("~^_")
                if n.startswith("D:"):
                    nodes, model, p = insts[n[2:]]
                    nodes = ["gnd"] * len(nodes)
                    name = "dummy_%d" % len(items)
                elif n == "T":
                    model, p, nodes, name = "ptap1", {}, ["gnd"], "tap_%d" % len(items)
                else:
                    nodes, model, p = insts[n]
                    name = n
                line.append((name, model, nodes, p, mirror, flip, edown))
                items.append(name)
            self._rows.append(line)
        specs = dict(pcell_key(m, p) for row in self._rows for (_, m, _, p, _, _, _) in row)
        self.pcells = draw_pcells(specs)

    def build(self):
        top = gdstk.Cell(self.name)
        lib = gdstk.Library(self.name)
        rows = [[Device(name, model, nodes, self.pcells[pcell_key(model, p)[0]], mirror, flip, edown)
                 for (name, model, nodes, p, mirror, flip, edown) in row] for row in self._rows]
        # horizontal placement: each row centred on x = 0, so mirrored rows are symmetric
        place = []              # (row, device, x of its origin)
        for r, devs in enumerate(rows):
            x = -(sum(d.bbox[2] - d.bbox[0] + self.apart.get(d.name, 0) for d in devs) + GAP * (len(devs) - 1)) / 2
            for d in devs:
                place.append((r, d, x - d.bbox[0]))
                x += d.bbox[2] - d.bbox[0] + GAP + self.apart.get(d.name, 0)
        # stubs: each row has a channel below and one above, the one above shared with the next
        # row where asked; the channels are numbered from the bottom
        chan_of, below = {}, set()
        for r in range(len(rows)):
            if r - 1 in self.shared:
                chan_of[(r, 0)] = chan_of[(r - 1, 1)]
            else:
                chan_of[(r, 0)] = len(set(chan_of.values()))
                below.add(chan_of[(r, 0)])
            chan_of[(r, 1)] = len(set(chan_of.values()))
        chan = lambda r, up: chan_of[(r, up)]
        rows_of = {c: r for (r, up), c in chan_of.items() if up == 0}     # the row above a channel
        stubs = []              # (net, x, y in the row, channel)
        for (r, d, ox) in place:
            for (net, tx, ty, di, lo, hi, v1) in d.terms:
                # along its pin, as near as it gets to the mean of the net's other terminals
                far = [ox2 + t[1] for (_, d2, ox2) in place if d2 is not d for t in d2.terms if t[0] == net]
                x = min(max(sum(far) / len(far) if far else ox + tx, ox + lo), ox + hi)
                stubs.append([net, round(x / 0.005) * 0.005, ty, chan(r, di > 0), (r, d, ox), v1, ox + lo, ox + hi])
        # in a shared channel a stub from the row below and one from the row above may face each
        # other: the one that can moves along its pin, the other net's first (one of the same
        # net onto the other's line, so their vias do not crowd)
        for a in stubs:
            for b in stubs:
                if a[3] == b[3] and a[4][0] != b[4][0] and 0 < abs(a[1] - b[1]) < 0.5 and a[0] == b[0]:
                    for m, k in ((a, b), (b, a)):
                        if m[6] <= k[1] <= m[7]:
                            m[1] = k[1]
                            break
                if a[3] == b[3] and a[4][0] != b[4][0] and a[0] != b[0] and abs(a[1] - b[1]) < 0.5:
                    pair = (a, b) if a[0] not in self.critical else (b, a)
                    moves = [(abs(x - m[1]), i, x) for i, (m, k) in enumerate((pair, pair[::-1]))
                             for x in (k[1] - 0.5, k[1] + 0.5) if m[6] <= x <= m[7]]
                    if moves:
                        _, i, x = min(moves, key=lambda t: (t[1], t[0]))
                        pair[i][1] = x
        stubs = [tuple(t[:6]) for t in stubs]
        chans = {}
        for (net, x, _, ch, _, _) in stubs:
            chans.setdefault(net, {}).setdefault(ch, []).append(x)
        # spines (Metal4) for nets in more than one channel, near the net's own stubs; a spine
        # keeps PITCH from another spine over the channels both span, and from a capacitor's via
        # stack (Metal4 pads) in a row it crosses
        obstacles = [(x, chan(r, 0), chan(r, 1), None) for (net, x, _, ch, (r, d, ox), _) in stubs
                     if d.model == "cap_cmim"]
        # and from the critical nets' stubs, which it would otherwise run along
        obstacles += [(x, chan(r, 0), chan(r, 1), net) for (net, x, _, ch, (r, d, ox), _) in stubs
                      if net in self.critical]
        spine_x = {}
        for net in sorted(chans, key=lambda n: (n not in self.labels + self.ports, n)):
            if len(chans[net]) < 2:
                continue
            lo, hi = min(chans[net]), max(chans[net])
            # where the tracks of its channels grow least
            xs = sorted(x for ch in chans[net].values() for x in ch)
            grow = lambda x: sum(max(max(c), x) - min(min(c), x) for c in chans[net].values())
            want = round(min(xs, key=lambda x: (grow(x), abs(x - xs[len(xs) // 2]))) / 0.05) * 0.05
            if net in self.outside:
                want = xs[0] - PITCH if sum(xs) < 0 else xs[-1] + PITCH
            taken = [(x, a, b) for (x, a, b, n) in obstacles if a <= hi and b >= lo and n != net]
            taken += [(x, a, b) for (n, (x, a, b)) in spine_x.items() if a <= hi and b >= lo]
            for k in range(400):
                cand = want + (k + 1) // 2 * PITCH * (1 if k % 2 else -1)
                if all(abs(cand - x) >= PITCH for (x, a, b) in taken):
                    break
            spine_x[net] = (cand, lo, hi)
        # tracks: per channel, each net's interval packed onto the fewest tracks (left edge first)
        track_of = {}
        ntracks = {}
        for ch in sorted({c for n in chans for c in chans[n]}):
            spans = []
            for net in chans:
                if ch in chans[net]:
                    xs = list(chans[net][ch]) + ([spine_x[net][0]] if net in spine_x else [])
                    x0, x1 = min(xs), max(xs)
                    if x1 - x0 < PADLEN:
                        x1 = x0 + PADLEN
                    spans.append((x0, x1, net))
            # the block's critical nets first, so they take the tracks next to the row; in a shared
            # channel the nets reached only from below (stubs and spine) go first, then the rest
            def above(net):
                votes = [r == rows_of.get(ch) for (n, _, _, c, (r, _, _), _) in stubs if n == net and c == ch]
                if net in spine_x:
                    votes += [False] * (spine_x[net][1] < ch) + [True] * (spine_x[net][2] > ch)
                return 0 if ch in below or ch not in rows_of or not any(votes) else 1
            used = []
            for (x0, x1, net) in sorted(spans, key=lambda t: (above(t[2]), t[2] not in self.critical, t[0])):
                for i, segs in enumerate(used):
                    if all(x0 > b + 1.0 or x1 < a - 1.0 for (a, b) in segs):
                        segs.append((x0, x1))
                        break
                else:
                    i = len(used)
                    used.append([(x0, x1)])
                track_of[(ch, net)] = (i, x0, x1)
            ntracks[ch] = len(used)
        # vertical placement: channel, row, channel, gap, ...
        # devices stand on the row's bottom edge, or hang from its top
        y, chan_y = 0.0, {}
        for r, devs in enumerate(rows):
            if chan(r, 0) in below:
                chan_y[chan(r, 0)] = y
                y += ntracks.get(chan(r, 0), 0) * PITCH + 0.5
            height = max(d.bbox[3] - d.bbox[1] for d in devs)
            for d in devs:
                d.oy = y - d.bbox[1] + (height - d.bbox[3] + d.bbox[1] if r in self.top else 0)
            if r in self.shared:    # a shared channel hugs both rows: its stubs are short
                y += height + SNUG
                chan_y[chan(r, 1)] = y
                y += (ntracks.get(chan(r, 1), 1) - 1) * PITCH + 2 * END + SNUG
                continue
            y += height + 0.5
            chan_y[chan(r, 1)] = y
            y += ntracks.get(chan(r, 1), 0) * PITCH + ROWGAP
        def ty(ch, net):        # track 0 lies next to the channel's own row (shared: the lower)
            i = track_of[(ch, net)][0]
            return chan_y[ch] + END + (ntracks[ch] - 1 - i if ch in below else i) * PITCH
        # devices, stubs, tracks, spines
        for (r, d, ox) in place:
            if d.cell.name not in {c.name for c in lib.cells}:
                lib.add(d.cell)
            d.extra.name = "%s_%s" % (self.name, d.name)
            lib.add(d.extra)
            top.add(d.reference((ox, d.oy)))
        self.wire_um = {}        # net -> [Metal2, Metal3, Metal4] length drawn
        add = lambda net, k, v: self.wire_um.setdefault(net, [0.0, 0.0, 0.0]).__setitem__(k, self.wire_um[net][k] + v)
        drawn = []
        for (net, x, yl, ch, (r, d, ox), v1) in stubs:
            gy, yt = d.oy + yl, ty(ch, net)
            add(net, 0, abs(yt - gy))
            y0, y1 = min(gy, yt - END), max(gy, yt + END)
            box(top, M2, x - WIRE / 2, y0, x + WIRE / 2, y1)
            via_at(top, V2, x, yt)
            if v1:
                via_at(top, V1, x, gy)
                box(top, M2, x - PADW / 2, gy - 0.1, x + PADW / 2, gy + 0.1)
            # two nets' stubs in one channel (a shared one) must not meet
            for (n2, x2, a2, b2) in drawn:
                if n2 != net and abs(x - x2) < 0.5 and y0 < b2 + 0.25 and y1 > a2 - 0.25:
                    sys.exit("rows: %s: stubs of %s and %s meet at x = %.2f" % (self.name, net, n2, x))
            drawn.append((net, x, y0, y1))
        self.label_at = {}
        for (ch, net), (i, x0, x1) in sorted(track_of.items()):
            yt = ty(ch, net)
            box(top, M3, x0 - END, yt - WIRE / 2, x1 + END, yt + WIRE / 2)
            add(net, 1, x1 - x0)
            self.label_at.setdefault(net, (x0, yt))
            if net in spine_x:
                via_at(top, V3, spine_x[net][0], yt)
        for net, (sx, lo, hi) in spine_x.items():
            y0, y1 = ty(lo, net), ty(hi, net)
            add(net, 2, y1 - y0)
            box(top, M4, sx - WIRE / 2, y0 - END, sx + WIRE / 2, max(y1, y0 + PADLEN) + END)
        # labels: ports as Metal3 pins, probed inner nets as Metal3 text
        for net in self.ports + self.labels:
            if net not in self.label_at:
                sys.exit("rows: %s: net %s to be labelled is not drawn" % (self.name, net))
            x, yt = self.label_at[net]
            if net in self.ports:
                pad_at(top, M3PIN, x, yt)
                top.add(gdstk.Label(net, (x, yt), layer=M3PIN[0], texttype=M3PIN[1]))
            else:
                top.add(gdstk.Label(net, (x, yt), layer=M3TXT[0], texttype=M3TXT[1]))
        lib.add(top)
        return lib, top


def write(block, path):
    lib, top = block.build()
    os.makedirs(os.path.dirname(path), exist_ok=True)
    lib.write_gds(path)
    (x0, y0), (x1, y1) = top.bounding_box()
    print("%s: %.1f x %.1f um = %.0f um2 -> %s" % (block.name, x1 - x0, y1 - y0,
                                                   (x1 - x0) * (y1 - y0), os.path.relpath(path, ROOT)))


def draw(cell, **spec):
    """Draw CELL from its rows (see Block) into build/gds/CELL.gds."""
    write(Block(cell, **spec), os.path.join(ROOT, "build", "gds", cell + ".gds"))
