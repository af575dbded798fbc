# ----------------------------------------------------------------------------
# test_stage.py   Last tap and role map of the fine stage
# ----------------------------------------------------------------------------

import pytest

from daeslope.fine import schedule, stage


@pytest.mark.parametrize("ratios", [{"tt": 2.3, "ss_cold": 3.1}, {"ss_cold": 3.1, "tt": 2.3}])
def test_last_tap_takes_the_largest_ratio_in_either_order(ratios):
    assert stage.last_tap(ratios) == 16 + 4 + 1


def test_last_tap_on_a_whole_ratio():
    assert stage.last_tap({"tt": 3.0}) == 20
    assert stage.last_tap({"tt": 3.0001}) == 21


@pytest.mark.parametrize("ratios", [{}, {"tt": 0.0}, {"tt": -1.0}, {"tt": float("inf")}])
def test_last_tap_refuses_bad_ratios(ratios):
    with pytest.raises(ValueError):
        stage.last_tap(ratios)


@pytest.mark.parametrize("sign", [0, 1])
def test_roles_cover_every_unit_once(sign):
    roles = schedule.role_map(sign)
    assert len(roles) == 24
    assert len({u.name for u in roles.values()}) == 24


def test_level_shift_rails_follow_the_sign():
    negative, positive = schedule.role_map(0), schedule.role_map(1)
    assert negative["C1"].rail == "VREFP" and negative["C13"].rail == "VREFN"
    assert positive["C1"].rail == "VREFN" and positive["C13"].rail == "VREFP"
    assert negative["C12"].rail == "VREFN" and positive["C12"].rail == "VREFP"


def test_role_map_refuses_a_bad_sign():
    with pytest.raises(ValueError):
        schedule.role_map(2)
