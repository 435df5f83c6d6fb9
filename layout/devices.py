"""The kit's devices for the block scripts in layout/, drawn with klayout.db on SKY130.

Shapes are snapped to the 5 nm grid. A block script makes one Cell, places devices with the
methods below and does its own wiring; every size comes from its subcircuit in cells/, read by
subcircuit(). Nothing here iterates a set, so the same sources draw the same geometry.
"""

import re
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
          "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
          "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
          "capm": (89, 44), "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5),
          "met4_label": (71, 5), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
          "rpm": (86, 20), "boundary": (235, 4)}

# geometry, um
SD = 0.33            # source or drain strip between gates
PAD = 0.33           # poly pad and gate bar
BAR_GAP = 0.34       # diffusion edge to gate bar, keeps the other net's gate ends 0.21 off the bar
STRIPE = 0.26        # met1 from a contact to its track
HEAD = 2.08          # poly resistor contact head beyond the body
ISLAND_GAP = 2.0     # between separate devices in one row
WELL = 0.18          # nwell beyond p diffusion and n tap

# gate area is tagged with this GDS property, read back by the geometry tests
GROUP_PROPERTY = 1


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


def alternate(drain, gate, source, fingers):
    """Tokens of one device of several fingers, drains at the ends."""
    tokens = [drain]
    for k in range(fingers):
        tokens += [gate, source if k % 2 == 0 else drain]
    return tokens


def width_of(tokens, length, sd=SD):
    """Length along the row of a diffusion of tokens."""
    return len(tokens[1::2]) * length + len(tokens[0::2]) * sd


def spread(devices, sd=SD, gap=ISLAND_GAP):
    """Devices [(length, width, tokens, lvt, tags)] side by side, centred on x = 0."""
    sizes = [width_of(tokens, length, sd) for length, _, tokens, _, _ in devices]
    x = -(sum(sizes) + gap * (len(sizes) - 1)) / 2
    placed = []
    for size, (length, width, tokens, lvt, tags) in zip(sizes, devices):
        placed.append((x, length, width, tokens, lvt, tags))
        x += size + gap
    return placed


class Cell:
    """One cell of a layout on the 5 nm grid, with the kit's layers."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.right = 0.0

    # shapes and cuts

    def box(self, layer, x1, y1, x2, y2, tag=None):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        shape = db.Box(*(round(value / 0.005) * 5 for value in (shape.left, shape.bottom, shape.right, shape.top)))
        if tag is None:
            self.cell.shapes(self.layer[layer]).insert(shape)
        else:
            self.cell.shapes(self.layer[layer]).insert(shape, self.layout.properties_id({GROUP_PROPERTY: tag}))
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

    def contact(self, x, y, poly=True):
        """Poly pad or li up to met1 at one point."""
        if poly:
            self.square("poly", x, y, PAD)
            self.square("licon", x, y, 0.17)
            self.square("npc", x, y, 0.37)
            self.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        self.square("mcon", x, y, 0.17)
        self.box("met1", x - STRIPE / 2, y - 0.145, x + STRIPE / 2, y + 0.145)

    def label(self, layer, net, x, y):
        """A pin: text on a metal's label layer, over that metal."""
        self.cell.shapes(self.layer[f"{layer}_label"]).insert(db.DText(net, x, y))

    def outline(self):
        """The boundary layer over everything drawn."""
        extent = self.cell.dbbox()
        self.box("boundary", extent.left, extent.bottom, extent.right, extent.top)

    # devices

    def mos(self, x0, y0, length, width, tokens, lvt, tags=None, stacks=False, sd=SD, pmos=False):
        """One diffusion: tokens alternate source or drain nets and gate nets, from the left.

        The first gate net is joined by a poly bar below the diffusion with its pad at the left end,
        the second by a bar above with its pad at the right end. With stacks, every vssa strip is
        also joined through via stacks to a met3 sheet above. Strips of sd 0.6 or more get two
        columns of contacts. A pmos diffusion gets p implant and the nwell around it; its well's
        tap is the caller's. Returns [(x, y, net, stripe width)] to connect.
        """
        strips, gates = tokens[0::2], tokens[1::2]
        right = x0 + len(gates) * length + len(strips) * sd
        columns = [-0.17, 0.17] if sd >= 0.6 else [0]
        self.box("diff", x0, y0, right, y0 + width)
        self.box("psdm" if pmos else "nsdm", x0 - 0.125, y0 - 0.125, right + 0.125, y0 + width + 0.125)
        if pmos:
            self.box("nwell", x0 - WELL, y0 - WELL, right + WELL, y0 + width + WELL)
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
        ends = {net: [] for net in bars}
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

    def tap(self, left, right, y, well=False):
        """A substrate tap (p) or, with well, an nwell tap (n) from left to right + 0.3 at height y.

        Returns the point of its met1 contact at the right end."""
        self.box("tap", left, y, right + 0.3, y + 0.41)
        self.box("nsdm" if well else "psdm", left - 0.125, y - 0.125, right + 0.425, y + 0.535)
        if well:
            self.box("nwell", left - WELL, y - WELL, right + 0.3 + WELL, y + 0.41 + WELL)
        self.box("li", left, y + 0.12, right + 0.3, y + 0.29)
        for k in range(int((right - left) / 0.5)):
            self.square("licon", left + 0.25 + 0.5 * k, y + 0.205, 0.17)
        self.contact(right, y + 0.205, poly=False)
        return right, y + 0.205

    def resistor(self, x, y, width, length):
        """A res_high_po body from y to y + length, centred on x, with its two contact heads.

        Returns the bottom and top contact points. The caller draws rpm, psdm and npc over a row.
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

    def resistor_implants(self, left, right, bottom, top):
        """rpm, psdm and npc over a row of res_high_po bodies whose heads span bottom to top."""
        for layer, margin in (("rpm", 0.2), ("psdm", 0.2), ("npc", 0.095)):
            self.box(layer, left - margin, bottom - margin, right + margin, top + margin)

    def mim(self, x, y, width, length):
        """A cap_mim_m3_1 of width by length um with its lower left corner at (x, y): the met3 bottom
        plate 0.14 um beyond capm on each side, and a via3 array from capm up to a met4 top plate.

        Returns the met3 and met4 plates' boxes as (x1, y1, x2, y2)."""
        self.box("capm", x, y, x + width, y + length)
        bottom = (x - 0.14, y - 0.14, x + width + 0.14, y + length + 0.14)
        self.box("met3", *bottom)
        self.array("via3", x, y, x + width, y + length, 0.2, 0.2, 0.2, 0.2)
        top = (x, y, x + width, y + length)
        self.box("met4", *top)
        return bottom, top

    def write(self, path):
        """Write the GDS and say its size."""
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        box = self.cell.dbbox()
        print(f"{self.cell.name}: {box.width():.2f} x {box.height():.2f} um, {path}")

    def dummy_ends(self, x0, y0, length, width, tokens, lvt, tags=None, sd=SD, pmos=False):
        """mos() with one dummy finger added at each end of the diffusion, from x0.

        Each dummy's gate and outer strip are joined in li to the end strip beside it, so that the
        dummy is shorted on that strip's net. The left dummy's gate pad is above the diffusion and
        the right one's below, clear of the two bars. Returns as mos().
        """
        step = length + sd
        found = self.mos(x0 + step, y0, length, width, tokens, lvt, tags, sd=sd, pmos=pmos)
        right = x0 + step + width_of(tokens, length, sd)
        low, high = y0 - BAR_GAP - PAD, y0 + width + BAR_GAP + PAD
        for left, inner, outer, gate, pad in ((x0, x0 + step + sd / 2, x0 + sd / 2, x0 + sd, high - PAD / 2),
                                            (right, right - sd / 2, right + step - sd / 2, right, low + PAD / 2)):
            self.box("diff", left, y0, left + step, y0 + width)
            self.box("psdm" if pmos else "nsdm", left - 0.125, y0 - 0.125, left + step + 0.125, y0 + width + 0.125)
            if pmos:
                self.box("nwell", left - WELL, y0 - WELL, left + step + WELL, y0 + width + WELL)
            if lvt:
                self.box("lvtn", left - 0.18, y0 - 0.18, left + step + 0.18, y0 + width + 0.18)
            self.box("li", outer - 0.085, y0, outer + 0.085, y0 + width)
            self.column("licon", outer, y0 + 0.08, y0 + width - 0.08, 0.17, 0.17)

            # gate, its pad and the li that shorts it to both strips
            middle = gate + length / 2
            self.box("poly", gate, min(pad - PAD / 2, y0 - 0.13), gate + length, max(pad + PAD / 2, y0 + width + 0.13),
                     "dummy")
            self.square("poly", middle, pad, PAD)
            self.square("licon", middle, pad, 0.17)
            self.square("npc", middle, pad, 0.37)
            self.box("li", min(inner, outer) - 0.085, pad - 0.085, max(inner, outer) + 0.085, pad + 0.085)
            for x in (inner, outer):
                self.box("li", x - 0.085, min(pad, y0), x + 0.085, max(pad, y0 + width))
        return found

    def ring(self, left, bottom, right, top, side=0.41):
        """A p-tap guard ring whose outer edge is the rectangle, with li and met1 all round.

        Returns its four sides as boxes (x1, y1, x2, y2): bottom, top, left, right."""
        sides = [(left, bottom, right, bottom + side), (left, top - side, right, top),
                 (left, bottom + side, left + side, top - side), (right - side, bottom + side, right, top - side)]
        for k, (x1, y1, x2, y2) in enumerate(sides):
            self.box("tap", x1, y1, x2, y2)
            self.box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
            self.box("li", x1, y1, x2, y2)
            self.box("met1", x1, y1, x2, y2)

            # cuts in the left and right sides stay 0.25 um off their ends, clear of the bottom's and top's
            margin = 0.12 if k < 2 else 0.25
            self.array("licon", x1, y1, x2, y2, 0.17, 0.33, 0.12, margin)
            self.array("mcon", x1, y1, x2, y2, 0.17, 0.33, 0.12, margin)
        return sides
