import os

import pya

CELLS = ["cells/core.spice", "cells/delay_pair.spice", "cells/time_amp.spice"]
OUT = "build/gds/core.gds"

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "m3pin": (30, 2), "m3text": (30, 25),
}

PITCH = 0.8
TRACK = 0.2
STUB = 0.2
PAD = 0.29
VIA = 0.19
GAP = 0.3
TAP_GAP = 0.5

# devices split into parts or fingers
PARTS = {"xlines.xinp": 4, "xlines.xinn": 4, "xlines.xgop": 2, "xlines.xrsp": 2}
FINGERS = {
    "xlines.xtr4": 2, "xlines.xtc4": 2,
    "xamp.xl1.xsj": 3, "xamp.xl2.xsj": 3,
}


def read_subckts(paths):
    subckts, body = {}, None
    for path in paths:
        for line in open(path):
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt":
                body = subckts[words[1]] = (words[2:], [])
            elif words[0] == ".ends":
                body = None
            elif body is not None:
                body[1].append(words)
    return subckts


def flatten(subckts, name, prefix="", nets=None):
    ports, lines = subckts[name]
    nets = nets or {port: port for port in ports}
    devices = {}
    for words in lines:
        pins = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=") for word in words if "=" in word)
        model, pins = pins[-1], [nets.get(pin, prefix + pin) for pin in pins[:-1]]
        path = prefix + words[0]
        if model in subckts:
            devices.update(flatten(subckts, model, path + ".", dict(zip(subckts[model][0], pins))))
        else:
            devices[path] = (model, pins, {key: float(value.rstrip("u")) for key, value in params.items() if key in "wl"})
    return devices


layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("core")
layers = {name: layout.layer(*number) for name, number in LAYER.items()}
devices = flatten(read_subckts(CELLS), "core")
drawn = {}


def um(value):
    return round(value * 1000)


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layers[layer]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def snap(value, grid=0.01):
    return round(value / grid) * grid


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def boxes(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYER[layer]))).merged()
    return sorted((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
                  for box in (polygon.bbox() for polygon in region.each()))


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", {key: f"{value:.3f}u" if isinstance(value, float) else value
                                            for key, value in params.items()})


def stack(cell, x, y, lowest, highest, size=PAD):
    metals = ["m1", "m2", "m3", "m4", "m5"]
    vias = ["via1", "via2", "via3", "via4"]
    for i in range(metals.index(lowest), metals.index(highest)):
        square(cell, metals[i], x, y, size)
        square(cell, vias[i], x, y, VIA)
        square(cell, metals[i + 1], x, y, size)


class Row:
    def __init__(self, name, items, kind="n", over=None):
        self.cell = layout.create_cell(name)
        self.terminals, self.marks, self.kind, self.column, self.over = [], [], kind, None, over
        self.bodies, self.body = [], None
        x = 0.0
        for item in items:
            x = getattr(self, item[0])(x, *item[1:])
            if self.body and not self.marks:
                self.bodies.append((item, *self.body))
            self.body = None
        self.axis = self.middle() if self.marks or over else x / 2
        if kind == "p":
            activ = boxes(self.cell, "activ")
            rect(self.cell, "nwell", activ[0][0] - 0.4, -0.4, max(box[2] for box in activ) + 0.4,
                 max(box[3] for box in activ) + 0.4)

    def place(self, child, x, y):
        self.cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(um(x), um(y))))

    def middle(self):
        return self.over.axis if self.over else sum(self.marks) / len(self.marks)

    def reflect(self, x):
        # The right half is placed as the mirror image of the left, so that both see the same wires.
        axis = self.middle()
        for item, start, left, right in reversed(self.bodies):
            assert right <= axis - GAP / 2 + 1e-6, item
            if item[0] == "mos":
                item = ("mos", mirror(item[1]), not item[2], item[3])
            elif item[0] == "cap":
                item = ("cap", mirror(item[1]), not item[2])
            x = getattr(self, item[0])(2 * axis - right - (left - start), *item[1:])
        return x

    def at(self, x, name):
        self.column = columns[name]
        return x

    def aligned(self, x, width):
        # A shift under 0.4 um is dropped, since it would leave a sliver between the select layers of two
        # neighbours.
        shift = max(0.0, self.column - width / 2 - x) if self.column else 0.0
        self.column = None
        return x + (shift if shift >= 0.4 else 0.0)

    def mos(self, x, name, mirror=False, up=False):
        model, (drain, gate, source, bulk), size = devices[name]
        parts = PARTS.get(name, 1)
        drawn[name] = drawn.get(name, 0) + size["w"] / parts
        nets = [drain, source] if mirror else [source, drain]
        end = self.device(x, size["w"] / parts, size["l"], FINGERS.get(name, 1), nets, gate, up)
        columns[name] = (self.left + end - GAP) / 2
        return end

    def dummy(self, x, w, l):
        return self.device(x, w, l, 1, ["vss", "vss"], "vss")

    def device(self, x, w, l, fingers, nets, gate, up=False):
        device = pcell(self.kind + "mos", w=w, l=l, ng=str(fingers))
        x = self.left = self.aligned(x, boxes(device, "activ")[-1][2])
        self.body = (x, x, x + boxes(device, "activ")[-1][2])
        self.place(device, x, 0)

        # Source and drain pads are 0.33 um tall, so that a 0.3 um device still has the Metal1 minimum area.
        # A device drawn up takes them at the top of its strips and its gate head below.
        height = boxes(device, "activ")[-1][3] - 0.15 if up else 0.15
        for i, strip in enumerate(boxes(device, "m1")):
            middle = x + (strip[0] + strip[2]) / 2
            rect(self.cell, "m1", middle - PAD / 2, height - 0.165, middle + PAD / 2, height + 0.165)
            square(self.cell, "via1", middle, height, VIA)
            self.terminals.append((middle, height, nets[i % 2], "up" if up else "down"))

        # gate head
        poly = boxes(device, "poly")
        left, right = x + poly[0][0], x + poly[-1][2]
        middle = (left + right) / 2
        edge, head = (poly[0][1], -0.17) if up else (poly[0][3], 0.17)
        rect(self.cell, "poly", min(left, middle - 0.15), edge, max(right, middle + 0.15), edge + 2 * head)
        square(self.cell, "cont", middle, edge + head, 0.16)
        square(self.cell, "m1", middle, edge + head, 0.31)
        square(self.cell, "via1", middle, edge + head, VIA)
        self.terminals.append((middle, edge + head, gate, "down" if up else "up"))
        return x + boxes(device, "activ")[-1][2] + GAP

    def tap(self, x, up=False):
        self.body = (x, x + TAP_GAP - GAP, x + TAP_GAP - GAP + 1.0)
        x += TAP_GAP - GAP
        tap = pcell("ntap1" if self.kind == "p" else "ptap1", w=1.0, l=1.0)
        self.place(tap, x, 0)
        square(self.cell, "via1", x + 0.5, 0.5, VIA)
        self.terminals.append((x + 0.5, 0.5, "vdd" if self.kind == "p" else "vss", "up" if up else "down"))
        return x + 1.0 + TAP_GAP

    def resistor(self, x, name, up=False):
        model, ends, size = devices[name]
        drawn[name] = size["w"]
        resistor = pcell("rppd", w=size["w"], l=size["l"])
        outline = resistor.dbbox()
        shift = x + 0.5 - outline.bottom
        self.cell.insert(pya.CellInstArray(resistor.cell_index(), pya.Trans(pya.Trans.R270, um(shift), um(size["w"]))))
        for net, pin in zip(ends, sorted(boxes(resistor, "m1"), key=lambda box: box[1])):
            middle, height = shift + (pin[1] + pin[3]) / 2, size["w"] - (pin[0] + pin[2]) / 2
            square(self.cell, "m1", middle, height, PAD)
            square(self.cell, "via1", middle, height, VIA)
            self.terminals.append((middle, height, net, "up" if up else "down"))
        return shift + outline.top + 0.5 + TAP_GAP - GAP

    def cap(self, x, name, flip=False):
        model, (plate, bottom), size = devices[name]
        drawn[name] = size["w"]
        cap = pcell("cmim", w=size["w"], l=size["l"])
        x = self.aligned(x, size["w"] + 2.2)
        self.body = (x, x, x + size["w"] + 2.2)
        self.place(cap, x + 1.1, 2.1)
        side = (lambda at: x + 1.1 + size["w"] - at) if flip else (lambda at: x + 1.1 + at)

        # bottom plate tab
        rect(self.cell, "m5", side(0.35), 0.5, side(0.85), 1.6)
        stack(self.cell, side(0.6), 0.8, "m2", "m5", 0.4)
        self.terminals.append((side(0.6), 0.8, bottom, "down"))

        # The top plate comes out on TopMetal1 to its own metal5 island, since a TopVia1 inside would land on
        # the bottom plate.
        rect(self.cell, "tm1", side(2.98), 0.0, side(4.62), 2.6)
        square(self.cell, "m5", side(3.8), 0.8, 0.62)
        square(self.cell, "topvia1", side(3.8), 0.8, 0.42)
        stack(self.cell, side(3.8), 0.8, "m2", "m5", 0.4)
        self.terminals.append((side(3.8), 0.8, plate, "down"))
        return x + 1.1 + size["w"] + 1.1 + GAP

    def space(self, x, width):
        return x + width

    def center(self, x):
        self.marks.append(x - GAP / 2)
        return x


SWAP = {
    "xl1": "xl2", "xpa": "xpb", "a": "b", "ab": "bb", "ad": "bd", "adb": "bdb", "offa": "offb", "start": "stop",
    "ovn": "ovp", "dp": "dn", "mp": "mn", "fp": "fn", "gp": "gn", "sp": "sn", "inp": "inn",
    "xflp": "xfln", "xdup": "xdun", "xswp": "xswn", "xfpn": "xfnn", "xgpn": "xgnn", "xopn": "xonn",
    "xrp": "xrn", "xfpp": "xfnp", "xgpp": "xgnp", "xopp": "xonp",
    "xtr4": "xtc4", "xtr3": "xtc3", "xtr2": "xtc2", "xtr1": "xtc1", "xtr0": "xtc0",
    "xinp": "xinn", "xtp1": "xtn4", "xtn1": "xtp4", "xtn2": "xtp3", "xtp2": "xtn3",
}
SWAP.update({value: key for key, value in SWAP.items()})


def mirror(name):
    return ".".join(SWAP.get(part, part) for part in name.split("."))


def group(prefix, names, mirror=False):
    # A trailing ^ draws the device up: sources and drains to the channel above, gate to the one below.
    # A device after @name is centred over that device of the row below.
    items = []
    for name in names.split():
        if name.startswith("@"):
            items.append(("at", prefix + name[1:]))
        else:
            items.append(("mos", prefix + name.rstrip("^"), mirror, name.endswith("^")))
    return items


def lines(names, mirror=False):
    return group("xlines.", names, mirror)


def amp(names):
    return group("xamp.", names)


TAP = [("tap",)]
TAP_UP = [("tap", True)]
CENTER = [("center",)]
REFLECT = [("reflect",)]

# Devices are drawn up or down so that the terminals of a small-signal net face one channel between two rows.

# delay pair rows
tails = TAP_UP + lines("xtp1^ xtn1^ xtn2^ xtp2^ xinp^ xinn^ xinn^ xinp^") + CENTER
tails += [("resistor", "xlines.xrs", True)] + CENTER + REFLECT
steering = TAP + lines("xflp xdup^ xswp^ xfpn xgpn^ xopn") + [("space", 1.9)] + CENTER + lines("xgon") + CENTER
steering += REFLECT
stage = TAP + lines("@xswp xrp @xfpn xfpp^ @xgpn xgpp @xopn xopp^ xrsp xgop") + CENTER + REFLECT
# the end dummy is one finger of bit 4, so it follows that bit's size
bit4 = devices["xlines.xtr4"][2]
trim = TAP + [("dummy", bit4["w"] / FINGERS["xlines.xtr4"], bit4["l"])] + lines("xtr4 xtr3 xtr2 xtr1 xtr0")
trim += CENTER + lines("xrsn") + CENTER + REFLECT

# time amplifier rows, latch 1 on the left with the path of b that feeds it, mirrored on the right
latch = TAP_UP + amp("xl1.xl2n^ xl1.xl1n xl1.xlk^ xl1.xw2n^ xl1.xw1n xl1.xwk^ xl1.xn2^ xl1.xtl^ xl1.xn1^ "
                     "xl1.xrsn^ xl1.xcmn^ xl1.xsx1^ xl1.xsx2^ xl1.xsj^ xl1.xsy2^ xl1.xsy1^") + TAP_UP
latch += amp("xpb.xen^ xpb.xdn xpb.xon^ xpb.xos^ xpb.xcn^") + CENTER + amp("xcms^") + [("space", 1.45)]
latch += amp("xrstn^") + CENTER + REFLECT
loads = TAP + amp("@xl1.xl2n xl1.xl2p @xl1.xl1n xl1.xl1p^ @xl1.xlk xl1.xls @xl1.xw2n xl1.xw2p @xl1.xw1n xl1.xw1p^ "
                  "@xl1.xwk xl1.xws @xl1.xn2 xl1.xp2 @xl1.xn1 xl1.xp1 @xl1.xrsn xl1.xrsp @xl1.xcmn xl1.xcmp "
                  "@xl1.xsx1 xl1.xe1 @xl1.xsy1 xl1.xe2") + TAP
loads += amp("@xpb.xen xpb.xep @xpb.xdn xpb.xdp^ @xpb.xon xpb.xop @xpb.xcn xpb.xcp")
loads += CENTER + amp("xcmr") + TAP + amp("xrstp") + REFLECT
caps = [("at", "xamp.xl1.xtl"), ("cap", "xamp.xl1.xcy", False), ("cap", "xamp.xl1.xcx", False)]
caps += CENTER + REFLECT

columns = {}
rows = [Row("tails", tails), Row("steering", steering)]
rows += [Row("stage", stage, "p", rows[-1]), Row("trim", trim), Row("latch", latch)]
rows += [Row("loads", loads, "p", rows[-1]), Row("caps", caps, "n", rows[-1])]

# Sources and drains of row r facing down take the half channel 2r below it and those facing up the half
# 2r + 1 above it, so that the stubs of two rows never overlap.
AXIS = snap(max(row.axis for row in rows) + 2.0, 0.6)
spots = {}
for r, row in enumerate(rows):
    row.x = snap(AXIS - row.axis)
    for x, height, net, way in row.terminals:
        spots.setdefault((2 * r + (way == "up"), net), []).append(row.x + x)

# metal4 spines
halves, slots, spines = {}, {}, {}
for half, net in spots:
    halves.setdefault(net, []).append(half)


def free(k, low, high):
    return all(high < a or low > b for a, b in slots.get(k, []))


def crowded(k, low, high):
    return not free(k - 1, low, high) or not free(k + 1, low, high)


# Slot k mirrors to slot across - k. The launch edges go first, on the axis, so that they couple to both
# lines alike.
across = round(2 * AXIS / 0.6)
FIRST = ["go", "xlines.gob", "rst", "xlines.rstb"]
for net in sorted(halves, key=lambda net: (net not in FIRST, FIRST.index(net) if net in FIRST else 0,
                                           max(halves[net]) - min(halves[net]), net)):
    low, high = min(halves[net]), max(halves[net])
    if low == high or net in spines:
        continue
    partner = mirror(net)
    pair = [partner] if partner != net and sorted(halves.get(partner, [])) == sorted(halves[net]) else []
    xs = sorted(x for half in halves[net] for x in spots[(half, net)])

    # A net of both halves takes the axis, or else two mirrored spines; a mirrored pair takes mirrored
    # slots. Spines keep a free slot beside them where they can.
    if partner == net and free(across // 2, low, high):
        chosen = [(net, across // 2)]
    else:
        wanted = round(xs[len(xs) // 2] / 0.6) if partner != net else across // 2 - 1
        k = min((k for k in range(wanted - 100, wanted + 100) if free(k, low, high) and 2 * k != across
                 and (partner != net and not pair or free(across - k, low, high))),
                key=lambda k: abs(k - wanted) + 3 * crowded(k, low, high))
        chosen = [(net, k)] + [(name, across - k) for name in pair + [net] * (partner == net)]
    for name, slot in chosen:
        slots.setdefault(slot, []).append((low, high))
        spines.setdefault(name, []).append(slot * 0.6)

# tracks, the shortest nearest their row
spans = {}
for (half, net), xs in spots.items():
    xs = xs + spines.get(net, [])
    left, right = min(xs) - 0.15, max(xs) + 0.15
    if right - left < 0.76:
        left, right = snap((left + right) / 2 - 0.38, 0.005), snap((left + right) / 2 + 0.38, 0.005)
    spans[(half, net)] = (left, right)


def fits(lane, left, right):
    return all(right + 0.4 <= a or left >= b + 0.4 for a, b in lane)


# A mirrored pair shares a lane where it can, or else takes two lanes side by side.
lanes, used = {}, {}
for key in sorted(spans, key=lambda key: (spans[key][1] - spans[key][0], spans[key])):
    if key in lanes:
        continue
    half, net = key
    partner = (half, mirror(net))
    paired = partner != key and partner in spans and abs(spans[partner][0] + spans[key][1] - 2 * AXIS) < 0.02
    if paired and fits([spans[key]], *spans[partner]):
        steps = [[key, partner]]
    elif paired:
        steps = [[key], [partner]]
    else:
        steps = [[key]]
    busy = used.setdefault(half, [])

    def open_at(lane):
        return all(lane + k >= len(busy) or fits(busy[lane + k], *spans[one]) for k, step in enumerate(steps)
                   for one in step)

    lane = next(lane for lane in range(len(busy) + 2) if open_at(lane))
    for k, step in enumerate(steps):
        while len(busy) <= lane + k:
            busy.append([])
        for one in step:
            busy[lane + k].append(spans[one])
            lanes[one] = (lane + k, *spans[one])

# rows and tracks bottom to top
levels, y = {}, 0.0
for half in range(2 * len(rows)):
    base = y + 0.6
    count = len(used.get(half, []))
    for (where, net), (lane, left, right) in lanes.items():
        if where == half:
            level = base + (lane if half % 2 else count - 1 - lane) * PITCH
            levels[(half, net)] = level
            rect(top, "m3", left, level - TRACK / 2, right, level + TRACK / 2)
    y = base + (count - 1) * PITCH
    if half % 2 == 0:
        row = rows[half // 2]
        row.y = snap(y + 0.6 - row.cell.dbbox().bottom)
        top.insert(pya.CellInstArray(row.cell.cell_index(), pya.Trans(um(row.x), um(row.y))))
        y = row.y + row.cell.dbbox().top

# stubs to the tracks
for r, row in enumerate(rows):
    for x, height, net, way in row.terminals:
        x, height, level = row.x + x, row.y + height, levels[(2 * r + (way == "up"), net)]
        rect(top, "m2", x - STUB / 2, min(height, level) - PAD / 2, x + STUB / 2, max(height, level) + PAD / 2)
        square(top, "m2", x, height, PAD)
        square(top, "m2", x, level, PAD)
        square(top, "via2", x, level, VIA)

for net, xs in spines.items():
    spans = sorted(level for (half, name), level in levels.items() if name == net)
    for x in xs:
        rect(top, "m4", x - TRACK / 2, spans[0] - 0.15, x + TRACK / 2, spans[-1] + 0.15)
        for level in spans:
            square(top, "via3", x, level, VIA)

# labels on metal3, ports as pins
ports = read_subckts(CELLS)["core"][0]
edge = top.dbbox().left
spare = 0.6
for net in ports + ["a", "b"]:
    if net in halves:
        lane, left, right = lanes[(min(halves[net]), net)]
        x, level = left + TRACK / 2, levels[(min(halves[net]), net)]
    else:
        x, level = edge - 1.0, spare
        rect(top, "m3", x - 0.4, level - TRACK / 2, x + 0.4, level + TRACK / 2)
        spare += 3 * PITCH
    if net in ports:
        square(top, "m3pin", x, level, TRACK)
    top.shapes(layers["m3pin" if net in ports else "m3text"]).insert(pya.Text(net, pya.Trans(um(x), um(level))))

for name, (model, pins, size) in devices.items():
    assert abs(drawn.get(name, 0) - size["w"]) < 1e-6, name

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
