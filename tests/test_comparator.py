# ----------------------------------------------------------------------------
# test_comparator.py   Comparator sizing against hand calculations
# ----------------------------------------------------------------------------

import math

import pytest

from daeslope import kit, spec
from daeslope.fine import comparator

ROOT_SPEC = "specs/fine_11b.toml"


@pytest.fixture(scope="module")
def sized():
    return comparator.size(spec.load(ROOT_SPEC))


# ---- Equations at one point ------------------------------------------------

def test_bias_resistor_in_weak_inversion_is_n_ut_ln_k_over_i():
    # a core 1000 times wider than its current needs: n Ut ln 4 / I = 1.92 x 25.87 mV x 1.386 / 6 uA
    assert comparator.bias_resistor(6.0, 10000.0, 1.0) == pytest.approx(11474, rel=0.01)


def test_bias_resistor_grows_as_the_small_core_leaves_weak_inversion():
    # the drawn core, 4 um / 1 um at 6.6 uA, sits in moderate inversion, so its step is above n Ut ln 4
    weak = comparator.bias_resistor(6.6, 10000.0, 1.0)
    drawn = comparator.bias_resistor(6.6)
    assert 1.05 * weak < drawn < 1.5 * weak


def test_bias_current_follows_t_over_r():
    # 125 C, high passives: (398.15 / 300.15) over the resistor's rise
    scale = comparator.current_scale("ss", "high", 125.0)
    assert scale == pytest.approx((398.15 / 300.15) / (kit.res_scale("high", 125.0) / kit.res_scale("typ", 27.0)))
    # the process corner does not enter: every corner at 27 C and typical passives is the tt current
    assert comparator.current_scale("ff", "typ", 27.0) == pytest.approx(1.0)


def test_load_resistor_from_the_headroom_drop():
    # 0.17 V over 18 uA
    assert comparator.load_resistor(18.0) == pytest.approx(9444.4, rel=1e-4)


def test_pair_width_from_the_offset_limit():
    # 7 mV / 1.5 / 2 = 2.33 mV, 2 (5.456 / 2.33)^2 = 10.9 um^2, 21.9 um at 0.5 um, 24 in whole ABBA fingers
    assert comparator.pair_width(7.0) == 24.0


def test_pair_width_steps_just_past_a_finger_boundary():
    # 16 um needs 2 (5.456 / s)^2 = 8 um^2, s = 2.728 mV, limit = 2 x 1.5 x s = 8.184 mV
    assert comparator.pair_width(8.184) == 16.0
    assert comparator.pair_width(8.18) == 24.0


def test_input_pair_offset_share(sized):
    parts = comparator.offset_sigma_mv(sized)
    assert parts["input pair"] == pytest.approx(math.sqrt(2) * 5.456 / math.sqrt(24 * 0.5), rel=1e-6)
    assert parts["total"] == pytest.approx(math.sqrt(sum(v * v for k, v in parts.items() if k != "total")))


def test_gm_by_inversion_coefficient():
    # Ispec = 2 x 1.92 x 1084 x 25.87 mV^2 x 48 = 133.7 uA, IC = 0.1347, factor 0.837 of 362.5 uS
    assert kit.gm_us("nfet_01v8_lvt", 18.0, 24.0, 0.5) == pytest.approx(303.4, rel=0.005)


def test_gm_falls_towards_strong_inversion():
    weak = kit.gm_us("nfet_01v8_lvt", 1.0, 24.0, 0.5) / 1.0
    strong = kit.gm_us("nfet_01v8_lvt", 400.0, 24.0, 0.5) / 400.0
    assert strong < 0.7 * weak


# ---- Device table ----------------------------------------------------------

def test_pair_is_split_into_two_devices_per_side(sized):
    pair = [d for d in sized.devices if d.role == "pair"]
    assert [d.g for d in pair] == ["INP", "INN", "INN", "INP"]
    assert sum(d.w for d in pair if d.g == "INP") == sum(d.w for d in pair if d.g == "INN")


def test_no_ideal_element_and_only_kit_models(sized):
    models = {d.model for d in sized.devices} | {r.model for r in sized.resistors}
    assert models <= {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "res_high_po_0p35",
                      "res_xhigh_po_0p35"}


def test_predictions_meet_the_limits_with_margin(sized):
    p = sized.predictions
    assert p["offset_sigma_mv"] * comparator.MARGIN_OFFSET <= p["limits"]["offset_sigma_mv"] * 1.01
    assert max(p["noise_uv"].values()) * comparator.MARGIN_NOISE <= p["limits"]["noise_uv"]


def test_limits_reader_rejects_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        comparator.limits(tmp_path / "none.toml")


def test_resistor_length_and_value_round_trip():
    # 325 ohm/sq x (8.5 + 0.247) um / 0.3258 um + 345.8 / 0.4816 = 8726 + 718 ohm
    assert kit.res_ohm(8.5) == pytest.approx(9443.6, rel=2e-3)
    assert kit.res_length(kit.res_ohm(8.5)) == pytest.approx(8.5, abs=1e-9)
