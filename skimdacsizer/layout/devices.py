"""Transistor rows, guard rings and MIM capacitors"""

from dataclasses import dataclass, field

from skimdacsizer.layout.canvas import snap
from skimdacsizer.layout.rules import (
    BAR_CONTACT_TOP, BAR_GAP, BAR_HEIGHT, BAR_WIDTH, CONTACT, CONTACT_PITCH, RING_CONTACT_PITCH, DIFF_CONTACT_END, GATE_END,
    IMPLANT_MARGIN, LI_END, NPC_MARGIN, PLATE_MARGIN, POLY_SPACE, RING, SOURCE_DRAIN, STRIP, VIA1, VIA1_END,
    VIA3, VIA3_INSET, VIA3_PITCH,
)


def centre(low, high):
    return snap((low + high) // 2)


def spread(start, stop, pitch, side):
    """Centres of as many cuts of a side as fit between start and stop, centred"""
    room = stop - start
    if room < side:
        return []
    count = (room - side) // pitch + 1
    used = (count - 1) * pitch + side
    first = start + snap((room - used) // 2) + side // 2
    return [first + n * pitch for n in range(count)]


@dataclass
class Island:
    """One diffusion strip: a gate net per finger and a net per source or drain"""

    kind: str
    width: int
    length: int
    regions: list
    gates: list
    x: int = 0
    columns: list = field(default_factory=list)   # (net, centre x) of each source or drain
    runs: list = field(default_factory=list)      # (net, bar x0, bar x1) of each gate run

    def runs_of_gates(self):
        found = []
        for index, net in enumerate(self.gates):
            if found and found[-1][0] == net:
                found[-1][2] = index
            else:
                found.append([net, index, index])
        return found

    def place(self, x):
        """Fix the x of every finger, widening the gaps where two gate bars meet"""
        self.x = x
        runs = self.runs_of_gates()
        span = {id(run): (run[2] - run[1] + 1) * self.length + (run[2] - run[1]) * SOURCE_DRAIN for run in runs}
        extra = {id(run): max(0, -(-(BAR_WIDTH - span[id(run)]) // 10) * 5) for run in runs}
        widths = [SOURCE_DRAIN] * len(self.regions)
        for left, right in zip(runs, runs[1:]):
            widths[right[1]] = max(SOURCE_DRAIN, extra[id(left)] + extra[id(right)] + POLY_SPACE)

        # Walk the row: region, gate, region, ...
        edges, cursor = [], x
        self.columns = []
        for index, net in enumerate(self.regions):
            self.columns.append((net, centre(cursor, cursor + widths[index])))
            cursor += widths[index]
            if index < len(self.gates):
                edges.append(cursor)
                cursor += self.length
        self.gate_edges = edges
        self.right = cursor
        self.runs = [(run[0], edges[run[1]] - extra[id(run)], edges[run[2]] + self.length + extra[id(run)]) for run in runs]
        return self.right

    def contacts(self):
        """Centres of the licon column in a source or drain"""
        return spread(DIFF_CONTACT_END, self.width - DIFF_CONTACT_END, CONTACT_PITCH, CONTACT)

    def draw(self, canvas, strip_tops):
        """Draw the row; strip_tops gives the top of each column's met1 strip"""
        implant = "nsdm" if self.kind == "nfet" else "psdm"
        canvas.box("diff", self.x, 0, self.right, self.width)
        canvas.box(implant, self.x - IMPLANT_MARGIN, -IMPLANT_MARGIN, self.right + IMPLANT_MARGIN, self.width + IMPLANT_MARGIN)

        # Gates down to their contact bars
        for edge in self.gate_edges:
            canvas.box("poly", edge, -BAR_GAP, edge + self.length, self.width + GATE_END)

        # Source and drain columns
        rows = self.contacts()
        half = CONTACT // 2
        for (net, x), top in zip(self.columns, strip_tops):
            for y in rows:
                canvas.square("licon", x, y, CONTACT)
                canvas.square("mcon", x, y, CONTACT)
            canvas.box("li", x - half, rows[0] - half - LI_END, x + half, rows[-1] + half + LI_END)
            canvas.box("met1", x - STRIP // 2, rows[0] - half - 60, x + STRIP // 2, max(top, rows[-1] + half + 60))

        # Gate bars with their contacts
        bar_top, bar_bottom = -BAR_GAP, -BAR_GAP - BAR_HEIGHT
        cut_top = -BAR_CONTACT_TOP
        cut_y = cut_top - half
        for net, x0, x1 in self.runs:
            canvas.box("poly", x0, bar_bottom, x1, bar_top)
            cuts = spread(x0 + 80, x1 - 80, CONTACT_PITCH, CONTACT)
            for x in cuts:
                canvas.square("licon", x, cut_y, CONTACT)
                canvas.square("mcon", x, cut_y, CONTACT)
            canvas.box("npc", cuts[0] - half - NPC_MARGIN, cut_y - half - NPC_MARGIN, cuts[-1] + half + NPC_MARGIN, cut_top + NPC_MARGIN)
            canvas.box("li", cuts[0] - half - 80, cut_y - half - 20, cuts[-1] + half + 80, cut_top + 20)
            canvas.box("met1", x0 + 20, gate_bar_y() - 130, x1 - 20, gate_bar_y() + 130)


def gate_bar_y():
    """Centre of the met1 bar over the gate contacts"""
    return -BAR_CONTACT_TOP - CONTACT // 2


def via1(canvas, x, y):
    canvas.square("via1", x, y, VIA1)


def strip_top(row_y):
    """Top of a met1 strip that lands a via1 on a bus centred at row_y"""
    return row_y + VIA1 // 2 + VIA1_END


def ring(canvas, x0, y0, x1, y1, kind):
    """Closed tap ring whose inner edge is the box; returns the centre line box"""
    half = RING // 2
    cx0, cy0, cx1, cy1 = x0 - half, y0 - half, x1 + half, y1 + half
    implant = "psdm" if kind == "nfet" else "nsdm"
    for layer, width, grow in (("tap", RING, 0), ("met1", RING, 0), ("li", CONTACT, 0), (implant, RING, IMPLANT_MARGIN)):
        outer, inner = width // 2 + grow, width - width // 2 + grow
        canvas.box(layer, cx0 - outer, cy0 - outer, cx1 + outer, cy0 + inner)
        canvas.box(layer, cx0 - outer, cy1 - inner, cx1 + outer, cy1 + outer)
        canvas.box(layer, cx0 - outer, cy0 - outer, cx0 + inner, cy1 + outer)
        canvas.box(layer, cx1 - inner, cy0 - outer, cx1 + outer, cy1 + outer)

    # Contacts along each side, clear of the corners
    for x in spread(cx0 + 300, cx1 - 300, RING_CONTACT_PITCH, CONTACT):
        for y in (cy0, cy1):
            canvas.square("licon", x, y, CONTACT)
            canvas.square("mcon", x, y, CONTACT)
    for y in spread(cy0 + 300, cy1 - 300, RING_CONTACT_PITCH, CONTACT):
        for x in (cx0, cx1):
            canvas.square("licon", x, y, CONTACT)
            canvas.square("mcon", x, y, CONTACT)
    return cx0, cy0, cx1, cy1


@dataclass
class Mim:
    """MIM capacitor: capm over a met3 bottom plate, via3 array to a met4 top plate"""

    name: str
    top: str
    bottom: str
    width: int
    length: int
    x: int = 0
    y: int = 0
    space: int = 0

    def draw(self, canvas):
        x0, y0 = self.x, self.y
        x1, y1 = x0 + self.width, y0 + self.length
        canvas.box("capm", x0, y0, x1, y1)
        canvas.box("met3", x0 - PLATE_MARGIN, y0 - PLATE_MARGIN, x1 + PLATE_MARGIN, y1 + PLATE_MARGIN)
        canvas.box("met4", x0 + 100, y0 + 100, x1 - 100, y1 - 100)
        for x in spread(x0 + VIA3_INSET, x1 - VIA3_INSET, VIA3_PITCH, VIA3):
            for y in spread(y0 + VIA3_INSET, y1 - VIA3_INSET, VIA3_PITCH, VIA3):
                canvas.square("via3", x, y, VIA3)
