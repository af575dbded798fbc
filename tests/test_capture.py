# ----------------------------------------------------------------------------
# test_capture.py   Capture phase and code map on the model
# ----------------------------------------------------------------------------

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from daeslope.fine import capture, model
from daeslope.fine.capture import CaptureError, Corner
from daeslope.fine.model import Curve, Model, ModelError


def netlist() -> str:
    lines = [".subckt fine_quantizer VXP VXN VSS"]
    for side, plate in (("p", "VXP"), ("n", "VXN")):
        for k in range(1, 13):
            lines.append(f"X{side}{k} {plate} d{side}{k} sky130_fd_pr__cap_mim_m3_1 l=2 w=2")
    lines += ["Cw99 VXP VSS 20f", "Cw98 VXN VSS 20f", ".ends"]
    return "\n".join(lines)


def linear(capture_ns: float = 0.0, last: int = 32) -> Model:
    """Equal units and a decision of x + 10 taps of 1 ns: code = floor(r + 10 + capture)."""
    plates = model.plates(netlist(), "typ", 1048)
    weights = {s: model.weights(plates, s, 1.8) for s in (0, 1)}
    residues = [-3.875 + 0.125 * k for k in range(127)]
    curve = Curve(residues, [r + 10.0 for r in residues], 1.0)
    m = Model(weights, {0: curve, 1: curve}, model.uniform_taps(1.0), last)
    return capture.at_capture(m, {0: capture_ns, 1: capture_ns})


# ---- R2 selection ----------------------------------------------------------

@pytest.mark.parametrize("delay, half", [
    (7.2499, True), (7.25, False), (7.5, False), (7.75, False), (7.7501, True), (8.0, True),
])
def test_half_tap_just_inside_and_just_past_each_limit(delay, half):
    assert capture.half_tap(delay) is half


@pytest.mark.parametrize("delay", [math.inf, math.nan])
def test_an_unread_delay_cannot_select_the_phase(delay):
    with pytest.raises(CaptureError):
        capture.half_tap(delay)


def test_r2_choice_for_a_delay_of_known_fraction():
    # +0.5 LSB crosses in step 5 at 5 ns and decides at 10.5 ns, so with 0.3 ns of
    # capture delay the clock comes 5.8 taps after the step: 0.8 lies past 0.75
    m = linear(0.3)
    assert capture.delay_taps(m, 0.5, 0) == pytest.approx(5.8, abs=1e-9)
    chosen, half = capture.r2(m)
    assert half == {0: True, 1: True}
    assert chosen.capture_ns == pytest.approx({0: 0.8, 1: 0.8})
    _, half = capture.r2(linear(0.1))
    assert half == {0: False, 1: False}


# ---- Widths and DNL --------------------------------------------------------

def test_linear_model_has_unit_codes_that_move_with_the_capture_delay():
    # the slope ends at +12 LSB, where the decision is 22 taps, so L = 22; the range
    # starts at -4 LSB, which cuts code 6 to 1 - delay
    for delay in (0.0, 0.3):
        m = linear(delay, last=22)
        located = capture.edges(m, 0)
        capture.check_rising(m, 0, located)
        found = capture.widths(located, m.last)
        assert capture.lowest_code(located) == 6
        assert min(found) == 6 and max(found) == 21
        assert found[6] == pytest.approx(1.0 - delay, abs=2e-4)
        assert capture.dnl(found)[0] == pytest.approx(delay, abs=2e-4)
        assert capture.dnl(capture.middle(found, located))[0] < 2e-3
        assert capture.missing(found) == []
        assert located[11] == pytest.approx(2.0 - delay, abs=2e-4)
    assert capture.dnl(found)[1] == 6


@pytest.mark.parametrize("found, worst", [
    ({6: 0.7, 7: 1.1}, (0.3, 6)),
    ({6: 1.1, 7: 0.7}, (0.3, 7)),
    ({6: 1.2, 7: 0.8}, (0.2, 6)),
])
def test_dnl_picks_the_worse_code_in_either_order_and_the_lower_on_a_tie(found, worst):
    value, code = capture.dnl(found)
    assert (round(value, 9), code) == worst


def test_a_code_narrower_than_the_limit_is_missing():
    assert capture.missing({6: 1.0, 7: 0.0005, 8: 0.0015}) == [7]


@pytest.mark.parametrize("values, expected", [([-0.6, 0.4], (0.6, 0)), ([0.4, -0.6], (0.6, 1))])
def test_largest_step_in_either_order(values, expected):
    assert capture.largest(values) == pytest.approx(expected)


def test_empty_inputs_fail():
    with pytest.raises(CaptureError):
        capture.dnl({})
    assert capture.largest([]) is None
    with pytest.raises(CaptureError):
        capture.widths(np.full(32, math.inf), 28)


def test_edges_that_disagree_with_the_model_are_refused():
    m = linear()
    located = capture.edges(m, 0)
    located[15] += 0.25
    with pytest.raises(CaptureError, match="departs"):
        capture.check_rising(m, 0, located)


# ---- Noise bands -----------------------------------------------------------

def test_expected_band_of_two_draws_is_their_mean_distance():
    # E|X1 - X2| of two unit normals is 2 / sqrt(pi); of 15 the tabulated d2 is 3.472
    assert capture.expected_band(2) == pytest.approx(2 / math.sqrt(math.pi), abs=1e-6)
    assert capture.expected_band(15) == pytest.approx(3.472, abs=1e-3)


def test_band_of_a_linear_model_is_the_mean_range_of_the_draws():
    # the code is a step in residue, so a residue is mixed when the N draws straddle
    # the edge, and the mixed span averages E[max - min] = d2(N) sigma
    m = linear()
    located = capture.edges(m, 0)
    rng = np.random.default_rng(3)
    sigma = 0.1
    spans = capture.bands(located, m.last, sigma, 15, rng)
    assert np.mean(spans) == pytest.approx(3.472 * sigma, rel=0.03)


def test_band_is_the_same_at_every_capture_phase_on_the_linear_model():
    means = []
    for delay in (0.0, 0.25, 0.5, 0.75):
        m = linear(delay)
        spans = capture.bands(capture.edges(m, 0), m.last, 0.1, 15, np.random.default_rng(5))
        means.append(np.mean(spans))
    assert max(means) - min(means) < 0.02


def test_band_without_noise_or_draws_fails():
    located = capture.edges(linear(), 0)
    rng = np.random.default_rng(1)
    with pytest.raises(CaptureError):
        capture.band(located, 12, 0.0, 15, rng)
    with pytest.raises(CaptureError):
        capture.band(located, 12, 0.1, 1, rng)


# ---- R3 code map -----------------------------------------------------------

def test_majority_of_8_against_7_in_both_orders():
    assert capture.majority([12] * 8 + [13] * 7) == 12
    assert capture.majority([12] * 7 + [13] * 8) == 13


@pytest.mark.parametrize("codes", [[], [12] * 7 + [13] * 7 + [14]])
def test_no_majority_fails(codes):
    with pytest.raises(CaptureError):
        capture.majority(codes)


@pytest.mark.parametrize("found, expected", [
    ([8] * 6 + [9] * 4, (8, 6)), ([8] * 4 + [9] * 6, (9, 6)), ([9, 8], (8, 1)),
])
def test_commonest_correction_in_either_order_and_the_lower_on_a_tie(found, expected):
    assert capture.commonest(found) == expected


def test_no_correction_to_count_fails():
    with pytest.raises(CaptureError):
        capture.commonest([])


def test_correction_rules():
    assert capture.correction(13, 12) == 8
    assert capture.correction(13, 11) == 8
    with pytest.raises(CaptureError, match="neighbours"):
        capture.correction(13, 11, strict=True)
    with pytest.raises(CaptureError, match="rise"):
        capture.correction(12, 12)


def test_code_map_by_hand_with_and_without_the_half_tap():
    # 0.3 ns of capture delay: +0.5 LSB reads floor(10.8) = 10, so 5 taps come off,
    # and the corrected code turns positive where r + 10.3 = 10, at -0.3 LSB for
    # each sign; R2 adds 0.5 ns, the correction becomes 6 and the edge r = 11 - 10.8
    rng = np.random.default_rng(2)
    plain = linear(0.3)
    assert capture.calibrate(plain, 0, 1e-6, rng) == 5
    assert capture.zero_edge(plain, 0, 5) == pytest.approx(-0.3, abs=2e-4)
    assert capture.step_between(plain, {0: 5, 1: 5}) == pytest.approx(-0.6, abs=4e-4)
    chosen, _ = capture.r2(plain)
    assert capture.calibrate(chosen, 1, 1e-6, rng) == 6
    assert capture.step_between(chosen, {0: 6, 1: 6}) == pytest.approx(0.4, abs=4e-4)


def test_an_offset_leaves_the_step_between_the_signs():
    m = linear(0.3)
    before = capture.step_between(m, {0: 5, 1: 5})
    shifted = dataclasses.replace(m, offset_lsb=0.1, capture_ns=dict(m.capture_ns))
    assert capture.step_between(shifted, {0: 5, 1: 5}) == pytest.approx(before, abs=4e-4)


def test_sweep_of_the_linear_model_halves_the_step_with_r2():
    m = linear(last=22)
    corner = Corner("linear", m, 1.0, {0: 0.05, 1: 0.05}, 22, Path("none"), "")
    rows = capture.sweep(corner, draws=8, repeats=5, offsets=(0.0,))
    assert max(r.mid[s, k][0] for r in rows for s in (0, 1) for k in (False, True)) < 2e-3
    assert max(r.dnl[0, False][0] for r in rows) == pytest.approx(15 / 16, abs=2e-4)
    plain = capture.worst_step([r.maps[0.0, False, False] for r in rows])
    halved = capture.worst_step([r.maps[0.0, True, False] for r in rows])
    assert plain > 0.8
    assert halved <= 0.5 + 1e-3
    assert [p for p, _, _ in capture.flips(rows, 0, False)] in ([0.5], [0.5625])


# ---- Inputs ----------------------------------------------------------------

def test_a_missing_netlist_or_corner_fails(tmp_path):
    with pytest.raises(CaptureError, match="cannot read"):
        capture.load("tt", tmp_path / "absent.spice")
    with pytest.raises(CaptureError, match="no corner"):
        capture.load("nokit_corner", tmp_path / "absent.spice")
    text = tmp_path / "cells.spice"
    text.write_text(netlist())
    bad = tmp_path / "decisions.toml"
    bad.write_text("[ss_cold]\ntap_ns = 0.5\n")
    with pytest.raises(ModelError):
        capture.load("tt", text, source=bad)


def test_a_garbled_limits_file_fails(tmp_path):
    limits = tmp_path / "fine.limits.toml"
    limits.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(CaptureError, match="cannot read"):
        capture.corner_supply("tt", limits)
    limits.write_text("[[corner]]\nname = 'tt'\nvdd = 'high'\n")
    with pytest.raises(CaptureError, match="vdd"):
        capture.corner_supply("tt", limits)


def test_command_line_fails_on_a_missing_netlist(tmp_path, capsys):
    assert capture.main(["--corner", "tt", "--netlist", str(tmp_path / "absent.spice")]) == 1
    assert "cannot read" in capsys.readouterr().err
