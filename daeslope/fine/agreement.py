# ----------------------------------------------------------------------------
# agreement.py   Hand predictions against ngspice at tt
# ----------------------------------------------------------------------------

from __future__ import annotations

import statistics
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from daeslope import ngspice, render
from daeslope.fine import comparator, delay, staircase

RATIO_LIMIT = 1.3
SAMPLES     = 200         # a sigma from 40 samples can be 25 % off
WORKERS     = 2
ROOT        = Path(__file__).resolve().parents[2]


@dataclass
class Agreement:
    name:    str
    unit:    str
    hand:    float
    ngspice: float
    how:     str

    @property
    def ratio(self) -> float:
        return self.hand / self.ngspice

    @property
    def within(self) -> bool:
        return 1.0 / RATIO_LIMIT <= self.ratio <= RATIO_LIMIT


def netlist(cmp: comparator.Comparator, folder: Path) -> Path:
    return render.render("ct_comparator.spice.j2", Path(folder).resolve() / "ct_comparator.spice", spec="the sizing run",
                         ports=comparator.PORTS, devices=cmp.devices, resistors=cmp.resistors)


def bench_deck(bench: str, cell: Path, seed: int | None = None) -> str:
    """A bench on the comparator's schematic netlist at tt."""
    return (f"* {bench} at tt\n" + ngspice.header("tt", 27.0, 1.8, seed=seed) + f".include {cell}\n"
            + ngspice.bench_body(ROOT / "benches" / f"{bench}.sp"))


def comparator_noise(cmp: comparator.Comparator, folder: Path) -> float:
    deck = bench_deck("noise", netlist(cmp, folder))
    return ngspice.value(ngspice.run(deck, folder / "noise"), "noise_uv")


def comparator_offsets(cmp: comparator.Comparator, folder: Path, samples: int = SAMPLES) -> list[float]:
    """Offset of each mismatch sample, seeds 1 to samples, one thread per run."""
    cell = netlist(cmp, folder)

    def one(seed: int) -> float:
        return ngspice.value(ngspice.run(bench_deck("offset", cell, seed), folder / f"offset_{seed}"), "offset_mv")

    with ThreadPoolExecutor(WORKERS) as pool:
        found = list(pool.map(one, range(1, samples + 1)))
    if len(set(found)) < 2:
        raise ngspice.SimulationError("every mismatch sample gave the same offset, so mismatch did not act")
    return found


EXTRACTED = ROOT / "build" / "extracted" / "ct_comparator.spice"


def extracted_comparator() -> Path:
    """The sign-off's extraction of the drawn comparator, as its benches see it."""
    import shutil
    import subprocess

    if shutil.which("signoff") is None:
        raise ngspice.SimulationError("signoff is not on PATH, so the comparator cannot be extracted")
    done = subprocess.run(["signoff", "extract", "signoff/fine.toml", "ct_comparator"], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or not EXTRACTED.is_file():
        raise ngspice.SimulationError(f"signoff extract failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return EXTRACTED


def staircase_zero(cell: Path, folder: Path, tap_ns: float, lead_ns: float = staircase.LEAD_NS) -> float:
    """Decision of the zero residue (ns from START) under the staircase at tt, rising slope."""
    taps = staircase.simulate(folder / "staircase", ngspice.header("tt", 27.0, 1.8), f".include {cell}",
                              1.8, tap_ns, (staircase.ZERO_RES,), 1, lead_ns)
    return taps[0] * tap_ns


def compare(cmp: comparator.Comparator, folder: Path, samples: int = SAMPLES, stages: int = 1,
            tap_ns: float | None = None, lead_ns: float = staircase.LEAD_NS) -> list[Agreement]:
    """The four pairs at tt; the tap has as many buffers as the sizing chose."""
    hand_tap = delay.unit_delay_hand(delay.corner_libs()["tt"], stages=stages)["unit_ns"]
    sim_tap = delay.unit_delay_ngspice("tt", folder=folder / "tap", stages=stages)["unit_ns"]
    offsets = comparator_offsets(cmp, folder, samples)
    tap = hand_tap if tap_ns is None else tap_ns
    lsb = 1.8 / 1060
    return [
        Agreement("unit delay", "ns", hand_tap, sim_tap,
                  "Liberty tables of the tap cell at its load, against a chain of kit cells"),
        Agreement("comparator input noise", "uV rms", comparator.noise_uv(cmp, 27.0, 1.0),
                  comparator_noise(cmp, folder), "shot noise over the chain's bandwidth, against .noise"),
        Agreement("comparator offset sigma", "mV", comparator.offset_sigma_mv(cmp)["total"],
                  statistics.stdev(offsets), f"pair mismatch over the gain ahead, against {samples} samples"),
        Agreement(f"decision of {staircase.ZERO_RES:+g} LSB under the staircase", "ns",
                  comparator.staircase_decision_ns(cmp, "tt", "typ", 27.0, tap, lsb, staircase.ZERO_RES),
                  staircase_zero(extracted_comparator(), folder, tap, lead_ns),
                  f"linear stages and the mirror's charge at o4, against the staircase deck on the extracted "
                  f"comparator at a {tap:.3f} ns tap"),
    ]


# ---- Report ----------------------------------------------------------------

def report(rows: list[Agreement], run: str, samples: int = SAMPLES, budgets: list | None = None,
           stage=None) -> str:
    """doc/sizing.md, written by `daeslope compare`."""
    lines = [
        "<!-- Generated by `daeslope compare specs/fine_11b.toml`; do not edit. -->",
        "",
        "# Sizing Against ngspice",
        "",
        "## 1. Agreement at tt",
        "",
        "The sizing step predicts the unit delay, the comparator's input noise and offset, and its decision "
        "under the slope's staircase by equations. Each prediction is compared below with ngspice at tt "
        "(1.8 V, 27 C): on the schematic netlist, and for the staircase on the comparator as the sign-off "
        "extracts it, since the hand figure counts the drawn cell's wiring. "
        f"A pair agrees when the ratio lies within a factor of {RATIO_LIMIT}. "
        f"The figures come from {run}.",
        "",
        "| Figure | Hand | ngspice | Unit | Ratio | Agrees | Method |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row.name} | {row.hand:.4g} | {row.ngspice:.4g} | {row.unit} | {row.ratio:.3f} | "
                     f"{'yes' if row.within else 'no'} | {row.how} |")
    lines += ["", f"The offset uses seeds 1 to {samples} of the kit's mismatch models, one thread "
              "for each ngspice run.", ""]
    if budgets:
        lines += ["## 2. Paper Budgets", "",
                  "The budgets of `specs/paper_12b.toml` are listed below beside the figures of \"A Very Low "
                  "Power 12 bit 64-MS/s 2 step SAR Assisted Bidirectional Digital Slope ADC\" (sections II to IV "
                  "and Table 1). A figure within 1 % of the paper's is marked reproduced, and any other is "
                  "marked compared, with the difference.", "",
                  "| Budget | Value | Paper | Unit | Difference | Status | Basis |", "|---|---|---|---|---|---|---|"]
        for b in budgets:
            lines.append(f"| {b.name} | {b.value:.4g} | {b.paper:.4g} | {b.unit} | {100 * b.difference:+.1f} % | "
                         f"{b.status} | {b.note} |")
        lines.append("")
    if stage is not None:
        lines += ["## 3. Fine Stage of specs/fine_11b.toml", "",
                  f"The first stage resolves {stage.first_stage_bits} bits and the sign, and each side holds "
                  f"{stage.units_per_side} units of {stage.unit_w_um:g} um by {stage.unit_l_um:g} um "
                  f"cap_mim_m3_1 ({stage.unit_ff['typ']:.3f} fF typical, {stage.unit_ff['low']:.3f} fF to "
                  f"{stage.unit_ff['high']:.3f} fF at the passive corners). The delay line's tap is "
                  f"{stage.tap_stages} sky130_fd_sc_hd__buf_1 driving the next tap, its and2b_1 and and2_1 SIGN gates, its "
                  f"nand3_1 DONE select and its dfxtp_1, with {delay.TAP_WIRE_FF:g} fF of wire. "
                  "The comparator delay is the hand estimate for a one-LSB step. The figures by corner are "
                  "listed below.", "",
                  "| Corner | LSB (mV) | Unit delay (ns) | Comparator delay (ns) | Ratio |", "|---|---|---|---|---|"]
        for name in stage.lsb_mv:
            lines.append(f"| {name} | {stage.lsb_mv[name]:.3f} | {stage.unit_delay_ns[name]:.3f} | "
                         f"{stage.comparator_ns[name]:.2f} | {stage.ratio[name]:.2f} |")
        lines += ["", f"The largest ratio gives the last tap L = {stage.last_tap}, and L taps with the capture "
                  f"take {stage.slope_ns:.2f} ns at the slowest corner. START must follow SHIFT by "
                  f"{stage.shift_to_start_ns:.2f} ns, 1.5 times the comparator's recovery from the level shift "
                  "to half an LSB on the other side at the slowest corner.", ""]
        lines += [f"Note that {note}." for note in stage.notes] + [""] * bool(stage.notes)
    return "\n".join(lines)
