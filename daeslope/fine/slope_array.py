# ----------------------------------------------------------------------------
# slope_array.py   Slope capacitor array: netlist devices and floorplan
# ----------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from daeslope import layout, magic
from daeslope.fine import schedule

MET4        = (71, 20)
CAPM        = (89, 44)
PITCH_X     = 8.74          # column pitch, 19 metal 2 tracks: a unit and its lane
GAP_Y       = 2.0           # between rows, for the metal 5 lines
BUS_OFFSET  = 2.6           # metal 5 bus beyond the dummy columns
M5_W        = 1.8
VIA4        = 1.18
VIA4_M4     = 1.56
TIE_W       = 0.6           # metal 4 ties of the dummy ring
GENERATOR   = "sky130_fd_pr__cap_mim_m3_1"

# ---- Bottom-plate lanes ------------------------------------------------------
# Right of each active column, one metal 3 line per unit of the column runs
# from the unit's plate up through the top dummy row; the top unit's line
# lies nearest the plates, so that no stub crosses another unit's line.
LANE_X0     = 2.53          # first line from the column centre
LANE_PITCH  = 0.92          # two metal 2 tracks
LANE_W      = 0.30
LANE_SPACE  = 0.30          # metal 3 spacing to a plate
CAPM_SPACE  = 1.34          # metal 3 to an unrelated MiM top plate (capm.11)
EXIT_UP     = 0.60          # lines end this far above the top dummy row
BUS_DOWN    = 1.20          # metal 5 buses end this far below the bottom row

# Rows of active units, top to bottom, so that each side's centroid is the array's
ROWS = [("p", range(1, 7)), ("n", range(1, 7)), ("n", range(7, 13)), ("p", range(7, 13))]


@dataclass
class Capacitor:
    name:   str
    top:    str
    bottom: str
    w:      float
    l:      float
    dummy:  bool = False


def bottom_net(unit: str) -> str:
    return f"D{unit.upper()}"


def top_net(side: str) -> str:
    return "VXP" if side == "p" else "VXN"


def ports() -> list[str]:
    names = [bottom_net(u.name) for u in schedule.units()]
    return ["VXP", "VXN", *names, "VSS"]


def grid(w: float, l: float) -> list[list[Capacitor]]:
    """Rows of capacitors with a ring of dummies, top row first."""
    columns = len(ROWS[0][1]) + 2
    dummy = iter(range(1, 1000))

    def spare() -> Capacitor:
        return Capacitor(f"xcd{next(dummy)}", "VSS", "VSS", w, l, True)

    rows = [[spare() for _ in range(columns)]]
    for side, indices in ROWS:
        units = [Capacitor(f"xc{side}{k}", top_net(side), bottom_net(f"{side}{k}"), w, l) for k in indices]
        rows.append([spare(), *units, spare()])
    rows.append([spare() for _ in range(columns)])
    return rows


def capacitors(w: float, l: float) -> list[Capacitor]:
    return [cap for row in grid(w, l) for cap in row]


# ---- Floorplan -------------------------------------------------------------

def plan(w: float, l: float, folder: Path) -> tuple[layout.Layout, list[dict], dict]:
    """Units on an equal pitch, tops joined on metal 5 by side, dummies tied on metal 4."""
    key = f"mim_{w:g}x{l:g}".replace(".", "p")
    cell = magic.generate({key: (GENERATOR, {"w": w, "l": l})}, folder)[key]
    bbox, boxes = magic.read_boxes(folder / f"{key}.gds", cell, MET4)
    if len(boxes) != 2:
        raise magic.MagicError(f"{cell}: expected a top-plate pad and a bottom-plate strip on metal 4")
    pad, strip = sorted(boxes, key=lambda b: b.x0)
    pitch_x, pitch_y = PITCH_X, bbox.height + GAP_Y
    last = LANE_X0 + (len(ROWS) - 1) * LANE_PITCH + LANE_W / 2
    capm = min(b.x0 for b in magic.read_boxes(folder / f"{key}.gds", cell, CAPM)[1]) + pitch_x
    if LANE_X0 - LANE_W / 2 - bbox.x1 < LANE_SPACE or capm - last < CAPM_SPACE:
        raise magic.MagicError(f"{cell}: the bottom-plate lanes do not fit between columns {pitch_x} um apart")

    drawn = layout.Layout()
    rows = grid(w, l)
    where = {}
    for r, row in enumerate(rows):
        for c, cap in enumerate(row):
            x, y = c * pitch_x, -r * pitch_y
            where[cap.name] = (x, y)
            drawn.place(cell, x, y)

    # Metal 5 line in the gap above each active row, joined to its side's bus.
    # The via to metal 5 sits in the gap, because the pad's own vias lie under it.
    left_bus = -bbox.width / 2 - BUS_OFFSET
    right_bus = (len(rows[0]) - 1) * pitch_x + bbox.width / 2 + BUS_OFFSET
    line_y = {}
    for r, (side, _) in enumerate(ROWS, start=1):
        units = [cap for cap in rows[r] if not cap.dummy]
        y = where[units[0].name][1] + bbox.y1 + GAP_Y / 2
        line_y[r] = y
        xs = [where[cap.name][0] + pad.cx for cap in units]
        end = left_bus if side == "p" else right_bus
        drawn.paint("metal5", min(xs + [end]) - M5_W / 2, y - M5_W / 2, max(xs + [end]) + M5_W / 2, y + M5_W / 2)
        for cap, x in zip(units, xs):
            cy = where[cap.name][1]
            drawn.paint("metal4", x - VIA4_M4 / 2, cy + pad.y0, x + VIA4_M4 / 2, y + VIA4_M4 / 2)
            drawn.square("via4", x, y, VIA4)
    foot = -(len(rows) - 1) * pitch_y + bbox.y0 - BUS_DOWN
    for side, bus in (("p", left_bus), ("n", right_bus)):
        ys = [line_y[r] for r, (s, _) in enumerate(ROWS, start=1) if s == side]
        drawn.paint("metal5", bus - M5_W / 2, foot, bus + M5_W / 2, max(ys) + M5_W / 2)

    # Bottom-plate lines: a stub from each plate to its lane, then up and out
    top = bbox.y1 + EXIT_UP
    lanes = exits()
    for row in rows[1:-1]:
        for cap in row:
            if cap.dummy:
                continue
            x, y = where[cap.name]
            lane = lanes[cap.bottom]
            drawn.paint("metal3", x + bbox.x1 - 0.1, y - LANE_W / 2, lane + LANE_W / 2, y + LANE_W / 2)
            drawn.paint("metal3", lane - LANE_W / 2, y - LANE_W / 2, lane + LANE_W / 2, top)

    # Dummy ring: each dummy's plates tied on metal 4, and each to the next
    ring = [cap for row in rows for cap in row if cap.dummy]
    for cap in ring:
        x, y = where[cap.name]
        drawn.paint("metal4", x + pad.x0, y - TIE_W / 2, x + strip.x1, y + TIE_W / 2)
    for r, row in enumerate(rows):
        for a, b in zip(row, row[1:]):
            if a.dummy and b.dummy:
                xa, y = where[a.name]
                drawn.paint("metal4", xa + strip.x0, y - TIE_W / 2, where[b.name][0] + pad.x1, y + TIE_W / 2)
    for c in (0, len(rows[0]) - 1):
        for upper, lower in zip(rows, rows[1:]):
            x, y = where[upper[c].name]
            drawn.paint("metal4", x + strip.x0, y + strip.y0, x + strip.x1, where[lower[c].name][1] + strip.y1)

    # Ports: plates at the top of their lines, top plates at the foot of their buses
    labels = [{"name": "VXP", "box": (left_bus - 0.5, foot, left_bus + 0.5, foot + 1.0), "layer": "metal5"},
              {"name": "VXN", "box": (right_bus - 0.5, foot, right_bus + 0.5, foot + 1.0), "layer": "metal5"}]
    for net, x in exits().items():
        labels.append({"name": net, "box": (x - LANE_W / 2, top - 0.4, x + LANE_W / 2, top), "layer": "metal3"})
    x, y = where[rows[0][0].name]
    labels.append({"name": "VSS", "box": (x + strip.x0, y - 0.2, x + strip.x1, y + 0.2), "layer": "metal4"})
    return drawn, labels, {"cell": cell, "pitch": (pitch_x, pitch_y), "key": key, "top": top, "foot": foot,
                           "buses": (left_bus, right_bus)}


def exits() -> dict[str, float]:
    """x of each bottom-plate line where it leaves the top of the array, in the array's frame."""
    found = {}
    for r, (side, indices) in enumerate(ROWS, start=1):
        for c, k in enumerate(indices, start=1):
            found[bottom_net(f"{side}{k}")] = round(c * PITCH_X + LANE_X0 + (r - 1) * LANE_PITCH, 3)
    return found
