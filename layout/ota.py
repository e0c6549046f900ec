"""Draws the ota cell, with its cmfb, as one flat GDS cell on klayout.db."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# sky130 layers (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20), "poly_res": (66, 13),
}
PIN_DATATYPE = 16
TEXT_DATATYPE = 5
GRID = 0.005

# device drawing
SOURCE_DRAIN = 0.29        # diffusion beyond the gate, as the schematic's as = 0.29 w assumes
POLY_END = 0.13
CONTACT = 0.17
CONTACT_PITCH = 0.34
MCON_PITCH = 0.36
CONTACT_COLUMN = 0.14      # gate edge to the centre of a source or drain contact column
STRIP_HALF = 0.16          # met1 over a source or drain, wide enough for a via
GATE_CONTACT_ABOVE = 0.385
BAR_HALF = 0.15
TRACK_HALF = 0.15
LINE_HALF = 0.2
TAP_HALF = 0.205
IMPLANT_OVER = 0.125
WELL_OVER_TAP = 0.3
LVT_OVER = 0.25
DEVICE_GAP = 0.42          # diffusion to diffusion inside a row
TAP_GAP = 0.4              # diffusion to the tap strip under its row
TRACKS = (0.6, 1.4, 2.2, 3.0)

# device groups of side A; MIRROR_NAMES gives side B
PAIR = "xpa"
TAIL = "xtl"
TAIL_DIODE = "xpdt"
SINK_FIXED = "xsfn"
SINK_STEERED = "xscn"
CASCODE_N = "xncn"
SOURCE_P = "xtpn"
CASCODE_P = "xcpn"

# capacitors
CAP_PLATE_OVER = 0.3       # met3 bottom plate beyond capm
CAP_TAB = 1.5              # bottom-plate tab that carries the via2 landing
CAP_VIA_PITCH = 0.8
STRAP_WIDTH = 0.8          # met4 strap over the top plate
PLATE_CLEAR = 1.6          # other met3 to a bottom plate (capm.2b asks 1.2)

# Cc series resistor, between the guard ring and the Cc plate
RES_CLEAR = 0.8            # guard ring tap to rpm (poly.9 asks 0.48 from the body)
RES_TO_PLATE = 0.6         # rpm to the plate tab

# edge lines from the Cc plate outwards, side A names
EDGE_NETS = ("vdd", "vcn", "vcp", "bt", "bp", "outn")
EDGE_PITCH = 1.0

MIRROR_NETS = {"inp": "inn", "fn": "fp", "outn": "outp", "tn": "tp", "senn": "senp", "xcm.tb": "xcm.ta",
               "cca": "ccb"}
MIRROR_NETS.update({value: key for key, value in list(MIRROR_NETS.items())})
MIRROR_NAMES = [("xpa", "xpb"), ("xsfn", "xsfp"), ("xscn", "xscp"), ("xncn", "xncp"), ("xtpn", "xtpp"),
                ("xcpn", "xcpp"), ("xcm.xb", "xcm.xa"), ("xcm.xtb", "xcm.xta"), ("xrcca", "xrccb"),
                ("xcca", "xccb")]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def mirror_net(net):
    return MIRROR_NETS.get(net, net)


def pair_off(devices):
    """Writes each side A device's mirror partner into it; the tail splits into halves by index."""
    for name, device in devices.items():
        for left, right in MIRROR_NAMES:
            if name.startswith(left):
                device["partner"] = right + name[len(left):]
                if device["partner"] not in devices:
                    raise ValueError(f"{name} has no mirror partner {device['partner']}")
    tail = group(devices, TAIL)
    if len(tail) % 2:
        raise ValueError("the tail needs an even finger count to split about the axis")
    for left, right in zip(tail[:len(tail) // 2], tail[len(tail) // 2:]):
        devices[left]["partner"] = right
    return tail[:len(tail) // 2]


# schematic

def read_subckt(path, name):
    lines, ports, inside = [], None, False
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise ValueError(f"{path}: continuation lines are not read")
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside, ports = True, words[2:]
        elif words[0].lower() == ".ends" and inside:
            return ports, lines
        elif inside:
            lines.append(words)
    raise ValueError(f"{path}: no subcircuit {name}")


def read_devices():
    """ota and its cmfb flattened to {name: device}; cmfb's own nets become xcm.NET."""
    ota_ports, ota_lines = read_subckt(ROOT / "spice/ota.spice", "ota")
    cmfb_ports, cmfb_lines = read_subckt(ROOT / "spice/cmfb.spice", "cmfb")
    devices = {}

    def add(name, words, rename):
        model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            raise ValueError(f"{name}: no kit model, and an ideal element can't be drawn")
        index = words.index(model)
        params = dict(word.lower().split("=", 1) for word in words[index + 1:] if "=" in word)
        if "m" in params or params.get("nf", "1") != "1":
            raise ValueError(f"{name}: the drawing expects nf=1 and no m")
        devices[name] = {"name": name, "model": model[len("sky130_fd_pr__"):],
                         "nets": [rename(net) for net in words[1:index]],
                         "w": float(params["w"]), "l": float(params["l"])}

    for words in ota_lines:
        name = words[0].lower()
        if words[-1] == "cmfb":
            mapping = dict(zip(cmfb_ports, words[1:-1]))
            for inner in cmfb_lines:
                add(f"{name}.{inner[0].lower()}", inner,
                    lambda net, prefix=name: mapping.get(net, f"{prefix}.{net}"))
        else:
            add(name, words, lambda net: net)
    return ota_ports, devices


def group(devices, prefix):
    found = [name for name in devices if re.fullmatch(re.escape(prefix) + r"\d+", name)]
    if not found:
        raise ValueError(f"no devices {prefix}N in the schematic")
    return sorted(found, key=lambda name: int(name[len(prefix):]))


# drawing

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("ota")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.labels = []
        self.mirror_floor = None     # everything above is drawn in mirror pairs

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID or y1 - y0 < GRID:
            raise ValueError(f"empty {layer} box at {x0}, {y0}")
        self.cell.shapes(self.index[layer]).insert(
            db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, snap(x), snap(y)))

    def write_labels(self, ports):
        for layer, text, x, y in self.labels:
            port = text in ports
            target = self.layout.layer(LAYERS[layer][0], PIN_DATATYPE if port else TEXT_DATATYPE)
            if port:
                self.cell.shapes(target).insert(db.Box(round(x * 1000) - 100, round(y * 1000) - 100,
                                                       round(x * 1000) + 100, round(y * 1000) + 100))
            self.cell.shapes(target).insert(db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))


class Painter:
    """Draws side A, and its mirror image about x = 0 when mirror is set."""

    def __init__(self, drawing, mirror):
        self.drawing = drawing
        self.mirror = mirror

    def box(self, layer, x0, y0, x1, y1):
        self.drawing.box(layer, x0, y0, x1, y1)
        if self.mirror:
            self.drawing.box(layer, -x0, y0, -x1, y1)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def centred(centre, length, size, pitch, margin):
    """Lower edges of an array of cuts of a given size, centred on centre."""
    count = int((length - 2 * margin - size) / pitch + 1e-9) + 1
    if count < 1:
        raise ValueError("no room for a contact")
    return [snap(centre + (index - (count - 1) / 2) * pitch - size / 2) for index in range(count)]


def via1(paint, x, y):
    paint.square("via", x, y, 0.15)
    paint.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    paint.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(paint, x, y):
    paint.square("via2", x, y, 0.2)
    paint.box("met2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)
    paint.square("met3", x, y, 0.6)


def via3(paint, x, y):
    paint.square("via3", x, y, 0.2)
    paint.square("met3", x, y, 0.6)
    paint.square("met4", x, y, 0.6)


def track(paint, y, x0, x1):
    paint.box("met2", x0, y - TRACK_HALF, x1, y + TRACK_HALF)


def line(paint, x, y0, y1):
    paint.box("met3", x - LINE_HALF, min(y0, y1) - 0.3, x + LINE_HALF, max(y0, y1) + 0.3)


def drop(paint, x, y_from, y_to):
    """met3 line between two met2 points, with both via2 landings."""
    via2(paint, x, y_from)
    via2(paint, x, y_to)
    line(paint, x, y_from, y_to)


# devices

class Placed:
    def __init__(self, device, x, strips, dummy):
        self.device = device
        self.x = x
        self.strips = strips       # [(x, bottom, top, net)] left then right
        self.dummy = dummy


def draw_mos(paint, device, x, y0, gate_y, source_left):
    width, length = device["w"], device["l"]
    half = length / 2
    paint.box("diff", x - half - SOURCE_DRAIN, y0, x + half + SOURCE_DRAIN, y0 + width)
    paint.box("poly", x - half, y0 - POLY_END, x + half, gate_y + 0.165)
    paint.square("licon", x, gate_y, CONTACT)
    paint.box("li", x - 0.1, gate_y - 0.165, x + 0.1, gate_y + 0.165)
    paint.square("mcon", x, gate_y, CONTACT)

    drain, _, source, _ = device["nets"]
    nets = (source, drain) if source_left else (drain, source)
    strips = []
    for sign, net in zip((-1, 1), nets):
        column = x + sign * (half + CONTACT_COLUMN)
        contacts = centred(y0 + width / 2, width, CONTACT, CONTACT_PITCH, 0.06)
        for bottom in contacts:
            paint.box("licon", column - 0.085, bottom, column + 0.085, bottom + CONTACT)
        li_bottom, li_top = contacts[0] - 0.08, contacts[-1] + CONTACT + 0.08
        paint.box("li", column - 0.085, li_bottom, column + 0.085, li_top)
        mcons = centred((li_bottom + li_top) / 2, li_top - li_bottom, CONTACT, MCON_PITCH, 0.0)
        for bottom in mcons:
            paint.box("mcon", column - 0.085, bottom, column + 0.085, bottom + CONTACT)
        bottom, top = min(li_bottom, mcons[0] - 0.06), max(li_top, mcons[-1] + CONTACT + 0.06)
        paint.box("met1", column - STRIP_HALF, bottom, column + STRIP_HALF, top)
        strips.append((snap(column), bottom, top, net))
    return strips


class Row:
    """One row of nf=1 devices with a shared gate-contact line."""

    def __init__(self, drawing, devices, used, y0, gate_y):
        self.drawing = drawing
        self.devices = devices
        self.used = used
        self.y0 = y0
        self.gate_y = gate_y
        self.placed = []

    def place(self, paint, name, x, source_left, dummy_of=None, dummy_net=None):
        if name is None:
            device = dict(self.devices[dummy_of], name=None, nets=[dummy_net] * 4)
        elif isinstance(name, dict):
            device = name                  # one finger of a device split across the axis
        else:
            device = self.devices[name]
            self.used.append(name)
        strips = draw_mos(paint, device, x, self.y0, self.gate_y, source_left)
        item = Placed(device, x, strips, name is None)
        self.placed.append(item)
        return item

    def mirrored(self, slots, offset, pitch, dummy_net, flip=False):
        """Side A slots from the axis outwards, drawn with their mirror images on side B.

        Sources face the axis in even slots (odd ones with flip), so neighbours share a net
        across each gap. A slot may hold a half device, whose two fingers make one device.
        """
        paint = Painter(self.drawing, True)
        reference = next(name for name in slots if isinstance(name, str))
        for slot, name in enumerate(slots):
            if isinstance(name, str):
                check_mirror(self.devices, name)
                self.used.append(self.devices[name]["partner"])
            elif isinstance(name, dict):
                self.used.append(name["name"])
            source_left = (slot % 2 == 1) != flip
            self.place(paint, name, -(offset + slot * pitch), source_left, reference, dummy_net)

    def strips(self, net):
        return [strip for item in self.placed if not item.dummy
                for strip in item.strips if strip[3] == net]

    def span(self):
        left = min(item.x - item.device["l"] / 2 - SOURCE_DRAIN for item in self.placed)
        right = max(item.x + item.device["l"] / 2 + SOURCE_DRAIN for item in self.placed)
        top = max(item.device["w"] for item in self.placed)
        return left, right, top

    def implants(self, paint, implant, to_axis, lvt_items=None):
        left, right, top = self.span()
        low, high = self.y0 - IMPLANT_OVER, self.y0 + top + IMPLANT_OVER
        if to_axis:
            paint.box(implant, left - IMPLANT_OVER, low, 0.0, high)
            paint.box("npc", left, self.gate_y - 0.185, 0.0, self.gate_y + 0.185)
        else:
            paint.box(implant, left - IMPLANT_OVER, low, right + IMPLANT_OVER, high)
            paint.box("npc", left, self.gate_y - 0.185, right, self.gate_y + 0.185)
        if lvt_items:
            first = min(item.x - item.device["l"] / 2 - SOURCE_DRAIN for item in lvt_items) - LVT_OVER
            last = max(item.x + item.device["l"] / 2 + SOURCE_DRAIN for item in lvt_items) + LVT_OVER
            if to_axis and len(lvt_items) == len(self.placed):
                last = max(last, 0.0)
            paint.box("lvtn", first, self.y0 - LVT_OVER, last, self.y0 + top + LVT_OVER)

    def bar(self, paint, first, last):
        """Gate line in met1 from one device (or x) to another."""
        xs = [item.x if isinstance(item, Placed) else item for item in (first, last)]
        paint.box("met1", min(xs) - 0.2, self.gate_y - BAR_HALF, max(xs) + 0.2, self.gate_y + BAR_HALF)

    def vias(self, paint, net, y):
        xs = []
        for column, bottom, top, _ in self.strips(net):
            if not bottom + 0.2 <= y <= top - 0.2:
                raise ValueError(f"the {net} track at {y} misses a strip")
            via1(paint, column, y)
            xs.append(column)
        if not xs:
            raise ValueError(f"no strip of {net} in the row at {self.y0}")
        return xs

    def track(self, paint, net, track_index, reach=()):
        y = self.y0 + TRACKS[track_index]
        xs = self.vias(paint, net, y) + list(reach)
        track(paint, y, min(xs) - 0.2, max(xs) + 0.2)
        return y

    def extend(self, paint, net, y):
        """Runs the strips of a net in met1 to y (a tap strip below or the gate line above)."""
        for column, bottom, top, _ in self.strips(net):
            paint.box("met1", column - STRIP_HALF, min(y, bottom + 0.1), column + STRIP_HALF, max(y, top - 0.1))

    def diode(self, paint, item):
        """Joins a device's drain strip to its gate line."""
        drain = item.device["nets"][0]
        for column, bottom, top, net in item.strips:
            if net == drain:
                paint.box("met1", column - STRIP_HALF, top - 0.1, column + STRIP_HALF, self.gate_y + BAR_HALF)
        paint.box("met1", min(s[0] for s in item.strips) - STRIP_HALF, self.gate_y - BAR_HALF,
                  max(s[0] for s in item.strips) + STRIP_HALF, self.gate_y + BAR_HALF)

    def tie_dummies(self, paint, strap_y):
        """Each dummy's gate, drain and source in met1 down to the strap at strap_y."""
        for item in self.placed:
            if not item.dummy:
                continue
            columns = [strip[0] for strip in item.strips]
            for column in columns:
                paint.box("met1", column - STRIP_HALF, min(strap_y, self.gate_y) - BAR_HALF,
                          column + STRIP_HALF, max(strap_y, self.gate_y) + BAR_HALF)
            paint.box("met1", min(columns), self.gate_y - BAR_HALF, max(columns), self.gate_y + BAR_HALF)


def check_mirror(devices, name):
    device = devices[name]
    if "partner" not in device:
        raise ValueError(f"{name} has no mirror partner")
    partner = devices[device["partner"]]
    expected = [mirror_net(net) for net in device["nets"]]
    if partner["nets"] != expected:
        raise ValueError(f"{partner['name']} is not the mirror of {name}: {partner['nets']} against {expected}")
    if (partner["w"], partner["l"], partner["model"]) != (device["w"], device["l"], device["model"]):
        raise ValueError(f"{partner['name']} differs in size or model from {name}")


# taps and wells

def tap_bar(paint, x0, x1, y, kind):
    implant = "nsdm" if kind == "n" else "psdm"
    paint.box("tap", x0, y - TAP_HALF, x1, y + TAP_HALF)
    paint.box(implant, x0 - IMPLANT_OVER, y - TAP_HALF - IMPLANT_OVER, x1 + IMPLANT_OVER, y + TAP_HALF + IMPLANT_OVER)
    for low in centred((x0 + x1) / 2, x1 - x0, CONTACT, 0.5, 0.12):
        paint.box("licon", low, y - 0.085, low + CONTACT, y + 0.085)
    paint.box("li", x0 + 0.04, y - 0.145, x1 - 0.04, y + 0.145)
    for low in centred((x0 + x1) / 2, x1 - x0, CONTACT, 0.5, 0.1):
        paint.box("mcon", low, y - 0.085, low + CONTACT, y + 0.085)
    paint.box("met1", x0, y - 0.145, x1, y + 0.145)


def tap_post(paint, x, y0, y1, kind, contacts):
    """A vertical tap strip centred on x, with contacts only between contacts[0] and contacts[1]."""
    implant = "nsdm" if kind == "n" else "psdm"
    paint.box("tap", x - TAP_HALF, y0, x + TAP_HALF, y1)
    paint.box(implant, x - TAP_HALF - IMPLANT_OVER, y0 - IMPLANT_OVER, x + TAP_HALF + IMPLANT_OVER, y1 + IMPLANT_OVER)
    low, high = contacts
    for bottom in centred((low + high) / 2, high - low, CONTACT, 0.5, 0.12):
        paint.box("licon", x - 0.085, bottom, x + 0.085, bottom + CONTACT)
    for bottom in centred((low + high) / 2, high - low, CONTACT, 0.5, 0.1):
        paint.box("mcon", x - 0.085, bottom, x + 0.085, bottom + CONTACT)
    paint.box("li", x - 0.145, y0, x + 0.145, y1)
    paint.box("met1", x - 0.145, y0, x + 0.145, y1)


def tap_ring(paint, x0, y0, x1, y1, kind):
    """A ring whose tap centre line is the rectangle x0, y0, x1, y1."""
    tap_bar(paint, x0 - TAP_HALF, x1 + TAP_HALF, y0, kind)
    tap_bar(paint, x0 - TAP_HALF, x1 + TAP_HALF, y1, kind)
    gap = TAP_HALF + 0.3
    for x in (x0, x1):
        tap_post(paint, x, y0, y1, kind, (y0 + gap, y1 - gap))


# capacitors

def mim(paint, x0, y0, size, tab, strap):
    """cap_mim_m3_1 with capm from x0, y0; the bottom plate grows a tab, the top plate one met4 strap."""
    paint.box("capm", x0, y0, x0 + size, y0 + size)
    plate = [x0 - CAP_PLATE_OVER, y0 - CAP_PLATE_OVER, x0 + size + CAP_PLATE_OVER, y0 + size + CAP_PLATE_OVER]
    if tab == "right":
        plate[2] += CAP_TAB
        landing = (plate[2] - 0.5, None)
    else:
        plate[1] -= CAP_TAB
        landing = (None, plate[1] + 0.5)
    paint.box("met3", *plate)

    # One strap only: Magic counts met4 over capm as met4-to-met3 overlap, so a solid
    # met4 cover would add about 5 % of phantom capacitance across the plates.
    if strap == "top":
        top = y0 + size - 0.1
        paint.box("met4", x0 + 0.1, top - STRAP_WIDTH, x0 + size - 0.1, top)
        for low in centred(x0 + size / 2, size, 0.2, CAP_VIA_PITCH, 0.3):
            paint.box("via3", low, top - STRAP_WIDTH / 2 - 0.1, low + 0.2, top - STRAP_WIDTH / 2 + 0.1)
    else:
        middle = x0 + size / 2
        paint.box("met4", middle - STRAP_WIDTH / 2, y0 + 0.1, middle + STRAP_WIDTH / 2, y0 + size - 0.1)
        for low in centred(y0 + size / 2, size, 0.2, CAP_VIA_PITCH, 0.3):
            paint.box("via3", middle - 0.1, low, middle + 0.1, low + 0.2)
    return plate, landing


def half_finger(device):
    """One of the two fingers of a device drawn split about the axis."""
    width = snap(device["w"] / 2)
    if abs(2 * width - device["w"]) > 1e-9:
        raise ValueError(f"{device['name']}: w={device['w']} does not split into two fingers on grid")
    return dict(device, w=width)


# poly resistor

def check_resistor(devices, name, gate, plate):
    device = devices[name]
    if device["model"] != "res_high_po" or device["w"] != 0.69:
        raise ValueError(f"{name}: only the 0.69 um res_high_po is drawn")
    if sorted(device["nets"][:2]) != sorted((gate, plate)) or device["nets"][2] != "vss":
        raise ValueError(f"{name} must run from {gate} to {plate} over the substrate (vss)")
    check_mirror(devices, name)


def draw_resistor(paint, device, x, y):
    """Straight res_high_po with its body centred on x, y, as Magic's own generator draws the 0.69 um one."""
    half, body = device["w"] / 2, device["l"] / 2
    head = 2.08                    # body end to the poly end, over the 2 um contact
    paint.box("rpm", x - half - 0.29, y - body - head - 0.2, x + half + 0.29, y + body + head + 0.2)
    paint.box("psdm", x - half - 0.11, y - body - head - 0.11, x + half + 0.11, y + body + head + 0.11)
    paint.box("npc", x - half - 0.095, y - body - head - 0.095, x + half + 0.095, y + body + head + 0.095)
    paint.box("poly", x - half, y - body - head, x + half, y + body + head)
    paint.box("poly_res", x - half, y - body, x + half, y + body)
    ends = []
    for sign in (1, -1):
        near, far = y + sign * body, y + sign * (body + 2.0)
        paint.box("licon", x - 0.095, near, x + 0.095, far)
        paint.box("li", x - half, y + sign * (body - 0.08), x + half, y + sign * (body + head))
        for low in centred((near + far) / 2, 2.0, CONTACT, MCON_PITCH, 0.0):
            for column in (x - 0.18, x + 0.18):
                paint.box("mcon", column - 0.085, low, column + 0.085, low + CONTACT)
        paint.box("met1", x - 0.295, y + sign * (body - 0.055), x + 0.295, y + sign * (body + 2.05))
        ends.append(snap((near + far) / 2))
    return ends


# the cell

def build():
    ports, devices = read_devices()
    tail_names = pair_off(devices)
    drawing = Drawing()
    used = []
    side = Painter(drawing, True)
    centre = Painter(drawing, False)

    # input pair in its own well, dummies at the row ends
    pair_names = group(devices, PAIR)
    pair = devices[pair_names[0]]
    pair_pitch = snap(pair["l"] + 2 * SOURCE_DRAIN + DEVICE_GAP)
    pair_gate = snap(pair["w"] + GATE_CONTACT_ABOVE)
    pair_row = Row(drawing, devices, used, 0.0, pair_gate)
    pair_row.mirrored(pair_names + [None], pair_pitch / 2, pair_pitch, "vb")
    active = [item for item in pair_row.placed if not item.dummy]
    pair_row.implants(side, "psdm", True, lvt_items=pair_row.placed)
    pair_row.bar(side, active[-1], active[0])

    left, _, _ = pair_row.span()
    ring_x = snap(-left + 0.6 + TAP_HALF)
    ring_bottom = snap(-POLY_END - 0.6 - TAP_HALF)
    ring_top = snap(pair_gate + BAR_HALF + 0.65 + TAP_HALF)
    tap_ring(centre, -ring_x, ring_bottom, ring_x, ring_top, "n")
    pair_row.tie_dummies(side, ring_bottom)
    outer_dummy = pair_row.placed[-1]
    side.box("met1", -ring_x, pair_gate - BAR_HALF, outer_dummy.strips[0][0], pair_gate + BAR_HALF)
    well = snap(ring_x + TAP_HALF + WELL_OVER_TAP)
    well_bottom = ring_bottom - TAP_HALF - WELL_OVER_TAP
    well_top = ring_top + TAP_HALF + WELL_OVER_TAP
    drawing.box("nwell", -well, well_bottom, well, well_top)
    drawing.label("met1", "vb", 0.0, ring_bottom)

    guard_x = snap(well + 0.6 + TAP_HALF)
    guard_bottom = snap(well_bottom - 0.6 - TAP_HALF)
    guard_top = snap(well_top + 0.6 + TAP_HALF)
    tap_ring(centre, -guard_x, guard_bottom, guard_x, guard_top, "p")

    # pair drains and common source
    fn_pair_y = pair_row.track(side, "fn", 1)
    cs_pair_y = pair_row.track(side, "cs", 2, reach=(0.0,))
    drawing.label("met2", "cs", 0.0, cs_pair_y)

    # Cc series resistors between the guard ring and the Cc plates, inputs in at the top
    coupling = devices["xcca"]
    check_mirror_cap(devices)
    gate_net = pair["nets"][1]
    plate_net = coupling["nets"][1]
    resistor = devices["xrcca"]
    check_resistor(devices, "xrcca", gate_net, plate_net)
    res_half = resistor["w"] / 2 + 0.29
    res_x = snap(-(guard_x + TAP_HALF + RES_CLEAR + res_half))
    res_y = snap(pair_gate - resistor["l"] / 2 - 1.0)
    top_end, bottom_end = draw_resistor(side, resistor, res_x, res_y)
    used += ["xrcca", "xrccb"]
    via1(side, active[-1].x, pair_gate)
    via1(side, res_x, top_end)
    track(side, pair_gate, res_x - 0.16, active[-1].x)
    drawing.label("met2", gate_net, res_x + 0.6, pair_gate)
    drawing.label("met2", mirror_net(gate_net), -res_x - 0.6, pair_gate)

    # Cc beyond the resistors, Cs above the pair at the height of the cs strap
    cc_size = coupling["w"]
    if coupling["l"] != cc_size:
        raise ValueError("Cc is drawn square")
    cc_right = snap(res_x - res_half - RES_TO_PLATE)
    cc_x0 = snap(cc_right - CAP_TAB - CAP_PLATE_OVER - cc_size)
    cs_cap = devices.get("xcs")
    cc_y0 = snap(pair_gate - cc_size / 2)
    strap_top = snap(cc_y0 + cc_size - 0.1)
    if cs_cap is not None:
        cs_size = cs_cap["w"]
        cs_low = guard_top + TAP_HALF + PLATE_CLEAR + CAP_TAB + CAP_PLATE_OVER
        cs_y0 = snap(max(cs_low, strap_top - STRAP_WIDTH / 2 - cs_size / 2))
        lift = snap(max(0.0, cs_y0 + STRAP_WIDTH + 0.2 - strap_top))
        cc_y0, strap_top = cc_y0 + lift, strap_top + lift
        if cc_y0 + 0.5 > bottom_end or strap_top > cs_y0 + cs_size - 0.1:
            raise ValueError("Cc and Cs sizes leave no room for the cs strap; move Cs")
    elif cc_y0 + 0.5 > bottom_end:
        raise ValueError("Cc leaves no room for the resistor's far end")
    plate, landing = mim(side, cc_x0, cc_y0, cc_size, "right", "top")
    used += ["xcca", "xccb"]
    via1(side, res_x, bottom_end)
    track(side, bottom_end, landing[0], res_x + 0.16)
    via2(side, landing[0], bottom_end)
    drawing.label("met3", plate_net, landing[0], bottom_end - 1.0)
    drawing.label("met3", mirror_net(plate_net), -landing[0], bottom_end - 1.0)

    # Cs, where the schematic has one, bottom plate down to the guard ring
    band_top = plate[3]
    if cs_cap is not None:
        cs_plate, cs_landing = mim(centre, -cs_size / 2, cs_y0, cs_size, "bottom", "centre")
        used.append("xcs")
        for x in (-cs_size / 2 + 1.0, cs_size / 2 - 1.0):
            via2(centre, x, cs_landing[1])
            via1(centre, x, guard_top)
            centre.box("met2", x - 0.185, guard_top, x + 0.185, cs_landing[1])
        band_top = max(band_top, cs_plate[3])

    # cs spine in met4 on the axis, with a bar to both Cc top plates
    via2(centre, 0.0, cs_pair_y)
    via3(centre, 0.0, cs_pair_y)
    centre.box("met4", cc_x0 + 0.1, strap_top - STRAP_WIDTH, -cc_x0 - 0.1, strap_top)


    # Tail with its diode split into two fingers about the axis. The diode's drains face the
    # axis, so the flip keeps shared nets across every gap. The 48 um fingers need n-tap posts
    # on the axis and at both ends of the row to stay within 15 um of a tap (LU.3).
    tail = devices[tail_names[0]]
    diode = half_finger(devices[TAIL_DIODE])
    bias_net = tail["nets"][1]
    if devices[TAIL_DIODE]["nets"] != [bias_net, bias_net, "vdd", "vdd"]:
        raise ValueError(f"{TAIL_DIODE} must be the diode on the tail gate {bias_net}")
    tail_pitch = snap(max(tail["l"], diode["l"]) + 2 * SOURCE_DRAIN + DEVICE_GAP + 0.08)
    tail_y = snap(band_top + PLATE_CLEAR + 2 * TAP_HALF + TAP_GAP)
    vdd_tap_y = snap(tail_y - TAP_GAP - TAP_HALF)
    tail_gate = snap(tail_y + max(tail["w"], diode["w"]) + GATE_CONTACT_ABOVE)
    tail_row = Row(drawing, devices, used, tail_y, tail_gate)
    tail_top = snap(tail_y + max(tail["w"], diode["w"]))
    tail_offset = snap(TAP_HALF + TAP_GAP + diode["l"] / 2 + SOURCE_DRAIN)
    tail_row.mirrored([diode] + tail_names + [None], tail_offset, tail_pitch, "vdd", flip=True)
    tail_row.implants(side, "psdm", False)
    post_x = snap(tail_row.span()[0] - TAP_GAP - TAP_HALF)
    for x, paint in ((0.0, centre), (post_x, side)):
        tap_post(paint, x, vdd_tap_y, tail_top, "n", (vdd_tap_y + 0.5, tail_top - 0.3))
    tail_row.bar(side, tail_row.placed[-2], 0.0)
    tail_row.diode(side, tail_row.placed[0])
    tail_row.extend(side, "vdd", vdd_tap_y)
    tail_row.tie_dummies(side, vdd_tap_y)
    cs_tail_y = tail_row.track(side, "cs", 0, reach=(0.0,))
    via2(centre, 0.0, cs_tail_y)
    via3(centre, 0.0, cs_tail_y)
    centre.box("met4", -0.5, cs_pair_y - 0.3, 0.5, cs_tail_y + 0.3)
    drawing.label("met1", bias_net, 0.0, tail_gate)

    # PMOS sources and cascodes beside the top of the tail, between its end post and the edge lines
    source_names = group(devices, SOURCE_P)
    cascode_names = group(devices, CASCODE_P)
    source, cascode = devices[source_names[0]], devices[cascode_names[0]]
    source_pitch = snap(source["l"] + 2 * SOURCE_DRAIN + DEVICE_GAP + 0.08)
    cascode_pitch = snap(cascode["l"] + 2 * SOURCE_DRAIN + DEVICE_GAP + 0.2)
    block_inner = snap(-post_x + TAP_HALF + TAP_GAP + 0.2)
    cascode_gate = snap(tail_gate - 0.8)
    cascode_y = snap(cascode_gate - GATE_CONTACT_ABOVE - cascode["w"])
    upper_tap_y = snap(cascode_y - TAP_GAP - TAP_HALF)
    source_gate = snap(upper_tap_y - TAP_HALF - 0.5 - BAR_HALF)
    source_y = snap(source_gate - GATE_CONTACT_ABOVE - source["w"])
    middle_tap_y = snap(source_y - TAP_GAP - TAP_HALF)

    source_row = Row(drawing, devices, used, source_y, source_gate)
    source_row.mirrored([None] + source_names + [None], block_inner + source["l"] / 2 + SOURCE_DRAIN,
                        source_pitch, "vdd", flip=True)
    source_row.implants(side, "psdm", False)
    source_row.bar(side, source_row.placed[1], source_row.placed[-2])
    source_row.extend(side, "vdd", middle_tap_y)
    source_row.tie_dummies(side, middle_tap_y)

    cascode_row = Row(drawing, devices, used, cascode_y, cascode_gate)
    cascode_row.mirrored([None] + cascode_names + [None], block_inner + cascode["l"] / 2 + SOURCE_DRAIN,
                         cascode_pitch, "vdd", flip=True)
    cascode_row.implants(side, "psdm", False)
    cascode_row.bar(side, cascode_row.placed[1], cascode_row.placed[-2])
    cascode_row.tie_dummies(side, upper_tap_y)

    block_outer = snap(min(source_row.span()[0], cascode_row.span()[0]) - 0.6)
    if block_outer < plate[0] - PLATE_CLEAR + 0.2:
        raise ValueError("the PMOS sources and cascodes do not fit beside the tail")
    top_tap_y = snap(tail_gate + BAR_HALF + 0.5 + TAP_HALF)
    top_left = post_x - TAP_HALF
    for y in (vdd_tap_y, top_tap_y):
        tap_bar(centre, top_left, -top_left, y, "n")
    for y in (middle_tap_y, upper_tap_y):
        tap_bar(side, block_outer, post_x, y, "n")
    drawing.box("nwell", block_outer - WELL_OVER_TAP, vdd_tap_y - TAP_HALF - WELL_OVER_TAP,
                -block_outer + WELL_OVER_TAP, top_tap_y + TAP_HALF + WELL_OVER_TAP)
    drawing.label("met1", "vdd", 0.0, top_tap_y)

    tn_x = snap((source_row.placed[1].x + source_row.placed[2].x) / 2)
    tn_source_y = source_row.track(side, "tn", 1, reach=(tn_x,))
    tn_cascode_y = cascode_row.track(side, "tn", 0, reach=(tn_x,))
    drop(side, tn_x, tn_source_y, tn_cascode_y)

    # folding sinks under the pair
    fixed_names, steered_names = group(devices, SINK_FIXED), group(devices, SINK_STEERED)
    sink = devices[fixed_names[0]]
    sink_pitch = snap(sink["l"] + 2 * SOURCE_DRAIN + DEVICE_GAP + 0.08)
    sink_gate = snap(guard_bottom - TAP_HALF - 0.6 - BAR_HALF)
    sink_y = snap(sink_gate - GATE_CONTACT_ABOVE - sink["w"])
    sink_row = Row(drawing, devices, used, sink_y, sink_gate)
    sink_row.mirrored(fixed_names + steered_names + [None], sink_pitch / 2, sink_pitch, "vss")
    fixed = sink_row.placed[:len(fixed_names)]
    steered = sink_row.placed[len(fixed_names):-1]
    sink_row.implants(side, "nsdm", True, lvt_items=steered)
    sink_row.bar(side, fixed[-1], 0.0)
    sink_row.bar(side, steered[-1], steered[0])
    sink_tap_y = snap(sink_y - TAP_GAP - TAP_HALF)
    sink_row.extend(side, "vss", sink_tap_y)
    sink_row.tie_dummies(side, sink_tap_y)

    # the steered gates meet in met2 just above the gate line
    ctl_link_y = snap(sink_gate + 0.5)
    for item in steered:
        via1(side, item.x, sink_gate)
        side.box("met2", item.x - 0.16, sink_gate, item.x + 0.16, ctl_link_y)
    track(side, ctl_link_y, steered[-1].x - 0.16, 0.0)

    # NMOS cascodes
    fold_names = group(devices, CASCODE_N)
    fold = devices[fold_names[0]]
    fold_pitch = snap(fold["l"] + 2 * SOURCE_DRAIN + DEVICE_GAP + 0.2)
    fold_gate = snap(sink_tap_y - TAP_HALF - 0.45 - BAR_HALF)
    fold_y = snap(fold_gate - GATE_CONTACT_ABOVE - fold["w"])
    fold_row = Row(drawing, devices, used, fold_y, fold_gate)
    fold_row.mirrored(fold_names + [None], fold_pitch / 2, fold_pitch, "vss")
    fold_row.implants(side, "nsdm", True)
    fold_row.bar(side, fold_row.placed[-2], 0.0)
    fold_tap_y = snap(fold_y - TAP_GAP - TAP_HALF)
    drawing.mirror_floor = snap(fold_tap_y - TAP_HALF - IMPLANT_OVER)
    fold_row.tie_dummies(side, fold_tap_y)

    # fn from the pair down to the sinks and the cascode sources
    fn_x = snap(fold_row.placed[1].x)
    fn_sink_y = sink_row.track(side, "fn", 1, reach=(fn_x,))
    fn_fold_y = fold_row.track(side, "fn", 0, reach=(fn_x,))
    track(side, fn_pair_y, fn_x - 0.2, fn_x + 0.2)
    via2(side, fn_x, fn_pair_y)
    via2(side, fn_x, fn_sink_y)
    drop(side, fn_x, fn_fold_y, fn_pair_y)
    drawing.label("met2", "fn", fn_x, fn_pair_y)
    drawing.label("met2", "fp", -fn_x, fn_pair_y)

    context = dict(
        drawing=drawing, devices=devices, used=used, side=side, centre=centre,
        plate=plate, top_left=top_left, block_outer=block_outer, guard_x=guard_x, guard_bottom=guard_bottom,
        sink_row=sink_row, sink_gate=sink_gate, sink_tap_y=sink_tap_y, ctl_link_y=ctl_link_y,
        fold_row=fold_row, fold_gate=fold_gate, fold_tap_y=fold_tap_y,
        tail_row=tail_row, tail_gate=tail_gate, source_row=source_row, source_gate=source_gate,
        cascode_row=cascode_row, cascode_gate=cascode_gate, vdd_tap_y=vdd_tap_y,
        middle_tap_y=middle_tap_y, upper_tap_y=upper_tap_y, top_tap_y=top_tap_y,
    )
    draw_bias(context)

    missing = sorted(set(devices) - set(used))
    repeated = sorted({name for name in used if used.count(name) > 1})
    if missing or repeated:
        raise ValueError(f"devices not drawn: {missing}; drawn twice: {repeated}")
    unlabelled = sorted(set(ports) - {text for _, text, _, _ in drawing.labels})
    if unlabelled:
        raise ValueError(f"ports without a label: {unlabelled}")
    drawing.write_labels(ports)
    return drawing


def check_mirror_cap(devices):
    for name, partner in (("xcca", "xccb"),):
        first, second = devices[name], devices[partner]
        if second["nets"] != [mirror_net(net) for net in first["nets"]] or \
                (first["w"], first["l"]) != (second["w"], second["l"]):
            raise ValueError(f"{partner} is not the mirror of {name}")
        if first["nets"][0] != "cs":
            raise ValueError(f"{name}: the top plate (first terminal) must be cs")


def draw_bias(context):
    """Bias diodes, the CMFB and the lines along both edges."""
    drawing, devices, used = context["drawing"], context["devices"], context["used"]
    side, centre = context["side"], context["centre"]
    guard_x = context["guard_x"]
    fold_row, sink_row = context["fold_row"], context["sink_row"]

    # edge lines outside the Cc plates, side A positions
    edge = {net: snap(context["plate"][0] - PLATE_CLEAR - LINE_HALF - index * EDGE_PITCH)
            for index, net in enumerate(EDGE_NETS)}
    reach = {net: [] for net in EDGE_NETS}

    def to_edge(paint, net, x, y):
        """met2 from a via1 at x, y out to the side A edge line of net (and its mirror)."""
        via1(paint, x, y)
        track(paint, y, edge[net], x)
        via2(paint, edge[net], y)
        reach[net].append(y)

    # NMOS bias diodes and the CMFB loads
    # The slot left empty on side b keeps the two CMFB loads opposite each other.
    nb_names = {"a": ["xnbp", "xnvcp", "xnbt", "xcm.xnm", "xnvcn", None],
                "b": ["xnd", "xncm", "", "xcm.xnc", None]}
    nb_devices = [devices[name] for name in nb_names["a"] + nb_names["b"] if name]
    nb_dummy = "xnd"

    def footprint(name):
        return 0.0 if name == "" else devices[name or nb_dummy]["l"] + 2 * SOURCE_DRAIN

    # slot centres from the widest device of each slot, the same on both sides
    nb_x, reach_x = [], DEVICE_GAP / 2
    for slot in range(max(len(names) for names in nb_names.values())):
        width = max(footprint(names[slot]) for names in nb_names.values() if slot < len(names))
        nb_x.append(snap(reach_x + width / 2))
        reach_x += width + DEVICE_GAP
    nb_width = max(device["w"] for device in nb_devices)
    nb_gate = snap(context["fold_tap_y"] - TAP_HALF - 0.45 - BAR_HALF)
    nb_y = snap(nb_gate - GATE_CONTACT_ABOVE - nb_width)
    nb_row = Row(drawing, devices, used, nb_y, nb_gate)
    placed = {}
    for key, direction in (("a", -1), ("b", 1)):
        for slot, name in enumerate(nb_names[key]):
            if name == "":
                continue
            item = nb_row.place(centre, name, direction * nb_x[slot], direction < 0, dummy_of=nb_dummy,
                                dummy_net="vss")
            placed[name or f"dummy {key}"] = item
    lvt = [placed["xcm.xnm"], placed["xcm.xnc"]]
    nb_row.implants(centre, "nsdm", False)
    for item in lvt:
        half = item.device["l"] / 2 + SOURCE_DRAIN + LVT_OVER
        centre.box("lvtn", item.x - half, nb_y - LVT_OVER, item.x + half, nb_y + item.device["w"] + LVT_OVER)
    nb_row.bar(centre, placed["xnbt"], placed["xncm"])
    for name in ("xcm.xnm", "xnvcn", "xcm.xnc"):
        nb_row.bar(centre, placed[name], placed[name])
    for name in ("xnd", "xcm.xnm", "xnvcn", "xcm.xnc"):
        nb_row.diode(centre, placed[name])
    nb_tap_y = snap(nb_y - TAP_GAP - TAP_HALF)
    nb_row.extend(centre, "vss", nb_tap_y)
    nb_row.tie_dummies(centre, nb_tap_y)
    drawing.label("met1", "ib", 0.0, nb_gate)

    # substrate taps under the sinks, the cascodes and the bias row, joined to the guard ring
    strap_x = max(guard_x, snap(-nb_row.span()[0] + 0.8))
    for y in (context["sink_tap_y"], context["fold_tap_y"], nb_tap_y):
        tap_bar(centre, -strap_x - TAP_HALF, strap_x + TAP_HALF, y, "p")
    side.box("met1", -strap_x - 0.145, nb_tap_y, -strap_x + 0.145, context["guard_bottom"] + 0.145)
    side.box("met1", -strap_x - 0.145, context["guard_bottom"] - 0.145, -guard_x, context["guard_bottom"] + 0.145)
    drawing.label("met1", "vss", 0.0, context["fold_tap_y"])

    # ib on the axis from the bias row up to the fixed sinks
    via1(centre, 0.0, nb_gate)
    via1(centre, 0.0, context["sink_gate"])
    drop(centre, 0.0, nb_gate, context["sink_gate"])

    # CMFB sense pairs, each pair in its own well: xb1 xb2 | xa2 xa1
    sense = devices["xcm.xb1"]
    e_ring_top = snap(nb_tap_y - TAP_HALF - 0.6 - WELL_OVER_TAP - TAP_HALF)
    e_gate = snap(e_ring_top - TAP_HALF - 0.65 - BAR_HALF)
    e_y = snap(e_gate - GATE_CONTACT_ABOVE - sense["w"])
    e_ring_bottom = snap(e_y - POLY_END - 0.6 - TAP_HALF)
    well_gap = 0.7
    ring_inner = snap(well_gap + WELL_OVER_TAP + TAP_HALF)
    e_pitch = snap(sense["l"] + 2 * SOURCE_DRAIN + DEVICE_GAP + 0.2)
    e_offset = snap(ring_inner + TAP_HALF + 0.6 + sense["l"] / 2 + SOURCE_DRAIN)
    e_row = Row(drawing, devices, used, e_y, e_gate)
    e_row.mirrored([None, "xcm.xb2", "xcm.xb1", None], e_offset, e_pitch, "xcm.tb")
    e_row.implants(side, "psdm", False, lvt_items=e_row.placed)
    ring_outer = snap(-e_row.span()[0] + 0.6 + TAP_HALF)
    tap_ring(side, -ring_outer, e_ring_bottom, -ring_inner, e_ring_top, "n")
    e_well_bottom = e_ring_bottom - TAP_HALF - WELL_OVER_TAP
    side.box("nwell", -ring_outer - TAP_HALF - WELL_OVER_TAP, e_well_bottom,
             -well_gap, e_ring_top + TAP_HALF + WELL_OVER_TAP)
    e_row.extend(side, "xcm.tb", e_ring_bottom)
    e_row.tie_dummies(side, e_ring_bottom)
    reference, sensing = e_row.placed[1], e_row.placed[2]
    e_row.bar(side, reference, reference)
    e_row.bar(side, sensing, sensing)
    via1(side, reference.x, e_gate)
    track(side, e_gate, reference.x, 0.0)
    drawing.label("met2", "vcm", 0.0, e_gate)
    drawing.label("met1", "senn", sensing.x, e_gate)
    drawing.label("met1", "senp", -sensing.x, e_gate)

    # ctl from the reference drains up to the steered sinks and the ctl diode. The line
    # runs on both sides past the sinks so that fn and fp see the same crossing.
    ctl_x = placed["xcm.xnc"].x
    dm_item = placed["xcm.xnm"]
    dm_x = snap(dm_item.x - dm_item.device["l"] / 2 - CONTACT_COLUMN)
    e_ctl_y = e_row.track(side, "ctl", 1, reach=(0.0, -ctl_x))
    e_dm_y = e_row.track(side, "xcm.dm", 2, reach=(0.0, dm_x))
    drop(side, -ctl_x, e_ctl_y, context["ctl_link_y"])
    track(side, context["ctl_link_y"], -ctl_x - 0.2, 0.0)
    via1(centre, ctl_x, nb_gate)
    via2(centre, ctl_x, nb_gate)
    via1(centre, dm_x, nb_gate)
    drop(centre, dm_x, e_dm_y, nb_gate)

    # PMOS bias diodes and the CMFB tails in a vdd well under the sense wells
    pb_names = {"a": ["xcm.xtb", "xpd", "xpvcn"], "b": ["xcm.xta", "xpvcp", None]}
    tail = devices["xcm.xpd"]
    pb_pitch = snap(tail["l"] + 2 * SOURCE_DRAIN + DEVICE_GAP + 0.08)
    pb_width = max(devices[name]["w"] for name in pb_names["a"] + pb_names["b"] + ["xcm.xpd"] if name)
    pb_y = snap(e_well_bottom - 1.4 - WELL_OVER_TAP - pb_width)
    pb_gate = snap(pb_y + pb_width + GATE_CONTACT_ABOVE)
    pb_row = Row(drawing, devices, used, pb_y, pb_gate)
    placed["xcm.xpd"] = pb_row.place(centre, "xcm.xpd", 0.0, True)
    for key, direction in (("a", -1), ("b", 1)):
        for slot, name in enumerate(pb_names[key], start=1):
            item = pb_row.place(centre, name, direction * slot * pb_pitch, direction < 0,
                                dummy_of="xpd", dummy_net="vdd")
            placed[name or "pdummy"] = item
    pb_row.implants(centre, "psdm", False)
    pb_row.bar(centre, placed["xcm.xtb"], placed["xcm.xta"])
    pb_row.bar(centre, placed["xpd"], placed["xpvcn"])
    pb_row.bar(centre, placed["xpvcp"], placed["xpvcp"])
    for name in ("xcm.xpd", "xpd", "xpvcp"):
        pb_row.diode(centre, placed[name])
    pb_tap_y = snap(pb_y - TAP_GAP - TAP_HALF)
    pb_row.extend(centre, "vdd", pb_tap_y)
    pb_row.tie_dummies(centre, pb_tap_y)
    pb_left = pb_row.span()[0] - 0.6
    tap_bar(centre, pb_left, -pb_left, pb_tap_y, "n")
    drawing.box("nwell", pb_left - WELL_OVER_TAP, pb_tap_y - TAP_HALF - WELL_OVER_TAP,
                -pb_left + WELL_OVER_TAP, pb_y + pb_width + WELL_OVER_TAP)

    # tails to their sense wells, cmb from its sink to the tail gates
    well_x = snap(-(ring_inner + ring_outer) / 2)
    tb_y = pb_row.track(centre, "xcm.tb", 0, reach=(well_x,))
    pb_row.track(centre, "xcm.ta", 0, reach=(-well_x,))
    for x in (well_x, -well_x):
        via1(centre, x, e_ring_bottom)
        drop(centre, x, tb_y, e_ring_bottom)
    cmb_x = snap(pb_pitch * 0.75)
    cmb_y = nb_row.track(centre, "cmb", 2, reach=(cmb_x,))
    via1(centre, cmb_x, pb_gate)
    drop(centre, cmb_x, cmb_y, pb_gate)

    # edge lines: bias, supply and outputs
    to_edge(side, "bp", context["source_row"].placed[-2].x, context["source_gate"])
    to_edge(side, "bt", context["tail_row"].placed[-2].x, context["tail_gate"])
    to_edge(side, "vcp", context["cascode_row"].placed[-2].x, context["cascode_gate"])
    to_edge(side, "vcn", fold_row.placed[-2].x, context["fold_gate"])
    to_edge(centre, "vcn", placed["xnvcn"].x, nb_gate)
    to_edge(centre, "bp", placed["xpvcn"].x, pb_gate)
    via1(centre, placed["xpvcp"].x, pb_gate)
    track(centre, pb_gate, placed["xpvcp"].x, -edge["vcp"])
    via2(centre, -edge["vcp"], pb_gate)
    reach["vcp"].append(pb_gate)

    for net, track_index in (("bp", 0), ("vcp", 1), ("bt", 3)):
        y = nb_row.track(centre, net, track_index, reach=(edge[net], -edge[net]))
        via2(side, edge[net], y)
        reach[net].append(y)
    vcn_y = pb_row.track(centre, "vcn", 1, reach=(edge["vcn"],))
    via2(centre, edge["vcn"], vcn_y)
    reach["vcn"].append(vcn_y)

    for row in (context["cascode_row"], fold_row):
        y = row.track(side, "outn", 1, reach=(edge["outn"],))
        via2(side, edge["outn"], y)
        reach["outn"].append(y)

    top_taps = [(context[key], context["top_left"]) for key in ("vdd_tap_y", "top_tap_y")]
    top_taps += [(context[key], context["block_outer"]) for key in ("middle_tap_y", "upper_tap_y")]
    for y, x in top_taps + [(pb_tap_y, pb_left)]:
        side.box("met1", edge["vdd"] - 0.2, y - 0.145, x, y + 0.145)
        via1(side, edge["vdd"], y)
        via2(side, edge["vdd"], y)
        reach["vdd"].append(y)

    for net, ys in reach.items():
        line(side, edge[net], min(ys), max(ys))
    middle = (min(reach["outn"]) + max(reach["outn"])) / 2
    drawing.label("met3", "outn", edge["outn"], middle)
    drawing.label("met3", "outp", -edge["outn"], middle)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=str(ROOT / "build/layout/ota.gds"))
    arguments = parser.parse_args()
    drawing = build()
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    # no timestamps, so the same drawing always gives the same file and the same hash in the sign-off reports
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    drawing.layout.write(arguments.output, options)


if __name__ == "__main__":
    sys.exit(main())
