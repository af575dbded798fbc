# ----------------------------------------------------------------------------
# test_spec.py   Specification reader tests
# ----------------------------------------------------------------------------

import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from daeslope.spec import SCHEMA, SECTIONS, Above, SpecError, load, main

ROOT = Path(__file__).resolve().parents[1]
FINE = ROOT / "specs" / "fine_11b.toml"
PAPER = ROOT / "specs" / "paper_12b.toml"
CASES = Path(__file__).resolve().parent / "cases" / "specs"

ROWS = {(row.section, row.key): row for row in SCHEMA}

# Fields kept in order by the cross-field rules, lowest first
ORDERED = (
    ("supply", ("vdd_min_v", "vdd_v", "vdd_max_v")),
    ("temperature", ("min_c", "max_c")),
)


# ---- Helpers ---------------------------------------------------------------

@pytest.fixture(autouse=True)
def kit_environment(monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")


def read(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def base(section):
    return read(PAPER) if section == "paper" else read(FINE)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, float):
        return repr(float(value))
    return str(value)


def write(directory, document, name="case.toml"):
    lines = []
    for section, body in document.items():
        lines.append(f"[{section}]")
        lines.extend(f"{key} = {toml_value(value)}" for key, value in body.items())
        lines.append("")
    path = directory / name
    path.write_text("\n".join(lines))
    return path


def fails(path, name):
    with pytest.raises(SpecError) as caught:
        load(path)
    message = str(caught.value)
    assert "\n" not in message
    assert message.startswith(f"{path}: ")
    assert re.search(rf"(?<![\w.]){re.escape(name)}(?![\w.])", message), message
    return message


def balance(document, section, key):
    """Move the neighbours of a changed field so that the cross-field rules still hold."""
    converter = document["converter"]
    sign = 1 if "kit" in document else 0
    resolution = ROWS[("converter", "resolution_bits")]

    # stage bits
    if (section, key) == ("converter", "resolution_bits"):
        converter["first_stage_bits"] = converter["resolution_bits"] - sign - converter["fine_bits"]
    elif section == "converter" and key in ("first_stage_bits", "fine_bits"):
        other = "fine_bits" if key == "first_stage_bits" else "first_stage_bits"
        total = converter[key] + sign + converter[other]
        total = min(max(total, resolution.low), resolution.high)
        converter[other] = total - sign - converter[key]
        converter["resolution_bits"] = total

    # ordered limits
    for name, keys in ORDERED:
        if section == name and key in keys:
            body = document[name]
            place = keys.index(key)
            for below in keys[:place]:
                body[below] = min(body[below], body[key])
            for above in keys[place + 1:]:
                body[above] = max(body[above], body[key])


def limit_cases():
    for row in SCHEMA:
        for side, limit in (("low", row.low), ("high", row.high)):
            if limit is not None:
                yield pytest.param(row, side, limit, id=f"{row.section}.{row.key}-{side}")


def step(row, limit):
    return 1 if row.kind == "int" else 1e-6 * max(abs(limit), 1.0)


# ---- Real specifications ---------------------------------------------------

def test_fine_11b_loads():
    spec = load(FINE)
    assert spec.name == "fine_11b"
    assert spec.path == FINE
    assert spec.has_kit
    assert spec.kit["name"] == "sky130A"
    assert spec.vref_v == 1.8
    assert spec.fine["last_tap_guess"] == 20
    assert spec.paper == {}


def test_paper_12b_loads():
    spec = load(PAPER)
    assert spec.name == "paper_12b"
    assert not spec.has_kit
    assert spec.kit == {} and spec.fine == {}
    assert spec.vref_v == 0.9
    assert spec.paper["sndr_db"] == 67.12
    assert isinstance(spec.converter["sample_rate_msps"], float)


def test_spec_is_frozen():
    spec = load(FINE)
    with pytest.raises(AttributeError):
        spec.name = "other"


def test_numeric_vref(tmp_path):
    document = read(FINE)
    document["supply"]["vref"] = 1.2
    assert load(write(tmp_path, document)).vref_v == 1.2


def test_integer_for_float_is_accepted(tmp_path):
    document = read(FINE)
    document["converter"]["sample_rate_msps"] = 20
    value = load(write(tmp_path, document)).converter["sample_rate_msps"]
    assert value == 20.0 and isinstance(value, float)


@pytest.mark.parametrize("section", ["fine", "paper"])
def test_optional_section_can_be_left_out(tmp_path, section):
    document = base(section)
    del document[section]
    assert getattr(load(write(tmp_path, document)), section) == {}


# ---- Ranges ----------------------------------------------------------------

@pytest.mark.parametrize("row, side, limit", list(limit_cases()))
def test_past_limit_fails(tmp_path, row, side, limit):
    document = base(row.section)
    if isinstance(limit, Above):
        value = float(limit)
    else:
        value = limit + (-1 if side == "low" else 1) * step(row, limit)
    document[row.section][row.key] = value
    fails(write(tmp_path, document), f"{row.section}.{row.key}")


@pytest.mark.parametrize("row, side, limit", list(limit_cases()))
def test_limit_passes(tmp_path, row, side, limit):
    document = base(row.section)
    value = limit
    if isinstance(limit, Above):
        value = float(limit) + step(row, limit)
    document[row.section][row.key] = value
    balance(document, row.section, row.key)
    spec = load(write(tmp_path, document))
    assert getattr(spec, row.section)[row.key] == value


def test_every_numeric_field_has_both_limits():
    for row in SCHEMA:
        if row.kind in ("int", "float", "vref"):
            assert row.low is not None and row.high is not None, row.key


# ---- Missing and unknown fields --------------------------------------------

@pytest.mark.parametrize("row", SCHEMA, ids=lambda row: f"{row.section}.{row.key}")
def test_missing_field_fails(tmp_path, row):
    document = base(row.section)
    del document[row.section][row.key]
    message = fails(write(tmp_path, document), f"{row.section}.{row.key}")
    assert "missing" in message


@pytest.mark.parametrize("section", [name for name in SECTIONS
                                     if any(row.required for row in SCHEMA if row.section == name)])
def test_missing_required_section_fails(tmp_path, section):
    document = read(FINE)
    del document[section]
    first = next(row.key for row in SCHEMA if row.section == section)
    fails(write(tmp_path, document), f"{section}.{first}")


def test_unknown_key_fails(tmp_path):
    document = read(FINE)
    document["converter"]["gain_db"] = 6.0
    fails(write(tmp_path, document), "converter.gain_db")


def test_unknown_section_fails(tmp_path):
    document = read(FINE)
    document["analog"] = {"gain_db": 6.0}
    fails(write(tmp_path, document), "analog")


def test_section_written_as_value_fails(tmp_path):
    path = tmp_path / "case.toml"
    path.write_text('converter = "fine_11b"\n')
    fails(path, "converter")


# ---- Types -----------------------------------------------------------------

def wrong_type_cases():
    for row in SCHEMA:
        if row.kind == "int":
            wrong = {"float": 7.0, "bool": True, "string": "7"}
        elif row.kind in ("float", "vref"):
            wrong = {"string": "1.8", "bool": True}
        else:
            wrong = {"int": 5, "bool": False}
        for label, value in wrong.items():
            yield pytest.param(row, value, id=f"{row.section}.{row.key}-{label}")


@pytest.mark.parametrize("row, value", list(wrong_type_cases()))
def test_wrong_type_fails(tmp_path, row, value):
    document = base(row.section)
    document[row.section][row.key] = value
    fails(write(tmp_path, document), f"{row.section}.{row.key}")


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
def test_non_finite_float_fails(tmp_path, value):
    document = read(FINE)
    document["supply"]["vdd_v"] = value
    fails(write(tmp_path, document), "supply.vdd_v")


@pytest.mark.parametrize("name", ["", "Fine_11b", "fine-11b", "fine 11b"])
def test_bad_converter_name_fails(tmp_path, name):
    document = read(FINE)
    document["converter"]["name"] = name
    fails(write(tmp_path, document), "converter.name")


def test_unknown_unit_cap_fails(tmp_path):
    document = read(FINE)
    document["kit"]["unit_cap"] = "nocap"
    fails(write(tmp_path, document), "kit.unit_cap")


def test_second_unit_cap_passes(tmp_path):
    document = read(FINE)
    document["kit"]["unit_cap"] = "sky130_fd_pr__cap_mim_m3_2"
    assert load(write(tmp_path, document)).kit["unit_cap"] == "sky130_fd_pr__cap_mim_m3_2"


# ---- Files -----------------------------------------------------------------

def test_garbled_file_fails(tmp_path):
    text = FINE.read_text()
    path = tmp_path / "case.toml"
    path.write_text(text[:text.index("[supply]") + 4])
    message = fails(path, "case.toml")
    assert "TOML" in message


def test_missing_file_fails(tmp_path):
    fails(tmp_path / "absent.toml", "absent.toml")


def test_binary_file_fails(tmp_path):
    path = tmp_path / "case.toml"
    path.write_bytes(b"\xff\xfe\x00name")
    fails(path, "case.toml")


# ---- Kit -------------------------------------------------------------------

def test_wrong_kit_name_fails(tmp_path):
    document = read(FINE)
    document["kit"]["name"] = "nokit"
    fails(write(tmp_path, document), "kit.name")


@pytest.fixture
def pdk_root(tmp_path, monkeypatch):
    root = tmp_path / "pdk"
    (root / "sky130A").mkdir(parents=True)
    monkeypatch.delenv("PDK", raising=False)
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root


def test_kit_found_under_pdk_root(tmp_path, pdk_root):
    assert load(FINE).kit["name"] == "sky130A"


@pytest.mark.parametrize("name", ["nokit", "..", "../pdk/sky130A"])
def test_kit_absent_from_pdk_root_fails(tmp_path, pdk_root, name):
    document = read(FINE)
    document["kit"]["name"] = name
    fails(write(tmp_path, document), "kit.name")


def test_kit_without_environment_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK", raising=False)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    fails(FINE, "kit.name")


# ---- Cross-field rules -----------------------------------------------------

@pytest.mark.parametrize("vdd", [1.55, 2.0])
def test_vdd_outside_its_limits_fails(tmp_path, vdd):
    document = read(FINE)
    document["supply"]["vdd_v"] = vdd
    fails(write(tmp_path, document), "supply.vdd_v")


@pytest.mark.parametrize("vdd", [1.6, 1.95])
def test_vdd_on_its_limits_passes(tmp_path, vdd):
    document = read(FINE)
    document["supply"]["vdd_v"] = vdd
    assert load(write(tmp_path, document)).supply["vdd_v"] == vdd


def test_temperatures_reversed_fails(tmp_path):
    document = read(FINE)
    document["temperature"]["min_c"] = 125.5
    fails(write(tmp_path, document), "temperature.min_c")


def test_temperatures_equal_passes(tmp_path):
    document = read(FINE)
    document["temperature"]["min_c"] = 125.0
    assert load(write(tmp_path, document)).temperature["min_c"] == 125.0


@pytest.mark.parametrize("source, change", [(FINE, -1), (FINE, 1), (PAPER, -1), (PAPER, 1)],
                         ids=["kit-low", "kit-high", "paper-low", "paper-high"])
def test_resolution_off_by_one_fails(tmp_path, source, change):
    document = read(source)
    document["converter"]["resolution_bits"] += change
    fails(write(tmp_path, document), "converter.resolution_bits")


def test_kit_removed_needs_the_sign_bit_back(tmp_path):
    document = read(FINE)
    del document["kit"]
    fails(write(tmp_path, document), "converter.resolution_bits")

    document["converter"]["first_stage_bits"] = 8
    assert load(write(tmp_path, document)).converter["first_stage_bits"] == 8


def test_kit_added_takes_a_separate_sign_bit(tmp_path):
    document = read(PAPER)
    document["kit"] = read(FINE)["kit"]
    fails(write(tmp_path, document), "converter.resolution_bits")

    document["converter"]["first_stage_bits"] = 8
    assert load(write(tmp_path, document)).has_kit


# ---- Command line ----------------------------------------------------------

def test_main_accepts_a_spec(capsys):
    assert main([str(FINE)]) == 0
    assert capsys.readouterr().out == "ok fine_11b\n"


def test_main_reports_an_error(capsys, tmp_path):
    assert main([str(tmp_path / "absent.toml")]) == 2
    error = capsys.readouterr().err
    assert error.startswith("error: ") and error.count("\n") == 1


def test_main_needs_one_file(capsys):
    assert main([]) == 2
    assert capsys.readouterr().err.startswith("usage:")


@pytest.mark.parametrize("case, name", [
    ("garbled.toml", "garbled.toml"),
    ("missing_field.toml", "supply.vdd_max_v"),
    ("unknown_key.toml", "supply.vcm_v"),
])
def test_module_rejects_case(case, name):
    environment = dict(os.environ, PDK="sky130A")
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    result = subprocess.run([sys.executable, "-m", "daeslope.spec", str(CASES / case)],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: ")
    assert name in lines[0]
