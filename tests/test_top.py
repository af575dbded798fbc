# ----------------------------------------------------------------------------
# test_top.py   Fine quantizer top level: pins, nets, port lines, channels
# ----------------------------------------------------------------------------

import pytest

from daeslope import layout, stdcell
from daeslope.build import PORTS as COMPARATOR_PORTS
from daeslope.fine import code_capture, delay_line, slope_array, top

LAST = delay_line.taps()


def blocks():
    _, line = delay_line.plan(LAST, 1, top.plate_pins())
    _, capture = code_capture.plan(LAST, line)
    return line, capture


# ---- Pins in line ----------------------------------------------------------

def test_every_lane_lands_on_its_own_metal_2_track():
    pins = top.plate_pins()
    assert len(pins) == 24 and len(set(pins.values())) == 24
    for x in pins.values():
        assert stdcell.track(x) == pytest.approx(x)
    xs = sorted(slope_array.exits().values())
    assert min(b - a for a, b in zip(xs, xs[1:])) >= slope_array.LANE_PITCH - 1e-9


def test_the_capture_lies_over_the_delay_line_pin_for_pin():
    line, capture = blocks()
    assert capture.width() == line.width()
    above = top.edge_pins(line, "top")
    for net, x in top.edge_pins(capture, "bottom").items():
        assert above[net] == x
    below = top.edge_pins(line, "bottom")
    assert all(below[net] == x for net, x in top.plate_pins().items())


def test_a_capture_input_with_no_pin_on_the_line_is_refused():
    line, _ = blocks()
    del line.pins["TL"]
    with pytest.raises(stdcell.BlockError, match="TL"):
        code_capture.plan(LAST, line)


def test_a_capture_narrower_than_its_flip_flops_is_refused():
    with pytest.raises(stdcell.BlockError, match="needs"):
        code_capture.block(LAST, 50.0)


def test_a_moved_capture_pin_stops_the_top_level():
    line, capture = blocks()
    edge, x = capture.pins["T7"]
    capture.pins["T7"] = (edge, x + 0.46)
    array = {"top": 1.8, "foot": -24.4, "buses": (-4.53, 65.71)}
    comparator = {"pins": {n: (0.0, 9.28) for n in COMPARATOR_PORTS}, "x1": 230.81}
    with pytest.raises(top.TopError, match="T7"):
        top.plan(line, capture, array, comparator)


# ---- Nets ------------------------------------------------------------------

def test_each_instance_has_one_net_for_each_port_of_its_cell():
    line, capture = blocks()
    ports = {"ct_comparator": COMPARATOR_PORTS, "slope_array": slope_array.ports(),
             "delay_line": line.ports, "code_capture": capture.ports}
    for name, nets, cell in top.instances(line, capture, COMPARATOR_PORTS):
        assert len(nets) == len(ports[cell]), name
        for net, port in zip(nets, ports[cell]):
            if port in ("VDD", "VDDA", "VSS", "VREFP", "VREFN", "SIGN", "SHIFT", "START", "RST", "EN"):
                assert net == port, f"{name}.{port} is on {net}"


def test_the_capture_outputs_are_the_top_level_taps_and_its_inputs_the_line_taps():
    line, capture = blocks()
    found = {name: dict(zip(ports, nets)) for (name, nets, _), ports in
             zip(top.instances(line, capture, COMPARATOR_PORTS),
                 (COMPARATOR_PORTS, slope_array.ports(), line.ports, capture.ports))}
    assert found["xcc"]["T5"] == "tap5" and found["xcc"]["Q5"] == "T5" and found["xcc"]["DONE"] == "DONE"
    assert found["xcc"]["CMP"] == "cmp" and found["xcc"]["TL"] == "tl"
    assert found["xdl"]["T5"] == "tap5" and found["xdl"]["TL"] == "tl" and found["xdl"]["DP3"] == "DP3"
    assert found["xcmp"]["OUT"] == "cmp" and found["xcmp"]["INP"] == "VXP" and found["xcmp"]["INN"] == "VXN"
    for pin in ("HOLD", "HU", "HD"):
        assert found["xcmp"][pin] == found["xcc"][pin] == pin.lower()
    assert found["xcc"]["SHIFT"] == found["xdl"]["SHIFT"] == "SHIFT"
    assert found["xcmp"]["VDDA"] == "VDDA" and "VDD" not in found["xcmp"].values()
    assert set(top.PORTS) <= {net for _, nets, _ in top.instances(line, capture, COMPARATOR_PORTS) for net in nets}


def test_the_port_order():
    taps = [f"T{k}" for k in range(1, LAST + 1)]
    assert top.PORTS == ["VDD", "VDDA", "VSS", "VREFP", "VREFN", "VXP", "VXN", "RST", "EN", "SIGN", "SHIFT",
                         "START", "LAST0", "LAST1", "LAST2", "LAST3", "LAST4", *taps, "DONE"]


# ---- Comparator port lines -------------------------------------------------

def test_a_port_line_steps_past_a_riser_that_climbs_through_it():
    drawn = layout.Layout()
    drawn.risers = [("A", 0.0, 0.0), ("A", 5.0, 0.0), ("B", 0.2, 0.0)]
    ends = layout.port_drops(drawn, {"A": 1.0, "B": 2.0}, ["A"])
    assert ends["A"][0] >= 0.2 + layout.RISER_W + layout.M3_SPACE - 1e-9
    assert ends["A"][1] == pytest.approx(2.0 + layout.DROP_OUT)


def test_a_riser_that_ends_below_the_track_does_not_block_it():
    drawn = layout.Layout()
    drawn.risers = [("A", 0.0, 0.0), ("A", 5.0, 0.0), ("B", 0.2, 0.0)]
    ends = layout.port_drops(drawn, {"A": 2.0, "B": 1.0}, ["A"])
    assert ends["A"][0] == 0.0


def test_a_track_with_no_free_place_fails():
    drawn = layout.Layout()
    drawn.risers = [("A", 0.0, 0.0), ("A", 0.5, 0.0), ("B", 0.25, 0.0)]
    with pytest.raises(ValueError, match="no free place"):
        layout.port_drops(drawn, {"A": 1.0, "B": 2.0}, ["A"])


# ---- Top plates --------------------------------------------------------------

ARRAY = {"top": 1.8, "foot": -24.4, "buses": (-4.53, 65.71)}


def comparator(inp: float, inn: float, **moved) -> dict:
    pins = {"OUT": 226.65, "EN": 1.55, "HOLD": 104.57, "HU": 164.275, "HD": 169.975, "VDDA": 3.85, "VSS": 0.0,
            "INP": inp, "INN": inn} | moved
    return {"pins": {n: (x, 9.28) for n, x in pins.items()}, "x1": 230.81}


def turn(inn: float) -> float:
    """x of the turned comparator's origin: its own width, or far enough right that INN clears the logic."""
    line, _ = blocks()
    return max(230.81 + 0.2, line.width() + top.M5_W + top.M5_GAP + inn)


def climbs(drawn) -> list[float]:
    """x of each metal 5 line that climbs to the comparator."""
    return sorted(round((c[2] + c[4]) / 2, 3) for c in drawn.drawn.commands
                  if c[0] == "paint" and c[1] == "metal5" and c[5] - c[3] > 50 and c[4] - c[2] < 2)


def test_close_inputs_keep_the_positive_line_a_metal_5_pitch_right_of_the_negative_one():
    line, capture = blocks()
    drawn = top.plan(line, capture, ARRAY, comparator(98.0, 101.3))
    inn = round(turn(101.3) - 101.3, 3)
    assert climbs(drawn) == [pytest.approx(inn), pytest.approx(inn + top.M5_W + top.M5_GAP)]


def test_inputs_far_apart_climb_straight_to_their_lines():
    line, capture = blocks()
    drawn = top.plan(line, capture, ARRAY, comparator(90.325, 96.005))
    assert climbs(drawn) == [pytest.approx(turn(96.005) - 96.005), pytest.approx(turn(96.005) - 90.325)]


def test_the_comparator_inputs_clear_the_logic():
    line, capture = blocks()
    drawn = top.plan(line, capture, ARRAY, comparator(90.325, 96.005))
    assert min(climbs(drawn)) >= line.width() + top.M5_W + top.M5_GAP - 1e-9


def test_inputs_in_the_other_order_are_refused():
    line, capture = blocks()
    with pytest.raises(top.TopError, match="not right of INN"):
        top.plan(line, capture, ARRAY, comparator(101.3, 98.0))


# ---- Channel A ---------------------------------------------------------------

def test_vdda_enters_on_its_own_metal_4_line():
    line, capture = blocks()
    drawn = top.plan(line, capture, ARRAY, comparator(90.325, 96.005))
    labels = {label["name"]: label for label in drawn.labels}
    assert labels["VDDA"]["layer"] == "metal4" and labels["VDDA"]["x0"] == top.LEFT


def test_a_hold_line_under_the_output_is_refused():
    line, capture = blocks()
    under_out = turn(96.005) - top.edge_pins(capture, "top")["CMP"]
    with pytest.raises(top.TopError, match="HD and OUT|OUT and HD"):
        top.plan(line, capture, ARRAY, comparator(90.325, 96.005, HD=under_out))
