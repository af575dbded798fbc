# ----------------------------------------------------------------------------
# test_hand_check.py   Hand budget of plan 3.6 against the convert bench
# ----------------------------------------------------------------------------
# The bench figures are the record of a short-form run at each corner's L,
# in tests/cases/benches/convert_short.txt.

import math
import re
from pathlib import Path

import pytest

from daeslope import spec as specs
from daeslope.fine import energy

RECORD = Path(__file__).parent / "cases" / "benches" / "convert_short.txt"


def record(path: Path = RECORD) -> dict[str, dict[str, float]]:
    """Figures by corner from the lines 'convert CORNER: name=value, ...'; a garbled line fails."""
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        m = re.match(r"^convert (\S+): (.*)$", line)
        if m is None:
            raise ValueError(f"garbled record line: {line!r}")
        found[m[1]] = {k: float(v) for k, v in (item.split("=") for item in m[2].split(", "))}
    return found


def bench(corner: str, figure: str) -> float:
    table = record()
    if corner not in table or figure not in table[corner]:
        raise KeyError(f"the record has no {figure} at {corner}")
    return table[corner][figure]


def hand() -> dict[str, float]:
    return energy.hand_check(energy.budget(specs.load("specs/fine_11b.toml")))


# ---- The two points ----------------------------------------------------------

@pytest.mark.xfail(strict=True, raises=KeyError,
                   reason="listed miss (signoff/pending daeslope:case:hand_time): the record holds no ss_cold "
                          "figure, because the short form's conversions of 0.47 LSB decided at START there")
def test_shift_to_done_at_ss_cold_agrees_with_the_bench():
    assert energy.agrees(hand()["shift_done_ns"], bench("ss_cold", "conversion_ns"))


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold", "ff_hot"])
def test_shift_to_done_agrees_with_the_formula_at_the_benchs_own_l(corner):
    """Plan 3.6's lead plus L + 1 taps, with the sizing's tap and the DONE tap of the record's run."""
    from daeslope.fine import stage

    fine = stage.size(specs.load("specs/fine_11b.toml"))
    last = bench(corner, "last_tap")
    formula = fine.shift_to_start_ns + (last + 1) * fine.unit_delay_ns[corner]
    assert energy.agrees(formula, bench(corner, "conversion_ns"))


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending daeslope:case:hand_energy): hand 12.3 pJ "
                                       "at tt against the bench's 21.1 pJ; the hand counts node capacitance and "
                                       "the comparator's sized current only, and no wiring beyond a figure a node")
def test_energy_at_tt_agrees_with_the_bench():
    assert energy.agrees(hand()["energy_pj"], bench("tt", "energy_pj"))


# ---- The agreement rule ------------------------------------------------------

@pytest.mark.parametrize("hand_value, bench_value, ok", [
    (10.0, 14.9, True), (10.0, 15.1, False), (14.9, 10.0, True), (15.1, 10.0, False),
    (10.0, 20.0, False), (20.0, 10.0, False),
])
def test_agreement_within_one_and_a_half_either_way(hand_value, bench_value, ok):
    assert energy.agrees(hand_value, bench_value) is ok


@pytest.mark.parametrize("hand_value, bench_value", [(0.0, 10.0), (10.0, -1.0), (math.nan, 10.0)])
def test_a_missing_or_non_positive_figure_fails(hand_value, bench_value):
    with pytest.raises(ValueError, match="positive"):
        energy.agrees(hand_value, bench_value)


@pytest.mark.parametrize("order", [1, -1])
def test_the_checks_take_their_own_corners_in_either_order(order):
    # ss_cold is not the longest nor tt the most energetic here, and the checks still take them
    rows = [energy.Budget("ss_cold", 100.0, 20.0, 3.0, 4.0, 0.5, 12.0),
            energy.Budget("tt", 100.0, 15.0, 2.0, 4.0, 0.4, 13.0),
            energy.Budget("ff_hot", 100.0, 14.0, 6.0, 4.0, 0.3, 7.0)][::order]
    assert energy.hand_check(rows) == {"shift_done_ns": 12.0, "energy_pj": pytest.approx(6.4)}


def test_printed_hand_check_points(capsys):
    from daeslope import cli
    from daeslope.fine import stage

    spec = specs.load("specs/fine_11b.toml")
    data = cli.show_slope(spec, stage.size(spec))
    out = capsys.readouterr().out.splitlines()
    at = out.index("Hand check against the convert bench, within a factor of 1.5:")
    assert out[at + 1].split() == ["SHIFT", "to", "DONE", "at", "ss_cold", f"{data['hand_check']['shift_done_ns']:.2f}",
                                   "ns"]
    assert out[at + 2].split() == ["energy", "at", "tt", f"{data['hand_check']['energy_pj']:.2f}", "pJ"]
    assert data["hand_check"] == hand()


def test_a_budget_without_the_checked_corners_fails():
    rows = [r for r in energy.budget(specs.load("specs/fine_11b.toml")) if r.corner != "ss_cold"]
    with pytest.raises(ValueError, match="ss_cold"):
        energy.hand_check(rows)


def test_a_garbled_record_fails(tmp_path):
    bad = tmp_path / "record.txt"
    bad.write_text("convert tt conversion_ns 17\n")
    with pytest.raises(ValueError, match="garbled"):
        record(bad)


@pytest.mark.parametrize("line", ["convert tt: conversion_ns=seventeen\n",
                                  "convert tt: conversion_ns\n"])
def test_a_record_figure_that_is_not_a_number_fails(tmp_path, line):
    bad = tmp_path / "record.txt"
    bad.write_text(line)
    with pytest.raises(ValueError):
        record(bad)


def test_a_figure_missing_from_the_record_fails():
    with pytest.raises(KeyError, match="no_such_figure"):
        bench("tt", "no_such_figure")
