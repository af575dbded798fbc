# ----------------------------------------------------------------------------
# kit.py   SKY130 device constants and model paths
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
import os
from pathlib import Path

# ---- Paths -----------------------------------------------------------------

def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root)


def pdk_name() -> str:
    return os.environ.get("PDK", "sky130A")


def magicrc() -> Path:
    return pdk_root() / pdk_name() / "libs.tech" / "magic" / f"{pdk_name()}.magicrc"


def model_lib() -> Path:
    return pdk_root() / pdk_name() / "libs.tech" / "combined" / "sky130.lib.spice"


# ---- Device constants ------------------------------------------------------
# Mismatch coefficients are the kit's sw_mm_vth0 values (mV um), sheet
# resistance and its corners are sw_sky130_fd_pr__res_high_po_rs.

PREFIX = "sky130_fd_pr__"

AVT_MV_UM = {
    "nfet_01v8":     3.356,
    "nfet_01v8_lvt": 5.456,
    "pfet_01v8":     5.856,
    "pfet_01v8_lvt": 10.89,
}

RES_HIGH_PO = {
    "sheet_ohm":  {"typ": 325.0, "high": 370.0, "low": 277.0},
    "width_um":   0.35,
    "dl_um":      0.247,
    "head_ohm":   345.8,
    "tc1":        0.514e-3,     # per K from 30 C, the generic poly body's
}

RES_XHIGH_PO_OHM_SQ = 2000.0   # res_xhigh_po, nominal

# cap_mim_m3_1: area capacitance (fF/um2) and width growth (um) by corner
MIM = {
    "ca_ff_um2": {"typ": 2.00, "high": 2.23, "low": 1.78},
    "dw_um":     {"typ": 0.150, "high": 0.245, "low": 0.055},
    "mismatch":  4.7e-3,        # relative, times um
}

# Process factor on the mobility product of both device types
PROCESS_KP = {"tt": 1.0, "ss": 0.9, "ff": 1.1, "sf": 1.0, "fs": 1.0}

COX_FF_UM2    = 8.3          # 4.1 nm gate oxide
CJ_FF_UM      = 0.8          # drain junction, per um of finger width
K_BOLTZMANN   = 1.380649e-23
Q_ELECTRON    = 1.602177e-19

# Hand model of the kit devices: threshold at the corner, slope factor and
# mobility product (uA/V^2). The nfet_01v8_lvt pair is fitted to the gains of
# the comparator's first two stages at tt, and nfet_01v8 to its bias branch,
# so n and kp here are effective values rather than the model's own.
HAND = {
    "nfet_01v8_lvt": {"vt": {"tt": 0.42, "ss": 0.50, "ff": 0.34}, "n": 1.92, "kp": 1084.0},
    "nfet_01v8":     {"vt": {"tt": 0.55, "ss": 0.63, "ff": 0.47}, "n": 1.40, "kp": 129.0},
    "pfet_01v8_lvt": {"vt": {"tt": 0.55, "ss": 0.65, "ff": 0.45}, "n": 1.40, "kp": 100.0},
    "pfet_01v8":     {"vt": {"tt": 0.90, "ss": 1.00, "ff": 0.80}, "n": 1.40, "kp": 60.0},
}
VT_TC_V_PER_K = -1.0e-3


def thermal_voltage(temp_c: float) -> float:
    return K_BOLTZMANN * (temp_c + 273.15) / Q_ELECTRON


def gm_us(model: str, current_ua: float, w_um: float, l_um: float, temp_c: float = 27.0) -> float:
    """Transconductance from weak to strong inversion, by the inversion coefficient."""
    hand = HAND[model]
    ut = thermal_voltage(temp_c)
    i_spec = 2.0 * hand["n"] * hand["kp"] * ut ** 2 * w_um / l_um
    ic = current_ua / i_spec
    return current_ua / (hand["n"] * ut) * (1.0 - math.exp(-math.sqrt(ic))) / math.sqrt(ic)


def mim_cap_ff(w_um: float, l_um: float, corner: str = "typ") -> float:
    dw = MIM["dw_um"][corner]
    return MIM["ca_ff_um2"][corner] * (w_um + dw) * (l_um + dw)


def res_scale(corner: str, temp_c: float) -> float:
    """Resistance at a passive corner and temperature over its typical value at 30 C."""
    sheet = RES_HIGH_PO["sheet_ohm"]
    return sheet[corner] / sheet["typ"] * (1.0 + RES_HIGH_PO["tc1"] * (temp_c - 30.0))


def kp_scale(process: str, temp_c: float) -> float:
    """Mobility product over its tt value at 27 C, falling as T^-1.5."""
    return PROCESS_KP[process] * ((temp_c + 273.15) / 300.15) ** -1.5


def res_width_eff() -> float:
    """Body width of a res_high_po_0p35 after the model's narrowing."""
    w = RES_HIGH_PO["width_um"]
    return w - 0.001 - 0.0672 * max(0.69 - w, 0.0)


def res_head_ohm() -> float:
    return RES_HIGH_PO["head_ohm"] / (res_width_eff() + 0.1558)


def res_ohm(length_um: float, corner: str = "typ") -> float:
    """Resistance of a res_high_po_0p35 of this drawn length, body and head."""
    body = RES_HIGH_PO["sheet_ohm"][corner] * (length_um + RES_HIGH_PO["dl_um"]) / res_width_eff()
    return body + res_head_ohm()


def res_length(ohms: float, corner: str = "typ") -> float:
    """Drawn length of a res_high_po_0p35 for a resistance."""
    body = ohms - res_head_ohm()
    return body / RES_HIGH_PO["sheet_ohm"][corner] * res_width_eff() - RES_HIGH_PO["dl_um"]
