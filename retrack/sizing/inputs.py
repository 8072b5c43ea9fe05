# ----------------------------------------------------------------------------
# inputs.py   design inputs, derived sizes and kit terms
# ----------------------------------------------------------------------------
import math
import re
import tomllib

from .gmid import DEVICES, ROOT, library

SPEC   = ROOT / "specs" / "fe_1v2.toml"
SIZES  = ROOT / "specs" / "fe_1v2.sizes.toml"
BUILD  = ROOT / "build" / "sizing"
REPORT = BUILD / "fe_1v2.report.txt"
LIMITS = ROOT / "signoff" / "tracking_frontend.limits.toml"
KIT    = library().parent / "continuous"


class SizingError(ValueError):
    pass


# ----------------------------------------------------------- design inputs ---

NUMBER = (int, float)
REQUIRED = {
    "converter":  {"full_scale_vpp": NUMBER, "bits": int, "gain_k": NUMBER,
                   "reference_v": NUMBER, "threshold_v": NUMBER, "sample_rate_hz": NUMBER,
                   "band_hz": NUMBER, "tone_hz": NUMBER, "startup_dbfs": NUMBER},
    "operation":  {"tracking_s": NUMBER, "lowest_hz": NUMBER, "reset_s": NUMBER,
                   "source_ohm": NUMBER},
    "capacitors": {"device": str, "unit_um": NUMBER, "c1_units": int, "cf_units": int,
                   "c2_units": int, "top_fraction": NUMBER, "bottom_fraction": NUMBER,
                   "output_wiring_f": NUMBER, "comparator_wiring_f": NUMBER,
                   "comparator_plate_f": NUMBER, "comparator_input_f": NUMBER,
                   "release_edge_c": NUMBER, "release_mismatch": NUMBER},
    "bias":       {"ibias_a": NUMBER, "ota_tail_a": NUMBER, "aux_tail_a": NUMBER,
                   "cmfb_a": NUMBER, "comparator_a": NUMBER, "distribution_a": NUMBER,
                   "divider_a": NUMBER},
    "levels":     {"vdd_v": NUMBER, "vcm_v": NUMBER},
    "timing":     {"comparator_s": NUMBER, "phase_s": NUMBER, "nonoverlap_s": NUMBER,
                   "loop_delay_max_s": NUMBER, "repeat_wait_max_s": NUMBER,
                   "settle_fraction": NUMBER,
                   "overdrive_v": NUMBER, "drawn_comparator_s": NUMBER,
                   "drawn_tau_s": NUMBER},
    "devices":    {role: str for role in ("input_pair", "aux_pair", "n_cascode", "p_cascode",
                                          "p_load", "tail", "release_n", "release_p",
                                          "pseudo_resistor")},
    "comparator": {"count": int},
    "leakage":    {"pmos_off_um": NUMBER, "nmos_off_um": NUMBER},
    "bounds":     {"headroom_v": NUMBER, "ota_gain_db": NUMBER, "aux_gain_db": NUMBER,
                   "settle_tau_s": NUMBER, "rcf_s": NUMBER, "least_division": NUMBER,
                   "comparator_3sigma_lsb": NUMBER, "stored_sigma_v": NUMBER,
                   "hold_drift_v": NUMBER, "threshold_tolerance_v": NUMBER,
                   "step_error": NUMBER,
                   "null_residue_v": NUMBER, "injection_v": NUMBER, "droop_v": NUMBER,
                   "droop_differential": NUMBER, "null_noise_v": NUMBER,
                   "release_tau_s": NUMBER, "tracking_error_lsb": NUMBER, "static_a": NUMBER,
                   "cells_a": NUMBER, "transfer_tau_s": NUMBER, "reset_tau_s": NUMBER},
}


def load_spec(path=SPEC):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"no design inputs at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None

    for section, keys in REQUIRED.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise SizingError(f"{path}: no [{section}] table")
        for key, kind in keys.items():
            if key not in table:
                raise SizingError(f"{path}: [{section}] has no {key}")
            value = table[key]
            if isinstance(value, bool) != (kind is bool) or not isinstance(value, kind):
                expected = "a number" if kind is NUMBER else f"a {kind.__name__}"
                raise SizingError(f"{path}: [{section}] {key} = {value!r} is not {expected}")
            if kind is NUMBER and not math.isfinite(value):
                raise SizingError(f"{path}: [{section}] {key} is not finite")
    for role, name in data["devices"].items():
        if name not in DEVICES:
            raise SizingError(f"{path}: [devices] {role} = '{name}' is not a known device "
                              f"(known: {', '.join(DEVICES)})")
    return data


def read_sizes(path=SIZES):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"no derived sizes at {path}; run make sizing") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None


# --------------------------------------------------------------- kit terms ---

def mim_terms(cap):
    """Area term (F/um2) and growth (um) of cap_mim_m3_1 for cap nom, high or low."""
    text = (KIT / f"parameters_cap_{cap}.spice").read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"\.param\s+{name}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor\*"
                          rf"([-+0-9.eE]+)\}}", text)
        if not match:
            raise SizingError(f"{name} not found in the kit's {cap} capacitor parameters")
        values[name] = float(match.group(1)) + float(match.group(2))
    return values["sw_cap_mim_ca"] * 1e12, values["sw_cap_mim_dw"] * 1e6


def unit_cap(size, cap):
    area, grow = mim_terms(cap)
    return area * 1e-12 * (size + grow) ** 2


def vt_mismatch(device):
    """Pelgrom coefficient of the kit's VT mismatch in V um."""
    text = (KIT / "models_global.spice").read_text()
    match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise SizingError(f"no VT mismatch coefficient for {device} in the kit")
    return float(match.group(1))


def passives(name):
    data = tomllib.loads(LIMITS.read_text())
    for entry in data["corner"]:
        if entry["name"] == name:
            return entry.get("cap", "nom")
    raise SizingError(f"corner {name} is not in the limits")
