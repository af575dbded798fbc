# ----------------------------------------------------------------------------
# test_model.py   Behavioural model: plates, weights, curve and codes
# ----------------------------------------------------------------------------

import math

import pytest

from daeslope import kit
from daeslope.fine import model, schedule
from daeslope.fine.model import Curve, Model, ModelError

CU = kit.mim_cap_ff(2.0, 2.0) * 1e-15


def netlist(extra: dict | None = None, cdac: int = 0) -> str:
    """Twelve units a side on their own bottom plates, extra wiring capacitance per bottom plate."""
    lines = [".subckt fine_quantizer VXP VXN VSS"]
    for side, plate in (("p", "VXP"), ("n", "VXN")):
        for k in range(1, 13):
            lines.append(f"X{side}{k} {plate} d{side}{k} sky130_fd_pr__cap_mim_m3_1 l=2 w=2")
    for k, (net, value) in enumerate((extra or {}).items()):
        lines.append(f"Cw{k} {net} {value}")
    lines.append("Cw99 VXP VSS 20f")
    lines.append("Cw98 VXN VSS 20f")
    lines.append(".ends")
    return "\n".join(lines)


def linear_curve(offset: float = 10.0, tap: float = 1.0) -> Curve:
    residues = [-3.875 + 0.125 * k for k in range(127)]
    return Curve(residues, [r + offset for r in residues], tap)


def make(text: str, offset: float = 10.0, last: int = 32, cdac: int = 0, select: int | None = None) -> Model:
    plates = model.plates(text, "typ", cdac)
    weights = {s: model.weights(plates, s, 1.8) for s in (0, 1)}
    return Model(weights, {0: linear_curve(offset), 1: linear_curve(offset)}, model.uniform_taps(1.0), last,
                 select=select)


# ---- Plates and weights ----------------------------------------------------

def test_equal_units_give_steps_of_one_lsb_and_a_half_lsb_common_mode():
    w = model.weights(model.plates(netlist()), 0, 1.8)
    assert w.steps == pytest.approx([1.0] * 16)
    assert max(abs(c) for c in w.common) == pytest.approx(0.5)
    total = 12 * CU + 20e-15
    assert w.lsb_v == pytest.approx(1.8 * CU / total, rel=1e-9)


def test_one_step_of_a_unit_by_hand_with_a_mutual_capacitance():
    p = model.plates(netlist({"VXP VXN": "10f"}))
    dp, dn = p.step("dp3", 1.0)
    cp = cn = 12 * CU + 20e-15 + 10e-15
    det = cp * cn - 1e-28
    assert dp == pytest.approx(CU * cn / det)
    assert dn == pytest.approx(10e-15 * CU / det)


def test_the_cdac_units_lower_the_lsb_in_proportion():
    alone = model.weights(model.plates(netlist()), 1, 1.8).lsb_v
    loaded = model.weights(model.plates(netlist(), "typ", 1048), 1, 1.8).lsb_v
    assert alone / loaded == pytest.approx((1060 * CU + 20e-15) / (12 * CU + 20e-15))


@pytest.mark.parametrize("text, message", [
    ("X1 VXP dp1 sky130_fd_pr__cap_mim_m3_1 l=2\n", "readable size"),
    ("C1 VXP dp1 1.0q\nX1 VXP dp1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2\n", "garbled"),
    ("C1 VXP dp1 1f\n", "no MIM"),
    ("X1 VXP VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2\n", "no bottom plate"),
])
def test_an_unreadable_netlist_is_refused(text, message):
    with pytest.raises(ModelError, match=message):
        model.plates(text)


# ---- Hand calculation of a code edge -------------------------------------

def test_code_edge_against_a_hand_calculation_from_the_weights():
    # the first slope unit of sign 0 (C12) carries 10 % more through its wiring
    unit = schedule.role_map(0)["C12"]
    text = netlist({f"VXP d{unit.side}{unit.index}": f"{0.1 * CU * 1e15:.6f}f"})
    m = make(text, cdac=1048)
    tp, tn = 1060 * CU + 20e-15 + 0.1 * CU, 1060 * CU + 20e-15
    lsb = (CU / tp + CU / tn) / 2
    first, second = 1.1 * CU / tp / lsb, CU / tn / lsb
    assert m.weights[0].steps[:2] == pytest.approx([first, second], rel=1e-6)
    # decision tap x + 10, one tap a ns: code 8 begins where x = -2, at the start
    # of the third step, so the plates climb first + second and r = that - 4
    assert first + second - 4 == pytest.approx(-1.9, abs=1e-3)
    assert m.edge(8, 0) == pytest.approx(first + second - 4, abs=2e-4)
    # sign 1 does not use that unit, so its edge stays at x = -2
    assert m.edge(8, 1) == pytest.approx(-2.0, abs=1e-3)


def test_code_is_zero_below_the_range_and_the_clipped_count_beyond_it():
    m = make(netlist(), last=30)
    assert m.code(-4.2, 0) == 0
    assert m.code(12.5, 0) == 30
    assert m.code(2.5, 1) == 12
    assert [m.code(r, 0) for r in (0.5, 1.5, 2.5)] == [10, 11, 12]


@pytest.mark.parametrize("sign", [0, 1])
def test_a_decision_from_the_done_tap_on_gives_the_top_code(sign):
    # decision x + 10 ns after START with a tap a ns, so tap 20 rises as x = 10 decides
    m = make(netlist(), last=28, select=20)
    assert m.code(10.0 - 0.01, sign) == 19
    assert m.code(10.0 + 0.01, sign) == 28
    assert m.code(12.5, sign) == 28
    assert make(netlist(), last=28).code(10.0 + 0.01, sign) == 20


def test_a_count_before_the_done_tap_clips_at_the_top_code():
    # a late capture of the decision at 19.99 ns counts to tap 31, past the top code
    m = make(netlist(), last=28, select=20)
    m.capture_ns = {0: 12.0, 1: 12.0}
    assert m.code(10.0 - 0.01, 0) == 28
    m.capture_ns = {0: 8.0, 1: 8.0}
    assert m.code(10.0 - 0.01, 0) == 27


@pytest.mark.parametrize("select", [0, 29])
def test_a_done_tap_outside_one_to_the_top_code_is_refused(select):
    with pytest.raises(ModelError, match=f"DONE tap {select} lies outside 1 to the top code 28"):
        make(netlist(), last=28, select=select)


def test_capture_and_decision_shifts_move_the_edges_by_their_taps():
    m = make(netlist())
    before = m.edge(14, 0)
    m.shift_ns[0] = 0.25
    m.capture_ns[0] = 0.5
    assert m.edge(14, 0) == pytest.approx(before - 0.75, abs=1e-3)
    assert m.edge(14, 1) == pytest.approx(before, abs=1e-3)


@pytest.mark.parametrize("lead", [0.19, 0.4])
def test_a_capture_lead_moves_every_edge_up_by_its_taps(lead):
    # one tap a ns and one tap a LSB: a tap must rise lead ns before the clock, so each edge
    # lies lead LSB higher; with the clock a ns after tap L the clipped top count does not move
    m = make(netlist(), last=22)
    m.capture_ns = {0: 1.0, 1: 1.0}
    before = [m.edge(k, 0) for k in (10, 14, 18)]
    m.lead_ns = lead
    assert [m.edge(k, 0) for k in (10, 14, 18)] == pytest.approx([b + lead for b in before], abs=1e-3)
    assert m.code(12.5, 0) == 22


def test_an_offset_moves_the_two_signs_apart():
    m = make(netlist())
    m.offset_lsb = 0.3
    assert m.edge(14, 0) - m.edge(14, 1) == pytest.approx(0.6, abs=2e-3)


# ---- Curve -----------------------------------------------------------------

def test_curve_interpolates_and_gives_inf_beyond_its_last_decision():
    c = Curve([0.0, 1.0, 2.0], [5.0, 7.0, math.inf], 0.5)
    assert c.ns(0.5) == pytest.approx(3.0)
    assert c.ns(1.5) == math.inf
    assert c.ns(-1.0) == pytest.approx(1.5)


@pytest.mark.parametrize("residues, taps", [([0.0], [1.0]), ([1.0, 0.0], [1.0, 2.0]), ([0.0, 1.0], [1.0, math.nan])])
def test_a_malformed_curve_is_refused(residues, taps):
    with pytest.raises(ModelError):
        Curve(residues, taps, 0.5)


def test_tap_times_that_fall_are_refused():
    with pytest.raises(ModelError, match="fall"):
        make(netlist()).__class__({}, {}, [1.0, 0.5, 2.0], 2)


def test_the_committed_record_covers_every_corner_of_the_specification():
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"):
        curves = model.curves(corner)
        assert curves[0].tap_ns > 0 and len(curves[1].residues) > 100


def test_a_missing_corner_or_garbled_record_is_refused(tmp_path):
    with pytest.raises(ModelError, match="nokit_corner"):
        model.curves("nokit_corner")
    bad = tmp_path / "decisions.toml"
    bad.write_text("[tt]\ntap_ns = 0.3\nresidues = [0.0, 1.0]\nup = [1.0, 2.0]\n")
    with pytest.raises(ModelError, match="down"):
        model.curves("tt", bad)
    bad.write_text("[tt\n")
    with pytest.raises(ModelError, match="cannot read"):
        model.curves("tt", bad)


# ---- Staircase record ------------------------------------------------------

LOG = """# tap of 0.3 ns from the sizing
# up -3.875 LSB decides at tap 0.000
# up +0.125 LSB decides at tap 9.500
# down -3.875 LSB decides at tap 0.000
# down +0.125 LSB decides at tap inf
tap_ns = 0.3000
"""


def test_staircase_log_is_read_with_inf_for_no_decision():
    tap, found = model.read_staircase(LOG)
    assert tap == 0.3
    assert found["up"][0.125] == 9.5 and found["down"][0.125] == math.inf


@pytest.mark.parametrize("log, message", [
    (LOG.replace("tap_ns = 0.3000\n", ""), "tap_ns"),
    (LOG.replace("at tap 9.500", "at tap nine"), "garbled"),
    (LOG.replace("# down +0.125 LSB decides at tap inf\n", ""), "directions"),
])
def test_a_garbled_staircase_log_is_refused(log, message):
    with pytest.raises(ModelError, match=message):
        model.read_staircase(log)


# ---- Linearity -------------------------------------------------------------

def test_linearity_of_a_linear_model_gives_codes_of_one_lsb_and_l_past_its_range_misses_codes():
    assert model.linearity(make(netlist(), last=24), 0)[1] == [22, 23]

    # decision 10 taps after START at x = 0, so 5 taps after the crossing step and L = 22
    widths, gaps = model.linearity(make(netlist(), last=22), 0)
    assert gaps == []
    assert min(widths) == 6 and max(widths) == 21
    assert all(w == pytest.approx(1.0, abs=1e-3) for k, w in widths.items() if k > 6)


def test_linearity_shows_the_narrow_code_of_a_jump_in_the_decision():
    residues = [-3.875 + 0.125 * k for k in range(127)]
    taps = [r + 10 if r < 2.0 else r + 11.2 for r in residues]
    m = make(netlist(), last=22)
    m.curves = {0: Curve(residues, taps, 1.0), 1: linear_curve()}
    # the curve climbs 1.325 taps over its 1/8 LSB step at 2 LSB, so code 12 spans 0.125 / 1.325 LSB
    widths, gaps = model.linearity(m, 0)
    assert widths[12] == pytest.approx(0.125 / (13.2 - 11.875), abs=1e-3)
    assert widths[12] < 0.1 and gaps == [] and model.linearity(m, 1)[0][12] == pytest.approx(1.0, abs=1e-3)
