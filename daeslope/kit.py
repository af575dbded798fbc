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
    "tc1":        -1.47e-3,
}

COX_FF_UM2    = 8.3          # 4.1 nm gate oxide
CJ_FF_UM      = 0.8          # drain junction, per um of finger width
K_BOLTZMANN   = 1.380649e-23
Q_ELECTRON    = 1.602177e-19

# Hand model of the kit devices: threshold at the corner, slope factor and
# mobility product (uA/V^2), fitted to single operating points at tt
HAND = {
    "nfet_01v8_lvt": {"vt": {"tt": 0.42, "ss": 0.50, "ff": 0.34}, "n": 1.35, "kp": 2300.0},
    "nfet_01v8":     {"vt": {"tt": 0.55, "ss": 0.63, "ff": 0.47}, "n": 1.40, "kp": 170.0},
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


def res_length(ohms: float, corner: str = "typ") -> float:
    """Body length of a res_high_po_0p35 for a resistance, heads neglected."""
    return ohms / RES_HIGH_PO["sheet_ohm"][corner] * RES_HIGH_PO["width_um"] - RES_HIGH_PO["dl_um"]
