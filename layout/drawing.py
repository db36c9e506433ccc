# Rows and channel on SKY130

import re
from collections import Counter
from dataclasses import dataclass

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Every figure below is in nm.
# The two rows sit half a pitch apart, so a stub of one row never meets a stub of the other.
PITCH = 840
TRACK = 500
STUB = 260


@dataclass
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: int
    l: int

    @property
    def pmos(self):
        return "pfet" in self.model

    @property
    def lvt(self):
        return self.model.endswith("_lvt")


def nm(text):
    return int(round(float(text) * 1000))


def read_schematic(path, name):
    """MOSFETs and other devices of one subcircuit, as written."""
    devices, others, ports, inside = {}, {}, [], False
    text = re.sub(r"\n\+", " ", open(path).read())
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            ports = words[2:] if inside else ports
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            sizes = dict(re.findall(r"(\w+)=([\d.]+)", " ".join(words)))
            nets = [word for word in words[1:] if "=" not in word]
            if "fet" in nets[-1]:
                devices[words[0]] = Mos(words[0], *nets[:4], nets[4].split("__")[1], nm(sizes["w"]), nm(sizes["l"]))
            else:
                others[words[0]] = (nets[:-1], nets[-1], {key: float(value) for key, value in sizes.items()})
    if not devices:
        raise ValueError(f"{path} holds no MOSFET of a subcircuit {name}")
    return devices, others, ports


class Cell:
    def __init__(self, name, schematic, local=()):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.devices, self.others, self.ports = read_schematic(schematic, name)
        self.local = set(local)
        self.pads = {net: [] for net in self.local}
        self.stubs = []
        self.pins = []
        self.tracks = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LABELS[layer])).insert(db.Text(text, db.Trans(x, y)))

    def via1(self, x, y):
        self.square("via1", x, y, 150)
        self.box("met1", x - STUB // 2, y - 160, x + STUB // 2, y + 160)
        self.box("met2", x - 160, y - STUB // 2, x + 160, y + STUB // 2)

    def via2(self, x, y):
        self.square("via2", x, y, 200)
        self.box("met2", x - 185, y - 140, x + 185, y + 140)
        self.box("met3", x - 200, y - 200, x + 200, y + 200)

    def via3(self, x, y):
        self.square("via3", x, y, 200)
        self.box("met3", x - 200, y - 200, x + 200, y + 200)
        self.box("met4", x - 200, y - 200, x + 200, y + 200)

    def stack(self, x, y, top="met4"):
        """Vias from a metal1 pad up to metal3 or metal4, with pads large enough for the minimum areas."""
        self.via1(x, y)
        self.via2(x, y)
        self.square("met3", x, y, 500)
        if top == "met4":
            self.via3(x, y)
            self.square("met4", x, y, 500)

    def shield(self, layer, x1, y1, x2, y2, holes=(), gap=300):
        """A sheet of metal with a hole of gap around each (x1, y1, x2, y2) box that passes through it."""
        sheet = db.Region(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        for hole in holes:
            sheet -= db.Region(db.Box(*hole).enlarged(gap, gap))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(sheet)
        return sheet

    def mim(self, left, middle, width, length):
        """MIM capacitor with its bottom plate (met3) 1 um wider on the left for a via2, top plate on met4."""
        bottom, upper = middle - length // 2, middle + length // 2
        self.box("capm", left, bottom, left + width, upper)
        self.box("met3", left - 1000, bottom - 500, left + width + 500, upper + 500)
        self.box("met4", left + 300, bottom + 300, left + width - 300, upper - 300)
        for x in range(left + 1000, left + width, 2000):
            for y in range(bottom + 1000, upper, 2000):
                self.square("via3", x, y, 200)
        return bottom, upper

    def pin(self, net, x):
        """A point that the net's track must reach."""
        self.pins.append((x, net))

    def channel(self, bottom):
        """Give each net a track, left edge first, so that nets far apart share one."""
        spans = {}
        for x, net in self.pins:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        # keep 300 nm of metal2 between two nets on one track
        ends = []
        for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
            free = [n for n, end in enumerate(ends) if end + 300 < low - 215]
            track = free[0] if free else len(ends)
            if not free:
                ends.append(0)
            ends[track] = high + 215
            self.tracks[net] = bottom + 130 + track * TRACK
            self.box("met2", low - 215, self.tracks[net] - STUB // 2, high + 215, self.tracks[net] + STUB // 2)
        return bottom + len(ends) * TRACK

    def rows(self, nmos, pmos, gap):
        """Draw the NMOS row, the channel gap above it, the PMOS row and the stubs; return the rails."""
        rails = {"vssa": nmos.draw(0)}
        top = self.channel(gap)
        rails["vdda"] = pmos.draw(top + 800)
        self.wire_stubs()
        return rails

    def size(self, name):
        """Width and length in nm of a device that no row holds."""
        _, _, sizes = self.others[name]
        return int(sizes["w"] * 1000), int(sizes["l"] * 1000)

    def wire_stubs(self):
        """Run each stub from its pad to its track and drop a via there."""
        for x, net, y, up in self.stubs:
            track = self.tracks[net]
            self.box("met1", x - STUB // 2, y, x + STUB // 2, track + (160 if up else -160))
            self.via1(x, track)

    def port_labels(self, rails, others=None):
        """Rails on met1, channel nets on their track, and others as (layer, x, y)."""
        others = others or {}
        for port in self.ports:
            if port in rails:
                self.label("met1", port, *rails[port])
            elif port in others:
                layer, x, y = others[port]
                self.label(layer, port, x, y)
            else:
                self.label("met2", port, self.spans_middle(port), self.tracks[port])

    def spans_middle(self, net):
        xs = [x for x, pin in self.pins if pin == net]
        return (min(xs) + max(xs)) // 2

    def write(self, path):
        # leave out the GDS time stamps, so that a rebuild gives the same file
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(path, options)


def chain(devices):
    """Diffusion nets from left to right of fingers in the given order, each sharing a net with the next."""
    for first in (devices[0].source, devices[0].drain):
        nets = [first]
        for device in devices:
            if nets[-1] not in (device.source, device.drain):
                break
            nets.append(device.drain if nets[-1] == device.source else device.source)
        else:
            return nets
    raise ValueError("fingers of " + ", ".join(device.name for device in devices) + " share no diffusion in this order")


class Row:
    """MOSFETs side by side, gates towards the channel and a tapped rail on the far side.

    An entry is a device name, or a tuple of names whose fingers share one diffusion in that order (a device
    named twice gets two fingers of half its width). `contacts` caps the contacts of a net's columns, which
    shortens the li and met1 edges that face the next diffusion across a gate. A row's local y is 0 at the
    diffusion edge that faces the channel and grows towards it.
    """

    def __init__(self, cell, entries, rail, fingers=None, shift=0, contacts=None):
        self.cell = cell
        self.rail = rail
        self.fingers = fingers or {}
        self.most = contacts or {}
        names = [name for entry in entries for name in (entry if isinstance(entry, tuple) else [entry])]
        self.devices = [cell.devices[name] for name in dict.fromkeys(names)]
        if {device.body for device in self.devices} != {rail} or len({device.pmos for device in self.devices}) > 1:
            raise ValueError(f"a row holds one polarity, with every body on {rail}")
        self.pmos = self.devices[0].pmos

        # split each entry into fingers
        count = Counter(names)
        self.groups = []
        for entry in entries:
            if isinstance(entry, tuple):
                fingers = [cell.devices[name] for name in entry]
                if len({device.model for device in fingers}) > 1:
                    raise ValueError(f"one diffusion holds one model, not {entry}")
            else:
                fingers = [cell.devices[entry]] * self.fingers.get(entry, 1)
                count[entry] = len(fingers)
            self.groups.append([(device, device.w // count[device.name]) for device in fingers])

        # lay out the columns, contact and gate in turn
        self.columns = []
        x = shift
        for fingers in self.groups:
            nets = chain([device for device, _ in fingers])
            columns = [nets[0]]
            for (device, _), net in zip(fingers, nets[1:]):
                if device.gate in cell.local:
                    raise ValueError(f"gate of {device.name} on the local net {device.gate}")
                columns += [device.gate, net]
            self.columns.append([(x + PITCH * n, net) for n, net in enumerate(columns)])
            x += PITCH * (len(columns) + 1)
        for x, net in sum(self.columns, []):
            if net != rail and net not in cell.local:
                cell.pin(net, x)
        self.width = max(width for fingers in self.groups for _, width in fingers)
        self.left = self.columns[0][0][0] - 145
        self.right = self.columns[-1][-1][0] + 145

    def draw(self, y0):
        cell, sign = self.cell, -1 if self.pmos else 1

        def box(layer, x1, y1, x2, y2):
            cell.box(layer, x1, y0 + sign * y1, x2, y0 + sign * y2)

        # draw the devices, a stepped diffusion where finger widths differ
        for fingers, columns in zip(self.groups, self.columns):
            widths = [width for _, width in fingers]
            if len(set(widths)) == 1:
                box("diff", columns[0][0] - 145, -widths[0], columns[-1][0] + 145, 0)
            else:
                for n, width in enumerate(widths):
                    box("diff", columns[2 * n][0] - 145, -width, columns[2 * n + 2][0] + 145, 0)
            for n, (x, net) in enumerate(columns):
                if n % 2:
                    device, width = fingers[n // 2]
                    self.gate(box, x, device.l, width, net, sign, y0)
                else:
                    width = min(widths[max(n // 2 - 1, 0):n // 2 + 1])
                    self.contacts(box, x, width, net, sign, y0)

        # cover them with implants, threshold and well
        implant, opposite = ("psdm", "nsdm") if self.pmos else ("nsdm", "psdm")
        box(implant, self.left - 125, -self.width - 125, self.right + 125, 125)
        box("npc", self.left - 300, 150, self.right + 300, 520)
        for left, right, width in self.lvt_groups():
            box("lvtn", left - 180, -width - 180, right + 180, 180)
        rail = -self.width - 700
        if self.pmos:
            box("nwell", self.left - 600, rail - 900, self.right + 600, 300)

        # draw the tapped rail
        box("tap", self.left - 200, rail - 500, self.right + 200, rail)
        box(opposite, self.left - 325, rail - 625, self.right + 325, rail + 125)
        box("li", self.left - 200, rail - 415, self.right + 200, rail - 85)
        box("met1", self.left - 400, rail - 500, self.right + 400, rail)
        for x in range(self.left, self.right, 680):
            box("licon", x - 85, rail - 335, x + 85, rail - 165)
            box("mcon", x - 85, rail - 335, x + 85, rail - 165)
        return (self.left + self.right) // 2, y0 + sign * (rail - 250)

    def lvt_groups(self):
        """(left, right, width) of each run of LVT devices."""
        groups, last = [], False
        for fingers, columns in zip(self.groups, self.columns):
            lvt = fingers[0][0].lvt
            width = max(width for _, width in fingers)
            if lvt and last:
                left, _, wide = groups[-1]
                groups[-1] = (left, columns[-1][0] + 145, max(wide, width))
            elif lvt:
                groups.append((columns[0][0] - 145, columns[-1][0] + 145, width))
            last = lvt
        return groups

    def gate(self, box, x, length, width, net, sign, y0):
        if net == self.rail:
            raise ValueError(f"gate on the rail {net}")
        box("poly", x - length // 2, -width - 130, x + length // 2, 500)
        box("poly", x - 135, 170, x + 135, 500)
        box("licon", x - 85, 250, x + 85, 420)
        box("li", x - 85, 170, x + 85, 500)
        box("mcon", x - 85, 250, x + 85, 420)
        box("met1", x - STUB // 2, 190, x + STUB // 2, 480)
        self.cell.stubs.append((x, net, y0 + sign * 480, sign > 0))

    def contacts(self, box, x, width, net, sign, y0):
        count = max(1, (width - 120 - 170) // 340 + 1)
        count = min(count, self.most.get(net, count))
        low = -width // 2 - (340 * count - 170) // 2
        for n in range(count):
            box("licon", x - 85, low + 340 * n, x + 85, low + 340 * n + 170)
        bottom, top = low - 80, low + 340 * count - 170 + 80
        if top - bottom < 340:
            bottom, top = (bottom + top) // 2 - 170, (bottom + top) // 2 + 170
        box("li", x - 85, bottom, x + 85, top)
        vias = max(1, (top - bottom - 170) // 360 + 1)
        first = (bottom + top) // 2 - (360 * vias - 190) // 2
        for n in range(vias):
            box("mcon", x - 85, first + 360 * n, x + 85, first + 360 * n + 170)
        pad_low, pad_high = first - 60, first + 360 * (vias - 1) + 230
        if net == self.rail:
            box("met1", x - STUB // 2, -self.width - 700, x + STUB // 2, pad_high)
        elif net in self.cell.local:
            box("met1", x - STUB // 2, pad_low, x + STUB // 2, pad_high)
            self.cell.pads[net].append((x, y0 + sign * pad_low, y0 + sign * pad_high))
        else:
            box("met1", x - STUB // 2, pad_low, x + STUB // 2, pad_high)
            self.cell.stubs.append((x, net, y0 + sign * pad_high, sign > 0))
