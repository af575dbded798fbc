# ----------------------------------------------------------------------------
# schedule.py   Slope unit roles and their switching order
# ----------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

# Roles C1 to C12 sit on the positive side, C13 to C24 on the negative side.
SHIFT   = ("C1", "C2", "C13", "C14")
SLOPE   = ("C12", "C24", "C11", "C23", "C10", "C22", "C9", "C21", "C8", "C20", "C7", "C19")
RESTORE = ("C2", "C14", "C1", "C13")
IDLE    = ("C3", "C4", "C5", "C6", "C15", "C16", "C17", "C18")


@dataclass(frozen=True)
class Unit:
    """A physical slope unit: its side, its index on that side and its rail in the sampling state."""
    side:  str      # "p" or "n"
    index: int      # 1 to 12
    rail:  str      # "VREFP" or "VREFN"

    @property
    def name(self) -> str:
        return f"{self.side}{self.index}"


def units(pairs: int = 6) -> list[Unit]:
    """Each pair holds one unit on VREFP (odd index) and one on VREFN (even index)."""
    return [Unit(side, k, "VREFP" if k % 2 else "VREFN") for side in "pn" for k in range(1, 2 * pairs + 1)]


def role_map(sign: int, pairs: int = 6) -> dict[str, Unit]:
    """Physical unit of each role for a residue of this sign (0 negative, 1 positive).

    For a negative residue the level shift lowers positive-side units on VREFP and
    raises negative-side units on VREFN, and the slope raises positive-side units on
    VREFN and lowers negative-side units on VREFP. A positive residue swaps the rails.
    """
    if sign not in (0, 1):
        raise ValueError(f"sign must be 0 or 1, not {sign!r}")
    if pairs != 6:
        raise ValueError("the role table is written for six pairs a side")
    every = units(pairs)
    shift_rail, slope_rail = ("VREFP", "VREFN") if sign == 0 else ("VREFN", "VREFP")
    mapped = {}
    for side, offset in (("p", 0), ("n", 12)):
        mine = [u for u in every if u.side == side]
        if side == "n":
            shift_side, slope_side = slope_rail, shift_rail
        else:
            shift_side, slope_side = shift_rail, slope_rail
        for k, unit in enumerate(u for u in mine if u.rail == shift_side):
            mapped[f"C{offset + 1 + k}"] = unit          # C1, C2, then idle C3 to C6
        for k, unit in enumerate(u for u in mine if u.rail == slope_side):
            mapped[f"C{offset + 7 + k}"] = unit          # C7 to C12
    return mapped
