"""Draw the converter core, dac_core, into build/layout/dac_core.gds with klayout.db.

Device sizes and the ladder's connections are read from the subcircuits in cells/, so the
drawing follows the schematic. Every row of devices sends its contacts on met1 to a channel of
tracks beside it, and spines join a net's tracks across channels.
"""

import re
import sys
from collections import Counter, defaultdict
from pathlib import Path

from devices import (BAR_GAP, HEAD, PAD, ROOT, SD, STRIPE, Cell, alternate, instance_of, spread, subcircuit,
                     width_of)

GDS = ROOT / "build" / "layout" / "dac_core.gds"

# wiring, um
TRACK = 0.3          # met2 track width
PITCH = 0.5          # track and spine pitch
GAP = 0.6            # between resistor bodies

# the output currents of up to seven units meet on these tracks
WIDE = {"iout": 1.5, "dump": 1.5}

# ladder nets are carried on met3 tracks and met4 spines of this width, since a few ohms of wire
# in an arm are a visible error in its weight
HEAVY = 1.6
SLOT = 2.0           # pitch of met4 spines
LADDER_SD = 0.9      # wider source and drain strips on the ladder switches, for the same reason
STRAP = 2.0          # met1 from a resistor head down to its track


class Drawing(Cell):
    def __init__(self):
        super().__init__("dac_core")
        self.y = 0.0
        self.channels = []                    # {net: track y}
        self.vias = defaultdict(list)         # (channel, net): [x]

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
        # by first channel and then by name, never in a set's order, which follows the string-hash seed
        for net in sorted(heavy, key=lambda net: (min(seen[net]), net)):
            ends = [end for channel in sorted(seen[net]) for end in self.vias[channel, net]]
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
                self.label("met1", net, spines[net], y)
            elif seen[net]:
                channel = min(seen[net])
                y, _, wide = self.channels[channel][net]
                self.label("met3" if wide else "met2", net, max(b for _, b in self.vias[channel, net]) - 0.2, y)
            else:
                raise SystemExit(f"port {net} is not drawn")
        self.outline()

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
        found.append((*self.tap(left, right, tap), "vssa", STRIPE))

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
            self.resistor_implants(left, right, y - HEAD, y + length + HEAD)
            self.y = y + length + HEAD + 0.6
            upper = rows[k + 1] if k + 1 < len(rows) else []
            channel = self.channel([top for _, _, top in row] + [bottom for _, bottom, _ in upper], heavy)
            for x, _, top in row:
                self.connect(x - (width / 4 if upper else 0), y + length + HEAD / 2, top, channel, strap)

def main(path=GDS):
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
    drawing.label("met3", "vssa", 0, (bottom + drawing.y) / 2)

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
    drawing.write(path)


def unit_rows(fingers):
    """Rows of the unit array for one device: two fingers an element, two elements a unit in each row."""
    if fingers % 4:
        raise SystemExit(f"nf={fingers:g} does not split into rows of two two-finger elements a unit")
    return int(fingers) // 4


if __name__ == "__main__":
    main(Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else GDS)
