# ----------------------------------------------------------------------------
# stdcell.py   Blocks of sky130_fd_sc_hd cells: netlists, rows and routing
# ----------------------------------------------------------------------------

from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from daeslope import kit

LIB     = "sky130_fd_sc_hd"
SITE_W  = 0.46
ROW_H   = 2.72
SUPPLY  = ("VGND", "VNB", "VPB", "VPWR")
EMPTY   = ("tap_1", "tapvpwrvgnd_1", "fill_1", "fill_2", "fill_4", "fill_8")    # no devices
FILLS   = (("fill_8", 8), ("fill_4", 4), ("fill_2", 2), ("fill_1", 1))


class BlockError(ValueError):
    pass


def lib_root() -> Path:
    return kit.pdk_root() / kit.pdk_name() / "libs.ref" / LIB


def full(cell: str) -> str:
    return f"{LIB}__{cell}"


# ---- Kit views -------------------------------------------------------------

@lru_cache(maxsize=None)
def lef_sizes() -> dict[str, tuple[float, float]]:
    """Width and height of every cell in the kit's LEF, in um."""
    text = (lib_root() / "lef" / f"{LIB}.lef").read_text()
    sizes = {}
    for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1", text, re.M | re.S):
        found = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body)
        if found:
            sizes[name] = (float(found[1]), float(found[2]))
    if not sizes:
        raise BlockError("no MACRO with a SIZE in the kit's LEF")
    return sizes


@lru_cache(maxsize=None)
def spice_ports() -> dict[str, list[str]]:
    """Port order of every cell's subcircuit in the kit's SPICE."""
    text = (lib_root() / "spice" / f"{LIB}.spice").read_text()
    return {m[1]: m[2].split() for m in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I)}


def width(cell: str) -> float:
    try:
        return lef_sizes()[full(cell)][0]
    except KeyError:
        raise BlockError(f"{cell} is not a cell of {LIB}") from None


def sites(cell: str) -> int:
    return round(width(cell) / SITE_W)


# ---- Blocks ----------------------------------------------------------------

@dataclass
class Instance:
    name:   str
    cell:   str                   # without the library prefix
    pins:   dict                  # signal pin -> net
    supply: tuple = ("VDD", "VSS")   # rail pair: power, ground
    body:   tuple = ("VDD", "VSS")   # wells: nwell, substrate
    x:      float = 0.0
    row:    int = 0

    def nets(self) -> dict[str, str]:
        """Every pin, the rails and wells included."""
        nets = dict(self.pins)
        nets.update({"VPWR": self.supply[0], "VGND": self.supply[1], "VPB": self.body[0], "VNB": self.body[1]})
        return nets

    def spice(self) -> str:
        ports = spice_ports().get(full(self.cell))
        if ports is None:
            raise BlockError(f"{self.cell} has no subcircuit in the kit's SPICE")
        nets = self.nets()
        missing = [p for p in ports if p not in nets]
        extra = [p for p in self.pins if p not in ports]
        if missing or extra:
            raise BlockError(f"{self.name} ({self.cell}): pins missing {missing}, unknown {extra}")
        return f"X{self.name} {' '.join(nets[p] for p in ports)} {full(self.cell)}"


@dataclass
class Block:
    """A cell of standard-cell rows: its ports, instances and rows."""
    name:      str
    ports:     list                          # signal ports in order, supplies last
    supplies:  list
    instances: list = field(default_factory=list)
    rows:      dict = field(default_factory=dict)    # row -> (power, ground, nwell, substrate)
    pins:      dict = field(default_factory=dict)    # port -> (edge, x)

    def add(self, inst: Instance) -> Instance:
        if any(i.name == inst.name for i in self.instances):
            raise BlockError(f"two instances named {inst.name}")
        self.instances.append(inst)
        return inst

    def devices(self) -> list[Instance]:
        return [i for i in self.instances if i.cell not in EMPTY]

    def nets(self) -> set[str]:
        return {n for i in self.devices() for n in i.pins.values()}

    def check(self) -> None:
        """Ports, nets with one pin, and rows that overlap or leave gaps."""
        nets = {}
        for inst in self.devices():
            for pin, net in inst.pins.items():
                nets.setdefault(net, []).append(f"{inst.name}.{pin}")
        for port in self.ports:
            if port not in nets and port not in self.supplies:
                raise BlockError(f"port {port} reaches no pin")
        for net, pins in nets.items():
            if len(pins) < 2 and net not in self.ports and not net.startswith("nc_"):
                raise BlockError(f"net {net} has one pin only ({pins[0]})")
        for row in self.rows:
            placed = sorted((i.x, i.x + width(i.cell), i.name) for i in self.instances if i.row == row)
            if not placed or abs(placed[0][0]) > 1e-6:
                raise BlockError(f"row {row} does not start at the left edge")
            for (a0, a1, an), (b0, b1, bn) in zip(placed, placed[1:]):
                if b0 < a1 - 1e-6:
                    raise BlockError(f"{an} and {bn} overlap in row {row}")
                if b0 > a1 + 1e-6:
                    raise BlockError(f"gap between {an} and {bn} in row {row}")

    def width(self) -> float:
        return round(max(i.x + width(i.cell) for i in self.instances), 3)

    def height(self) -> float:
        return round((max(self.rows) + 1) * ROW_H, 3)


def pack(block: Block, row: int, cells: list[Instance], x: float, span: float | None = None) -> float:
    """Abut the instances in a row from x and fill to span; returns the end."""
    for inst in cells:
        inst.row, inst.x = row, round(x, 3)
        block.add(inst)
        x += width(inst.cell)
    if span is not None:
        fill(block, row, x, span)
        x = span
    return round(x, 3)


def fill(block: Block, row: int, x0: float, x1: float) -> None:
    """Fill cells from x0 to x1 so that the rails run through."""
    power, ground, nwell, sub = block.rows[row]
    left = round((x1 - x0) / SITE_W)
    if left < 0 or abs(left * SITE_W - (x1 - x0)) > 1e-6:
        raise BlockError(f"row {row}: {x0} to {x1} is no whole number of sites")
    x = x0
    for cell, n in FILLS:
        while left >= n:
            block.add(Instance(f"fill_{row}_{round(x / SITE_W)}", cell, {}, (power, ground), (nwell, sub),
                               round(x, 3), row))
            x += n * SITE_W
            left -= n


# ---- Functions for the logic tests -----------------------------------------

LOGIC = {
    "buf_1":   lambda p: {"X": p["A"]},
    "buf_2":   lambda p: {"X": p["A"]},
    "buf_4":   lambda p: {"X": p["A"]},
    "clkbuf_4": lambda p: {"X": p["A"]},
    "inv_1":   lambda p: {"Y": not p["A"]},
    "inv_2":   lambda p: {"Y": not p["A"]},
    "and2_1":  lambda p: {"X": p["A"] and p["B"]},
    "and2b_1": lambda p: {"X": (not p["A_N"]) and p["B"]},
    "nor2b_1": lambda p: {"Y": not (p["A"] or not p["B_N"])},
    "or2_1":   lambda p: {"X": p["A"] or p["B"]},
    "xor2_1":  lambda p: {"X": p["A"] != p["B"]},
    "xnor2_1": lambda p: {"Y": p["A"] == p["B"]},
    "mux2_1":  lambda p: {"X": p["A1"] if p["S"] else p["A0"]},
    "conb_1":  lambda p: {"HI": True, "LO": False},
    "nand2_1": lambda p: {"Y": not (p["A"] and p["B"])},
    "and4_1":  lambda p: {"X": p["A"] and p["B"] and p["C"] and p["D"]},
    "nand4_1": lambda p: {"Y": not (p["A"] and p["B"] and p["C"] and p["D"])},
    "nand3_1": lambda p: {"Y": not (p["A"] and p["B"] and p["C"])},
}


def evaluate(block: Block, inputs: dict[str, bool], held: tuple = ()) -> dict[str, bool]:
    """Settle the combinational instances of a block for one input state; held nets keep their given value."""
    values = dict(inputs)
    logic = [i for i in block.devices() if i.cell in LOGIC]
    for _ in range(len(logic) + 1):
        changed = False
        for inst in logic:
            given = {}
            for pin, net in inst.pins.items():
                if pin in ("X", "Y", "HI", "LO"):
                    continue
                given[pin] = values.get(net)
            if any(v is None for v in given.values()):
                continue
            for pin, value in LOGIC[inst.cell](given).items():
                net = inst.pins.get(pin)
                if net in held:
                    continue
                if net is not None and values.get(net) != value:
                    if net in inputs:
                        raise BlockError(f"{inst.name} drives input {net}")
                    values[net] = value
                    changed = True
        if not changed:
            return values
    raise BlockError("the logic does not settle")


# ---- Place and route -------------------------------------------------------

def route_violations(log: str, where: str = "the log") -> None:
    """The detailed route must report exactly one count, and it must be zero."""
    counts = re.findall(r"^VIOLATIONS (\S+)$", log, re.M)
    if len(counts) != 1 or not counts[0].isdigit():
        raise BlockError(f"no single violation count in {where}")
    if int(counts[0]) != 0:
        raise BlockError(f"detailed route left {counts[0]} violations: see {where}")


def openroad_run(script: Path, folder: Path) -> str:
    """Run one OpenROAD Tcl script in batch; a failed or unclean route raises."""
    if shutil.which("openroad") is None:
        raise BlockError("openroad is not on PATH")
    done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(script.resolve())],
                          cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=1800)
    log = done.stdout + done.stderr
    where = folder / f"{script.stem}.log"
    where.write_text(log)
    if done.returncode != 0 or not re.search(r"^ROUTED$", log, re.M):
        raise BlockError(f"openroad failed on {script}: see {where}")
    route_violations(log, str(where))
    return log


# ---- Views -----------------------------------------------------------------

STRAP_W   = 0.60
STRAP_GAP = 0.50


def orient(row: int) -> str:
    return "R0" if row % 2 == 0 else "MX"


def rails(block: Block) -> dict[str, list[float]]:
    """Height of every rail, by its net: R0 rows have ground below, MX rows power."""
    found: dict[str, list[float]] = {}
    for row, (power, ground, _, _) in block.rows.items():
        low, high = (ground, power) if orient(row) == "R0" else (power, ground)
        for net, y in ((low, row * ROW_H), (high, (row + 1) * ROW_H)):
            if round(y, 3) not in found.setdefault(net, []):
                found[net].append(round(y, 3))
    return found


def straps(block: Block) -> tuple[list[tuple], list[dict]]:
    """Paint that joins each supply's rails by a metal 2 strap left of the rows, and its label."""
    from daeslope.layout import Layout, snap

    drawn = Layout()
    labels = []
    found = rails(block)
    for i, net in enumerate(block.supplies):
        if net not in found:
            raise BlockError(f"supply {net} has no rail")
        x = -(STRAP_GAP + STRAP_W / 2 + i * (STRAP_W + STRAP_GAP))
        ys = sorted(found[net])
        drawn.paint("metal2", x - STRAP_W / 2, ys[0] - 0.3, x + STRAP_W / 2, ys[-1] + 0.3)
        for y in ys:
            drawn.paint("metal1", x - STRAP_W / 2, y - 0.24, 0.0, y + 0.24)
            drawn.square("via1", x, y, 0.26)
        labels.append({"name": net, "layer": "metal2", "x0": snap(x - 0.2), "y0": snap(ys[0] - 0.2),
                       "x1": snap(x + 0.2), "y1": snap(ys[0] + 0.2)})
    return drawn.commands, labels


def track(x: float) -> float:
    """The nearest metal 2 track."""
    return round(0.23 + round((x - 0.23) / 0.46) * 0.46, 3)


def pin_places(block: Block) -> list[dict]:
    """Each port on a metal 2 track of its edge; two ports on one track of an edge raise."""
    pins, taken = [], {}
    for port, (edge, x) in block.pins.items():
        if edge not in ("top", "bottom"):
            raise BlockError(f"port {port} is on edge {edge!r}, not top or bottom")
        at = track(x)
        if not 0.0 < at < block.width():
            raise BlockError(f"port {port} at {at} um lies off the block's edge")
        if (edge, at) in taken:
            raise BlockError(f"ports {taken[(edge, at)]} and {port} share the track at {at} um on the {edge} edge")
        taken[(edge, at)] = port
        pins.append({"name": port, "x": at, "y": 0.0 if edge == "bottom" else block.height()})
    return pins


def views(schematic: Block, block: Block, spec_path: str, build: Path, paints: list[tuple] = ()) -> dict:
    """Schematic, then the layout netlist, routing and Magic layout of the block as drawn."""
    from daeslope import render
    from daeslope.magic import run as magic_run

    schematic.check()
    block.check()
    cell = block.name
    common = {"spec": spec_path, "cell": cell, "lib": LIB, "lib_root": str(lib_root())}
    signals = [p for p in block.ports if p not in block.supplies]
    netlist = render.render("stdcell.spice.j2", build / "netlist" / f"{cell}.spice", **common,
                            ports=schematic.ports, lines=[i.spice() for i in schematic.devices()])
    folder = (build / "route" / cell).resolve()
    verilog = render.render("stdcell.v.j2", folder / f"{cell}.v", **common, ports=signals,
                            instances=block.instances)
    places = [{"name": i.name, "x": i.x, "y": round(i.row * ROW_H, 3), "orient": orient(i.row)}
              for i in block.instances]
    missing = [p for p in signals if p not in block.pins]
    if missing:
        raise BlockError(f"ports with no pin place: {missing}")
    pins = pin_places(block)
    script = render.render("route.tcl.j2", folder / f"{cell}_route.tcl", **common, verilog=str(verilog),
                           width=block.width(), height=block.height(), places=places, pins=pins,
                           **{"def": str(folder / f"{cell}.def")})
    openroad_run(script, folder)
    strap_paint, labels = straps(block)
    gds = (build / "gds" / f"{cell}.gds").resolve()
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout = render.render("stdcell.tcl.j2", build / "tcl" / f"{cell}.tcl", **common,
                           paints=list(paints) + strap_paint, ports=labels, gds=str(gds),
                           **{"def": str(folder / f"{cell}.def")})
    log = magic_run(layout, build / "magic" / cell)
    count = re.search(r"^DRCCOUNT (\d+)", log, re.M)
    return {"gds": gds, "netlist": netlist, "magic_drc": int(count[1]) if count else None,
            "drc_why": re.findall(r"^DRCWHY (.*)$", log, re.M)}
