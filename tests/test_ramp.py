# ----------------------------------------------------------------------------
# test_ramp.py   Ramp bench: waveforms, edges, DNL and missing codes
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from daeslope.fine import convert, model, ramp
from daeslope.fine.ramp import Point, RampError

VDD    = 1.8
SHIFT  = 8.1
START  = 12.32
TAP    = 0.36
TIMING = convert.Timing(7.1, 4.22)
CDAC   = convert.Cdac(1048, 1060, 2.0, 2.0)


def point(sign, residue, code, capture=None, taps=None):
    taps = taps if taps is not None else [TAP * k for k in range(1, convert.TAPS + 1)]
    return Point(sign, residue, code, 0.0, None, capture, taps, 1.8, None)


# ---- Waveforms -------------------------------------------------------------

def step(t, at, low=0.0, high=VDD, width=0.02e-9):
    return np.clip((t - at) / width, 0, 1) * (high - low) + low


def waves(sign=0, code=14, lsb=1.8e-3, residue=0.5, decide=None):
    """A conversion drawn by hand: every tap of the line TAP ns after the one before from START, DONE
    and the capture clock at the decision. The last tap rises 0.4 ns before the run ends."""
    t = np.linspace(0, 30e-9, 30001)
    decide = decide if decide is not None else START + (code + 0.5) * TAP - 0.3
    towards = 1 if sign == 0 else -1
    w = {"time": t, "v(start)": step(t, START * 1e-9), "v(done)": step(t, decide * 1e-9 + 0.2e-9),
         "v(xq.cmp)": step(t, decide * 1e-9) if sign == 0 else VDD - step(t, decide * 1e-9),
         "v(xq.xcc_ck)": step(t, decide * 1e-9 + 0.3e-9)}
    # residue split over both plates; the shift moves both, each slope step one plate
    vp = -towards * residue * lsb / 2 + 0 * t - towards * 2 * lsb * (t > SHIFT * 1e-9)
    vn = towards * residue * lsb / 2 + 0 * t + towards * 2 * lsb * (t > SHIFT * 1e-9)
    for k in range(1, convert.TAPS + 1):
        fire = (START + k * TAP) * 1e-9
        w[f"v(xq.tap{k})"] = step(t, fire)
        w[f"v(t{k})"] = step(t, decide * 1e-9 + 0.3e-9) if k <= code else 0 * t
        if k <= 16:
            edge = step(t, fire, 0.0, lsb)
            if k % 2:
                vp = vp + towards * edge
            else:
                vn = vn - towards * edge
    w["v(vxp)"] = VDD / 2 + vp
    w["v(vxn)"] = VDD / 2 + vn
    return w


def test_crossing_finds_the_first_edge_of_its_sense_after_a_time():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert ramp.crossing(t, y, 0.5, True) == pytest.approx(0.5)
    assert ramp.crossing(t, y, 0.5, False) == pytest.approx(1.5)
    assert ramp.crossing(t, y, 0.5, True, after=1.0) == pytest.approx(2.5)
    assert ramp.crossing(t, y, 2.0, True) is None


def test_a_waveform_shorter_than_its_time_axis_is_refused():
    with pytest.raises(RampError, match="length"):
        ramp.crossing(np.array([0.0, 1.0]), np.array([0.0]), 0.5, True)


@pytest.mark.parametrize("sign", [0, 1])
def test_measure_reads_a_hand_drawn_conversion(sign):
    m = ramp.measure(waves(sign, code=14), sign, VDD, SHIFT, START)
    assert m["code"] == 14
    assert m["lsb_mv"] == pytest.approx(1.8, rel=1e-3)
    assert m["taps_ns"][0] == pytest.approx(TAP, abs=0.02)
    assert m["taps_ns"][9] == pytest.approx(10 * TAP, abs=0.02)
    assert m["decision_ns"] == pytest.approx((14.5 * TAP - 0.3), abs=0.02)
    # the plates cross zero halfway through step 5, which moves the positive plate alone:
    # four steps leave the common mode where it was sampled, and half a step adds a quarter LSB
    assert m["cm_lsb"] == pytest.approx(0.25 if sign == 0 else -0.25, abs=0.01)


def test_measure_refuses_a_missing_trace_a_missing_done_and_a_shift_towards_zero():
    w = waves()
    del w["v(t7)"]
    with pytest.raises(RampError, match="v\\(t7\\)"):
        ramp.measure(w, 0, VDD, SHIFT, START)
    w = waves()
    w["v(done)"] = 0 * w["time"]
    with pytest.raises(RampError, match="DONE"):
        ramp.measure(w, 0, VDD, SHIFT, START)
    with pytest.raises(RampError, match="towards zero"):
        ramp.measure(waves(0), 1, VDD, SHIFT, START)


def test_a_run_that_ends_before_the_code_is_read_is_refused():
    w = waves(decide=28.8)
    with pytest.raises(RampError, match="before the code"):
        ramp.measure(w, 0, VDD, SHIFT, START)


# ---- Deck ------------------------------------------------------------------

def test_deck_runs_each_conversion_in_turn_and_writes_its_raw_file():
    text = ramp.deck("* h", "* n", VDD, TIMING, CDAC, 32, [("c0001_s0", 0, -0.9e-3, 25.0), ("c0002_s1", 1, 2e-3, 30.0)])
    body = text[text.index(".control"):]
    assert body.index("alter vrp dc = -4.500000000e-04") < body.index("tran 0.1n 25.0000n") < \
        body.index("write c0001_s0.raw") < body.index("alter vrp dc = 1.000000000e-03") < \
        body.index("tran 0.1n 30.0000n") < body.index("write c0002_s1.raw")
    assert "alter vsgn dc = 1.8" in body and ".option klu chgtol=1e-15" in text
    assert text.splitlines()[0].startswith("* ramp")


def test_runs_select_the_setups_done_tap_else_the_top_code(monkeypatch):
    texts = []

    def fake(folder, decks, jobs):
        texts.extend(text for text, _ in decks.values())
        return {name: waves(0, code=14) for _, names in decks.values() for name in names}

    monkeypatch.setattr(ramp, "simulate", fake)
    s = setup()
    s.tap_ns, s.select = TAP, 30
    found, = ramp.run_points(s, [(0, 0.5)], 38)
    s.select = None
    ramp.run_points(s, [(0, 0.5)], 38)
    sources = [[line for line in text.splitlines() if line.startswith("vl")] for text in texts]
    assert sources == [[f"vl{i}   last{i} 0 {VDD if bit else 0}" for i, bit in enumerate(convert.last_bits(tap))]
                       for tap in (30, 38)]
    assert found.code == 14


def test_deck_drives_vdda_vdd_and_vrefp_as_the_convert_bench_does():
    text = ramp.deck("* h", "* n", VDD, TIMING, CDAC, 32, [("c1", 0, 0.0, 25.0)])
    for line in convert.supplies(VDD):
        assert line in text.splitlines()
    assert " vdd vdda 0 vrefp " in convert.dut()


def test_deck_refuses_an_end_before_start_and_an_empty_list():
    with pytest.raises(RampError, match="after START"):
        ramp.deck("* h", "* n", VDD, TIMING, CDAC, 32, [("c1", 0, 0.0, 10.0)])
    with pytest.raises(RampError, match="no conversion"):
        ramp.deck("* h", "* n", VDD, TIMING, CDAC, 32, [])


# ---- Edges -----------------------------------------------------------------

def test_probes_halve_a_pair_just_wider_than_the_resolution_and_leave_one_just_inside():
    wide = [point(0, 1.0, 14), point(0, 1.0 + ramp.RESOLUTION + 1e-6, 15)]
    narrow = [point(0, 1.0, 14), point(0, 1.0 + ramp.RESOLUTION - 1e-6, 15)]
    assert len(ramp.probes(wide, 0)) == 1
    assert ramp.probes(narrow, 0) == []


def test_probes_leave_an_edge_that_is_not_wanted_and_look_further_for_a_wanted_code():
    pts = [point(0, 1.0, 14), point(0, 2.0, 15), point(0, 3.0, 16)]
    assert ramp.probes(pts, 0, {16}) == [2.5]
    assert ramp.probes(pts, 0, {18}) == [3.0 + ramp.FURTHER]
    assert ramp.probes(pts, 0, {13}) == [1.0 - ramp.FURTHER]


def test_probes_aim_where_the_capture_clock_leads_the_edge_tap_by_the_flip_flops_lead():
    # the clock trails tap 15 by 0.3 tap at 1.0 LSB and leads it by 0.7 tap at 2.0 LSB: the lead of
    # 0.19 tap comes at 1.0 + (0.19 + 0.3) / 1.0 LSB by line
    a = point(0, 1.0, 14, capture=14.7 * TAP)
    b = point(0, 2.0, 15, capture=15.7 * TAP)
    assert ramp.lead_ns(a, 15) == pytest.approx(-0.3 * TAP)
    got = ramp.probes([a, b], 0, interpolate=True)
    centre = 1.0 + (ramp.SETUP_TAP + 0.3)
    assert got == pytest.approx([centre - ramp.RESOLUTION / 2, centre + ramp.RESOLUTION / 2])


def test_probes_halve_where_a_run_stopped_before_the_edge_tap():
    a = point(0, 1.0, 14, capture=14.7 * TAP, taps=[TAP * k for k in range(1, 15)])
    b = point(0, 2.0, 15, capture=15.7 * TAP)
    assert ramp.lead_ns(a, 15) is None
    assert ramp.probes([a, b], 0, interpolate=True) == [1.5]


def test_edges_widths_and_a_code_the_ramp_skipped():
    pts = [point(0, r, c) for r, c in [(0.0, 12), (0.02, 13), (1.0, 13), (1.02, 15), (2.5, 15), (2.52, 16),
                                       (3.0, 16)]]
    located, reversals = ramp.edges(pts, 0)
    assert located == pytest.approx({13: 0.01, 14: 1.01, 15: 1.01, 16: 2.51})
    assert reversals == 0
    assert ramp.widths(located, 32) == pytest.approx({13: 1.0, 14: 0.0, 15: 1.5})
    assert ramp.missing(pts, 0, 32) == [14]
    assert ramp.missing(pts, 0, 13) == []


def test_an_edge_between_conversions_too_far_apart_is_not_located():
    pts = [point(0, 0.0, 12), point(0, 0.5, 14)]
    assert ramp.edges(pts, 0)[0] == {}
    assert ramp.missing(pts, 0, 32) == []


def test_the_clipped_top_code_has_no_width():
    located = {29: 10.0, 30: 11.0, 31: 11.9}
    assert ramp.widths(located, 30) == pytest.approx({29: 1.0})


def test_reversed_codes_are_counted():
    pts = [point(1, 0.0, 14), point(1, 0.5, 16), point(1, 1.0, 15), point(1, 1.5, 17)]
    assert ramp.edges(pts, 1)[1] == 1


@pytest.mark.parametrize("found, worst", [({5: 0.7, 6: 1.2}, (0.3, 5)), ({5: 1.2, 6: 0.7}, (0.3, 6))])
def test_dnl_takes_the_worst_code_in_either_order(found, worst):
    value, code = ramp.dnl(found)
    assert (round(value, 9), code) == worst


def test_dnl_just_past_half_an_lsb():
    assert ramp.dnl({14: 1.5 + 1e-6})[0] > 0.5
    assert ramp.dnl({14: 1.5 - 1e-6})[0] < 0.5


def test_no_located_code_or_no_code_in_range_is_refused():
    with pytest.raises(RampError, match="both edges"):
        ramp.dnl({})
    with pytest.raises(RampError, match="inside the range"):
        ramp.missing([point(0, -4.5, 0)], 0, 32)


# ---- Figures ---------------------------------------------------------------

def setup():
    s = ramp.Setup("", "", VDD, TIMING, CDAC, None, 1, "")
    s.lsb = {0: 1.8e-3, 1: 1.8e-3}
    return s


@pytest.mark.parametrize("first, second, sign", [(1.4, 1.2, 0), (1.2, 1.4, 1)])
def test_summary_takes_the_worse_sign_in_either_order(first, second, sign):
    pts = []
    for s, width in ((0, first), (1, second)):
        pts += [point(s, 0.0, 13), point(s, 0.01, 14), point(s, width, 14), point(s, width + 0.01, 15),
                point(s, 2 * width, 15), point(s, 2 * width + 0.01, 16)]
        pts[-1].cm_lsb = 0.3 if s == 0 else -0.45
    out = ramp.summary(pts, 32, [], 0, setup())
    assert out["dnl_sign"] == str(sign)
    assert float(out["dnl_lsb"]) == pytest.approx(0.4, abs=0.02)
    assert out["cm_shift_lsb"] == "0.4500" and out["missing_codes"] == "0"


def test_summary_without_a_zero_crossing_is_refused():
    pts = [point(s, r, c) for s in (0, 1) for r, c in ((0.0, 13), (0.01, 14), (1.0, 14), (1.01, 15))]
    with pytest.raises(RampError, match="crossed zero"):
        ramp.summary(pts, 32, [], 0, setup())


# ---- Short form ------------------------------------------------------------

from tests.test_model import linear_curve, make, netlist  # noqa: E402


def test_a_window_keeps_one_period_of_a_chained_run():
    t = np.linspace(0, 100e-9, 1001)
    w = ramp.window({"time": t, "v(done)": t * 0 + 1.0}, 50.0, 100.0)
    assert w["time"][0] == pytest.approx(50e-9) and w["time"][-1] == pytest.approx(100e-9)
    assert len(w["v(done)"]) == len(w["time"]) == 501
    with pytest.raises(RampError, match="no period"):
        ramp.window({"time": t}, 200.0, 250.0)


def test_measure_reads_a_conversion_in_the_second_period_of_a_chained_run():
    one = waves(1, code=12)
    t = one["time"]
    both = {name: np.concatenate([wave, wave[1:]]) for name, wave in one.items() if name != "time"}
    both["time"] = np.concatenate([t, t[1:] + t[-1]])
    part = ramp.window(both, 30.0, 60.0)
    m = ramp.measure(part, 1, VDD, SHIFT + 30.0, START + 30.0)
    alone = ramp.measure(one, 1, VDD, SHIFT, START)
    assert m["code"] == alone["code"] == 12
    assert m["decision_ns"] == pytest.approx(alone["decision_ns"], abs=1e-3)
    assert m["taps_ns"] == pytest.approx(alone["taps_ns"], abs=1e-3)


def test_the_drawn_taps_of_a_short_run_are_extended_at_their_mean_tap():
    taps = ramp.drawn_taps(point(0, 1.0, 30, taps=[0.3, 0.6, 0.9]))
    assert len(taps) == convert.TAPS and taps[-1] == pytest.approx(0.3 * convert.TAPS)
    with pytest.raises(RampError, match="second tap"):
        ramp.drawn_taps(point(0, 1.0, 30, taps=[0.3]))


def test_model_points_cover_the_range_at_the_resolution_for_both_signs():
    m = make(netlist(), last=22)
    pts = ramp.model_points(m)
    count = round((ramp.HIGH_RES - ramp.LOW_RES) / ramp.RESOLUTION) + 1
    assert len(pts) == 2 * count
    assert pts[0].residue == ramp.LOW_RES and pts[count - 1].residue == pytest.approx(ramp.HIGH_RES)
    found = ramp.linearity(pts, 22)
    assert float(found["dnl_lsb"]) < ramp.RESOLUTION + 1e-6 and found["missing_codes"] == "0"


def test_model_points_of_a_jump_in_the_decision_show_its_narrow_code():
    residues = [-3.875 + 0.125 * k for k in range(127)]
    m = make(netlist(), last=22)
    m.curves = {0: model.Curve(residues, [r + 10 if r < 2.0 else r + 11.2 for r in residues], 1.0),
                1: linear_curve()}
    found = ramp.linearity(ramp.model_points(m), 22)
    # the model's code 12 spans 0.094 LSB (test_model), 0.906 from one LSB, within a grid step
    assert found["dnl_sign"] == "0" and found["dnl_code"] == "12"
    assert float(found["dnl_lsb"]) == pytest.approx(1 - 0.125 / 1.325, abs=ramp.RESOLUTION)


@pytest.mark.parametrize("sign", [0, 1])
def test_edge_checks_straddle_one_predicted_edge(sign):
    m = make(netlist(), last=22)
    below, above = [r for _, r in ramp.edge_checks(m, sign)]
    assert above - below == pytest.approx(2 * ramp.RESOLUTION)
    assert m.code(above, sign) == m.code(below, sign) + 1
    assert below < ramp.EDGE_RES


def test_a_model_two_taps_late_misses_the_edge_checks():
    m = make(netlist(), last=22)
    wanted = ramp.edge_checks(m, 0) + ramp.edge_checks(m, 1)
    truth = {(s, r): m.code(r, s) for s, r in wanted}
    m.shift_ns = {0: 2.0, 1: 2.0}
    assert sum(m.code(r, s) != truth[(s, r)] for s, r in wanted) == 4


def test_every_corner_of_the_specification_checks_one_sign_and_both_signs_are_checked():
    from daeslope.fine import convert as conv

    assert set(ramp.CHECK_SIGNS) == {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"}
    assert {s for signs in ramp.CHECK_SIGNS.values() for s in signs} == {0, 1}
    assert conv.forms()["short"].conversions[0] == conv.Conversion(1, ramp.ANCHOR_RES)


def test_the_common_mode_at_the_crossing_by_hand():
    m = make(netlist())
    # equal units: the shift moves both plates, each slope step one plate by one LSB, so the
    # common mode alternates between 0 and half an LSB; a residue of 0.5 LSB crosses half way
    # through step 5, a positive-side unit for sign 0
    common = m.weights[0].common
    step, fraction = m.crossing(0.5, 0)
    assert (step, fraction) == (5, pytest.approx(0.5))
    assert ramp.model_common(m, 0.5, 0) == pytest.approx(common[4] + 0.5 * (common[5] - common[4]))
    assert abs(ramp.model_common(m, 0.5, 0)) == pytest.approx(0.25)
    assert ramp.model_common(m, 13.0, 0) is None and ramp.model_common(m, -4.4, 0) is None


@pytest.mark.parametrize("first, second", [(0.9, 0.6), (0.6, 0.9)])
def test_the_common_mode_over_the_range_takes_the_largest_excess_in_either_order(first, second):
    m = make(netlist())
    pts = []
    for s, residues in ((0, (0.5, 1.5)), (1, (0.5, 1.5))):
        for r, extra in zip(residues, (first, second)):
            p = point(s, r, 10)
            p.cm_lsb = ramp.model_common(m, r, s) + extra
            pts.append(p)
    worst, seen = ramp.common_over_range(m, pts)
    assert worst == pytest.approx(0.5 + 0.9)
    assert seen == pytest.approx(max(abs(p.cm_lsb) for p in pts))


def test_the_common_mode_without_a_crossing_of_one_sign_is_refused():
    m = make(netlist())
    p = point(0, 0.5, 10)
    p.cm_lsb = 0.3
    with pytest.raises(RampError, match="sign 1"):
        ramp.common_over_range(m, [p])


def test_the_common_mode_takes_the_sampled_residue_where_known():
    m = make(netlist())
    p = point(0, 3.0, 10)
    p.sampled = 0.5
    p.cm_lsb = ramp.model_common(m, 0.5, 0) + 0.3
    q = point(1, 0.5, 10)
    q.cm_lsb = ramp.model_common(m, 0.5, 1) + 0.3
    worst, _ = ramp.common_over_range(m, [p, q])
    assert worst == pytest.approx(0.5 + 0.3) and p.residue == 3.0
