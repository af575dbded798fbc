# ----------------------------------------------------------------------------
# energy.py   Timing and energy budget of one fine conversion
# ----------------------------------------------------------------------------
# The wake-up and SHIFT to START leads are the slowest corner's, while the
# currents and taps are each corner's own at the nominal supply. Every
# switched node is counted once as C V^2, because it rises in the conversion
# and falls at RST.

from __future__ import annotations

from dataclasses import dataclass

from daeslope.fine import comparator, delay, delay_line, stage as stages
from daeslope.spec import Spec

# ---- Budget lines ----------------------------------------------------------

LIMITS_PJ   = {"comparator": 4.5, "logic": 4.0, "array": 0.5, "margin": 1.0}
TOTAL_PJ    = 10.0
BUDGET_NS   = 14.0          # SHIFT to START and L + 1 taps

# ---- Node capacitance ------------------------------------------------------
# The routed nodes of the unit logic extract at 2.3 fF (or2 output) to
# 5.9 fF (driver to plate) on the drawn line, and 4 fF is taken for each.
# The capture clock extracts at 60 fF over its 44 flip-flops.

WIRE_FF        = 4.0        # each routed logic node
CLOCK_WIRE_FF  = 1.4        # capture clock, for each flip-flop
INNER_FF       = 1.5        # each switching node inside a cell, output diffusion included

SLOPE_TAPS     = 16         # taps that move a unit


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

    @property
    def margin_pj(self) -> float:
        return TOTAL_PJ - self.total_pj

    def over(self) -> list[str]:
        """Parts past their lines. A value that is not a number is past its line too."""
        parts = {"comparator": self.comparator_pj, "logic": self.logic_pj, "array": self.array_pj}
        found = [name for name, value in parts.items() if not value <= LIMITS_PJ[name]]
        if not self.margin_pj >= LIMITS_PJ["margin"]:
            found.append("margin")
        if not self.total_pj <= TOTAL_PJ:
            found.append("total")
        if not self.shift_done_ns <= BUDGET_NS:
            found.append("time")
        return found


# ---- Comparator ------------------------------------------------------------

def comparator_ua(cmp: comparator.Comparator, process: str, res: str, temp_c: float) -> float:
    """Bias branches and stage tails of the comparator; the beta multiplier does not follow VDD."""
    branches = 2 + sum(comparator.TAIL_RATIO)
    return cmp.bias_ua * branches * comparator.current_scale(process, res, temp_c)


# ---- Logic -----------------------------------------------------------------

def logic_parts(taps: int, tap_stages: int = 1, lib_corner: str | None = None) -> dict[str, float]:
    """Capacitance (fF) charged once a conversion by a line of taps, in its parts."""
    if not isinstance(taps, int) or taps < 1:
        raise ValueError(f"a line of {taps!r} taps cannot be counted")
    if not isinstance(tap_stages, int) or tap_stages < 1:
        raise ValueError(f"a tap of {tap_stages!r} buffers cannot be counted")
    lib = delay.Liberty(delay.liberty_path(lib_corner or delay.corner_libs()["tt"]))
    pin = lambda cell, name: lib.capacitance(f"sky130_fd_sc_hd__{cell}", name) * 1e3
    slope = min(taps, SLOPE_TAPS)

    # tap node as the sizing's tap sees it, and the buffers
    node = sum(lib.capacitance(cell, name) * 1e3 for cell, name, _ in delay.TAP_LOADS) + delay.TAP_WIRE_FF
    inner = (tap_stages - 1) * (pin("buf_1", "A") + delay.INNER_WIRE_FF)
    tap = node + inner + tap_stages * 2 * INNER_FF

    # one SIGN gate a tap switches; on a dummy tap it drives nothing
    sign = taps * 2 * INNER_FF + slope * (pin("or2_1", "A") + WIRE_FF)

    # or2, xnor2 and driver of each moving unit
    unit = (2 * INNER_FF + pin("xnor2_1", "A") + WIRE_FF
            + 2 * INNER_FF + pin("inv_1", "A") + WIRE_FF
            + INNER_FF + WIRE_FF)

    # The D pin is on the tap node. Each flip-flop adds its input stage and
    # one clock edge through its two clock phases.
    flop = 2 * INNER_FF + pin("dfxtp_1", "CLK") + CLOCK_WIRE_FF + 4 * INNER_FF

    # The clkbuf_4's inner node and output diffusion are taken as four inverters'
    clock_buffer = 4 * (pin("inv_1", "A") + INNER_FF)

    # DONE flip-flop: trigger, clock phases, state, DONE, and the reset inverter
    done = (2 * INNER_FF + pin("dfrtp_1", "CLK") + WIRE_FF
            + 4 * INNER_FF + 2 * INNER_FF
            + pin("clkbuf_4", "A") + WIRE_FF
            + INNER_FF + pin("dfrtp_1", "RESET_B") + WIRE_FF)

    return {"taps": taps * tap, "sign": sign, "units": slope * unit,
            "capture": taps * flop + clock_buffer, "done": done}


def logic_ff(taps: int, tap_stages: int = 1, lib_corner: str | None = None) -> float:
    return sum(logic_parts(taps, tap_stages, lib_corner).values())


def switched_pj(cap_ff: float, vdd: float) -> float:
    return cap_ff * 1e-15 * vdd ** 2 * 1e12


# ---- Budget ----------------------------------------------------------------

def part_decision(fine, corner: str, row: tuple) -> tuple[float, float, int]:
    """Hand decision of the zero residue (ns), D of the late residue (taps), and the L that a
    part at this corner would choose from that D."""
    from daeslope.fine import staircase

    process, res, _, temp = row
    tap, lsb = fine.unit_delay_ns[corner], fine.lsb_mv[corner] * 1e-3
    decide = lambda r: comparator.staircase_decision_ns(fine.comparator, process, res, temp, tap, lsb, r)
    late = decide(staircase.LATE_RES) / tap - staircase.crossing_step(staircase.LATE_RES)
    return decide(staircase.ZERO_RES), late, staircase.last_tap(late)


def shift_done_ns(lead_ns: float, last: int, tap_ns: float) -> float:
    return lead_ns + (last + 1) * tap_ns


def budget(spec: Spec) -> list[Budget]:
    """Each corner with its own L and tap; the whole line switches whatever L is."""
    fine = stages.size(spec)
    table = fine.corners
    vdd = spec.supply["vdd_v"]
    wake = spec.fine.get("wake_up_ns", 0.0)
    logic = switched_pj(logic_ff(delay_line.taps(), fine.tap_stages, fine.liberty["tt"]), vdd)
    rises = 6 + 2 + 2 + 6           # slope, shift, restore, and the return at RST: half of each rises
    rows = []
    for name, (process, res, _, temp) in table.items():
        zero, late, last = part_decision(fine, name, table[name])
        done = shift_done_ns(fine.shift_to_start_ns, last, fine.unit_delay_ns[name])
        on_ns = wake + done         # EN to DONE
        unit = fine.unit_ff["typ" if res in (None, "typ", "nominal") else res]
        supply = comparator_ua(fine.comparator, process, res, temp)
        rows.append(Budget(name, supply, on_ns, supply * 1e-6 * vdd * on_ns * 1e-9 * 1e12, logic,
                           switched_pj(rises * unit, vdd), done, last, zero, late))
    return rows


def worst(rows: list[Budget]) -> dict[str, tuple[str, float]]:
    """Corner and value of each part at its worst: the largest, or the smallest margin. The
    corner is "all" when every corner gives the same value."""
    if not rows:
        raise ValueError("no corner to take the worst of")
    figures = {"comparator": "comparator_pj", "logic": "logic_pj", "array": "array_pj",
               "margin": "margin_pj", "total": "total_pj", "time": "shift_done_ns"}
    found = {}
    for part, attribute in figures.items():
        pick = min if part == "margin" else max
        row = pick(rows, key=lambda r: getattr(r, attribute))
        same = len({getattr(r, attribute) for r in rows}) == 1
        found[part] = ("all" if same and len(rows) > 1 else row.corner, getattr(row, attribute))
    return found


def lines(rows: list[Budget]) -> list[str]:
    line = lambda sign, value, width: f"{sign + format(value, '.1f'):>{width}s}"
    out = [f"  {'corner':8s} {'L':>3s} {'cmp uA':>7s} {'on ns':>6s} {'cmp pJ':>7s} {'logic pJ':>8s} "
           f"{'array pJ':>8s} {'margin pJ':>9s} {'total pJ':>8s} {'SHIFT-DONE ns':>13s}  over",
           f"  {'line':8s} {'':18s} {line('<=', LIMITS_PJ['comparator'], 7)} {line('<=', LIMITS_PJ['logic'], 8)} "
           f"{line('<=', LIMITS_PJ['array'], 8)} {line('>=', LIMITS_PJ['margin'], 9)} {line('<=', TOTAL_PJ, 8)} "
           f"{line('<=', BUDGET_NS, 13)}"]
    for r in rows:
        out.append(f"  {r.corner:8s} {r.last_tap:3d} {r.supply_ua:7.1f} {r.on_ns:6.2f} {r.comparator_pj:7.2f} "
                   f"{r.logic_pj:8.2f} {r.array_pj:8.2f} {r.margin_pj:9.2f} {r.total_pj:8.2f} "
                   f"{r.shift_done_ns:13.2f}  {', '.join(r.over()) or 'none'}")

    # worst of each part, and the corner it comes from
    most = worst(rows)
    out.append(f"  {'worst':8s} {'':18s} {most['comparator'][1]:7.2f} {most['logic'][1]:8.2f} "
               f"{most['array'][1]:8.2f} {most['margin'][1]:9.2f} {most['total'][1]:8.2f} {most['time'][1]:13.2f}")
    out.append(f"  {'at':8s} {'':18s} {most['comparator'][0]:>7s} {most['logic'][0]:>8s} {most['array'][0]:>8s} "
               f"{most['margin'][0]:>9s} {most['total'][0]:>8s} {most['time'][0]:>13s}")
    return out


def logic_lines(taps: int, tap_stages: int = 1, lib_corner: str | None = None, vdd: float = 1.8) -> list[str]:
    parts = logic_parts(taps, tap_stages, lib_corner)
    names = {"taps": "taps", "sign": "SIGN gates", "units": "unit logic and drivers", "capture": "capture",
             "done": "DONE flip-flop"}
    out = [f"  {names[part]:24s} {cap:7.1f} fF {switched_pj(cap, vdd):6.2f} pJ" for part, cap in parts.items()]
    total = sum(parts.values())
    out.append(f"  {'logic':24s} {total:7.1f} fF {switched_pj(total, vdd):6.2f} pJ")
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
