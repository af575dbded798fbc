# ----------------------------------------------------------------------------
# test_staircase.py   Decision taps to code widths, line distance and delay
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
    widths = sc.code_widths(residues, taps)
    assert widths == [(6, pytest.approx(0.5)), (7, pytest.approx(1.0)), (8, pytest.approx(1.0)),
                      (9, pytest.approx(1.0))]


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
    ([0.0, 1.0, 2.0], [5.0, 7.0, 6.0], "moves back"),
])
def test_missing_garbled_or_backward_decisions_fail(residues, taps, words):
    with pytest.raises(sc.StaircaseError, match=words):
        sc.figures(residues, taps)


def test_residues_decided_at_start_lie_below_the_range():
    fig = sc.figures([-3.875, -3.5, -3.0] + RES[8:], [0.0, 0.0] + [r + 9.0 for r in [-3.0] + RES[8:]])
    assert fig.below == 2
    assert fig.code_min_lsb == pytest.approx(1.0)


def test_a_decision_at_start_above_the_range_start_fails():
    with pytest.raises(sc.StaircaseError, match="out of order"):
        sc.figures([-3.0, -2.0, -1.0, 0.0], [6.0, 0.0, 8.0, 9.0])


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
.subckt ct_comparator INP INN OUT EN VDD VSS
* ideal: OUT follows the sign of the input, less 10 uV, 0.3 ns later
bcmp c 0 v = v(VDD) * (0.5 + 0.5 * tanh(1e6 * (v(INP) - v(INN) - 1e-5)))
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
    widths = dict(sc.code_widths(residues, taps, top))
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


def test_a_run_that_ends_before_the_top_code_fails():
    residues = [float(r) for r in range(-4, 11)] + [11.125, 11.5]
    taps = [r + 9.0 for r in residues[:-1]] + [float("inf")]
    with pytest.raises(sc.StaircaseError, match="ends before"):
        sc.figures(residues, taps)


def test_an_undecided_residue_below_a_decided_one_fails():
    with pytest.raises(sc.StaircaseError, match="below a decided"):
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
    named = delay.unit_delay_ngspice("tt", folder=tmp_path / "b", stages=2)["unit_ns"]
    assert source == "chain" and tap == pytest.approx(named, rel=1e-6)
