# ----------------------------------------------------------------------------
# design.py   loop parameters from the design inputs and sizes
# ----------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

from .loop import LoopError, LoopParameters

ROOT    = Path(__file__).resolve().parents[2]
SPEC    = ROOT / "specs" / "fe_1v2.toml"
SIZES   = ROOT / "specs" / "fe_1v2.sizes.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")

# field, table, key
SPEC_KEYS = [
    ("full_scale",        "converter", "full_scale_vpp"),
    ("k",                 "converter", "gain_k"),
    ("reference",         "converter", "reference_v"),
    ("threshold",         "converter", "threshold_v"),
    ("bits",              "converter", "bits"),
    ("sample_rate",       "converter", "sample_rate_hz"),
    ("band",              "converter", "band_hz"),
    ("frequency",         "converter", "tone_hz"),
]
SIZES_KEYS = [
    ("loop_delay",        "loop", "loop_delay_s"),
    ("repeat_wait",       "loop", "repeat_wait_s"),
    ("settling_tau",      "loop", "settling_tau_s"),
    ("ota_gain",          "loop", "ota_gain_vv"),
    ("offset",            "loop", "offset_residue_v"),
    ("unit_cap",          "loop", "unit_cap_f"),
    ("parasitic",         "loop", "parasitic_f"),
    ("coupling_tau",      "loop", "coupling_tau_s"),
    ("pseudo_resistance", "loop.pseudo_resistance_ohm", None),
]
MAY_BE_ZERO = ("loop_delay", "repeat_wait", "offset", "parasitic")


class DesignError(LoopError):
    def __init__(self, message, missing=()):
        super().__init__(message)
        self.missing = tuple(missing)


# ----------------------------------------------------------------- files ---

def _load(path, keys, missing=()):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DesignError(f"{path} does not exist, and it supplies {', '.join(keys)}",
                          missing) from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from None


def _value(data, path, table, key, sign="positive"):
    where = f"{path}: [{table}] {key}"
    node = data
    for part in table.split("."):
        node = node.get(part) if isinstance(node, dict) else None
    if not isinstance(node, dict):
        raise DesignError(f"{path}: no table [{table}], so {key} is missing")
    if key not in node:
        raise DesignError(f"{where} is missing")

    value = node[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where} = {value!r} is not a number")
    if not math.isfinite(value):
        raise DesignError(f"{where} = {value} is not finite")
    if sign == "positive" and not value > 0:
        raise DesignError(f"{where} = {value} must be positive")
    if sign == "not negative" and value < 0:
        raise DesignError(f"{where} = {value} must not be negative")
    return value


# ---------------------------------------------------------------- loader ---

def design_parameters(spec=SPEC, sizes=SIZES, corner="tt", **overrides) -> LoopParameters:
    names = {item.name for item in fields(LoopParameters)}
    unknown = sorted(set(overrides) - names)
    if unknown:
        raise DesignError(f"no loop parameter named {', '.join(unknown)}")
    values = dict(overrides)

    # design inputs
    wanted = [field for field, *_ in SPEC_KEYS if field not in values]
    if wanted:
        data = _load(spec, _keys(SPEC_KEYS, wanted, corner), wanted)
        for field, table, key in SPEC_KEYS:
            if field in wanted:
                values[field] = float(_value(data, spec, table, key))
        if "bits" in wanted:
            if values["bits"] != int(values["bits"]):
                raise DesignError(f"{spec}: [converter] bits = {values['bits']} "
                                  f"is not a whole number")
            values["bits"] = int(values["bits"])
        if "k" in wanted:
            _check_units(data, spec, values["k"])

    # sizes
    wanted = [field for field, *_ in SIZES_KEYS if field not in values]
    if wanted:
        data = _load(sizes, _keys(SIZES_KEYS, wanted, corner), wanted)
        for field, table, key in SIZES_KEYS:
            if field in wanted:
                sign = "not negative" if field in MAY_BE_ZERO else "positive"
                key = corner if key is None else key
                values[field] = float(_value(data, sizes, table, key, sign))

    try:
        return LoopParameters(**values)
    except LoopError as error:
        raise DesignError(f"{spec} and {sizes}: {error}") from None


def _keys(table, wanted, corner):
    return [f"[{group}] {corner if key is None else key}"
            for field, group, key in table if field in wanted]


def _check_units(data, path, k):
    # the model takes Cf = C2 = one unit and k = C1 / Cf
    c1, cf, c2 = (_value(data, path, "capacitors", key)
                  for key in ("c1_units", "cf_units", "c2_units"))
    if c2 != cf:
        raise DesignError(f"{path}: [capacitors] c2_units = {c2} differs from cf_units = {cf}, "
                          f"while the loop model takes C2 equal to Cf")
    if not math.isclose(c1 / cf, k, rel_tol=1e-9):
        raise DesignError(f"{path}: [capacitors] c1_units / cf_units = {c1 / cf:g} differs "
                          f"from [converter] gain_k = {k:g}")


# ------------------------------------------------------------ conditions ---

@dataclass(frozen=True)
class Conditions:
    startup_dbfs:     float         # tone of the startup bench
    lowest_frequency: float         # Hz
    tracking_time:    float         # s, longest tracking of one wake-up


def operating_conditions(spec=SPEC) -> Conditions:
    data = _load(spec, ["[converter] startup_dbfs", "[operation] lowest_hz",
                        "[operation] tracking_s"])
    return Conditions(startup_dbfs=_value(data, spec, "converter", "startup_dbfs", "any"),
                      lowest_frequency=_value(data, spec, "operation", "lowest_hz"),
                      tracking_time=_value(data, spec, "operation", "tracking_s"))
