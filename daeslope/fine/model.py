# ----------------------------------------------------------------------------
# model.py   Behavioural model of one fine conversion
# ----------------------------------------------------------------------------
# Residues are in the LSB of the level shift, a quarter of the four shift
# units' step, and positive on the expected side. Times are ns after START.

from __future__ import annotations

import bisect
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from daeslope import kit
from daeslope.fine import delay_line, schedule

SHIFT_LSB  = 4
STEPS      = 16
TAPS       = delay_line.taps()
PLATES     = ("VXP", "VXN")
SOURCE     = Path(__file__).with_name("decisions.toml")


class ModelError(ValueError):
    pass


# ---- Top plates ------------------------------------------------------------

@dataclass
class Plates:
    """Capacitance on each top plate, from the extracted netlist and the bench's CDAC."""
    total:  dict                     # plate -> every capacitance on it (F)
    mutual: float                    # plate to plate (F)
    units:  dict                     # bottom-plate net -> {plate: capacitance (F)}
    mim:    dict = field(default_factory=dict)     # bottom-plate net -> (plate, MIM capacitance, area um2)

    def step(self, net: str, volts: float) -> tuple[float, float]:
        """Plate voltages after one bottom plate moves, both plates floating."""
        if net not in self.units:
            raise ModelError(f"no bottom plate {net!r} on the top plates")
        cp, cn, m = self.total["VXP"], self.total["VXN"], self.mutual
        qp, qn = (self.units[net].get(p, 0.0) * volts for p in PLATES)
        det = cp * cn - m * m
        if not det > 0:
            raise ModelError("the top-plate capacitances leave no solution")
        return (qp * cn + m * qn) / det, (qn * cp + m * qp) / det


VALUE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def farads(text: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([fpna]?)", text.strip(), re.I)
    if m is None:
        raise ModelError(f"garbled capacitance {text!r}")
    return float(m[1]) * VALUE.get(m[2].lower(), 1.0)


def plates(netlist: str, cap_corner: str = "typ", cdac_units: int = 0, unit_w: float = 2.0,
           unit_l: float = 2.0) -> Plates:
    """Top-plate capacitances of an extracted fine quantizer or slope array.

    MIM units count at the kit's area and edge growth for cap_corner; wiring
    capacitors are taken as extracted. The bench's CDAC units hang on each plate
    with their bottom plates held."""
    names = {p.lower(): p for p in PLATES}
    total = {p: 0.0 for p in PLATES}
    units: dict[str, dict] = {}
    mutual = 0.0
    mims = 0
    mim: dict[str, tuple] = {}
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        if words[0][0] in "Cc" and len(words) >= 4:
            a, b, value = words[1], words[2], farads(words[3])
        elif words[0][0] in "Xx" and len(words) >= 4 and words[3].lower() == "sky130_fd_pr__cap_mim_m3_1":
            params = dict(w.split("=", 1) for w in words[4:] if "=" in w)
            try:
                w, l, mult = float(params["w"]), float(params["l"]), float(params.get("m", 1))
            except (KeyError, ValueError):
                raise ModelError(f"MIM unit without a readable size: {line!r}") from None
            a, b, value = words[1], words[2], mult * kit.mim_cap_ff(w, l, cap_corner) * 1e-15
            mims += 1
            dw = kit.MIM["dw_um"][cap_corner]
            for plate, other in ((a, b), (b, a)):
                if names.get(plate.lower()) in PLATES and re.fullmatch(r"d[pn]\d+", other.lower()):
                    mim[other.lower()] = (names[plate.lower()], value, (w + dw) * (l + dw) * mult)
        else:
            continue
        a, b = names.get(a.lower(), a), names.get(b.lower(), b)
        if a in PLATES and b in PLATES:
            if a != b:
                mutual += value
                total["VXP"] += value
                total["VXN"] += value
            continue
        for plate, other in ((a, b), (b, a)):
            if plate in PLATES:
                total[plate] += value
                key = other.lower()
                if re.fullmatch(r"d[pn]\d+", key):
                    units.setdefault(key, {})
                    units[key][plate] = units[key].get(plate, 0.0) + value
    if mims == 0:
        raise ModelError("the netlist holds no MIM unit")
    if not units:
        raise ModelError("no bottom plate DP or DN couples to the top plates")
    cdac = cdac_units * kit.mim_cap_ff(unit_w, unit_l, cap_corner) * 1e-15
    for plate in PLATES:
        total[plate] += cdac
    return Plates(total, mutual, units, mim)


def mismatched(plates: Plates, rng) -> Plates:
    """One mismatch draw of every slope unit's MIM capacitance, with the kit's area law."""
    total = dict(plates.total)
    units = {net: dict(c) for net, c in plates.units.items()}
    for net, (plate, value, area) in sorted(plates.mim.items()):
        delta = value * kit.MIM["mismatch"] / math.sqrt(area) * rng.standard_normal()
        units[net][plate] += delta
        total[plate] += delta
    return Plates(total, plates.mutual, units, plates.mim)


# ---- Step weights ----------------------------------------------------------

@dataclass
class Weights:
    """Differential steps of one sign in level-shift LSB, and the common mode after each event."""
    steps:  list                     # 16 steps towards zero, each near 1
    common: list                     # after the shift and each step, in the same LSB
    lsb_v:  float                    # a quarter of the level shift


def weights(plates: Plates, sign: int, vref: float) -> Weights:
    """Follows the switching order: each event moves its units between the rails."""
    roles = schedule.role_map(sign)
    rails = {u.name: u.rail for u in roles.values()}
    towards = 1.0 if sign == 0 else -1.0
    diff, cm, moves = 0.0, 0.0, []
    for phase, switched in schedule.phases():
        dp = dn = 0.0
        for role in switched:
            unit = roles[role]
            volts = vref if rails[unit.name] == "VREFN" else -vref
            rails[unit.name] = "VREFP" if volts > 0 else "VREFN"
            p, n = plates.step(f"d{unit.side}{unit.index}", volts)
            dp, dn = dp + p, dn + n
        diff += dp - dn
        cm += (dp + dn) / 2
        moves.append((diff, cm))
    shift = -moves[0][0] * towards
    if not shift > 0:
        raise ModelError(f"the level shift of sign {sign} does not move the plates away from zero")
    lsb = shift / SHIFT_LSB
    steps = [(b[0] - a[0]) * towards / lsb for a, b in zip(moves, moves[1:])]
    if any(not s > 0 for s in steps):
        raise ModelError(f"a slope step of sign {sign} does not move towards zero")
    return Weights(steps, [c / lsb for _, c in moves], lsb)


# ---- Decision under the staircase -----------------------------------------

@dataclass
class Curve:
    """Decision tap after START against the residue of an ideal staircase, one direction."""
    residues: list
    taps:     list                   # inf where no decision came
    tap_ns:   float

    def __post_init__(self):
        if len(self.residues) != len(self.taps) or len(self.residues) < 2:
            raise ModelError("a decision curve needs two or more points, a tap for each residue")
        if any(b <= a for a, b in zip(self.residues, self.residues[1:])):
            raise ModelError("the curve's residues must rise")
        if any(math.isnan(t) for t in self.taps) or not self.tap_ns > 0:
            raise ModelError("the curve holds an unread decision or no tap delay")

    def ns(self, x: float) -> float:
        """Decision in ns after START; inf beyond the last decided residue."""
        r, t = self.residues, self.taps
        k = bisect.bisect_right(r, x)
        k = min(max(k, 1), len(r) - 1)
        a, b = t[k - 1], t[k]
        if math.isinf(b) and x >= r[k - 1]:
            return math.inf if x > r[k - 1] else a * self.tap_ns
        if math.isinf(a):
            return math.inf
        if a <= 0 or b <= 0:
            # decided at START on one side: no interpolation across that jump
            return (a if x - r[k - 1] < r[k] - x else b) * self.tap_ns
        return (a + (b - a) * (x - r[k - 1]) / (r[k] - r[k - 1])) * self.tap_ns


def curves(corner: str, source: Path = SOURCE) -> dict[int, Curve]:
    """The staircase bench's decision taps at a corner: sign 0 rises (up), sign 1 falls (down)."""
    try:
        table = tomllib.loads(Path(source).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"cannot read {source}: {error}") from None
    if corner not in table:
        raise ModelError(f"{source} has no decision curve at {corner}")
    entry = table[corner]
    try:
        return {0: Curve(list(entry["residues"]), [float(t) for t in entry["up"]], float(entry["tap_ns"])),
                1: Curve(list(entry["residues"]), [float(t) for t in entry["down"]], float(entry["tap_ns"]))}
    except KeyError as error:
        raise ModelError(f"{source} lacks {error} at {corner}") from None


# ---- Model -----------------------------------------------------------------

@dataclass
class Model:
    weights:   dict                  # sign -> Weights
    curves:    dict                  # sign -> Curve
    taps_ns:   list                  # tap k fires taps_ns[k - 1] after START
    last:      int                   # top code, the count of a residue beyond the range
    shift_ns:  dict = field(default_factory=lambda: {0: 0.0, 1: 0.0})    # decision, bench less curve
    capture_ns: dict = field(default_factory=lambda: {0: 0.0, 1: 0.0})   # decision to capture
    offset_lsb: float = 0.0          # comparator sees the difference plus this
    lead_ns:   float = 0.0           # a tap counts when it rose this long before the capture clock
    select:    int | None = None     # tap that raises DONE when it comes before last; its code is last

    def __post_init__(self):
        if not 1 <= self.last <= len(self.taps_ns):
            raise ModelError(f"L = {self.last} lies outside the {len(self.taps_ns)} taps")
        if self.select is not None and not 1 <= self.select <= self.last:
            raise ModelError(f"the DONE tap {self.select} lies outside 1 to the top code {self.last}")
        if any(b < a for a, b in zip(self.taps_ns, self.taps_ns[1:])):
            raise ModelError("the tap times must not fall")

    def crossing(self, residue: float, sign: int) -> tuple[int, float] | None:
        """Step during which the plates cross zero and the fraction of it climbed at the crossing;
        None below the range, (0, 0) beyond it."""
        w = self.weights[sign].steps
        climb = residue + SHIFT_LSB - self.offset_lsb * (1 if sign == 0 else -1)
        if climb <= 0:
            return None
        done = 0.0
        for k, step in enumerate(w, start=1):
            if climb <= done + step:
                return k, (climb - done) / step
            done += step
        return 0, 0.0

    def decision_ns(self, residue: float, sign: int) -> float | None:
        """Decision after START: the crossing step's own tap, then the comparator's delay after
        that step as the staircase gave it for the same fraction; None below the range, inf beyond."""
        found = self.crossing(residue, sign)
        if found is None:
            return None
        step, fraction = found
        if step == 0:
            return math.inf
        curve = self.curves[sign]
        at = curve.ns(step - 1 + fraction - SHIFT_LSB)
        if at <= 0:
            return None
        after = at - step * curve.tap_ns
        return self.taps_ns[step - 1] + after + self.shift_ns[sign]

    def code(self, residue: float, sign: int) -> int:
        """Captured count: taps fired when the capture clocks, clipped at the top code."""
        t = self.decision_ns(residue, sign)
        if t is None or t <= 0:
            return 0
        if self.select is not None and t >= self.taps_ns[self.select - 1]:
            return self.last
        at = min(t, self.taps_ns[self.last - 1]) + self.capture_ns[sign] - self.lead_ns
        return min(bisect.bisect_right(self.taps_ns, at), self.last)

    def edge(self, code: int, sign: int, low: float = -4.5, high: float = 13.0, tol: float = 1e-4) -> float | None:
        """Lowest residue that gives code or more, by bisection; None when none in low to high does."""
        if self.code(high, sign) < code:
            return None
        if self.code(low, sign) >= code:
            return low
        while high - low > tol:
            mid = (low + high) / 2
            if self.code(mid, sign) >= code:
                high = mid
            else:
                low = mid
        return (low + high) / 2


def linearity(m: Model, sign: int, low: float = -4.5, high: float = 13.0) -> tuple[dict[int, float], list[int]]:
    """Width of every code from the lowest non-zero one to L - 1, and the codes that no residue gives."""
    edges = {k: m.edge(k, sign, low, high) for k in range(1, m.last + 1)}
    if edges[1] is None or edges[1] <= low:
        raise ModelError(f"sign {sign}: the range does not begin inside {low:+g} to {high:+g} LSB")
    first = max(k for k in edges if edges[k] is not None and abs(edges[k] - edges[1]) < 1e-9)
    widths, gaps = {}, []
    for k in range(first, m.last + 1):
        upper = edges.get(k + 1) if k < m.last else None
        if k < m.last and upper is None:
            gaps.append(k)
            continue
        if k < m.last:
            widths[k] = upper - edges[k]
            if widths[k] <= 0:
                gaps.append(k)
        elif edges[k] is None:
            gaps.append(k)
    return widths, gaps


def uniform_taps(tap_ns: float, count: int = TAPS) -> list[float]:
    return [tap_ns * k for k in range(1, count + 1)]


# ---- Decision record -------------------------------------------------------

HEAD = """\
# ----------------------------------------------------------------------------
# decisions.toml   Decision taps of the staircase bench, dense form
# ----------------------------------------------------------------------------
# Generated by python3 -m daeslope.fine.model --record from the logs of
# {run}; not edited by hand.
"""


def read_staircase(log: str) -> tuple[float, dict[str, dict[float, float]]]:
    """Tap delay and the decision tap of every residue in each direction of a staircase bench log."""
    tap = re.search(r"^tap_ns = ([-+0-9.eE]+)\s*$", log, re.M)
    if tap is None:
        raise ModelError("the staircase log prints no tap_ns")
    found: dict[str, dict[float, float]] = {"up": {}, "down": {}}
    for m in re.finditer(r"^# (up|down) .*$", log, re.M):
        parsed = re.fullmatch(r"# (up|down) ([-+0-9.]+) LSB decides at tap (\S+)\s*", m[0])
        if parsed is None:
            raise ModelError(f"garbled decision line: {m[0]!r}")
        try:
            found[parsed[1]][float(parsed[2])] = float(parsed[3])
        except ValueError:
            raise ModelError(f"garbled decision line: {m[0]!r}") from None
    if not found["up"] or set(found["up"]) != set(found["down"]):
        raise ModelError("the staircase log lacks a direction, or the directions ran other residues")
    return float(tap[1]), found


def record(folder: Path, corners: list[str], run: str) -> str:
    """decisions.toml from a dense staircase run with one folder per corner."""
    lines = [HEAD.format(run=run)]
    for corner in corners:
        path = Path(folder) / corner / "command.log"
        try:
            tap, found = read_staircase(path.read_text())
        except OSError as error:
            raise ModelError(f"cannot read {path}: {error}") from None
        residues = sorted(found["up"])
        fmt = lambda v: "inf" if math.isinf(v) else f"{v:.4f}"
        lines += [f"[{corner}]", f"tap_ns   = {tap:.4f}",
                  "residues = [" + ", ".join(f"{r:g}" for r in residues) + "]",
                  "up       = [" + ", ".join(fmt(found["up"][r]) for r in residues) + "]",
                  "down     = [" + ", ".join(fmt(found["down"][r]) for r in residues) + "]", ""]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="model")
    parser.add_argument("--record", type=Path, required=True, help="folder of a dense staircase run")
    parser.add_argument("--corners", default="tt,ss_cold,ss_hot,ff_cold,ff_hot")
    parser.add_argument("--run", required=True, help="the run's name, for the file's head")
    args = parser.parse_args(argv)
    try:
        text = record(args.record, args.corners.split(","), args.run)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    SOURCE.write_text(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
