# ----------------------------------------------------------------------------
# comparator.py   Continuous-time comparator sizing and hand predictions
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field, asdict
from pathlib import Path

from daeslope import kit
from daeslope.spec import Spec

# ---- Design choices --------------------------------------------------------

MARGIN_NOISE     = 1.4       # limit over predicted worst noise
MARGIN_OFFSET    = 1.5       # limit over predicted offset sigma
PAIR_L_UM        = 0.5
PAIR_FINGER_UM   = 2.0
BIAS_L_UM        = 2.0
BIAS_W_UM        = 1.0
BIAS_RATIO       = 4         # beta-multiplier area ratio
BIAS_UA          = 6.0       # reference branch at tt
TAIL_RATIO       = (6, 3, 3) # stage tails over the reference branch
LOAD_VOV_V       = 0.25      # diode loads at tt
STAGE_GAIN       = (2.8, 2.4)
R_SEGMENTS       = 4
FLICKER_SHARE    = 0.15      # flicker part of the integrated input noise
CM_MIN_V         = 0.80      # top plates at ss_cold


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

    @property
    def is_pfet(self) -> bool:
        return self.model.startswith("pfet")


@dataclass
class Resistor:
    name:  str
    model: str
    a:     str
    b:     str
    body:  str
    w:     float
    l:     float


@dataclass
class Comparator:
    devices:     list[Device]
    resistors:   list[Resistor]
    bias_ua:     float
    r_bias_ohm:  float
    predictions: dict = field(default_factory=dict)

    def as_dict(self) -> dict:
        return {"devices": [asdict(d) | {"finger_w": d.finger_w} for d in self.devices],
                "resistors": [asdict(r) for r in self.resistors],
                "bias_ua": self.bias_ua, "r_bias_ohm": self.r_bias_ohm,
                "predictions": self.predictions}


# ---- Limits ----------------------------------------------------------------

def limits(path: str | Path = "signoff/fine.limits.toml") -> dict:
    """Binding maxima of the fine quantizer, by row name."""
    data = tomllib.loads(Path(path).read_text())
    return {row["name"]: row["max"] for row in data.get("spec", []) if "max" in row}


def corners(path: str | Path = "signoff/fine.limits.toml") -> list[dict]:
    return tomllib.loads(Path(path).read_text())["corner"]


# ---- Sizing ----------------------------------------------------------------

def round_to(value: float, step: float) -> float:
    return round(math.ceil(value / step - 1e-9) * step, 3)


def pair_width(offset_mv: float) -> float:
    """Input pair width that takes half the offset budget, in whole ABBA fingers."""
    share = offset_mv / MARGIN_OFFSET / 2.0
    area = 2.0 * (kit.AVT_MV_UM["nfet_01v8_lvt"] / share) ** 2
    return round_to(area / PAIR_L_UM, 2 * 2 * PAIR_FINGER_UM)


def load_width(current_ua: float, gain: float, gm_pair_us: float, length: float) -> float:
    """Diode load with gm equal to the pair's gm over the stage gain."""
    hand = kit.HAND["pfet_01v8_lvt"]
    gm_load = gm_pair_us / gain
    vov = 2.0 * current_ua / gm_load
    ratio = 2.0 * current_ua / (hand["kp"] * vov ** 2)
    return round_to(max(ratio * length, 0.42), 0.5)


def bias_resistor(bias_ua: float) -> float:
    """Beta multiplier in strong inversion: I = 2 (1 - 1/sqrt K)^2 / (kp W/L R^2)."""
    beta = kit.HAND["nfet_01v8"]["kp"] * 1e-6 * BIAS_W_UM / BIAS_L_UM
    return math.sqrt(2.0 / (beta * bias_ua * 1e-6)) * (1.0 - 1.0 / math.sqrt(BIAS_RATIO))


def resistor_length(ohms: float, segments: int) -> float:
    res = kit.RES_HIGH_PO
    body = ohms / segments
    return round_to(body / res["sheet_ohm"]["typ"] * res["width_um"] - res["dl_um"], 0.5)


def weak_gm_us(current_ua: float, model: str, temp_c: float = 27.0) -> float:
    return current_ua / (kit.HAND[model]["n"] * kit.thermal_voltage(temp_c))


def size(spec: Spec, limit: dict | None = None) -> Comparator:
    limit = limit or limits()
    r_bias = bias_resistor(BIAS_UA)
    seg_l = resistor_length(r_bias, R_SEGMENTS)
    tails = [BIAS_UA * ratio for ratio in TAIL_RATIO]

    w1 = pair_width(limit["offset_sigma_mv"])
    gm1 = weak_gm_us(tails[0] / 2, "nfet_01v8_lvt")
    gm2 = weak_gm_us(tails[1] / 2, "nfet_01v8_lvt")
    wl1 = load_width(tails[0] / 2, STAGE_GAIN[0], gm1, 1.0)
    wl2 = load_width(tails[1] / 2, STAGE_GAIN[1], gm2, 1.0)

    bn = BIAS_W_UM
    devices = [
        Device("xen1", "nfet_01v8",     "enb", "EN",  "VSS", "VSS", 0.42, 0.15, role="enable"),
        Device("xen2", "pfet_01v8",     "enb", "EN",  "VDD", "VDD", 0.84, 0.15, role="enable"),
        Device("xb1",  "nfet_01v8",     "vbn", "vbn", "VSS", "VSS", bn, BIAS_L_UM, role="bias"),
        Device("xb2",  "nfet_01v8",     "vbx", "vbn", "nr0", "VSS", bn * BIAS_RATIO, BIAS_L_UM, role="bias"),
        Device("xb3",  "pfet_01v8",     "vbx", "vbx", "VDD", "VDD", 2.0, 1.0, role="bias"),
        Device("xb4",  "pfet_01v8",     "vbn", "vbx", "VDD", "VDD", 2.0, 1.0, role="bias"),
        Device("xs1",  "pfet_01v8",     "vbn", "enb", "VDD", "VDD", 0.42, 10.0, role="start-up"),
        Device("xd1",  "nfet_01v8",     "vbn", "enb", "VSS", "VSS", 0.42, 0.15, role="power-down"),
        Device("xd2",  "pfet_01v8",     "vbx", "EN",  "VDD", "VDD", 0.42, 0.15, role="power-down"),
        Device("xt1",  "nfet_01v8",     "t1",  "vbn", "VSS", "VSS", bn * TAIL_RATIO[0], BIAS_L_UM, role="tail"),
        Device("xdm1", "nfet_01v8_lvt", "VSS", "VSS", "VSS", "VSS", PAIR_FINGER_UM, PAIR_L_UM, role="dummy"),
        Device("xm1a", "nfet_01v8_lvt", "a1",  "INP", "t1",  "VSS", w1 / 2, PAIR_L_UM, int(w1 / 2 / PAIR_FINGER_UM), role="pair"),
        Device("xm2a", "nfet_01v8_lvt", "b1",  "INN", "t1",  "VSS", w1 / 2, PAIR_L_UM, int(w1 / 2 / PAIR_FINGER_UM), role="pair"),
        Device("xm2b", "nfet_01v8_lvt", "b1",  "INN", "t1",  "VSS", w1 / 2, PAIR_L_UM, int(w1 / 2 / PAIR_FINGER_UM), role="pair"),
        Device("xm1b", "nfet_01v8_lvt", "a1",  "INP", "t1",  "VSS", w1 / 2, PAIR_L_UM, int(w1 / 2 / PAIR_FINGER_UM), role="pair"),
        Device("xdm2", "nfet_01v8_lvt", "VSS", "VSS", "VSS", "VSS", PAIR_FINGER_UM, PAIR_L_UM, role="dummy"),
        Device("xl1",  "pfet_01v8_lvt", "a1",  "a1",  "VDD", "VDD", wl1, 1.0, role="load"),
        Device("xl2",  "pfet_01v8_lvt", "b1",  "b1",  "VDD", "VDD", wl1, 1.0, role="load"),
        Device("xt2",  "nfet_01v8",     "t2",  "vbn", "VSS", "VSS", bn * TAIL_RATIO[1], BIAS_L_UM, role="tail"),
        Device("xm3",  "nfet_01v8_lvt", "a2",  "b1",  "t2",  "VSS", 6.0, 1.0, 1, role="stage 2"),
        Device("xm4",  "nfet_01v8_lvt", "b2",  "a1",  "t2",  "VSS", 6.0, 1.0, 1, role="stage 2"),
        Device("xl3",  "pfet_01v8_lvt", "a2",  "a2",  "VDD", "VDD", wl2, 1.0, role="load"),
        Device("xl4",  "pfet_01v8_lvt", "b2",  "b2",  "VDD", "VDD", wl2, 1.0, role="load"),
        Device("xt3",  "nfet_01v8",     "t3",  "vbn", "VSS", "VSS", bn * TAIL_RATIO[2], BIAS_L_UM, role="tail"),
        Device("xm5",  "nfet_01v8_lvt", "a3",  "b2",  "t3",  "VSS", 4.0, 1.0, role="stage 3"),
        Device("xm6",  "nfet_01v8_lvt", "o3",  "a2",  "t3",  "VSS", 4.0, 1.0, role="stage 3"),
        Device("xl5",  "pfet_01v8_lvt", "a3",  "a3",  "VDD", "VDD", 4.0, 1.5, role="mirror"),
        Device("xl6",  "pfet_01v8_lvt", "o3",  "a3",  "VDD", "VDD", 4.0, 1.5, role="mirror"),
        Device("xpu",  "pfet_01v8",     "o3",  "EN",  "VDD", "VDD", 0.42, 0.15, role="power-down"),
        Device("xi1",  "nfet_01v8",     "o4",  "o3",  "VSS", "VSS", 0.42, 0.15, role="output"),
        Device("xi2",  "pfet_01v8",     "o4",  "o3",  "VDD", "VDD", 0.84, 0.15, role="output"),
        Device("xi3",  "nfet_01v8",     "OUT", "o4",  "VSS", "VSS", 0.84, 0.15, role="output"),
        Device("xi4",  "pfet_01v8",     "OUT", "o4",  "VDD", "VDD", 1.68, 0.15, role="output"),
    ]
    nodes = ["nr0"] + [f"nr{i}" for i in range(1, R_SEGMENTS)] + ["VSS"]
    resistors = [Resistor(f"xr{i + 1}", "res_high_po_0p35", nodes[i], nodes[i + 1], "VSS",
                          kit.RES_HIGH_PO["width_um"], seg_l) for i in range(R_SEGMENTS)]
    cmp = Comparator(devices, resistors, BIAS_UA, r_bias)
    cmp.predictions = predict(cmp, limit)
    return cmp


# ---- Hand predictions ------------------------------------------------------

def device(cmp: Comparator, name: str) -> Device:
    return next(d for d in cmp.devices if d.name == name)


def offset_sigma_mv(cmp: Comparator) -> dict:
    """Input-referred offset sigma, each pair's Vt mismatch divided by the gain before it."""
    def pair(name: str) -> float:
        d = device(cmp, name)
        return math.sqrt(2.0) * kit.AVT_MV_UM[d.model] / math.sqrt(d.w * d.l)

    a1, a2 = STAGE_GAIN
    pair_w = sum(device(cmp, n).w for n in ("xm1a", "xm1b"))
    parts = {
        "input pair": math.sqrt(2.0) * kit.AVT_MV_UM["nfet_01v8_lvt"] / math.sqrt(pair_w * PAIR_L_UM),
        "stage 1 loads": pair("xl1") / a1,
        "stage 2 pair": pair("xm3") / a1,
        "stage 2 loads": pair("xl3") / (a1 * a2),
        "stage 3": math.hypot(pair("xm5"), pair("xl5")) / (a1 * a2),
    }
    parts["total"] = math.sqrt(sum(v * v for v in parts.values()))
    return parts


def noise_uv(cmp: Comparator, temp_c: float, current_scale: float) -> float:
    """Integrated input noise of the linear stages: thermal density times noise bandwidth."""
    ut = kit.thermal_voltage(temp_c)
    kt = kit.K_BOLTZMANN * (temp_c + 273.15)
    i1 = cmp.bias_ua * TAIL_RATIO[0] / 2 * current_scale * 1e-6
    gm1 = i1 / (kit.HAND["nfet_01v8_lvt"]["n"] * ut)
    gm_load = gm1 / STAGE_GAIN[0]
    density = 2.0 * (2.0 * kit.Q_ELECTRON * i1 + 4.0 * kt * (2.0 / 3.0) * gm_load) / gm1 ** 2
    bandwidth = 1.0 / (4.0 * sum(stage_taus(cmp, current_scale)))
    thermal = math.sqrt(density * bandwidth)
    return thermal * 1e6 / math.sqrt(1.0 - FLICKER_SHARE)


def stage_taus(cmp: Comparator, current_scale: float = 1.0) -> list[float]:
    """Output time constant of each linear stage, node capacitance over load gm."""
    taus = []
    for load, nxt, tail in (("xl1", "xm3", 0), ("xl3", "xm5", 1), ("xl6", "xi1", 2)):
        dl, dn = device(cmp, load), device(cmp, nxt)
        current = cmp.bias_ua * TAIL_RATIO[tail] / 2 * current_scale * 1e-6
        gm_pair = current / (kit.HAND["nfet_01v8_lvt"]["n"] * kit.thermal_voltage(27.0))
        gm_load = gm_pair / (STAGE_GAIN[tail] if tail < 2 else 1.0)
        cap = (2.0 / 3.0 * kit.COX_FF_UM2 * (dl.w * dl.l + dn.w * dn.l) + kit.CJ_FF_UM * (dl.w + dn.w)) * 1e-15
        taus.append(cap / gm_load)
    return taus


def tail_margin_v(cmp: Comparator, process: str = "ss", temp_c: float = -40.0, scale: float = 0.55) -> float:
    """Tail drain voltage less its saturation voltage at the lowest input common mode."""
    hand = kit.HAND["nfet_01v8_lvt"]
    ut = kit.thermal_voltage(temp_c)
    vt = hand["vt"][process] + kit.VT_TC_V_PER_K * (temp_c - 27.0)
    pair_w = sum(device(cmp, n).w for n in ("xm1a", "xm1b"))
    i_side = cmp.bias_ua * TAIL_RATIO[0] / 2 * scale * 1e-6
    i_spec = 2.0 * hand["n"] * hand["kp"] * 1e-6 * ut ** 2 * pair_w / PAIR_L_UM
    vgs = vt + 2.0 * hand["n"] * ut * math.log(math.exp(math.sqrt(i_side / i_spec)) - 1.0)
    vdsat_tail = 4.0 * kit.thermal_voltage(temp_c) + 0.05
    return CM_MIN_V - vgs - vdsat_tail


def predict(cmp: Comparator, limit: dict) -> dict:
    offsets = offset_sigma_mv(cmp)
    taus = stage_taus(cmp)
    return {
        "offset_sigma_mv": offsets["total"],
        "offset_parts_mv": {k: v for k, v in offsets.items() if k != "total"},
        "noise_uv": {"tt": noise_uv(cmp, 27.0, 1.0), "ss_hot": noise_uv(cmp, 125.0, 0.8),
                     "ff_hot": noise_uv(cmp, 125.0, 1.4)},
        "lag_ns": sum(taus) * 1e9,
        "stage_tau_ps": [t * 1e12 for t in taus],
        "tail_margin_ss_cold_v": tail_margin_v(cmp),
        "limits": {"noise_uv": limit["noise_uv"], "offset_sigma_mv": limit["offset_sigma_mv"]},
    }
