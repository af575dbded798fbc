# ----------------------------------------------------------------------------
# convert.py   Conversions of the extracted fine quantizer, one timing for all
# ----------------------------------------------------------------------------
# Each conversion takes one 50 ns period: the residue is sampled onto the
# top plates through an ideal switch that opens before SHIFT, EN rises the
# wake-up time before SHIFT, START follows SHIFT by the lead in which the
# top plates settle while the block holds its comparator, and a bench
# controller latches DONE: it drops EN at once, reads the code, and raises
# RST and drops SHIFT and START a little later. The first-stage CDAC is kit
# MIM units of the array's size on each top plate. VDDA, VDD and VREFP each
# have their own source, so the energy is split between them, and each
# conversion beyond the range also times the settling of the top plates
# from SHIFT.
#
# The full form, outside CI, first sets the LSB from the level shift and
# calibrates: it converts 11.125 LSB of each sign with DONE from the line's
# last tap, and a residue beyond the range with DONE from tap 30, which
# times the capture's latency (see Calibration). It then converts, for each
# sign, 0.5 LSB, a residue beyond the range, one in the top 1/32 LSB of the
# last bin, and 0.5 LSB of the other sign 50 ns after that top code (rule
# R1), which must give the code that 0.5 LSB of that sign gave first. The
# calibrate form runs the calibration alone, and daeslope/fine/last.toml
# keeps each point's L and top code from it. The short forms in CI run at
# the point's L from that table, with fewer conversions (see forms). The
# short form's transient is shared with the ramp bench at the same corner
# (see Shared transient).

from __future__ import annotations

import argparse
import fcntl
import hashlib
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

from daeslope import stdcell
from daeslope.fine import delay_line, staircase, top

# ---- Timing (ns) -----------------------------------------------------------
PERIOD_NS   = 50.0
EN_NS       = 1.0           # EN after the period starts
RST_LEAD_NS = 1.0           # RST falls this long before SHIFT
OPEN_NS     = 0.5           # the residue switch opens this long before SHIFT
READ_NS     = 2.5           # the code is read this long after DONE
LATCH_NS    = 3.0           # the controller raises RST this long after DONE
CLEAR_NS    = 3.5           # the controller forgets DONE
EDGE_NS     = 0.02
STEP_NS     = 0.1           # largest time step
SIM_TIMEOUT = 3600

# KLU runs the extracted block over twice as fast as Sparse 1.3. With its
# default pivot tolerance the operating point at ff_cold is not found, and
# at tt its Newton needs more than the default 100 iterations. The default
# charge tolerance of 1e-14 C leaves the 0.1 ns step in charge of the taps'
# edges, which then come about 5 % late at ss_cold.
SOLVER      = ".option klu itl1=500 pivrel=0.1 chgtol=1e-15"

# ---- Residues (LSB) --------------------------------------------------------
CAL_RES     = 11.125
HALF_RES    = 0.5
TOP_RES     = 12.0 - 1.0 / 64
BEYOND_RES  = 13.0          # in the LSB of the level shift (full form)
BEYOND_VDD  = 14.0          # in VDD / 1060: at least 12.8 of the largest LSB extracted, 9 % over it
SHIFT_LSB   = staircase.SHIFT_LSB
SETTLE_LSB  = 0.1           # top plates settled within this of their value at START
TAPS        = delay_line.taps()
MAX_LAST    = TAPS          # the last tap that LAST selects
LAST_TABLE  = Path(__file__).with_name("last.toml")
PROBE_LAST  = 30            # DONE tap of the calibration's beyond-range conversion
SLOPE_TAPS  = (2, 16)       # tap 1 holds the chain's input gate
CAPTURE_TAP = 18            # from here to the tap before L


class ConvertError(ValueError):
    pass


@dataclass(frozen=True)
class Conversion:
    sign:    int            # 0: negative residue, decided as the plates rise
    residue: float          # LSB on the expected side; negative is the wrong side


@dataclass
class Result:
    conversion:  Conversion
    shift_ns:    float
    done_ns:     float
    code:        int
    lsb_mv:      float                  # a quarter of this conversion's level shift
    residue:     float                  # sampled, in that LSB
    energy_pj:   float                  # EN to EN one period later
    phases_pj:   tuple                  # EN to SHIFT, to START, to DONE, to the period's end
    delay_tap:   float | None           # comparator delay after the crossing step, 0.5 LSB only
    supplies_pj: tuple = ()             # VDDA, VDD and VREFP over the window of energy_pj
    settle_ns:   float | None = None    # SHIFT to settled top plates, beyond the range only
    taps_ns:     tuple = ()             # each tap's rise, beyond the range only

    @property
    def conversion_ns(self) -> float:
        return self.done_ns - self.shift_ns


# ---- Timing ----------------------------------------------------------------

@dataclass(frozen=True)
class Timing:
    wake_ns:  float         # EN to SHIFT
    lead_ns:  float         # SHIFT to START

    def shift(self, k: int) -> float:
        return k * PERIOD_NS + EN_NS + self.wake_ns

    def start(self, k: int) -> float:
        return self.shift(k) + self.lead_ns

    def en(self, k: int) -> float:
        return k * PERIOD_NS + EN_NS

    @property
    def settle_limit_ns(self) -> float:
        # The band is taken about the value at START, so a last exit within
        # the final time step before START means that the plates still moved.
        return self.lead_ns - STEP_NS


def beyond(conversion: Conversion) -> bool:
    return conversion.residue > 12.0


def windows(timing: Timing, count: int) -> dict[str, list[tuple[float, float]]]:
    """On intervals of each control window, one per period; the controller ends them at DONE."""
    w: dict[str, list[tuple[float, float]]] = {n: [] for n in ("clr", "rst", "en", "shift", "start", "sample")}
    for k in range(count):
        t0, end = k * PERIOD_NS, (k + 1) * PERIOD_NS
        w["clr"].append((t0, t0 + CLEAR_NS))
        w["rst"].append((t0, timing.shift(k) - RST_LEAD_NS))
        w["sample"].append((t0 + 0.2, timing.shift(k) - OPEN_NS))
        w["en"].append((timing.en(k), end))
        w["shift"].append((timing.shift(k), end))
        w["start"].append((timing.start(k), end))
    if timing.shift(0) - RST_LEAD_NS <= CLEAR_NS or timing.shift(0) - OPEN_NS <= 0.2 + EDGE_NS:
        raise ConvertError("the wake-up is too short for the reset and the sampling ahead of SHIFT")
    return w


def pwl(intervals: list[tuple[float, float]], high: str = "1") -> str:
    """A window source, low outside the intervals; one that opens at zero starts high."""
    points = []
    for on, off in intervals:
        if on <= 0:
            points += ["0", high]
        else:
            points += (["0", "0"] if not points else []) + [f"{on:.4f}n", "0", f"{on + EDGE_NS:.4f}n", high]
        points += [f"{off:.4f}n", high, f"{off + EDGE_NS:.4f}n", "0"]
    return "pwl(" + " ".join(points) + ")"


def steps(values: list[tuple[float, str]]) -> str:
    """A source that takes each value from its time on, with short edges."""
    points = ["0", values[0][1]]
    for (t, v), (_, before) in zip(values[1:], values):
        points += [f"{t:.4f}n", before, f"{t + EDGE_NS:.4f}n", v]
    return "pwl(" + " ".join(points) + ")"


def last_bits(last: int) -> list[int]:
    """LAST0 first, as the delay line decodes it."""
    try:
        code = delay_line.last_code(last)
    except stdcell.BlockError as error:
        raise ConvertError(str(error)) from None
    return [code >> i & 1 for i in range(delay_line.last_bits())]


# ---- Level shift ---------------------------------------------------------

def lsb_deck(header: str, netlist: str, vdd: float, cdac: Cdac) -> str:
    """The level shift of each sign with the comparator on, as in a conversion, and a quarter of it."""
    lines = [
        "* convert: level shift of each sign, 4 LSB",
        header.rstrip(), netlist.rstrip(),
        *supplies(vdd),
        *cdac.lines(),
        f"vcm   cm    0 {vdd / 2}",
        "ssp   vxp cm w_sample 0 swm", "ssn   vxn cm w_sample 0 swm", SWITCH,
        f"vw    w_sample 0 {pwl([(0.0, 0.5)])}",
        f"vshf  shift 0 {pwl([(1.0, 3.0), (5.0, 7.0)], str(vdd))}",
        f"vsgn  sign  0 {pwl([(4.0, 8.0)], str(vdd))}",
        "vrst  rst   0 0", f"ven   en    0 {vdd}", "vsta  start 0 0",
        *[f"vl{i}   last{i} 0 {vdd}" for i in range(delay_line.last_bits())],
        dut(), SOLVER,
        ".control", f"tran {STEP_NS}n 8n", "let vd = v(vxp) - v(vxn)",
    ]
    for sign, (t_on, t_off) in enumerate(((1.0, 3.0), (5.0, 7.0))):
        lines += [f"meas tran pre_{sign} find vd at={t_on - 0.1}n", f"meas tran post_{sign} find vd at={t_off - 0.1}n",
                  f"echo \"LEVEL_SHIFT {sign} pre $&pre_{sign} post $&post_{sign}\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def tagged(log: str, tag: str, pattern: str, what: str) -> list[re.Match]:
    """Every line of the log that starts with tag, parsed by pattern; a garbled one raises."""
    found = []
    for m in re.finditer(rf"^{tag} .*$", log, re.M):
        parsed = re.match(pattern, m[0])
        if parsed is None:
            raise ConvertError(f"garbled {what} line: {m[0]!r}")
        found.append(parsed)
    return found


def read_lsb(log: str) -> dict[int, float]:
    """The LSB in volts of each sign, a quarter of its level shift; a wrong sense raises."""
    found = {}
    for parsed in tagged(log, "LEVEL_SHIFT", rf"^LEVEL_SHIFT ([01]) pre {NUMBER} post {NUMBER}\s*$", "level-shift"):
        sign, step = int(parsed[1]), float(parsed[3]) - float(parsed[2])
        if step * (1 if sign == 0 else -1) >= 0:
            raise ConvertError(f"the level shift of sign {sign} moved the plates {step * 1e3:+.3f} mV, "
                               f"towards zero")
        found[sign] = abs(step) / SHIFT_LSB
    if sorted(found) != [0, 1]:
        raise ConvertError("the level shift of a sign printed nothing")
    return found


# ---- Deck ------------------------------------------------------------------

SWITCH = ".model swm sw(vt=0.5 vh=0.05 ron=10 roff=1e14)"
WAVES  = "waves.raw"

# waveforms written for the ramp bench's own measures, and those kept in
# memory for the deck's; keeping no others shortens a run by about 7 %.
# The capture clock is a net of the flat extraction only: the schematic
# keeps it inside the capture block, so a schematic run writes none.
CLOCK    = "xcc_ck"
SAVED    = ["v(vxp)", "v(vxn)", "v(done)", "v(start)", "v(xq.cmp)", f"v(xq.{CLOCK})",
            *[f"v(t{k})" for k in range(1, TAPS + 1)],
            *[f"v(xq.tap{k})" for k in range(1, TAPS + 1)]]
SOURCES  = ("vdda", "vdd", "vrefp")
MEASURED = [*SAVED, *[f"{kind}({source})" for kind in "vi" for source in (*SOURCES, "vrefn")]]


# ---- Supplies and energy ---------------------------------------------------

def supplies(vdd: float) -> list[str]:
    """VDDA, VDD and VREFP each from a source of its own, all at the bench's supply."""
    return [f"{source:5s} {source:5s} 0 {vdd}" for source in SOURCES] + ["vrefn vrefn 0 0"]


def power_lines() -> list[str]:
    """Power delivered by each source, and by all four."""
    lines = [f"let p_{source} = -v({source})*i({source})" for source in SOURCES]
    return lines + ["let p_all = " + " + ".join(f"p_{source}" for source in SOURCES) + " - v(vrefn)*i(vrefn)"]


def energy_lines(k: int, begin_ns: float, end_ns: float) -> list[str]:
    """Energy of all sources and of each over one window, echoed on one ENERGY line."""
    window = f"from={begin_ns:.4f}n to={end_ns:.4f}n"
    lines = [f"meas tran e_{k} integ p_all {window}"]
    lines += [f"meas tran e{source}_{k} integ p_{source} {window}" for source in SOURCES]
    split = " ".join(f"{source} $&e{source}_{k}" for source in SOURCES)
    return lines + [f"echo \"ENERGY {k} total $&e_{k} {split}\""]


def settle_lines(k: int, shift_ns: float, start_ns: float) -> list[str]:
    """Last time after SHIFT at which the plates leave the band about their value at START, echoed
    on one SETTLE line. The band is in the conversion's own LSB, from vpre and vpost."""
    return [
        f"meas tran vst_{k} find vd at={start_ns:.4f}n",
        f"let dv_{k} = abs(vd - vst_{k}) * {SHIFT_LSB} / abs(vpost_{k} - vpre_{k})",
        f"meas tran st_{k} when dv_{k}={SETTLE_LSB} cross=LAST from={shift_ns:.4f}n to={start_ns:.4f}n",
        f"echo \"SETTLE {k} at $&st_{k}\"",
        f"unlet dv_{k}",
    ]


def read_energy(log: str) -> dict[int, tuple[float, ...]]:
    """Total, VDDA, VDD and VREFP energy (J) of each ENERGY line; a garbled line, or a split that
    does not add up to its total, raises."""
    found = {}
    pattern = rf"^ENERGY (\d+) total {NUMBER} " + " ".join(f"{source} {NUMBER}" for source in SOURCES) + r"\s*$"
    for parsed in tagged(log, "ENERGY", pattern, "energy"):
        total, *split = (float(v) for v in parsed.groups()[1:])
        # echo prints six digits, so each term may be off by 5e-6 of itself
        if abs(sum(split) - total) > 1e-5 * sum(abs(v) for v in (total, *split)):
            raise ConvertError(f"conversion {parsed[1]}: VDDA, VDD and VREFP give {sum(split) * 1e12:.4f} pJ, "
                               f"not the total of {total * 1e12:.4f} pJ")
        found[int(parsed[1])] = (total, *split)
    return found


def read_settle(log: str) -> dict[int, float]:
    """Time (s) of each SETTLE line; a garbled line raises."""
    return {int(parsed[1]): float(parsed[2])
            for parsed in tagged(log, "SETTLE", rf"^SETTLE (\d+) at {NUMBER}\s*$", "settling")}


@dataclass(frozen=True)
class Cdac:
    """The first stage's share of each top plate, from the sizing."""
    units:  int             # first-stage units on each top plate
    side:   int             # every unit on a top plate, the array's too
    w_um:   float
    l_um:   float

    def lines(self) -> list[str]:
        size = f"w={self.w_um:g} l={self.l_um:g} m={self.units}"
        return ["* first-stage CDAC: kit MIM units of the array's size, bottom plates held",
                f"xcdp  vxp 0 sky130_fd_pr__cap_mim_m3_1 {size}",
                f"xcdn  vxn 0 sky130_fd_pr__cap_mim_m3_1 {size}"]


def dut() -> str:
    """The fine quantizer in its port order, VSS on ground."""
    return "xq " + " ".join("0" if p == "VSS" else p.lower() for p in top.PORTS) + " fine_quantizer"


def controller(vdd: float) -> list[str]:
    """The bench controller from DONE and the windows to ENX, RSTX, SHIFTX and STARTX."""
    half = vdd / 2
    return [
        f"* bench controller: q latches DONE until the next period, qd is q {LATCH_NS} ns later",
        f"bq    q 0 v = (v(done) > {half}) || ((v(qd) > 0.5) && (v(w_clr) < 0.5))",
        "* q charges cqt at 1 V/ns and a switch empties it while q is low. A T-line",
        "* delay here lets KLU and Sparse drift apart by picoseconds.",
        "gqt   0 qt q 0 1m",
        "cqt   qt 0 1p",
        "sqt   qt 0 0 q swq",
        ".model swq sw(vt=-0.5 vh=0.05 ron=10 roff=1e14)",
        f"bqd   qd 0 v = v(qt) > {LATCH_NS}",
        f"ben   enx 0 v = {vdd}*((v(w_en) > 0.5) && (v(q) < 0.5))",
        f"brst  rstx 0 v = {vdd}*((v(w_rst) > 0.5) || (v(qd) > 0.5))",
        f"bshf  shiftx 0 v = {vdd}*((v(w_shift) > 0.5) && (v(qd) < 0.5))",
        f"bsta  startx 0 v = {vdd}*((v(w_start) > 0.5) && (v(qd) < 0.5))",
    ]


def deck(header: str, netlist: str, vdd: float, timing: Timing, cdac: Cdac, conversions: list[Conversion],
         last: int | list[int], lsb: dict[int, float], waves: bool = False) -> str:
    """One transient that runs the conversions a period apart, and the measures of each; with waves
    it also writes the waveforms that the ramp bench reads."""
    if not conversions:
        raise ConvertError("no conversion to run")
    count = len(conversions)
    w = windows(timing, count)
    half = vdd / 2
    # sampled differential residue: negative for sign 0
    vd = [(k * PERIOD_NS + 0.1, f"{(-1 if c.sign == 0 else 1) * c.residue * lsb[c.sign] / 2:.6e}")
          for k, c in enumerate(conversions)]
    sign = [(k * PERIOD_NS + 0.1, f"{vdd if c.sign else 0}") for k, c in enumerate(conversions)]
    end = count * PERIOD_NS + EN_NS + 0.5
    lines = [
        "* convert: fine quantizer conversions, one period each",
        header.rstrip(), netlist.rstrip(),
        *supplies(vdd),
        *cdac.lines(),
        "* residue and its ideal switch",
        f"vcm   cm    0 {half}",
        f"vrp   sp    cm {steps([(0.0, '0')] + vd)}",
        f"vrn   cm    sn {steps([(0.0, '0')] + vd)}",
        "ssp   vxp sp w_sample 0 swm", "ssn   vxn sn w_sample 0 swm", SWITCH,
        "* windows of the plan's timing, 0 to 1 V",
    ]
    for name, intervals in w.items():
        lines.append(f"vw_{name} w_{name} 0 {pwl(intervals)}")
    lines += controller(vdd)
    for net in ("en", "rst", "shift", "start"):
        lines += [f"r{net} {net}x {net} 1k", f"c{net} {net} 0 10f"]
    lines.append(f"vsgn  sign 0 {steps([(0.0, '0')] + sign)}")
    selects = [last] * count if isinstance(last, int) else list(last)
    if len(selects) != count:
        raise ConvertError(f"{len(selects)} DONE taps for {count} conversions")
    if len(set(selects)) == 1:
        for i, bit in enumerate(last_bits(selects[0])):
            lines.append(f"vl{i}   last{i} 0 {vdd if bit else 0}")
    else:
        # LAST changes while RST holds the line, a period at a time
        bits = [last_bits(select) for select in selects]
        for i in range(len(bits[0])):
            changes = [(k * PERIOD_NS + 0.1, f"{vdd if b[i] else 0}") for k, b in enumerate(bits)]
            lines.append(f"vl{i}   last{i} 0 {steps([(0.0, changes[0][1])] + changes[1:])}")
    lines += [
        dut(),
        SOLVER,
        ".control",
        "set filetype=binary",
        "save " + " ".join(v for v in MEASURED if waves or CLOCK not in v),
        f"tran {STEP_NS}n {end:.4f}n",
        *power_lines(),
        "let vd = v(vxp) - v(vxn)",
    ]
    for k, c in enumerate(conversions):
        t0, ts, tst, ten = k * PERIOD_NS, timing.shift(k), timing.start(k), timing.en(k)
        lines += [
            f"meas tran td_{k} when v(done)={half} rise=1 from={t0:.4f}n to={t0 + PERIOD_NS:.4f}n",
            f"meas tran vpre_{k} find vd at={ts - 0.05:.4f}n",
            f"meas tran vpost_{k} find vd at={tst - 0.05:.4f}n",
            *energy_lines(k, ten, ten + PERIOD_NS),
            f"meas tran ew_{k} integ p_all from={ten:.4f}n to={ts:.4f}n",
            f"meas tran el_{k} integ p_all from={ts:.4f}n to={tst:.4f}n",
            f"meas tran es_{k} integ p_all from={tst:.4f}n to=$&td_{k}",
            f"meas tran er_{k} integ p_all from=$&td_{k} to={ten + PERIOD_NS:.4f}n",
            f"let tr_{k} = td_{k} + {READ_NS}e-9",
        ]
        for j in range(1, TAPS + 1):
            lines.append(f"meas tran q{j}_{k} find v(t{j}) at=tr_{k}")
        lines.append(f"let code_{k} = " + " + ".join(f"(q{j}_{k} gt {half})" for j in range(1, TAPS + 1)))
        if beyond(c):
            lines += settle_lines(k, ts, tst)
            window = f"from={tst:.4f}n to={t0 + PERIOD_NS:.4f}n"
            lines += [f"meas tran tt{j}_{k} when v(xq.tap{j})={half} rise=1 {window}"
                      for j in range(1, selects[k] + 1)]
            lines.append(f"echo \"TAPS {k} " + " ".join(f"$&tt{j}_{k}" for j in range(1, selects[k] + 1)) + "\"")
        lines.append(f"echo \"CONVERSION {k} shift {ts:.4f} done $&td_{k} code $&code_{k} vpre $&vpre_{k} vpost $&vpost_{k} "
                     f"energy $&e_{k} phases $&ew_{k} $&el_{k} $&es_{k} $&er_{k}\"")
        if abs(c.residue - HALF_RES) < 1e-9:
            edge = "rise" if c.sign == 0 else "fall"
            step = staircase.crossing_step(c.residue)
            window = f"from={t0:.4f}n to={t0 + PERIOD_NS:.4f}n"
            lines += [
                f"meas tran tc_{k} when v(xq.cmp)={half} {edge}=1 from={tst:.4f}n to={t0 + PERIOD_NS:.4f}n",
                f"meas tran tk_{k} when v(xq.tap{step})={half} rise=1 {window}",
                f"meas tran t1_{k} when v(xq.tap1)={half} rise=1 {window}",
                f"meas tran t16_{k} when v(xq.tap16)={half} rise=1 {window}",
                f"echo \"DECISION {k} cmp $&tc_{k} step $&tk_{k} tap1 $&t1_{k} tap16 $&t16_{k}\"",
            ]
    lines += [*([f"write {WAVES} " + " ".join(SAVED)] if waves else []), ".endc", ".end", ""]
    return "\n".join(lines)


# ---- Reading ---------------------------------------------------------------

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def number_list(text: str, what: str) -> list[float]:
    try:
        return [float(v) for v in text.split()]
    except ValueError:
        raise ConvertError(f"garbled {what}: {text[:80]!r}") from None


def read(log: str, conversions: list[Conversion]) -> list[Result]:
    """The result of each conversion; a missing, failed or garbled measure raises."""
    if re.search(r"^\s*Error|failed", log, re.M | re.I):
        raise ConvertError("a measure failed or ngspice reported an error (see the log)")
    found = {}
    pattern = (rf"^CONVERSION (\d+) shift {NUMBER} done {NUMBER} code {NUMBER} vpre {NUMBER} vpost {NUMBER} energy {NUMBER} "
               rf"phases {NUMBER} {NUMBER} {NUMBER} {NUMBER}\s*$")
    for parsed in tagged(log, "CONVERSION", pattern, "conversion"):
        found[int(parsed[1])] = [float(v) for v in parsed.groups()[1:]]
    energies, settles = read_energy(log), read_settle(log)
    delays = {int(parsed[1]): [float(v) for v in parsed.groups()[1:]]
              for parsed in tagged(log, "DECISION", rf"^DECISION (\d+) cmp {NUMBER} step {NUMBER} tap1 {NUMBER} "
                                                    rf"tap16 {NUMBER}\s*$", "delay")}
    taps = {int(parsed[1]): number_list(parsed[2], f"taps of conversion {parsed[1]}")
            for parsed in tagged(log, "TAPS", r"^TAPS (\d+) (\S+(?: \S+)*)\s*$", "taps")}
    results = []
    for k, c in enumerate(conversions):
        if k not in found:
            raise ConvertError(f"conversion {k} printed no result")
        shift, done, code, vpre, vpost, energy, *phases = found[k]
        shift *= 1e-9
        if k not in energies:
            raise ConvertError(f"conversion {k} printed no energy of each supply")
        if abs(energies[k][0] - energy) > 1e-9 * abs(energy):
            raise ConvertError(f"conversion {k}: the energy line's total {energies[k][0]!r} is not the "
                               f"conversion's {energy!r}")
        settle, tap_times = None, ()
        if beyond(c):
            if k not in taps:
                raise ConvertError(f"conversion {k} printed no tap times")
            tap_times = tuple(t * 1e9 for t in taps[k])
            if any(b <= a for a, b in zip(tap_times, tap_times[1:])):
                raise ConvertError(f"conversion {k}: the tap times are out of order")
            if k not in settles:
                raise ConvertError(f"conversion {k} printed no settling of the top plates")
            if not shift < settles[k] < done:
                raise ConvertError(f"conversion {k}: the top plates settled at {settles[k] * 1e9:.3f} ns, "
                                   f"not between SHIFT and DONE")
            settle = (settles[k] - shift) * 1e9
        if not shift < done < (k + 1) * PERIOD_NS * 1e-9:
            raise ConvertError(f"conversion {k}: DONE at {done * 1e9:.3f} ns is not inside its period")
        if code != round(code) or not 0 <= code <= TAPS:
            raise ConvertError(f"conversion {k}: code {code} is no count of taps")
        step = vpost - vpre
        if step * (1 if c.sign == 0 else -1) >= 0:
            raise ConvertError(f"conversion {k}: the level shift moved the plates {step * 1e3:+.3f} mV, "
                               f"towards zero for sign {c.sign}")
        lsb = abs(step) / SHIFT_LSB
        residue = (-1 if c.sign == 0 else 1) * vpre / lsb
        delay = None
        if abs(c.residue - HALF_RES) < 1e-9:
            if k not in delays:
                raise ConvertError(f"conversion {k} printed no comparator delay")
            cmp, at_step, tap1, tap16 = delays[k]
            tap = (tap16 - tap1) / 15
            if tap <= 0:
                raise ConvertError(f"conversion {k}: taps 1 and 16 out of order")
            delay = (cmp - at_step) / tap
        results.append(Result(c, shift * 1e9, done * 1e9, round(code), lsb * 1e3, residue, energy * 1e12,
                              tuple(p * 1e12 for p in phases), delay,
                              tuple(e * 1e12 for e in energies[k][1:]), settle, tap_times))
    return results


def tap_agreement(times_ns: tuple, last: int) -> tuple[float, float, float]:
    """Mean slope tap (2 to 16), mean capture tap (18 to the tap before L), and how far the second
    departs from the first, in magnitude."""
    if len(times_ns) < last or last < CAPTURE_TAP + 1:
        raise ConvertError(f"{len(times_ns)} tap times for L = {last}: no capture tap to compare")
    gaps = [b - a for a, b in zip(times_ns, times_ns[1:])]       # gaps[j - 2] is tap j
    slope = gaps[SLOPE_TAPS[0] - 2:SLOPE_TAPS[1] - 1]
    capture = gaps[CAPTURE_TAP - 2:last - 2]
    slope_ns, capture_ns = sum(slope) / len(slope), sum(capture) / len(capture)
    return slope_ns, capture_ns, abs(capture_ns / slope_ns - 1)


# ---- L of each corner --------------------------------------------------------
# Each part sets L from its own calibration (plan 3.3). The calibrate form
# finds it at a corner, and last.toml keeps it for the short forms.

def read_last_table(path: Path = LAST_TABLE) -> dict[str, Part]:
    """Each calibrated point's L and top code; a point is a corner, or CORNER_vdd_V away from its
    own supply."""
    import tomllib

    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConvertError(f"cannot read {path}: {error}") from None
    lasts, tops = table.get("last"), table.get("top")
    if not isinstance(lasts, dict) or not lasts or not isinstance(tops, dict):
        raise ConvertError(f"{path} has no [last] and [top] tables")
    if set(lasts) != set(tops):
        raise ConvertError(f"{path}: [last] and [top] name other points")
    found = {}
    for point, last in lasts.items():
        top = tops[point]
        if not isinstance(last, int) or not delay_line.FIRST_LAST <= last <= MAX_LAST:
            raise ConvertError(f"{path}: L = {last!r} at {point} is outside {delay_line.FIRST_LAST} to {MAX_LAST}")
        if not isinstance(top, int) or not last <= top <= MAX_LAST:
            raise ConvertError(f"{path}: top code {top!r} at {point} is outside {last} to {MAX_LAST}")
        found[point] = Part(last, top)
    return found


def point_name(corner: str, vdd: float, own: float | None) -> str:
    """The table's name for a run: the corner at its own supply, else the corner and the supply."""
    return corner if own is not None and abs(own - vdd) < 1e-9 else f"{corner}_vdd_{vdd:g}"


def run_point(corner: str, vdd: float, own: float | None, folder: Path) -> str:
    """The point of a sign-off run: its folder's name, which sign-off gives as the corner or as the
    corner and the supply; a crossing has no own supply in the specification to tell them by."""
    name = Path(folder).name
    if own is None and name in (corner, f"{corner}_vdd_{vdd:g}"):
        return name
    return point_name(corner, vdd, own)


def corner_last(point: str, path: Path = LAST_TABLE) -> Part:
    table = read_last_table(path)
    if point not in table:
        raise ConvertError(f"{path} holds no L for {point}: run the calibrate form there")
    return table[point]


def write_last_table(runs: Path, path: Path = LAST_TABLE) -> dict[str, Part]:
    """Merge the L and top code that the calibrate bench printed at each point (RUNS/POINT/command.log)
    into the table."""
    found = {}
    for log in sorted(Path(runs).glob("*/command.log")):
        text = log.read_text(errors="replace")
        lasts = re.findall(r"^last_tap = (\d+)\s*$", text, re.M)
        tops = re.findall(r"^top_code = (\d+)\s*$", text, re.M)
        if len(lasts) != 1 or len(tops) != 1 or not re.search(r"^# form calibrate;", text, re.M):
            raise ConvertError(f"{log} is no calibrate run with one last_tap and one top_code line")
        found[log.parent.name] = Part(int(lasts[0]), int(tops[0]))
    if not found:
        raise ConvertError(f"{runs} holds no POINT/command.log of the calibrate bench")
    for point, part in found.items():
        if not delay_line.FIRST_LAST <= part.last <= part.top <= MAX_LAST:
            raise ConvertError(f"{runs}/{point}: L = {part.last} and top code {part.top} do not lie in order "
                               f"within {delay_line.FIRST_LAST} to {MAX_LAST}")
    table = read_last_table(path) if Path(path).exists() else {}
    table |= found
    clipped = sorted(point for point, part in table.items() if part.top == MAX_LAST)
    # a point such as ss_cold_vdd_1.8 holds a dot, so every key is quoted
    width = max(len(c) for c in table) + 2
    key = lambda point: f'"{point}"'.ljust(width)
    lines = ["# last.toml   L and top code of each point, from the calibrate form of the convert bench",
             "# Generated by python3 -m daeslope.fine.convert --write-last RUNS; not edited by hand.",
             *([f"# Top code clipped at the line's last tap: {', '.join(clipped)}."] if clipped else []),
             "", "[last]", *[f"{key(p)} = {table[p].last}" for p in table],
             "", "[top]", *[f"{key(p)} = {table[p].top}" for p in table]]
    text = "\n".join(lines) + "\n"
    staged = Path(path).with_suffix(".new")
    staged.write_text(text)
    try:
        if read_last_table(staged) != table:
            raise ConvertError(f"{staged} does not read back as the table written")
    except ConvertError:
        staged.unlink()
        raise
    staged.replace(path)
    return table


# ---- Forms -----------------------------------------------------------------
# A form is its conversions, the pairs (second, reference) whose codes must
# agree, whether a calibration run sets L first, and whether a level-shift
# run sets the LSB of the residues first (else VDD / 1060, the units of a
# side). The short form, in CI, runs at the corner's L from last.toml;
# there a residue beyond the range raises DONE at tap L, the latest of any
# residue, and gives the top code. Its first conversion is the ramp bench's
# anchor of sign 1, and its long conversion gives the ramp bench the drawn
# taps and the bench its tap agreement.

@dataclass(frozen=True)
class Form:
    conversions: tuple
    pairs:       tuple          # (second conversion, its reference)
    calibrate:   bool
    exact:       bool


def forms() -> dict[str, Form]:
    half = lambda s: Conversion(s, HALF_RES)
    top = lambda s: Conversion(s, TOP_RES)
    beyond = lambda s: Conversion(s, BEYOND_RES)
    far = lambda s: Conversion(s, BEYOND_VDD)
    return {
        "short":     Form((half(1), far(0), half(1)), ((2, 0),), False, False),
        "energy":    Form((far(0),), (), False, False),
        "calibrate": Form((Conversion(0, CAL_RES), Conversion(1, CAL_RES), beyond(0)), (), False, True),
        "full":   Form((half(0), half(1), beyond(0), top(0), half(1), beyond(1), top(1), half(0)),
                       ((4, 1), (7, 0)), True, True),
    }


# ---- Expected codes --------------------------------------------------------
# Every conversion knows the codes it may give. A residue beyond the range
# must give the part's top code, a second conversion its reference's code,
# and any residue inside the range a code below the top code: zero means
# that the comparator decided at START, and the top code below the top bin
# that it never did.

def expected(conversion: Conversion, top: int) -> tuple[int, int]:
    """Lowest and highest code that a conversion may give, with the part's top code. The top code
    is counted when DONE from tap L clocks the capture; its latency is measured at another DONE tap,
    so it may land one tap either side."""
    if beyond(conversion):
        return top - 1, min(top + 1, MAX_LAST)
    if conversion.residue >= 11.0:
        return 1, min(top + 1, MAX_LAST)
    return 1, top - 1


def wrong_codes(results: list[Result], form: Form, top: int) -> list[str]:
    """Every conversion that gave a code it must not give, named with its residue."""
    wrong = []
    for k, r in enumerate(results):
        low, high = expected(r.conversion, top)
        if not low <= r.code <= high:
            span = f"{low}" if low == high else f"{low} to {high}"
            why = "decided at START" if r.code == 0 else "decided early" if r.code < low else "never decided"
            wrong.append(f"conversion {k} (sign {r.conversion.sign}, {r.conversion.residue:g} LSB) gave code "
                         f"{r.code}, expected {span} ({why})")
    for a, b in form.pairs:
        if results[a].code != results[b].code:
            wrong.append(f"conversion {a} (second, sign {results[a].conversion.sign}) gave code {results[a].code}, "
                         f"expected {results[b].code}, the code of conversion {b}")
    return wrong


def unsettled(results: list[Result], timing: Timing) -> list[str]:
    """Every conversion whose top plates were still moving when START rose."""
    return [f"conversion {k} (sign {r.conversion.sign}, {r.conversion.residue:g} LSB): the top plates settled "
            f"{r.settle_ns:.3f} ns after SHIFT, past the limit of {timing.settle_limit_ns:.3f} ns"
            for k, r in enumerate(results) if r.settle_ns is not None and r.settle_ns > timing.settle_limit_ns]


def own_vdd(corner: str, limits: Path = Path("signoff/fine.limits.toml")) -> float | None:
    """The supply of a corner of the specification, or None for another corner."""
    import tomllib

    try:
        table = tomllib.loads(limits.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConvertError(f"cannot read {limits}: {error}") from None
    return next((float(c["vdd"]) for c in table.get("corner", []) if c.get("name") == corner), None)


def summary(results: list[Result], form: Form, part: Part) -> dict[str, str]:
    """The bench's figures: the worst conversion time, the worst energy and its split between the
    supplies, the slowest settling of the top plates beyond the range, the delay at 0.5 LSB of each
    sign that ran it first, and whether each second conversion gave its reference's code."""
    if len(results) != len(form.conversions):
        raise ConvertError(f"{len(results)} results for {len(form.conversions)} conversions")
    if form == forms()["calibrate"]:
        return calibration_summary(results)
    long = [r for r in results if r.conversion.residue > 11]
    if not long:
        raise ConvertError("no conversion in the top bin or beyond the range")
    out = {"last_tap": str(part.last), "top_code": str(part.top)}
    worst = max(results, key=lambda r: r.energy_pj)
    out["conversion_ns"] = f"{max(r.conversion_ns for r in long):.4f}"
    out["energy_pj"] = f"{worst.energy_pj:.4f}"
    if len(worst.supplies_pj) != len(SOURCES):
        raise ConvertError(f"conversion {results.index(worst)} has no energy of each supply")
    for source, value in zip(SOURCES, worst.supplies_pj):
        out[f"energy_{source}_pj"] = f"{value:.4f}"
    for name, value in zip(("wake", "lead", "slope", "after"), worst.phases_pj):
        out[f"energy_pj_{name}"] = f"{value:.4f}"
    settled = [r.settle_ns for r in results if beyond(r.conversion)]
    if not settled or None in settled:
        raise ConvertError("a conversion beyond the range has no settling of the top plates")
    out["plate_settle_ns"] = f"{max(settled):.4f}"
    slope_ns, capture_ns, agree = max((tap_agreement(r.taps_ns, part.last) for r in results if beyond(r.conversion)),
                                      key=lambda found: found[2])
    out |= {"slope_tap_ns": f"{slope_ns:.5f}", "capture_tap_ns": f"{capture_ns:.5f}", "tap_agree": f"{agree:.5f}"}
    for k, r in enumerate(results):
        if r.delay_tap is not None and f"delay_tap_{r.conversion.sign}" not in out:
            out[f"delay_tap_{r.conversion.sign}"] = f"{r.delay_tap:.4f}"
    if form.pairs:
        agree = [results[a].code == results[b].code for a, b in form.pairs]
        for (a, b), ok in zip(form.pairs, agree):
            out[f"second_code_{a}"] = str(results[a].code)
            out[f"reference_code_{b}"] = str(results[b].code)
        out["second_ok"] = "1" if all(agree) else "0"
    return out


# ---- Calibration -------------------------------------------------------------

@dataclass(frozen=True)
class Part:
    last: int               # the tap that raises DONE
    top:  int               # the code that DONE from tap L captures


def calibration_selects() -> list[int]:
    """The calibration residues run to the line's end, the probe to PROBE_LAST."""
    return [MAX_LAST, MAX_LAST, PROBE_LAST]


def calibrated(results: list[Result]) -> Part:
    """The part's L and top code from the calibration. The capture counts the taps that rose before
    DONE clocks it, so a top code from tap L comes out the latency of the TL path past L; the probe,
    beyond the range with DONE from tap 30, measures that latency. L is then chosen so that the top
    code lies two above the later calibration code (one above the top bin's lower edge), as plan
    3.3 asks, and both are clipped at the line's last tap."""
    if len(results) != 3 or not beyond(results[2].conversion):
        raise ConvertError("the calibration needs two calibration residues and the probe beyond the range")
    latency = results[2].code - PROBE_LAST
    if not 0 <= latency < MAX_LAST - PROBE_LAST:
        raise ConvertError(f"the probe gave code {results[2].code} with DONE from tap {PROBE_LAST}: no latency "
                           f"of the TL path can be read from it")
    code = max(r.code for r in results[:2])
    last = min(max(code + 2 - latency, delay_line.FIRST_LAST), MAX_LAST)
    return Part(last, min(last + latency, MAX_LAST))


def calibration_summary(results: list[Result]) -> dict[str, str]:
    part = calibrated(results)
    out = {"last_tap": str(part.last), "top_code": str(part.top),
           "capture_latency_taps": str(results[2].code - PROBE_LAST)}
    return out | {f"calibration_code_{r.conversion.sign}": str(r.code) for r in results[:2]}


def reached_end(results: list[Result]) -> list[str]:
    """Every calibration code too late for a top code that the line holds: the part's L is clipped."""
    return [f"calibration sign {r.conversion.sign} gave code {r.code}: the line of {MAX_LAST} taps ends before "
            f"this part's top code, which is clipped at {MAX_LAST}" for r in results[:2] if r.code >= MAX_LAST - 1]


# ---- Runs ------------------------------------------------------------------

def simulate(folder: Path, name: str, text: str) -> str:
    """One deck through the project's ngspice runner, one thread, its own folder."""
    from daeslope import ngspice

    try:
        return ngspice.run(text, folder, name, timeout=SIM_TIMEOUT)
    except ngspice.SimulationError as error:
        raise ConvertError(str(error)) from None


def from_spec(spec_path: str = "specs/fine_11b.toml") -> tuple[Timing, Cdac]:
    """The plan's one timing and the first-stage CDAC, as the sizing has them."""
    from daeslope import spec as specs
    from daeslope.fine import stage

    spec = specs.load(spec_path)
    fine = stage.size(spec)
    cdac = Cdac(fine.units_per_side - 2 * fine.pairs, fine.units_per_side, fine.unit_w_um, fine.unit_l_um)
    return Timing(spec.fine["wake_up_ns"], fine.shift_to_start_ns), cdac


# ---- Shared transient ------------------------------------------------------
# The convert and ramp benches of one corner run the same short-form deck.
# The first to arrive simulates it in a folder beside the benches' own,
# under a lock, and the other waits and reads its log and waveforms. The key
# covers the deck and the contents of the header and netlist that it
# includes, so a run at another corner, supply or netlist never matches.

@dataclass
class Shared:
    log:      str
    waves:    Path
    folder:   Path
    cpu_s:    float             # ngspice's processor time, whoever ran it
    ran_here: bool


def shared_key(text: str) -> str:
    digest = hashlib.sha256()
    for line in text.splitlines():
        found = re.match(r"^\.include\s+(\S+)\s*$", line)
        if found is None:
            digest.update(line.encode() + b"\n")
            continue
        try:
            body = Path(found[1]).read_text()
        except OSError as error:
            raise ConvertError(f"cannot read {found[1]}: {error}") from None
        digest.update("\n".join(l for l in body.splitlines() if not l.startswith("*")).encode() + b"\n")
    return digest.hexdigest()[:20]


def shared_folder(run_folder: Path) -> Path:
    """Beside the benches' run folders: RUNS/BENCH/CORNER gives RUNS/shared."""
    return Path(run_folder).resolve().parent.parent / "shared"


def children_cpu_s() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def flat(netlist: str) -> bool:
    """Whether the netlist that a deck includes is a flat extraction, with the capture clock as a net."""
    found = re.fullmatch(r"\.include\s+(\S+)", netlist.strip())
    if found is None:
        raise ConvertError(f"no netlist included by {netlist!r}")
    try:
        text = Path(found[1]).read_text()
    except OSError as error:
        raise ConvertError(f"cannot read {found[1]}: {error}") from None
    return re.search(rf"\b{CLOCK}\b", text, re.I) is not None


def shared_run(text: str, root: Path) -> Shared:
    """The deck's log and waveforms, simulated here or by the bench that came first."""
    key = shared_key(text)
    folder = Path(root) / key
    folder.mkdir(parents=True, exist_ok=True)
    with open(Path(root) / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = folder / "done"
        if done.exists():
            try:
                cpu = float(done.read_text())
            except ValueError:
                raise ConvertError(f"{done} is garbled") from None
            return Shared((folder / "convert.log").read_text(errors="replace")
                          + (folder / "convert.exe.log").read_text(errors="replace"),
                          folder / WAVES, folder, cpu, False)
        before = children_cpu_s()
        log = simulate(folder, "convert", text)
        cpu = children_cpu_s() - before
        if f"write {WAVES}" in text and not (folder / WAVES).exists():
            raise ConvertError(f"the shared run left no {WAVES} in {folder}")
        done.write_text(f"{cpu:.1f}\n")
        return Shared(log, folder / WAVES, folder, cpu, True)


def short_deck(header: str, netlist: str, vdd: float, waves: bool, last: int) -> str:
    """The short form's one transient, as both benches key and run it."""
    timing, cdac = from_spec()
    lsb = {0: vdd / cdac.side, 1: vdd / cdac.side}
    return deck(header, netlist, vdd, timing, cdac, list(forms()["short"].conversions), last, lsb, waves=waves)


def run(form: Form, header: str, netlist: str, vdd: float, folder: Path, part: Part | None = None,
        shared: bool = False) -> tuple[list[Result], Part | None, dict]:
    """The form's conversions at the part's L, or at the L of the form's own calibration. The
    calibrate form runs its residues to the line's end and its probe at PROBE_LAST."""
    timing, cdac = from_spec()
    if form.exact:
        lsb = read_lsb(simulate(folder, "shift", lsb_deck(header, netlist, vdd, cdac)))
    else:
        lsb = {0: vdd / cdac.side, 1: vdd / cdac.side}
    if form.calibrate:
        cal = list(forms()["calibrate"].conversions)
        results = read(simulate(folder, "calibrate", deck(header, netlist, vdd, timing, cdac, cal,
                                                          calibration_selects(), lsb)), cal)
        part = calibrated(results)
        for r in results:
            print(f"# calibration sign {r.conversion.sign} at {r.residue:.3f} LSB: code {r.code}")
        print(f"# calibrated L = {part.last}, top code {part.top}")
    conversions = list(form.conversions)
    if form == forms()["calibrate"]:
        selects = calibration_selects()
    elif part is None:
        raise ConvertError("no L for the conversions: give the part's or calibrate first")
    else:
        selects = part.last
    if shared:
        if form != forms()["short"]:
            raise ConvertError("only the short form's transient is shared")
        found = shared_run(short_deck(header, netlist, vdd, flat(netlist), selects), shared_folder(folder))
        print(f"# shared transient {found.folder.name}: {found.cpu_s:.0f} CPU-s, "
              f"{'run by this bench' if found.ran_here else 'read from the bench that ran it'}")
        log = found.log
    else:
        log = simulate(folder, "convert", deck(header, netlist, vdd, timing, cdac, conversions, selects, lsb))
    return read(log, conversions), part, lsb


def short_form(vdd: float, header: str, netlist: str, folder: Path, last: int) -> tuple[list[Result], Shared]:
    """The short form's results and the shared transient behind them, for the ramp bench."""
    if not flat(netlist):
        raise ConvertError(f"{netlist.split()[-1]} holds no {CLOCK} net: the ramp bench needs the flat extraction")
    found = shared_run(short_deck(header, netlist, vdd, True, last), shared_folder(folder))
    return read(found.log, list(forms()["short"].conversions)), found


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="convert")
    parser.add_argument("--form", choices=("short", "full", "calibrate"), default="short")
    parser.add_argument("--write-last", metavar="RUNS", help="merge the calibrate runs' L into last.toml")
    args = parser.parse_args(argv)
    if args.write_last:
        try:
            table = write_last_table(Path(args.write_last))
        except ConvertError as error:
            print(f"convert: {error}", file=sys.stderr)
            return 1
        print(" ".join(f"{c}={v}" for c, v in table.items()))
        return 0
    env = {k: os.environ.get(k) for k in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                          "SIGNOFF_DIR")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        print(f"convert: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    vdd = float(env["SIGNOFF_VDD"])
    print("# " + " ".join(f"{k}={v}" for k, v in sorted(os.environ.items()) if k.startswith("SIGNOFF_")))
    try:
        own = own_vdd(env["SIGNOFF_CORNER"])
        # away from the corner's own supply only the energy row is judged: one conversion
        name = "energy" if args.form == "short" and own is not None and abs(own - vdd) > 1e-9 else args.form
        form = forms()[name]
        point = run_point(env["SIGNOFF_CORNER"], vdd, own, Path(env["SIGNOFF_DIR"]))
        part = None if name in ("calibrate", "full") else corner_last(point)
        before = children_cpu_s()
        results, part, lsb = run(form, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
                                 vdd, Path(env["SIGNOFF_DIR"]), part, shared=name == "short")
        figures = summary(results, form, part)
        timing, _ = from_spec()
    except ConvertError as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1
    print(f"# form {name}; residues set in LSB of {lsb[0] * 1e3:.4f} mV (sign 0) and {lsb[1] * 1e3:.4f} mV (sign 1)")
    selects = calibration_selects() if name == "calibrate" else [part.last] * len(results)
    for k, r in enumerate(results):
        low, high = (1, MAX_LAST) if name == "calibrate" else expected(r.conversion, part.top)
        print(f"# {k}: sign {r.conversion.sign} residue {r.residue:+.4f} LSB of {r.lsb_mv:.4f} mV code {r.code} "
              f"(expected {low} to {high}, DONE tap {selects[k]}) SHIFT to DONE {r.conversion_ns:.3f} ns "
              f"energy {r.energy_pj:.3f} pJ")
    print(f"# bench CPU time {children_cpu_s() - before:.0f} s")
    print(f"lsb_mv = {results[0].lsb_mv:.5f}")
    for key, value in figures.items():
        print(f"{key} = {value}")

    # a failed command voids every figure above, so they are printed first for the log
    if name == "calibrate":
        wrong = reached_end(results)
    else:
        wrong = wrong_codes(results, form, part.top) + unsettled(results, timing)
    for line in wrong:
        print(f"convert: {line}", file=sys.stderr)
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
