# ----------------------------------------------------------------------------
# ramp.py   Residue ramp of the extracted fine quantizer
# ----------------------------------------------------------------------------
# Every conversion is a transient of its own from reset to DONE, on the
# convert bench's timing, CDAC and residue switch, run through spicelib's
# runner with one thread and read from its raw file. Residues are in the
# level shift's LSB, a quarter of the shift that the sign's anchor
# conversion (0.5 LSB) saw, and positive on the expected side.
#
# The dense form, outside CI, locates every code edge on the transistors:
# edges start from the behavioural model's prediction, bracketed 1/32 LSB
# wide, and every neighbouring pair of conversions whose codes differ is
# then halved until it is 1/32 LSB wide or less.
#
# The short form, in CI, takes the codes of the whole range, both signs, at
# 1/32 LSB from the model, fitted on the convert bench's shared transient
# (its anchor of sign 1 and its drawn taps) and on an anchor of sign 0 of
# its own, and holds the model's raw counts against one edge pair.

from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from daeslope.fine import convert, model, staircase
from daeslope.fine.convert import Conversion

# ---- Bench -----------------------------------------------------------------
RESOLUTION  = 1.0 / 32      # edges located to this, LSB
ROUNDS      = 12            # rounds after the seeds
INTERPOLATED = 2            # of them, rounds that aim at the interpolated edge
SETUP_TAP   = 0.19          # a tap counts when it rose this long before the capture clock
FURTHER     = 0.25          # step out to a wanted code that no conversion reached, LSB
ANCHOR_RES  = 0.5
WRONG_SIDE  = (0.1, 2.0, 3.5, 3.9, 4.5)
LAST_FRACS  = (0.1, 0.5, 0.9)
ZERO_UV     = 10.0
READ_NS     = 1.5           # the capture's outputs have settled this long after DONE
TAIL_TAPS   = 3             # taps simulated past the expected decision
TAP_MARGIN  = 1.6           # drawn tap over the record's, at most
TAP_SLACK   = 1.15          # over the drawn tap, once measured
LOW_RES     = -4.5          # the ramp's ends, LSB
HIGH_RES    = 13.0
SIM_TIMEOUT = 1800
CHGTOL      = 1e-15         # the default 1e-14 C leaves the 0.1 ns step in charge of the taps' edges

SAVED       = convert.SAVED

# Short form: 1/32 LSB either side of the model's lower edge of the code
# that holds EDGE_RES, for one sign at each corner of the specification and
# both elsewhere
EDGE_RES    = 3.0
CHECK_SIGNS = {"tt": (1,), "ss_cold": (0,), "ss_hot": (1,), "ff_cold": (0,), "ff_hot": (1,)}


class RampError(ValueError):
    pass


@dataclass
class Point:
    """One transistor conversion and what its waveforms show."""
    sign:       int
    residue:    float               # LSB of its sign
    code:       int
    done_ns:    float               # after START
    decision_ns: float | None       # comparator output crossing after START; None when decided before
    capture_ns: float | None        # capture clock after START
    taps_ns:    list                # each tap's rise after START, as far as the run went
    lsb_mv:     float               # a quarter of this conversion's own level shift
    cm_lsb:     float | None        # top-plate common mode at the zero crossing, from sampling
    name:       str = ""
    sampled:    float | None = None # residue on the plates before SHIFT, LSB of its sign


# ---- Waveforms -------------------------------------------------------------

def crossing(t: np.ndarray, y: np.ndarray, level: float, rising: bool, after: float = -math.inf) -> float | None:
    """First crossing of level in the given sense after a time, by linear interpolation."""
    if len(t) != len(y) or len(t) < 2:
        raise RampError("a waveform and its time axis differ in length or are empty")
    above = y > level
    mask = (~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:])
    mask &= t[1:] > after
    hits = np.nonzero(mask)[0]
    if hits.size == 0:
        return None
    k = hits[0]
    return float(t[k] + (level - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k]))


def window(waves: dict, begin_ns: float, end_ns: float) -> dict:
    """One period of a chained run."""
    t = np.abs(np.asarray(waves["time"], dtype=float))
    keep = (t >= begin_ns * 1e-9 - 1e-15) & (t <= end_ns * 1e-9 + 1e-15)
    if keep.sum() < 2:
        raise RampError(f"the run holds no period from {begin_ns:g} to {end_ns:g} ns")
    return {name: np.asarray(wave)[keep] for name, wave in waves.items()}


def measure(waves: dict, sign: int, vdd: float, shift_ns: float, start_ns: float) -> dict:
    """Code, DONE, decision, capture clock, taps, level shift and common mode of one conversion."""
    for name in SAVED:
        if name not in waves:
            raise RampError(f"the run saved no {name}")
    t = np.abs(np.asarray(waves["time"], dtype=float))
    half = vdd / 2
    at = lambda name, time: float(np.interp(time, t, waves[name]))
    start = crossing(t, waves["v(start)"], half, True)
    if start is None:
        raise RampError("START never rose")
    done = crossing(t, waves["v(done)"], half, True, after=start)
    if done is None:
        raise RampError("DONE did not rise within the run")
    if done + READ_NS * 1e-9 > t[-1]:
        raise RampError("the run ends before the code can be read")
    code = sum(at(f"v(t{k})", done + READ_NS * 1e-9) > half for k in range(1, convert.TAPS + 1))
    decided = crossing(t, waves["v(xq.cmp)"], half, sign == 0, after=start)
    clock = crossing(t, waves["v(xq.xcc_ck)"], half, True, after=start)
    taps = []
    for k in range(1, convert.TAPS + 1):
        edge = crossing(t, waves[f"v(xq.tap{k})"], half, True, after=start)
        if edge is None:
            break
        taps.append((edge - start) * 1e9)
    vd = np.asarray(waves["v(vxp)"]) - np.asarray(waves["v(vxn)"])
    cm = (np.asarray(waves["v(vxp)"]) + np.asarray(waves["v(vxn)"])) / 2
    pre = float(np.interp(shift_ns * 1e-9 - 50e-12, t, vd))
    post = float(np.interp(start_ns * 1e-9 - 50e-12, t, vd))
    towards = 1 if sign == 0 else -1
    if (post - pre) * towards >= 0:
        raise RampError(f"the level shift moved the plates {(post - pre) * 1e3:+.3f} mV, towards zero")
    lsb = abs(post - pre) / staircase.SHIFT_LSB
    zero = crossing(t, vd * towards, 0.0, True, after=start)
    sampled = float(np.interp(shift_ns * 1e-9 - 50e-12, t, cm))
    common = None if zero is None else (float(np.interp(zero, t, cm)) - sampled) / lsb
    rel = lambda x: None if x is None else (x - start) * 1e9
    return {"code": int(code), "done_ns": rel(done), "decision_ns": rel(decided), "capture_ns": rel(clock),
            "taps_ns": taps, "lsb_mv": lsb * 1e3, "cm_lsb": common, "pre": pre}


# ---- Deck ------------------------------------------------------------------

def deck(header: str, netlist: str, vdd: float, timing: convert.Timing, cdac: convert.Cdac, last: int,
         runs: list[tuple[str, int, float, float]]) -> str:
    """Conversions from reset, one after another in one session so that the netlist is read once.
    Each run is (name, sign, sampled difference in volts, negative for sign 0, end in ns) and
    leaves NAME.raw."""
    shift, start = timing.shift(0), timing.start(0)
    if not runs:
        raise RampError("no conversion to run")
    if any(end <= start for *_, end in runs):
        raise RampError("every run must end after START")
    far = max(end for *_, end in runs) + 1.0
    lines = [
        f"* ramp: {len(runs)} conversions from reset",
        header.rstrip(), netlist.rstrip(),
        *convert.supplies(vdd),
        *cdac.lines(),
        f"vcm   cm    0 {vdd / 2}",
        "vrp   sp    cm 0", "vrn   cm    sn 0",
        "ssp   vxp sp w_sample 0 swm", "ssn   vxn sn w_sample 0 swm", convert.SWITCH,
        f"vw    w_sample 0 {convert.pwl([(0.2, shift - convert.OPEN_NS)])}",
        f"venx  enx   0 {convert.pwl([(timing.en(0), far)], str(vdd))}",
        f"vrstx rstx  0 {convert.pwl([(0.0, shift - convert.RST_LEAD_NS)], str(vdd))}",
        f"vshfx shiftx 0 {convert.pwl([(shift, far)], str(vdd))}",
        f"vstax startx 0 {convert.pwl([(start, far)], str(vdd))}",
    ]
    for net in ("en", "rst", "shift", "start"):
        lines += [f"r{net} {net}x {net} 1k", f"c{net} {net} 0 10f"]
    lines.append("vsgn  sign  0 0")
    for i, bit in enumerate(convert.last_bits(last)):
        lines.append(f"vl{i}   last{i} 0 {vdd if bit else 0}")
    lines += [convert.dut(), f".option klu chgtol={CHGTOL}", ".control", "set filetype=binary",
              "save " + " ".join(SAVED)]
    for name, sign, volts, end in runs:
        lines += [f"* {name}: sign {sign}, {volts * 1e3:+.6f} mV sampled",
                  f"alter vrp dc = {volts / 2:.9e}", f"alter vrn dc = {volts / 2:.9e}",
                  f"alter vsgn dc = {vdd if sign else 0}",
                  f"tran {convert.STEP_NS}n {end:.4f}n", f"write {name}.raw " + " ".join(SAVED), "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---- Runner ----------------------------------------------------------------

def simulate(folder: Path, decks: dict[str, tuple[str, list[str]]], jobs: int) -> dict[str, dict]:
    """Runs every deck through spicelib's runner, jobs at a time; each deck is (text, the names of
    its conversions), and every conversion's waveforms are read from its own raw file."""
    import logging

    from spicelib import RawRead, SimRunner
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    logging.getLogger("spicelib").setLevel(logging.CRITICAL)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    NGspiceSimulator.set_compatibility_mode("hsa")
    runner = SimRunner(simulator=NGspiceSimulator, parallel_sims=max(1, jobs), timeout=SIM_TIMEOUT,
                       output_folder=folder, cwd=folder)
    tasks = {}
    for name, (text, _) in decks.items():
        path = folder / f"{name}.sp"
        path.write_text(text)
        tasks[name] = runner.run(path, exe_log=True, run_filename=f"{name}.net")
    runner.wait_completion()
    found = {}
    for name, task in tasks.items():
        log = folder / f"{name}.log"
        if task is None or task.retcode != 0 or not log.exists():
            code = None if task is None else task.retcode
            raise RampError(f"ngspice failed on {name} (exit {code}; see {folder})")
        bad = convert_errors(log.read_text(errors="replace"))
        if bad:
            raise RampError(f"ngspice reported '{bad}' on {name}")
        for run in decks[name][1]:
            raw = folder / f"{run}.raw"
            if not raw.exists():
                raise RampError(f"{name} left no raw file for {run} (see {folder})")
            data = RawRead(raw, traces_to_read=["time", *SAVED], verbose=False)
            found[run] = {n: data.get_trace(n).get_wave() for n in ["time", *SAVED]}
    return found


def convert_errors(log: str) -> str | None:
    from daeslope import ngspice

    bad = ngspice.ERRORS.search(log)
    return bad[0].strip() if bad else None


# ---- Ramp ------------------------------------------------------------------

@dataclass
class Setup:
    header:  str
    netlist: str
    vdd:     float
    timing:  convert.Timing
    cdac:    convert.Cdac
    folder:  Path
    jobs:    int
    netlist_text: str
    tap_ns:  float = 0.0            # the record's tap, then the drawn one
    lsb:     dict = field(default_factory=dict)     # sign -> volts
    runs:    int = 0
    decks:   int = 0
    select:  int | None = None      # the tap that raises DONE, when not the top code


def run_points(setup: Setup, wanted: list[tuple[int, float]], last: int, expect: dict | None = None,
               margin: float = None) -> list[Point]:
    """Converts every (sign, residue); each run ends a few taps past its expected decision,
    or past the top code `last`, and one that ends before DONE runs again to the top code. LAST
    selects the setup's DONE tap, or `last` when it has none."""
    select = last if setup.select is None else setup.select
    runs, names = [], []
    margin = TAP_SLACK if margin is None else margin
    limit = setup.timing.start(0) + (last + TAIL_TAPS) * setup.tap_ns * TAP_MARGIN + READ_NS + 0.5
    for sign, residue in wanted:
        setup.runs += 1
        name = f"c{setup.runs:04d}_s{sign}"
        guess = None if expect is None else expect.get((sign, residue))
        end = limit if guess is None else min(limit, setup.timing.start(0) + (guess + TAIL_TAPS) * setup.tap_ns
                                              * margin + READ_NS + 0.5)
        volts = (-1 if sign == 0 else 1) * residue * setup.lsb[sign]
        runs.append((name, sign, volts, end))
        names.append((name, sign, residue, end < limit))
    # one deck a worker, the long runs dealt out first
    share = max(1, min(setup.jobs, len(runs)))
    dealt = [sorted(runs, key=lambda r: -r[3])[k::share] for k in range(share)]
    decks = {}
    for part in dealt:
        setup.decks += 1
        decks[f"d{setup.decks:03d}"] = (deck(setup.header, setup.netlist, setup.vdd, setup.timing, setup.cdac,
                                             select, part), [r[0] for r in part])
    waves = simulate(setup.folder, decks, setup.jobs)
    points, again = [], []
    for name, sign, residue, short in names:
        try:
            m = measure(waves[name], sign, setup.vdd, setup.timing.shift(0), setup.timing.start(0))
        except RampError:
            if not short:
                raise
            again.append(len(points))
            points.append(None)
            continue
        sampled = (-1 if sign == 0 else 1) * m["pre"] / setup.lsb[sign]
        points.append(Point(sign, residue, m["code"], m["done_ns"], m["decision_ns"], m["capture_ns"], m["taps_ns"],
                            m["lsb_mv"], m["cm_lsb"], name, sampled))
    if again:
        for k, p in zip(again, run_points(setup, [wanted[k] for k in again], last)):
            points[k] = p
    return points


def fitted(base: model.Model, anchors: dict[int, Point]) -> model.Model:
    """The model's decision and capture shifts for each sign, from the anchor conversions."""
    for sign, p in anchors.items():
        if p.decision_ns is None or p.capture_ns is None:
            raise RampError(f"the anchor of sign {sign} shows no decision or no capture clock")
        base.shift_ns[sign] = 0.0
        unshifted = base.decision_ns(p.residue if p.sampled is None else p.sampled, sign)
        if unshifted is None or math.isinf(unshifted):
            raise RampError(f"the anchor of sign {sign} lies outside the model's range")
        base.shift_ns[sign] = p.decision_ns - unshifted
        base.capture_ns[sign] = p.capture_ns - p.decision_ns
    return base


# ---- Edges -----------------------------------------------------------------
# A code edge is located once two conversions no more than the resolution
# apart give codes on either side of it. Targets are the codes whose lower
# edges are wanted; None wants every edge of the range.

def ordered(points: list[Point], sign: int) -> list[Point]:
    return sorted((p for p in points if p.sign == sign and LOW_RES - 1e-9 <= p.residue <= HIGH_RES + 1e-9),
                  key=lambda p: p.residue)


def lead_ns(p: Point, code: int) -> float | None:
    """The capture clock less the rise of tap code, as far as the run shows it."""
    if p.capture_ns is None or not 0 < code <= len(p.taps_ns):
        return None
    return p.capture_ns - p.taps_ns[code - 1]


def tap_ns(p: Point) -> float:
    taps = p.taps_ns
    return (taps[-1] - taps[0]) / (len(taps) - 1) if len(taps) > 1 else math.nan


def wanted_edge(a: Point, b: Point, targets: set | None) -> int | None:
    """The lowest wanted edge between two neighbouring conversions, if any."""
    low, high = sorted((a.code, b.code))
    for code in range(low + 1, high + 1):
        if targets is None or code in targets:
            return code
    return None


def probes(points: list[Point], sign: int, targets: set | None = None, interpolate: bool = False) -> list[float]:
    """Conversions that narrow every neighbouring pair across a wanted edge that lies more than the
    resolution apart: a bracket around the residue where the capture clock leads the edge's tap by
    the flip-flops' own lead, interpolated from the pair, or else the midpoint. A wanted code that
    no conversion reaches yet is looked for a little further out."""
    mine = ordered(points, sign)
    if not mine:
        return []
    wanted = []
    for a, b in zip(mine, mine[1:]):
        gap = b.residue - a.residue
        target = wanted_edge(a, b, targets)
        if target is None or gap <= RESOLUTION + 1e-9:
            continue
        la, lb = (lead_ns(a, target), lead_ns(b, target)) if interpolate else (None, None)
        if la is not None and lb is not None and lb > la and gap > 2 * RESOLUTION:
            at = a.residue + (SETUP_TAP * tap_ns(a) - la) * gap / (lb - la)
            at = min(max(at, a.residue + RESOLUTION), b.residue - RESOLUTION)
            wanted += [at - RESOLUTION / 2, at + RESOLUTION / 2]
        else:
            wanted.append((a.residue + b.residue) / 2)
    for code in sorted(targets or ()):
        if all(p.code < code for p in mine) and mine[-1].residue + FURTHER <= HIGH_RES:
            wanted.append(mine[-1].residue + FURTHER)
        if all(p.code >= code for p in mine) and mine[0].residue - FURTHER >= LOW_RES:
            wanted.append(mine[0].residue - FURTHER)
    return wanted


def edges(points: list[Point], sign: int) -> tuple[dict[int, float], int]:
    """Residue of every located lower code edge, and the number of codes that fell as the residue rose."""
    mine = ordered(points, sign)
    located, reversals = {}, 0
    for a, b in zip(mine, mine[1:]):
        if b.code < a.code:
            reversals += 1
        if b.residue - a.residue > RESOLUTION + 1e-9:
            continue
        for code in range(a.code + 1, b.code + 1):
            located.setdefault(code, (a.residue + b.residue) / 2)
    return located, reversals


def widths(located: dict[int, float], top: int) -> dict[int, float]:
    """Width of every code below the clipped top whose two edges were both located; code 0 excluded."""
    return {k: located[k + 1] - located[k] for k in sorted(located) if 0 < k < top and k + 1 in located}


def dnl(found: dict[int, float]) -> tuple[float, int]:
    """Largest departure of a code width from one LSB, and the code that shows it."""
    if not found:
        raise RampError("no code has both edges located")
    code = max(found, key=lambda k: (abs(found[k] - 1.0), -k))
    return abs(found[code] - 1.0), code


def missing(points: list[Point], sign: int, top: int) -> list[int]:
    """Codes above the lowest non-zero code and up to the top that a located edge steps over."""
    mine = ordered(points, sign)
    if not any(0 < p.code <= top for p in mine):
        raise RampError(f"no conversion of sign {sign} gave a code inside the range")
    skipped = set()
    for a, b in zip(mine, mine[1:]):
        if a.code > 0 and b.residue - a.residue <= RESOLUTION + 1e-9:
            skipped |= {k for k in range(a.code + 1, b.code) if k <= top}
    return sorted(skipped)


# ---- Forms -----------------------------------------------------------------
# The dense form locates every edge of both signs with the plan's extra
# residues. The short form, in CI, locates the two edges of the code that
# holds the anchor, where the fitted model is closest to the transistors.

@dataclass(frozen=True)
class Form:
    codes:     tuple | None         # residues whose code is measured, or None for every code
    extras:    tuple                # residues run for both signs
    calibrate: bool                 # L from the part's own calibration, else the last selectable tap
    zero:      bool                 # a zero residue 10 uV to either side
    signs:     tuple                # signs run
    pairs:     bool                 # two seeds 1/32 LSB apart at each predicted edge, else one on it


def extras() -> tuple:
    wrong = tuple(-r for r in WRONG_SIDE)
    last = tuple(base + f for base in (10.0, 11.0) for f in LAST_FRACS)
    return wrong + last


FORMS = {
    "dense": Form(None, extras(), True, True, (0, 1), True),
}


def zero_residues(lsb: dict) -> list[tuple[int, float]]:
    return [(s, u * ZERO_UV * 1e-6 / lsb[s]) for s in (0, 1) for u in (1, -1)]


# ---- Short form --------------------------------------------------------------

def read_waves(path: Path) -> dict:
    from spicelib import RawRead

    if not Path(path).exists():
        raise RampError(f"no waveforms in {path}")
    data = RawRead(path, traces_to_read=["time", *SAVED], verbose=False)
    return {n: data.get_trace(n).get_wave() for n in ["time", *SAVED]}


def shared_points(results: list, waves: dict, setup: Setup) -> list[Point]:
    """Each conversion of the convert bench's transient from its own period, its residue in the
    model's LSB of its sign and its code as the convert bench read it."""
    points = []
    for k, r in enumerate(results):
        sign = r.conversion.sign
        part = window(waves, k * convert.PERIOD_NS, (k + 1) * convert.PERIOD_NS)
        m = measure(part, sign, setup.vdd, setup.timing.shift(k), setup.timing.start(k))
        residue = (-1 if sign == 0 else 1) * m["pre"] / setup.lsb[sign]
        points.append(Point(sign, residue, r.code, m["done_ns"], m["decision_ns"], m["capture_ns"], m["taps_ns"],
                            m["lsb_mv"], m["cm_lsb"], f"shared{k}", residue))
    return points


def drawn_taps(p: Point) -> list[float]:
    """Every tap's time after START, from a conversion that ran to tap L, extended at its mean tap."""
    taps = p.taps_ns
    if len(taps) < 2:
        raise RampError(f"{p.name} ran past no second tap")
    step = (taps[-1] - taps[0]) / (len(taps) - 1)
    return list(taps) + [taps[-1] + step * k for k in range(1, convert.TAPS - len(taps) + 1)]


def model_points(m: model.Model, signs: tuple = (0, 1), low: float = LOW_RES, high: float = HIGH_RES,
                 step: float = RESOLUTION) -> list[Point]:
    """The model's code at every residue of a grid, both ends included."""
    count = round((high - low) / step)
    return [Point(s, low + step * k, m.code(low + step * k, s), 0.0, None, None, [], 0.0, None, "model")
            for s in signs for k in range(count + 1)]


def edge_checks(m: model.Model, sign: int) -> list[tuple[int, float]]:
    """1/32 LSB either side of the model's lower edge of the code that holds EDGE_RES."""
    edge = m.edge(m.code(EDGE_RES, sign), sign, LOW_RES, HIGH_RES)
    if edge is None or edge <= LOW_RES:
        raise RampError(f"sign {sign}: the model places no edge to check below {EDGE_RES:g} LSB")
    return [(sign, round(edge - RESOLUTION, 6)), (sign, round(edge + RESOLUTION, 6))]


def model_common(m: model.Model, residue: float, sign: int) -> float | None:
    """The capacitive common mode at the zero crossing, in LSB from sampling; None without a crossing."""
    found = m.crossing(residue, sign)
    if found is None or found[0] == 0:
        return None
    step, fraction = found
    common = m.weights[sign].common
    return common[step - 1] + fraction * (common[step] - common[step - 1])


def common_over_range(m: model.Model, points: list[Point]) -> tuple[float, float]:
    """The largest common-mode departure at the zero crossing over the whole slope, and over the
    transistor conversions alone. Each step's capacitive common mode, at both ends of the step, is
    moved by the largest and the least excess that the sign's conversions showed over the model."""
    worst, seen = 0.0, 0.0
    for s in (0, 1):
        excess = []
        for p in points:
            if p.sign != s or p.cm_lsb is None:
                continue
            capacitive = model_common(m, p.residue if p.sampled is None else p.sampled, s)
            if capacitive is not None:
                excess.append(p.cm_lsb - capacitive)
                seen = max(seen, abs(p.cm_lsb))
        if not excess:
            raise RampError(f"no conversion of sign {s} crossed zero during the slope")
        common = m.weights[s].common
        for value in common[:model.STEPS + 1]:
            for e in (min(excess), max(excess)):
                worst = max(worst, abs(value + e))
    return worst, seen


def table_part(corner: str) -> convert.Part:
    """The corner's DONE tap and top code from the calibration table."""
    try:
        return convert.corner_last(corner)
    except convert.ConvertError as error:
        raise RampError(str(error)) from None


def short(setup: Setup, corner: str, cap: str, run_folder: Path, source: Path = model.SOURCE) -> dict:
    curves = model.curves(corner, source)
    plates = model.plates(setup.netlist_text, cap, setup.cdac.units, setup.cdac.w_um, setup.cdac.l_um)
    weights = {s: model.weights(plates, s, setup.vdd) for s in (0, 1)}
    setup.lsb = {s: weights[s].lsb_v for s in (0, 1)}

    # the convert bench's transient: anchor of sign 1, the long conversion, the second
    part = table_part(corner)
    setup.select = part.last
    results, found = convert.short_form(setup.vdd, setup.header, setup.netlist, run_folder, part.last)
    print(f"# shared transient {found.folder.name}: {found.cpu_s:.0f} CPU-s, "
          f"{'run by this bench' if found.ran_here else 'read from the bench that ran it'}", flush=True)
    wrong = convert.wrong_codes(results, convert.forms()["short"], part.top)
    if wrong:
        raise RampError("; ".join(wrong))
    anchor1, long, second = shared_points(results, read_waves(found.waves), setup)
    taps = drawn_taps(long)
    setup.tap_ns = (taps[-1] - taps[0]) / (len(taps) - 1)
    m = fitted(model.Model(weights, curves, taps, part.top, lead_ns=SETUP_TAP * setup.tap_ns, select=part.last),
               {1: anchor1})

    # anchor of sign 0 and the checks of sign 1, then the checks of sign 0
    signs = CHECK_SIGNS.get(corner, (0, 1))
    wanted = [(0, ANCHOR_RES)] + (edge_checks(m, 1) if 1 in signs else [])
    first = run_points(setup, wanted, m.last, {(s, r): m.code(r, s) for s, r in wanted})
    anchor0, checked = first[0], first[1:]
    m = fitted(m, {0: anchor0})
    if 0 in signs:
        wanted = edge_checks(m, 0)
        checked += run_points(setup, wanted, m.last, {(s, r): m.code(r, s) for s, r in wanted})
    report([anchor1, long, second, anchor0, *checked], m)
    outside = [p for p in [anchor0, *checked] if not 1 <= p.code <= m.last - 1]
    if outside:
        raise RampError("; ".join(f"{p.name} (sign {p.sign}, {p.residue:+.5f} LSB) gave code {p.code}, expected 1 "
                                  f"to {m.last - 1}" for p in outside))

    # raw counts against the model: the edge checks, the top code and the second conversion
    judged = [*checked, long, second]
    mismatches = [p for p in judged if m.code(p.sampled, p.sign) != p.code]
    for p in mismatches:
        print(f"# model mismatch: {p.name} sign {p.sign} residue {p.sampled:+.5f} LSB transistor {p.code} "
              f"model {m.code(p.sampled, p.sign)}")
    common, seen = common_over_range(m, [anchor1, second, anchor0, *checked])

    grid = model_points(m)
    out = {"last_tap": str(m.last), "conversions": str(len(results) + 1 + len(checked)),
           "checks": str(len(judged)), "checked_signs": "".join(str(s) for s in signs),
           "model_points": str(len(grid))}
    out.update(linearity(grid, m.last))
    out.update({"cm_shift_lsb": f"{max(common, seen):.4f}", "cm_measured_lsb": f"{seen:.4f}",
                "model_mismatches": str(len(mismatches)),
                **{f"lsb_mv_{s}": f"{setup.lsb[s] * 1e3:.5f}" for s in (0, 1)},
                **{f"model_shift_ns_{s}": f"{m.shift_ns[s]:.4f}" for s in (0, 1)},
                **{f"model_capture_ns_{s}": f"{m.capture_ns[s]:.4f}" for s in (0, 1)},
                "model_lead_ns": f"{m.lead_ns:.4f}", "tap_ns": f"{setup.tap_ns:.4f}"})
    return out


# ---- Mismatch samples on the model -----------------------------------------

SAMPLES = 200
SEED    = 11


def offset_sigma_mv(values: Path, corner: str) -> float:
    """The comparator's offset sigma at a corner, from a sign-off run's values table."""
    import csv

    try:
        rows = list(csv.DictReader(values.open()))
    except OSError as error:
        raise RampError(f"cannot read {values}: {error}") from None
    for row in rows:
        if row.get("row") == "offset_sigma_mv" and (row.get("where") or "").split(",")[0] == corner:
            try:
                return float(row["value"])
            except (TypeError, ValueError):
                raise RampError(f"{values}: garbled offset at {corner}: {row.get('value')!r}") from None
    raise RampError(f"{values} holds no offset_sigma_mv at {corner}")


def samples(m: model.Model, plates: model.Plates, vdd: float, offset_lsb: float, count: int = SAMPLES,
            seed: int = SEED) -> dict:
    """The model under mismatch: each draw moves every slope unit by the kit's MIM law and the
    comparator by a Gaussian offset, with the decision curves, taps and shifts of the fitted model."""
    rng = np.random.default_rng(seed)
    worst, gaps, ranges = [], [], []
    for _ in range(count):
        drawn = model.mismatched(plates, rng)
        weights = {s: model.weights(drawn, s, vdd) for s in (0, 1)}
        one = model.Model(weights, m.curves, m.taps_ns, m.last, dict(m.shift_ns), dict(m.capture_ns),
                          float(rng.normal(0.0, offset_lsb)), m.lead_ns, m.select)
        value, missed = 0.0, 0
        reach = abs(one.offset_lsb) + 1.0
        for s in (0, 1):
            widths, skipped = model.linearity(one, s, LOW_RES - reach, HIGH_RES + reach)
            value = max(value, max(abs(w - 1.0) for w in widths.values()))
            missed += len(skipped)
        worst.append(value)
        gaps.append(missed)
    worst = np.asarray(worst)
    return {"samples": str(count), "samples_dnl_max": f"{worst.max():.4f}", "samples_dnl_mean": f"{worst.mean():.4f}",
            "samples_missing_max": str(max(gaps)), "samples_with_missing": str(sum(1 for g in gaps if g))}


# ---- Run -------------------------------------------------------------------

def report(points: list[Point], m: model.Model | None) -> list[Point]:
    """Prints each conversion as it comes in, so that a run that stops later still shows it."""
    for p in points:
        common = "none" if p.cm_lsb is None else f"{p.cm_lsb:+.3f}"
        guess = "-" if m is None else str(m.code(p.residue, p.sign))
        decision = "none" if p.decision_ns is None else f"{p.decision_ns:.4f}"
        print(f"# {p.name} sign {p.sign} residue {p.residue:+.5f} code {p.code} model {guess} "
              f"decision {decision} ns done {p.done_ns:.3f} ns cm {common}", flush=True)
    return points


def ramp(setup: Setup, form: Form, corner: str, cap: str, source: Path = model.SOURCE,
         values: Path | None = None) -> dict:
    curves = model.curves(corner, source)
    plates = model.plates(setup.netlist_text, cap, setup.cdac.units, setup.cdac.w_um, setup.cdac.l_um)
    weights = {s: model.weights(plates, s, setup.vdd) for s in (0, 1)}
    setup.lsb = {s: weights[s].lsb_v for s in (0, 1)}
    tap = curves[0].tap_ns
    setup.tap_ns = tap

    # anchors and calibration at the last selectable tap
    signs = form.signs
    first = [(s, ANCHOR_RES) for s in signs] + ([(s, convert.CAL_RES) for s in signs] if form.calibrate else [])
    unfitted = model.Model(weights, curves, model.uniform_taps(tap), convert.MAX_LAST)
    batch = run_points(setup, first, convert.MAX_LAST, {(s, r): unfitted.code(r, s) for s, r in first}, TAP_MARGIN)
    anchors = dict(zip(signs, batch))
    setup.lsb.update({s: anchors[s].lsb_mv * 1e-3 for s in signs})
    for p in batch:
        p.residue *= weights[p.sign].lsb_v / setup.lsb[p.sign]      # set in the model's LSB
    report(batch, None)
    part = table_part(corner)
    last = part.top
    setup.select = part.last
    if form.calibrate:
        for p in batch[len(signs):]:
            print(f"# calibration sign {p.sign}: code {p.code} at {p.residue:.3f} LSB; the table's L is "
                  f"{part.last}, top code {part.top}")

    # model with the drawn taps and the anchors' decision and capture
    longest = max(batch, key=lambda p: len(p.taps_ns)).taps_ns
    if len(longest) < 2:
        raise RampError("no conversion ran past its second tap")
    step = (longest[-1] - longest[0]) / (len(longest) - 1)
    taps = list(longest) + [longest[-1] + step * k for k in range(1, convert.TAPS - len(longest) + 1)]
    setup.tap_ns = max(step, tap)
    m = fitted(model.Model(weights, curves, taps, last, lead_ns=SETUP_TAP * setup.tap_ns, select=part.last),
               anchors)

    # seeds: predicted edges, bracketed, and the extra residues
    targets = {s: None if form.codes is None else {c + k for r in form.codes for c in [m.code(r, s)] for k in (0, 1)}
               for s in signs}
    seeds = []
    for s in signs:
        for code in (range(1, last + 1) if targets[s] is None else sorted(targets[s])):
            e = m.edge(code, s, LOW_RES, HIGH_RES)
            if e is not None and LOW_RES < e < HIGH_RES:
                seeds += [(s, e - RESOLUTION / 2), (s, e + RESOLUTION / 2)] if form.pairs else [(s, e)]
        seeds += [(s, r) for r in form.extras]
    if form.zero:
        seeds += [(s, r) for s, r in zero_residues(setup.lsb) if s in signs]
    seeds = sorted(set((s, round(r, 6)) for s, r in seeds))
    points = list(anchors.values())
    expect = lambda wanted: {(s, r): m.code(r, s) for s, r in wanted}
    points += report(run_points(setup, seeds, last, expect(seeds)), m)

    # narrow every bracket that is still too wide
    for round_ in range(ROUNDS):
        wanted = sorted({(s, round(r, 6)) for s in signs
                         for r in probes(points, s, targets[s], interpolate=round_ < INTERPOLATED)})
        if not wanted:
            break
        points += report(run_points(setup, wanted, last, expect(wanted)), m)
    else:
        if any(probes(points, s, targets[s]) for s in signs):
            raise RampError(f"edges not located to {RESOLUTION:g} LSB after {ROUNDS} rounds")

    # code centres against the model
    centres = []
    for s in signs:
        located, _ = edges(points, s)
        centres += [(s, round((located[k] + located[k + 1]) / 2, 6)) for k in widths(located, last)
                    if located[k + 1] > located[k]]
    centre_points = report(run_points(setup, centres, last, expect(centres)), m)
    points += centre_points
    mismatches = [p for p in centre_points if m.code(p.residue, p.sign) != p.code]
    out = {}
    if values is not None:
        sigma = offset_sigma_mv(values, corner) * 1e-3 / ((setup.lsb[0] + setup.lsb[1]) / 2)
        nominal = {s: model.linearity(m, s) for s in (0, 1)}
        out["model_dnl_lsb"] = f"{max(abs(w - 1) for s in (0, 1) for w in nominal[s][0].values()):.4f}"
        out.update(samples(m, plates, setup.vdd, sigma))
    found = summary(points, last, mismatches, len(centre_points), setup, signs)
    found.update({f"model_shift_ns_{s}": f"{m.shift_ns[s]:.4f}" for s in signs})
    found.update({f"model_capture_ns_{s}": f"{m.capture_ns[s]:.4f}" for s in signs})
    found.update(out)
    return found


def linearity(points: list[Point], last: int, signs: tuple = (0, 1)) -> dict:
    """DNL, missing codes and reversals of the located edges, the worse sign taken."""
    worst, gaps, reversals = [], [], 0
    for s in signs:
        located, back = edges(points, s)
        reversals += back
        # the range begins at the lowest code that a residue gave, as for missing codes
        first = min((p.code for p in ordered(points, s) if p.code > 0), default=0)
        found = {k: w for k, w in widths(located, last).items() if k >= first}
        if found:
            value, code = dnl(found)
            worst.append((value, s, code))
        gaps += [(s, k) for k in missing(points, s, last)]
    if not worst:
        raise RampError("no code of either sign has both edges located")
    value, sign, code = max(worst)
    return {"dnl_lsb": f"{value:.4f}", "dnl_sign": str(sign), "dnl_code": str(code),
            "missing_codes": str(len(gaps)), "reversals": str(reversals)}


def summary(points: list[Point], last: int, mismatches: list[Point], centres: int, setup: Setup,
            signs: tuple = (0, 1)) -> dict:
    out = {"last_tap": str(last), "conversions": str(setup.runs), "signs": "".join(str(s) for s in signs)}
    out.update(linearity(points, last, signs))
    common = [abs(p.cm_lsb) for p in points if p.cm_lsb is not None]
    if not common:
        raise RampError("no conversion crossed zero during the slope")
    out.update({"cm_shift_lsb": f"{max(common):.4f}",
                "model_mismatches": str(len(mismatches)), "centres": str(centres),
                **{f"lsb_mv_{s}": f"{setup.lsb[s] * 1e3:.5f}" for s in signs}})
    return out


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="ramp")
    parser.add_argument("--form", choices=["short", *sorted(FORMS)], default="short")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("RAMP_JOBS", "1")))
    parser.add_argument("--values", type=Path, help="a sign-off values table, for the offset of the model's samples")
    args = parser.parse_args(argv)
    env = {k: os.environ.get(k) for k in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                          "SIGNOFF_DIR", "SIGNOFF_CAP")}
    missing_env = [k for k, v in env.items() if not v]
    if missing_env:
        print(f"ramp: {', '.join(missing_env)} not set", file=sys.stderr)
        return 2
    print("# " + " ".join(f"{k}={v}" for k, v in sorted(os.environ.items()) if k.startswith("SIGNOFF_")))
    try:
        timing, cdac = convert.from_spec()
        netlist = Path(env["SIGNOFF_NETLIST"])
        setup = Setup(f".include {env['SIGNOFF_HEADER']}", f".include {netlist}", float(env["SIGNOFF_VDD"]), timing,
                      cdac, Path(env["SIGNOFF_DIR"]) / "runs", args.jobs, netlist.read_text())
        before = convert.children_cpu_s()
        if args.form == "short":
            figures = short(setup, env["SIGNOFF_CORNER"], env["SIGNOFF_CAP"], Path(env["SIGNOFF_DIR"]))
        else:
            figures = ramp(setup, FORMS[args.form], env["SIGNOFF_CORNER"], env["SIGNOFF_CAP"], values=args.values)
        print(f"# bench CPU time {convert.children_cpu_s() - before:.0f} s")
    except (RampError, model.ModelError, convert.ConvertError, OSError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
