# ----------------------------------------------------------------------------
# corners.py   Sizing corners from the specification's supply
# ----------------------------------------------------------------------------

from __future__ import annotations

from typing import NamedTuple

from daeslope.spec import Spec

ROOM_C = 27.0


class Corner(NamedTuple):
    process: str
    res:     str
    vdd:     float
    temp:    float

    @property
    def cap(self) -> str:
        # The MIM corner follows the resistor corner, both skewed with the devices
        return self.res


# ---- Plan ------------------------------------------------------------------
# Slow devices meet the low supply and fast devices the high one. A temperature
# key of None stands for room temperature.

PLAN = (
    # name       process  passives  supply        temperature
    ("tt",       "tt",    "typ",    "vdd_v",      None),
    ("ss_cold",  "ss",    "high",   "vdd_min_v",  "min_c"),
    ("ss_hot",   "ss",    "high",   "vdd_min_v",  "max_c"),
    ("ff_cold",  "ff",    "low",    "vdd_max_v",  "min_c"),
    ("ff_hot",   "ff",    "low",    "vdd_max_v",  "max_c"),
)


def corners(spec: Spec) -> dict[str, Corner]:
    table = {}
    for name, process, passives, supply, temperature in PLAN:
        temp = ROOM_C if temperature is None else spec.temperature[temperature]
        table[name] = Corner(process, passives, float(spec.supply[supply]), float(temp))
    return table


def lsb_mv(spec: Spec, table: dict[str, Corner], units: int) -> dict[str, float]:
    """Fine LSB at each corner: the reference over the units of one side."""
    lsb = {}
    for name, corner in table.items():
        vref = corner.vdd if spec.supply["vref"] == "vdd" else spec.vref_v
        lsb[name] = vref / units * 1e3
    return lsb
