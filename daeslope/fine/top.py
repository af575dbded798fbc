# ----------------------------------------------------------------------------
# top.py   Fine quantizer top level: cells, channels, supplies and ports
# ----------------------------------------------------------------------------
# From the bottom: the top-plate lines, the slope array, channel C, the delay
# line, channel B, the capture, channel A and the comparator turned by 180
# degrees, so that its port lines face down. Each pin of the delay line lies
# on a lane of the array below it and under a pin of the capture above it,
# so channels B and C hold straight metal 2 lines. The top plates leave the
# array at its foot on metal 5 and climb right of the logic to the
# comparator's inputs, away from the switching rows. The comparator's supply
# VDDA has its own line and port, and is joined to VDD outside this cell.

from __future__ import annotations

from dataclasses import dataclass, field

from daeslope import stdcell
from daeslope.fine import delay_line, slope_array
from daeslope.layout import Layout, snap
from daeslope.stdcell import Block

# ---- Places (um) -----------------------------------------------------------
ARRAY_X     = 4.6           # array origin: its lanes then lie on metal 2 tracks
LINE_Y      = 3.0           # delay line origin, above the array's lane ends
LEFT        = -6.0          # left end of the input lines, where the ports are

# ---- Wires -----------------------------------------------------------------
M2_W        = 0.28          # as the blocks' pins
M3_W        = 0.40
M3_PITCH    = 0.80
M4_W        = 0.40
SUPPLY_W    = 1.00          # metal 4 supply lines in channel A
M5_W        = 1.80
M5_GAP      = 1.80
VIA3_M3     = 0.50          # alone, it must hold the metal 3 minimum area
VIA3_M4     = 0.60
VIA4        = 1.18
VIA4_M4     = 1.56
SPACE       = {"metal2": 0.14, "metal3": 0.30, "metal4": 0.30, "metal5": 1.60}

# ---- Channels --------------------------------------------------------------
B_MARGIN    = 1.00          # from an edge to the first metal 3 line
LAST_PORTS  = tuple(f"LAST{i}" for i in range(delay_line.last_bits()))
B_INPUTS    = ("SIGN", "START", "RST", "SHIFT", *LAST_PORTS)
C_VIA_Y     = 1.60          # via 2 on each lane, in the array's frame
A_VSS       = 1.50          # channel A, from the capture's top edge
A_VDDA      = 3.10
A_VIA4      = 5.60
A_VIA3      = 6.90
A_HEIGHT    = 8.40
A_LINES     = {             # comparator pin: capture pin, metal 4 level
    "HD":   ("HD",   4.40),
    "HU":   ("HU",   5.40),
    "HOLD": ("HOLD", 6.40),
    "OUT":  ("CMP",  7.40),
}

PORTS = ["VDD", "VDDA", "VSS", "VREFP", "VREFN", "VXP", "VXN", "RST", "EN", "SIGN", "SHIFT", "START",
         *LAST_PORTS, *[f"T{k}" for k in range(1, delay_line.taps() + 1)], "DONE"]


class TopError(ValueError):
    pass


def plate_pins() -> dict[str, float]:
    """Where each plate driver's pin must lie on the delay line's bottom edge."""
    return {net: round(ARRAY_X + x, 3) for net, x in slope_array.exits().items()}


# ---- Schematic -------------------------------------------------------------

def instances(line: Block, capture: Block, comparator_ports: list[str]) -> list[tuple[str, list[str], str]]:
    """The four cells with their nets, in each cell's own port order. The line's taps are the
    inner nets tap1 to tapN; the capture's outputs are the ports T1 to TN."""
    taps = {p: f"tap{p[1:]}" for p in line.ports if p[:1] == "T" and p[1:].isdigit()}
    outputs = {p: f"T{p[1:]}" for p in capture.ports if p[:1] == "Q" and p[1:].isdigit()}
    joined = {"INP": "VXP", "INN": "VXN", "OUT": "cmp", "CMP": "cmp", "TL": "tl", "HOLD": "hold", "HU": "hu",
              "HD": "hd", **taps}
    nets = lambda ports, own={}: [own.get(p, joined.get(p, p)) for p in ports]
    return [
        ("xcmp", nets(comparator_ports), "ct_comparator"),
        ("xsa", nets(slope_array.ports()), "slope_array"),
        ("xdl", nets(line.ports), "delay_line"),
        ("xcc", nets(capture.ports, outputs), "code_capture"),
    ]


# ---- Layout ----------------------------------------------------------------

@dataclass
class Top:
    drawn:  Layout = field(default_factory=Layout)
    places: list[tuple] = field(default_factory=list)     # cell, turn, x, y
    labels: list[dict] = field(default_factory=list)

    def label(self, name: str, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
        self.drawn.paint(layer, x0, y0, x1, y1)
        self.labels.append({"name": name, "layer": layer, "x0": snap(min(x0, x1)), "y0": snap(min(y0, y1)),
                            "x1": snap(max(x0, x1)), "y1": snap(max(y0, y1))})


def strap_x(block: Block, net: str) -> float:
    i = block.supplies.index(net)
    return -(stdcell.STRAP_GAP + stdcell.STRAP_W / 2 + i * (stdcell.STRAP_W + stdcell.STRAP_GAP))


def strap_span(block: Block, net: str) -> tuple[float, float]:
    """Lowest and highest point of a supply's strap, in the block's frame."""
    ys = sorted(stdcell.rails(block)[net])
    return ys[0] - 0.3, ys[-1] + 0.3


def edge_pins(block: Block, edge: str) -> dict[str, float]:
    return {p["name"]: p["x"] for p in stdcell.pin_places(block) if (p["y"] == 0.0) == (edge == "bottom")}


def via3(drawn: Layout, x: float, y: float) -> None:
    drawn.square("metal3", x, y, VIA3_M3)
    drawn.square("metal4", x, y, VIA3_M4)
    drawn.square("via3", x, y, 0.32)


@dataclass
class Routes:
    """Paint of channel A and the top plates, kept by net so that two nets never touch."""
    drawn:  Layout
    shapes: list[tuple] = field(default_factory=list)     # net, layer, x0, y0, x1, y1

    def paint(self, net: str, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
        self.drawn.paint(layer, x0, y0, x1, y1)
        self.shapes.append((net, layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, net: str, layer: str, x: float, y: float, across: float) -> None:
        self.paint(net, layer, x - across / 2, y - across / 2, x + across / 2, y + across / 2)

    def via2(self, net: str, x: float, y: float) -> None:
        self.square(net, "via2", x, y, 0.28)

    def via3(self, net: str, x: float, y: float) -> None:
        self.square(net, "metal3", x, y, VIA3_M3)
        self.square(net, "metal4", x, y, VIA3_M4)
        self.square(net, "via3", x, y, 0.32)

    def via4(self, net: str, x: float, y: float) -> None:
        self.square(net, "metal4", x, y, VIA4_M4)
        self.square(net, "via4", x, y, VIA4)

    def check(self) -> None:
        """Shapes of two nets on one metal must lie at least its spacing apart."""
        for i, (net, layer, *a) in enumerate(self.shapes):
            if layer not in SPACE:
                continue
            gap = SPACE[layer] - 1e-6
            for other, other_layer, *b in self.shapes[i + 1:]:
                if other == net or other_layer != layer:
                    continue
                if a[0] < b[2] + gap and b[0] < a[2] + gap and a[1] < b[3] + gap and b[1] < a[3] + gap:
                    raise TopError(f"the routes of {net} and {other} collide on {layer} near "
                                   f"({snap(max(a[0], b[0]))}, {snap(max(a[1], b[1]))}) um")


def plan(line: Block, capture: Block, array: dict, comparator: dict) -> Top:
    """Places, wires and port labels of the top level.

    array: the slope array's plan info (top, foot, buses); comparator: its port line ends
    ("pins", in its own frame) and its bounding box x1 ("x1")."""
    top = Top()
    d = top.drawn
    lane_top = array["top"]
    foot = array["foot"]
    line_h, capture_h = line.height(), capture.height()
    if abs(line.width() - capture.width()) > 1e-6:
        raise TopError(f"the capture is {capture.width()} um wide and the delay line {line.width()} um")

    # ---- rows of cells
    y_line = LINE_Y
    d1 = y_line + line_h
    y_cap = snap(d1 + 2 * B_MARGIN + (len(B_INPUTS) - 1) * M3_PITCH)
    c0 = y_cap + capture_h
    # the comparator moves right until its inputs clear the logic by a metal 5 line and its gap
    clear = line.width() + M5_W + M5_GAP
    turn_x = snap(max(comparator["x1"] + 0.2, clear + comparator["pins"]["INN"][0]))
    turn_y = snap(c0 + A_HEIGHT + comparator["pins"]["OUT"][1])
    top.places = [("slope_array", "", ARRAY_X, 0.0), ("delay_line", "", 0.0, y_line),
                  ("code_capture", "", 0.0, y_cap), ("ct_comparator", "180", turn_x, turn_y)]
    cmp_pin = {net: (snap(turn_x - x), snap(turn_y - y)) for net, (x, y) in comparator["pins"].items()}

    # ---- channel C: plate drivers down to the array's lanes
    below = edge_pins(line, "bottom")
    for net, x in plate_pins().items():
        if below.get(net) != x:
            raise TopError(f"delay line pin {net} is at {below.get(net)} um, its lane at {x} um")
        d.paint("metal2", x - M2_W / 2, C_VIA_Y - 0.2, x + M2_W / 2, y_line + 0.2)
        d.square("metal3", x, C_VIA_Y, M3_W)
        d.square("via2", x, C_VIA_Y, 0.28)
    if C_VIA_Y + 0.2 > lane_top + 1e-6:
        raise TopError("the lane vias lie above the lanes' ends")

    # ---- channel B: taps and controls straight up, inputs out to the left
    above = edge_pins(line, "top")
    under = edge_pins(capture, "bottom")
    for net, x in under.items():
        if above.get(net) != x:
            raise TopError(f"capture pin {net} at {x} um is not over the delay line's ({above.get(net)} um)")
        d.paint("metal2", x - M2_W / 2, d1 - 0.2, x + M2_W / 2, y_cap + 0.2)
    for i, net in enumerate(B_INPUTS):
        x, y = above[net], d1 + B_MARGIN + i * M3_PITCH
        d.paint("metal2", x - M2_W / 2, d1 - 0.2, x + M2_W / 2, max(y + 0.2, d1 + 0.2))
        d.paint("metal3", LEFT, y - M3_W / 2, x + M3_W / 2, y + M3_W / 2)
        d.square("via2", x, y, 0.28)
        top.label(net, "metal3", LEFT, y - M3_W / 2, LEFT + 0.4, y + M3_W / 2)
    for net in ("VDD", "VSS"):
        x = strap_x(line, net)
        if abs(x - strap_x(capture, net)) > 1e-6:
            raise TopError(f"the {net} straps of the delay line and the capture are not in line")
        low, high = y_line + strap_span(line, net)[1], y_cap + strap_span(capture, net)[0]
        d.paint("metal2", x - stdcell.STRAP_W / 2, low - 0.1, x + stdcell.STRAP_W / 2, high + 0.1)

    # ---- supplies and references: labels at the foot of the delay line's straps
    for net in line.supplies:
        x, y = strap_x(line, net), y_line + strap_span(line, net)[0]
        top.label(net, "metal2", x - 0.2, y, x + 0.2, y + 0.4)

    # ---- array ground: the VSS strap down to the top dummy row, then metal 4
    x = strap_x(line, "VSS")
    d.paint("metal2", x - stdcell.STRAP_W / 2, 0.0 - 0.2, x + stdcell.STRAP_W / 2,
            y_line + strap_span(line, "VSS")[0] + 0.1)
    d.square("metal2", x, 0.0, 0.28, 0.37)
    d.square("via2", x, 0.0, 0.28)
    via3(d, x, 0.0)
    d.paint("metal4", x - VIA3_M4 / 2, -0.3, ARRAY_X - 1.2, 0.3)

    # ---- channel A: outputs labelled over the capture
    routed = {net for net, _ in A_LINES.values()}
    for net, x in edge_pins(capture, "top").items():
        if net in routed:
            continue
        name = net if net == "DONE" else f"T{net[1:]}"
        top.label(name, "metal2", x - M2_W / 2, c0 - 0.2, x + M2_W / 2, c0 + 0.6)

    # ---- channel A: comparator output and hold lines
    # Each climbs on metal 3 from the capture to its own metal 4 level, runs across
    # and climbs again on metal 3 under its comparator pin.
    routes = Routes(d)
    x_cap = edge_pins(capture, "top")
    for pin, (net, level) in A_LINES.items():
        x0, (x1, edge), y = x_cap[net], cmp_pin[pin], c0 + level
        routes.paint(pin, "metal2", x0 - M2_W / 2, c0 - 0.2, x0 + M2_W / 2, c0 + 0.6)
        routes.via2(pin, x0, c0 + 0.4)
        routes.paint(pin, "metal3", x0 - M3_W / 2, c0 + 0.2, x0 + M3_W / 2, y)
        routes.via3(pin, x0, y)
        routes.paint(pin, "metal4", x0, y - M4_W / 2, x1, y + M4_W / 2)
        routes.via3(pin, x1, y)
        routes.paint(pin, "metal3", x1 - M3_W / 2, y, x1 + M3_W / 2, edge + 0.1)

    # ---- channel A: VSS from the capture's strap, VDDA from its own port
    y = c0 + A_VSS
    xs, (xp, edge) = strap_x(capture, "VSS"), cmp_pin["VSS"]
    routes.paint("VSS", "metal2", xs - stdcell.STRAP_W / 2, y_cap + strap_span(capture, "VSS")[1] - 0.1,
                 xs + stdcell.STRAP_W / 2, y + 0.2)
    routes.via2("VSS", xs, y)
    routes.via3("VSS", xs, y)
    routes.paint("VSS", "metal4", xs - SUPPLY_W / 2, y - SUPPLY_W / 2, xp + SUPPLY_W / 2, y + SUPPLY_W / 2)
    routes.via3("VSS", xp, y)
    routes.paint("VSS", "metal3", xp - M3_W / 2, y, xp + M3_W / 2, edge + 0.1)
    y = c0 + A_VDDA
    xp, edge = cmp_pin["VDDA"]
    routes.paint("VDDA", "metal4", LEFT, y - SUPPLY_W / 2, xp + SUPPLY_W / 2, y + SUPPLY_W / 2)
    routes.via3("VDDA", xp, y)
    routes.paint("VDDA", "metal3", xp - M3_W / 2, y, xp + M3_W / 2, edge + 0.1)
    top.label("VDDA", "metal4", LEFT, y - SUPPLY_W / 2, LEFT + SUPPLY_W, y + SUPPLY_W / 2)
    x_en, edge = cmp_pin["EN"]
    top.label("EN", "metal3", x_en - M3_W / 2, edge - 0.3, x_en + M3_W / 2, edge + 0.1)

    # ---- top plates: metal 5 from the buses' feet, round the logic, up to the inputs;
    # the positive line climbs at least a metal 5 pitch right of the negative one
    left_bus, right_bus = (ARRAY_X + b for b in array["buses"])
    x_inn, x_inp = cmp_pin["INN"][0], cmp_pin["INP"][0]
    if x_inp <= x_inn:
        raise TopError(f"comparator input INP at {x_inp} um is not right of INN at {x_inn} um")
    if right_bus + M5_W + M5_GAP > x_inn:
        raise TopError(f"the top-plate lines cross: bus at {right_bus} um, INN at {x_inn} um")
    if x_inn < line.width() + M5_W:
        raise TopError(f"comparator input INN at {x_inn} um lies over the logic")
    y_n = foot - M5_W / 2
    y_p = y_n - M5_W - M5_GAP
    for net, bus, y, (pin, edge), climb in (("VXN", right_bus, y_n, cmp_pin["INN"], x_inn),
                                            ("VXP", left_bus, y_p, cmp_pin["INP"],
                                             max(x_inp, x_inn + M5_W + M5_GAP))):
        y4, y3 = c0 + A_VIA4, c0 + A_VIA3
        routes.paint(net, "metal5", bus - M5_W / 2, y - M5_W / 2, bus + M5_W / 2, foot + 0.5)
        routes.paint(net, "metal5", bus - M5_W / 2, y - M5_W / 2, climb + M5_W / 2, y + M5_W / 2)
        routes.paint(net, "metal5", climb - M5_W / 2, y - M5_W / 2, climb + M5_W / 2, y4 + M5_W / 2)
        routes.via4(net, climb, y4)
        routes.paint(net, "metal4", min(pin, climb) - VIA4_M4 / 2, y4 - VIA4_M4 / 2, max(pin, climb) + VIA4_M4 / 2,
                     y4 + VIA4_M4 / 2)
        routes.paint(net, "metal4", pin - VIA3_M4 / 2, y4, pin + VIA3_M4 / 2, y3)
        routes.via3(net, pin, y3)
        routes.paint(net, "metal3", pin - M3_W / 2, y3, pin + M3_W / 2, edge + 0.1)
        top.label(net, "metal5", bus - 0.5, y - 0.5, bus + 0.5, y + 0.5)
    routes.check()
    return top
