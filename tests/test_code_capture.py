# ----------------------------------------------------------------------------
# test_code_capture.py   Comparator hold lines of the code capture
# ----------------------------------------------------------------------------

import itertools

import pytest

from daeslope import stdcell
from daeslope.fine import code_capture, delay_line, top

LAST = delay_line.taps()


@pytest.mark.parametrize("shift, start, sign", list(itertools.product((False, True), repeat=3)))
def test_hold_lines(shift, start, sign):
    values = stdcell.evaluate(code_capture.block(LAST), {"SHIFT": shift, "START": start, "SIGN": sign})
    hold = shift and not start
    assert values["HOLD"] is hold
    assert values["HU"] is (hold and sign)
    assert values["HD"] is (hold and not sign)


def test_the_hold_lines_leave_at_the_top_and_shift_enters_over_the_line():
    _, line = delay_line.plan(LAST, 2, top.plate_pins())
    _, capture = code_capture.plan(LAST, line)
    assert {capture.pins[name][0] for name in ("HOLD", "HU", "HD")} == {"top"}
    assert top.edge_pins(capture, "bottom")["SHIFT"] == top.edge_pins(line, "top")["SHIFT"]
    assert capture.width() == line.width()
