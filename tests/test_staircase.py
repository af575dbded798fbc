# ----------------------------------------------------------------------------
# test_staircase.py   Decision taps to codes, raw counts, line and delay
# ----------------------------------------------------------------------------

import math
import shutil
import subprocess

import pytest

from daeslope.fine import staircase as sc


def linear(residues, offset=9.0):
    return [r + offset for r in residues]


RES = [-3.875 + 0.125 * k for k in range(127)]   # -3.875 to +11.875


def from_widths(widths, first=-4.0, tap=5):
    """Residues at the code edges of the given widths, and whole decision taps there."""
    residues, r = [first], first
    for w in widths:
        r += w
        residues.append(r)
    return residues, [float(tap + k) for k in range(len(residues))]


# ---- Widths ----------------------------------------------------------------

def test_a_linear_comparator_gives_codes_of_one_lsb():
    fig = sc.figures(RES, linear(RES))
    assert fig.code_min_lsb == pytest.approx(1.0)
    assert fig.code_max_lsb == pytest.approx(1.0)
    assert fig.line_tap == pytest.approx(0.0, abs=1e-12)


def test_code_widths_against_a_hand_count():
    # the decision moves 2 taps over the first LSB, so those codes are half an LSB
    residues = [-4.0, -3.0, -2.0, -1.0, 0.0]
    taps = [5.0, 7.0, 8.0, 9.0, 10.0]
    widths = {code: (least, most) for code, least, most in sc.code_spans(residues, taps)}
    assert widths == {6: pytest.approx((0.5, 0.5)), 7: pytest.approx((1.0, 1.0)), 8: pytest.approx((1.0, 1.0)),
                      9: pytest.approx((1.0, 1.0))}


@pytest.mark.parametrize("order", [0, 1])
def test_narrowest_and_widest_are_found_in_either_order(order):
    # one code of 0.6 LSB and one of 1.4 LSB, placed in both orders
    pair = [0.6, 1.4] if order == 0 else [1.4, 0.6]
    widths = [1.0] * 3 + [pair[0]] + [1.0] * 5 + [pair[1]] + [1.0] * 6
    fig = sc.figures(*from_widths(widths))
    assert fig.code_min_lsb == pytest.approx(0.6)
    assert fig.code_max_lsb == pytest.approx(1.4)


@pytest.mark.parametrize("width, inside", [(0.66, True), (0.64, False), (1.34, True), (1.36, False)])
def test_widths_just_inside_and_outside_the_rows(width, inside):
    widths = [1.0] * 7 + [width] + [1.0] * 8
    fig = sc.figures(*from_widths(widths))
    held = sc.CODE_MIN <= fig.code_min_lsb and fig.code_max_lsb <= sc.CODE_MAX
    assert held is inside


# ---- Line --------------------------------------------------------------------

@pytest.mark.parametrize("bend, inside", [(0.256, True), (0.2773, False)])
def test_line_distance_just_inside_and_outside(bend, inside):
    # one of 16 residues off the line by `bend`: it lies bend (1 - 1/16) from the fitted line
    residues = [float(r) for r in range(-4, 12)]
    taps = [r + 9.0 for r in residues]
    taps[5] += bend
    distance, _ = sc.line_distance(residues, taps)
    assert distance == pytest.approx(bend * (1 - 1 / 16))
    assert (distance <= sc.LINE_MAX) is inside


def test_codes_of_07_lsb_pass_widths_but_not_the_line():
    # the review's case: 0.7 LSB codes from 0 to 11 LSB move the decision 15.7 taps
    residues = [float(r) for r in range(-4, 12)]
    taps = [r + 9.0 if r <= 0 else 9.0 + r / 0.7 for r in residues]
    fig = sc.figures(residues, taps)
    assert fig.code_min_lsb == pytest.approx(0.7)
    assert fig.line_tap > sc.LINE_MAX


def test_line_uses_only_residues_from_minus_4_to_11():
    residues = [-3.5, 0.0, 11.0, 11.5]
    taps = [5.5, 9.0, 20.0, 40.0]
    distance, offset = sc.line_distance(residues, taps)
    assert offset == pytest.approx(9.0) and distance == pytest.approx(0.0)


# ---- Late residue ----------------------------------------------------------

def test_late_delay_counts_from_the_crossing_step():
    assert sc.crossing_step(11.0) == 16
    assert sc.crossing_step(-3.875) == 1
    assert sc.crossing_step(0.0) == 5
    assert sc.late_delay([0.0, 11.125], [14.0, 27.5]) == pytest.approx(11.5)


# ---- Bad input -------------------------------------------------------------

@pytest.mark.parametrize("residues, taps, words", [
    ([0.0, 1.0], [1.0], "residues against"),
    ([0.0, 1.0], [1.0, float("nan")], "no decision tap"),
    ([0.0, 1.0], [1.0, None], "no decision tap"),
    ([1.0, 0.0], [1.0, 2.0], "must rise"),
])
def test_missing_or_garbled_decisions_fail(residues, taps, words):
    with pytest.raises(sc.StaircaseError, match=words):
        sc.figures(residues, taps)


def test_residues_decided_at_start_lie_below_the_range():
    fig = sc.figures([-3.875, -3.5, -3.0] + RES[8:], [0.0, 0.0] + [r + 9.0 for r in [-3.0] + RES[8:]])
    assert fig.below == 2
    assert fig.code_min_lsb == pytest.approx(1.0)


def test_a_decision_at_start_above_the_range_start_splits_a_code():
    # -2 decides at START between 6 and 8 taps: codes 0 to 5 are passed on the way down
    # (1/6 LSB) and again on the way up (1/8 LSB), code 7 only on the way up
    widths = {code: most for code, _, most in sc.code_spans([-3.0, -2.0, -1.0, 0.0, 1.0], [6.0, 0.0, 8.0, 9.0, 10.0])}
    assert widths[3] == pytest.approx(1 / 6 + 1 / 8)
    assert widths[7] == pytest.approx(1 / 8) and widths[8] == pytest.approx(1.0)
    assert sc.figures([-3.0, -2.0, -1.0, 0.0, 1.0], [6.0, 0.0, 8.0, 9.0, 10.0]).below == 0


def test_a_decision_that_moves_back_is_measured_not_refused():
    # 7.0 to 6.0 taps: code 6 gets the whole second LSB and code 7 none of it
    assert [(code, most) for code, _, most in sc.code_spans([0.0, 1.0, 2.0, 3.0], [5.0, 7.0, 6.0, 9.0])] == [
        (6, pytest.approx(0.5 + 1.0 + 1 / 3)), (7, pytest.approx(1 / 3)), (8, pytest.approx(1 / 3))]


def test_a_run_without_the_late_residue_fails():
    with pytest.raises(sc.StaircaseError, match="no run"):
        sc.late_delay([0.0, 1.0, 2.0], [9.0, 10.0, 11.0])
    assert sc.figures([0.0, 1.0, 2.0], [9.0, 10.0, 11.0]).late_tap is None


@pytest.mark.parametrize("log, words", [
    ("decision 0.0 9.5\n", "no decision at \\+1"),
    ("decision 0.0 9.5\ndecision 1.0 failed\n", "garbled"),
    ("decision 0.0 9.5\ndecision 1.0 10.5\nt_dec = failed\n", "failed"),
])
def test_read_decisions_refuses_missing_and_garbled_lines(log, words):
    with pytest.raises(sc.StaircaseError, match=words):
        sc.read_decisions(log, (0.0, 1.0))


def test_read_decisions_in_order():
    assert sc.read_decisions("decision 1.0 10.5\ndecision 0.0 9.5\n", (0.0, 1.0)) == [9.5, 10.5]


# ---- Deck on an ideal comparator -------------------------------------------

STANDIN = """
.subckt ct_comparator INP INN OUT EN HOLD HU HD VDDA VSS
* ideal: OUT follows the sign of the input, less 10 uV, 0.3 ns later
bcmp c 0 v = v(VDDA) * (0.5 + 0.5 * tanh(1e6 * (v(INP) - v(INN) - 1e-5)))
tdel c 0 d 0 z0=50 td=0.3n
rdel d 0 50
eout OUT 0 d 0 1
.ends ct_comparator
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
@pytest.mark.parametrize("direction", [1, -1])
def test_the_deck_reads_an_ideal_comparator(tmp_path, direction):
    # a step of 0.25 ns, a delay of 0.3 ns: residue r decides 1.2 taps after its crossing
    # step, and half an edge; the time step of tap/20 reads within 0.08 tap
    residues = (-3.5, 0.5, 5.5, 11.125, 11.5)
    taps = sc.simulate(tmp_path, "", STANDIN, 1.8, 0.25, residues, direction)
    for r, n in zip(residues, taps):
        assert n == pytest.approx(sc.crossing_step(r) + (0.3 + sc.EDGE_NS / 2) / 0.25, abs=0.08)


def test_codes_from_l_up_are_the_clipped_top_code():
    # linear to +11.125, which decides at tap 20.125 (D = 4.125, L = 22); the last bin then
    # slows to 8 taps an LSB, so its codes below L are narrow
    residues = [float(r) for r in range(-4, 12)] + [11.125, 11.5, 11.75, 11.875]
    residues = sorted(set(residues))
    taps = [r + 9.0 if r <= 11.125 else 20.125 + 8 * (r - 11.125) for r in residues]
    late = sc.late_delay(residues, taps)
    assert late == pytest.approx(20.125 - 16)
    top = sc.last_tap(late)
    assert top == 16 + 5 + 1
    # code 21 spans one tap at 8 taps an LSB and is counted; codes from 22 up are clipped
    widths = {code: most for code, _, most in sc.code_spans(residues, taps, top)}
    assert max(widths) == top - 1
    assert widths[top - 1] == pytest.approx(1 / 8)
    assert sc.figures(residues, taps).code_min_lsb == pytest.approx(1 / 8)


def test_residues_beyond_the_run_are_the_clipped_top_code():
    # linear to +11.375, then the last bin slows: 11.5 at tap 30, the rest beyond the run
    residues = [r for r in RES if r <= 11.375] + [11.5, 11.625, 11.75, 11.875]
    taps = [r + 9.0 for r in residues[:-4]] + [30.0] + [float("inf")] * 3
    fig = sc.figures(residues, taps)
    assert fig.code_min_lsb == pytest.approx(0.125 / (30.0 - 20.375))
    assert fig.code_max_lsb == pytest.approx(1.0)
    assert sc.read_decisions("decision 0.0 9.5\ndecision 1.0 beyond\n", (0.0, 1.0)) == [9.5, float("inf")]


def test_an_undecided_residue_below_l_leaves_its_gap_to_every_code_in_it():
    # +11.125 decides at 20.125 (L = 22) and +11.5 never: code 20 has 0.125 LSB below the gap
    # and may take all 0.375 LSB of it, code 21 none or all of it
    residues = [float(r) for r in range(-4, 11)] + [11.125, 11.5]
    taps = [r + 9.0 for r in residues[:-1]] + [float("inf")]
    spans = {code: (least, most) for code, least, most in sc.code_spans(residues, taps, 22)}
    assert spans[20] == pytest.approx((0.125, 0.5)) and spans[21] == pytest.approx((0.0, 0.375))
    fig = sc.figures(residues, taps)
    assert fig.code_min_lsb == 0.0 and fig.code_max_lsb == pytest.approx(1.0)


def test_an_undecided_residue_without_a_late_residue_fails():
    with pytest.raises(sc.StaircaseError, match="did not decide"):
        sc.figures([0.0, 1.0, 2.0], [9.0, float("inf"), 11.0])


# ---- Tap delay at a corner ---------------------------------------------------

ROOT = __import__("pathlib").Path(__file__).resolve().parents[1]


def test_a_specification_corner_takes_the_sizings_tap():
    from daeslope import spec as specs
    from daeslope.fine import stage

    fine = stage.size(specs.load(str(ROOT / "specs" / "fine_11b.toml")))
    tap, lead, source = sc.timing("ss_cold", str(ROOT / "specs" / "fine_11b.toml"))
    assert (tap, lead, source) == (fine.unit_delay_ns["ss_cold"], fine.shift_to_start_ns, "sizing")


def test_an_unknown_corner_without_a_crossing_fails():
    with pytest.raises(sc.StaircaseError, match="no crossing"):
        sc.timing("nokit_cold", str(ROOT / "specs" / "fine_11b.toml"))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_a_crossing_tap_is_the_chain_at_its_corner(tmp_path):
    # the chain at tt, 1.8 V and 27 C, given as a crossing, equals the named tt chain
    from daeslope.fine import delay

    tap, _, source = sc.timing("tt_again", str(ROOT / "specs" / "fine_11b.toml"), ("tt", 1.8, 27.0), tmp_path / "a")
    named = delay.unit_delay_ngspice("tt", folder=tmp_path / "b", stages=1)["unit_ns"]
    assert source == "chain" and tap == pytest.approx(named, rel=1e-6)


# ---- Raw counts ------------------------------------------------------------

WHOLE = [float(r) for r in range(-4, 13)]


def sampled(corners, extra=()):
    """A piecewise-linear decision curve through corners, read at every whole residue,
    +11.125 LSB, the corners themselves and extra; inf past the last corner."""
    residues = sorted(set(WHOLE) | {sc.LATE_RES} | {r for r, _ in corners} | set(extra))
    taps = []
    for r in residues:
        if r > corners[-1][0]:
            taps.append(float("inf"))
            continue
        k = next(k for k in range(1, len(corners)) if r <= corners[k][0])
        (r0, n0), (r1, n1) = corners[k - 1], corners[k]
        taps.append(n0 + (n1 - n0) * (r - r0) / (r1 - r0))
    return residues, taps


def stretched(width):
    # slope 1 but code 12 stretched to `width`; +11.125 then decides at 21.625 - width, so L = 22
    return sampled([(-4.0, 5.5), (2.5, 12.0), (2.5 + width, 13.0), (11.125, 21.625 - width), (11.5, 23.5)])


def test_a_hand_worked_curve():
    # n = r + 9.5, except that +3 LSB decides at 11.75 taps in place of 12.5, and +12 never
    # decides. +11.125 decides at 20.625, 4.625 taps after step 16, so L = 16 + 5 + 1 = 22.
    # Counts: -4 to +2 give 5 to 11, +3 gives 11 again, +4 to +11 give 13 to 20, +12 gives L.
    # Code 11 runs from n = 11 at +1.5 LSB to n = 12 at 3 + 0.25 / 1.75 LSB.
    residues = WHOLE[:-1] + [sc.LATE_RES, 11.5, 12.0]
    taps = [r + 9.5 for r in residues[:-2]] + [23.0, float("inf")]
    taps[residues.index(3.0)] = 11.75
    raw = sc.raw_figures(residues, taps)
    assert raw.counts[2] == raw.counts[3] == 11 and raw.counts[12] == 22
    assert raw.monotonic == 1
    assert raw.own_count == 0
    assert raw.raw_max_lsb == pytest.approx(3 + 0.25 / 1.75 - 1.5)


def test_a_linear_curve_counts_every_whole_residue_once():
    raw = sc.raw_figures(*stretched(1.0))
    assert (raw.monotonic, raw.own_count) == (1, 1)
    assert raw.raw_max_lsb == pytest.approx(1.0)
    assert list(raw.counts.values()) == list(range(5, 21)) + [22]


@pytest.mark.parametrize("width, inside", [(1.34, True), (1.36, False)])
def test_widest_raw_code_just_inside_and_outside(width, inside):
    raw = sc.raw_figures(*stretched(width))
    assert raw.raw_max_lsb == pytest.approx(width)
    assert (raw.raw_max_lsb <= sc.CODE_MAX) is inside


@pytest.mark.parametrize("order", [0, 1])
def test_widest_raw_code_is_found_in_either_order(order):
    # codes of 1.2 and 1.3 LSB, the wider one first or second
    first, second = (1.3, 1.2) if order == 0 else (1.2, 1.3)
    corners = [(-4.0, 5.5), (-1.5, 8.0), (-1.5 + first, 9.0), (4.5 + first, 15.0), (4.5 + first + second, 16.0),
               (11.125, 22.625 - first - second), (11.5, 24.0)]
    assert sc.raw_figures(*sampled(corners)).raw_max_lsb == pytest.approx(1.3)


@pytest.mark.parametrize("back, monotonic", [(0.0, 1), (0.3, 1), (0.4, 0)])
def test_a_count_that_falls_is_not_monotonic(back, monotonic):
    # +5 decides `back` taps before +4.875 (at 14.375); the count falls once it drops below 14
    residues, taps = sampled([(-4.0, 5.5), (4.875, 14.375), (5.0, 14.375 - back), (11.125, 20.625), (11.5, 23.5)])
    raw = sc.raw_figures(residues, taps)
    assert raw.monotonic == monotonic
    assert sc.figures(residues, taps).code_max_lsb > 0


def test_a_fall_past_the_top_bin_keeps_the_count_monotonic():
    # +11.625 beyond the run, +11.75 at tap 30: both count L = 22
    residues, taps = stretched(1.0)
    assert residues[-3:] == [11.125, 11.5, 12.0]
    residues, taps = residues[:-1] + [11.625, 11.75, 12.0], taps[:-1] + [float("inf"), 30.0, float("inf")]
    raw = sc.raw_figures(residues, taps)
    assert raw.monotonic == 1 and raw.counts[12] == 22


@pytest.mark.parametrize("at_start, own", [([], 1), ([-4.0], 1), ([-4.0, -3.0], 0)])
def test_a_zero_count_is_allowed_once(at_start, own):
    residues, taps = stretched(1.0)
    taps = [0.0 if r in at_start else n for r, n in zip(residues, taps)]
    raw = sc.raw_figures(residues, taps)
    assert raw.own_count == own and raw.monotonic == 1
    assert sorted(raw.counts.values())[:len(at_start)] == [0] * len(at_start)


def test_two_whole_residues_in_one_code_fail_the_own_count():
    # +6 decides at 14.9 in place of 15.5, inside the code of +5
    residues, taps = stretched(1.0)
    taps[residues.index(6.0)] = 14.9
    raw = sc.raw_figures(residues, taps)
    assert raw.counts[5] == raw.counts[6] == 14 and raw.own_count == 0


@pytest.mark.parametrize("drop, words", [(-4.0, "whole residue -4"), (12.0, "whole residue \\+12"),
                                         (sc.LATE_RES, "no run at \\+11.125")])
def test_a_missing_whole_or_late_residue_fails(drop, words):
    residues, taps = stretched(1.0)
    k = residues.index(drop)
    with pytest.raises(sc.StaircaseError, match=words):
        sc.raw_figures(residues[:k] + residues[k + 1:], taps[:k] + taps[k + 1:])


@pytest.mark.parametrize("bad", [float("nan"), None, "12.5"])
def test_a_garbled_decision_fails_the_raw_figures(bad):
    residues, taps = stretched(1.0)
    taps[residues.index(3.0)] = bad
    with pytest.raises(sc.StaircaseError, match="no decision tap"):
        sc.raw_figures(residues, taps)


@pytest.mark.parametrize("top_points, widest", [((), 1.5), ((11.25, 11.375, 11.5, 11.625), 1.0)])
def test_an_undecided_residue_below_l_gives_each_code_its_gap(top_points, widest):
    # n = r + 9.5 to +11.125 (L = 22), and the next residue never decides. Code 20 starts at
    # +10.5 LSB; with +12 next, it may take the whole gap (0.625 + 0.875 LSB). With 1/8 LSB
    # points it ends at +11.5 (n = 21.0), exactly 1 LSB, and the gap above touches code 21 only.
    residues = sorted(WHOLE + [sc.LATE_RES, *top_points])
    taps = [r + 9.5 if r <= 11.5 else float("inf") for r in residues]
    raw = sc.raw_figures(residues, taps)
    assert raw.raw_max_lsb == pytest.approx(widest)
    assert raw.counts[12] == 22 and raw.monotonic == 1


def test_a_decision_after_an_undecided_residue_is_not_monotonic():
    # +11.25 never decides, +11.875 decides at 20.5 taps, under L = 22: its count falls
    residues = sorted(WHOLE + [sc.LATE_RES, 11.25, 11.875])
    taps = [r + 9.5 if r <= sc.LATE_RES else float("inf") for r in residues]
    taps[residues.index(11.875)] = 20.5
    raw = sc.raw_figures(residues, taps)
    assert (raw.monotonic, raw.own_count) == (0, 1)


@pytest.mark.parametrize("tail, late, fails", [(7, 4.625, False), (6, 4.625, True), (7, 5.001, True)])
def test_the_run_must_be_read_at_tap_l(tail, late, fails):
    # L = 16 + ceil(D) + 1; the run is read for the last time at 16 + tail - 1 taps
    if fails:
        with pytest.raises(sc.StaircaseError, match="before L"):
            sc.read_through(late, tail)
    else:
        assert sc.read_through(late, tail) == 22


# ---- Worse direction -------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_the_worse_direction_is_printed(order):
    figure = sc.Figures(0.9, 1.1, 0.1, 4.6, 12.0)
    good = sc.RawFigures(1, 1.1, 1, {r: r + 9 for r in range(-4, 13)})
    bad = sc.RawFigures(0, 1.3, 0, {r: r + 9 for r in range(-4, 13)})
    raw = {"up": good, "down": bad} if order == 0 else {"up": bad, "down": good}
    lines = sc.report(0.25, {"up": figure, "down": figure}, raw)
    assert "monotonic = 0" in lines and "raw_max_lsb = 1.3000" in lines and "own_count = 0" in lines
    assert f"monotonic_{'down' if order == 0 else 'up'} = 0" in lines
    assert f"raw_max_lsb_{'up' if order == 0 else 'down'} = 1.1000" in lines


# ---- Deck ------------------------------------------------------------------

@pytest.mark.parametrize("direction, held, idle", [(1, "hd", "hu"), (-1, "hu", "hd")])
def test_the_deck_holds_the_comparator_until_start(direction, held, idle):
    text = sc.deck("", "", 1.8, 0.25, (0.125,), direction, lead_ns=1.0, tail=20)
    start = sc.SHIFT_NS + 1.0
    hold = (f"pwl(0 0 {sc.SHIFT_NS}n 0 {sc.SHIFT_NS + sc.HOLD_EDGE_NS:.4f}n 1.8 "
            f"{start:.4f}n 1.8 {start + sc.HOLD_EDGE_NS:.4f}n 0)")
    assert f"vhold hold 0 {hold}" in text
    assert f"v{held}  {held}  0 {hold}" in text
    assert f"v{idle}  {idle}  0 0" in text
    assert "xdut inp inn out en hold hu hd vdd 0 ct_comparator" in text
    assert f"tran 0.0125n {start + 36 * 0.25:.4f}n" in text
