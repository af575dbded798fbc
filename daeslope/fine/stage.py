# ----------------------------------------------------------------------------
# stage.py   Fine stage sizing for a converter specification
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass, field

from daeslope import kit
from daeslope.fine import comparator, corners, delay, schedule
from daeslope.spec import SizingError, Spec

UNIT_W_UM        = 2.0      # smallest cap_mim_m3_1 the kit draws
UNIT_L_UM        = 2.0
SLOPE_STEPS      = 16       # 12 slope steps and 4 restore steps
HOLD_LEAD_NS     = 2.0      # SHIFT to START: top plates settle in 1.69 ns at ss_cold (convert bench)
MAX_STAGES       = 6        # buffers in one tap


class StageError(SizingError, ValueError):
    pass


@dataclass
class FineStage:
    first_stage_bits: int
    units_per_side:   int
    unit_w_um:        float
    unit_l_um:        float
    unit_ff:          dict
    lsb_mv:           dict
    pairs:            int
    roles:            dict
    tap_stages:       int
    unit_delay_ns:    dict
    comparator_ns:    dict
    ratio:            dict
    last_tap:         int
    shift_to_start_ns: float
    slope_ns:         float
    comparator:       comparator.Comparator
    notes:            list = field(default_factory=list)
    corners:          dict = field(default_factory=dict)
    liberty:          dict = field(default_factory=dict)

    def as_dict(self) -> dict:
        data = {k: v for k, v in self.__dict__.items() if k not in ("comparator", "roles", "corners")}
        data["corners"] = {name: corner._asdict() | {"cap": corner.cap} for name, corner in self.corners.items()}
        data["roles"] = {str(sign): {role: unit.name for role, unit in table.items()}
                         for sign, table in self.roles.items()}
        data["comparator"] = self.comparator.as_dict()
        return data


# ---- Last tap --------------------------------------------------------------

def last_tap(ratios: dict[str, float], steps: int = SLOPE_STEPS) -> int:
    """L = steps + ceil(D) + 1, with D the largest same-corner ratio of comparator to unit delay."""
    if not ratios:
        raise StageError("no corner ratio to size the last tap from")
    worst = max(ratios.values())
    if not worst > 0 or math.isinf(worst):
        raise StageError(f"a comparator-to-unit delay ratio of {worst} cannot size the last tap")
    return steps + math.ceil(worst) + 1


# ---- Sizing ----------------------------------------------------------------

def units_per_side(spec: Spec) -> int:
    conv = spec.converter
    return 2 ** (conv["resolution_bits"] - 1) + conv["slope_units"] + conv["calibration_units"]


def size(spec: Spec) -> FineStage:
    conv = spec.converter
    if not spec.has_kit:
        raise StageError(f"{spec.path}: the fine stage needs a [kit] section")
    if conv["unit_pairs"] != schedule.PAIRS:
        raise StageError(f"{spec.path}: converter.unit_pairs = {conv['unit_pairs']} cannot be sized, "
                         f"the slope's roles are written for {schedule.PAIRS} pairs a side")
    units = units_per_side(spec)
    unit_ff = {res: kit.mim_cap_ff(UNIT_W_UM, UNIT_L_UM, res) for res in ("typ", "high", "low")}
    cmp = comparator.size(spec)
    table = corners.corners(spec)
    try:
        libs = delay.corner_libs(table)
    except delay.LibertyError as error:
        raise StageError(f"{spec.path}: {error}") from None

    lsb = corners.lsb_mv(spec, table, units)
    cmp_ns = {name: comparator.decision_delay_ns(cmp, process, res, temp, lsb[name] * 1e-3)
              for name, (process, res, _, temp) in table.items()}

    # The shortest line that fits the budget, or failing that the quickest one.
    budget = spec.fine.get("slope_budget_ns", math.inf)
    choices = []
    for stages in range(1, MAX_STAGES + 1):
        tap = {name: delay.unit_delay_hand(libs[name], stages=stages)["unit_ns"] for name in table}
        ratio = {name: cmp_ns[name] / tap[name] for name in table}
        taps = last_tap(ratio)
        total = (taps + 1) * max(tap.values())
        choices.append((total > budget, taps if total <= budget else total, stages, tap, ratio, taps))
    chosen = spec.fine.get("tap_stages")
    if chosen is not None:
        choices = [c for c in choices if c[2] == chosen]
        if not choices:
            raise StageError(f"{spec.path}: tap_stages = {chosen} is outside 1 to {MAX_STAGES}")
    _, _, stages, tap, ratio, taps = min(choices, key=lambda c: c[:3])

    slowest = max(table, key=lambda name: tap[name])
    stage = FineStage(
        first_stage_bits=conv["first_stage_bits"], units_per_side=units,
        unit_w_um=UNIT_W_UM, unit_l_um=UNIT_L_UM, unit_ff=unit_ff, lsb_mv=lsb,
        pairs=conv["unit_pairs"], roles={0: schedule.role_map(0, conv["unit_pairs"]),
                                         1: schedule.role_map(1, conv["unit_pairs"])},
        tap_stages=stages, unit_delay_ns=tap, comparator_ns=cmp_ns, ratio=ratio, last_tap=taps,
        shift_to_start_ns=HOLD_LEAD_NS, slope_ns=(taps + 1) * tap[slowest], comparator=cmp,
        corners=table, liberty=libs)
    if stage.slope_ns > budget:
        stage.notes.append(f"{taps} taps and the capture take {stage.slope_ns:.2f} ns at {slowest}, "
                           f"over the {budget} ns budget")
    return stage
