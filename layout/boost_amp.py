"""Draw the boost amplifier, boost_amp, into build/layout/boost_amp.gds with klayout.db.

Device sizes and nets are read from cells/boost_amp.spice. Rows of devices are right-aligned, each
with its taps and a channel of met2 tracks above it; nets on more than one channel meet on met1
spines at the right edge, where the six ports are labelled.
"""

import sys
from collections import defaultdict
from pathlib import Path

from devices import BAR_GAP, HEAD, ISLAND_GAP, PAD, ROOT, SD, STRIPE, WELL, Cell, subcircuit, width_of

GDS = ROOT / "build" / "layout" / "boost_amp.gds"

# wiring, um
TRACK = 0.3
PITCH = 0.5
POWER = {"vdda": 1.0, "vssa": 1.0}     # met1 spines of the supplies; their met2 tracks are 0.6
GROUP_GAP = 4.5                        # islands in wells of different nets, nwells 1.6 apart
PART_GAP = 2.5                         # capacitors and resistors side by side

# fast nets keep this much more room to their neighbours on tracks and spines, and take the
# spines nearest the devices
FAST = ("first", "dl", "foldl", "foldr", "ccz", "out", "fsg")
ROOM = 0.4

# a plate's tab reaches this far below its capacitor, so that the top plate's met3 landing keeps
# 1.2 um from the bottom plate and 1.34 um from capm
TAB = 2.6


class Drawing(Cell):
    def __init__(self, elements):
        super().__init__("boost_amp")
        self.elements = {name: (kind, nodes, sizes) for name, kind, nodes, sizes in elements}
        self.y = 0.0
        self.channels = []                    # {net: (track y, width)}
        self.vias = defaultdict(list)         # (channel, net): [(x1, x2)]

    # devices and their fingers

    def chain(self, names, pattern, outer="drain", tag=False, rows=1):
        """One diffusion of fingers of the devices in names, in the order pattern gives ("ABBA" for
        names[0], names[1], names[1], names[0]), holding 1/rows of each device's fingers.
        Neighbouring fingers share their strip, so a pattern can only change device at a strip
        that both share."""
        kinds = [self.elements[name] for name in names]
        if len({(kind, sizes["l"], sizes["w"] / sizes["nf"]) for kind, _, sizes in kinds}) > 1:
            raise SystemExit(f"{', '.join(names)} differ in model or finger size and cannot share a diffusion")
        kind, _, sizes = kinds[0]
        fingers = [names["ABCD".index(letter)] for letter in pattern]
        for name, (_, _, each) in zip(names, kinds):
            if fingers.count(name) * rows != each["nf"]:
                raise SystemExit(f"{name} has nf={each['nf']:g}, not {fingers.count(name) * rows} fingers")
        for first in (outer, "source" if outer == "drain" else "drain"):
            drain, _, source, _ = self.elements[fingers[0]][1]
            tokens = [drain if first == "drain" else source]
            for name in fingers:
                drain, gate, source, _ = self.elements[name][1]
                if tokens[-1] not in (drain, source):
                    break
                tokens += [gate, source if tokens[-1] == drain else drain]
            else:
                return sizes["l"], sizes["w"] / sizes["nf"], tokens, "lvt" in kind, fingers if tag else None
        raise SystemExit(f"no strip order fits {pattern} for {', '.join(names)}")

    def single(self, name, outer=None):
        """One device alone, sources at both ends for an even nf unless outer says otherwise."""
        fingers = int(self.elements[name][2]["nf"])
        return self.chain([name], "A" * fingers, outer or ("source" if fingers % 2 == 0 else "drain"))

    # channels and wiring

    def channel(self, nets):
        """Open a channel at the cursor, one met2 track a net."""
        tracks, y = {}, self.y + 0.25
        for net in dict.fromkeys(nets):
            width = 0.6 if net in POWER else TRACK
            room = ROOM if net in FAST else 0.0
            y += room
            tracks[net] = (y + width / 2, width)
            y += width + PITCH - TRACK + room
        self.channels.append(tracks)
        self.y = y + 0.45
        return len(self.channels) - 1

    def connect(self, x, y, net, channel, width=STRIPE):
        """A met1 stripe from (x, y) to the net's track in the channel."""
        track, _ = self.channels[channel][net]
        self.box("met1", x - width / 2, y, x + width / 2, track + (0.16 if track > y else -0.16))
        self.square("via", x, track, 0.15)
        self.vias[channel, net].append((x - max(width / 2, 0.2), x + max(width / 2, 0.2)))

    def finish(self, ports):
        """Spines for nets on more than one channel and for the ports, tracks, pin labels and the boundary."""
        seen = defaultdict(list)
        for channel, net in self.vias:
            seen[net].append(channel)
        missing = [net for net in ports if net not in seen]
        if missing:
            raise SystemExit(f"ports not drawn: {', '.join(missing)}")
        inner = [net for net in seen if len(seen[net]) > 1 and net not in ports]
        shared = [net for net in inner if net in FAST] + [net for net in inner if net not in FAST]
        shared += [net for net in ports if net in FAST] + [net for net in ports if net not in FAST]
        spines, x = {}, self.right + 1.0
        for net in shared:
            width, room = POWER.get(net, TRACK), ROOM if net in FAST else 0.0
            spines[net] = (x + room + width / 2, width)
            x += width + PITCH - TRACK + 2 * room
        for (channel, net), ends in self.vias.items():
            y, band = self.channels[channel][net]
            if net in spines:
                middle, width = spines[net]
                ends = ends + [(middle - max(width / 2, 0.2), middle + max(width / 2, 0.2))]
                self.array("via", middle - width / 2, y - band / 2, middle + width / 2, y + band / 2, 0.15, 0.17, 0.055, 0.085)
            self.box("met2", min(a for a, _ in ends) - 0.1, y - band / 2, max(b for _, b in ends) + 0.1, y + band / 2)
        for net, (middle, width) in spines.items():
            tracks = [self.channels[channel][net] for channel in seen[net]]
            low = min(y - max(band / 2, 0.16) for y, band in tracks)
            high = max(y + max(band / 2, 0.16) for y, band in tracks)
            self.box("met1", middle - width / 2, low, middle + width / 2, high)
            if net in ports:
                self.label("met1", net, middle, high - 0.1)
        self.outline()

    # rows

    def row(self, groups, extra=()):
        """One row of islands [(length, finger width, tokens, lvt, tags, dummies)] in groups
        [(well net, islands)], right-aligned on x = 0, with a tap strip for each group and the row's
        channel above. A group with a well net is pmos, with one nwell over its islands and its n
        tap; one with None is nmos, with a substrate tap on vssa. The channel gets tracks for the
        nets in extra too. Returns the channel."""
        width = max(island[1] for _, islands in groups for island in islands)
        bottom = self.y
        centre = bottom + 0.4 + BAR_GAP + PAD + width / 2
        tap = centre + width / 2 + BAR_GAP + PAD + 0.35

        def span(island):
            length, _, tokens, _, _, dummies = island
            return width_of(tokens, length) + 2 * (length + SD) * dummies

        total = sum(span(island) + ISLAND_GAP for _, islands in groups for island in islands)
        x = -total - GROUP_GAP * (len(groups) - 1) + ISLAND_GAP
        found = []
        for well, islands in groups:
            left = x
            for island in islands:
                length, each, tokens, lvt, tags, dummies = island
                draw = self.dummy_ends if dummies else self.mos
                found += draw(x, centre - each / 2, length, each, tokens, lvt, tags, pmos=well is not None)
                x += span(island) + ISLAND_GAP
            right = x - ISLAND_GAP
            found.append((*self.tap(left - 1.0, right + 1.2, tap, well is not None), well or "vssa", STRIPE))
            if well:
                self.box("nwell", left - 1.0 - WELL, bottom + 0.2, right + 1.5 + WELL, tap + 0.41 + WELL)
            x = right + GROUP_GAP

        self.y = tap + 0.41 + 0.3
        channel = self.channel([net for _, _, net, _ in found] + list(extra))
        for x, y, net, stripe in found:
            self.connect(x, y, net, channel, stripe)
        return channel

    def passives(self, parts):
        """Capacitors and resistors side by side, right-aligned, over a channel that takes all their
        terminals. parts: [("mim", width, length, top net, bottom net) or ("res", width, length,
        bottom net, top net)]; a resistor's top head comes down on a strap beside its body."""
        channel = self.channel(net for part in parts for net in part[3:])
        base = self.y
        sizes = [part[1] + 0.28 if part[0] == "mim" else part[1] + 1.0 for part in parts]
        x = -sum(sizes) - PART_GAP * (len(parts) - 1)
        resistors = []
        for (kind, width, length, first, second), size in zip(parts, sizes):
            if kind == "mim":
                self.capacitor(x + 0.14, base + 0.5 + TAB + 0.14, width, length, first, second, channel)
            else:
                middle, y = x + width / 2, base + 0.6 + HEAD
                low, high = self.resistor(middle, y, width, length)
                if width < 0.66:
                    for head in (y - HEAD, y + length - 0.08):
                        self.column("mcon", middle, head, head + 2.16, 0.17, 0.19)
                self.connect(*low, first, channel)
                strap = middle + width / 2 + 0.6
                self.box("met1", middle, high[1] - 0.13, strap, high[1] + 0.13)
                self.connect(strap, high[1], second, channel)
                resistors.append((middle - width / 2, middle + width / 2, y - HEAD, y + length + HEAD))
            x += size + PART_GAP
        if resistors:
            self.resistor_implants(min(r[0] for r in resistors), max(r[1] for r in resistors),
                                   min(r[2] for r in resistors), max(r[3] for r in resistors))

    def capacitor(self, x, y, width, length, top, bottom, channel):
        """A MIM capacitor with capm's lower left corner at (x, y), both plates brought down on tabs
        to met1 and on to the channel below: the bottom plate's at its left, the top plate's at its right."""
        plate, _ = self.mim(x, y, width, length)
        low = plate[1] - TAB
        self.box("met3", x + 0.4, low, x + 1.4, plate[1])
        self.box("met4", x + width - 1.4, low, x + width - 0.4, y + 1.0)
        self.array("via3", x + width - 1.4, low, x + width - 0.4, low + 0.8, 0.2, 0.2, 0.09, 0.09)
        self.box("met3", x + width - 1.4, low, x + width - 0.4, low + 0.8)
        for left, net in ((x + 0.4, bottom), (x + width - 1.4, top)):
            self.box("met1", left, low, left + 1.0, low + 0.8)
            self.stack(left, low, left + 1.0, low + 0.8)
            self.connect(left + 0.5, low + 0.4, net, channel, 0.8)

    def capacitor_under(self, x, width, length, top, bottom, channel):
        """A MIM capacitor below a channel, over the rows under it, from x on: both plates are
        brought up on met3 and met4 tabs and down through via2 onto their nets' tracks."""
        tracks = self.channels[channel]
        y = min(tracks[top][0] - tracks[top][1] / 2, tracks[bottom][0] - tracks[bottom][1] / 2) - TAB - 1.0 - length
        plate, _ = self.mim(x, y, width, length)
        for left, net in ((x + 0.4, bottom), (x + width - 1.4, top)):
            track, band = tracks[net]
            self.array("via2", left, track - band / 2, left + 1.0, track + band / 2, 0.2, 0.2, 0.085, 0.045)
            self.vias[channel, net].append((left, left + 1.0))
        track, band = tracks[bottom]
        self.box("met3", x + 0.4, plate[3], x + 1.4, track + band / 2 + 0.07)
        track, band = tracks[top]
        land = track - band / 2 - 1.0
        self.box("met4", x + width - 1.4, y + length - 1.0, x + width - 0.4, land + 0.8)
        self.array("via3", x + width - 1.4, land, x + width - 0.4, land + 0.8, 0.2, 0.2, 0.09, 0.09)
        self.box("met3", x + width - 1.4, land, x + width - 0.4, track + band / 2 + 0.07)


def main(path=GDS):
    ports, elements = subcircuit("boost_amp")
    drawing = Drawing(elements)
    chain, single = drawing.chain, drawing.single

    def dummies(island):
        return (*island, True)

    def plain(island):
        return (*island, False)

    def fingers(name):
        return int(drawing.elements[name][2]["nf"])

    def side_by_side(first, second):
        return "A" * fingers(first) + "B" * fingers(second)

    def interleaved(count):
        if count % 2:
            raise SystemExit(f"a common-centroid row of ABBA needs an even count of fingers, not {count}")
        return "ABBA" * (count // 2)

    # servo pair: two rows of half the fingers, the second the first with XA1 and XA2 exchanged, so
    # that both rows together are centred; an odd count in a row starts with XA1 and ends with XA2
    half = fingers("xa1") // 2
    servo = "A" + "BBAA" * (half // 2) + "B" if half % 2 else interleaved(half)
    for pattern, extra in ((servo, []), (servo.translate(str.maketrans("AB", "BA")), ["vssa"])):
        channel = drawing.row([("atail", [dummies(chain(["xa1", "xa2"], pattern, tag=True, rows=2))])], extra)

    # XCT over the servo pair, its bottom plate on vssa, the quiet node, which also shields the
    # pair; trim, the servo's integrating node, has the top plate
    _, (top, bottom), sizes = drawing.elements["xct"]
    drawing.capacitor_under(drawing.cell.dbbox().left + 1.0, sizes["w"], sizes["l"], top, bottom, channel)

    # servo load in common centroid, and the start-up devices
    drawing.row([(None, [dummies(chain(["xal", "xar"], interleaved(fingers("xal")), tag=True))]
                  + [plain(single(name)) for name in ("xkn", "xka", "xkb", "xkc", "xks")])])

    # nmos bias
    drawing.row([(None, [plain(single(name)) for name in ("xmsn", "xmpn", "xmqn", "xmny", "xmnz")])])

    # tail source, trim pair and input pair, each pair in its own well, then the fold mirror and
    # nmos cascodes, so that the fold nodes stay on one channel
    drawing.row([("vdda", [plain(single("xmt"))]),
                 ("ttail", [plain(chain(["xtl", "xtr"], side_by_side("xtl", "xtr"), "source", tag=True))]),
                 ("tail", [dummies(chain(["xm1", "xm2"], interleaved(fingers("xm1")), tag=True))]),
                 (None, [plain(chain(["xmfl", "xmfr"], side_by_side("xmfl", "xmfr"), tag=True))]
                  + [plain(chain([name], "A" * fingers(name), "source", tag=True)) for name in ("xmcl", "xmcr")])])

    # servo tail sources, top sources and pmos cascodes
    tops = chain(["xmtl", "xmtr"], side_by_side("xmtl", "xmtr"), "source", tag=True)
    drawing.row([("vdda", [plain(single(name)) for name in ("xmat", "xmtt")] + [plain(tops)]
                  + [plain(chain([name], "A" * fingers(name), "source", tag=True)) for name in ("xmpl", "xmpr")])])

    # pmos bias and follower, the follower's current source, and the follower device in a well of
    # its own on out, nearest the spines
    drawing.row([("vdda", [plain(single(name)) for name in ("xkp", "xmb", "xmsp", "xmnp", "xmqd", "xmpy", "xmfd", "xmfs")]),
                 (None, [plain(single("xmfn"))]),
                 ("out", [plain(single("xmf", "drain"))])])

    def part(name):
        kind, nodes, sizes = drawing.elements[name]
        return ("mim" if "cap_mim" in kind else "res", sizes["w"], sizes["l"], nodes[0], nodes[1])

    # capacitors, top plate first as in the schematic, and the resistors
    passives = [
        # XCC: bottom plate on inp, the dump bus, whose own capacitance and the loop that holds it
        # make the plate's parasitic harmless there, while on ccz it would load the compensation
        part("xcc"),
        part("xra1"), part("xra2"), part("xrz"),
    ]
    drawing.passives(passives)

    drawing.finish(ports)
    drawing.write(path)


if __name__ == "__main__":
    main(Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else GDS)
