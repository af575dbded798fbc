# ----------------------------------------------------------------------------
# test_benches.py   Bench measurements against hand calculations
# ----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def run_bench(tmp_path: Path, bench: str, standin: str, params: dict) -> str:
    """Run a bench deck on a stand-in cell, as sign-off would: parameters, cell, deck."""
    head = "".join(f".param {name}={value}\n" for name, value in params.items())
    body = (ROOT / "benches" / bench).read_text().split("\n", 1)[1]
    deck = tmp_path / "run.sp"
    deck.write_text(f"* {bench} on a stand-in\n{head}.include {CASES / standin}\n{body}")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    return done.stdout + done.stderr


def figure(text: str, name: str) -> float:
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    assert found, f"{name} was not printed"
    return float(found[-1])


# ---- Offset ----------------------------------------------------------------

@pytest.mark.parametrize("trip_mv", [3.0, -2.0, 0.4])
def test_offset_finds_the_trip_point_with_its_sign(tmp_path, trip_mv):
    text = run_bench(tmp_path, "offset.sp", "standin_offset.spice", {"vdd": 1.8, "trip": trip_mv / 1e3})
    assert figure(text, "offset_mv") == pytest.approx(trip_mv, abs=0.03)


def test_offset_of_a_dead_comparator_gives_no_value(tmp_path):
    text = run_bench(tmp_path, "offset.sp", "standin_dead.spice", {"vdd": 1.8})
    assert re.search(r"coarse_v.*failed", text)
    assert not re.search(r"^offset_mv\s*=\s*[-+0-9.]", text, re.M)


def test_offset_falls_back_to_the_sweep(tmp_path):
    # a comparator with hysteresis has no loop solution at mid-supply
    text = run_bench(tmp_path, "offset.sp", "standin_latch.spice", {"vdd": 1.8, "trip": 0.001})
    assert "coarse_v" in text
    assert figure(text, "offset_mv") == pytest.approx(1.0, abs=0.5)


# ---- Noise -----------------------------------------------------------------

def test_noise_is_output_noise_over_low_frequency_gain(tmp_path):
    # kT/C of 1 pF at 27 C is 64.3 uV at the output, and the gain is 100
    kt = 1.380649e-23 * 300.15
    expected = math.sqrt(kt / 1e-12) / 100 * 1e6
    text = run_bench(tmp_path, "noise.sp", "standin_noise.spice", {"vdd": 1.8})
    assert figure(text, "noise_uv") == pytest.approx(expected, rel=0.02)


# ---- Taps ------------------------------------------------------------------

def test_taps_reads_each_tap_tap_l_and_the_drive_skew(tmp_path):
    # stand-in: 0.3 ns a tap, tap 5 0.4 ns, TL 0.3 ns after tap 29, DONE 0.2 ns later;
    # plates 0.5 ns after their tap, n11 (step 2) 0.6 ns
    text = run_bench(tmp_path, "taps.sp", "standin_taps.spice", {"vdd": 1.8})
    assert figure(text, "tap_ns_1") == pytest.approx(0.3, abs=0.005)
    assert figure(text, "tap_ns_5") == pytest.approx(0.4, abs=0.005)
    assert figure(text, "tap_ns_6") == pytest.approx(0.3, abs=0.005)
    assert figure(text, "tap_min_ns") == pytest.approx(0.3, abs=0.005)
    assert figure(text, "tap_max_ns") == pytest.approx(0.4, abs=0.005)
    assert figure(text, "tap_mean_ns") == pytest.approx((31 * 0.3 + 0.1) / 31, abs=0.003)
    assert figure(text, "tapl_ns") == pytest.approx(29 * 0.3 + 0.1, abs=0.01)
    assert figure(text, "done_ns") == pytest.approx(30 * 0.3 + 0.1 + 0.2, abs=0.01)
    assert figure(text, "drive_ns_1") == pytest.approx(0.5, abs=0.005)
    assert figure(text, "drive_ns_2") == pytest.approx(0.6, abs=0.005)
    assert figure(text, "drive_ns_13") == pytest.approx(0.5, abs=0.005)
    assert figure(text, "drive_skew_ns") == pytest.approx(0.1, abs=0.005)


def test_taps_deck_matches_the_delay_line_ports():
    from daeslope.fine import delay_line, stage
    from daeslope import spec as specs

    fine = stage.size(specs.load(str(ROOT / "specs" / "fine_11b.toml")))
    schematic, _ = delay_line.plan(delay_line.taps(), fine.tap_stages)
    deck = (ROOT / "benches" / "taps.sp").read_text()
    line = re.search(r"^xdl (.*?)delay_line$", deck, re.M | re.S)[1]
    nets = line.replace("\n+", " ").split()
    assert [n.upper() for n in nets] == [p if p not in ("VSS",) else "0" for p in schematic.ports]
    assert f"while k <= {delay_line.taps()}" in deck
    # LAST = 12 selects L = 29, whose tap the bench times
    assert delay_line.last_code(29) == 12 and "vl2   last2 0 {vdd}" in deck and "vl3   last3 0 {vdd}" in deck


# ---- Margin ----------------------------------------------------------------

def test_margin_reads_the_first_stage_drop(tmp_path):
    # c1 1.50 V against drains at 1.40 V and 1.38 V: 110 mV
    text = run_bench(tmp_path, "margin.sp", "standin_margin.spice", {"vdd": 1.8})
    assert figure(text, "drop_mv") == pytest.approx(110.0, abs=0.01)
