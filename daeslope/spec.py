# ----------------------------------------------------------------------------
# spec.py   Converter specification reader
# ----------------------------------------------------------------------------

from __future__ import annotations

import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any, NamedTuple


class SpecError(Exception):
    """Specification that cannot be used, told in one line naming the field."""


class SizingError(Exception):
    """Specification that reads well but cannot be sized, told in one line."""


class Above(float):
    """Lower limit that a value must exceed rather than reach."""


class Field(NamedTuple):
    section: str
    key: str
    kind: str
    required: bool
    low: Any
    high: Any
    extra: Any


# ---- Schema ----------------------------------------------------------------

CAPS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")

# A section whose keys are not required may be left out of the file, but once
# it is written every one of its keys must be given.
SCHEMA = tuple(Field(*row) for row in (
    # section       key                    kind      required low         high    unit or choices
    ("converter",   "name",                "name",   True,     None,       None,   "[a-z0-9_]+"),
    ("converter",   "resolution_bits",     "int",    True,     6,          16,     "bit"),
    ("converter",   "sample_rate_msps",    "float",  True,     0.1,        1000.0, "MS/s"),
    ("converter",   "first_stage_bits",    "int",    True,     1,          14,     "bit"),
    ("converter",   "fine_bits",           "int",    True,     1,          6,      "bit"),
    ("converter",   "redundancy_lsb",      "int",    True,     0,          16,     "LSB"),
    ("converter",   "slope_units",         "int",    True,     0,          64,     "unit"),
    ("converter",   "calibration_units",   "int",    True,     0,          1024,   "unit"),
    ("converter",   "unit_pairs",          "int",    True,     1,          32,     "pair"),
    ("supply",      "vdd_v",               "float",  True,     0.5,        3.6,    "V"),
    ("supply",      "vdd_min_v",           "float",  True,     0.5,        3.6,    "V"),
    ("supply",      "vdd_max_v",           "float",  True,     0.5,        3.6,    "V"),
    ("supply",      "vref",                "vref",   True,     0.1,        3.6,    "V"),
    ("temperature", "min_c",               "float",  True,     -55.0,      150.0,  "degC"),
    ("temperature", "max_c",               "float",  True,     -55.0,      150.0,  "degC"),
    ("fine",        "slope_budget_ns",     "float",  False,    1.0,        1000.0, "ns"),
    ("fine",        "last_tap_guess",      "int",    False,    17,         64,     "tap"),
    ("fine",        "wake_up_ns",          "float",  False,    0.0,        100.0,  "ns"),
    ("fine",        "tap_stages",          "int",    False,    1,          6,      "buffer"),
    ("kit",         "name",                "kit",    False,    None,       None,   "PDK"),
    ("kit",         "unit_cap",            "choice", False,    None,       None,   CAPS),
    ("paper",       "fine_lsb_uv",         "float",  False,    Above(0.0), 1.0e5,  "uV"),
    ("paper",       "full_scale_loss_pct", "float",  False,    Above(0.0), 100.0,  "%"),
    ("paper",       "dcmp_noise_uv",       "float",  False,    Above(0.0), 1.0e4,  "uV"),
    ("paper",       "offset_residue_lsb",  "float",  False,    Above(0.0), 64.0,   "LSB"),
    ("paper",       "noise_margin_sigma",  "float",  False,    Above(0.0), 20.0,   "sigma"),
    ("paper",       "sample_cap_pf",       "float",  False,    Above(0.0), 1000.0, "pF"),
    ("paper",       "unit_cap_ff",         "float",  False,    Above(0.0), 1000.0, "fF"),
    ("paper",       "ctcmp_noise_uv",      "float",  False,    Above(0.0), 1.0e4,  "uV"),
    ("paper",       "snr_target_db",       "float",  False,    Above(0.0), 200.0,  "dB"),
    ("paper",       "sndr_db",             "float",  False,    Above(0.0), 200.0,  "dB"),
    ("paper",       "power_uw",            "float",  False,    Above(0.0), 1.0e6,  "uW"),
    ("paper",       "fom_schreier_db",     "float",  False,    Above(0.0), 250.0,  "dB"),
    ("paper",       "unit_delay_ps",       "float",  False,    Above(0.0), 1.0e4,  "ps"),
))

SECTIONS = tuple(dict.fromkeys(row.section for row in SCHEMA))


# ---- Specification ---------------------------------------------------------

@dataclass(frozen=True)
class Spec:
    path: Path
    name: str
    converter: dict
    supply: dict
    temperature: dict
    fine: dict = field(default_factory=dict)
    kit: dict = field(default_factory=dict)
    paper: dict = field(default_factory=dict)

    @property
    def vref_v(self) -> float:
        vref = self.supply["vref"]
        return self.supply["vdd_v"] if vref == "vdd" else vref

    @property
    def has_kit(self) -> bool:
        return bool(self.kit)


# ---- Checks ----------------------------------------------------------------

def _show(value: Any) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    return repr(value)


def _error(path: str, text: str) -> SpecError:
    return SpecError(" ".join(f"{path}: {text}".splitlines()))


def _number(path: str, where: str, value: Any) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise _error(path, f"{where} = {_show(value)} must be a number")
    if not math.isfinite(value):
        raise _error(path, f"{where} = {_show(value)} must be finite")
    return float(value)


def _check_kit(path: str, where: str, name: str) -> None:
    pdk = os.environ.get("PDK")
    if pdk:
        if name != pdk:
            raise _error(path, f"{where} = {_show(name)} does not match PDK={pdk}")
        return

    root = os.environ.get("PDK_ROOT")
    if not root:
        raise _error(path, f"{where} = {_show(name)} cannot be checked, PDK and PDK_ROOT are unset")

    # Refuse path-like names, because they could reach a folder outside PDK_ROOT.
    if Path(name).name != name or name in (".", "..") or not (Path(root) / name).is_dir():
        raise _error(path, f"{where} = {_show(name)} is not a folder under PDK_ROOT={root}")


def _check(path: str, row: Field, value: Any) -> Any:
    where = f"{row.section}.{row.key}"
    shown = _show(value)

    # type
    if row.kind == "int":
        if isinstance(value, bool) or not isinstance(value, int):
            raise _error(path, f"{where} = {shown} must be an integer")
    elif row.kind == "float":
        value = _number(path, where, value)
    elif row.kind == "vref":
        if isinstance(value, str):
            if value != "vdd":
                raise _error(path, f'{where} = {shown} must be "vdd" or a number')
            return value
        value = _number(path, where, value)
    elif not isinstance(value, str):
        raise _error(path, f"{where} = {shown} must be a string")

    # strings
    if row.kind == "name" and not re.fullmatch(row.extra, value):
        raise _error(path, f"{where} = {shown} must match {row.extra}")
    if row.kind == "choice" and value not in row.extra:
        raise _error(path, f"{where} = {shown} must be one of {', '.join(row.extra)}")
    if row.kind == "kit":
        _check_kit(path, where, value)

    # range
    if isinstance(row.low, Above) and value <= row.low:
        raise _error(path, f"{where} = {shown} is not above {_show(float(row.low))}")
    if row.low is not None and value < row.low:
        raise _error(path, f"{where} = {shown} is below {_show(row.low)}")
    if row.high is not None and value > row.high:
        raise _error(path, f"{where} = {shown} is above {_show(row.high)}")
    return value


def _read_section(path: str, section: str, body: dict | None) -> dict:
    rows = [row for row in SCHEMA if row.section == section]
    if body is None:
        if not any(row.required for row in rows):
            return {}
        body = {}

    known = {row.key for row in rows}
    for key in body:
        if key not in known:
            raise _error(path, f"{section}.{key} is not a known key")

    values = {}
    for row in rows:
        if row.key not in body:
            raise _error(path, f"{section}.{row.key} is missing")
        values[row.key] = _check(path, row, body[row.key])
    return values


def _stage_bits(converter: dict, has_kit: bool) -> tuple[int, str]:
    # A kit design adds a separate sign bit, the paper reuses its redundant bit.
    first, fine = converter["first_stage_bits"], converter["fine_bits"]
    if has_kit:
        return first + 1 + fine, "first_stage_bits + 1 + fine_bits"
    return first + fine, "first_stage_bits + fine_bits"


def _check_relations(path: str, sections: dict) -> None:
    supply = sections["supply"]
    vdd, low, high = supply["vdd_v"], supply["vdd_min_v"], supply["vdd_max_v"]
    if vdd < low:
        raise _error(path, f"supply.vdd_v = {_show(vdd)} is below supply.vdd_min_v = {_show(low)}")
    if vdd > high:
        raise _error(path, f"supply.vdd_v = {_show(vdd)} is above supply.vdd_max_v = {_show(high)}")

    temperature = sections["temperature"]
    if temperature["min_c"] > temperature["max_c"]:
        raise _error(path, f"temperature.min_c = {_show(temperature['min_c'])} "
                           f"is above temperature.max_c = {_show(temperature['max_c'])}")

    converter = sections["converter"]
    total, formula = _stage_bits(converter, bool(sections["kit"]))
    if converter["resolution_bits"] != total:
        raise _error(path, f"converter.resolution_bits = {converter['resolution_bits']} "
                           f"does not match {formula} = {total}")


# ---- Loading ---------------------------------------------------------------

def load(path: str | os.PathLike) -> Spec:
    shown = os.fspath(path)
    try:
        with open(path, "rb") as stream:
            document = tomllib.load(stream)
    except FileNotFoundError:
        raise _error(shown, "no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise _error(shown, f"not valid TOML, {error}") from None
    except UnicodeDecodeError:
        raise _error(shown, "not UTF-8 text") from None
    except OSError as error:
        raise _error(shown, f"cannot be read, {error.strerror}") from None

    for section, body in document.items():
        if section not in SECTIONS:
            raise _error(shown, f"[{section}] is not a known section")
        if not isinstance(body, dict):
            raise _error(shown, f"{section} must be a table")

    sections = {}
    for section in SECTIONS:
        sections[section] = _read_section(shown, section, document.get(section))
    _check_relations(shown, sections)
    return Spec(path=Path(path), name=sections["converter"]["name"], **sections)


# ---- Command line ----------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    arguments = sys.argv[1:] if argv is None else list(argv)
    if len(arguments) != 1:
        print("usage: python -m daeslope.spec FILE", file=sys.stderr)
        return 2

    try:
        spec = load(arguments[0])
    except SpecError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"ok {spec.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
