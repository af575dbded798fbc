# ----------------------------------------------------------------------------
# test_energy.py   Timing and energy budget against hand arithmetic
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from daeslope import spec as specs
from daeslope.fine import comparator, energy, stage as stages, staircase

ROOT = Path(__file__).resolve().parents[1]
SPEC = str(ROOT / "specs" / "fine_11b.toml")


@pytest.fixture(scope="module")
def rows():
    return {r.corner: r for r in energy.budget(specs.load(SPEC))}


@pytest.fixture(scope="module")
def fine():
    return stages.size(specs.load(SPEC))


def test_comparator_line_at_tt_by_hand(rows, fine):
    # 6.6 uA in two bias branches and tails of 6, 4, 4 and 8 times: 158.4 uA at tt
    r = rows["tt"]
    assert r.supply_ua == pytest.approx(158.4)
    wake = specs.load(SPEC).fine["wake_up_ns"]
    on = wake + fine.shift_to_start_ns + r.last_tap * fine.unit_delay_ns["tt"]
    assert r.on_ns == pytest.approx(on)
    assert r.comparator_pj == pytest.approx(158.4e-6 * 1.8 * on * 1e-9 * 1e12)


def test_array_line_by_hand(rows, fine):
    # 16 rising plates (6 slope, 2 shift, 2 restore, 6 at RST), C V^2 each at 1.8 V
    assert rows["tt"].array_pj == pytest.approx(16 * fine.unit_ff["typ"] * 1e-15 * 1.8 ** 2 * 1e12)
    assert rows["ss_cold"].array_pj > rows["tt"].array_pj > rows["ff_hot"].array_pj


def test_shift_to_done_uses_each_corners_tap(rows, fine):
    for name, r in rows.items():
        assert r.shift_done_ns == pytest.approx(fine.shift_to_start_ns + (r.last_tap + 1) * fine.unit_delay_ns[name])
        assert 17 <= r.last_tap <= 64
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


def test_logic_counts_the_drawn_tap_loads():
    # the sizing's tap loads with their wire, for each of L taps, are part of the charged capacitance
    from daeslope.fine import delay

    lib = delay.Liberty(delay.liberty_path(delay.corner_libs()["tt"]))
    node = sum(lib.capacitance(c, p) * 1e3 for c, p, _ in delay.TAP_LOADS) + delay.TAP_WIRE_FF
    assert energy.logic_ff(21, 2) - energy.logic_ff(20, 2) > node
