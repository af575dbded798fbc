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

def standin_taps(folder: Path, slope_ns: float, capture_ns: float) -> str:
    """Ideal delay line and capture: taps 1 to 16 slope_ns apart (tap 5 0.1 ns longer), the later taps
    capture_ns apart; TL 0.3 ns after the last tap and DONE 0.2 ns after TL; each plate of SIGN 0 follows
    its tap by 0.5 ns, n11 (step 2) by 0.6 ns. The file is written into the test's own folder."""
    from daeslope.fine import delay_line, schedule

    taps = delay_line.taps()
    times, t = [], 0.0
    for k in range(1, taps + 1):
        t += (slope_ns if k <= 16 else capture_ns) + (0.1 if k == 5 else 0.0)
        times.append(t)
    line = delay_line.block(taps)
    lines = [f".subckt delay_line {' '.join(line.ports)}", "eb0 s0 0 START 0 1"]
    for k, td in enumerate(times, start=1):
        lines += [f"tlin{k} s0 0 T{k} 0 z0=50 td={td:.4f}n", f"rl{k} T{k} 0 50"]
    lines += [f"tlinl s0 0 TL 0 z0=50 td={times[-1] + 0.3:.4f}n", "rll TL 0 50"]
    plates = ["DP12", "DN11", "DP10", "DN9", "DP8", "DN7", "DP6", "DN5", "DP4", "DN3", "DP2", "DN1",
              "DP3", "DN4", "DP1", "DN2"]
    for k, plate in enumerate(plates, start=1):
        lag = 0.6 if k == 2 else 0.5
        lines += [f"eb{k}p b{k} 0 T{k} 0 1", f"tdrv{k} b{k} 0 d{k} 0 z0=50 td={lag}n", f"rd{k} d{k} 0 50"]
        if k <= 12:
            rise = f"v(d{k})" if plate.startswith("DP") else f"v(VDD)-v(d{k})"
        elif plate.startswith("DP"):
            rise = f"v(VDD)*(1-(v(SHIFT)/v(VDD))*(1-v(d{k})/v(VDD)))"
        else:
            rise = f"v(VDD)*(v(SHIFT)/v(VDD))*(1-v(d{k})/v(VDD))"
        lines.append(f"b{plate} {plate} 0 v={rise}")
    for plate in ("DP5", "DP7", "DP9", "DP11"):
        lines.append(f"r{plate} {plate} VREFP 1k")
    for plate in ("DN6", "DN8", "DN10", "DN12"):
        lines.append(f"r{plate} {plate} VREFN 1k")
    lines.append(".ends delay_line")
    capture = [p for p in __import__("daeslope.fine.code_capture", fromlist=["block"]).block(taps).ports]
    lines += [f".subckt code_capture {' '.join(capture)}", "ec bc 0 TL 0 1", "tcap bc 0 DONE 0 z0=50 td=0.2n",
              "rc DONE 0 50", ".ends code_capture",
              ".subckt slope_array VXP VXN " + " ".join(f"DP{i}" for i in range(1, 13)) + " "
              + " ".join(f"DN{i}" for i in range(1, 13)) + " VSS", "cp VXP VSS 110f", "cn VXN VSS 110f",
              ".ends slope_array"]
    path = folder / "standin_taps.spice"
    path.write_text("* standin_taps.spice   Ideal stand-ins for the taps bench\n" + "\n".join(lines) + "\n")
    return str(path)


def test_taps_reads_each_tap_tap_l_and_the_drive_skew(tmp_path):
    from daeslope.fine import delay_line

    text = run_bench(tmp_path, "taps.sp", standin_taps(tmp_path, 0.3, 0.3), {"vdd": 1.8})
    last = delay_line.taps()
    assert figure(text, "tap_ns_1") == pytest.approx(0.3, abs=0.005)
    assert figure(text, "tap_ns_5") == pytest.approx(0.4, abs=0.005)
    assert figure(text, "tap_ns_6") == pytest.approx(0.3, abs=0.005)
    assert figure(text, f"tap_ns_{last}") == pytest.approx(0.3, abs=0.005)
    assert figure(text, "tap_min_ns") == pytest.approx(0.3, abs=0.005)
    assert figure(text, "tap_max_ns") == pytest.approx(0.4, abs=0.005)
    assert figure(text, "tap_mean_ns") == pytest.approx(((last - 1) * 0.3 + 0.1) / (last - 1), abs=0.003)
    assert figure(text, "tapl_ns") == pytest.approx(last * 0.3 + 0.1, abs=0.01)
    assert figure(text, "done_ns") == pytest.approx(last * 0.3 + 0.1 + 0.3 + 0.2, abs=0.01)
    assert figure(text, "done_lag_ns") == pytest.approx(0.5, abs=0.01)
    assert figure(text, "drive_ns_1") == pytest.approx(0.5, abs=0.005)
    assert figure(text, "drive_ns_2") == pytest.approx(0.6, abs=0.005)
    assert figure(text, "drive_ns_13") == pytest.approx(0.5, abs=0.005)
    assert figure(text, "drive_skew_ns") == pytest.approx(0.1, abs=0.005)


@pytest.mark.parametrize("capture_ns", [0.3 * 1.035, 0.3 / 1.035])
def test_tap_agreement_reads_capture_taps_faster_or_slower(tmp_path, capture_ns):
    # slope taps 2 to 16: fourteen of 0.3 ns and tap 5 of 0.4 ns
    text = run_bench(tmp_path, "taps.sp", standin_taps(tmp_path, 0.3, capture_ns), {"vdd": 1.8})
    slope = (14 * 0.3 + 0.4) / 15
    assert figure(text, "slope_tap_ns") == pytest.approx(slope, abs=1e-3)
    assert figure(text, "capture_tap_ns") == pytest.approx(capture_ns, abs=1e-3)
    assert figure(text, "tap_agree") == pytest.approx(abs(capture_ns / slope - 1), abs=2e-3)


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
    # LAST selects the last tap, so that every tap is timed
    code = delay_line.last_code(delay_line.taps())
    for i in range(delay_line.last_bits()):
        assert f"vl{i}   last{i} 0 {'{vdd}' if code >> i & 1 else '0'}" in deck


# ---- Margin ----------------------------------------------------------------

def test_margin_reads_the_first_stage_drop(tmp_path):
    # c1 1.50 V against drains at 1.40 V and 1.38 V: 110 mV
    text = run_bench(tmp_path, "margin.sp", "standin_margin.spice", {"vdd": 1.8})
    assert figure(text, "drop_mv") == pytest.approx(110.0, abs=0.01)
