# ----------------------------------------------------------------------------
# comparator.py   Continuous-time comparator sizing and hand predictions
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field, asdict
from pathlib import Path

from daeslope import kit
from daeslope.fine import corners
from daeslope.spec import SizingError, Spec

# ---- Design choices --------------------------------------------------------

MARGIN_NOISE   = 1.4         # limit over predicted worst noise
MARGIN_OFFSET  = 1.5         # limit over predicted offset sigma
PAIR_L_UM      = 0.5
PAIR_FINGER_UM = 2.0
BIAS_UA        = 6.6         # reference branch at tt
BIAS_W_UM      = 1.0         # tail reference diode, nfet_01v8
BIAS_L_UM      = 0.5
CORE_W_UM      = 4.0         # beta-multiplier diode, nfet_01v8_lvt
CORE_L_UM      = 1.0
BIAS_RATIO     = 4           # beta-multiplier area ratio
MIRROR_W_UM    = 4.0         # core mirror, pfet_01v8: long, so the tail current matches
MIRROR_L_UM    = 1.0
TAIL_RATIO     = (6, 4, 4, 8)  # stage tails over the reference branch
LOAD_DROP_V    = 0.170       # resistor loads, set by headroom at ss_cold
R_SEGMENTS     = 2           # bias resistor in series pieces
CM_LOAD_VSG_V  = 0.70        # common-mode diode of each resistor-loaded stage
CM_MIN_V       = 0.80        # top plates at ss_cold
FLICKER_SHARE  = 0.01        # flicker part of the integrated input noise
INVERTER_GAIN  = 10.0        # first output inverter, biased at its threshold
CAP_O4_FF      = 10.0        # mirror drains, inverter gate and wiring at o4
WIRING_FF      = 15.0        # wiring on each high-impedance node of the drawn cell
SWING_O4_V     = 0.45        # o4 from where it rests, the feedback inverter saturated, to its threshold
FEEDBACK_L_UM  = 8.0         # res_xhigh_po_0p35 around the first output inverter
HOLD_W_UM      = 1.0         # switches that short stages 1 and 2 from SHIFT to START
HOLD_L_UM      = 0.15
FORCE_W_UM     = 0.42        # pull-downs that tip stage 3 to "not crossed" from SHIFT to START
FORCE_L_UM     = 4.0
VBX_STARTUP_V  = 0.15        # vbx while the start-up pulls it down
VBN_OVERDRIVE_V = 0.10       # tails' gate over threshold at the operating point
PORTS          = ["INP", "INN", "OUT", "EN", "HOLD", "HU", "HD", "VDDA", "VSS"]


class ComparatorError(SizingError, ValueError):
    pass


@dataclass
class Device:
    name:  str
    model: str               # kit name without the prefix
    d:     str
    g:     str
    s:     str
    b:     str
    w:     float             # total width, um
    l:     float
    nf:    int = 1
    role:  str = ""

    @property
    def finger_w(self) -> float:
        return round(self.w / self.nf, 3)


@dataclass
class Resistor:
    name:  str
    model: str
    a:     str
    b:     str
    body:  str
    w:     float
    l:     float
    role:  str = ""


@dataclass
class Comparator:
    devices:     list[Device]
    resistors:   list[Resistor]
    bias_ua:     float
    r_bias_ohm:  float
    r_load_ohm:  tuple
    predictions: dict = field(default_factory=dict)

    def as_dict(self) -> dict:
        return {"devices": [asdict(d) | {"finger_w": d.finger_w} for d in self.devices],
                "resistors": [asdict(r) for r in self.resistors],
                "bias_ua": self.bias_ua, "r_bias_ohm": self.r_bias_ohm, "r_load_ohm": list(self.r_load_ohm),
                "predictions": self.predictions}


# ---- Limits ----------------------------------------------------------------

def limits(path: str | Path = "signoff/fine.limits.toml") -> dict:
    """Binding maxima of the fine quantizer, by row name."""
    data = tomllib.loads(Path(path).read_text())
    return {row["name"]: row["max"] for row in data.get("spec", []) if "max" in row}


# ---- Sizing ----------------------------------------------------------------

def round_up(value: float, step: float) -> float:
    return round(math.ceil(value / step - 1e-9) * step, 3)


def pair_width(offset_mv: float) -> float:
    """Input pair width that takes half the offset budget, in whole ABBA fingers."""
    share = offset_mv / MARGIN_OFFSET / 2.0
    area = 2.0 * (kit.AVT_MV_UM["nfet_01v8_lvt"] / share) ** 2
    return round_up(area / PAIR_L_UM, 2 * 2 * PAIR_FINGER_UM)


def lvt_overdrive_v(current_ua: float, w_um: float, l_um: float, temp_c: float = 27.0) -> float:
    """Gate voltage over threshold of an nfet_01v8_lvt, weak to strong inversion (EKV)."""
    hand = kit.HAND["nfet_01v8_lvt"]
    ut = kit.thermal_voltage(temp_c)
    i_spec = 2.0 * hand["n"] * hand["kp"] * ut ** 2 * w_um / l_um
    return 2.0 * hand["n"] * ut * math.log(math.exp(math.sqrt(current_ua / i_spec)) - 1.0)


def bias_resistor(bias_ua: float, core_w_um: float | None = None, core_l_um: float | None = None) -> float:
    """Beta multiplier: I R is the gate voltage step between the diode and the K times wider device,
    n Ut ln K in weak inversion and more as the small core leaves it."""
    w = CORE_W_UM if core_w_um is None else core_w_um
    l = CORE_L_UM if core_l_um is None else core_l_um
    step = lvt_overdrive_v(bias_ua, w, l) - lvt_overdrive_v(bias_ua, w * BIAS_RATIO, l)
    return step / (bias_ua * 1e-6)


def load_resistor(current_ua: float) -> float:
    """Resistor load from the drop that the next stage's headroom allows."""
    return LOAD_DROP_V / (current_ua * 1e-6)


def size(spec: Spec, limit: dict | None = None) -> Comparator:
    limit = limit or limits()
    ib = BIAS_UA
    side = [ib * ratio / 2 for ratio in TAIL_RATIO]
    w1 = pair_width(limit["offset_sigma_mv"])
    w2, l2 = 4.0, 0.5
    w3, l3 = 4.0, 0.5
    r_bias = bias_resistor(ib)
    r1 = load_resistor(side[0])
    r2 = load_resistor(side[1])
    r3 = load_resistor(side[2])
    seg = round_up(kit.res_length(r_bias / R_SEGMENTS), 0.1)
    len1 = round_up(kit.res_length(r1), 0.1)
    len2 = round_up(kit.res_length(r2), 0.1)
    len3 = round_up(kit.res_length(r3), 0.1)

    wb, lb = BIAS_W_UM, BIAS_L_UM
    half = w1 / 2
    nf_half = int(half / PAIR_FINGER_UM)
    devices = [
        # enable and bias
        Device("xen1", "nfet_01v8",     "enb", "EN",  "VSS", "VSS", 0.42, 0.15, role="enable"),
        Device("xen2", "pfet_01v8",     "enb", "EN",  "VDDA", "VDDA", 0.84, 0.15, role="enable"),
        # weak-inversion core: its current times R is n Ut ln K, which sets every stage's gm R
        Device("xb1",  "nfet_01v8_lvt", "vbc", "vbc", "VSS", "VSS", CORE_W_UM, CORE_L_UM, role="bias"),
        Device("xb2",  "nfet_01v8_lvt", "vbx", "vbc", "nr0", "VSS", CORE_W_UM * BIAS_RATIO, CORE_L_UM,
               BIAS_RATIO, role="bias"),
        Device("xb3",  "pfet_01v8",     "vbx", "vbx", "VDDA", "VDDA", MIRROR_W_UM, MIRROR_L_UM, role="bias"),
        Device("xb4",  "pfet_01v8",     "vbc", "vbx", "VDDA", "VDDA", MIRROR_W_UM, MIRROR_L_UM, role="bias"),
        Device("xb5",  "pfet_01v8",     "vbn", "vbx", "VDDA", "VDDA", MIRROR_W_UM, MIRROR_L_UM, role="bias"),
        Device("xb6",  "nfet_01v8",     "vbn", "vbn", "VSS", "VSS", wb, lb, role="bias"),
        Device("xs1",  "pfet_01v8",     "s1",  "enb", "VDDA", "VDDA", 0.42, 0.15, role="start-up"),
        Device("xs2",  "pfet_01v8",     "st",  "vbn", "s1",  "VDDA", 0.42, 1.0, role="start-up"),
        Device("xs3",  "nfet_01v8",     "st",  "vbn", "VSS", "VSS", 0.84, 0.15, role="start-up"),
        # st rests high while EN is low, so the core is pulled on the moment EN rises
        Device("xs4",  "pfet_01v8",     "st",  "EN",  "VDDA", "VDDA", 0.42, 0.15, role="start-up"),
        Device("xs5",  "nfet_01v8",     "vbx", "st",  "s5",  "VSS", 1.0, 0.15, role="start-up"),
        Device("xs6",  "nfet_01v8",     "s5",  "EN",  "VSS", "VSS", 1.0, 0.15, role="start-up"),
        Device("xd1",  "nfet_01v8",     "vbn", "enb", "VSS", "VSS", 0.42, 0.15, role="power-down"),
        Device("xd3",  "nfet_01v8",     "vbc", "enb", "VSS", "VSS", 0.42, 0.15, role="power-down"),
        Device("xd2",  "pfet_01v8",     "vbx", "EN",  "VDDA", "VDDA", 0.42, 0.15, role="power-down"),
        # stage 1
        Device("xt1",  "nfet_01v8",     "t1",  "vbn", "VSS", "VSS", wb * TAIL_RATIO[0], lb, 2, role="tail"),
        Device("xdm1", "nfet_01v8_lvt", "VSS", "VSS", "VSS", "VSS", PAIR_FINGER_UM, PAIR_L_UM, role="dummy"),
        Device("xm1a", "nfet_01v8_lvt", "a1",  "INP", "t1",  "VSS", half, PAIR_L_UM, nf_half, role="pair"),
        Device("xm2a", "nfet_01v8_lvt", "b1",  "INN", "t1",  "VSS", half, PAIR_L_UM, nf_half, role="pair"),
        Device("xm2b", "nfet_01v8_lvt", "b1",  "INN", "t1",  "VSS", half, PAIR_L_UM, nf_half, role="pair"),
        Device("xm1b", "nfet_01v8_lvt", "a1",  "INP", "t1",  "VSS", half, PAIR_L_UM, nf_half, role="pair"),
        Device("xdm2", "nfet_01v8_lvt", "VSS", "VSS", "VSS", "VSS", PAIR_FINGER_UM, PAIR_L_UM, role="dummy"),
        Device("xc1",  "pfet_01v8_lvt", "c1",  "c1",  "VDDA", "VDDA", 20.0, 0.35, 4, role="load common mode"),
        # stage 2
        Device("xt2",  "nfet_01v8",     "t2",  "vbn", "VSS", "VSS", wb * TAIL_RATIO[1], lb, role="tail"),
        Device("xm3",  "nfet_01v8_lvt", "a2",  "b1",  "t2",  "VSS", w2, l2, role="stage 2"),
        Device("xm4",  "nfet_01v8_lvt", "b2",  "a1",  "t2",  "VSS", w2, l2, role="stage 2"),
        Device("xc2",  "pfet_01v8_lvt", "c2",  "c2",  "VDDA", "VDDA", 12.0, 0.35, 2, role="load common mode"),
        # stage 3
        Device("xt3",  "nfet_01v8",     "t3",  "vbn", "VSS", "VSS", wb * TAIL_RATIO[2], lb, role="tail"),
        Device("xm5",  "nfet_01v8_lvt", "a3",  "b2",  "t3",  "VSS", w3, l3, role="stage 3"),
        Device("xm6",  "nfet_01v8_lvt", "b3",  "a2",  "t3",  "VSS", w3, l3, role="stage 3"),
        Device("xc3",  "pfet_01v8_lvt", "c3",  "c3",  "VDDA", "VDDA", 12.0, 0.35, 2, role="load common mode"),
        # output stage
        Device("xt4",  "nfet_01v8",     "t4",  "vbn", "VSS", "VSS", wb * TAIL_RATIO[3], lb, role="tail"),
        Device("xm7",  "nfet_01v8_lvt", "q",   "b3",  "t4",  "VSS", 4.0, 0.5, role="output"),
        Device("xm8",  "nfet_01v8_lvt", "o4",  "a3",  "t4",  "VSS", 4.0, 0.5, role="output"),
        Device("xl7",  "pfet_01v8_lvt", "q",   "q",   "VDDA", "VDDA", 4.0, 1.0, role="mirror"),
        Device("xl8",  "pfet_01v8_lvt", "o4",  "q",   "VDDA", "VDDA", 4.0, 1.0, role="mirror"),
        # powered down, q and o4 are pulled to VDD and the feedback inverter's pull-down
        # opened, so that o4 and o5 rest high, OUT low, and nothing flows through the
        # mirror stage or Rf
        Device("xpd",  "pfet_01v8",     "o4",  "EN",  "VDDA", "VDDA", 0.42, 0.15, role="power-down"),
        Device("xpq",  "pfet_01v8",     "q",   "EN",  "VDDA", "VDDA", 0.42, 0.15, role="power-down"),
        Device("xns",  "nfet_01v8",     "n5",  "EN",  "VSS", "VSS", 4.0, 0.15, role="power-down"),
        # the mirror current lands in a feedback inverter, so o4 hardly moves
        Device("xi3",  "nfet_01v8",     "o5",  "o4",  "n5",  "VSS", 0.42, 0.15, role="output"),
        Device("xi4",  "pfet_01v8",     "o5",  "o4",  "VDDA", "VDDA", 0.84, 0.15, role="output"),
        Device("xi5",  "nfet_01v8",     "OUT", "o5",  "VSS", "VSS", 0.42, 0.15, role="output"),
        Device("xi6",  "pfet_01v8",     "OUT", "o5",  "VDDA", "VDDA", 0.84, 0.15, role="output"),
        # hold from SHIFT to START: stages 1 and 2 shorted, stage 3 tipped to "not crossed"
        # for the selected SIGN (HU: OUT high, HD: OUT low), so the slope starts from one state
        Device("xh1",  "nfet_01v8_lvt", "a1",  "HOLD", "b1", "VSS", HOLD_W_UM, HOLD_L_UM, role="hold"),
        Device("xh2",  "nfet_01v8_lvt", "a2",  "HOLD", "b2", "VSS", HOLD_W_UM, HOLD_L_UM, role="hold"),
        Device("xhu",  "nfet_01v8",     "a3",  "HU",  "VSS", "VSS", FORCE_W_UM, FORCE_L_UM, role="hold"),
        Device("xhd",  "nfet_01v8",     "b3",  "HD",  "VSS", "VSS", FORCE_W_UM, FORCE_L_UM, role="hold"),
        # the mirror stage slews slowly at ss_cold, so the output nodes are held as well
        Device("xho",  "nfet_01v8",     "o5",  "HU",  "VSS", "VSS", 1.0, 0.15, role="hold"),
        Device("xhq",  "nfet_01v8",     "o4",  "HD",  "VSS", "VSS", 0.42, 0.15, role="hold"),
    ]
    nodes = ["nr0"] + [f"nr{i}" for i in range(1, R_SEGMENTS)] + ["VSS"]
    resistors = [Resistor(f"xrb{i + 1}", "res_high_po_0p35", nodes[i], nodes[i + 1], "VSS",
                          kit.RES_HIGH_PO["width_um"], seg, "bias") for i in range(R_SEGMENTS)]
    resistors += [
        Resistor("xr1a", "res_high_po_0p35", "a1", "c1", "VSS", kit.RES_HIGH_PO["width_um"], len1, "load"),
        Resistor("xr1b", "res_high_po_0p35", "b1", "c1", "VSS", kit.RES_HIGH_PO["width_um"], len1, "load"),
        Resistor("xr2a", "res_high_po_0p35", "a2", "c2", "VSS", kit.RES_HIGH_PO["width_um"], len2, "load"),
        Resistor("xr2b", "res_high_po_0p35", "b2", "c2", "VSS", kit.RES_HIGH_PO["width_um"], len2, "load"),
        Resistor("xr3a", "res_high_po_0p35", "a3", "c3", "VSS", kit.RES_HIGH_PO["width_um"], len3, "load"),
        Resistor("xr3b", "res_high_po_0p35", "b3", "c3", "VSS", kit.RES_HIGH_PO["width_um"], len3, "load"),
        Resistor("xrf",  "res_xhigh_po_0p35", "o5", "o4", "VSS", kit.RES_HIGH_PO["width_um"], FEEDBACK_L_UM,
                 "feedback"),
    ]
    cmp = Comparator(devices, resistors, ib, r_bias, (r1, r2, r3))
    cmp.predictions = predict(cmp, limit, corners.corners(spec))
    return cmp


# ---- Hand predictions ------------------------------------------------------

def device(cmp: Comparator, name: str) -> Device:
    return next(d for d in cmp.devices if d.name == name)


def pair_sigma(d: Device) -> float:
    return math.sqrt(2.0) * kit.AVT_MV_UM[d.model] / math.sqrt(d.w * d.l)


def stage_gains(cmp: Comparator) -> tuple:
    """gm R of each resistor-loaded stage."""
    side = [cmp.bias_ua * r / 2 for r in TAIL_RATIO]
    pair_w = 2 * device(cmp, "xm1a").w
    sizes = [(pair_w, PAIR_L_UM), (device(cmp, "xm3").w, device(cmp, "xm3").l),
             (device(cmp, "xm5").w, device(cmp, "xm5").l)]
    return tuple(kit.gm_us("nfet_01v8_lvt", side[k], *sizes[k]) * 1e-6 * cmp.r_load_ohm[k] for k in range(3))


def offset_sigma_mv(cmp: Comparator) -> dict:
    """Input-referred offset sigma, each pair's mismatch divided by the gain before it."""
    a1, a2, a3 = stage_gains(cmp)
    pair_w = 2 * device(cmp, "xm1a").w
    res = kit.RES_HIGH_PO
    load = next(r for r in cmp.resistors if r.name == "xr1a")
    mismatch_r = 0.0206 / math.sqrt(load.w * load.l)
    ut = kit.thermal_voltage(27.0)
    parts = {
        "input pair":    math.sqrt(2.0) * kit.AVT_MV_UM["nfet_01v8_lvt"] / math.sqrt(pair_w * PAIR_L_UM),
        "stage 1 loads": math.sqrt(2.0) * mismatch_r * kit.HAND["nfet_01v8_lvt"]["n"] * ut * 1e3,
        "stage 2 pair":  pair_sigma(device(cmp, "xm3")) / a1,
        "stage 3 pair":  pair_sigma(device(cmp, "xm5")) / (a1 * a2),
        "output":        math.hypot(pair_sigma(device(cmp, "xm7")), pair_sigma(device(cmp, "xl7"))) / (a1 * a2 * a3),
    }
    parts["total"] = math.sqrt(sum(v * v for v in parts.values()))
    del res
    return parts


def stage_taus(cmp: Comparator, wiring_ff: float = 0.0) -> list[float]:
    """Time constant of each resistor-loaded stage, load resistor times node capacitance."""
    taus = []
    for r_load, nxt in zip(cmp.r_load_ohm, ("xm3", "xm5", "xm7")):
        d = device(cmp, nxt)
        cap = (2.0 / 3.0 * kit.COX_FF_UM2 * d.w * d.l + 2 * kit.CJ_FF_UM * d.w + 3.0 + wiring_ff) * 1e-15
        taus.append(r_load * cap)
    return taus


def output_tau(cmp: Comparator) -> float:
    """Feedback inverter at o4: the resistor over one plus the inverter's gain, times the node."""
    r_feedback = next(r for r in cmp.resistors if r.name == "xrf")
    ohms = kit.RES_XHIGH_PO_OHM_SQ * (r_feedback.l / r_feedback.w)
    return ohms / (1.0 + INVERTER_GAIN) * CAP_O4_FF * 1e-15


def noise_uv(cmp: Comparator, temp_c: float, current_scale: float) -> float:
    """Integrated input noise: shot noise of each pair and the first loads, over the chain's bandwidth."""
    kt = kit.K_BOLTZMANN * (temp_c + 273.15)
    sizes = [(2 * device(cmp, "xm1a").w, PAIR_L_UM), (device(cmp, "xm3").w, device(cmp, "xm3").l),
             (device(cmp, "xm5").w, device(cmp, "xm5").l)]
    gains = stage_gains(cmp)
    density, ahead = 0.0, 1.0
    for k, (w, l) in enumerate(sizes):
        current = cmp.bias_ua * TAIL_RATIO[k] / 2 * current_scale
        gm = kit.gm_us("nfet_01v8_lvt", current, w, l, temp_c) * 1e-6
        density += 2.0 * 2.0 * kit.Q_ELECTRON * current * 1e-6 / gm ** 2 / ahead ** 2
        if k == 0:
            density += 2.0 * 4.0 * kt / (cmp.r_load_ohm[0] * gm ** 2)
        ahead *= gains[k]
    bandwidth = 1.0 / (4.0 * (sum(stage_taus(cmp)) + output_tau(cmp)))
    return math.sqrt(density * bandwidth) * 1e6 / math.sqrt(1.0 - FLICKER_SHARE)


def tail_margin_v(cmp: Comparator, process: str = "ss", temp_c: float = -40.0, scale: float = 0.6) -> float:
    """Stage 1 tail drain voltage less its saturation voltage at the lowest input common mode."""
    ut = kit.thermal_voltage(temp_c)
    vt = kit.HAND["nfet_01v8_lvt"]["vt"][process] + kit.VT_TC_V_PER_K * (temp_c - 27.0)
    pair_w = 2 * device(cmp, "xm1a").w
    i_side = cmp.bias_ua * TAIL_RATIO[0] / 2 * scale
    vgs = vt + lvt_overdrive_v(i_side, pair_w, PAIR_L_UM, temp_c)
    return CM_MIN_V - vgs - (4.0 * ut + 0.05)


def current_scale(process: str, res: str, temp_c: float) -> float:
    """Beta-multiplier current at a corner over tt: in weak inversion I goes as T / R."""
    del process
    return ((temp_c + 273.15) / 300.15) / (kit.res_scale(res, temp_c) / kit.res_scale("typ", 27.0))


def decision_delay_ns(cmp: Comparator, process: str, res: str, temp_c: float, overdrive_v: float,
                      wiring_ff: float = WIRING_FF) -> float:
    """Resistor stages settling in turn, then the mirror stage slewing o4 to the inverter threshold."""
    scale = current_scale(process, res, temp_c)
    r_scale = kit.res_scale(res, temp_c) / kit.res_scale("typ", 27.0)
    settle = sum(stage_taus(cmp, wiring_ff)) * r_scale
    a1, a2, a3 = stage_gains(cmp)
    out = device(cmp, "xm8")
    half_tail = cmp.bias_ua * TAIL_RATIO[3] / 2 * scale
    gm = kit.gm_us("nfet_01v8_lvt", half_tail, out.w, out.l, temp_c) * 1e-6
    current = min(gm * overdrive_v * a1 * a2 * a3, 2 * half_tail * 1e-6)
    slew = CAP_O4_FF * 1e-15 * SWING_O4_V / current
    return (settle + slew) * 1e9


def staircase_decision_ns(cmp: Comparator, process: str, res: str, temp_c: float, tap_ns: float, lsb_v: float,
                          residue: float, wiring_ff: float = WIRING_FF, shift_lsb: int = 4, steps: int = 16,
                          dt_ns: float = 0.001) -> float:
    """Time from START to the decision of one residue under the slope's staircase.

    The three resistor stages are linear first-order sections, each settled at
    START on the input left by the level shift, -(residue + shift) LSB. Once
    their output crosses zero, the mirror stage drives o4 with gm v3, up to
    its tail current, and the decision comes when o4 has moved SWING_O4_V.
    """
    scale = current_scale(process, res, temp_c)
    r_scale = kit.res_scale(res, temp_c) / kit.res_scale("typ", 27.0)
    taus = [t * r_scale * 1e9 for t in stage_taus(cmp, wiring_ff)]
    gain = math.prod(stage_gains(cmp))
    out = device(cmp, "xm8")
    half_tail = cmp.bias_ua * TAIL_RATIO[3] / 2 * scale
    gm = kit.gm_us("nfet_01v8_lvt", half_tail, out.w, out.l, temp_c) * 1e-6
    charge = CAP_O4_FF * 1e-15 * SWING_O4_V

    start = -(residue + shift_lsb) * lsb_v
    nodes = [start] * len(taus)
    moved, crossed = 0.0, False
    limit = (steps + 60) * tap_ns
    t = 0.0
    while t < limit:
        t += dt_ns
        step = min(int(t / tap_ns), steps)
        drive = start + step * lsb_v
        for k, tau in enumerate(taus):
            nodes[k] += (drive - nodes[k]) * dt_ns / tau
            drive = nodes[k]
        v3 = gain * nodes[-1]
        crossed = crossed or v3 > 0
        if crossed:
            moved += max(min(gm * v3, 2 * half_tail * 1e-6), -2 * half_tail * 1e-6) * dt_ns * 1e-9
            if moved >= charge:
                return t
    raise ComparatorError(f"a residue of {residue:+g} LSB does not decide within {limit:.1f} ns")


def gate_ff(d: Device) -> float:
    return kit.COX_FF_UM2 * d.w * d.l


def wake_ns(cmp: Comparator, process: str, temp_c: float, vdd: float) -> float:
    """EN to the bias gates charged: with vbx held low by the start-up, xb4 charges the core's gates
    and xb5 the tails' gates to their operating points. The settling of the bias loop after the
    start-up lets go is not counted."""
    hand = kit.HAND["pfet_01v8"]
    vt = hand["vt"][process] + kit.VT_TC_V_PER_K * (temp_c - 27.0)
    mirror = device(cmp, "xb4")
    overdrive = max(vdd - VBX_STARTUP_V - vt, 0.05)
    charge_ua = 0.5 * hand["kp"] * kit.kp_scale(process, temp_c) * mirror.w / mirror.l * overdrive ** 2
    core = gate_ff(device(cmp, "xb1")) + gate_ff(device(cmp, "xb2"))
    tails = sum(gate_ff(d) for d in cmp.devices if d.g == "vbn" and d.model.startswith("nfet"))
    lvt = kit.HAND["nfet_01v8_lvt"]["vt"][process] + kit.VT_TC_V_PER_K * (temp_c - 27.0)
    regular = kit.HAND["nfet_01v8"]["vt"][process] + kit.VT_TC_V_PER_K * (temp_c - 27.0)
    core_v = lvt + lvt_overdrive_v(cmp.bias_ua * current_scale(process, "typ", temp_c), CORE_W_UM, CORE_L_UM, temp_c)
    tail_v = regular + VBN_OVERDRIVE_V
    return max(core * core_v, tails * tail_v) * 1e-15 / (charge_ua * 1e-6) * 1e9


def predict(cmp: Comparator, limit: dict, table: dict[str, corners.Corner]) -> dict:
    offsets = offset_sigma_mv(cmp)
    taus = stage_taus(cmp)
    gains = stage_gains(cmp)
    return {
        "offset_sigma_mv": offsets["total"],
        "offset_parts_mv": {k: v for k, v in offsets.items() if k != "total"},
        "noise_uv": {name: noise_uv(cmp, temp, current_scale(process, res, temp))
                     for name, (process, res, _, temp) in table.items()},
        "stage_gain": list(gains),
        "stage_tau_ps": [t * 1e12 for t in taus],
        "lag_ns": sum(taus) * 1e9,
        "output_tau_ns": output_tau(cmp) * 1e9,
        "tail_margin_ss_cold_v": tail_margin_v(cmp, table["ss_cold"].process, table["ss_cold"].temp),
        "limits": {"noise_uv": limit["noise_uv"], "offset_sigma_mv": limit["offset_sigma_mv"]},
    }
