"""Device groups inside their guard rings"""

from dataclasses import dataclass, field

from skimdacsizer.layout.canvas import Canvas, um
from skimdacsizer.layout.devices import Island, centre, gate_bar_y, ring, strip_top, via1
from skimdacsizer.layout.rules import (
    BUS, ISLAND_GAP, NWELL_MARGIN, PAD, RING, RING_SIDE, ROW_PITCH, STUB_PITCH, VIA1, VIA1_END, VIA2, VIA2_END,
)

# Clearance between two buses in one row, and from a row to the ring
BUS_GAP = 300
RING_CLEAR = 300
STUB_MARGIN = 200


@dataclass
class Bus:
    """Met2 bus of one net on one side of a group's rows"""

    net: str
    side: str
    vias: list = field(default_factory=list)
    stub: int = None
    row: int = 0
    more: list = field(default_factory=list)

    def span(self):
        ends = [x - VIA1 // 2 - VIA1_END for x in self.vias] + [x + VIA1 // 2 + VIA1_END for x in self.vias]
        for stub in ([self.stub] if self.stub is not None else []) + self.more:
            ends += [stub - VIA2 // 2 - VIA2_END, stub + VIA2 // 2 + VIA2_END]
        return min(ends), max(ends)


def centroid_order(units_a, units_b):
    """Order two devices' units so that their centroids meet"""
    if units_a == units_b:
        return ["ABBA"[n % 4] for n in range(units_a + units_b)]
    order, placed_a = [], 0
    total = units_a + units_b
    for n in range(total):
        if (placed_a + 0.5) * total <= (n + 1) * units_a and placed_a < units_a:
            order.append("A")
            placed_a += 1
        else:
            order.append("B")
    return order


def row_islands(circuit, group):
    found = []
    for index, name in enumerate(group.members):
        device = circuit.device(name)
        size = circuit.sizes[device.size]
        fingers = int(size["nf"])
        regions = [device.s if n % 2 == 0 else device.d for n in range(fingers + 1)]

        # Mirror the right half of the group about its centre
        if index >= len(group.members) / 2:
            regions.reverse()
        found.append(Island(device.kind, um(size["w"]), um(size["l"]), regions, [device.g] * fingers))
    return found


def pair_islands(circuit, group):
    """Common-centroid row of two-finger units with a tied-off dummy at each end"""
    first, second = (circuit.device(name) for name in group.members)
    sizes = [circuit.sizes[item.size] for item in (first, second)]
    fingers = [int(size["nf"]) for size in sizes]
    width, length = um(sizes[0]["w"]), um(sizes[0]["l"])
    tail = first.s
    devices = {"A": first, "B": second}

    regions, gates = [tail, tail], [tail]
    for unit in centroid_order(fingers[0] // 2, fingers[1] // 2):
        device = devices[unit]
        gates += [device.g, device.g]
        regions += [device.d, tail]
    gates.append(tail)
    regions.append(tail)
    found = [Island(first.kind, width, length, regions, gates)]

    # Place an odd finger of either device on its own, one at each end
    if fingers[0] % 2:
        found.insert(0, Island(first.kind, width, length, [first.d, tail], [first.g]))
    if fingers[1] % 2:
        found.append(Island(second.kind, width, length, [tail, second.d], [second.g]))
    return found


class GroupLayout:
    """One group's devices, buses and ring in a frame whose top faces the channel"""

    def __init__(self, circuit, group):
        self.group = group
        self.kind = group.kind
        self.islands = pair_islands(circuit, group) if group.pattern == "common_centroid" else row_islands(circuit, group)

        # Drains of a common-centroid pair take the first rows, one each, with strips of one length
        self.matched = [circuit.device(name).d for name in group.members] if group.pattern == "common_centroid" else []

        # Islands side by side
        cursor = 0
        for island in self.islands:
            cursor = island.place(cursor) + ISLAND_GAP
        self.inner_x = (-RING_SIDE, cursor - ISLAND_GAP + RING_SIDE)
        self.tallest = max(island.width for island in self.islands)

        # One bus per net and side
        self.buses = {}
        for island in self.islands:
            for net, x in island.columns:
                self.bus(net, "drain").vias.append(x)
            for net, x0, x1 in island.runs:
                self.bus(net, "gate").vias.append(centre(x0, x1))
        self.ring_stub = None
        self.dx = 0

        # Widen the ring until every stub of the group fits inside it
        needed = (len(self.buses) + 2) * STUB_PITCH + 2 * STUB_MARGIN
        short = needed - (self.inner_x[1] - self.inner_x[0])
        if short > 0:
            self.widen(-(-short // 10) * 5)

    def widen(self, side):
        self.inner_x = (self.inner_x[0] - side, self.inner_x[1] + side)

    def bus(self, net, side):
        key = (net, side)
        if key not in self.buses:
            self.buses[key] = Bus(net, side)
        return self.buses[key]

    @property
    def outer_width(self):
        return self.inner_x[1] - self.inner_x[0] + 2 * RING + (2 * NWELL_MARGIN if self.kind == "pfet" else 0)

    @property
    def margin(self):
        """Ring and well beyond the inner edge"""
        return RING + (NWELL_MARGIN if self.kind == "pfet" else 0)

    def preferred(self, bus):
        """Where a bus would like its stub: over its own vias, or mirrored about the pair's centre"""
        if bus.side == "drain" and bus.net in self.matched:
            middle = centre(self.islands[0].x, self.islands[-1].right)
            offset = STUB_PITCH * (2 * self.matched.index(bus.net) - 1)
            return middle + offset - STUB_PITCH // 2, middle + offset + STUB_PITCH // 2
        return min(bus.vias), max(bus.vias)

    def stub_range(self):
        return self.inner_x[0] + STUB_MARGIN, self.inner_x[1] - STUB_MARGIN

    def pack(self):
        """Share rows between buses whose spans leave room, left edge first"""
        self.rows = {}
        for side in ("drain", "gate"):
            reserved = self.matched if side == "drain" else []
            for row, net in enumerate(reserved):
                self.buses[(net, side)].row = row
            ends = [None] * len(reserved)
            others = [bus for bus in self.buses.values() if bus.side == side and bus.net not in reserved]
            for bus in sorted(others, key=lambda bus: bus.span()):
                start, stop = bus.span()
                for row, end in enumerate(ends):
                    if end is not None and end + BUS_GAP <= start:
                        bus.row, ends[row] = row, stop
                        break
                else:
                    bus.row = len(ends)
                    ends.append(stop)
            self.rows[side] = max(1, len(ends))

        # Vertical frame
        self.inner_y = (self.row_y("gate", self.rows["gate"] - 1) - VIA1 // 2 - VIA1_END - RING_CLEAR,
                        strip_top(self.row_y("drain", self.rows["drain"] - 1)) + RING_CLEAR)
        self.ring_y = self.inner_y[1] + RING // 2
        self.top = self.inner_y[1] + self.margin
        self.bottom = self.inner_y[0] - self.margin

    def row_y(self, side, row):
        if side == "gate":
            return gate_bar_y() - ROW_PITCH * row
        return self.tallest + 400 + ROW_PITCH * row

    def bus_y(self, bus):
        return self.row_y(bus.side, bus.row)

    def draw(self):
        canvas = Canvas()
        for island in self.islands:
            matched_top = strip_top(self.row_y("drain", len(self.matched) - 1))
            tops = [matched_top if net in self.matched else strip_top(self.bus_y(self.buses[(net, "drain")]))
                    for net, _ in island.columns]
            island.draw(canvas, tops)

            # Gate runs: a via on the bar, or a met1 drop to a lower row
            for net, x0, x1 in island.runs:
                bus = self.buses[(net, "gate")]
                x, y = centre(x0, x1), self.bus_y(bus)
                if bus.row:
                    canvas.box("met1", x - 130, y - VIA1 // 2 - VIA1_END, x + 130, gate_bar_y())
                via1(canvas, x, y)

            # Source and drain vias
            for net, x in island.columns:
                via1(canvas, x, self.bus_y(self.buses[(net, "drain")]))

        # Buses with the via2 of their stubs
        for bus in self.buses.values():
            x0, x1 = bus.span()
            y = self.bus_y(bus)
            canvas.box("met2", x0, y - BUS // 2, x1, y + BUS // 2)
            for x in [bus.stub] + bus.more:
                canvas.square("via2", x, y, VIA2)

        # Ring, its stub landing and the well
        box = ring(canvas, self.inner_x[0], self.inner_y[0], self.inner_x[1], self.inner_y[1], self.kind)
        via1(canvas, self.ring_stub, self.ring_y)
        canvas.square("met2", self.ring_stub, self.ring_y, PAD)
        canvas.square("via2", self.ring_stub, self.ring_y, VIA2)
        if self.kind == "pfet":
            grow = RING // 2 + NWELL_MARGIN
            canvas.box("nwell", box[0] - grow, box[1] - grow, box[2] + grow, box[3] + grow)
        canvas.close_gaps("npc", 140)
        canvas.close_gaps("nsdm", 190)
        canvas.close_gaps("psdm", 190)
        return canvas

    def stubs(self):
        """(net, local y of the landing) of every stub, the ring's last"""
        found = [(bus, bus.net, self.bus_y(bus)) for bus in self.buses.values()]
        return found + [(None, self.group.well, self.ring_y)]
