# ----------------------------------------------------------------------------
# energy.py   Timing and energy budget of one fine conversion
# ----------------------------------------------------------------------------
# The leads are taken at the slowest corner and the currents at each
# corner with VDD at the specification's nominal supply; L is each corner's
# own, from the hand decision.
# Switched nodes are counted as C V^2 for each rise that the supply or a
# reference charges.

from __future__ import annotations

from dataclasses import dataclass

from daeslope.fine import comparator, delay, stage as stages
from daeslope.spec import Spec

WIRE_FF     = 4.0           # each routed node of the delay line, from its extraction
INNER_FF    = 1.5           # each node inside a cell
LIMITS_PJ   = {"comparator": 6.0, "logic": 2.5, "array": 0.5, "margin": 1.0}
BUDGET_NS   = 14.0          # SHIFT to START and L + 1 taps


@dataclass
class Budget:
    corner:        str
    supply_ua:     float
    on_ns:         float
    comparator_pj: float
    logic_pj:      float
    array_pj:      float
    shift_done_ns: float
    last_tap:      int = 0
    zero_ns:       float = 0.0     # hand decision of the zero residue, from START
    late_tap:      float = 0.0     # hand D of the late residue

    @property
    def total_pj(self) -> float:
        return self.comparator_pj + self.logic_pj + self.array_pj


def comparator_ua(cmp: comparator.Comparator, process: str, res: str, temp_c: float) -> float:
    """Bias branches and stage tails of the comparator; the beta multiplier does not follow VDD."""
    branches = 2 + sum(comparator.TAIL_RATIO)
    return cmp.bias_ua * branches * comparator.current_scale(process, res, temp_c)


def logic_ff(last: int, tap_stages: int, lib_corner: str | None = None) -> float:
    """Capacitance charged once a conversion: taps, their gates, the moving units' logic and drives, capture."""
    lib = delay.Liberty(delay.liberty_path(lib_corner or delay.corner_libs()["tt"]))
    cap = lambda cell, pin: lib.capacitance(f"sky130_fd_sc_hd__{cell}", pin) * 1e3
    # the tap's own loads, as the sizing's tap counts them
    tap_node = sum(lib.capacitance(cell, pin) * 1e3 for cell, pin, _ in delay.TAP_LOADS) + delay.TAP_WIRE_FF
    inner = (tap_stages - 1) * (cap("buf_1", "A") + WIRE_FF / 4) + tap_stages * INNER_FF
    taps = last * (tap_node + inner)
    # 16 gated taps of the active sign, their or2 and xnor2 and driver inputs
    units = 16 * (cap("or2_1", "A") + WIRE_FF + 2 * INNER_FF + cap("xnor2_1", "A") + WIRE_FF
                  + cap("inv_1", "A") + WIRE_FF + INNER_FF)
    # every flip-flop of the capture is clocked once by DONE
    from daeslope.fine import delay_line
    capture = (delay_line.taps() + 1) * (cap("dfrtp_1", "CLK") + 4 * INNER_FF) + 2 * WIRE_FF * 4
    return taps + units + capture


def part_decision(fine, corner: str, row: tuple) -> tuple[float, float, int]:
    """Hand decision of the zero residue (ns), D of the late residue (taps), and the L that a
    part at this corner would choose from that D."""
    from daeslope.fine import staircase

    process, res, _, temp = row
    tap, lsb = fine.unit_delay_ns[corner], fine.lsb_mv[corner] * 1e-3
    decide = lambda r: comparator.staircase_decision_ns(fine.comparator, process, res, temp, tap, lsb, r)
    late = decide(staircase.LATE_RES) / tap - staircase.crossing_step(staircase.LATE_RES)
    return decide(staircase.ZERO_RES), late, staircase.last_tap(late)


def budget(spec: Spec) -> list[Budget]:
    """Each corner with its own L; the leads are the slowest corner's."""
    fine = stages.size(spec)
    table = fine.corners
    vdd = spec.supply["vdd_v"]
    wake = spec.fine.get("wake_up_ns", 0.0)
    logic = logic_ff(fine.last_tap, fine.tap_stages, fine.liberty["tt"]) * 1e-15 * vdd ** 2 * 1e12
    rises = 6 + 2 + 2 + 6           # slope, shift, restore, and the return at RST: half of each rises
    rows = []
    for name, (process, res, _, temp) in table.items():
        zero, late, last = part_decision(fine, name, table[name])
        on_ns = wake + fine.shift_to_start_ns + last * fine.unit_delay_ns[name]
        unit = fine.unit_ff["typ" if res in (None, "typ", "nominal") else res] * 1e-15
        supply = comparator_ua(fine.comparator, process, res, temp)
        rows.append(Budget(name, supply, on_ns, supply * 1e-6 * vdd * on_ns * 1e-9 * 1e12, logic,
                           rises * unit * vdd ** 2 * 1e12,
                           fine.shift_to_start_ns + (last + 1) * fine.unit_delay_ns[name], last, zero, late))
    return rows


def lines(rows: list[Budget]) -> list[str]:
    out = [f"  {'corner':8s} {'L':>3s} {'cmp uA':>7s} {'on ns':>6s} {'cmp pJ':>7s} {'logic pJ':>8s} {'array pJ':>8s} "
           f"{'total pJ':>8s} {'SHIFT-DONE ns':>13s}"]
    for r in rows:
        out.append(f"  {r.corner:8s} {r.last_tap:3d} {r.supply_ua:7.1f} {r.on_ns:6.2f} {r.comparator_pj:7.2f} "
                   f"{r.logic_pj:8.2f} {r.array_pj:8.2f} {r.total_pj:8.2f} {r.shift_done_ns:13.2f}")
    out.append(f"  lines: comparator {LIMITS_PJ['comparator']} pJ, delay line and capture {LIMITS_PJ['logic']} pJ, "
               f"array {LIMITS_PJ['array']} pJ, margin {LIMITS_PJ['margin']} pJ; SHIFT to DONE within {BUDGET_NS} ns")
    return out


# ---- Hand check ------------------------------------------------------------
# The two points that the convert bench is held to: SHIFT to DONE at the
# slowest corner, and the energy at the typical one.

CHECK_TIME_CORNER   = "ss_cold"
CHECK_ENERGY_CORNER = "tt"
AGREE               = 1.5           # a factor of 2 falls outside


def hand_check(rows: list[Budget]) -> dict[str, float]:
    by = {r.corner: r for r in rows}
    missing = {CHECK_TIME_CORNER, CHECK_ENERGY_CORNER} - set(by)
    if missing:
        raise ValueError(f"the budget lacks corner {sorted(missing)}")
    return {"shift_done_ns": by[CHECK_TIME_CORNER].shift_done_ns, "energy_pj": by[CHECK_ENERGY_CORNER].total_pj}


def agrees(hand: float, bench: float, factor: float = AGREE) -> bool:
    """Hand and bench within the factor either way; a missing or non-positive figure fails."""
    if not (hand > 0 and bench > 0):
        raise ValueError(f"hand {hand!r} and bench {bench!r} must both be positive")
    return 1 / factor <= bench / hand <= factor

