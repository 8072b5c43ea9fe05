# ----------------------------------------------------------------------------
# currents.py   branch currents of the cells at every corner
# ----------------------------------------------------------------------------
import math
import re

from . import spice
from .gmid import ROOT, find_corner
from .inputs import BUILD, SizingError

BENCH    = ROOT / "benches" / "ota_ac.sp"
OUTPUT   = BUILD / "fe_1v2.currents.txt"
FOLDER   = spice.RUNS / "currents"
CELLS    = ("fe_ota", "fe_comparator", "fe_bias", "fe_caps")
CORNERS  = ("tt", "ss_cold", "ff_hot")
BUDGET   = 0.10        # relative, every budgeted branch
AGREE    = 0.02        # ammeter against the summed groups
IBIAS    = 250e-9      # the bench's Ibias, outside every ammeter
START_COPIES = "* -------------------------------------------- en rising"
AFTER_COPIES = "* the operating point"

# The CMFB tails E and F take their whole current from vdd, through the cs
# diode and the pair halves whose drains sit on vdd, so they count as supply.
# (key, label, part, letters, drawn from vdd)
GROUPS = [
    ("load_a",      "main branch, outp (load_p A)",      "load_p",    "A", True),
    ("load_b",      "main branch, outn (load_p B)",      "load_p",    "B", True),
    ("pair_a",      "input pair, inp (pair_in A)",       "pair_in",   "A", False),
    ("pair_b",      "input pair, inn (pair_in B)",       "pair_in",   "B", False),
    ("null_tail",   "nulling pair tail (bias_n C)",      "bias_n",    "C", False),
    ("cmfb_e",      "CMFB tail, outp (bias_n E)",        "bias_n",    "E", True),
    ("cmfb_f",      "CMFB tail, outn (bias_n F)",        "bias_n",    "F", True),
    ("load_ref",    "load reference (bias_p A)",         "bias_p",    "A", True),
    ("vnc_bias",    "n cascode bias (bias_p B)",         "bias_p",    "B", True),
    ("vpc_bias",    "p cascode bias (vpc_diode A)",      "vpc_diode", "A", True),
    ("cmfb_mirror", "CMFB mirror output (cmfb_p B)",     "cmfb_p",    "B", True),
    ("start_copy",  "start-up comparison (start_copy A)", "start_copy", "A", True),
    ("boost_off",   "start-up boost, off (boost_sw A)",   "boost_sw",  "A", True),
]

# branch, groups summed, and the [bias] keys of its budget
BRANCHES = {
    "main branches":        (("load_a", "load_b"), ("ota_tail_a", "aux_tail_a")),
    "nulling pair":         (("null_tail",),       ("aux_tail_a",)),
    "common-mode feedback": (("cmfb_e", "cmfb_f"), ("cmfb_a",)),
}

FIGURES = [key for key, *_ in GROUPS] + ["ota_a", "cmp_a", "bias_a"]

DEVICE = re.compile(r"^X(\w+?)_M([A-Z])_(\d+)\s+(?:\S+\s+){4}(sky130_fd_pr__[np]fet_\w+)",
                    re.IGNORECASE)


# ---------------------------------------------------------------- fingers ---

def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SizingError(f"the netlist holds no subcircuit {name}")
    return match.group(0)


def fingers(ota_text):
    """Inner id names of every finger of each group, read from the fe_ota netlist."""
    body = subcircuit(ota_text, "fe_ota")
    found = {}
    for line in body.splitlines():
        match = DEVICE.match(line)
        if match:
            part, letter, index, model = match.groups()
            found.setdefault((part.lower(), letter.upper()), []).append(
                f"@m.xdut.x{part.lower()}_m{letter.lower()}_{index}.m{model.lower()}[id]")
    groups = {}
    for key, label, part, letter, _ in GROUPS:
        if (part, letter) not in found:
            raise SizingError(f"fe_ota has no device of group {part} {letter} ({label})")
        groups[key] = found[(part, letter)]
    return groups


# -------------------------------------------------------------------- run ---

def circuit(corner, includes):
    # The copies that start from en are dropped: the branches are read on the
    # first circuit, and at ss_cold and tt the sizing's gmin lets the joined
    # operating point settle with the first OTA off.
    lines = BENCH.read_text().split(".control")[0].splitlines()[1:]
    kept, copies = [], False
    for line in lines:
        if line.startswith(START_COPIES):
            copies = True
        elif line.startswith(AFTER_COPIES):
            copies = False
        if not copies:
            kept.append(line)
    body = [line.replace("{vdd}", f"{corner.vdd:g}") for line in kept
            if line.strip() and not line.startswith("*")]
    return [f".include {path}" for path in includes] + body


def control(groups):
    # The fingers are read at the end of the transient, because a bare op at
    # ss_cold fails its gmin and source stepping and settles with the OTA off.
    lines = ["tran 20n 10u 0 50n",
             "meas tran ota_a avg i(vota) from=8u to=10u",
             "meas tran cmp_a avg i(vcmp) from=8u to=10u",
             "meas tran bias_a avg i(vbia) from=8u to=10u",
             "print ota_a cmp_a bias_a"]
    names = ["ota_a", "cmp_a", "bias_a"]
    for key, devices in groups.items():
        for index, device in enumerate(devices, 1):
            lines.append(f"let {key}_{index} = abs({device})")
            names.append(f"{key}_{index}")
    lines += [f"print {name}" for name in names[3:]]
    return lines, names


def write_netlists(netlists, folder=FOLDER):
    missing = [name for name in CELLS if not netlists.get(name)]
    if missing:
        raise SizingError(f"no schematic netlist of {', '.join(missing)}")
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in CELLS:
        path = folder / f"{name}.spice"
        path.write_text(netlists[name])
        paths.append(path)
    return paths


def job(corner_name, netlists, folder=FOLDER):
    corner = find_corner(corner_name)
    groups = fingers(netlists["fe_ota"])
    lines, names = control(groups)
    deck = circuit(corner, write_netlists(netlists, folder))
    return (folder / corner.name, corner, "branch currents of the cells", deck, lines, names,
            groups)


def measure(netlists, corners=CORNERS, folder=FOLDER):
    """Figures in A of every group and ammeter, by corner."""
    jobs = [job(name, netlists, folder) for name in corners]
    runs = spice.simulate_many([entry[:6] + ({},) for entry in jobs])
    figures = {}
    for entry, values in zip(jobs, runs):
        groups = entry[6]
        found = {key: sum(values[f"{key}_{index}"] for index in range(1, len(devices) + 1))
                 for key, devices in groups.items()}
        found.update({name: values[name] for name in ("ota_a", "cmp_a", "bias_a")})
        figures[entry[1].name] = found
    return figures


# ---------------------------------------------------------------- figures ---

def figure(figures, corner, key):
    try:
        value = figures[corner][key]
    except (KeyError, TypeError):
        raise SizingError(f"no figure for {key} at {corner}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise SizingError(f"figure {key} at {corner} is {value!r}, not a current")
    return float(value)


def branch(figures, corner, name):
    keys, _ = BRANCHES[name]
    return sum(figure(figures, corner, key) for key in keys)


def budget(spec, name):
    _, keys = BRANCHES[name]
    try:
        return sum(float(spec["bias"][key]) for key in keys)
    except (KeyError, TypeError, ValueError):
        raise SizingError(f"[bias] lacks one of {', '.join(keys)} for the {name} "
                          "budget") from None


def supply_sum(figures, corner):
    return sum(figure(figures, corner, key) for key, *_, supply in GROUPS if supply)


def cells_total(figures, corner):
    return (figure(figures, corner, "ota_a") + figure(figures, corner, "cmp_a")
            + figure(figures, corner, "bias_a") + IBIAS)


def cells_bound(spec):
    try:
        return float(spec["bounds"]["cells_a"])
    except (KeyError, TypeError, ValueError):
        raise SizingError("[bounds] lacks cells_a, the bound of the cells' total") from None


# ------------------------------------------------------------------ check ---

def check(figures, spec):
    """Raises SizingError naming every branch whose worst corner misses its budget."""
    if not figures:
        raise SizingError("no corner was measured")
    failures = []

    # budgeted branches
    for name in BRANCHES:
        target = budget(spec, name)
        found = {corner: branch(figures, corner, name) for corner in figures}
        worst = max(found, key=lambda corner: abs(found[corner] / target - 1))
        if abs(found[worst] / target - 1) > BUDGET:
            failures.append(f"{name} draws {found[worst] * 1e6:.3f} uA at {worst}, "
                            f"budget {target * 1e6:.3f} uA +/- {BUDGET:.0%}")

    # ammeter against the groups
    for corner in figures:
        ammeter, groups = figure(figures, corner, "ota_a"), supply_sum(figures, corner)
        if ammeter <= 0 or abs(groups / ammeter - 1) > AGREE:
            failures.append(f"OTA supply at {corner}: ammeter {ammeter * 1e6:.3f} uA, "
                            f"groups {groups * 1e6:.3f} uA, more than {AGREE:.0%} apart")

    # cells' total
    bound = cells_bound(spec)
    totals = {corner: cells_total(figures, corner) for corner in figures}
    worst = max(totals, key=totals.get)
    if totals[worst] > bound:
        failures.append(f"cells' total draws {totals[worst] * 1e6:.3f} uA at {worst}, "
                        f"bound {bound * 1e6:.3f} uA")

    if failures:
        raise SizingError("branch currents off budget: " + "; ".join(failures))


# ------------------------------------------------------------------- text ---

def table(figures, spec, source):
    lines = [f"generated by python3 -m retrack.size currents (make sizing) from {source}",
             "Branch currents of the tracking front end"]
    for number, corner in enumerate(figures, 1):
        info = find_corner(corner)
        title = f"{number}. {corner} ({info.vdd:g} V, {info.temp:g} C)"
        lines += ["", title, "-" * len(title),
                  f"{'branch':<36} {'uA':>9} {'budget uA':>10}"]

        def row(label, value, limit=None):
            tail = "" if limit is None else f" {limit * 1e6:10.3f}"
            lines.append(f"{label:<36} {value * 1e6:9.3f}{tail}")

        values = {key: figure(figures, corner, key) for key in FIGURES}
        for key, label, *_ in GROUPS:
            row(label, values[key])
        for name in BRANCHES:
            row(name, branch(figures, corner, name), budget(spec, name))
        row("OTA supply, groups at 10 us", supply_sum(figures, corner))
        row("OTA supply, ammeter, 8 to 10 us", values["ota_a"])
        row("comparators, both waiting", values["cmp_a"])
        row("comparator, each", values["cmp_a"] / 2)
        row("fe_bias supply", values["bias_a"])
        row("ibias input", IBIAS)
        row("cells' total", cells_total(figures, corner), cells_bound(spec))
    return "\n".join(lines) + "\n"
