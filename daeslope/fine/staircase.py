# ----------------------------------------------------------------------------
# staircase.py   Comparator decision time under the slope's staircase
# ----------------------------------------------------------------------------
# A residue r (LSB) leaves the comparator input at -(r + 4) LSB after the
# level shift; step k, at k taps after START, adds one LSB. The decision tap
# n(r) is the time from START to the output's mid-supply crossing, in taps.
# Code edges lie where n(r) crosses a whole number, so a linear comparator
# gives codes of one LSB and n(r) = r + b.

from __future__ import annotations

import argparse
import math
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

SHIFT_LSB    = 4            # level shift, LSB
STEPS        = 16           # slope and restore steps
LINE_LOW     = -4.0         # fitted line, LSB
LINE_HIGH    = 11.0
WHOLE_LOW    = -4           # whole residues that need a raw count of their own
WHOLE_HIGH   = 12
LATE_RES     = 11.125       # top-bin residue whose delay sets L
ZERO_RES     = 0.125        # residue of the hand prediction
CODE_MIN     = 0.65         # rows of signoff/fine.toml, for the printed verdicts
CODE_MAX     = 1.35
LINE_MAX     = 0.25
TAIL_TAPS    = 60           # taps simulated after the last step
EDGE_NS      = 0.02         # staircase step edge
HOLD_EDGE_NS = 0.05         # HOLD, HU and HD edges
SHIFT_NS     = 0.1          # the level shift, from the sampled residue
LEAD_NS      = 1.0          # SHIFT to START when none is given
SIM_TIMEOUT  = 600

# Short form for CI: every whole and half residue, for the own counts, the
# widest code and the line, and 1/8 LSB steps above the late residue, where
# the decision slows sharply, so that a residue that never decides leaves at
# most 1/8 LSB unmeasured. Its runs end 44 taps after the last step and are
# read up to tap 59, because the late residue of the drawn comparator decides
# near tap 56 at ss_cold.
SHORT = tuple(sorted({WHOLE_LOW + k / 2 for k in range(2 * (WHOLE_HIGH - WHOLE_LOW) + 1)}
                     | {ZERO_RES} | {LATE_RES + k / 8 for k in range(7)}))
SHORT_TAIL = 44


def dense(step: float = 0.125) -> tuple:
    """-4 to +12 LSB, one step apart."""
    count = round((WHOLE_HIGH - WHOLE_LOW) / step) + 1
    return tuple(round(WHOLE_LOW + step * k, 4) for k in range(count))


class StaircaseError(ValueError):
    pass


# ---- Decision taps to codes ------------------------------------------------

def crossing_step(residue: float) -> int:
    """First step after which the input has crossed zero."""
    return math.floor(residue + SHIFT_LSB) + 1


def checked(residues: list[float], taps: list[float]) -> tuple[list[float], list[float]]:
    if len(residues) != len(taps) or len(residues) < 2:
        raise StaircaseError(f"{len(residues)} residues against {len(taps)} decision taps")
    for r, n in zip(residues, taps):
        if not isinstance(n, (int, float)) or math.isnan(n) or n == -math.inf or not isinstance(r, (int, float)):
            raise StaircaseError(f"residue {r!r} has no decision tap ({n!r})")
    if any(b <= a for a, b in zip(residues, residues[1:])):
        raise StaircaseError("residues must rise")
    return [float(r) for r in residues], [float(n) for n in taps]


def raw_count(tap: float, top: int) -> int:
    """Whole taps before the decision, clipped at L; a decision at START counts none."""
    return min(max(math.floor(tap), 0), top) if tap < math.inf else top


def code_spans(residues: list[float], taps: list[float], top: int | None = None) -> list[tuple[int, float, float]]:
    """Least and greatest width in LSB of every code that lies wholly inside the run, below the clipped top code.

    A code's width is the length of residue over which the interpolated decision tap
    rounds down to it, so a decision that moves back splits a code and still counts it.
    Both widths are equal unless a residue did not decide within the run."""
    residues, taps = checked(residues, taps)
    ceiling = math.inf if top is None else top
    least: dict[int, float] = {}
    most: dict[int, float] = {}
    for (r0, n0), (r1, n1) in zip(zip(residues, taps), zip(residues[1:], taps[1:])):
        low, high = sorted((n0, n1))
        if low >= ceiling:
            continue

        # Next to an undecided residue, the codes up to L are passed somewhere in
        # the gap, so each of them may take all of it or none.
        if high == math.inf:
            if top is None:
                raise StaircaseError(f"{r0 if n0 == math.inf else r1:+g} LSB did not decide within the run, "
                                     "and without the late residue there is no L to count it at")
            for code in range(max(math.floor(low), 0), top):
                least.setdefault(code, 0.0)
                most[code] = most.get(code, 0.0) + r1 - r0
            continue

        if high == low:
            shares = {math.floor(low): 1.0}
        else:
            shares = {code: (min(high, code + 1) - max(low, code)) / (high - low)
                      for code in range(math.floor(low), math.floor(high) + 1)}
        for code, share in shares.items():
            if share > 0:
                least[code] = least.get(code, 0.0) + (r1 - r0) * share
                most[code] = most.get(code, 0.0) + (r1 - r0) * share

    # codes that reach either end of the run may go on past it
    ends = {raw_count(taps[0], ceiling), raw_count(taps[-1], ceiling)}
    return sorted((code, least[code], most[code]) for code in most if code not in ends and code < ceiling)


def last_tap(late: float) -> int:
    """L = 16 + ceil(D) + 1, the tap that raises DONE for a part whose late residue decides D taps late."""
    return STEPS + math.ceil(late) + 1


def line_distance(residues: list[float], taps: list[float], low: float = LINE_LOW,
                  high: float = LINE_HIGH) -> tuple[float, float]:
    """Largest distance in taps from n = r + b, with b fitted over low to high LSB; returns it and b."""
    residues, taps = checked(residues, taps)
    points = [(r, n) for r, n in zip(residues, taps) if low - 1e-9 <= r <= high + 1e-9]
    if any(n == math.inf for _, n in points):
        raise StaircaseError(f"a residue between {low:+g} and {high:+g} LSB did not decide within the run")
    if len(points) < 2:
        raise StaircaseError(f"fewer than two residues between {low:+g} and {high:+g} LSB")
    offset = sum(n - r for r, n in points) / len(points)
    return max(abs(n - r - offset) for r, n in points), offset


def late_delay(residues: list[float], taps: list[float], residue: float = LATE_RES) -> float:
    """Decision of the late residue in taps after its crossing step."""
    residues, taps = checked(residues, taps)
    for r, n in zip(residues, taps):
        if abs(r - residue) < 1e-9:
            if n == math.inf:
                raise StaircaseError(f"{residue:+g} LSB did not decide within the run")
            return n - crossing_step(r)
    raise StaircaseError(f"no run at {residue:+g} LSB")


@dataclass
class Figures:
    code_min_lsb: float
    code_max_lsb: float
    line_tap:     float
    late_tap:     float | None
    zero_tap:     float | None
    below:        int = 0     # lowest residues decided at START


def in_range(residues: list[float], taps: list[float]) -> tuple[list[float], list[float], int]:
    """Residues above the lowest ones that the comparator had decided at START, and how many those are."""
    residues, taps = checked(residues, taps)
    below = 0
    while below < len(taps) and taps[below] <= 0:
        below += 1
    return residues[below:], taps[below:], below


def figures(residues: list[float], taps: list[float]) -> Figures:
    """Narrowest and widest code, line distance, and the late and zero-residue decisions.

    Residues that were decided at START lie below the comparator's range and are left out.
    With the late residue in the run, codes from L = 16 + ceil(D) + 1 up are the clipped top code."""
    residues, taps, below = in_range(residues, taps)
    late = late_delay(residues, taps) if any(abs(r - LATE_RES) < 1e-9 for r in residues) else None
    top = None if late is None else last_tap(late)
    spans = code_spans(residues, taps, top)
    if not spans:
        raise StaircaseError("no code lies wholly inside the residues run")
    distance, _ = line_distance(residues, taps)
    zero = next((n for r, n in zip(residues, taps) if abs(r - ZERO_RES) < 1e-9), None)
    return Figures(min(s[1] for s in spans), max(s[2] for s in spans), distance, late, zero, below)


# ---- Raw counts ------------------------------------------------------------

@dataclass
class RawFigures:
    monotonic:    int         # 1 when the count never falls as the residue rises
    raw_max_lsb:  float       # widest code below the top bin
    own_count:    int         # 1 when every whole residue has a count of its own
    counts:       dict        # whole residue -> raw count


def raw_figures(residues: list[float], taps: list[float]) -> RawFigures:
    """Monotonicity, widest code and own counts of the raw count, clipped at L.

    Every residue is kept, those decided at START included (count 0). The late
    residue sets L and every whole residue from WHOLE_LOW to WHOLE_HIGH must be in the run."""
    residues, taps = checked(residues, taps)
    top = last_tap(late_delay(residues, taps))
    counts = [raw_count(n, top) for n in taps]
    monotonic = int(all(b >= a for a, b in zip(counts, counts[1:])))
    spans = code_spans(residues, taps, top)
    if not spans:
        raise StaircaseError("no code below the top bin lies wholly inside the residues run")

    whole = {}
    for value in range(WHOLE_LOW, WHOLE_HIGH + 1):
        found = [c for r, c in zip(residues, counts) if abs(r - value) < 1e-9]
        if not found:
            raise StaircaseError(f"no run at the whole residue {value:+d} LSB")
        whole[value] = found[0]
    own = int(len(set(whole.values())) == len(whole))
    return RawFigures(monotonic, max(s[2] for s in spans), own, whole)


# ---- Deck ------------------------------------------------------------------

def deck(header: str, netlist: str, vdd: float, tap_ns: float, residues: tuple, direction: int,
         lead_ns: float = LEAD_NS, tail: int = TAIL_TAPS) -> str:
    """One ngspice deck that runs every residue in turn by alterparam and reset.

    The input starts at the sampled residue, takes the level shift at SHIFT_NS,
    and rests there for the SHIFT to START lead. Over the lead HOLD is asserted
    with HD on a rising slope and HU on a falling one, so that the comparator
    starts the slope on the side it has before the crossing."""
    if direction not in (1, -1):
        raise StaircaseError(f"direction must be +1 or -1, not {direction}")
    lsb = vdd / 1060.0
    start = SHIFT_NS + lead_ns
    end = start + (STEPS + tail) * tap_ns
    # residue, the shift, then one LSB a step, each step at k taps after START
    points = ["0", "{-dir*res*lsb}", f"{SHIFT_NS}n", "{-dir*res*lsb}",
              f"{SHIFT_NS + EDGE_NS:.4f}n", "{-dir*(res+4)*lsb}", f"{start:.4f}n", "{-dir*(res+4)*lsb}"]
    for k in range(1, STEPS + 1):
        t = start + k * tap_ns
        points += [f"{t:.4f}n", f"{{dir*({k - 1}-res-4)*lsb}}", f"{t + EDGE_NS:.4f}n", f"{{dir*({k}-res-4)*lsb}}"]
    # hold from the shift to START
    hold = ["0", "0", f"{SHIFT_NS}n", "0", f"{SHIFT_NS + HOLD_EDGE_NS:.4f}n", f"{vdd}",
            f"{start:.4f}n", f"{vdd}", f"{start + HOLD_EDGE_NS:.4f}n", "0"]
    held = "pwl(" + " ".join(hold) + ")"

    lines = [
        "* staircase: comparator decision under the slope",
        header.rstrip(),
        netlist.rstrip(),
        f".param lsb = {lsb:.6e}",
        f".param res = {residues[0]}",
        f".param dir = {direction}",
        f"vdd  vdd 0 {vdd}",
        f"ven  en  0 {vdd}",
        f"vcm  cm  0 {vdd / 2}",
        "ep   inp cm d 0 0.5",
        "en   inn cm d 0 -0.5",
        "rd   d   0 1meg",
        "vd   d   0 pwl(" + " ".join(points) + ")",
        f"vhold hold 0 {held}",
        f"vhu  hu  0 {held if direction == -1 else 0}",
        f"vhd  hd  0 {held if direction == 1 else 0}",
        "xdut inp inn out en hold hu hd vdd 0 ct_comparator",
        ".control",
    ]
    edge = "rise" if direction == 1 else "fall"
    # an output already on the decided side at START (offset) counts zero taps
    decided = f"v_start > {vdd / 2}" if direction == 1 else f"v_start < {vdd / 2}"
    for k, res in enumerate(residues):
        lines += [f"alterparam res = {res}", "reset"] if k else []
        lines += [f"tran {tap_ns / 20:.4f}n {end:.4f}n",
                  f"meas tran v_start find v(out) at={start:.4f}n",
                  f"if {decided}",
                  f"  echo \"decision {res} 0\"",
                  "else",
                  f"  meas tran v_end find v(out) at={end - tap_ns:.4f}n",
                  f"  if {decided.replace('v_start', 'v_end')}",
                  f"    meas tran t_dec when v(out)={vdd / 2} {edge}=1 from={start:.4f}n",
                  f"    let n_tap = (t_dec - {start:.4f}e-9) / {tap_ns}e-9",
                  f"    echo \"decision {res} $&n_tap\"",
                  "  else",
                  f"    echo \"decision {res} beyond\"",
                  "  end",
                  "end"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_decisions(log: str, residues: tuple) -> list[float]:
    """The decision tap of each residue, in order; a missing or garbled one raises."""
    found = {}
    for match in re.finditer(r"^decision (\S+) (\S+)\s*$", log, re.M):
        try:
            found[float(match[1])] = math.inf if match[2] == "beyond" else float(match[2])
        except ValueError:
            raise StaircaseError(f"garbled decision line: {match[0]!r}") from None
    taps = []
    for res in residues:
        if res not in found or math.isnan(found[res]):
            raise StaircaseError(f"no decision at {res:+g} LSB")
        taps.append(found[res])
    if re.search(r"t_dec\s*=\s*failed|Error", log):
        raise StaircaseError("a measure failed or ngspice reported an error")
    return taps


def simulate(folder: Path, header: str, netlist: str, vdd: float, tap_ns: float, residues: tuple,
             direction: int, lead_ns: float = LEAD_NS, tail: int = TAIL_TAPS) -> list[float]:
    from daeslope import ngspice

    name = "staircase_up" if direction == 1 else "staircase_down"
    text = deck(header, netlist, vdd, tap_ns, residues, direction, lead_ns, tail)
    try:
        log = ngspice.run(text, folder, name, timeout=SIM_TIMEOUT)
    except ngspice.SimulationError as error:
        raise StaircaseError(str(error)) from None
    return read_decisions(log, residues)


# ---- Command bench ---------------------------------------------------------

def timing(corner: str, spec_path: str = "specs/fine_11b.toml", crossing: tuple | None = None,
           folder: Path = Path("build/delay")) -> tuple[float, float, str]:
    """The tap delay at a corner, the SHIFT to START lead, and where the tap came from.

    The specification's corners take the sizing's tap. A crossing, which the
    sizing does not cover, takes a chain of the drawn tap in ngspice at its
    process, supply and temperature, given as crossing."""
    from daeslope import spec as specs
    from daeslope.fine import delay, stage

    fine = stage.size(specs.load(spec_path))
    if corner in fine.unit_delay_ns:
        return fine.unit_delay_ns[corner], fine.shift_to_start_ns, "sizing"
    if crossing is None:
        raise StaircaseError(f"the sizing has no tap delay at corner {corner!r}, and no crossing was given")
    process, vdd, temp = crossing
    try:
        chain = delay.unit_delay_at(process, vdd, temp, folder=folder, stages=fine.tap_stages, corner=corner)
    except delay.DelayError as error:
        raise StaircaseError(f"the tap chain at {corner} failed: {error}") from None
    return chain["unit_ns"], fine.shift_to_start_ns, "chain"


def read_through(late: float, tail: int) -> int:
    """L, once the run is known to be read at tap L or later."""
    top = last_tap(late)
    if top > STEPS + tail - 1:
        raise StaircaseError(f"the run is read for the last time at tap {STEPS + tail - 1}, before L = {top}, "
                             "so an undecided residue may count less than L")
    return top


def report(tap: float, result: dict[str, Figures], raw: dict[str, RawFigures]) -> list[str]:
    """Figure lines of both directions, then the worse direction of each."""
    lines = []
    for value in range(WHOLE_LOW, WHOLE_HIGH + 1):
        lines.append(f"# whole {value:+d} LSB counts {raw['up'].counts[value]} rising, "
                     f"{raw['down'].counts[value]} falling")
    lines.append(f"tap_ns = {tap:.4f}")
    for name, fig in result.items():
        lines.append(f"code_min_lsb_{name} = {fig.code_min_lsb:.4f}")
        lines.append(f"code_max_lsb_{name} = {fig.code_max_lsb:.4f}")
        lines.append(f"line_tap_{name} = {fig.line_tap:.4f}")
        lines.append(f"late_tap_{name} = {fig.late_tap:.3f}")
        lines.append(f"last_tap_{name} = {last_tap(fig.late_tap)}")
        lines.append(f"zero_ns_{name} = {fig.zero_tap * tap:.4f}")
        lines.append(f"below_range_{name} = {fig.below}")
        lines.append(f"monotonic_{name} = {raw[name].monotonic}")
        lines.append(f"raw_max_lsb_{name} = {raw[name].raw_max_lsb:.4f}")
        lines.append(f"own_count_{name} = {raw[name].own_count}")
    lines.append(f"code_min_lsb = {min(f.code_min_lsb for f in result.values()):.4f}")
    lines.append(f"code_max_lsb = {max(f.code_max_lsb for f in result.values()):.4f}")
    lines.append(f"line_tap = {max(f.line_tap for f in result.values()):.4f}")
    lines.append(f"late_tap = {max(f.late_tap for f in result.values()):.3f}")
    lines.append(f"monotonic = {min(f.monotonic for f in raw.values())}")
    lines.append(f"raw_max_lsb = {max(f.raw_max_lsb for f in raw.values()):.4f}")
    lines.append(f"own_count = {min(f.own_count for f in raw.values())}")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="staircase")
    parser.add_argument("--form", choices=("short", "dense"), default="short")
    args = parser.parse_args(argv)
    env = {k: os.environ.get(k) for k in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER",
                                          "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_TEMP")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        print(f"staircase: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    residues, tail = (SHORT, SHORT_TAIL) if args.form == "short" else (dense(), TAIL_TAPS)
    header = f".include {env['SIGNOFF_HEADER']}"
    netlist = f".include {env['SIGNOFF_NETLIST']}"
    vdd = float(env["SIGNOFF_VDD"])
    folder = Path(env["SIGNOFF_DIR"])
    try:
        tap, lead, source = timing(env["SIGNOFF_CORNER"], crossing=(env["SIGNOFF_PROCESS"], vdd,
                                   float(env["SIGNOFF_TEMP"])), folder=folder / "tap")
        print(f"# tap of {tap:.4f} ns from the {source}, {tail} taps after the last step")
        result, raw = {}, {}
        for direction, name in ((1, "up"), (-1, "down")):
            taps = simulate(folder, header, netlist, vdd, tap, residues, direction, lead, tail)
            for r, n in zip(residues, taps):
                print(f"# {name} {r:+.3f} LSB decides at tap {n:.3f}")
            result[name] = figures(list(residues), taps)
            if result[name].late_tap is None or result[name].zero_tap is None:
                raise StaircaseError(f"the run lacks {LATE_RES:+g} or {ZERO_RES:+g} LSB")

            read_through(result[name].late_tap, tail)
            raw[name] = raw_figures(list(residues), taps)
    except StaircaseError as error:
        print(f"staircase: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice took {used.ru_utime + used.ru_stime:.1f} s of CPU")
    print("\n".join(report(tap, result, raw)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
