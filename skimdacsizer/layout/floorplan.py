"""Floorplan and routing of a sized circuit"""

from dataclasses import dataclass

import klayout.db as db

from skimdacsizer.layout.canvas import Canvas, um
from skimdacsizer.layout.devices import Mim
from skimdacsizer.layout.groups import GroupLayout
from skimdacsizer.layout.rules import (
    BUS, CAP_GAP, MET4_SPACE, PLATE_MARGIN, ROW_PITCH, STRAP, STUB, STUB_PITCH, TAB_LENGTH, VIA2, VIA3, VIA3_ENCLOSURE,
    VIA4, VIA4_ENCLOSURE, VIA4_PAD, VIA4_PITCH,
)

# Spacing between groups in a row, by kind; pfet wells stay 1.27 um apart
GROUP_GAP = {"nfet": 1000, "pfet": 1400}
CHANNEL_MARGIN = 600
TRACK_GAP = 300
CAP_ROW_GAP = 2500
STUB_END = VIA2 // 2 + 65
MIRROR_SLACK = 20
STRAP_REACH = 600      # how far a top strap may jog past its capm
SUPPLY_STUB_SPACING = 10000  # spacing of the stubs along a long supply bus
TRACK_PAD = 800        # met3 under a capacitor stub's via3 and via2, tall enough for met3 area


@dataclass
class Stub:
    """Vertical met3 (or, from a capacitor, met4) column from a landing to its net's track"""

    net: str
    low: int
    high: int
    hard_low: int
    hard_high: int
    x: int = None
    owner: object = None
    bus: object = None
    role: str = ""
    place: tuple = None


class Crowded(Exception):
    """A stub found no free column in its range"""

    def __init__(self, stub):
        super().__init__(f"no free column for a stub of {stub.net} between {stub.hard_low} and {stub.hard_high} nm")
        self.stub = stub


def mirrors(stubs):
    """Pairs of stubs of one owner whose ranges are mirror images about x = 0"""
    found = {}
    for stub in stubs:
        for other in stubs:
            ends = (other.low + stub.high, other.high + stub.low, other.hard_low + stub.hard_high, other.hard_high + stub.hard_low)
            if other is not stub and other.owner is stub.owner and max(map(abs, ends)) <= MIRROR_SLACK:
                found.setdefault(id(stub), other)
    return found


def allocate(stubs, preferred=True):
    """Give each stub its own column of a global grid, earliest deadline first.

    Columns inside a bus's own span come first, and mirrored buses take mirrored columns.
    Where that leaves a stub without a column, the whole set is placed again by its hard
    ranges alone, which is optimal on a grid.
    """
    taken, partners = set(), mirrors(stubs) if preferred else {}
    for stub in sorted(stubs, key=lambda stub: (stub.hard_high, stub.high, stub.low)):
        if stub.x is not None and preferred:
            continue
        first, last = -(-stub.hard_low // STUB_PITCH), stub.hard_high // STUB_PITCH
        slots = range(first, last + 1)
        if preferred:
            slots = sorted(slots, key=lambda slot: max(stub.low - slot * STUB_PITCH, slot * STUB_PITCH - stub.high, 0))
        partner = partners.get(id(stub))
        if partner is not None and partner.x is None:
            pair = next((slot for slot in slots if slot and slot not in taken and -slot not in taken
                         and partner.hard_low <= -slot * STUB_PITCH <= partner.hard_high), None)
            if pair is not None:
                taken.update((pair, -pair))
                stub.x, partner.x = pair * STUB_PITCH, -pair * STUB_PITCH
                continue
        slot = next((slot for slot in slots if slot not in taken), None)
        if slot is None:
            if preferred:
                for each in stubs:
                    each.x = None
                return allocate(stubs, preferred=False)
            raise Crowded(stub)
        taken.add(slot)
        stub.x = slot * STUB_PITCH


def arranged(groups):
    """Keep the listed order around the group marked centre, or else put the widest group in the middle of its row"""
    marked = [index for index, group in enumerate(groups) if group.group.centre]
    if len(marked) > 1:
        raise ValueError("more than one group of a row is marked centre")
    if marked:
        return list(groups), marked[0]
    widest = max(groups, key=lambda group: group.outer_width)
    rest = [group for group in groups if group is not widest]
    middle = len(rest) // 2
    return rest[:middle] + [widest] + rest[middle:], middle


def place_row(groups, kind):
    """Set each group's x offset, with the middle group centred on x = 0"""
    row, middle = arranged(groups)
    gap = GROUP_GAP[kind]
    start = -(row[middle].outer_width // 2 // 5 * 5)
    x = start
    for group in row[middle:]:
        group.dx = x + group.margin - group.inner_x[0]
        x += group.outer_width + gap
    x = start - gap
    for group in reversed(row[:middle]):
        x -= group.outer_width
        group.dx = x + group.margin - group.inner_x[0]
        x -= gap
    return row


def make_caps(capacitors, sizes):
    return [Mim(item.name, item.top, item.bottom, um(sizes[item.size]["w"]), um(sizes[item.size]["l"])) for item in capacitors]


def place_caps(caps):
    """Pairs of capacitors mirrored about x = 0, the first of each pair on the left"""
    left, right = caps[0::2], caps[1::2]
    x = 0
    for cap in left:
        cap.x = x - CAP_GAP // 2 - cap.space - cap.width
        x = cap.x - CAP_GAP // 2 - cap.space
    x = 0
    for cap in right:
        cap.x = x + CAP_GAP // 2 + cap.space
        x = cap.x + cap.width + CAP_GAP // 2 + cap.space


def pack_tracks(stubs, first=()):
    """Give each net a met2 track in the channel, the nets of first alone at the bottom, the rest sharing left edge first"""
    spans = {}
    for stub in stubs:
        low, high = spans.get(stub.net, (stub.x, stub.x))
        spans[stub.net] = (min(low, stub.x), max(high, stub.x))
    tracks, ends = {}, []

    # Reserve whole tracks for the listed nets, bottom up
    for net in first:
        if net in spans:
            low, high = spans.pop(net)
            tracks[net] = (len(ends), low - STUB, high + STUB)
            ends.append(float("inf"))

    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        start, stop = low - STUB, high + STUB
        for index, end in enumerate(ends):
            if end + TRACK_GAP <= start:
                ends[index] = stop
                tracks[net] = (index, start, stop)
                break
        else:
            tracks[net] = (len(ends), start, stop)
            ends.append(stop)
    return tracks, len(ends)


CLOCKS = ("phi1", "phi2", "phi1b", "phi2b")

# Supply straps: the net, the row whose stubs it joins and its metal
SUPPLY_STRAPS = (("vss", "nfet", "met4"), ("vdd", "pfet", "met5"))
STRAPPED = {(net, kind) for net, kind, _ in SUPPLY_STRAPS}


class Floorplan:
    """nfet row, channel, pfet row and capacitor row, bottom to top"""

    def __init__(self, circuit):
        self.circuit = circuit
        self.groups = [GroupLayout(circuit, group) for group in circuit.groups]
        self.caps = make_caps(circuit.capacitors, circuit.sizes)
        self.reach = {}

        # Widen whatever ran out of stub columns and place everything again
        for _ in range(100):
            self.lower = place_row([group for group in self.groups if group.kind == "nfet"], "nfet")
            self.upper = place_row([group for group in self.groups if group.kind == "pfet"], "pfet")
            place_caps(self.caps)
            try:
                self.route()
                break
            except Crowded as error:
                stub, owner = error.stub, error.stub.owner

                # Let a boxed-in supply stub reach further along its bus, because widening its group leaves the bus in place
                if stub.role == "more" and (stub.hard_low, stub.hard_high) != tuple(owner.dx + x for x in owner.stub_range()):
                    self.reach[stub.place] = self.reach.get(stub.place, SUPPLY_STUB_SPACING // 4) + STUB_PITCH
                elif isinstance(owner, GroupLayout):
                    owner.widen(STUB_PITCH)
                else:
                    owner.space += STUB_PITCH
        else:
            raise RuntimeError("the stubs found no columns after widening the rows 100 times")

    def route(self):
        stubs = []

        # Stub ranges: the bus's own span first, then anywhere inside the ring
        for group in self.groups:
            hard_low, hard_high = (group.dx + x for x in group.stub_range())
            for bus in group.buses.values():
                low, high = (x + group.dx for x in group.preferred(bus))
                low, high = max(low, hard_low), min(high, hard_high)
                stubs.append(Stub(bus.net, low, max(low, high), hard_low, hard_high, owner=group, bus=bus))

                # Take a long supply bus up to its strap at more places along it
                if (bus.net, group.kind) in STRAPPED:
                    first, last = (x + group.dx for x in (min(bus.vias), max(bus.vias)))
                    count = (last - first) // SUPPLY_STUB_SPACING
                    for n in range(1, count + 1):
                        x = first + (last - first) * n // (count + 1)
                        place = (group.group.name, bus.net, n)
                        reach = self.reach.get(place, SUPPLY_STUB_SPACING // 4)
                        near = (x - SUPPLY_STUB_SPACING // 4, x + SUPPLY_STUB_SPACING // 4)
                        stubs.append(Stub(bus.net, *near, max(hard_low, x - reach), min(hard_high, x + reach), owner=group,
                                          bus=bus, role="more", place=place))
            stubs.append(Stub(group.group.well, hard_low, hard_high, hard_low, hard_high, owner=group))

        # A bottom-plate tab stays under its plate; a top strap may jog into the gaps beside it
        for cap in self.caps:
            low, high = cap.x - PLATE_MARGIN + STUB // 2, cap.x + cap.width + PLATE_MARGIN - STUB // 2
            stubs.append(Stub(cap.bottom, low, high, low, high, owner=cap, role="bottom"))
            low, high = cap.x - STRAP_REACH - cap.space, cap.x + cap.width + STRAP_REACH + cap.space
            stubs.append(Stub(cap.top, cap.x, cap.x + cap.width, low, high, owner=cap, role="top"))

        # Columns, most constrained first
        for group in self.groups:
            for bus in group.buses.values():
                bus.more = []
        allocate(stubs)
        for stub in stubs:
            if isinstance(stub.owner, GroupLayout):
                if stub.role == "more":
                    stub.bus.more.append(stub.x - stub.owner.dx)
                elif stub.bus is None:
                    stub.owner.ring_stub = stub.x - stub.owner.dx
                else:
                    stub.bus.stub = stub.x - stub.owner.dx
        for group in self.groups:
            group.pack()

        # Channel above the nfet row, whose ring tops sit at y = 0
        # The clocks take the tracks next to the switch row, and vss runs between them and every other net as a shield.
        # The circuit's stacked nets follow in their own order, and the rest share tracks.
        self.tracks, count = pack_tracks(stubs, first=CLOCKS + ("vss",) + tuple(self.circuit.stacked))
        self.channel = (0, 2 * CHANNEL_MARGIN + count * ROW_PITCH)
        for group in self.lower:
            group.dy = -group.top
        for group in self.upper:
            group.dy = self.channel[1] + group.top
        cap_y = max(group.dy - group.bottom for group in self.upper) + CAP_ROW_GAP
        for cap in self.caps:
            cap.y = cap_y
        self.stubs = stubs

    def track_y(self, net):
        return self.channel[0] + CHANNEL_MARGIN + ROW_PITCH // 2 + self.tracks[net][0] * ROW_PITCH

    def transform(self, group):
        return db.Trans(0, group.kind == "pfet", group.dx, group.dy)

    def landing_y(self, stub):
        """Global y where a group's stub meets its bus or ring"""
        group = stub.owner
        local = group.bus_y(stub.bus) if stub.bus else group.ring_y
        return (self.transform(group) * db.Point(0, local)).y

    def strap_band(self, kind):
        """Low and high y of the supply strap of a row"""
        if kind == "nfet":
            # Keep the wide met4 strap 0.4 um below the cap stubs, which end on the tracks above the vss track
            high = self.track_y("vss") - 100
            return high - STRAP, high
        return self.channel[1] - STRAP // 2, self.channel[1] + STRAP // 2

    def supply_straps(self, canvas):
        """Draw each supply strap with vias down to every stub of its net in its row; return the vias placed"""
        placed = {}
        blocked = [stub.x for stub in self.stubs if not isinstance(stub.owner, GroupLayout)]
        for net, kind, metal in SUPPLY_STRAPS:
            stubs = [stub for stub in self.stubs if stub.net == net and isinstance(stub.owner, GroupLayout)
                     and stub.owner.kind == kind]
            if not stubs:
                raise RuntimeError(f"no {kind} stub of {net} for its strap")
            low, high = self.strap_band(kind)
            xs = [stub.x for stub in stubs]
            left, right = min(xs) - STRAP // 2, max(xs) + STRAP // 2
            canvas.box(metal, left, low, right, high)
            canvas.label(metal, net, 0 if left < 0 < right else left + STRAP // 2, (low + high) // 2)
            vias = []
            for stub in sorted(stubs, key=lambda stub: stub.x):
                landing, track = self.landing_y(stub), self.track_y(net)
                stub_low, stub_high = min(landing, track), max(landing, track)
                if metal == "met4":
                    # Via3 from the stub straight into the met4 strap
                    margin = VIA3 // 2 + VIA3_ENCLOSURE
                    y = max(low + margin, stub_low + VIA3)
                    if y > min(high - margin, stub_high):
                        continue
                    canvas.square("via3", stub.x, y, VIA3)
                    vias.append((stub.x, y))
                    continue

                # Via3 and via4 stacked on a met4 pad, only where no cap stub's met4 comes within a met4 space
                reach = VIA4_PAD // 2 + MET4_SPACE + STUB // 2
                if any(abs(x - stub.x) < reach for x in blocked):
                    continue
                if any(abs(x - stub.x) < VIA4_PITCH for x, _ in vias):
                    continue
                margin = VIA4 // 2 + VIA4_ENCLOSURE
                y = min(max(low + margin, stub_low + VIA3), min(high - margin, stub_high - VIA3))
                if not (low + margin <= y <= high - margin and stub_low <= y <= stub_high):
                    continue
                canvas.square("via3", stub.x, y, VIA3)
                canvas.square("met4", stub.x, y, VIA4_PAD)
                canvas.square("via4", stub.x, y, VIA4)
                vias.append((stub.x, y))
            if not vias:
                raise RuntimeError(f"the {net} strap found no stub to join")
            placed[net] = vias
        return placed

    def draw(self):
        canvas = Canvas()
        for group in self.groups:
            canvas.add(group.draw(), self.transform(group))

        # Capacitors with their bottom-plate tabs
        for cap in self.caps:
            cap.draw(canvas)

        # Stubs down or up to the tracks
        half = STUB // 2
        for stub in self.stubs:
            track = self.track_y(stub.net)
            if isinstance(stub.owner, GroupLayout):
                y = self.landing_y(stub)
                canvas.box("met3", stub.x - half, min(y, track) - STUB_END, stub.x + half, max(y, track) + STUB_END)
            else:
                cap = stub.owner
                if stub.role == "top":
                    # Widen the whole top plate over a strap beside it, since a short jog leaves a notch that met4.5ab flags
                    plate = (min(stub.x - half, cap.x + 100), cap.y + 100, max(stub.x + half, cap.x + cap.width - 100), cap.y + cap.length - 100)
                    canvas.box("met4", *plate)
                    start = plate[1] + STUB
                else:
                    tab_bottom = cap.y - PLATE_MARGIN - TAB_LENGTH
                    canvas.box("met3", stub.x - half, tab_bottom, stub.x + half, cap.y - PLATE_MARGIN + 5)
                    start = tab_bottom + 200
                    canvas.square("via3", stub.x, start, VIA3)
                    start += VIA3 // 2 + 65
                canvas.box("met4", stub.x - half, track - half, stub.x + half, start)
                canvas.square("via3", stub.x, track, VIA3)
                canvas.box("met3", stub.x - half, track - TRACK_PAD // 2, stub.x + half, track + TRACK_PAD // 2)
            canvas.square("via2", stub.x, track, VIA2)

        # Supply straps, which carry the supply labels
        self.strap_vias = self.supply_straps(canvas)

        # Tracks and labels
        labelled = (set(self.circuit.ports) | set(self.circuit.labelled)) - {net for net, _, _ in SUPPLY_STRAPS}
        for net, (index, start, stop) in self.tracks.items():
            y = self.track_y(net)
            canvas.box("met2", start, y - BUS // 2, stop, y + BUS // 2)
            if net in labelled:
                canvas.label("met2", net, start + STUB, y)
        return canvas
