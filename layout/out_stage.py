"""Draw the output stage, out_stage, into build/layout/out_stage.gds with klayout.db.

Every size is read from cells/out_stage.spice. Each row sends its contacts on met1 to a channel
of met2 tracks above it, and met3 spines at the right join the tracks and carry the ports to the
top edge.
"""

import sys
from pathlib import Path

from devices import BAR_GAP, HEAD, PAD, ROOT, SD, STRIPE, Cell, alternate, spread, subcircuit, width_of

GDS = ROOT / "build" / "layout" / "out_stage.gds"

# tracks and spines, um; the buses carry up to 1 mA and the outputs up to 2.3 mA
WIDTH = {"vssa": 1.0, "sinko": 0.6, "sinkd": 0.6, "obus": 1.5, "dbus": 1.5, "iout": 3.0, "dump": 3.0}
TRACK = 0.4
SPACE = 0.4
ORDER = ["vssa", "vbn", "vbc", "sinko", "sinkd", "obus", "dbus", "vgo", "vgd", "iout", "dump", "vdda"]

# spines from the left; the vssa spine parts the buses, and each bus has like neighbours
SPINES = ["vbn", "vbc", "sinko", "vgo", "obus", "vssa", "dbus", "vgd", "sinkd", "iout", "dump", "vdda"]

BUS_SD = 0.7         # wider strips on the bus cascodes, for two columns of contacts and 0.6 um stripes
DUMMIES = 2          # dummy fingers at each end of a row
STRAP = 6.0          # met1 from each head of the load to its track


class Drawing(Cell):
    def __init__(self):
        super().__init__("out_stage")
        self.y = 0.0
        self.tracks = []                      # [net, y, width, [(left, right) of each stripe]]

    def channel(self, nets):
        """One track a net above the cursor, in the order of ORDER; {net: index in self.tracks}."""
        found, y = {}, self.y + 0.3
        for net in sorted(dict.fromkeys(nets), key=ORDER.index):
            width = WIDTH.get(net, TRACK)
            found[net] = len(self.tracks)
            self.tracks.append([net, y + width / 2, width, []])
            y += width + SPACE
        self.y = y - SPACE + 0.3
        return found

    def connect(self, x, y, net, channel, width=STRIPE):
        """A met1 stripe from (x, y) to the net's track in the channel, with vias over the crossing."""
        _, track, band, ends = self.tracks[channel[net]]
        reach = max(band / 2, 0.16)
        self.box("met1", x - width / 2, y, x + width / 2, track + (reach if track > y else -reach))

        # vias only where no earlier stripe on this track has its own
        spans = [(x - width / 2, x + width / 2)]
        for left, right in ends:
            spans = [piece for start, end in spans for piece in ((start, min(end, left - 0.2)), (max(start, right + 0.2), end))
                     if piece[1] - piece[0] > STRIPE - 0.001]
        for start, end in spans:
            self.array("via", start, track - band / 2, end, track + band / 2, 0.15, 0.17, 0.055, 0.085)
        ends.append((x - width / 2, x + width / 2))

    def row(self, devices, sd):
        """Devices [(x, length, width, tokens, lvt, tags)] on one centre line, a tap strip and a channel above."""
        width = max(device[2] for device in devices)
        centre = self.y + 0.4 + BAR_GAP + PAD + width / 2
        found = []
        for x, length, each, tokens, lvt, tags in devices:
            found += self.mos(x, centre - each / 2, length, each, tokens, lvt, tags, sd=sd)

        # substrate tap above the row
        left = min(device[0] for device in devices) - 1.0
        right = max(x + width_of(tokens, length, sd) for x, length, _, tokens, _, _ in devices) + 1.2
        tap = centre + width / 2 + BAR_GAP + PAD + 0.35
        found.append((*self.tap(left, right, tap), "vssa", STRIPE))

        self.y = tap + 0.71
        channel = self.channel(net for _, _, net, _ in found)
        for x, y, net, stripe in found:
            self.connect(x, y, net, channel, stripe)
        return channel

    def finish(self, ports):
        """A met3 spine a net at the right, ports carried up to the top edge and labelled there."""
        top = self.y
        x = self.right + 1.0
        for net in SPINES:
            tracks = [track for track in self.tracks if track[0] == net]
            if not tracks:
                continue
            width = WIDTH.get(net, TRACK)
            x += width / 2
            low = min(y - band / 2 for _, y, band, _ in tracks) - 0.1
            high = top if net in ports else max(y + band / 2 for _, y, band, _ in tracks) + 0.1
            self.box("met3", x - width / 2, low, x + width / 2, high)
            for _, y, band, ends in tracks:
                self.box("met2", min(left for left, _ in ends) - 0.1, y - band / 2, x + width / 2 + 0.1, y + band / 2)
                self.array("via2", x - width / 2, y - band / 2, x + width / 2, y + band / 2, 0.2, 0.2, 0.085, 0.085)
            if net in ports:
                self.label("met3", net, x, top - 0.3)
            x += width / 2 + SPACE
        missing = [net for net in ports if net not in SPINES or not any(track[0] == net for track in self.tracks)]
        if missing:
            raise SystemExit(f"ports not drawn: {missing}")
        self.outline()


def main(path=GDS):
    ports, elements = subcircuit("out_stage")
    devices = {name: (kind, nodes, sizes) for name, kind, nodes, sizes in elements}
    drawing = Drawing()

    def pair(first, second):
        """Both devices of a matched pair, which must be of one size and share a body."""
        (kind, nodes, sizes), (other, others, other_sizes) = devices[first], devices[second]
        if kind != other or sizes["w"] != other_sizes["w"] or sizes["l"] != other_sizes["l"] or sizes["nf"] != other_sizes["nf"]:
            raise SystemExit(f"{first} and {second} must be of one size to be matched")
        if nodes[3] != others[3]:
            raise SystemExit(f"{first} and {second} must share a body")
        return nodes, others, sizes, "lvt" in kind

    def tag(name):
        return name.removeprefix("xm")

    def mirrored(devices):
        return [(length, width, tokens[::-1], lvt, tags[::-1]) for length, width, tokens, lvt, tags in devices[::-1]]

    def dummy(length, width, body, lvt):
        return (length, width, [body] * (2 * DUMMIES + 1), lvt, ["dummy"] * DUMMIES)

    def sink_row(first, second):
        """nf/2 fingers of both sinks on one diffusion, drains in the order first, second, second, first.

        With an odd count the row starts with a drain of one finger, which lets four rows hold each
        sink's odd count of finger pairs with both centroids exact. A dummy beside that drain
        would be a device on sinko or sinkd, so the dummies at that end are an island of their own."""
        (drain, gate, source, body), others, sizes, lvt = pair(first, second)
        if others[1:3] != [gate, source]:
            raise SystemExit(f"{first} and {second} must share gate and source to share a diffusion")
        fingers, length, width = int(sizes["nf"]) // 2, sizes["l"], sizes["w"] / sizes["nf"]
        drains = range((fingers + 1) % 2, fingers + 1, 2)
        owners = {k: (first, drain) if i % 4 in (0, 3) else (second, others[0]) for i, k in enumerate(drains)}
        tokens, tags = [], []
        for k in range(fingers + 1):
            tokens.append(owners[k][1] if k in owners else source)
            if k < fingers:
                tokens.append(gate)
                tags.append(tag(owners[k if k in owners else k + 1][0]))
        row = []
        if tokens[0] == source:
            tokens, tags = [body, body] * DUMMIES + tokens, ["dummy"] * DUMMIES + tags
        else:
            row.append(dummy(length, width, body, lvt))
        tokens, tags = tokens + [body, body] * DUMMIES, tags + ["dummy"] * DUMMIES
        return row + [(length, width, tokens, lvt, tags)]

    def islands(first, second):
        """Both devices in islands of a few fingers, in the order first, second, second, first and
        mirrored about the middle; the fewest fingers an island that leave an even count of islands."""
        (drain, gate, source, body), (other_drain, other_gate, other_source, _), sizes, lvt = pair(first, second)
        count = int(sizes["nf"])
        fingers = next((f for f in range(2, count + 1) if count % f == 0 and count // f % 2 == 0), None)
        if fingers is None:
            raise SystemExit(f"{first}: nf={count} does not split into an even count of islands")
        length, width = sizes["l"], sizes["w"] / count
        row = [dummy(length, width, body, lvt)]
        total = 2 * count // fingers
        for i in range(total):
            name, tokens = (first, alternate(drain, gate, source, fingers)) if i % 4 in (0, 3) else \
                (second, alternate(other_drain, other_gate, other_source, fingers))
            island = [(length, width, tokens, lvt, [tag(name)] * fingers)]
            row += mirrored(island) if i >= total // 2 else island
        return row + [dummy(length, width, body, lvt)]

    # four sink rows, the upper two the lower two turned half a turn; the four hold the same nets,
    # so are of one height, which puts both sinks' centroids on one point. The cascode row goes on
    # top, next to the bus cascodes, to keep the buses' spines short
    rows = [sink_row("xmsinko", "xmsinkd"), sink_row("xmsinkd", "xmsinko")]
    rows = rows + [mirrored(row) for row in rows[::-1]] + [islands("xmsinkoc", "xmsinkdc")]
    bottom = drawing.y
    for row in rows:
        drawing.row(spread(row, SD), SD)

    # guard ring, joined to vssa where the vssa tracks cross its right side
    extent = drawing.cell.dbbox()
    sides = drawing.ring(extent.left - 1.41, bottom - 1.41, extent.right + 1.41, drawing.y + 1.41)
    x1, _, x2, _ = sides[3]
    for net, y, band, _ in drawing.tracks:
        if net == "vssa":
            drawing.array("via", x1, y - band / 2, x2, y + band / 2, 0.15, 0.17, 0.13, 0.085)
    drawing.y += 2.41

    # bus cascodes, bus in each island's middle
    channel = drawing.row(spread(islands("xmocas", "xmdcas"), BUS_SD), BUS_SD)

    # dummy load: one body of the schematic's W and L, not split, so LVS sees its one device. Current
    # runs along y as in every poly resistor of the converter, and the 10 um width carries 2.3 mA
    # at 0.23 mA per um and holds the mismatch near 0.3 %
    _, (supply, load, _), sizes = devices["xrload"]
    width, length = sizes["w"], sizes["l"]
    strap = min(STRAP, width - 0.2)

    y = drawing.y + 0.6 + HEAD
    (x, y_low), (_, y_high) = drawing.resistor(0.0, y, width, length)
    drawing.resistor_implants(x - width / 2, x + width / 2, y - HEAD, y + length + HEAD)
    drawing.connect(x, y_low, load, channel, strap)
    drawing.y = y + length + HEAD + 0.6
    drawing.connect(x, y_high, supply, drawing.channel([supply]), strap)

    drawing.finish(ports)
    drawing.write(path)


if __name__ == "__main__":
    main(Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else GDS)
