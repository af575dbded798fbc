# ----------------------------------------------------------------------------
# capture.py   Capture phase and code map on the model
# ----------------------------------------------------------------------------

from __future__ import annotations

import argparse
import dataclasses
import hashlib
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from daeslope.fine import model
from daeslope.fine.model import Model, ModelError

ROOT        = Path(__file__).resolve().parents[2]
LIMITS      = ROOT / "signoff" / "fine.limits.toml"
NETLISTS    = ROOT / "build" / "signoff" / "fine" / "spec" / "convert"
CORNERS     = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CDAC_UNITS  = 1048
CAL_RES     = 11.125        # residue whose decision sets L
PHASES      = 16            # capture delay steps over one tap
HALF_LOW    = 0.25          # R2 window on the delay's fraction, taps
HALF_HIGH   = 0.75
MAP_RES     = 0.5           # R3 test residues, both polarities
MAP_COUNT   = 15
REPEATS     = 100           # R3 calibrations at each phase
OFFSETS     = (-0.2, 0.0, 0.2)
DRIFT_TAP   = 0.15
NOISE_UV    = 247.0         # product comparator, largest of the five corners
DRAWS       = 100           # conversions at every residue of a band
BAND_SPAN   = 6.0           # band search either side of an edge, sigma
BAND_STEP   = 1.0 / 16      # band grid, sigma
SEED        = 1
MISSING     = 1e-3          # narrower than this, LSB, a code is missing
MIDDLE      = (-2.0, 8.0)   # straight part of the decision line, LSB
EDGE_TOL    = 1e-4


class CaptureError(ValueError):
    pass


# ---- Corner setup ----------------------------------------------------------

@dataclass
class Corner:
    name:    str
    model:   Model
    tap_ns:  float
    sigma:   dict               # sign -> comparator noise, LSB
    need:    int | None         # L that D asks for; None when 11.125 LSB never decides
    netlist: Path
    digest:  str


def corner_supply(name: str, limits: Path = LIMITS) -> tuple[float, str]:
    """VDD and the MIM corner of a corner of the specification."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CaptureError(f"cannot read {limits}: {error}") from None
    for entry in table.get("corner", []):
        if entry.get("name") == name:
            try:
                return float(entry["vdd"]), str(entry.get("cap", "typ"))
            except (KeyError, ValueError):
                raise CaptureError(f"corner {name} of {limits} gives no readable vdd") from None
    raise CaptureError(f"{limits} has no corner {name}")


def crossing_step(m: Model, residue: float, sign: int) -> int:
    """Slope step during which the plates cross zero; 0 below the range."""
    climb = residue + model.SHIFT_LSB - m.offset_lsb * (1 if sign == 0 else -1)
    if climb <= 0:
        return 0
    done = 0.0
    for k, step in enumerate(m.weights[sign].steps, start=1):
        done += step
        if climb <= done:
            return k
    raise CaptureError(f"{residue:+g} LSB of sign {sign} lies beyond the slope")


def delay_taps(m: Model, residue: float, sign: int) -> float:
    """Capture clock after the crossing step, in taps."""
    step = crossing_step(m, residue, sign)
    t = m.decision_ns(residue, sign)
    if step == 0 or t is None or math.isinf(t):
        raise CaptureError(f"{residue:+g} LSB of sign {sign} gives no decision on the slope")
    return (t + m.capture_ns[sign] - m.taps_ns[step - 1]) / m.curves[sign].tap_ns


def last_tap(m: Model) -> int | None:
    """L = 16 + ceil(D) + 1 from the larger D of the two signs."""
    worst = -math.inf
    for sign in (0, 1):
        t = m.decision_ns(CAL_RES, sign)
        if t is None:
            raise CaptureError(f"{CAL_RES} LSB of sign {sign} lies below the range")
        if math.isinf(t):
            return None
        step = crossing_step(m, CAL_RES, sign)
        worst = max(worst, (t - m.taps_ns[step - 1]) / m.curves[sign].tap_ns)
    return model.STEPS + math.ceil(worst) + 1


def load(name: str, netlist: Path | None = None, noise_uv: float = NOISE_UV, limits: Path = LIMITS,
         source: Path = model.SOURCE) -> Corner:
    vdd, cap = corner_supply(name, limits)
    path = Path(netlist) if netlist is not None else NETLISTS / name / "cells.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise CaptureError(f"cannot read {path}: {error}") from None
    if not noise_uv > 0:
        raise CaptureError(f"comparator noise of {noise_uv} uV is no noise")
    plates = model.plates(text, cap, CDAC_UNITS)
    weights = {s: model.weights(plates, s, vdd) for s in (0, 1)}
    curves = model.curves(name, source)
    tap = curves[0].tap_ns
    m = Model(weights, curves, model.uniform_taps(tap), model.TAPS)
    need = last_tap(m)
    m.last = model.TAPS if need is None else min(need, model.TAPS)
    sigma = {s: noise_uv * 1e-6 / weights[s].lsb_v for s in (0, 1)}
    digest = hashlib.sha256(text.encode()).hexdigest()[:12]
    return Corner(name, m, tap, sigma, need, path, digest)


def at_capture(m: Model, capture: dict) -> Model:
    return dataclasses.replace(m, capture_ns=dict(capture), shift_ns=dict(m.shift_ns))


# ---- R2 selection ----------------------------------------------------------

def half_tap(delay: float) -> bool:
    """True when the delay's fraction lies outside 0.25 to 0.75 tap, so R2 adds half a tap."""
    if not math.isfinite(delay):
        raise CaptureError(f"delay of {delay} taps cannot select the capture phase")
    fraction = delay - math.floor(delay)
    return not HALF_LOW <= fraction <= HALF_HIGH


def r2(m: Model) -> tuple[Model, dict]:
    """The model with each sign's half tap chosen from its delay at 0.5 LSB."""
    capture, chosen = dict(m.capture_ns), {}
    for sign in (0, 1):
        chosen[sign] = half_tap(delay_taps(m, MAP_RES, sign))
        if chosen[sign]:
            capture[sign] += m.curves[sign].tap_ns / 2
    return at_capture(m, capture), chosen


# ---- Edges, widths and DNL -------------------------------------------------

def edges(m: Model, sign: int) -> np.ndarray:
    """Lower edge of codes 1 to 32 in residue; inf for a code that no residue reaches."""
    found = []
    for code in range(1, model.TAPS + 1):
        e = m.edge(code, sign, tol=EDGE_TOL)
        found.append(math.inf if e is None else e)
    out = np.array(found)
    if np.any(out[1:] < out[:-1]):
        raise CaptureError(f"the edges of sign {sign} fall with the code")
    return out


def codes_at(located: np.ndarray, residues) -> np.ndarray:
    return np.searchsorted(located, residues, side="right")


def check_rising(m: Model, sign: int, located: np.ndarray, step: float = 1.0 / 32) -> None:
    """The codes from the edges must be the model's own away from the edges, or the model's
    codes do not rise with the residue and the fast noise runs would be wrong."""
    grid = np.arange(-4.5, 13.0, step)
    finite = located[np.isfinite(located)]
    for r in grid:
        if finite.size and np.min(np.abs(finite - r)) < 4 * EDGE_TOL:
            continue
        if codes_at(located, r) != m.code(float(r), sign):
            raise CaptureError(f"sign {sign}: the model's code at {r:+.4f} LSB departs from its edges")


def lowest_code(located: np.ndarray) -> int:
    """Code just above the start of the range: every code that starts at the first edge."""
    if not np.isfinite(located[0]):
        raise CaptureError("no residue gives a code above zero")
    return int(np.count_nonzero(located <= located[0] + MISSING))


def widths(located: np.ndarray, last: int) -> dict[int, float]:
    """Width of every code from the lowest non-zero code to L - 1."""
    low = lowest_code(located)
    out = {}
    for code in range(low, last):
        upper = located[code]           # lower edge of code + 1
        if not np.isfinite(upper):
            raise CaptureError(f"code {code + 1} is never reached below L = {last}")
        out[code] = float(upper - located[code - 1])
    if not out:
        raise CaptureError(f"no code lies between the lowest non-zero code {low} and L - 1 = {last - 1}")
    return out


def dnl(found: dict[int, float]) -> tuple[float, int]:
    """Largest |width - 1| and its code; the lower code on a tie."""
    if not found:
        raise CaptureError("no code width to judge")
    code = max(sorted(found), key=lambda k: abs(found[k] - 1.0))
    return abs(found[code] - 1.0), code


def middle(found: dict[int, float], located: np.ndarray, span: tuple = MIDDLE) -> dict[int, float]:
    """The widths of the codes whose two edges lie inside span."""
    low, high = span
    return {k: w for k, w in found.items() if low <= located[k - 1] and located[k] <= high}


def missing(found: dict[int, float]) -> list[int]:
    return [k for k, w in sorted(found.items()) if w < MISSING]


# ---- Noise bands -----------------------------------------------------------

def band(located: np.ndarray, code: int, sigma: float, draws: int, rng: np.random.Generator) -> float:
    """Residue span where draws at one residue give both below code and code or more."""
    if not sigma > 0 or draws < 2:
        raise CaptureError("a band needs noise and two or more draws")
    centre = located[code - 1]
    if not np.isfinite(centre):
        raise CaptureError(f"code {code} has no edge")
    grid = centre + sigma * np.arange(-BAND_SPAN, BAND_SPAN + BAND_STEP / 2, BAND_STEP)
    noisy = grid[:, None] + rng.normal(0.0, sigma, (grid.size, draws))
    below = codes_at(located, noisy) < code
    mixed = below.any(axis=1) & ~below.all(axis=1)
    if mixed[0] or mixed[-1]:
        raise CaptureError(f"the band of code {code} runs past {BAND_SPAN} sigma")
    return float(np.count_nonzero(mixed) * sigma * BAND_STEP)


def expected_band(draws: int) -> float:
    """Expected band of a monotone code in sigma: the mean range of that many normal draws."""
    z = np.linspace(-10.0, 10.0, 40001)
    phi = 0.5 * (1.0 + np.vectorize(math.erf)(z / math.sqrt(2.0)))
    inside = 1.0 - phi ** draws - (1.0 - phi) ** draws
    return float(np.sum((inside[1:] + inside[:-1]) / 2) * (z[1] - z[0]))


def bands(located: np.ndarray, last: int, sigma: float, draws: int, rng: np.random.Generator) -> list[float]:
    """Band of every edge between two codes from the lowest non-zero code to L - 1."""
    low = lowest_code(located)
    return [band(located, code, sigma, draws, rng) for code in range(low + 1, last)]


# ---- R3 code map -----------------------------------------------------------

IDEAL_PLUS = model.SHIFT_LSB + 1      # code of +0.5 LSB with no delay


def majority(codes) -> int:
    codes = list(codes)
    if not codes:
        raise CaptureError("no conversion to take a majority of")
    values, counts = np.unique(codes, return_counts=True)
    best = int(np.argmax(counts))
    if 2 * counts[best] <= len(codes):
        raise CaptureError(f"no code holds a majority of {len(codes)} conversions")
    return int(values[best])


def correction(plus: int, minus: int, strict: bool = False) -> int:
    """Whole taps to subtract, from the majority codes at +0.5 and -0.5 LSB. The code at
    +0.5 LSB sets it and the code at -0.5 LSB must lie below; strict asks for neighbours."""
    if minus >= plus or (strict and plus - minus != 1):
        raise CaptureError(f"codes {minus} and {plus} at -0.5 and +0.5 LSB "
                           f"{'are not neighbours' if minus < plus else 'do not rise'}")
    return plus - IDEAL_PLUS


def calibrate(m: Model, sign: int, sigma: float, rng: np.random.Generator, count: int = MAP_COUNT,
              strict: bool = False) -> int:
    """One measurement of the sign's correction, each conversion with its own noise."""
    taken = {}
    for residue in (MAP_RES, -MAP_RES):
        noise = rng.normal(0.0, sigma, count)
        taken[residue] = majority(m.code(residue + float(n), sign) for n in noise)
    return correction(taken[MAP_RES], taken[-MAP_RES], strict)


def zero_edge(m: Model, sign: int, taps: int) -> float:
    """Residue where the corrected code turns positive."""
    e = m.edge(IDEAL_PLUS + taps, sign, tol=EDGE_TOL)
    if e is None:
        raise CaptureError(f"sign {sign}: code {IDEAL_PLUS + taps} is never reached")
    return e


def step_between(m: Model, taps: dict) -> float:
    """Sum of the two zero edges. A residue of sign 1 is counted the other way, so an offset
    moves the two edges apart by equal amounts and leaves the sum."""
    return zero_edge(m, 0, taps[0]) + zero_edge(m, 1, taps[1])


def largest(values) -> tuple[float, int] | None:
    """Largest magnitude and its place; the earlier place on a tie, None when empty."""
    values = list(values)
    if not values:
        return None
    place = max(range(len(values)), key=lambda k: (abs(values[k]), -k))
    return abs(values[place]), place


def commonest(found: list[int]) -> tuple[int, int]:
    """The value most calibrations gave and how many gave it; the lower value on a tie."""
    if not found:
        raise CaptureError("no calibration gave a correction")
    values, counts = np.unique(found, return_counts=True)
    best = int(np.argmax(counts))
    return int(values[best]), int(counts[best])


@dataclass
class MapPoint:
    taps:    dict               # sign -> commonest correction, None when every calibration failed
    seen:    dict               # sign -> every correction that a calibration gave
    agree:   dict               # sign -> share of calibrations that gave the commonest
    failed:  dict               # sign -> share that gave none
    zero:    dict               # sign -> zero edge with the commonest correction, LSB
    step:    float | None       # with the commonest corrections
    worst:   float | None       # largest |step| over the corrections seen
    drifted: float | None       # the same after DRIFT_TAP either way, corrections kept


def code_map(m: Model, sigma: dict, rng: np.random.Generator, repeats: int = REPEATS,
             strict: bool = False) -> MapPoint:
    taps, seen, agree, failed, zero = {}, {}, {}, {}, {}
    for sign in (0, 1):
        found = []
        for _ in range(repeats):
            try:
                found.append(calibrate(m, sign, sigma[sign], rng, strict=strict))
            except CaptureError:
                pass
        failed[sign] = 1.0 - len(found) / repeats
        seen[sign] = sorted(set(found))
        if not found:
            taps[sign], agree[sign], zero[sign] = None, 0.0, math.nan
            continue
        taps[sign], count = commonest(found)
        agree[sign] = count / repeats
        zero[sign] = zero_edge(m, sign, taps[sign])
    if None in taps.values():
        return MapPoint(taps, seen, agree, failed, zero, None, None, None)

    # every pair of corrections that parts at this delay can hold
    pairs = [{0: a, 1: b} for a in seen[0] for b in seen[1]]
    worst = largest(step_between(m, pair) for pair in pairs)[0]
    moved = [at_capture(m, {s: m.capture_ns[s] + shift * m.curves[s].tap_ns for s in (0, 1)})
             for shift in (-DRIFT_TAP, DRIFT_TAP)]
    drifted = largest(step_between(x, pair) for x in moved for pair in pairs)[0]
    return MapPoint(taps, seen, agree, failed, zero, zero[0] + zero[1], worst, drifted)


# ---- Sweep over one tap ----------------------------------------------------

@dataclass
class PhaseRow:
    phase:   float              # capture delay added, taps
    delay:   dict               # sign -> capture after the crossing step at 0.5 LSB, taps
    half:    dict               # sign -> R2 adds half a tap
    dnl:     dict               # (sign, with R2) -> (DNL, code)
    mid:     dict               # (sign, with R2) -> (DNL, code) inside MIDDLE
    missing: dict               # (sign, with R2) -> codes
    band:    dict               # (sign, with R2) -> (mean, largest), LSB
    maps:    dict               # (offset, with R2, strict) -> MapPoint


def sweep(c: Corner, draws: int = DRAWS, seed: int = SEED, repeats: int = REPEATS,
          offsets: tuple = OFFSETS) -> list[PhaseRow]:
    rng = np.random.default_rng(seed)
    rows = []
    for j in range(PHASES):
        phase = j / PHASES
        plain = at_capture(c.model, {s: phase * c.tap_ns for s in (0, 1)})
        chosen, half = r2(plain)
        delay = {s: delay_taps(plain, MAP_RES, s) for s in (0, 1)}
        row = PhaseRow(phase, delay, half, {}, {}, {}, {}, {})
        for with_r2, m in ((False, plain), (True, chosen)):
            for sign in (0, 1):
                located = edges(m, sign)
                check_rising(m, sign, located)
                found = widths(located, m.last)
                row.dnl[sign, with_r2] = dnl(found)
                row.mid[sign, with_r2] = dnl(middle(found, located))
                row.missing[sign, with_r2] = missing(found)
                spans = bands(located, m.last, c.sigma[sign], draws, rng)
                row.band[sign, with_r2] = (float(np.mean(spans)), max(spans))

        # code map at each offset, R2 chosen on the part as it stands
        for offset in offsets:
            shifted = dataclasses.replace(plain, offset_lsb=offset, capture_ns=dict(plain.capture_ns))
            for strict in (False, True):
                row.maps[offset, False, strict] = code_map(shifted, c.sigma, rng, repeats, strict)
                row.maps[offset, True, strict] = code_map(r2(shifted)[0], c.sigma, rng, repeats, strict)
        rows.append(row)
    return rows


def flips(rows: list[PhaseRow], sign: int, with_r2: bool, offset: float = 0.0,
          strict: bool = False) -> list[tuple[float, float, float]]:
    """Phases where the commonest correction changes, with the zero edge before and after."""
    out = []
    for a, b in zip(rows, rows[1:]):
        pa, pb = a.maps[offset, with_r2, strict], b.maps[offset, with_r2, strict]
        if pa.taps[sign] is not None and pb.taps[sign] is not None and pa.taps[sign] != pb.taps[sign]:
            out.append((b.phase, pa.zero[sign], pb.zero[sign]))
    return out


def worst_step(points: list[MapPoint], drifted: bool = False) -> float | None:
    """Largest |step| over the points that calibrated; None when none did."""
    found = largest(v for p in points if (v := p.drifted if drifted else p.worst) is not None)
    return None if found is None else found[0]


# ---- Tables ----------------------------------------------------------------

def table(title: str, head: list[str], rows: list[list[str]]) -> str:
    widths_ = [max(len(h), *(len(r[i]) for r in rows)) for i, h in enumerate(head)]
    line = lambda cells: "  ".join(cell.rjust(w) for cell, w in zip(cells, widths_))
    return "\n".join([f"# {title}", line(head), line(["-" * w for w in widths_]), *map(line, rows), ""])


def fmt(value: float | None, signed: bool = True) -> str:
    if value is None or math.isnan(value):
        return "-"
    return f"{value:+.3f}" if signed else f"{value:.3f}"


def offsets_of(rows: list[PhaseRow]) -> list[float]:
    return sorted({key[0] for key in rows[0].maps})


def report(c: Corner, rows: list[PhaseRow], draws: int = DRAWS, repeats: int = REPEATS) -> str:
    out = [f"# corner {c.name}: netlist {c.netlist} (sha256 {c.digest}), tap {c.tap_ns:.4f} ns, "
           f"L = {c.model.last} (D asks for {c.need if c.need is not None else 'more than 32'}), "
           f"noise {c.sigma[0]:.3f} and {c.sigma[1]:.3f} LSB rms for signs 0 and 1", ""]

    # DNL over the range at the first phase, then over the sweep
    first = rows[0]
    out.append(table(f"{c.name}: DNL with no capture delay added",
                     ["sign", "DNL", "code", "missing"],
                     [[str(s), f"{first.dnl[s, False][0]:.3f}", str(first.dnl[s, False][1]),
                       " ".join(map(str, first.missing[s, False])) or "none"] for s in (0, 1)]))
    for s in (0, 1):
        body = [[f"{r.phase:.4f}", f"{r.delay[s]:.3f}", "yes" if r.half[s] else "no",
                 *[f"{r.dnl[s, k][0]:.3f} ({r.dnl[s, k][1]})" for k in (False, True)],
                 *[f"{r.mid[s, k][0]:.3f} ({r.mid[s, k][1]})" for k in (False, True)],
                 *[str(len(r.missing[s, k])) for k in (False, True)]] for r in rows]
        out.append(table(f"{c.name} sign {s}: DNL (code) with the capture delay swept over one tap, "
                         f"without and with R2, over the range and from {MIDDLE[0]:+g} to {MIDDLE[1]:+g} LSB",
                         ["phase", "delay", "half", "DNL", "DNL R2", "middle", "middle R2", "missing",
                          "missing R2"], body))

    # noise bands
    expect = expected_band(draws)
    body = [[f"{r.phase:.4f}", *[f"{r.band[s, k][i]:.3f}" for s in (0, 1) for k in (False, True) for i in (0, 1)]]
            for r in rows]
    out.append(table(f"{c.name}: transition band (LSB, mean and largest over the edges), {draws} draws, "
                     f"expected {expect:.3f} sigma = {expect * c.sigma[0]:.3f} and {expect * c.sigma[1]:.3f} LSB",
                     ["phase", "mean0", "max0", "mean0 R2", "max0 R2", "mean1", "max1", "mean1 R2", "max1 R2"],
                     body))

    # code map at zero offset, the +0.5 LSB rule
    body = []
    for r in rows:
        cells = [f"{r.phase:.4f}"]
        for k in (False, True):
            p = r.maps[0.0, k, False]
            for s in (0, 1):
                cells += ["-" if p.taps[s] is None else str(p.taps[s]), f"{p.agree[s]:.2f}", fmt(p.zero[s])]
            cells += [fmt(p.step), fmt(p.worst, False), fmt(p.drifted, False)]
        body.append(cells)
    out.append(table(f"{c.name}: code map at zero offset, {repeats} calibrations of {MAP_COUNT} conversions each, "
                     f"without and with R2: correction, agreement, zero edge, step, largest step, "
                     f"largest after {DRIFT_TAP} tap",
                     ["phase", "c0", "agr0", "zero0", "c1", "agr1", "zero1", "step", "worst", "drift",
                      "c0 R2", "agr0", "zero0", "c1 R2", "agr1", "zero1", "step R2", "worst R2", "drift R2"],
                     body))
    for k in (False, True):
        for s in (0, 1):
            for phase, before, after in flips(rows, s, k):
                out.append(f"# correction of sign {s}{' with R2' if k else ''} flips at phase {phase:.4f}: "
                           f"zero edge {before:+.3f} to {after:+.3f} LSB")
    out.append("")

    # every offset and both rules
    body = []
    for o in offsets_of(rows):
        for strict in (False, True):
            for k in (False, True):
                points = [r.maps[o, k, strict] for r in rows]
                body.append([f"{o:+.2f}", "neighbours" if strict else "+0.5 sets", "yes" if k else "no",
                             f"{max(p.failed[s] for p in points for s in (0, 1)):.2f}",
                             fmt(worst_step(points), False), fmt(worst_step(points, True), False)])
    out.append(table(f"{c.name}: code map over the sweep, each offset and rule",
                     ["offset", "rule", "R2", "failed", "worst step", "after drift"], body))
    return "\n".join(out)


def summary(results: list[tuple[Corner, list[PhaseRow]]]) -> str:
    dnl_rows, map_rows = [], []
    for c, rows in results:
        cells = [c.name, str(c.model.last)]
        for k in (False, True):
            cells += [f"{max(r.dnl[s, k][0] for r in rows for s in (0, 1)):.3f}",
                      f"{min(r.dnl[s, k][0] for r in rows for s in (0, 1)):.3f}",
                      f"{max(r.mid[s, k][0] for r in rows for s in (0, 1)):.3f}",
                      str(max(len(r.missing[s, k]) for r in rows for s in (0, 1)))]
        cells += [f"{max(r.band[s, k][1] for r in rows for s in (0, 1)):.3f}" for k in (False, True)]
        dnl_rows.append(cells)
        for strict in (False, True):
            cells = [c.name, "neighbours" if strict else "+0.5 sets"]
            for k in (False, True):
                points = [r.maps[o, k, strict] for r in rows for o in offsets_of(rows)]
                cells += [f"{max(p.failed[s] for p in points for s in (0, 1)):.2f}",
                          fmt(worst_step(points), False), fmt(worst_step(points, True), False)]
            map_rows.append(cells)
    return "\n".join([
        table("every corner: DNL over the sweep (largest and least), largest inside the middle, most missing "
              "codes and the widest band (LSB), without and with R2",
              ["corner", "L", "DNL max", "DNL min", "middle", "missing", "DNL max R2", "DNL min R2", "middle R2",
               "missing R2", "band", "band R2"], dnl_rows),
        table(f"every corner: code map over the sweep and the offsets "
              f"{', '.join(f'{o:+g}' for o in offsets_of(results[0][1]))} LSB, "
              f"largest failed share, largest |step| and largest after {DRIFT_TAP} tap, without and with R2",
              ["corner", "rule", "failed", "step", "drift", "failed R2", "step R2", "drift R2"], map_rows)])


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="capture")
    parser.add_argument("--corner", default="tt", help="one corner, a comma list or all")
    parser.add_argument("--netlist", type=Path, help="extracted fine quantizer, one corner only")
    parser.add_argument("--noise-uv", type=float, default=NOISE_UV)
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--repeats", type=int, default=REPEATS)
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)
    names = list(CORNERS) if args.corner == "all" else args.corner.split(",")
    if args.netlist is not None and len(names) != 1:
        parser.error("--netlist serves one corner")
    results = []
    try:
        for name in names:
            c = load(name, args.netlist, args.noise_uv)
            rows = sweep(c, args.draws, args.seed, args.repeats)
            print(report(c, rows, args.draws, args.repeats))
            results.append((c, rows))
    except (CaptureError, ModelError) as error:
        print(f"capture: {error}", file=sys.stderr)
        return 1
    if len(results) > 1:
        print(summary(results))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
