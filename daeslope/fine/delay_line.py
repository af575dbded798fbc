# ----------------------------------------------------------------------------
# delay_line.py   Delay taps, SIGN gates, unit logic and capacitor drivers
# ----------------------------------------------------------------------------
# Rows from the bottom: capacitor drivers on VREFP and VREFN, a gap that
# keeps the two wells apart, the logic of two units (or2, xnor2), the LAST
# decoder, the LAST select gate, the two SIGN gates and the tap at the top,
# next to its capture flip-flop. Each slope tap's slice holds the units that
# it moves in either sign, so every gated tap runs straight down to its unit.
# Taps 1 to 16 move the units; the taps beyond carry dummy loads that drive
# nothing.

from __future__ import annotations

from dataclasses import dataclass

from daeslope import stdcell
from daeslope.fine import schedule
from daeslope.stdcell import Block, Instance, pack, width

TAP_CELL    = "buf_1"
DRIVER      = "inv_1"
SLICE       = 3.68          # one tap: well tap and xnor2, the widest of its rows
HEAD        = 11.04         # as the capture's head, so each flip-flop lies over its tap

# ---- Rows ------------------------------------------------------------------
ROW_DRIVER  = 0
ROW_OR      = (2, 4)        # the slice's two units: or2 rows, then xnor2 rows
ROW_XOR     = (3, 5)
ROW_SELECT  = 6             # LAST decoder, and the tree that joins the selected tap
ROW_GATE    = 7             # each tap's nand3 with its select, for the DONE tap
ROW_SIGN0   = 8
ROW_SIGN1   = 9
ROW_TAP     = 10            # top row, next to the capture
FIRST_LAST  = 17            # the first tap that LAST selects
LAST_TAP    = 48            # L from 17 to 48
MAX_BITS    = 5             # four in the and4 decoder, one in the select gate

# The slope taps' routed nets come out about 1 fF longer than the capture
# taps', so a capture tap's second dummy is a buf_1 (0.64 fF more than the
# and2_1 pin it stands for). Its output switches as the live gate's does.
SIGN_CELLS   = {True: "and2_1", False: "buf_1"}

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


def taps() -> int:
    """Taps in the line: the 16 steps and one for each L that LAST can select."""
    return LAST_TAP


def last_bits(last: int = LAST_TAP) -> int:
    """Width of the LAST bus for a line of last taps."""
    bits = (last - FIRST_LAST).bit_length()
    if bits > MAX_BITS:
        raise stdcell.BlockError(f"{last} taps need {bits} LAST bits, over the {MAX_BITS} that the select decodes")
    return bits


def last_code(last: int, line: int = LAST_TAP) -> int:
    """LAST for a DONE tap L."""
    code = last - FIRST_LAST
    if not FIRST_LAST <= last <= line:
        raise stdcell.BlockError(f"L = {last} is outside {FIRST_LAST} to {line}, the taps that LAST selects")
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


def block(last: int, stages: int = 1, order: list[int] | None = None, pairs: int = 6) -> Block:
    """The delay line with L = last taps; order chains the slices (the layout's own)."""
    if last <= schedule_steps():
        raise stdcell.BlockError(f"L = {last} is not longer than the {schedule_steps()} switching steps")
    order = list(range(1, last + 1)) if order is None else order
    if sorted(order) != list(range(1, last + 1)):
        raise stdcell.BlockError("the slice order does not hold each tap once")
    bits = last_bits(last)
    tap_ports = [f"T{k}" for k in range(1, last + 1)]
    selects = [f"LAST{i}" for i in range(bits)]
    ports = ["START", "RST", "SHIFT", "SIGN", *selects, *tap_ports, "TL",
             *[port_name(u) for u in schedule.units(pairs)]]
    b = Block("delay_line", ports + ["VDD", "VSS", "VREFP", "VREFN"], ["VDD", "VSS", "VREFP", "VREFN"])
    b.rows = {ROW_DRIVER: DRIVER_RAILS, **{r: LOGIC_RAILS for r in range(ROW_OR[0], ROW_TAP + 1)}}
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
    pack(b, ROW_GATE,   [well(ROW_GATE, 0), *complements[:3]], 0, head)
    pack(b, ROW_SELECT, [well(ROW_SELECT, 0), *complements[3:]], 0, head)

    # tap slices: the tap, its SIGN gates or their dummies, and the units of a slope tap
    found = sources(pairs)
    held = slope_units(pairs)
    tree = tree_cells(last, bits)
    x = head
    previous = "t0"
    for k in order:
        out = f"T{k}"
        chain = [Instance(f"tap{k}_{s}", TAP_CELL, {"A": previous if s == 1 else f"tap{k}_n{s - 1}",
                                                    "X": out if s == stages else f"tap{k}_n{s}"})
                 for s in range(1, stages + 1)]
        pack(b, ROW_TAP, [well(ROW_TAP, x), *chain], x, x + SLICE)
        if k <= schedule_steps():
            gates = ({"A_N": "sgn", "B": out, "X": f"g{k}_0"}, {"A": out, "B": "sgn", "X": f"g{k}_1"})
        else:
            gates = ({"A_N": "hi", "B": out, "X": f"nc_g{k}_0"}, {"A": out, "X": f"nc_g{k}_1"})
        pack(b, ROW_SIGN0, [well(ROW_SIGN0, x), Instance(f"g{k}_0", "and2b_1", gates[0])], x, x + SLICE)
        pack(b, ROW_SIGN1, [well(ROW_SIGN1, x), Instance(f"g{k}_1", SIGN_CELLS[k <= schedule_steps()],
                                                         gates[1])], x, x + SLICE)
        # the DONE tap: a nand3 in every slice, so every tap sees its load
        chosen = k > schedule_steps()
        if chosen:
            code = last_code(k, last)
            high = code >> 4 & 1 if bits > 4 else 1
            top_bit = ("LAST4" if high else "lastb4") if bits > 4 else "hi"
            pack(b, ROW_GATE, [well(ROW_GATE, x), Instance(f"sel{k}", "nand3_1", {
                "A": out, "B": f"sel_{k}", "C": top_bit, "Y": f"nd_{k}"})], x, x + SLICE)
            pins = {pin: ((f"LAST{i}" if code >> i & 1 else f"lastb{i}") if i < bits else "hi")
                    for i, pin in enumerate("ABCD")}
            pack(b, ROW_SELECT, [well(ROW_SELECT, x), Instance(f"dec{k}", "and4_1", {**pins, "X": f"sel_{k}"})],
                 x, x + SLICE)
        else:
            pack(b, ROW_GATE, [well(ROW_GATE, x), Instance(f"sel{k}", "nand3_1", {
                "A": out, "B": "lo", "C": "lo", "Y": f"nc_nd_{k}"})], x, x + SLICE)
            pack(b, ROW_SELECT, [well(ROW_SELECT, x), *([tree[k]] if k in tree else [])], x, x + SLICE)
        drivers = []
        for level, unit in enumerate(held.get(k, [])):
            or_gate, xor_gate, driver = unit_cells(unit, found[unit.name])
            pack(b, ROW_OR[level], [well(ROW_OR[level], x), or_gate], x, x + SLICE)
            pack(b, ROW_XOR[level], [well(ROW_XOR[level], x), xor_gate], x, x + SLICE)
            drivers.append(driver)
        if not drivers:
            for row in (*ROW_OR, *ROW_XOR):
                pack(b, row, [well(row, x)], x, x + SLICE)
        pack(b, ROW_DRIVER, [driver_well(x), *drivers], x, x + SLICE)
        previous = out
        x += SLICE
    # the last tap sees the load of a next tap
    pack(b, ROW_TAP, [well(ROW_TAP, x), Instance("tapend", TAP_CELL, {"A": previous, "X": "nc_end"})], x, x + SLICE)
    for row in b.rows:
        if row not in (ROW_TAP, ROW_DRIVER):
            pack(b, row, [well(row, x)], x, x + SLICE)
    pack(b, ROW_DRIVER, [driver_well(x)], x, x + SLICE)
    b.check()
    return b


def tree_cells(last: int, bits: int) -> dict[int, Instance]:
    """The tree that joins the select gates' outputs, one cell in each of the first slices: and4
    levels down to four nets or fewer, then a nand that makes TL high once the selected tap is."""
    nets = [f"nd_{k}" for k in range(schedule_steps() + 1, last + 1)]
    cells: list[Instance] = []
    level = 0
    while len(nets) > 4:
        groups = [nets[i:i + 4] for i in range(0, len(nets), 4)]
        nets = []
        for g, members in enumerate(groups, start=1):
            out = f"any_{level}_{g}"
            pins = dict(zip("ABCD", members + ["hi"] * (4 - len(members))))
            cells.append(Instance(f"any{level}_{g}", "and4_1", {**pins, "X": out}))
            nets.append(out)
        level += 1
    final = {1: "inv_1", 2: "nand2_1", 3: "nand3_1", 4: "nand4_1"}[len(nets)]
    pins = {"A": nets[0]} if final == "inv_1" else dict(zip("ABCD", nets))
    cells.append(Instance("done_tap", final, {**pins, "Y": "TL"}))
    if len(cells) > schedule_steps():
        raise stdcell.BlockError(f"the DONE tree of {last} taps needs {len(cells)} cells, over the slope slices")
    return {k: cell for k, cell in enumerate(cells, start=1)}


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
        elif inst.name.startswith("any0_") and int(inst.name[5:]) <= last_bits(last):
            b.pins[f"LAST{int(inst.name[5:]) - 1}"] = ("top", inst.x + 2.5)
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


def plan(last: int, stages: int = 1, plates: dict[str, float] | None = None) -> tuple[Block, Block]:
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
    """The slope taps must drive the same gates, and so must the capture taps; the first tap that
    differs from its kind is named."""
    loads = tap_loads(b)
    if not loads:
        raise stdcell.BlockError("no tap has a load")
    for kind in (range(1, schedule_steps() + 1), range(schedule_steps() + 1, len(loads) + 1)):
        nets = [f"T{k}" for k in kind if f"T{k}" in loads]
        if not nets:
            continue
        common = max({loads[n] for n in nets}, key=lambda v: sum(1 for n in nets if loads[n] == v))
        for net in nets:
            if loads[net] != common:
                raise stdcell.BlockError(f"{net} drives {', '.join(loads[net])}, not {', '.join(common)}")
