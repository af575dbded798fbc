# ----------------------------------------------------------------------------
# test_delay_line.py   Delay line and capture blocks: logic, loads, rows
# ----------------------------------------------------------------------------

import pytest

from daeslope import stdcell
from daeslope.fine import code_capture, delay_line, schedule
from daeslope.stdcell import Block, Instance

LAST = delay_line.taps()
BITS = delay_line.last_bits()


def rails_after(b: Block, sign: int, shift: bool, reached: int, last: int = LAST) -> dict:
    """Rail of every unit with SHIFT given and taps 1 to reached high."""
    held = tuple(f"T{k}" for k in range(1, last + 1))
    inputs = {"START": reached > 0, "RST": False, "SHIFT": shift, "SIGN": bool(sign)}
    inputs |= {f"LAST{i}": False for i in range(BITS)}
    inputs |= {f"T{k}": k <= reached for k in range(1, last + 1)}
    values = stdcell.evaluate(b, inputs, held)
    return {u.name: "VREFP" if values[delay_line.port_name(u)] else "VREFN" for u in schedule.units()}


def sequence(b: Block, sign: int) -> list[dict]:
    """Rails of every unit after the shift and after each of the 16 taps."""
    return [rails_after(b, sign, True, reached) for reached in range(0, 17)]


# ---- Switching order through the gates -------------------------------------

@pytest.mark.parametrize("sign", [0, 1])
def test_gates_follow_the_switching_order(sign):
    b = delay_line.block(LAST)
    rest = rails_after(b, sign, False, 0)
    assert all(rest[u.name] == u.rail for u in schedule.units())
    steps, _ = schedule.walk(schedule.role_map(sign))
    assert sequence(b, sign) == [s.rails for s in steps]


@pytest.mark.parametrize("sign", [0, 1])
def test_reset_clears_the_chain_input(sign):
    b = delay_line.block(LAST)
    values = stdcell.evaluate(b, {"START": True, "RST": True, "SHIFT": False, "SIGN": bool(sign)})
    assert values["t0"] is False


def test_two_exchanged_drivers_break_the_order():
    b = delay_line.block(LAST)
    one, two = (i for i in b.instances if i.name in ("drv_p12", "drv_p10"))
    one.pins["A"], two.pins["A"] = two.pins["A"], one.pins["A"]
    steps, _ = schedule.walk(schedule.role_map(0))
    assert sequence(b, 0) != [s.rails for s in steps]


# ---- Equal tap loads -------------------------------------------------------

def test_each_kind_of_tap_sees_its_own_gates():
    b = delay_line.block(LAST)
    loads = delay_line.tap_loads(b)
    assert len(loads) == LAST
    slope = {loads[f"T{k}"] for k in range(1, 17)}
    capture = {loads[f"T{k}"] for k in range(17, LAST + 1)}
    assert len(slope) == 1 and len(capture) == 1
    swapped = sorted(p if p != "and2_1.A" else "buf_1.A" for p in slope.pop())
    assert tuple(swapped) == capture.pop()
    delay_line.check_loads(b)


@pytest.mark.parametrize("which", [1, LAST])
def test_an_extra_gate_on_one_tap_fails(which):
    b = delay_line.block(LAST)
    b.add(Instance("extra", "inv_1", {"A": f"T{which}", "Y": "nc_extra"}))
    with pytest.raises(stdcell.BlockError, match=f"T{which}"):
        delay_line.check_loads(b)


def test_the_product_chains_the_slices_in_order():
    assert delay_line.slices(LAST) == list(range(1, LAST + 1))
    schematic, drawn = delay_line.plan(LAST)
    assert schematic.ports == drawn.ports


def test_a_swapped_chain_differs_from_the_schematic():
    natural = delay_line.block(LAST)
    order = list(range(1, LAST + 1))
    order[4], order[5] = order[5], order[4]
    swapped = delay_line.block(LAST, order=order)
    nets = lambda b: {i.name: i.pins for i in b.devices()}
    assert nets(natural) != nets(swapped)


def test_a_line_no_longer_than_the_steps_is_refused():
    with pytest.raises(stdcell.BlockError, match="not longer"):
        delay_line.block(16)


def test_a_line_past_what_the_select_decodes_is_refused():
    assert delay_line.last_bits(48) == 5
    with pytest.raises(stdcell.BlockError, match="LAST bits"):
        delay_line.block(49)


@pytest.mark.parametrize("last", [17, 20, 33, 44, 48])
def test_every_length_of_line_selects_each_of_its_taps(last):
    b = delay_line.block(last)
    for chosen in (17, (17 + last) // 2, last):
        assert done_after(b, chosen, chosen - 1, last) is False
        assert done_after(b, chosen, chosen, last) is True


# ---- Slope and capture taps ------------------------------------------------

def test_only_the_slope_taps_drive_sign_gates():
    b = delay_line.block(LAST)
    driven = {i.pins["X"] for i in b.devices() if i.cell in ("and2b_1", "and2_1") and i.name.startswith("g")
              and not i.pins["X"].startswith("nc_")}
    assert driven == {f"g{k}_{s}" for k in range(1, 17) for s in (0, 1)}


def test_each_capture_tap_switches_one_dummy_gate_as_a_slope_tap_does():
    b = delay_line.block(LAST)
    held = tuple(f"T{k}" for k in range(1, LAST + 1))
    for sign in (0, 1):
        inputs = {"START": True, "RST": False, "SHIFT": True, "SIGN": bool(sign)}
        inputs |= {f"LAST{i}": False for i in range(BITS)} | {f"T{k}": True for k in range(1, LAST + 1)}
        values = stdcell.evaluate(b, inputs, held)
        assert [values[f"g{k}_{s}"] for k in (1, 16) for s in (0, 1)] == [not sign, bool(sign)] * 2
        assert all(not values[f"nc_g{k}_0"] and values[f"nc_g{k}_1"] for k in range(17, LAST + 1))


# ---- DONE tap ----------------------------------------------------------------

def done_after(b: Block, last: int, reached: int, line: int = LAST) -> bool:
    inputs = {"START": True, "RST": False, "SHIFT": True, "SIGN": False}
    inputs |= {f"LAST{i}": bool(delay_line.last_code(last, line) >> i & 1) for i in range(delay_line.last_bits(line))}
    inputs |= {f"T{k}": k <= reached for k in range(1, line + 1)}
    values = stdcell.evaluate(b, inputs, tuple(f"T{k}" for k in range(1, line + 1)))
    return values["TL"]


@pytest.mark.parametrize("last", [17, 23, 29, 32, 40, LAST])
def test_last_selects_the_tap_that_raises_done(last):
    b = delay_line.block(LAST)
    assert done_after(b, last, last - 1) is False
    assert done_after(b, last, last) is True


@pytest.mark.parametrize("last", [16, LAST + 1])
def test_a_done_tap_outside_the_selectable_range_is_refused(last):
    with pytest.raises(stdcell.BlockError, match="outside"):
        delay_line.last_code(last)


def test_every_port_has_a_pin_place():
    _, drawn = delay_line.plan(LAST)
    assert set(drawn.pins) == set(drawn.ports) - set(drawn.supplies)


# ---- Rows ------------------------------------------------------------------

def small(cells: list[tuple[str, float]]) -> Block:
    b = Block("small", ["A", "Y", "VDD", "VSS"], ["VDD", "VSS"])
    b.rows = {0: ("VDD", "VSS", "VDD", "VSS")}
    for k, (cell, x) in enumerate(cells):
        pins = {"A": "A", "Y": "Y"} if cell == "inv_1" else {}
        b.add(Instance(f"i{k}", cell, pins, x=x, row=0))
    return b


def test_abutted_row_passes():
    small([("inv_1", 0.0), ("fill_2", 1.38)]).check()


@pytest.mark.parametrize("cells, words", [
    ([("inv_1", 0.0), ("fill_2", 1.0)], "overlap"),
    ([("inv_1", 0.0), ("fill_2", 1.84)], "gap"),
    ([("inv_1", 0.46), ("fill_2", 1.84)], "left edge"),
])
def test_rows_that_overlap_gap_or_start_late_fail(cells, words):
    with pytest.raises(stdcell.BlockError, match=words):
        small(cells).check()


def test_a_net_with_one_pin_fails():
    b = small([("inv_1", 0.0), ("inv_1", 1.38)])
    b.instances[1].pins["Y"] = "dangling"
    with pytest.raises(stdcell.BlockError, match="one pin"):
        b.check()


def test_an_unknown_cell_fails():
    with pytest.raises(stdcell.BlockError, match="not a cell"):
        stdcell.width("nokit_inv_1")


def test_fill_of_a_part_site_fails():
    b = small([("inv_1", 0.0)])
    with pytest.raises(stdcell.BlockError, match="whole number"):
        stdcell.fill(b, 0, 1.38, 2.0)


def test_rails_alternate_with_the_row_orientation():
    b = delay_line.block(LAST)
    rails = stdcell.rails(b)
    assert rails["VREFN"] == [0.0] and rails["VREFP"] == [2.72]
    assert rails["VSS"] == [5.44, 10.88, 16.32, 21.76, 27.2] and rails["VDD"] == [8.16, 13.6, 19.04, 24.48, 29.92]


# ---- Capture ---------------------------------------------------------------

@pytest.mark.parametrize("start, cmp, sign, tl, fired", [
    (False, True, False, True, False),      # not armed before START
    (True, False, False, False, False),     # SIGN 0: comparator low, no tap L
    (True, True, False, False, True),       # SIGN 0: comparator high decides
    (True, False, True, False, True),       # SIGN 1: comparator low decides
    (True, True, True, False, False),
    (True, False, False, True, True),       # tap L raises DONE
])
def test_capture_trigger(start, cmp, sign, tl, fired):
    b = code_capture.block(LAST)
    values = stdcell.evaluate(b, {"START": start, "CMP": cmp, "SIGN": sign, "TL": tl, "RST": False,
                                  "DONE": False})
    assert values["trig"] is fired


def test_capture_holds_one_flip_flop_a_tap():
    b = code_capture.block(LAST)
    flops = [i for i in b.devices() if i.name.startswith("ff")]
    assert sorted(i.pins["D"] for i in flops) == sorted(f"T{k}" for k in range(1, LAST + 1))
    assert {i.pins["CLK"] for i in flops} == {"ck"}
    done = next(i for i in b.devices() if i.name == "done")
    assert done.pins["CLK"] == "trig" and done.pins["D"] == "hi"


# ---- Route report ----------------------------------------------------------

def test_a_clean_route_passes():
    stdcell.route_violations("[INFO] done\nVIOLATIONS 0\nROUTED\n")


@pytest.mark.parametrize("log, words", [
    ("VIOLATIONS 1\n", "1 violations"),
    ("ROUTED\n", "no single"),
    ("VIOLATIONS x\n", "no single"),
    ("VIOLATIONS 0\nVIOLATIONS 0\n", "no single"),
])
def test_a_route_with_violations_or_no_count_fails(log, words):
    with pytest.raises(stdcell.BlockError, match=words):
        stdcell.route_violations(log)


# ---- Pin places ----------------------------------------------------------------

def test_the_drawn_blocks_put_every_port_on_its_own_track():
    _, line = delay_line.plan(LAST)
    _, capture = code_capture.plan(LAST)
    assert len(stdcell.pin_places(line)) == len(line.ports) - len(line.supplies)
    assert len(stdcell.pin_places(capture)) == len(capture.ports) - len(capture.supplies)


@pytest.mark.parametrize("places, words", [
    ({"A": ("top", 0.69), "Y": ("top", 0.70)}, "share the track"),
    ({"A": ("top", 0.69), "Y": ("left", 0.70)}, "not top or bottom"),
    ({"A": ("top", 0.69), "Y": ("bottom", 9.0)}, "off the block"),
])
def test_pins_on_one_track_on_a_side_edge_or_off_the_block_fail(places, words):
    b = small([("inv_1", 0.0), ("fill_2", 1.38)])
    b.pins = places
    with pytest.raises(stdcell.BlockError, match=words):
        stdcell.pin_places(b)


def test_pins_on_both_edges_may_share_an_x():
    b = small([("inv_1", 0.0), ("fill_2", 1.38)])
    b.pins = {"A": ("top", 0.69), "Y": ("bottom", 0.69)}
    assert [p["y"] for p in stdcell.pin_places(b)] == [b.height(), 0.0]
