# ----------------------------------------------------------------------------
# test_corners.py   Sizing corners taken from the specification
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from daeslope import spec as specs
from daeslope.fine import corners, delay, stage

ROOT   = Path(__file__).resolve().parents[1]
FINE   = ROOT / "specs" / "fine_11b.toml"
LOW    = ROOT / "tests" / "cases" / "specs" / "low_supply.toml"
LIMITS = ROOT / "signoff" / "fine.limits.toml"


@pytest.fixture(autouse=True)
def kit_environment(monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")


# ---- Locked corners --------------------------------------------------------

def test_fine_11b_gives_the_signoff_corners():
    locked = tomllib.loads(LIMITS.read_text())["corner"]
    table = corners.corners(specs.load(FINE))
    assert list(table) == [row["name"] for row in locked]
    for row in locked:
        corner = table[row["name"]]
        assert corner.process == row["process"]
        assert corner.vdd == row["vdd"]
        assert corner.temp == row["temp"]
        assert corner.res == row.get("res", "typ")
        assert corner.cap == row.get("cap", "typ")


def test_fine_11b_corners_match_the_bench_corners():
    table = corners.corners(specs.load(FINE))
    assert list(table) == list(delay.CORNERS)
    for name, (process, vdd, temp, _) in delay.CORNERS.items():
        assert (table[name].process, table[name].vdd, table[name].temp) == (process, vdd, temp)


def test_fine_11b_sizes_on_the_locked_liberty_files():
    assert stage.size(specs.load(FINE)).liberty == delay.corner_libs()


def test_fine_11b_lsb_at_tt():
    # 1.8 V over 1024 + 4 + 32 = 1060 units
    spec = specs.load(FINE)
    assert stage.units_per_side(spec) == 1060
    assert corners.lsb_mv(spec, corners.corners(spec), 1060)["tt"] == pytest.approx(1.698, abs=5e-4)


# ---- 1.2 V specification ---------------------------------------------------

def test_low_supply_corners_carry_its_own_supplies():
    table = corners.corners(specs.load(LOW))
    assert table["tt"] == ("tt", "typ", 1.2, 27.0)
    assert table["ss_cold"] == ("ss", "high", 1.1, -40.0)
    assert table["ss_hot"] == ("ss", "high", 1.1, 125.0)
    assert table["ff_cold"] == ("ff", "low", 1.3, -40.0)
    assert table["ff_hot"] == ("ff", "low", 1.3, 125.0)


def test_low_supply_lsb_by_hand():
    # 1.2 V / 1060 units = 1.132 mV at tt, 1.1 V / 1060 = 1.038 mV at ss, 1.3 V / 1060 = 1.226 mV at ff
    spec = specs.load(LOW)
    lsb = corners.lsb_mv(spec, corners.corners(spec), stage.units_per_side(spec))
    assert lsb["tt"] == pytest.approx(1.132, abs=5e-4)
    assert lsb["ss_cold"] == lsb["ss_hot"] == pytest.approx(1.038, abs=5e-4)
    assert lsb["ff_cold"] == lsb["ff_hot"] == pytest.approx(1.226, abs=5e-4)


def test_low_supply_has_no_liberty_near_tt():
    with pytest.raises(stage.StageError, match="tt 1.2 V 27 C"):
        stage.size(specs.load(LOW))


def test_numeric_reference_holds_the_lsb_over_corners(tmp_path):
    text = LOW.read_text().replace('vref      = "vdd"', "vref      = 1.0")
    path = tmp_path / "case.toml"
    path.write_text(text)
    spec = specs.load(path)
    lsb = corners.lsb_mv(spec, corners.corners(spec), 1000)
    assert list(lsb.values()) == [pytest.approx(1.0)] * 5


def test_temperatures_follow_the_specification(tmp_path):
    text = LOW.read_text().replace("min_c = -40.0", "min_c = 0.0").replace("max_c = 125.0", "max_c = 85.0")
    path = tmp_path / "case.toml"
    path.write_text(text)
    table = corners.corners(specs.load(path))
    assert table["tt"].temp == 27.0
    assert table["ss_cold"].temp == table["ff_cold"].temp == 0.0
    assert table["ss_hot"].temp == table["ff_hot"].temp == 85.0
