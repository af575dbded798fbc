# ----------------------------------------------------------------------------
# test_energy.py   Timing and energy budget against hand arithmetic
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from daeslope import spec as specs
from daeslope.fine import comparator, delay, delay_line, energy, stage as stages, staircase

ROOT = Path(__file__).resolve().parents[1]
SPEC = str(ROOT / "specs" / "fine_11b.toml")


@pytest.fixture(scope="module")
def rows():
    return {r.corner: r for r in energy.budget(specs.load(SPEC))}


@pytest.fixture(scope="module")
def fine():
    return stages.size(specs.load(SPEC))


@pytest.fixture(scope="module")
def pin():
    lib = delay.Liberty(delay.liberty_path("tt_025C_1v80"))
    return lambda cell, name: lib.capacitance(f"sky130_fd_sc_hd__{cell}", name) * 1e3


# ---- Comparator and array --------------------------------------------------

def test_comparator_line_at_tt_by_hand(rows, fine):
    # 6.6 uA in two bias branches and tails of 6, 4, 4 and 8 times: 158.4 uA at tt, on from EN to DONE
    r = rows["tt"]
    assert r.supply_ua == pytest.approx(158.4)
    wake = specs.load(SPEC).fine["wake_up_ns"]
    on = wake + fine.shift_to_start_ns + (r.last_tap + 1) * fine.unit_delay_ns["tt"]
    assert r.on_ns == pytest.approx(on)
    assert r.comparator_pj == pytest.approx(158.4e-6 * 1.8 * on * 1e-9 * 1e12)


def test_array_line_by_hand(rows, fine):
    # 16 rising plates (6 slope, 2 shift, 2 restore, 6 at RST), C V^2 each at 1.8 V
    assert rows["tt"].array_pj == pytest.approx(16 * fine.unit_ff["typ"] * 1e-15 * 1.8 ** 2 * 1e12)
    assert rows["ss_cold"].array_pj > rows["tt"].array_pj > rows["ff_hot"].array_pj


def test_switched_energy_is_c_v_squared():
    # 100 fF at 1.8 V: 100e-15 x 3.24 = 0.324 pJ
    assert energy.switched_pj(100.0, 1.8) == pytest.approx(0.324)


# ---- SHIFT to DONE ---------------------------------------------------------

def test_shift_to_done_by_hand():
    # 2.0 ns lead and 23 + 1 taps of 0.5 ns
    assert energy.shift_done_ns(2.0, 23, 0.5) == pytest.approx(14.0)


def test_shift_to_done_uses_each_corners_tap(rows, fine):
    for name, r in rows.items():
        assert r.shift_done_ns == pytest.approx(fine.shift_to_start_ns + (r.last_tap + 1) * fine.unit_delay_ns[name])
        assert 17 <= r.last_tap <= delay_line.taps()
    assert rows["ss_cold"].shift_done_ns > rows["ff_hot"].shift_done_ns
    # a part at ff, with the shortest tap, needs the largest L
    assert rows["ff_hot"].last_tap > rows["ss_cold"].last_tap


def test_hand_decision_grows_with_the_residue(fine):
    args = ("tt", "typ", 27.0, fine.unit_delay_ns["tt"], fine.lsb_mv["tt"] * 1e-3)
    times = [comparator.staircase_decision_ns(fine.comparator, *args, r) for r in (-3.875, 0.125, 6.125, 11.125)]
    assert times == sorted(times)
    # past the crossing step at least: residue 11.125 crosses at step 16
    assert times[-1] > staircase.crossing_step(11.125) * fine.unit_delay_ns["tt"]


def test_hand_decision_of_a_residue_that_never_crosses_fails(fine):
    with pytest.raises(ValueError, match="does not decide"):
        comparator.staircase_decision_ns(fine.comparator, "tt", "typ", 27.0, fine.unit_delay_ns["tt"],
                                         fine.lsb_mv["tt"] * 1e-3, 12.5)


def test_each_corners_l_follows_its_own_late_delay(rows):
    for r in rows.values():
        assert r.last_tap == staircase.last_tap(r.late_tap) == 16 + math.ceil(r.late_tap) + 1
        assert r.zero_ns > 0


# ---- Logic -----------------------------------------------------------------

def test_logic_of_a_two_tap_line_by_hand(pin):
    # Pins at tt (fF): buf_1 A 2.103, and2b_1 B 1.641, and2_1 A 1.462, nand3_1 A 2.301, dfxtp_1 D 1.678,
    # or2_1 A 1.471, xnor2_1 A 4.508, inv_1 A 2.302, dfxtp_1 CLK 1.794, dfrtp_1 CLK 1.788,
    # dfrtp_1 RESET_B 3.596, clkbuf_4 A 2.106. Wire 11 fF on a tap, 4 fF on other nodes,
    # 1.4 fF of clock a flip-flop, 1.5 fF a node inside a cell.
    wire, inner = energy.WIRE_FF, energy.INNER_FF
    tap = (pin("buf_1", "A") + pin("and2b_1", "B") + pin("and2_1", "A") + pin("nand3_1", "A")
           + pin("dfxtp_1", "D") + delay.TAP_WIRE_FF + 2 * inner)                            # 23.185
    sign = 2 * inner + pin("or2_1", "A") + wire                                               # 8.471
    unit = (2 * inner + pin("xnor2_1", "A") + wire + 2 * inner + pin("inv_1", "A") + wire
            + inner + wire)                                                                   # 26.310
    flop = 2 * inner + pin("dfxtp_1", "CLK") + energy.CLOCK_WIRE_FF + 4 * inner              # 12.194
    clock_buffer = 4 * (pin("inv_1", "A") + inner)                                            # 15.208
    done = (2 * inner + pin("dfrtp_1", "CLK") + wire + 6 * inner + pin("clkbuf_4", "A") + wire
            + inner + pin("dfrtp_1", "RESET_B") + wire)                                       # 32.990
    parts = energy.logic_parts(2, lib_corner="tt_025C_1v80")
    assert parts["taps"] == pytest.approx(2 * tap)
    assert parts["sign"] == pytest.approx(2 * sign)
    assert parts["units"] == pytest.approx(2 * unit)
    assert parts["capture"] == pytest.approx(2 * flop + clock_buffer)
    assert parts["done"] == pytest.approx(done)
    # 46.370 + 16.942 + 52.620 + 39.596 + 32.990
    assert energy.logic_ff(2, lib_corner="tt_025C_1v80") == pytest.approx(188.52, abs=0.01)


def test_dummy_taps_add_a_tap_a_gate_and_a_flip_flop(pin):
    # taps 17 to 20 carry the SIGN gates as dummies, which move no unit
    short = energy.logic_parts(16, lib_corner="tt_025C_1v80")
    long = energy.logic_parts(20, lib_corner="tt_025C_1v80")
    node = sum(pin(c.removeprefix("sky130_fd_sc_hd__"), p) for c, p, _ in delay.TAP_LOADS) + delay.TAP_WIRE_FF
    assert long["taps"] - short["taps"] == pytest.approx(4 * (node + 2 * energy.INNER_FF))
    assert long["sign"] - short["sign"] == pytest.approx(4 * 2 * energy.INNER_FF)
    assert long["units"] == short["units"]
    assert long["capture"] - short["capture"] == pytest.approx(
        4 * (6 * energy.INNER_FF + pin("dfxtp_1", "CLK") + energy.CLOCK_WIRE_FF))
    assert long["done"] == short["done"]


def test_a_second_buffer_adds_its_input_and_its_nodes(pin):
    one = energy.logic_parts(2, 1, "tt_025C_1v80")["taps"]
    two = energy.logic_parts(2, 2, "tt_025C_1v80")["taps"]
    assert two - one == pytest.approx(2 * (pin("buf_1", "A") + delay.INNER_WIRE_FF + 2 * energy.INNER_FF))


def test_logic_line_is_the_whole_line_at_every_corner(rows, fine):
    expected = energy.switched_pj(energy.logic_ff(delay_line.taps(), fine.tap_stages, fine.liberty["tt"]), 1.8)
    assert delay_line.taps() == 48
    for r in rows.values():
        assert r.logic_pj == pytest.approx(expected)


@pytest.mark.parametrize("taps, tap_stages", [(0, 1), (2.5, 1), (2, 0)])
def test_a_line_that_cannot_be_counted_fails(taps, tap_stages):
    with pytest.raises(ValueError, match="cannot be counted"):
        energy.logic_ff(taps, tap_stages, "tt_025C_1v80")


def test_logic_without_its_liberty_file_fails():
    with pytest.raises(delay.LibertyError):
        energy.logic_ff(2, 1, "tt_999C_9v99")


def test_printed_logic_parts_and_total():
    out = energy.logic_lines(2, 1, "tt_025C_1v80", 1.8)
    parts = energy.logic_parts(2, 1, "tt_025C_1v80")
    assert len(out) == 6
    assert out[0].split() == ["taps", f"{parts['taps']:.1f}", "fF", f"{parts['taps'] * 3.24e-3:.2f}", "pJ"]
    # 188.52 fF at 1.8 V: 0.61 pJ
    assert out[-1].split() == ["logic", "188.5", "fF", "0.61", "pJ"]
