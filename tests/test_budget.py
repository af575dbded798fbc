# ----------------------------------------------------------------------------
# test_budget.py   Paper and conversion budgets against hand calculations
# ----------------------------------------------------------------------------

import math

import pytest

from daeslope import budget, spec
from daeslope.fine import energy


def test_full_scale_loss():
    # 36 / (2048 + 36)
    assert budget.full_scale_loss(2048, 36) == pytest.approx(0.017274, rel=1e-4)


def test_lsb_ideal_and_reduced():
    # 1.8 V / 4096 = 439.45 uV, times 2048 / 2084 = 431.86 uV
    assert budget.ideal_lsb(0.9, 12) == pytest.approx(439.453e-6, rel=1e-5)
    assert budget.reduced_lsb(0.9, 12, 2048, 36) == pytest.approx(431.86e-6, rel=1e-4)


def test_dcmp_noise_bound():
    # (4 - 0.5) x 430 uV / 5
    assert budget.dcmp_noise_bound(4, 0.5, 430e-6, 5) == pytest.approx(301e-6, rel=1e-6)


def test_sampling_capacitor():
    # 24 kT / LSB^2 with kT at 300 K: 9.941e-20 / 1.9312e-7
    assert budget.sampling_cap(439.453e-6) == pytest.approx(0.51474e-12, rel=1e-4)


def test_unit_rounds_up_to_a_tenth_of_a_femtofarad():
    assert budget.rounded_unit(0.51474e-12, 2048) == pytest.approx(0.3e-15)
    assert budget.rounded_unit(2048 * 0.3e-15, 2048) == pytest.approx(0.3e-15)
    assert budget.rounded_unit(2048 * 0.30001e-15, 2048) == pytest.approx(0.4e-15)


def test_ctcmp_noise():
    # total 636.40 mV / 10^3.4 = 253.35 uV, quantization 124.13 uV, sqrt(253.35^2 - 2 x 124.13^2)
    assert budget.ctcmp_noise(0.9, 68.0, 430e-6) == pytest.approx(182.68e-6, rel=1e-3)


def test_ctcmp_noise_without_room_fails():
    with pytest.raises(budget.BudgetError):
        budget.ctcmp_noise(0.9, 80.0, 430e-6)


@pytest.mark.parametrize("snr_db, room", [(71.186, True), (71.187, False)])
def test_ctcmp_noise_either_side_of_the_edge(snr_db, room):
    # no room once 0.9 V / sqrt 2 / 10^(SNR/20) = sqrt 2 x 124.13 uV, at 20 log10(3625.2) = 71.1867 dB
    if room:
        assert budget.ctcmp_noise(0.9, snr_db, 430e-6) > 0
    else:
        with pytest.raises(budget.BudgetError):
            budget.ctcmp_noise(0.9, snr_db, 430e-6)


def test_infeasible_snr_target_names_the_field():
    with pytest.raises(budget.BudgetError) as caught:
        budget.paper_budgets(spec.load("tests/cases/specs/infeasible_snr.toml"))
    message = str(caught.value)
    assert message.startswith("tests/cases/specs/infeasible_snr.toml: paper.snr_target_db = 80 ")
    assert "\n" not in message


def test_fom_schreier():
    # 67.12 + 10 log10(32 MHz / 204 uW)
    assert budget.fom_schreier(67.12, 64e6, 204e-6) == pytest.approx(179.075, abs=1e-3)


@pytest.mark.parametrize("value, status", [(1.0099, "reproduced"), (1.0101, "compared"),
                                           (0.9901, "reproduced"), (0.9899, "compared")])
def test_status_just_either_side_of_one_percent(value, status):
    assert budget.Budget("x", value, "", 1.0).status == status


def test_paper_figures():
    rows = {b.name: b for b in budget.paper_budgets(spec.load("specs/paper_12b.toml"))}
    assert rows["fine LSB"].status == "reproduced"
    assert rows["D-CMP noise bound"].status == "reproduced"
    assert rows["FoM (Schreier)"].status == "reproduced"
    assert rows["full-scale loss"].status == "compared"
    assert rows["sampling capacitor, ideal LSB"].status == "compared"
    assert rows["sampling capacitor, unit rounded up"].value == pytest.approx(0.6144, rel=1e-3)


def test_budgets_need_the_paper_section():
    with pytest.raises(budget.BudgetError):
        budget.paper_budgets(spec.load("specs/fine_11b.toml"))


# ---- Conversion budget lines -------------------------------------------------

def row(corner="tt", comparator=4.5, logic=4.0, array=0.5, time=14.0):
    return energy.Budget(corner, 100.0, 10.0, comparator, logic, array, time, 30)


def test_lines_of_the_conversion_budget():
    assert energy.LIMITS_PJ == {"comparator": 4.5, "logic": 4.0, "array": 0.5, "margin": 1.0}
    assert sum(energy.LIMITS_PJ.values()) == pytest.approx(energy.TOTAL_PJ) == pytest.approx(10.0)
    assert energy.BUDGET_NS == 14.0


def test_total_and_margin():
    # 4.2 + 3.1 + 0.4 = 7.7 pJ, leaving 2.3 pJ of the 10
    r = row(comparator=4.2, logic=3.1, array=0.4)
    assert r.total_pj == pytest.approx(7.7)
    assert r.margin_pj == pytest.approx(2.3)


def test_every_part_on_its_line_passes():
    assert row().over() == []


@pytest.mark.parametrize("parts, over", [
    ({"comparator": 4.51, "logic": 3.9}, ["comparator"]),
    ({"logic": 4.01, "comparator": 4.4}, ["logic"]),
    ({"array": 0.51, "comparator": 4.4}, ["array"]),
    ({"array": 0.51}, ["array", "margin"]),
    ({"comparator": 5.51}, ["comparator", "margin", "total"]),
    ({"time": 14.01}, ["time"]),
])
def test_just_past_each_line(parts, over):
    assert row(**parts).over() == over


def test_a_figure_that_is_not_a_number_is_past_its_line():
    assert row(comparator=math.nan).over() == ["comparator", "margin", "total"]
    assert row(time=math.nan).over() == ["time"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_each_part_in_either_order(order):
    first = row("ss_cold", comparator=4.2, logic=3.0, array=0.58, time=14.03)
    second = row("ff_hot", comparator=6.0, logic=3.0, array=0.39, time=7.14)
    most = energy.worst([first, second][::order])
    assert most["comparator"] == ("ff_hot", 6.0)
    assert most["array"] == ("ss_cold", 0.58)
    assert most["time"] == ("ss_cold", 14.03)
    assert most["logic"] == ("all", 3.0)
    # 6.0 + 3.0 + 0.39 = 9.39 pJ against 4.2 + 3.0 + 0.58 = 7.78 pJ
    assert most["total"] == ("ff_hot", pytest.approx(9.39))
    assert most["margin"] == ("ff_hot", pytest.approx(0.61))


def test_worst_of_no_corner_fails():
    with pytest.raises(ValueError, match="no corner"):
        energy.worst([])


def test_printed_budget_table():
    out = energy.lines([row("ss_cold", comparator=4.2, logic=3.0, array=0.58, time=14.03),
                        row("ff_hot", comparator=6.0, logic=3.0, array=0.39, time=7.14)])
    assert out[0].split() == ["corner", "L", "cmp", "uA", "on", "ns", "cmp", "pJ", "logic", "pJ", "array", "pJ",
                              "margin", "pJ", "total", "pJ", "SHIFT-DONE", "ns", "over"]
    assert out[1].split() == ["line", "<=4.5", "<=4.0", "<=0.5", ">=1.0", "<=10.0", "<=14.0"]
    # 4.2 + 3.0 + 0.58 = 7.78 pJ, margin 2.22 pJ
    assert out[2].split(None, 10) == ["ss_cold", "30", "100.0", "10.00", "4.20", "3.00", "0.58", "2.22", "7.78",
                                      "14.03", "array, time"]
    assert out[3].split(None, 10) == ["ff_hot", "30", "100.0", "10.00", "6.00", "3.00", "0.39", "0.61", "9.39",
                                      "7.14", "comparator, margin"]
    assert out[4].split() == ["worst", "6.00", "3.00", "0.58", "0.61", "9.39", "14.03"]
    assert out[5].split() == ["at", "ff_hot", "all", "ss_cold", "ff_hot", "ff_hot", "ss_cold"]
    # each figure ends under the end of its heading
    end = lambda line, text: line.index(text) + len(text)
    for heading, line, figure in [("cmp pJ", 1, "<=4.5"), ("cmp pJ", 2, "4.20"), ("logic pJ", 2, "3.00"),
                                  ("margin pJ", 2, "2.22"), ("SHIFT-DONE ns", 2, "14.03"),
                                  ("total pJ", 4, "9.39"), ("array pJ", 5, "ss_cold")]:
        assert end(out[line], figure) == end(out[0], heading)


def test_a_row_within_every_line_prints_none():
    assert energy.lines([row()])[2].endswith("  none")
