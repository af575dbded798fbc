# ----------------------------------------------------------------------------
# test_budget.py   Paper budgets against hand calculations
# ----------------------------------------------------------------------------

import math

import pytest

from daeslope import budget, spec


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
