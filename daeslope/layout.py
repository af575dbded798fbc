# ----------------------------------------------------------------------------
# layout.py   Device row and routing channel for Magic
# ----------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass, field

from daeslope.magic import Box, Geometry

# ---- Rules (um) ------------------------------------------------------------

GRID        = 0.005
VIA1        = 0.26          # Magic via1 area, cut and enclosure
VIA1_METAL  = (0.26, 0.32)  # metal 1 and 2 around it, across and along
VIA2        = 0.28
VIA2_M2     = (0.28, 0.37)
VIA2_M3     = 0.40
BAR_H       = 0.32          # source and drain bars on metal 2
RISER_W     = 0.40          # metal 3
TRACK_H     = 0.40          # metal 2
TRACK_PITCH = 0.90
TRACK_GAP   = 1.00          # between two nets sharing a track row
SIDE        = 0.55          # riser beside the cell
GAP         = 0.75          # between slots
STUB        = 0.45          # gate stub beyond the cell
RING_W      = 0.43
RING_INSET  = 0.13


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 3)


@dataclass
class Layout:
    commands: list[tuple] = field(default_factory=list)
    risers:   list[tuple] = field(default_factory=list)   # net, x, y

    def paint(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
        self.commands.append(("paint", layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer: str, x: float, y: float, across: float, along: float | None = None) -> None:
        along = across if along is None else along
        x, y = snap(x), snap(y)
        self.paint(layer, x - snap(across / 2), y - snap(along / 2), x + snap(across / 2), y + snap(along / 2))

    def via1(self, x: float, y: float) -> None:
        self.square("metal1", x, y, *VIA1_METAL)
        self.square("metal2", x, y, *VIA1_METAL)
        self.square("via1", x, y, VIA1)

    def via2(self, x: float, y: float) -> None:
        self.square("metal2", x, y, *VIA2_M2)
        self.square("metal3", x, y, VIA2_M3)
        self.square("via2", x, y, VIA2)

    def place(self, cell: str, x: float, y: float) -> None:
        self.commands.append(("place", cell, snap(x), snap(y)))

    def riser(self, net: str, x: float, y: float) -> None:
        """A metal 3 point that the channel joins to its net's track."""
        self.via2(x, y)
        self.risers.append((net, snap(x), snap(y)))


# ---- Devices ---------------------------------------------------------------

@dataclass
class Slot:
    """One placed device: its cell geometry and the nets on each terminal."""
    geometry: Geometry
    nets:     dict                 # d, g, s, b for a transistor; a, b, body for a resistor
    resistor: bool = False
    x:        float = 0.0
    y:        float = 0.0


def shifted(box: Box, x: float, y: float = 0.0) -> Box:
    return Box(box.x0 + x, box.y0 + y, box.x1 + x, box.y1 + y)


def gate_stub(layout: Layout, pads: list[Box], stub_y: float, net: str) -> None:
    """Join the gate pads and bring the middle one up to a riser above the cell."""
    layout.paint("metal1", pads[0].x0, pads[0].y0, pads[-1].x1, pads[-1].y1)
    middle = pads[len(pads) // 2]
    layout.paint("metal1", middle.cx - 0.115, middle.y0, middle.cx + 0.115, stub_y + 0.16)
    layout.via1(middle.cx, stub_y)
    layout.riser(net, middle.cx, stub_y)


def draw_transistor(layout: Layout, slot: Slot, top: float) -> None:
    geo, x, y, nets = slot.geometry, slot.x, slot.y, slot.nets
    strips = [shifted(s, x, y) for s in geo.strips]
    pads = [shifted(p, x, y) for p in geo.pads]
    left = geo.bbox.x0 + x - SIDE
    right = geo.bbox.x1 + x + SIDE

    gate_stub(layout, pads, top + STUB, nets["g"])

    # source and drain bars
    height = strips[0].height
    single = len(strips) == 2
    rows = {"s": strips[0].cy - (0 if single else height / 4), "d": strips[0].cy + (0 if single else height / 4)}
    for terminal, first in (("s", 0), ("d", 1)):
        mine = strips[first::2]
        level = rows[terminal]
        for strip in mine:
            layout.via1(strip.cx, level)
        if terminal == "s":
            layout.paint("metal2", left, level - BAR_H / 2, mine[-1].cx + VIA1 / 2, level + BAR_H / 2)
            layout.riser(nets["s"], left, level)
        else:
            layout.paint("metal2", mine[0].cx - VIA1 / 2, level - BAR_H / 2, right, level + BAR_H / 2)
            layout.riser(nets["d"], right, level)

    # body from the ring
    if geo.ring is not None:
        ring = shifted(geo.ring, x, y)
        layout.via1(ring.cx, ring.y1 - 0.3)
        layout.riser(nets["b"], ring.cx, ring.y1 - 0.3)


def draw_resistor(layout: Layout, slot: Slot, top: float) -> None:
    """A standing resistor: a stub up from its top end, a bar and riser beside it from its foot."""
    geo, x, y, nets = slot.geometry, slot.x, slot.y, slot.nets
    upper, lower = shifted(geo.pads[0], x, y), shifted(geo.bottom[0], x, y)
    right = geo.bbox.x1 + x + SIDE

    stub_y = top + STUB
    layout.paint("metal1", upper.x0, upper.y0, upper.x1, stub_y + 0.16)
    layout.via1(upper.cx, stub_y)
    layout.riser(nets["a"], upper.cx, stub_y)

    layout.via1(lower.cx, lower.cy)
    layout.paint("metal2", lower.cx - VIA1 / 2, lower.cy - BAR_H / 2, right, lower.cy + BAR_H / 2)
    layout.riser(nets["b"], right, lower.cy)

    ring = shifted(geo.ring, x, y)
    layout.via1(ring.cx, ring.y1 - 0.3)
    layout.riser(nets["body"], ring.cx, ring.y1 - 0.3)


# ---- Matched group ---------------------------------------------------------

def draw_group(layout: Layout, slots: list[Slot], top: float, body: str) -> None:
    """Interleaved devices sharing source, drain rows by net, dummies at both ends and one tap ring."""
    inner = [s for s in slots if s.nets["d"] != body]
    height = inner[0].geometry.strips[0].height
    cy = inner[0].geometry.strips[0].cy + inner[0].y
    drains = list(dict.fromkeys(s.nets["d"] for s in inner))
    levels = {"s": cy - height / 3, drains[0]: cy}
    if len(drains) > 1:
        levels[drains[1]] = cy + height / 3

    spans: dict[str, list[float]] = {}
    stub_y = top + STUB
    for slot in slots:
        geo, x = slot.geometry, slot.x
        strips = [shifted(s, x, slot.y) for s in geo.strips]
        pads = [shifted(p, x, slot.y) for p in geo.pads]
        gate_stub(layout, pads, stub_y, slot.nets["g"])
        if slot in inner:
            for terminal, first in (("s", 0), ("d", 1)):
                net = slot.nets[terminal]
                level = levels["s" if terminal == "s" else net]
                for strip in strips[first::2]:
                    layout.via1(strip.cx, level)
                    spans.setdefault(net, []).append(strip.cx)
        else:
            level = levels["s"]
            for strip in strips:
                layout.via1(strip.cx, level)
            outward = slot is slots[0]
            edge = geo.bbox.x0 + x - SIDE if outward else geo.bbox.x1 + x + SIDE
            layout.paint("metal2", edge, level - BAR_H / 2, strips[-1 if outward else 0].cx, level + BAR_H / 2)
            layout.paint("metal2", strips[0].cx, level - BAR_H / 2, strips[-1].cx, level + BAR_H / 2)
            layout.riser(body, edge, level)

    # rows across the interleaved devices, each joined at a gap between cells
    gaps = [(a.x + a.geometry.bbox.x1 + b.x + b.geometry.bbox.x0) / 2 for a, b in zip(inner, inner[1:])]
    for index, (net, xs) in enumerate(spans.items()):
        y = levels["s" if net == inner[0].nets["s"] else net]
        joint = gaps[index % len(gaps)]
        layout.paint("metal2", min(xs + [joint]) - VIA1 / 2, y - BAR_H / 2, max(xs + [joint]) + VIA1 / 2, y + BAR_H / 2)
        layout.riser(net, joint, y)

    # tap ring
    x0 = slots[0].x + slots[0].geometry.bbox.x0 - SIDE - 1.3
    x1 = slots[-1].x + slots[-1].geometry.bbox.x1 + SIDE + 1.3
    y0 = min(s.geometry.bbox.y0 + s.y for s in slots) - RING_W - 0.6
    y1 = top + RING_W + 0.35
    tap_ring(layout, x0, y0, x1, y1)
    layout.via1(x0 + RING_W / 2, y1 - 0.5)
    layout.riser(body, x0 + RING_W / 2, y1 - 0.5)


def tap_ring(layout: Layout, x0: float, y0: float, x1: float, y1: float) -> None:
    t, inset = RING_W, RING_INSET
    sides = [(x0, y0, x1, y0 + t, "h"), (x0, y1 - t, x1, y1, "h"), (x0, y0, x0 + t, y1, "v"), (x1 - t, y0, x1, y1, "v")]
    for a, b, c, d, way in sides:
        layout.paint("psd", a, b, c, d)
        if way == "h":
            layout.paint("psc", a + t + inset, b + inset, c - t - inset, d - inset)
            layout.paint("locali", a + t + inset - 0.08, b + inset, c - t - inset + 0.08, d - inset)
        else:
            layout.paint("psc", a + inset, b + t + inset, c - inset, d - t - inset)
            layout.paint("locali", a + inset, b + t + inset - 0.08, c - inset, d - t - inset + 0.08)
    # metal on the left side
    layout.paint("mcon", x0 + inset, y0 + t + inset + 0.1, x0 + t - inset, y1 - t - inset - 0.1)
    layout.paint("metal1", x0 + inset - 0.06, y0 + t + inset + 0.04, x0 + t - inset + 0.06, y1 - t - inset - 0.04)


# ---- Channel ---------------------------------------------------------------

def route_channel(layout: Layout, base: float) -> dict[str, float]:
    """Metal 2 tracks above the row, packed left edge first; metal 3 risers climb to them."""
    spans = {}
    for net, x, _ in layout.risers:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    rows: list[float] = []
    tracks: dict[str, float] = {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        row = next((i for i, end in enumerate(rows) if end + TRACK_GAP <= low), len(rows))
        if row == len(rows):
            rows.append(high)
        rows[row] = high
        tracks[net] = snap(base + TRACK_PITCH * (row + 0.5))
        y = tracks[net]
        layout.paint("metal2", low - RISER_W / 2, y - TRACK_H / 2, high + RISER_W / 2, y + TRACK_H / 2)
    for net, x, y in layout.risers:
        layout.paint("metal3", x - RISER_W / 2, y - RISER_W / 2, x + RISER_W / 2, tracks[net] + RISER_W / 2)
        layout.via2(x, tracks[net])
    return tracks


# ---- Edge pins -------------------------------------------------------------

M3_SPACE  = 0.30
DROP_STEP = 0.05
DROP_OUT  = 0.90                # beyond the outermost track


def port_drops(layout: Layout, tracks: dict[str, float], ports: list[str]) -> dict[str, tuple[float, float]]:
    """A metal 3 line from each port's track out past the channel's far edge, where no riser of
    another net nor another port's line lies within metal 3 spacing; returns each line's end."""
    edge = snap(max(tracks.values()) + DROP_OUT)
    blocked = [(net, x, y, tracks[net]) for net, x, y in layout.risers]
    ends: dict[str, tuple[float, float]] = {}
    reach = RISER_W + M3_SPACE
    for net in ports:
        if net not in tracks:
            raise ValueError(f"port {net} has no track in the channel")
        y = tracks[net]
        xs = sorted(x for n, x, _ in layout.risers if n == net)
        found = None
        x = xs[0]
        while x <= xs[-1] + 1e-9:
            clash = any(other != net and abs(x - rx) < reach and top > y - RISER_W / 2
                        for other, rx, _, top in blocked)
            if not clash:
                found = snap(x)
                break
            x += DROP_STEP
        if found is None:
            raise ValueError(f"port {net}: no free place on its track for a line to the edge")
        layout.paint("metal3", found - RISER_W / 2, y - RISER_W / 2, found + RISER_W / 2, edge)
        layout.via2(found, y)
        blocked.append((net, found, y, edge))
        ends[net] = (found, edge)
    return ends


GROUP_MARGIN = SIDE + 1.3 + RING_W + 0.6


def build_row(slots: list[Slot], groups: list[list[Slot]], body: str) -> tuple[Layout, dict]:
    layout = Layout()
    owner = {id(s): g for g in groups for s in g}
    x = 0.0
    for slot in slots:
        geo, group = slot.geometry, owner.get(id(slot))
        if group is None:
            slot.x = x + SIDE - geo.bbox.x0
            x += geo.bbox.width + 2 * SIDE + GAP
        else:
            if slot is group[0]:
                x += GROUP_MARGIN
            slot.x = x - geo.bbox.x0
            x += geo.bbox.width + 0.4
            if slot is group[-1]:
                x += GROUP_MARGIN
        slot.y = -geo.bbox.y1
        layout.place(geo.cell, slot.x, slot.y)
    top = 0.0
    for slot in slots:
        if id(slot) not in owner:
            (draw_resistor if slot.resistor else draw_transistor)(layout, slot, top)
    for group in groups:
        draw_group(layout, group, top, body)
    base = top + RING_W + 1.2
    tracks = route_channel(layout, base)
    spans = {net: [x for n, x, _ in layout.risers if n == net] for net in tracks}
    return layout, {"tracks": tracks, "spans": spans}
