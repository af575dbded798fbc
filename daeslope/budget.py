# ----------------------------------------------------------------------------
# budget.py   Converter budgets beside the paper's figures
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass

from daeslope.spec import SizingError, Spec

K_BOLTZMANN   = 1.380649e-23
ROOM_K        = 300.0
REPRODUCED    = 0.01        # relative difference within which a figure counts as reproduced
UNIT_STEP_FF  = 0.1


class BudgetError(SizingError, ValueError):
    pass


@dataclass
class Budget:
    name:   str
    value:  float
    unit:   str
    paper:  float | None = None
    note:   str = ""

    @property
    def difference(self) -> float | None:
        if self.paper is None:
            return None
        return self.value / self.paper - 1.0

    @property
    def status(self) -> str:
        if self.paper is None:
            return "derived"
        return "reproduced" if abs(self.difference) <= REPRODUCED else "compared"


# ---- Equations -------------------------------------------------------------

def full_scale_loss(main_units: int, extra_units: int) -> float:
    return extra_units / (main_units + extra_units)


def ideal_lsb(vref: float, bits: int) -> float:
    return 2.0 * vref / 2 ** bits


def reduced_lsb(vref: float, bits: int, main_units: int, extra_units: int) -> float:
    return ideal_lsb(vref, bits) * (1.0 - full_scale_loss(main_units, extra_units))


def dcmp_noise_bound(redundancy_lsb: float, residue_lsb: float, lsb: float, sigma: float) -> float:
    return (redundancy_lsb - residue_lsb) * lsb / sigma


def sampling_cap(lsb: float, temp_k: float = ROOM_K) -> float:
    """kT/C equal to quantization noise: 2 kT / C = LSB^2 / 12 per side."""
    return 24.0 * K_BOLTZMANN * temp_k / lsb ** 2


def rounded_unit(total_f: float, units: int, step_ff: float = UNIT_STEP_FF) -> float:
    """Unit capacitor rounded up to the step, in farads."""
    unit_ff = total_f / units * 1e15
    return math.ceil(unit_ff / step_ff - 1e-9) * step_ff * 1e-15


def ctcmp_noise(vref: float, snr_db: float, lsb: float) -> float:
    """Noise left for the comparator once quantization and sampling noise, equal, are taken."""
    signal_rms = vref / math.sqrt(2.0)
    total = signal_rms / 10 ** (snr_db / 20.0)
    quantization = lsb / math.sqrt(12.0)
    left = total ** 2 - 2.0 * quantization ** 2
    if left <= 0:
        raise BudgetError(f"quantization and sampling noise already exceed the SNR target of {snr_db:g} dB")
    return math.sqrt(left)


def fom_schreier(sndr_db: float, rate_hz: float, power_w: float) -> float:
    return sndr_db + 10.0 * math.log10(rate_hz / 2.0 / power_w)


# ---- Paper case ------------------------------------------------------------

def paper_budgets(spec: Spec) -> list[Budget]:
    conv, paper = spec.converter, spec.paper
    if not paper:
        raise BudgetError(f"{spec.path}: the budgets need a [paper] section")
    bits = conv["resolution_bits"]
    main = 2 ** (bits - 1)
    extra = conv["slope_units"] + conv["calibration_units"]
    vref = spec.vref_v
    lsb = reduced_lsb(vref, bits, main, extra)
    lsb_ideal = ideal_lsb(vref, bits)
    c_ideal = sampling_cap(lsb_ideal)
    c_reduced = sampling_cap(lsb)
    unit = rounded_unit(c_ideal, main)
    try:
        ctcmp = ctcmp_noise(vref, paper["snr_target_db"], lsb)
    except BudgetError as error:
        raise BudgetError(f"{spec.path}: paper.snr_target_db = {paper['snr_target_db']:g} cannot be met, "
                          f"{error}") from None
    return [
        Budget("fine LSB", lsb * 1e6, "uV", paper["fine_lsb_uv"],
               f"{lsb_ideal * 1e6:.2f} uV ideal, less the full-scale loss of {extra} units"),
        Budget("full-scale loss", 100 * full_scale_loss(main, extra), "%", paper["full_scale_loss_pct"],
               f"{extra} units on {main}"),
        Budget("full-scale loss, calibration only", 100 * full_scale_loss(main, conv["calibration_units"]), "%",
               paper["full_scale_loss_pct"], f"{conv['calibration_units']} units on {main}"),
        Budget("D-CMP noise bound", dcmp_noise_bound(conv["redundancy_lsb"], paper["offset_residue_lsb"], lsb,
                                                     paper["noise_margin_sigma"]) * 1e6, "uV rms",
               paper["dcmp_noise_uv"], "(redundancy - residue) x LSB / margin"),
        Budget("sampling capacitor, ideal LSB", c_ideal * 1e12, "pF", paper["sample_cap_pf"], "2kT/C = LSB^2/12"),
        Budget("sampling capacitor, reduced LSB", c_reduced * 1e12, "pF", paper["sample_cap_pf"], "2kT/C = LSB^2/12"),
        Budget("sampling capacitor, unit rounded up", unit * main * 1e12, "pF", paper["sample_cap_pf"],
               f"{main} units of {unit * 1e15:.1f} fF"),
        Budget("CT-CMP noise", ctcmp * 1e6, "uV rms",
               paper["ctcmp_noise_uv"], f"SNR {paper['snr_target_db']} dB less quantization and sampling noise"),
        Budget("FoM (Schreier)", fom_schreier(paper["sndr_db"], conv["sample_rate_msps"] * 1e6,
                                              paper["power_uw"] * 1e-6), "dB", paper["fom_schreier_db"],
               f"SNDR {paper['sndr_db']} dB, {paper['power_uw']} uW"),
    ]


def table(budgets: list[Budget]) -> str:
    lines = [f"{'budget':38s} {'value':>10s} {'paper':>10s} {'unit':8s} {'diff':>7s}  status"]
    for b in budgets:
        paper = "" if b.paper is None else f"{b.paper:10.4g}"
        diff = "" if b.difference is None else f"{100 * b.difference:+6.1f}%"
        lines.append(f"{b.name:38s} {b.value:10.4g} {paper:>10s} {b.unit:8s} {diff:>7s}  {b.status}")
    return "\n".join(lines)
