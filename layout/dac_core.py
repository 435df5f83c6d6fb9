"""Draw the converter core, dac_core, into build/layout/dac_core.gds with klayout.db.

Device sizes and the ladder's connections are read from the subcircuits in cells/, so the
drawing follows the schematic. Every row of devices sends its contacts on met1 to a channel of
tracks beside it, and spines join a net's tracks across channels.
"""

import re
from collections import Counter, defaultdict
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "dac_core.gds"

LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44),
          "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
          "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
          "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5), "nsdm": (93, 44), "psdm": (94, 20),
          "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20), "boundary": (235, 4)}

# geometry, um
SD = 0.33            # source or drain strip between gates
PAD = 0.33           # poly pad and gate bar
BAR_GAP = 0.34       # diffusion edge to gate bar, keeps the other net's gate ends 0.21 off the bar
STRIPE = 0.26        # met1 from a contact to its track
TRACK = 0.3          # met2 track width
PITCH = 0.5          # track and spine pitch
HEAD = 2.08          # poly resistor contact head beyond the body
GAP = 0.6            # between resistor bodies
ISLAND_GAP = 2.0     # between separate devices in one row

# the output currents of up to seven units meet on these tracks
WIDE = {"iout": 1.5, "dump": 1.5}

# ladder nets are carried on met3 tracks and met4 spines of this width, since a few ohms of wire
# in an arm are a visible error in its weight
HEAVY = 1.6
SLOT = 2.0           # pitch of met4 spines
LADDER_SD = 0.9      # wider source and drain strips on the ladder switches, for the same reason
STRAP = 2.0          # met1 from a resistor head down to its track

# gate area is tagged with this GDS property, read back by the geometry test
UNIT_PROPERTY = 1


def subcircuit(name):
    """(ports, [(instance, cell or model, nodes, sizes)]) of one subcircuit in cells/."""
    text = (ROOT / "cells" / f"{name}.spice").read_text().replace("\n+", " ")
    body = re.search(rf"(?ims)^\.subckt {name}\b.*?^\.ends", text)[0].splitlines()
    elements = []
    for line in body[1:]:
        words = line.split("$")[0].split()
        if words and words[0][0] in "xX":
            nodes = [word for word in words[1:] if "=" not in word]
            sizes = {key.lower(): float(value) for key, value in (word.split("=") for word in words if "=" in word)}
            elements.append((words[0].lower(), nodes[-1], nodes[:-1], sizes))
    return body[0].split()[2:], elements


def instance_of(parent, cell):
    """The name of the first instance of cell in parent, and {port of cell: net in parent}."""
    ports, _ = subcircuit(cell)
    for name, kind, nodes, _ in subcircuit(parent)[1]:
        if kind == cell:
            return name, dict(zip(ports, nodes))
    raise SystemExit(f"no {cell} in {parent}")


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("dac_core")
        self.layer = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.y = 0.0
        self.channels = []                    # {net: track y}
        self.vias = defaultdict(list)         # (channel, net): [x]
        self.right = 0.0

    def box(self, layer, x1, y1, x2, y2, tag=None):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        shape = db.Box(*(round(value / 0.005) * 5 for value in (shape.left, shape.bottom, shape.right, shape.top)))
        if tag is None:
            self.cell.shapes(self.layer[layer]).insert(shape)
        else:
            self.cell.shapes(self.layer[layer]).insert(shape, self.layout.properties_id({UNIT_PROPERTY: tag}))
        self.right = max(self.right, shape.right * 0.001)

    def square(self, layer, x, y, size):
        x, y = round(x / 0.005) * 0.005, round(y / 0.005) * 0.005
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def column(self, layer, x, y1, y2, size, space):
        """Cuts of one size in a column from y1 to y2, centred."""
        count = max(1, int((y2 - y1 - size) / (size + space)) + 1)
        start = (y1 + y2) / 2 - (count * (size + space) - space) / 2
        for k in range(count):
            self.box(layer, x - size / 2, start + k * (size + space), x + size / 2, start + k * (size + space) + size)

    def array(self, layer, x1, y1, x2, y2, size, space, margin_x, margin_y):
        """Cuts filling a rectangle, margin_x and margin_y inside its edges."""
        count_x = max(1, int((x2 - x1 - 2 * margin_x - size) / (size + space) + 1e-6) + 1)
        count_y = max(1, int((y2 - y1 - 2 * margin_y - size) / (size + space) + 1e-6) + 1)
        for i in range(count_x):
            for j in range(count_y):
                self.square(layer, (x1 + x2) / 2 + (i - (count_x - 1) / 2) * (size + space),
                            (y1 + y2) / 2 + (j - (count_y - 1) / 2) * (size + space), size)

    def stack(self, x1, y1, x2, y2):
        """met1 down on met3 over a rectangle, through arrays of via and via2."""
        self.array("via", x1, y1, x2, y2, 0.15, 0.17, 0.055, 0.085)
        middle = (x1 + x2) / 2
        x1, x2 = min(x1, middle - 0.2), max(x2, middle + 0.2)
        self.box("met2", x1, y1, x2, y2)
        self.array("via2", x1, y1, x2, y2, 0.2, 0.2, 0.085, 0.085)

    # channels and wiring

    def channel(self, nets, heavy=()):
        """Open a channel at the cursor, one track a net: met2, or wide met3 for the nets in heavy."""
        tracks, y, before = {}, self.y + 0.25, False
        for net in dict.fromkeys(nets):
            wide = net in heavy
            y += 0.1 if wide or before else 0
            width = HEAVY if wide else WIDE.get(net, TRACK)
            tracks[net] = (y + width / 2, width, wide)
            y += width + PITCH - TRACK
            before = wide
        self.channels.append(tracks)
        self.y = y + 0.45
        return len(self.channels) - 1

    def connect(self, x, y, net, channel, width=STRIPE):
        """A met1 stripe from (x, y) to the net's track in the channel."""
        track, band, wide = self.channels[channel][net]
        if wide:
            self.box("met1", x - width / 2, y, x + width / 2, track + (band if track > y else -band) / 2)
            self.stack(x - width / 2, track - band / 2, x + width / 2, track + band / 2)
        else:
            self.box("met1", x - width / 2, y, x + width / 2, track + (0.16 if track > y else -0.16))
            self.square("via", x, track, 0.15)
        self.vias[channel, net].append((x - max(width / 2, 0.2), x + max(width / 2, 0.2)))

    def contact(self, x, y, poly=True):
        """Poly pad or li up to met1 at one point."""
        if poly:
            self.square("poly", x, y, PAD)
            self.square("licon", x, y, 0.17)
            self.square("npc", x, y, 0.37)
            self.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        self.square("mcon", x, y, 0.17)
        self.box("met1", x - STRIPE / 2, y - 0.145, x + STRIPE / 2, y + 0.145)

    def finish(self, ports):
        """Spines for nets on more than one channel, tracks, labels and the boundary.

        A net whose every track is heavy gets a met4 spine over its own terminals; others get a
        met1 spine at the right of the core.
        """
        seen = defaultdict(set)
        for channel, net in self.vias:
            seen[net].add(channel)
        shared = [net for net in seen if len(seen[net]) > 1]
        heavy = {net for net in shared if all(self.channels[channel][net][2] for channel in seen[net])}
        start = self.right + 1.0
        spines = {net: start + PITCH * k for k, net in enumerate(net for net in shared if net not in heavy)}
        taken = []
        for net in sorted(heavy, key=lambda net: min(seen[net])):
            ends = [end for channel in seen[net] for end in self.vias[channel, net]]
            want = round(sum(a + b for a, b in ends) / len(ends) / 2 / 0.005) * 0.005
            ys = [self.channels[channel][net][0] for channel in seen[net]]
            low, high = min(ys) - HEAVY, max(ys) + HEAVY
            x = min((want + SLOT * k for k in range(-200, 201) if all(
                abs(want + SLOT * k - other) >= SLOT or high < bottom or low > top for other, bottom, top in taken)),
                key=lambda x: abs(x - want))
            taken.append((x, low, high))
            spines[net] = x
        for (channel, net), ends in self.vias.items():
            y, band, wide = self.channels[channel][net]
            if net in spines:
                x = spines[net]
                if net in heavy:
                    ends = ends + [(x - HEAVY / 2, x + HEAVY / 2)]
                    self.array("via3", x - HEAVY / 2, y - band / 2, x + HEAVY / 2, y + band / 2, 0.2, 0.2, 0.09, 0.09)
                elif wide:
                    ends = ends + [(x - 0.2, x + 0.2)]
                    self.stack(x - 0.15, y - band / 2, x + 0.15, y + band / 2)
                else:
                    ends = ends + [(x - 0.2, x + 0.2)]
                    self.square("via", x, y, 0.15)
            self.box("met3" if wide else "met2", min(a for a, _ in ends) - 0.1, y - band / 2,
                     max(b for _, b in ends) + 0.1, y + band / 2)
        for net, x in spines.items():
            tracks = [self.channels[channel][net] for channel in seen[net]]
            low = min(y - max(band / 2, 0.16) for y, band, _ in tracks)
            high = max(y + max(band / 2, 0.16) for y, band, _ in tracks)
            if net in heavy:
                self.box("met4", x - HEAVY / 2, low, x + HEAVY / 2, high)
            else:
                self.box("met1", x - 0.15, low, x + 0.15, high)
        for net in ports:
            if net in spines and net not in heavy:
                y = min(self.channels[channel][net][0] for channel in seen[net])
                self.cell.shapes(self.layer["met1_label"]).insert(db.DText(net, spines[net], y))
            elif seen[net]:
                channel = min(seen[net])
                y, _, wide = self.channels[channel][net]
                self.cell.shapes(self.layer["met3_label" if wide else "met2_label"]).insert(
                    db.DText(net, max(b for _, b in self.vias[channel, net]) - 0.2, y))
            else:
                raise SystemExit(f"port {net} is not drawn")
        extent = self.cell.dbbox()
        self.box("boundary", extent.left, extent.bottom, extent.right, extent.top)

    # devices

    def mos(self, x0, y0, length, width, tokens, lvt, tags=None, stacks=False, sd=SD):
        """One diffusion: tokens alternate source or drain nets and gate nets, from the left.

        The first gate net is joined by a poly bar below the diffusion with its pad at the left end,
        the second by a bar above with its pad at the right end. With stacks, every vssa strip is
        also joined through via stacks to a met3 sheet above. Strips of sd 0.6 or more get two
        columns of contacts. Returns [(x, y, net, stripe width)] to connect.
        """
        strips, gates = tokens[0::2], tokens[1::2]
        right = x0 + len(gates) * length + len(strips) * sd
        columns = [-0.17, 0.17] if sd >= 0.6 else [0]
        self.box("diff", x0, y0, right, y0 + width)
        self.box("nsdm", x0 - 0.125, y0 - 0.125, right + 0.125, y0 + width + 0.125)
        if lvt:
            self.box("lvtn", x0 - 0.18, y0 - 0.18, right + 0.18, y0 + width + 0.18)
        found = []
        for k, net in enumerate(strips):
            x = x0 + sd / 2 + k * (length + sd)
            self.box("li", x + columns[0] * 36 / 34 - 0.085, y0, x + columns[-1] * 36 / 34 + 0.085, y0 + width)
            for offset in columns:
                self.column("licon", x + offset, y0 + 0.08, y0 + width - 0.08, 0.17, 0.17)
                self.column("mcon", x + offset * 36 / 34, y0 + 0.08, y0 + width - 0.08, 0.17, 0.19)
            found.append((x, y0, net, sd - 0.1 if len(columns) > 1 else STRIPE))
            for level in range(3 if stacks and net == "vssa" else 0):
                y = y0 + width * (level + 1) / 4
                self.square("via", x, y, 0.15)
                self.square("met2", x, y, 0.4)
                self.square("via2", x, y, 0.2)

        # gates and their bars
        bars = list(dict.fromkeys(gates))
        if len(bars) > 2:
            raise SystemExit(f"more than two gate nets in one device: {bars}")
        low, high = y0 - BAR_GAP - PAD, y0 + width + BAR_GAP + PAD
        ends = defaultdict(list)
        for k, net in enumerate(gates):
            x = x0 + sd + k * (length + sd)
            tag = tags[k] if tags else None
            if net == bars[0]:
                self.box("poly", x, low, x + length, y0 + width + 0.13, tag)
            else:
                self.box("poly", x, y0 - 0.13, x + length, high, tag)
            ends[net] += [x, x + length]
        pad = x0 - 0.6
        self.box("poly", pad - PAD / 2, low, max(ends[bars[0]]), low + PAD)
        self.contact(pad, low + PAD / 2)
        found.append((pad, low + PAD / 2, bars[0], STRIPE))
        if len(bars) == 2:
            pad = right + 0.6
            self.box("poly", min(ends[bars[1]]), high - PAD, pad + PAD / 2, high)
            self.contact(pad, high - PAD / 2)
            found.append((pad, high - PAD / 2, bars[1], STRIPE))
        return found

    def resistor(self, x, y, width, length):
        """A res_high_po body from y to y + length, centred on x, with its two contact heads.

        Returns the bottom and top contact points.
        """
        self.box("poly", x - width / 2, y - HEAD, x + width / 2, y + length + HEAD)
        self.box("polyres", x - width / 2, y, x + width / 2, y + length)
        slots = int((width - 0.6) / 0.71) + 1
        for bottom in (y - HEAD, y + length - 0.08):
            for k in range(slots):
                slot = x + (k - (slots - 1) / 2) * 0.71
                self.box("licon", slot - 0.095, bottom + 0.08, slot + 0.095, bottom + 2.08)
            self.box("li", x - width / 2, bottom, x + width / 2, bottom + 2.16)
            for k in range(int((width - 0.3) / 0.36)):
                self.column("mcon", x + (k - (int((width - 0.3) / 0.36) - 1) / 2) * 0.36, bottom, bottom + 2.16, 0.17, 0.19)
            self.box("met1", x - width / 2 + 0.03, bottom, x + width / 2 - 0.03, bottom + 2.16)
        return (x, y - HEAD / 2), (x, y + length + HEAD / 2)

    # rows

    def mos_row(self, devices, width=None, tracks=0, stacks=False, sd=SD, heavy=()):
        """A row of devices [(x left, length, width, tokens, lvt, tags)] with a tap strip and its channel above.

        A width and a count of tracks give rows of one array the same height, with their diffusion
        centres at one place in it, so that the array stays symmetric.
        """
        width = width or max(device[2] for device in devices)
        centre = self.y + 0.4 + BAR_GAP + PAD + width / 2
        found = []
        for x, length, each, tokens, lvt, tags in devices:
            found += self.mos(x, centre - each / 2, length, each, tokens, lvt, tags, stacks, sd)

        # substrate tap above the row, joined to vssa at its right end
        left = min(device[0] for device in devices) - 1.0
        right = max(x + width_of(tokens, length, sd) for x, length, _, tokens, _, _ in devices) + 1.2
        tap = centre + width / 2 + BAR_GAP + PAD + 0.35
        self.box("tap", left, tap, right + 0.3, tap + 0.41)
        self.box("psdm", left - 0.125, tap - 0.125, right + 0.425, tap + 0.535)
        self.box("li", left, tap + 0.12, right + 0.3, tap + 0.29)
        for k in range(int((right - left) / 0.5)):
            self.square("licon", left + 0.25 + 0.5 * k, tap + 0.205, 0.17)
        self.contact(right, tap + 0.205, poly=False)
        found.append((right, tap + 0.205, "vssa", STRIPE))

        self.y = tap + 0.41 + 0.3
        top = self.y + 0.7 + PITCH * tracks
        channel = self.channel((net for _, _, net, _ in found), heavy)
        for x, y, net, stripe in found:
            self.connect(x, y, net, channel, stripe)
        self.y = max(self.y, top)

    def resistor_rows(self, rows, width, length, heavy):
        """Rows of resistors [[(x, bottom net, top net)]], with a channel below, between and above them.

        In a channel between two rows the lower row's straps run left of each head's middle and the
        upper row's right of it, so that both reach the one channel. A strap is never wider than
        its head less 0.2 um, so that narrow resistors side by side keep their straps apart.
        """
        strap = min(STRAP, width - 0.2)
        channel = self.channel((bottom for _, bottom, _ in rows[0]), heavy)
        for k, row in enumerate(rows):
            y = self.y + 0.6 + HEAD
            for x, bottom, _ in row:
                self.resistor(x, y, width, length)
                self.connect(x + (width / 4 if k else 0), y - HEAD / 2, bottom, channel, strap)
            left, right = min(x for x, _, _ in row) - width / 2, max(x for x, _, _ in row) + width / 2
            for layer, margin in (("rpm", 0.2), ("psdm", 0.2), ("npc", 0.095)):
                self.box(layer, left - margin, y - HEAD - margin, right + margin, y + length + HEAD + margin)
            self.y = y + length + HEAD + 0.6
            upper = rows[k + 1] if k + 1 < len(rows) else []
            channel = self.channel([top for _, _, top in row] + [bottom for _, bottom, _ in upper], heavy)
            for x, _, top in row:
                self.connect(x - (width / 4 if upper else 0), y + length + HEAD / 2, top, channel, strap)

def alternate(drain, gate, source, fingers):
    """Tokens of one device of several fingers, drains at the ends."""
    tokens = [drain]
    for k in range(fingers):
        tokens += [gate, source if k % 2 == 0 else drain]
    return tokens


def main():
    ports, core = subcircuit("dac_core")
    units = {name: nodes for name, kind, nodes, _ in core if kind == "unit_cell"}
    _, unit_devices = subcircuit("unit_cell")
    source = next(sizes for name, _, _, sizes in unit_devices if name == "xmsource")
    cascode = next(sizes for name, _, _, sizes in unit_devices if name == "xmcascode")
    _, pair_devices = subcircuit("thermo_switch")
    thermo = pair_devices[0][3]
    _, arm_devices = subcircuit("ladder_switch")
    arm = arm_devices[0][3]
    ladder_name, ladder_nets = instance_of("dac_core", "r2r_ladder")
    _, ladder = subcircuit("r2r_ladder")
    drawing = Drawing()

    def net(name):
        """The core's net for a node of the ladder."""
        return ladder_nets.get(name, f"{ladder_name}_{name}")

    # the dummies' gate taps are the chain of resistors that hangs from vdda; the rest is the ladder
    parts = [([net(node) for node in nodes[:2]], sizes) for _, kind, nodes, sizes in ladder if "res_" in kind]
    taps, end = [], "vdda"
    while link := next((part for part in parts if end in part[0] and part not in taps), None):
        taps.append(link)
        end = next(node for node in link[0] if node != end)
    if any(sizes != taps[0][1] for _, sizes in taps):
        raise SystemExit("the gate taps must all be of one size")

    # ladder: every R and 2R segment of one size, interleaved about one centre in four rows
    resistors = [part for part in parts if part not in taps]
    width, length = resistors[0][1]["w"], resistors[0][1]["l"]
    if any(sizes["w"] != width or sizes["l"] != length for _, sizes in resistors):
        raise SystemExit("the ladder resistors must all be of one size to be interleaved")
    touched, by_resistors = Counter(), Counter()
    for _, kind, nodes, _ in ladder:
        touched.update(net(node) for node in nodes)
    for nodes, _ in resistors:
        by_resistors.update(nodes)
    inner = {node for node in by_resistors if by_resistors[node] == touched[node] and node not in ladder_nets.values()}

    # each R or 2R is strings of two segments that meet at an inner node, one segment a half of the array
    strings = defaultdict(list)
    for nodes, _ in resistors:
        middle = [node for node in nodes if node in inner]
        if len(middle) != 1:
            raise SystemExit(f"a ladder segment from {nodes[0]} to {nodes[1]} is not half of a string of two")
        strings[middle[0]].append(next(node for node in nodes if node != middle[0]))
    pairs = []
    for middle, ends in strings.items():
        lows, highs = [end for end in ends if end == ends[0]], [end for end in ends if end != ends[0]]
        pairs += [[(low, middle), (middle, high)] for low, high in zip(lows, highs)]

    # first segments fill the lower two rows in order, kept together by their low node so that its
    # strap is short, and each second segment sits at the point-mirror place in the upper two rows
    lows = list(dict.fromkeys(first[0] for first, _ in pairs))
    pairs.sort(key=lambda pair: lows.index(pair[0][0]))
    pitch, columns = width + GAP, len(pairs) // 2
    rows = [[(pitch * (columns + 1) / 2 * side, "vssa", "vssa") for side in (-1, 1)] for _ in range(4)]
    for k, (first, second) in enumerate(pairs):
        row, column = divmod(k, columns)
        x = pitch * (column - (columns - 1) / 2)
        rows[row].append((x, *first))
        rows[3 - row].append((-x, *second))
    heavy = {net(node) for _, _, nodes, _ in ladder for node in nodes} - {"vdda", "vssa"}
    heavy |= {nodes[3] for _, kind, nodes, _ in core if kind == "ladder_switch"}
    drawing.resistor_rows([sorted(row) for row in rows], width, length, heavy)

    # always-on dummy switches of the ladder
    devices = []
    for name, kind, nodes, sizes in ladder:
        if "fet" in kind:
            drain, gate, source_node = (net(node) for node in nodes[:3])
            fingers = int(sizes.get("nf", 1))
            devices.append((sizes["l"], sizes["w"] / fingers, alternate(drain, gate, source_node, fingers), "lvt" in kind, None))
    drawing.mos_row(spread(devices, LADDER_SD), sd=LADDER_SD, heavy=heavy)

    # gate taps in one row, turned alternately so that each joint is one head-to-head strap
    tap_width, tap_length = taps[0][1]["w"], taps[0][1]["l"]
    row, low = [], "vdda"
    for k, (nodes, _) in enumerate(taps):
        high = next(node for node in nodes if node != low)
        x = (tap_width + GAP) * (k - (len(taps) - 1) / 2)
        row.append((x, low, high) if k % 2 == 0 else (x, high, low))
        low = high
    drawing.resistor_rows([row], tap_width, tap_length, heavy)

    # ladder switch pairs: out device, arm in the middle, dump device
    arms = [(nodes, sizes) for name, kind, nodes, sizes in core if kind == "ladder_switch"]
    devices = []
    for (gp, gn, node, obus, dbus, _), _ in arms:
        fingers = int(arm["nf"])
        if fingers != 1:
            raise SystemExit("the ladder pair is drawn for one finger a device")
        devices.append((arm["l"], arm["w"], [obus, gp, node, gn, dbus], True, None))
    drawing.mos_row(spread(devices, LADDER_SD), sd=LADDER_SD, heavy=heavy)

    # unit array: dummy row, half the source rows, cascode rows, the other half, dummy row
    order = sorted(units, key=lambda name: int(re.sub(r"\D", "", name)))
    source_rows, cascode_rows = unit_rows(source["nf"]), unit_rows(cascode["nf"])
    source_width, cascode_width = source["w"] / source["nf"], cascode["w"] / cascode["nf"]
    element = 2 * source["l"] + 2 * SD
    vbn, vbc = units[order[0]][1], units[order[0]][2]

    def place(row, offset):
        """The unit of each of 16 columns in one row, mirrored about the middle."""
        half = [order[column ^ ((3 * row + offset) % 8)] for column in range(8)]
        return half + half[::-1]

    def source_row(row):
        tokens, tags = ["vssa", "vssa", "vssa"], ["dummy"]
        for name in place(row, 0):
            tokens += [vbn, f"{name}_mid", vbn, "vssa"]
            tags += [f"{name} source"] * 2
        tokens += ["vssa", "vssa"]
        tags += ["dummy"]
        return [(-width_of(tokens, source["l"]) / 2, source["l"], source_width, tokens, False, tags)]

    def dummy_row():
        tokens = ["vssa"] * len(source_row(0)[0][3])
        return [(-width_of(tokens, source["l"]) / 2, source["l"], source_width, tokens, False, ["dummy"] * (len(tokens) // 2))]

    def cascode_row(row):
        islands = []
        for column, name in enumerate(["dummy"] + place(row, 1) + ["dummy"]):
            centre = element * (column - 8.5)
            if name == "dummy":
                tokens, tags = ["vssa", "vssa", "vssa", "vssa", "vssa"], ["dummy"] * 2
            else:
                drain = units[name][0]
                tokens, tags = [f"{name}_mid", vbc, drain, vbc, f"{name}_mid"], [f"{name} cascode"] * 2
            islands.append((centre - width_of(tokens, cascode["l"]) / 2, cascode["l"], cascode_width, tokens, False, tags))
        return islands

    rows = [dummy_row()] + [source_row(k) for k in range(source_rows // 2)] + [cascode_row(k) for k in range(cascode_rows)]
    rows += [source_row(k) for k in range(source_rows // 2, source_rows)] + [dummy_row()]

    # one height for the source and cascode rows, with room for the most tracks of any of them
    tracks = max(len({net for device in devices for net in device[3]} | {"vssa"}) for devices in rows[1:-1])

    # the sources return their current through a met3 sheet over the array, so that every unit
    # sees the same ground to well under a millivolt
    bottom = drawing.y
    for k, devices in enumerate(rows):
        if k in (0, len(rows) - 1):
            drawing.mos_row(devices, stacks=True)
        else:
            drawing.mos_row(devices, max(source_width, cascode_width), tracks, stacks=True)
    reach = max(abs(x + side * width_of(tokens, length)) for devices in rows for x, length, _, tokens, _, _ in devices for side in (0, 1))
    drawing.box("met3", -reach, bottom, reach, drawing.y)
    drawing.cell.shapes(drawing.layer["met3_label"]).insert(db.DText("vssa", 0, (bottom + drawing.y) / 2))

    # thermometer switch pairs, each mirrored about its middle source strip
    if int(thermo["nf"]) % 2:
        raise SystemExit("the thermometer pair is drawn for an even nf")
    devices = []
    for name, kind, nodes, _ in core:
        if kind == "thermo_switch":
            gp, gn, node, out, dump, _ = nodes
            half = int(thermo["nf"]) // 2
            tokens = [node]
            for k in range(2 * int(thermo["nf"])):
                outer = k < half or k >= 2 * int(thermo["nf"]) - half
                tokens += [gp if outer else gn, (out if outer else dump) if k % 2 == 0 else node]
            devices.append((thermo["l"], thermo["w"] / thermo["nf"], tokens, True, None))
    drawing.mos_row(spread(devices))

    drawing.finish(ports)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(GDS))
    box = drawing.cell.dbbox()
    print(f"dac_core: {box.width():.2f} x {box.height():.2f} um, {GDS.relative_to(ROOT)}")


def unit_rows(fingers):
    """Rows of the unit array for one device: two fingers an element, two elements a unit in each row."""
    if fingers % 4:
        raise SystemExit(f"nf={fingers:g} does not split into rows of two two-finger elements a unit")
    return int(fingers) // 4


def width_of(tokens, length, sd=SD):
    return len(tokens[1::2]) * length + len(tokens[0::2]) * sd


def spread(devices, sd=SD):
    """Devices [(length, width, tokens, lvt, tags)] side by side, centred on x = 0."""
    sizes = [width_of(tokens, length, sd) for length, _, tokens, _, _ in devices]
    x = -(sum(sizes) + ISLAND_GAP * (len(sizes) - 1)) / 2
    placed = []
    for size, (length, width, tokens, lvt, tags) in zip(sizes, devices):
        placed.append((x, length, width, tokens, lvt, tags))
        x += size + ISLAND_GAP
    return placed


if __name__ == "__main__":
    main()
