# ----------------------------------------------------------------------------
# code_capture.py   Tap flip-flops armed at START, DONE held until RST
# ----------------------------------------------------------------------------
# The decision is the level of the comparator XOR SIGN. DONE is a flip-flop
# with its input high, clocked by START AND (decision OR tap L): a level that
# is already high at START gives count zero, and chatter after DONE cannot
# clock the tap flip-flops again. TL is the delay line's copy of tap L.
# The tap flip-flops have no reset: each conversion's DONE loads every one
# of them, and a reset asserted while DONE still clocks them would hold them
# all in contention. Column c holds taps 3c+1 to 3c+3 and lies over their
# three slices of the delay line. From SHIFT to START the head holds the
# comparator (HOLD) and tips its output to the level that means "not crossed",
# high for SIGN 1 (HU) and low for SIGN 0 (HD).

from __future__ import annotations

from daeslope import stdcell
from daeslope.stdcell import Block, Instance, pack

FLOP    = "dfxtp_1"         # tap flip-flops, without reset
DONE_FF = "dfrtp_1"         # DONE, cleared by RST
COLUMN  = 11.04             # three slices of the delay line: well tap and one flip-flop a row
HEAD    = 11.04             # decision, clock and reset drivers, hold gates
ROWS    = 3
RAILS   = ("VDD", "VSS", "VDD", "VSS")


def block(last: int, width: float | None = None) -> Block:
    """Capture of L = last taps, filled out to width."""
    if last < 1:
        raise stdcell.BlockError("the capture needs at least one tap")
    taps = [f"T{k}" for k in range(1, last + 1)]
    outs = [f"Q{k}" for k in range(1, last + 1)]
    b = Block("code_capture", ["CMP", "SIGN", "SHIFT", "START", "RST", "TL", *taps, *outs, "HOLD", "HU", "HD",
                               "DONE", "VDD", "VSS"], ["VDD", "VSS"])
    b.rows = {r: RAILS for r in range(ROWS)}
    well = lambda row, x: Instance(f"well_{row}_{round(x / 0.46)}", "tapvpwrvgnd_1", {})

    # head: decision level, trigger, DONE, clock and reset drivers, comparator hold
    pack(b, 0, [well(0, 0), Instance("dec", "xor2_1", {"A": "CMP", "B": "SIGN", "X": "dec"}),
                Instance("any", "or2_1", {"A": "dec", "B": "TL", "X": "any"}),
                Instance("ckb", "clkbuf_4", {"A": "DONE", "X": "ck"}),
                Instance("hd", "nor2b_1", {"A": "SIGN", "B_N": "HOLD", "Y": "HD"})], 0, HEAD)
    pack(b, 1, [well(1, 0), Instance("trig", "and2_1", {"A": "START", "B": "any", "X": "trig"}),
                Instance("tie", "conb_1", {"HI": "hi", "LO": "nc_lo"}),
                Instance("rstb", "inv_1", {"A": "RST", "Y": "rstb"}),
                Instance("hold", "nor2b_1", {"A": "START", "B_N": "SHIFT", "Y": "HOLD"}),
                Instance("hu", "and2_1", {"A": "HOLD", "B": "SIGN", "X": "HU"})], 0, HEAD)
    pack(b, 2, [well(2, 0), Instance("done", DONE_FF, {"D": "hi", "CLK": "trig", "RESET_B": "rstb", "Q": "DONE"})],
         0, HEAD)

    # tap flip-flops, three to a column
    columns = (last + ROWS - 1) // ROWS
    for c in range(columns):
        x = HEAD + c * COLUMN
        for row in range(ROWS):
            k = c * ROWS + row + 1
            if k > last:
                pack(b, row, [], x, x + COLUMN)
                continue
            pack(b, row, [well(row, x), Instance(f"ff{k}", FLOP, {"D": f"T{k}", "CLK": "ck", "Q": f"Q{k}"})],
                 x, x + COLUMN)
    end = HEAD + columns * COLUMN
    if width is not None:
        if width < end:
            raise stdcell.BlockError(f"the capture needs {end} um, more than the {width} um given")
        for row in range(ROWS):
            if width > end:
                stdcell.fill(b, row, end, width)
    b.check()
    return b


CMP_X   = 3.45              # comparator output, over the head
HOLD_X  = {"HD": 6.21, "HU": 8.05, "HOLD": 9.89}


def pins(b: Block, below: dict[str, tuple[str, float]] | None = None) -> None:
    """Outputs above their flip-flops; DONE, CMP and the hold lines above the head. Taps and
    controls below, each over its pin on the delay line's top edge when that is given."""
    b.pins["DONE"] = ("top", 0.69)
    b.pins["CMP"] = ("top", CMP_X)
    for name, x in HOLD_X.items():
        b.pins[name] = ("top", x)
    for i, name in enumerate(("SIGN", "SHIFT", "START", "RST", "TL")):
        b.pins[name] = ("bottom", 0.69 + 0.92 * i)
    for inst in b.instances:
        if inst.name.startswith("ff"):
            offset = 0.92 * (inst.row + 1)
            b.pins[inst.pins["D"]] = ("bottom", inst.x + offset)
            b.pins[inst.pins["Q"]] = ("top", inst.x + offset + 3.68)
    if below is not None:
        for name, (edge, x) in b.pins.items():
            if edge == "bottom":
                if below.get(name, ("", 0))[0] != "top":
                    raise stdcell.BlockError(f"capture input {name} has no pin on the delay line's top edge")
                b.pins[name] = ("bottom", below[name][1])


def plan(last: int, line: Block | None = None) -> tuple[Block, Block]:
    """The schematic, and the block as drawn: as wide as the delay line and with its inputs over
    the line's pins, when the line is given."""
    schematic = block(last)
    drawn = block(last, None if line is None else line.width())
    pins(drawn, None if line is None else line.pins)
    return schematic, drawn
