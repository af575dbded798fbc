# ----------------------------------------------------------------------------
# test_delay.py   Delay-line tap against Liberty tables and ngspice
# ----------------------------------------------------------------------------

import shutil
import time
from pathlib import Path

import pytest

from daeslope.fine import delay
from daeslope.fine.delay import LibertyError

CASES = Path(__file__).resolve().parent / "cases" / "liberty"
NOKIT = CASES / "nokit.lib"


@pytest.fixture(scope="module")
def nokit_rise():
    return delay.Liberty(NOKIT).arc("nokit_buf", "X", "A")["cell_rise"]


@pytest.fixture(scope="module")
def tt():
    return delay.Liberty(delay.liberty_path("tt_025C_1v80"))


# ---- Interpolation ---------------------------------------------------------
# cell_rise of nokit_buf, rows at 0.1 and 0.3 ns, columns at 0.01 and 0.03 pF:
#   0.10  0.20
#   0.14  0.26

def test_centre_is_the_mean_of_the_corners(nokit_rise):
    # (0.10 + 0.20 + 0.14 + 0.26) / 4 = 0.175
    assert nokit_rise(0.2, 0.02) == pytest.approx(0.175, abs=1e-12)


def test_grid_point_returns_the_table_entry(nokit_rise):
    assert nokit_rise(0.3, 0.01) == pytest.approx(0.14, abs=1e-12)


def test_off_centre_point(nokit_rise):
    # u = 0.25, v = 0.75: 0.1875 x 0.10 + 0.0625 x 0.14 + 0.5625 x 0.20 + 0.1875 x 0.26 = 0.18875
    assert nokit_rise(0.15, 0.025) == pytest.approx(0.18875, abs=1e-12)


@pytest.mark.parametrize("transition, load, expected", [
    (0.4, 0.01, 0.16),     # 0.14 + 0.1 ns x 0.2 ns/ns
    (0.1, 0.04, 0.25),     # 0.20 + 0.01 pF x 5 ns/pF
    (0.05, 0.03, 0.185),   # 0.20 - 0.05 ns x 0.3 ns/ns
])
def test_linear_extrapolation_just_outside(nokit_rise, transition, load, expected):
    assert nokit_rise(transition, load) == pytest.approx(expected, abs=1e-12)


def test_file_units_are_converted(tmp_path):
    # Same numbers declared in ps and fF, so 200 ps and 20 fF give 0.175 ps
    text = NOKIT.read_text()
    text = text.replace('time_unit : "1ns"', 'time_unit : "1ps"').replace("(1,pf)", "(1,ff)")
    text = text.replace('"0.1000, 0.3000"', '"100, 300"').replace('"0.0100, 0.0300"', '"10, 30"')
    (tmp_path / "nokit_ps.lib").write_text(text)
    lib = delay.Liberty(tmp_path / "nokit_ps.lib")
    assert lib.capacitance("nokit_buf", "A") == pytest.approx(2e-6)
    assert lib.arc("nokit_buf", "X", "A")["cell_rise"](0.2, 0.02) == pytest.approx(0.175e-3, abs=1e-15)


# ---- Kit Liberty -----------------------------------------------------------

def test_buf_1_input_capacitance(tt):
    assert 0.001 < tt.capacitance("sky130_fd_sc_hd__buf_1", "A") < 0.003


def test_buf_1_tables_match_the_file_at_a_grid_point(tt):
    arc = tt.arc("sky130_fd_sc_hd__buf_1", "X", "A")
    assert arc["cell_rise"](0.01, 0.0005) == pytest.approx(0.0490569, abs=1e-9)


def test_cell_is_read_quickly():
    start = time.perf_counter()
    lib = delay.Liberty(delay.liberty_path("tt_025C_1v80"))
    lib.arc("sky130_fd_sc_hd__dfxtp_1", "Q", "CLK")
    assert time.perf_counter() - start < 1.0


def test_hand_unit_delay_at_tt():
    hand = delay.unit_delay_hand("tt_025C_1v80", wire_ff=2.0)
    assert 0.03 < hand["unit_ns"] < 1.0
    assert hand["unit_ns"] == pytest.approx((hand["rise_ns"] + hand["fall_ns"]) / 2)


def test_tap_loads_are_the_drawn_cells():
    loads = [(cell.removeprefix("sky130_fd_sc_hd__"), pin) for cell, pin, _ in delay.TAP_LOADS]
    assert loads == [("buf_1", "A"), ("and2b_1", "B"), ("and2_1", "A"), ("nand3_1", "A"), ("dfxtp_1", "D")]


def test_hand_tap_load_is_the_pins_and_the_wire(tt):
    # 2.103 + 1.641 + 1.462 + 2.301 + 1.678 = 9.185 fF of pins at tt, and the wire
    pins = [("buf_1", "A"), ("and2b_1", "B"), ("and2_1", "A"), ("nand3_1", "A"), ("dfxtp_1", "D")]
    total = sum(tt.capacitance(f"sky130_fd_sc_hd__{cell}", pin) * 1e3 for cell, pin in pins)
    assert total == pytest.approx(9.185, abs=0.001)
    hand = delay.unit_delay_hand("tt_025C_1v80")
    assert hand["load_ff"] == pytest.approx(total + delay.TAP_WIRE_FF)


def test_hand_tap_follows_the_drawn_tap_at_tt():
    # taps bench on the extracted 44-tap line: 0.23 ns, taps 2 to 16
    hand = delay.unit_delay_hand("tt_025C_1v80")["unit_ns"]
    assert hand == pytest.approx(0.23, rel=0.10)


@pytest.mark.parametrize("wire_ff", [8.0, 14.5])
def test_hand_tap_leaves_the_drawn_tap_with_another_wire(wire_ff):
    # 0.203 ns at 8 fF and 0.255 ns at 14.5 fF, just outside 0.207 to 0.253 ns
    hand = delay.unit_delay_hand("tt_025C_1v80", wire_ff=wire_ff)["unit_ns"]
    assert hand != pytest.approx(0.23, rel=0.10)


def test_slow_corner_is_slower_than_fast():
    libs = delay.corner_libs()
    slow = delay.unit_delay_hand(libs["ss_cold"])["unit_ns"]
    fast = delay.unit_delay_hand(libs["ff_hot"])["unit_ns"]
    assert slow > fast


@pytest.mark.parametrize("first, second", [(1.0, 8.0), (8.0, 1.0)])
def test_hand_delay_grows_with_wire(first, second):
    a = delay.unit_delay_hand("tt_025C_1v80", wire_ff=first)
    b = delay.unit_delay_hand("tt_025C_1v80", wire_ff=second)
    assert (a["unit_ns"] < b["unit_ns"]) == (first < second)
    assert b["load_ff"] - a["load_ff"] == pytest.approx(second - first)


def test_every_project_corner_has_a_liberty_file():
    assert set(delay.corner_libs()) == set(delay.CORNERS)
    for lib_corner in delay.corner_libs().values():
        assert delay.liberty_path(lib_corner).is_file()


# ---- Nearest Liberty corner ------------------------------------------------

@pytest.fixture
def lib_folder(tmp_path):
    for corner in ("ss_100C_1v60", "ss_n40C_1v60", "ss_n40C_1v28", "ff_n40C_1v95", "tt_025C_1v80"):
        (tmp_path / f"sky130_fd_sc_hd__{corner}.lib").touch()
    (tmp_path / "sky130_fd_sc_hd__ff_100C_1v95_ccsnoise.lib").touch()
    (tmp_path / "sky130_fd_sc_hd__ff_100C_1v9.lib").touch()
    return tmp_path


@pytest.mark.parametrize("process, vdd, temp, expected", [
    ("ss", 1.60, -40.0, "ss_n40C_1v60"),
    ("ss", 1.60, 125.0, "ss_100C_1v60"),      # 25 C, on the limit
    ("ss", 1.65, 100.0, "ss_100C_1v60"),      # 0.05 V, on the limit
    ("ss", 1.30, -40.0, "ss_n40C_1v28"),
    ("tt", 1.80, 27.0, "tt_025C_1v80"),
])
def test_nearest_liberty_within_the_limits(lib_folder, process, vdd, temp, expected):
    assert delay.nearest_liberty(process, vdd, temp, lib_folder) == expected


@pytest.mark.parametrize("process, vdd, temp", [
    ("ss", 1.60, 126.0),       # 26 C from the 100 C file
    ("ss", 1.651, 100.0),      # 0.051 V from 1.60 V
    ("tt", 1.20, 27.0),
    ("ff", 1.95, 100.0),       # only the noise and garbled files hold ff at 100 C
])
def test_nearest_liberty_just_past_the_limits_fails(lib_folder, process, vdd, temp):
    with pytest.raises(LibertyError) as error:
        delay.nearest_liberty(process, vdd, temp, lib_folder)
    assert f"{process} {vdd:g} V {temp:g} C" in one_line(error)


def test_nearest_liberty_names_the_nearest_file(lib_folder):
    with pytest.raises(LibertyError) as error:
        delay.nearest_liberty("tt", 1.2, 27.0, lib_folder)
    assert "tt_025C_1v80" in one_line(error)


def test_nearest_liberty_without_the_process_fails(lib_folder):
    with pytest.raises(LibertyError, match="no sf Liberty"):
        delay.nearest_liberty("sf", 1.8, 27.0, lib_folder)


def test_nearest_liberty_without_a_folder_fails(tmp_path):
    with pytest.raises(LibertyError, match="no Liberty folder"):
        delay.nearest_liberty("tt", 1.8, 27.0, tmp_path / "nokit")


def test_kit_holds_the_locked_corners():
    for process, vdd, temp, lib_corner in delay.CORNERS.values():
        assert delay.nearest_liberty(process, vdd, temp) == lib_corner


# ---- Errors ----------------------------------------------------------------

def one_line(error: pytest.ExceptionInfo) -> str:
    text = str(error.value)
    assert "\n" not in text
    return text


def test_missing_file_raises(tmp_path):
    with pytest.raises(LibertyError) as error:
        delay.Liberty(tmp_path / "nokit_absent.lib")
    assert "nokit_absent.lib" in one_line(error)


def test_missing_corner_raises():
    with pytest.raises(LibertyError):
        delay.unit_delay_hand("tt_999C_9v99")


def test_missing_cell_raises():
    with pytest.raises(LibertyError) as error:
        delay.Liberty(NOKIT).cell("nokit_inv")
    assert "nokit_inv" in one_line(error)


def test_missing_pin_and_arc_raise():
    lib = delay.Liberty(NOKIT)
    with pytest.raises(LibertyError) as error:
        lib.capacitance("nokit_buf", "B")
    assert "pin B" in one_line(error)
    with pytest.raises(LibertyError) as error:
        lib.arc("nokit_buf", "X", "B")
    assert "from B" in one_line(error)


def test_garbled_table_raises():
    with pytest.raises(LibertyError) as error:
        delay.Liberty(CASES / "nokit_garbled.lib").arc("nokit_buf", "X", "A")
    assert "cell_rise" in one_line(error) and "nokit" in str(error.value)


def test_unknown_unit_raises(tmp_path):
    (tmp_path / "nokit_kohm.lib").write_text(NOKIT.read_text().replace("(1,pf)", "(1,kohm)"))
    with pytest.raises(LibertyError) as error:
        delay.Liberty(tmp_path / "nokit_kohm.lib")
    assert "capacitive_load_unit" in one_line(error)


# ---- ngspice output --------------------------------------------------------

PRINTED = """
Error: measure  rise4  trig(TARG) : out of interval
 .meas tran rise4 trig v(t3) val=0.9 rise=1 targ v(t4) val=0.9 rise=1 failed!
rise3               =  1.052824e-10 targ=  1.433033e-09 trig=  1.327751e-09
"""


def test_failed_measure_raises():
    with pytest.raises(delay.DelayError, match="rise4"):
        delay.read_measures(PRINTED, ["rise3", "rise4"])


def test_missing_measure_raises():
    printed = PRINTED.split("\n", 3)[3]
    assert delay.read_measures(printed, ["rise3"]) == {"rise3": pytest.approx(1.052824e-10)}
    with pytest.raises(delay.DelayError, match="fall3"):
        delay.read_measures(printed, ["rise3", "fall3"])


def test_deck_follows_the_kit_port_order():
    deck = delay.chain_deck("tt", 2.0, 10)
    # buf_1 is A VGND VNB VPB VPWR X, and2b_1 is A_N B VGND VNB VPB VPWR X,
    # nand3_1 is A B C VGND VNB VPB VPWR Y, dfxtp_1 is CLK D VGND VNB VPB VPWR Q
    assert "xt1 t0 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_1" in deck
    assert "xl1_1 0 t1 0 0 vdd vdd nc1_1 sky130_fd_sc_hd__and2b_1" in deck
    assert "xl1_3 t1 0 0 0 0 vdd vdd nc1_3 sky130_fd_sc_hd__nand3_1" in deck
    assert "xl1_4 0 t1 0 0 vdd vdd nc1_4 sky130_fd_sc_hd__dfxtp_1" in deck
    with pytest.raises(delay.DelayError):
        delay.instance("xt1", "sky130_fd_sc_hd__buf_1", ["A", "VGND", "VNB", "VPB", "VPWR", "X"], {"A": "t0"})


# ---- ngspice ---------------------------------------------------------------

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_ngspice_unit_delay_at_tt(tmp_path):
    start = time.perf_counter()
    sim = delay.unit_delay_ngspice("tt", wire_ff=2.0, taps=10, folder=tmp_path)
    hand = delay.unit_delay_hand(delay.corner_libs()["tt"], wire_ff=2.0)
    assert 0.03 < sim["unit_ns"] < 1.0
    assert len(sim["rise_all"]) == len(sim["fall_all"]) == 7
    print(f"tt unit delay: hand {hand['unit_ns'] * 1e3:.2f} ps, ngspice {sim['unit_ns'] * 1e3:.2f} ps, "
          f"ratio {hand['unit_ns'] / sim['unit_ns']:.3f}, {time.perf_counter() - start:.1f} s")
