# ----------------------------------------------------------------------------
# test_schedule.py   Switching order of the slope units, both signs
# ----------------------------------------------------------------------------

import pytest

from daeslope.fine import schedule


@pytest.mark.parametrize("sign, towards", [(0, 1.0), (1, -1.0)])
def test_every_step_moves_one_unit_towards_zero(sign, towards):
    steps, _ = schedule.walk(schedule.role_map(sign))
    assert steps[0].phase == "shift" and steps[0].differential == -4 * towards
    moves = [b.differential - a.differential for a, b in zip(steps, steps[1:])]
    assert moves == [towards] * 16
    assert steps[-1].differential == 12 * towards


@pytest.mark.parametrize("sign", [0, 1])
def test_common_mode_stays_within_half_a_unit(sign):
    steps, _ = schedule.walk(schedule.role_map(sign))
    assert max(abs(s.common) for s in steps) == 0.5


@pytest.mark.parametrize("sign", [0, 1])
def test_units_start_and_end_where_the_table_says(sign):
    roles = schedule.role_map(sign)
    _, rails = schedule.walk(roles)
    for role, unit in roles.items():
        moved = rails[unit.name] != unit.rail
        assert moved == (role in schedule.SLOPE), role
    assert not schedule.check(roles, sign)


@pytest.mark.parametrize("sign", [0, 1])
@pytest.mark.parametrize("first, second", [("C12", "C1"), ("C24", "C18"), ("C2", "C8"), ("C7", "C3")])
def test_two_units_exchanged_fail(sign, first, second):
    roles = schedule.role_map(sign)
    roles[first], roles[second] = roles[second], roles[first]
    assert schedule.check(roles, sign)


@pytest.mark.parametrize("sign", [0, 1])
@pytest.mark.parametrize("first, second", [("C24", "C23"), ("C2", "C14")])
def test_exchange_within_a_group_moves_the_same_voltages(sign, first, second):
    # Two slope units of one side and rail, or the two shift units restored in
    # turn, give the same top-plate steps; only their place in the array differs.
    roles = schedule.role_map(sign)
    roles[first], roles[second] = roles[second], roles[first]
    assert not schedule.check(roles, sign)


def test_a_table_for_the_other_sign_fails():
    assert schedule.check(schedule.role_map(1), 0)
    assert schedule.check(schedule.role_map(0), 1)


def test_shared_unit_fails():
    roles = schedule.role_map(0)
    roles["C3"] = roles["C1"]
    assert "two roles share a unit" in schedule.check(roles, 0)
