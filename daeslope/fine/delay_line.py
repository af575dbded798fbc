# ----------------------------------------------------------------------------
# delay_line.py   Delay taps, SIGN gates, unit logic and capacitor drivers
# ----------------------------------------------------------------------------
# Rows from the bottom: capacitor drivers on VREFP and VREFN, a gap that
# keeps the two wells apart, the logic of two units (or2, xnor2), the tap
# with its two SIGN gates, its LAST select gate, and the LAST decoder. Each
# slope tap's slice holds the units that it moves in either sign, so every
# gated tap runs straight down to its unit.

from __future__ import annotations

from dataclasses import dataclass

from daeslope import stdcell
from daeslope.fine import schedule
from daeslope.stdcell import Block, Instance, pack, width

TAP_CELL    = "buf_1"
DRIVER      = "inv_1"
SLICE       = 3.68          # one tap: well tap and xnor2, the widest of its rows
HEAD        = 3.22

# ---- Rows ------------------------------------------------------------------
ROW_DRIVER  = 0
ROW_OR      = (2, 4)        # the slice's two units: or2 rows, then xnor2 rows
ROW_XOR     = (3, 5)
ROW_TAP     = 6
ROW_SIGN0   = 7
ROW_SIGN1   = 8
ROW_GATE    = 9             # each tap's nand2 with its select, for the DONE tap
ROW_SELECT  = 10            # LAST decoder, and the tree that joins the selected tap
LAST_BITS   = 4             # L from 17 to 32

LOGIC_RAILS  = ("VDD", "VSS", "VDD", "VSS")
DRIVER_RAILS = ("VREFP", "VREFN", "VREFP", "VSS")


def port_name(unit: schedule.Unit) -> str:
    return f"D{unit.side.upper()}{unit.index}"


@dataclass(frozen=True)
class Source:
    """What moves a unit for one sign: a slope or restore tap, or nothing."""
    tap:   int | None           # 1 to 16
    shift: bool                 # a level-shift role, restored at its tap


def sources(pairs: int = 6) -> dict[str, dict[int, Source]]:
    """For each physical unit and sign, the tap that moves it (schedule order)."""
    taps = {role: k for k, role in enumerate(schedule.SLOPE + schedule.RESTORE, start=1)}
    found: dict[str, dict[int, Source]] = {u.name: {} for u in schedule.units(pairs)}
    for sign in (0, 1):
        for role, unit in schedule.role_map(sign, pairs).items():
            if role in schedule.SLOPE:
                found[unit.name][sign] = Source(taps[role], False)
            elif role in schedule.SHIFT:
                found[unit.name][sign] = Source(taps[role], True)
            else:
                found[unit.name][sign] = Source(None, False)
    return found


def taps(bits: int = LAST_BITS) -> int:
    """Taps in the line: the 16 steps and one for each L that LAST can select."""
    return 16 + 2 ** bits


def last_code(last: int, bits: int = LAST_BITS) -> int:
    """LAST for a DONE tap L."""
    code = last - 17
    if not 0 <= code < 2 ** bits:
        raise stdcell.BlockError(f"L = {last} is outside 17 to {16 + 2 ** bits}, the taps that LAST selects")
    return code


def slices(last: int) -> list[int]:
    """Tap slices left to right, as the layout chains them."""
    return list(range(1, last + 1))


# ---- Netlist ---------------------------------------------------------------

def slope_units(pairs: int = 6) -> dict[int, list[schedule.Unit]]:
    """The two units of each slope tap, sign 0 first: the units of its slice."""
    found = sources(pairs)
    every = {u.name: u for u in schedule.units(pairs)}
    held: dict[int, list] = {}
    for sign in (0, 1):
        for name, by_sign in found.items():
            src = by_sign[sign]
            if src.tap is not None and not src.shift:
                held.setdefault(src.tap, []).append(every[name])
    if sorted(held) != list(range(1, len(schedule.SLOPE) + 1)) or any(len(v) != 2 for v in held.values()):
        raise stdcell.BlockError("each slope tap must move one unit in each sign")
    return held


def block(last: int, stages: int = 2, order: list[int] | None = None, pairs: int = 6) -> Block:
    """The delay line with L = last taps; order chains the slices (the layout's own)."""
    if last < schedule_steps():
        raise stdcell.BlockError(f"L = {last} is shorter than the {schedule_steps()} switching steps")
    order = list(range(1, last + 1)) if order is None else order
    if sorted(order) != list(range(1, last + 1)):
        raise stdcell.BlockError("the slice order does not hold each tap once")
    bits = (last - 16).bit_length() - 1
    if last - 16 != 2 ** bits:
        raise stdcell.BlockError(f"{last} taps: the line holds 16 and a power of two that LAST selects")
    tap_ports = [f"T{k}" for k in range(1, last + 1)]
    selects = [f"LAST{i}" for i in range(bits)]
    ports = ["START", "RST", "SHIFT", "SIGN", *selects, *tap_ports, "TL",
             *[port_name(u) for u in schedule.units(pairs)]]
    b = Block("delay_line", ports + ["VDD", "VSS", "VREFP", "VREFN"], ["VDD", "VSS", "VREFP", "VREFN"])
    b.rows = {ROW_DRIVER: DRIVER_RAILS, **{r: LOGIC_RAILS for r in range(ROW_OR[0], ROW_SELECT + 1)}}
    well = lambda row, x: Instance(f"well_{row}_{round(x / 0.46)}", "tapvpwrvgnd_1", {})
    driver_well = lambda x: Instance(f"wellr_{round(x / 0.46)}", "tap_1", {}, ("VREFP", "VREFN"), ("VREFP", "VSS"))

    # head: chain input, SIGN buffer, shift enables and their complements, ties
    head = HEAD
    pack(b, ROW_TAP,    [well(ROW_TAP, 0), Instance("head", "and2b_1", {"A_N": "RST", "B": "START", "X": "t0"})],
         0, head)
    pack(b, ROW_SIGN0,  [well(ROW_SIGN0, 0), Instance("sbuf", "buf_4", {"A": "SIGN", "X": "sgn"})], 0, head)
    pack(b, ROW_SIGN1,  [well(ROW_SIGN1, 0), Instance("hs0", "and2b_1", {"A_N": "sgn", "B": "SHIFT", "X": "hs0"})],
         0, head)
    pack(b, ROW_XOR[1], [well(ROW_XOR[1], 0), Instance("hs1", "and2_1", {"A": "SHIFT", "B": "sgn", "X": "hs1"})],
         0, head)
    pack(b, ROW_OR[1],  [well(ROW_OR[1], 0), Instance("hsb0", "inv_1", {"A": "hs0", "Y": "hsb0"}),
                         Instance("hsb1", "inv_1", {"A": "hs1", "Y": "hsb1"})], 0, head)
    pack(b, ROW_XOR[0], [well(ROW_XOR[0], 0), Instance("tie", "conb_1", {"HI": "hi", "LO": "lo"})], 0, head)
    pack(b, ROW_OR[0],  [], 0, head)
    pack(b, ROW_DRIVER, [], 0, head)
    complements = [Instance(f"lastb{i}", "inv_1", {"A": f"LAST{i}", "Y": f"lastb{i}"}) for i in range(bits)]
    pack(b, ROW_GATE,   [well(ROW_GATE, 0), *complements[:2]], 0, head)
    pack(b, ROW_SELECT, [well(ROW_SELECT, 0), *complements[2:]], 0, head)

    # tap slices: two buffers, the SIGN gates, and the units of a slope tap
    found = sources(pairs)
    held = slope_units(pairs)
    x = head
    previous = "t0"
    for k in order:
        out = f"T{k}"
        chain = [Instance(f"tap{k}_{s}", TAP_CELL, {"A": previous if s == 1 else f"tap{k}_n{s - 1}",
                                                    "X": out if s == stages else f"tap{k}_n{s}"})
                 for s in range(1, stages + 1)]
        pack(b, ROW_TAP, [well(ROW_TAP, x), *chain], x, x + SLICE)
        used = "" if k <= schedule_steps() else "nc_"      # taps past the last step drive no unit
        pack(b, ROW_SIGN0, [well(ROW_SIGN0, x), Instance(f"g{k}_0", "and2b_1", {"A_N": "sgn", "B": out,
                                                                                 "X": f"{used}g{k}_0"})], x, x + SLICE)
        pack(b, ROW_SIGN1, [well(ROW_SIGN1, x), Instance(f"g{k}_1", "and2_1", {"A": out, "B": "sgn",
                                                                                "X": f"{used}g{k}_1"})], x, x + SLICE)
        # the DONE tap: a nand2 in every slice, so every tap sees its load
        chosen = k > last - 2 ** bits
        pack(b, ROW_GATE, [well(ROW_GATE, x), Instance(f"sel{k}", "nand2_1", {
            "A": out, "B": f"sel_{k}" if chosen else "lo", "Y": f"nd_{k}" if chosen else f"nc_nd_{k}"})],
             x, x + SLICE)
        if chosen:
            code = k - (last - 2 ** bits + 1)
            pins = {pin: (f"LAST{i}" if code >> i & 1 else f"lastb{i}") for i, pin in enumerate("ABCD"[:bits])}
            pack(b, ROW_SELECT, [well(ROW_SELECT, x), Instance(f"dec{k}", "and4_1", {**pins, "X": f"sel_{k}"})],
                 x, x + SLICE)
        else:
            tree = tree_cell(k, last, bits)
            pack(b, ROW_SELECT, [well(ROW_SELECT, x), *([tree] if tree else [])], x, x + SLICE)
        drivers = []
        for level, unit in enumerate(held.get(k, [])):
            or_gate, xor_gate, driver = unit_cells(unit, found[unit.name])
            pack(b, ROW_OR[level], [well(ROW_OR[level], x), or_gate], x, x + SLICE)
            pack(b, ROW_XOR[level], [well(ROW_XOR[level], x), xor_gate], x, x + SLICE)
            drivers.append(driver)
        if not drivers:
            for row in (*ROW_OR, *ROW_XOR):
                pack(b, row, [], x, x + SLICE)
        pack(b, ROW_DRIVER, [driver_well(x), *drivers], x, x + SLICE)
        previous = out
        x += SLICE
    # the last tap sees the load of a next tap
    pack(b, ROW_TAP, [well(ROW_TAP, x), Instance("tapend", TAP_CELL, {"A": previous, "X": "nc_end"})], x, x + SLICE)
    for row in b.rows:
        if row != ROW_TAP:
            pack(b, row, [], x, x + SLICE)
    b.check()
    return b


def tree_cell(k: int, last: int, bits: int) -> Instance | None:
    """The tree that joins the selected tap's nand2 output, in the first slices: TL is high
    once the selected tap is."""
    first = last - 2 ** bits + 1
    groups = 2 ** bits // 4
    if bits != 4:
        raise stdcell.BlockError("the DONE tree is drawn for four LAST bits")
    if k <= groups:
        members = [f"nd_{first + 4 * (k - 1) + i}" for i in range(4)]
        return Instance(f"any{k}", "and4_1", {**dict(zip("ABCD", members)), "X": f"any_{k}"})
    if k == groups + 1:
        return Instance("done_tap", "nand4_1", {**{p: f"any_{i + 1}" for i, p in enumerate("ABCD")}, "Y": "TL"})
    return None


def unit_cells(unit: schedule.Unit, by_sign: dict[int, Source]) -> tuple[Instance, Instance, Instance]:
    """or2 of the unit's two gated taps, xnor2 with its shift enable, and its driver.

    Every unit passes the same xnor2 and inverter. A unit on VREFN, driven
    high when it moves, takes the shift enable; one on VREFP, driven low,
    takes its complement, so that its slope step uses the xnor2's
    non-inverting arc and meets the inverter's faster falling edge.
    """
    gate, shift = [], None
    for sign in (0, 1):
        src = by_sign[sign]
        gate.append("lo" if src.tap is None else f"g{src.tap}_{sign}")
        if src.shift:
            shift = sign
    if unit.rail == "VREFP":
        enable = "hi" if shift is None else f"hsb{shift}"
    else:
        enable = "lo" if shift is None else f"hs{shift}"
    m, a = f"m_{unit.name}", f"a_{unit.name}"
    return (Instance(f"or_{unit.name}", "or2_1", {"A": gate[0], "B": gate[1], "X": m}),
            Instance(f"x_{unit.name}", "xnor2_1", {"A": m, "B": enable, "Y": a}),
            Instance(f"drv_{unit.name}", DRIVER, {"A": a, "Y": port_name(unit)}, ("VREFP", "VREFN"), ("VREFP", "VSS")))


def schedule_steps() -> int:
    return len(schedule.SLOPE) + len(schedule.RESTORE)


def driver_taps(b: Block) -> list[float]:
    """x of each tap_1 in the driver row, whose nwell tie is joined to VREFP."""
    return sorted(i.x for i in b.instances if i.cell == "tap_1" and i.row == ROW_DRIVER)


# ---- Layout ----------------------------------------------------------------

def pins(b: Block, last: int, plates: dict[str, float] | None = None) -> None:
    """Controls over the head, taps above their slices; plate drivers below theirs, or at the
    given places, where the slope array's lines leave it."""
    for i, name in enumerate(("START", "RST", "SHIFT", "SIGN")):
        b.pins[name] = ("top", 0.23 + 0.92 * i)
    for inst in b.instances:
        if inst.name == "done_tap":
            b.pins["TL"] = ("top", inst.x + 2.5)
        elif inst.name.startswith("any"):
            b.pins[f"LAST{int(inst.name[3:]) - 1}"] = ("top", inst.x + 2.5)
        elif inst.name.startswith("tap") and inst.name.endswith("_1") and inst.cell == TAP_CELL:
            k = int(inst.name[3:].split("_")[0])
            b.pins[f"T{k}"] = ("top", inst.x + 0.7)
        if inst.name.startswith("drv_"):
            net = inst.pins["Y"]
            b.pins[net] = ("bottom", inst.x + 0.7 if plates is None else plates[net])
    if len(b.pins) != len(b.ports) - len(b.supplies):
        raise stdcell.BlockError("a port of the delay line has no pin place")


def ties(b: Block) -> list[tuple]:
    """Local interconnect that joins each driver-row well tap's nwell contact to VREFP."""
    return [("paint", "locali", round(x + 0.085, 3), 2.40, round(x + 0.375, 3), 2.66) for x in driver_taps(b)]


def plan(last: int, stages: int = 2, plates: dict[str, float] | None = None) -> tuple[Block, Block]:
    """The schematic, and the block as the layout draws it, in slice order."""
    schematic = block(last, stages)
    drawn = block(last, stages, order=slices(last))
    pins(drawn, last, plates)
    return schematic, drawn


# ---- Tap loads -------------------------------------------------------------

def tap_loads(b: Block) -> dict[str, tuple]:
    """The gate pins on each tap output, as a sorted tuple of cell.pin."""
    loads: dict[str, list] = {}
    for inst in b.devices():
        for pin, net in inst.pins.items():
            if net.startswith("T") and net[1:].isdigit() and pin not in ("X", "Y"):
                loads.setdefault(net, []).append(f"{inst.cell}.{pin}")
    return {net: tuple(sorted(pins)) for net, pins in loads.items()}


def check_loads(b: Block) -> None:
    """Every tap must drive the same gates; the first tap that differs is named."""
    loads = tap_loads(b)
    if not loads:
        raise stdcell.BlockError("no tap has a load")
    common = max(set(loads.values()), key=lambda v: sum(1 for x in loads.values() if x == v))
    for net in sorted(loads, key=lambda n: int(n[1:])):
        if loads[net] != common:
            raise stdcell.BlockError(f"{net} drives {', '.join(loads[net])}, not {', '.join(common)}")
