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
PAIRS   = 6         # unit pairs a side that the roles are written for


@dataclass(frozen=True)
class Unit:
    """A physical slope unit: its side, its index on that side and its rail in the sampling state."""
    side:  str      # "p" or "n"
    index: int      # 1 to 12
    rail:  str      # "VREFP" or "VREFN"

    @property
    def name(self) -> str:
        return f"{self.side}{self.index}"


def units(pairs: int = PAIRS) -> list[Unit]:
    """Each pair holds one unit on VREFP (odd index) and one on VREFN (even index)."""
    return [Unit(side, k, "VREFP" if k % 2 else "VREFN") for side in "pn" for k in range(1, 2 * pairs + 1)]


def role_map(sign: int, pairs: int = PAIRS) -> dict[str, Unit]:
    """Physical unit of each role for a residue of this sign (0 negative, 1 positive).

    For a negative residue the level shift lowers positive-side units on VREFP and
    raises negative-side units on VREFN, and the slope raises positive-side units on
    VREFN and lowers negative-side units on VREFP. A positive residue swaps the rails.
    """
    if sign not in (0, 1):
        raise ValueError(f"sign must be 0 or 1, not {sign!r}")
    if pairs != PAIRS:
        raise ValueError(f"the role table is written for {PAIRS} pairs a side")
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


# ---- Switching order -------------------------------------------------------

def phases() -> list[tuple[str, tuple[str, ...]]]:
    """Roles that switch together at each event: the shift, then one role a tap."""
    return [("shift", SHIFT)] + [("slope", (role,)) for role in SLOPE] + [("restore", (role,)) for role in RESTORE]


@dataclass
class Step:
    phase:        str
    roles:        tuple
    differential: float    # top-plate difference from sampling, in unit steps
    common:       float    # top-plate common mode from sampling, in unit steps
    rails:        dict = None   # rail of every unit after the event


def walk(roles: dict[str, Unit]) -> tuple[list[Step], dict[str, str]]:
    """Rails of every unit through a conversion and the top-plate voltages after each event.

    A unit raised from VREFN to VREFP lifts its own side by one step; the
    differential is the positive side less the negative side.
    """
    rails = {unit.name: unit.rail for unit in roles.values()}
    start = dict(rails)
    steps = []
    for phase, switched in phases():
        for role in switched:
            unit = roles[role]
            rails[unit.name] = "VREFN" if rails[unit.name] == "VREFP" else "VREFP"
        lift = {"p": 0.0, "n": 0.0}
        for unit in roles.values():
            lift[unit.side] += (rails[unit.name] == "VREFP") - (start[unit.name] == "VREFP")
        steps.append(Step(phase, switched, lift["p"] - lift["n"], (lift["p"] + lift["n"]) / 2, dict(rails)))
    return steps, rails


def check(roles: dict[str, Unit], sign: int) -> list[str]:
    """Faults of a role table against the plan's switching order; empty when it holds."""
    faults = []
    towards = 1.0 if sign == 0 else -1.0
    steps, rails = walk(roles)
    if len({u.name for u in roles.values()}) != len(roles):
        faults.append("two roles share a unit")
    if steps[0].differential != -4 * towards:
        faults.append(f"the shift moves the difference by {steps[0].differential:+g}, not {-4 * towards:+g}")
    previous = steps[0].differential
    for number, step in enumerate(steps[1:], start=1):
        if step.differential - previous != towards:
            faults.append(f"step {number} ({', '.join(step.roles)}) moves the difference by "
                          f"{step.differential - previous:+g}, not {towards:+g}")
        previous = step.differential
    for number, step in enumerate(steps):
        if abs(step.common) > 0.5:
            faults.append(f"event {number} leaves the common mode {step.common:+g} steps from sampling")
    moved = set(SLOPE)
    for role, unit in roles.items():
        ends_moved = rails[unit.name] != unit.rail
        if ends_moved != (role in moved):
            faults.append(f"{role} ({unit.name}) ends on {rails[unit.name]}, which the table does not say")
    return faults
