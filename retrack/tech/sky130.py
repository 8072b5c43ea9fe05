# ----------------------------------------------------------------------------
# sky130.py   SKY130 layers, design rules and device ranges
# ----------------------------------------------------------------------------
import os
from dataclasses import dataclass, field
from pathlib import Path


class TechError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    value: float
    name: str
    deck: str


# ---------------------------------------------------------------- layers ---

LAYERS = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "urpm":    (79, 20),
    "licon":   (66, 44),
    "npc":     (95, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "lvtn":    (125, 44),
    "hvi":     (75, 20),
    "lvid":    (81, 60),
    "li":      (67, 20),
    "li.pin":  (67, 16),
    "li.text": (67, 5),
    "mcon":    (67, 44),
    "m1":      (68, 20),
    "m1.pin":  (68, 16),
    "m1.text": (68, 5),
    "via":     (68, 44),
    "m2":      (69, 20),
    "m2.pin":  (69, 16),
    "m2.text": (69, 5),
    "via2":    (69, 44),
    "m3":      (70, 20),
    "m3.pin":  (70, 16),
    "m3.text": (70, 5),
    "via3":    (70, 44),
    "m4":      (71, 20),
    "m4.pin":  (71, 16),
    "m4.text": (71, 5),
    "capm":    (89, 44),
    "boundary": (235, 4),
    "marker.ring":   (240, 1),
    "marker.dummy":  (240, 2),
    "marker.shield": (240, 3),
}

# ----------------------------------------------------------------- rules ---
# Each value is the one stated in the deck named beside it. A Magic rule
# states its value in the statement that ends in the tagged message, and an
# output layer states it as a grow within a few lines of the tag. The Magic
# deck gives lengths in nm and areas in nm2.

KLAYOUT_DECK = "libs.tech/klayout/drc/sky130A_mr.drc"
MAGIC_DECK = "libs.tech/magic/sky130A.tech"

_RULES = {
    # name                 value    rule        deck
    "diff.width":          (0.15,   "difftap.1_a", "klayout"),
    "diff.space":          (0.27,   "difftap.3",   "klayout"),
    "diff.mv_width":       (0.29,   "diff/tap.14", "magic"),
    "diff.mv_space":       (0.30,   "diff/tap.15a", "magic"),
    "nwell.width":         (0.84,   "nwell.1",     "klayout"),
    "nwell.space":         (1.27,   "nwell.2a",    "klayout"),
    "nwell.enc_pdiff":     (0.18,   "diff/tap.8",  "magic"),
    "nwell.enc_ntap":      (0.18,   "diff/tap.10", "magic"),
    "nwell.space_ndiff":   (0.34,   "diff/tap.9",  "magic"),
    "nwell.space_ptap":    (0.13,   "diff/tap.11", "magic"),
    "poly.width":          (0.15,   "poly.1a",     "klayout"),
    "poly.space":          (0.21,   "poly.2",      "klayout"),
    "poly.space_diff":     (0.075,  "poly.4",      "magic"),
    "poly.space_tap":      (0.055,  "poly.5",      "magic"),
    "poly.diff_ext":       (0.25,   "poly.7",      "magic"),
    "poly.endcap":         (0.13,   "poly.8",      "magic"),
    "poly.pfet_lvt_l":     (0.35,   "poly.1b",     "magic"),
    "poly.mv_l":           (0.50,   "poly.13",     "magic"),
    "licon.size":          (0.17,   "licon.3",     "klayout"),
    "licon.space":         (0.17,   "licon.2",     "klayout"),
    "licon.diff_enc":      (0.04,   "licon.5a",    "magic"),
    "licon.diff_enc_end":  (0.06,   "licon.5c",    "magic"),
    "licon.tap_enc_end":   (0.12,   "licon.7",     "magic"),
    "licon.poly_enc":      (0.05,   "licon.8",     "magic"),
    "licon.poly_enc_end":  (0.08,   "licon.8a",    "magic"),
    "licon.space_gate":    (0.055,  "licon.11",    "magic"),
    "licon.poly_space_diff": (0.19, "licon.14",    "magic"),
    "licon.npc_space":     (0.09,   "licon.4",     "klayout"),
    "npc.width":           (0.27,   "npc.1",       "klayout"),
    "npc.space":           (0.27,   "npc.2",       "klayout"),
    "implant.width":       (0.38,   "nsdm.2",      "klayout"),
    "implant.space":       (0.38,   "nsdm.1",      "klayout"),
    "lvtn.width":          (0.38,   "lvtn.1a",     "klayout"),
    "lvtn.space":          (0.38,   "lvtn.2",      "klayout"),
    "hvi.width":           (0.60,   "hvi.1",       "klayout"),
    "hvi.space":           (0.70,   "hvi.2a",      "klayout"),
    "li.width":            (0.17,   "li.1",        "klayout"),
    "li.space":            (0.17,   "li.3",        "klayout"),
    "li.enc_end":          (0.08,   "li.5",        "klayout"),
    "li.area":             (0.0561, "li.6",        "magic"),
    "mcon.size":           (0.17,   "ct.1_a",      "klayout"),
    "mcon.space":          (0.19,   "ct.2",        "klayout"),
    "m1.width":            (0.14,   "m1.1",        "klayout"),
    "m1.space":            (0.14,   "m1.2",        "klayout"),
    "m1.enc_mcon":         (0.03,   "791_m1.4",    "klayout"),
    "m1.enc_mcon_end":     (0.06,   "m1.5",        "klayout"),
    "via.size":            (0.15,   "via.1a_a",    "klayout"),
    "via.space":           (0.17,   "via.2",       "klayout"),
    "m1.enc_via":          (0.055,  "via.4a",      "klayout"),
    "m1.enc_via_end":      (0.085,  "via.5a",      "klayout"),
    "m2.width":            (0.14,   "m2.1",        "klayout"),
    "m2.space":            (0.14,   "m2.2",        "klayout"),
    "m2.enc_via":          (0.055,  "m2.4",        "klayout"),
    "m2.enc_via_end":      (0.085,  "m2.5",        "klayout"),
    "via2.size":           (0.20,   "via2.1a_a",   "klayout"),
    "via2.space":          (0.20,   "via2.2",      "klayout"),
    "m2.enc_via2":         (0.04,   "via2.4",      "klayout"),
    "m2.enc_via2_end":     (0.085,  "via2.5",      "klayout"),
    "m3.width":            (0.30,   "m3.1",        "klayout"),
    "m3.space":            (0.30,   "m3.2",        "klayout"),
    "m3.enc_via2":         (0.065,  "m3.4",        "klayout"),
    "via3.size":           (0.20,   "via3.1_a",    "klayout"),
    "via3.space":          (0.20,   "via3.2",      "klayout"),
    "m3.enc_via3":         (0.06,   "via3.4",      "klayout"),
    "m3.enc_via3_end":     (0.09,   "via3.5",      "klayout"),
    "m4.width":            (0.30,   "m4.1",        "klayout"),
    "m4.space":            (0.30,   "m4.2",        "klayout"),
    "m4.enc_via3":         (0.065,  "m4.3",        "klayout"),
    "capm.width":          (1.0,    "capm.1",      "klayout"),
    "capm.space":          (0.84,   "capm.2a",     "klayout"),
    "m3.enc_capm":         (0.14,   "capm.3",      "klayout"),
    "capm.enc_via3":       (0.14,   "capm.4",      "klayout"),
    "m1.area":             (0.083,  "m1.6",        "klayout"),
    "m2.area":             (0.0676, "m2.6",        "klayout"),
    "implant.enc_diff":    (0.125,  "(nsd.5a)",    "magic"),
    "lvtn.enc_gate":       (0.18,   "layer LVTN",  "magic"),
    "lvid.enc_gate":       (0.10,   "layer LVID",  "magic"),
    "hvi.enc_diff":        (0.185,  "templayer thkox_area", "magic"),
    "npc.enc_licon":       (0.10,   "layer NPC pc", "magic"),
    "res.width":           (0.35,   "P+ poly.1a",  "magic"),
    "res.head":            (2.16,   "(licon.1c + li.5)", "magic"),
    "urpm.width":          (1.27,   "urpm.1a",     "klayout"),
}

GRID = 0.005

# --------------------------------------------------------------- devices ---
# L ranges follow the model bins of the kit; widths are per finger.

DEVICES = {
    "nfet_01v8_lvt": {"model": "sky130_fd_pr__nfet_01v8_lvt", "type": "n", "l": (0.15, 8.0),
                      "w": (0.42, 100.0), "vt": "lvtn"},
    "pfet_01v8_lvt": {"model": "sky130_fd_pr__pfet_01v8_lvt", "type": "p", "l": (0.35, 8.0),
                      "w": (0.42, 100.0), "vt": "lvtn"},
    "nfet_03v3_nvt": {"model": "sky130_fd_pr__nfet_03v3_nvt", "type": "n", "l": (0.5, 0.9),
                      "w": (0.42, 100.0), "vt": "native"},
}

KITS = {"sky130": "sky130A"}


@dataclass
class Tech:
    name: str
    root: Path
    layers: dict = field(default_factory=lambda: dict(LAYERS))
    rules: dict = field(default_factory=dict)
    devices: dict = field(default_factory=lambda: dict(DEVICES))
    grid: float = GRID

    def __getitem__(self, name):
        try:
            return self.rules[name].value
        except KeyError:
            raise TechError(f"no rule named '{name}' in {self.name}") from None

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise TechError(f"no layer named '{name}' in {self.name}") from None

    def deck_path(self, deck):
        return self.root / (KLAYOUT_DECK if deck == "klayout" else MAGIC_DECK)

    def device(self, dev, w=None, l=None):
        key = dev.removeprefix("sky130_fd_pr__")
        if key not in self.devices:
            known = ", ".join(sorted(self.devices))
            raise TechError(f"device '{dev}' is not supported in {self.name} (known: {known})")
        info = self.devices[key]
        lmin, lmax = info["l"]
        if l is not None and not (lmin - 1e-9 <= l <= lmax + 1e-9):
            raise TechError(f"{info['model']} has no model for L = {l} um "
                            f"(models exist for L from {lmin} to {lmax} um)")
        wmin, wmax = info["w"]
        if w is not None and not (wmin - 1e-9 <= w <= wmax + 1e-9):
            raise TechError(f"{info['model']} has no model for W = {w} um per finger "
                            f"(models exist for W from {wmin} to {wmax} um)")
        for value, what in ((w, "W"), (l, "L")):
            if value is not None and abs(round(value / self.grid) * self.grid - value) > 1e-9:
                raise TechError(f"{what} = {value} um is off the {self.grid} um grid")
        return info

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)


def load(kit="sky130", pdk_root=None):
    if kit not in KITS:
        raise TechError(f"unknown kit '{kit}': retrack knows {', '.join(sorted(KITS))}")
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    root = pdk_root / KITS[kit]
    if not root.is_dir():
        raise TechError(f"kit '{kit}' not found at {root} (set PDK_ROOT)")
    rules = {name: Rule(value, tag, deck) for name, (value, tag, deck) in _RULES.items()}
    return Tech(name=kit, root=root, rules=rules)
