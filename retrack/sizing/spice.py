# ----------------------------------------------------------------------------
# spice.py   transistor-level ngspice runs for the sizing report
# ----------------------------------------------------------------------------
import concurrent.futures
import functools
import hashlib
import math
import random
import re
import statistics
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

from ..devices.mos import MosArray, strip_diffusion
from ..tech import TechError, load
from .gmid import ROOT, Corner, GmidError, find_corner, gmin, library, run_ngspice

RUNS    = ROOT / "build" / "sizing" / "runs"
PREFIX  = "sky130_fd_pr__"
NGSPICE = "ngspice"
WORKERS = 4
NULLING = 1e3          # gain of the ideal loops that null an offset
SERVO   = 1e3          # gain of the ideal common-mode servo
FINE    = 1e-24        # abstol of decks that resolve junction currents

KEYS = ("device", "w", "l", "fingers")


class SpiceError(GmidError):
    pass


@dataclass(frozen=True)
class Spread:
    values: tuple
    mean: float
    sigma: float

    @classmethod
    def of(cls, values):
        values = tuple(values)
        sigma = statistics.stdev(values) if len(values) > 1 else 0.0
        return cls(values, statistics.fmean(values), sigma)


@dataclass(frozen=True)
class PairOffset(Spread):
    gm_pair: float
    gm_load: float


# ---------------------------------------------------------------- devices ---

@functools.lru_cache(maxsize=None)
def _tech():
    try:
        return load("sky130")
    except TechError as error:
        raise SpiceError(str(error)) from None


def check(device):
    """The kit's entry for a device dict, after checking its keys and size."""
    if not isinstance(device, dict):
        raise SpiceError(f"a device is a dict with the keys {', '.join(KEYS)}, not {device!r}")
    missing = [key for key in KEYS if key not in device]
    if missing:
        raise SpiceError(f"device {device} has no {', '.join(missing)}")
    fingers = device["fingers"]
    if isinstance(fingers, bool) or not isinstance(fingers, (int, float)) \
            or fingers != int(fingers) or fingers < 1:
        raise SpiceError(f"device {device}: fingers must be a whole number of at least 1")
    try:
        return _tech().device(device["device"], w=device["w"], l=device["l"])
    except TechError as error:
        raise SpiceError(f"device {device}: {error}") from None


def model(device):
    return PREFIX + device["device"].removeprefix(PREFIX)


def diffusion(device):
    """ad, as, pd and ps (um2, um) of one device drawn as a single MosArray row.

    Strips alternate source and drain from the left end, so with an even count
    of fingers both end strips are source. Every perimeter runs round its whole
    strip, gate edges included, as Magic extracts it.
    """
    check(device)
    w, l, fingers = device["w"], device["l"], int(device["fingers"])

    # MosArray reads only the canvas's tech while it sets its pitch, so a
    # stand-in canvas gives the drawn pitch without drawing anything.
    array  = MosArray(SimpleNamespace(tech=_tech()), device["device"], w, l)
    shared = array.pitch - l
    end    = array.end + shared / 2
    strips = [end] + [shared] * (fingers - 1) + [end]
    sides = [strip_diffusion(width, w) for width in strips]
    source, drain = sides[0::2], sides[1::2]

    def total(group, part):
        return round(sum(side[part] for side in group), 6)

    return total(drain, 0), total(source, 0), total(drain, 1), total(source, 1)


def instance(name, drain, gate, source, body, device):
    """Device line with the total W over nf fingers and its drawn diffusion."""
    ad, as_, pd, ps = diffusion(device)
    fingers = int(device["fingers"])
    total = round(device["w"] * fingers, 6)
    return (f"X{name} {drain} {gate} {source} {body} {model(device)} W={total:g} "
            f"L={device['l']:g} nf={fingers} ad={ad:g} as={as_:g} pd={pd:g} ps={ps:g}")


def inner(name, device, parameter):
    return f"@m.x{name}.m{model(device)}[{parameter}]"


def tag(device):
    return (f"{device['device'].removeprefix(PREFIX)}_{device['w']:g}x{device['l']:g}"
            f"x{int(device['fingers'])}")


# ------------------------------------------------------------------ decks ---

def corner_of(corner):
    return corner if isinstance(corner, Corner) else find_corner(corner)


def deck(corner, title, circuit, control, mismatch=False, seed=None, options=()):
    option = " ".join([f".option gmin={gmin(corner):g}", *options,
                       *([] if seed is None else [f"seed={seed}"])])
    lines = [f"* {title} at {corner.name}",
             f".lib {library()} {corner.process}",
             # the library section sets the switch to 0, so it is set after .lib
             f".param mc_mm_switch={1 if mismatch else 0}",
             f".temp {corner.temp:g}",
             option,
             *circuit,
             ".control", *control, ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, corner, title, circuit, control, names, mismatch=False, seed=None,
             options=()):
    """Run one deck in its own folder; returns the printed values of names."""
    folder = Path(folder)
    if folder.exists():
        for table in folder.glob("*.txt"):
            table.unlink()
    text = deck(corner, title, circuit, control, mismatch, seed, options)
    log = run_ngspice(folder, text, SpiceError, NGSPICE)
    return read_values(folder, log, names)


def read_values(folder, log, names):
    values = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE | re.I)
        if not match:
            raise SpiceError(f"{folder}: ngspice printed no value for {name}, see ngspice.log")
        try:
            value = float(match.group(1))
        except ValueError:
            raise SpiceError(f"{folder}: ngspice printed '{match.group(1)}' for {name}, "
                             "which is not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"{folder}: ngspice printed {value} for {name}")
        values[name] = value
    return values


def read_table(folder, name, column):
    """Scale and one column of a table written by wrdata with vector names."""
    path = Path(folder) / name
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError:
        raise SpiceError(f"{folder}: ngspice wrote no {name}") from None
    if len(rows) < 3 or rows[0][1:] != [column]:
        raise SpiceError(f"{folder}: {name} does not hold the one column {column}")
    try:
        data = [[float(field) for field in row] for row in rows[1:]]
    except ValueError:
        raise SpiceError(f"{folder}: {name} holds a value that is not a number") from None
    if any(len(row) != 2 or not all(map(math.isfinite, row)) for row in data):
        raise SpiceError(f"{folder}: {name} has a short or non-finite row")
    return [row[0] for row in data], [row[1] for row in data]


def _simulate(job):
    return simulate(*job[:6], **job[6])


def simulate_many(jobs):
    """Runs of (folder, corner, title, circuit, control, names, options) on
    at most WORKERS processes, in the order given."""
    with concurrent.futures.ProcessPoolExecutor(min(WORKERS, len(jobs))) as pool:
        return list(pool.map(_simulate, jobs))


def sample_seeds(seed, samples):
    # Seeds drawn from one generator keep the samples of a short run a prefix
    # of a long one, and stay clear of the seeds of a call with another seed.
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise SpiceError(f"a Monte Carlo run needs a whole number of samples, at least 2, "
                         f"not {samples!r}")
    generator = random.Random(seed)
    return [generator.randrange(1, 2 ** 31 - 1) for _ in range(samples)]


# ---------------------------------------------------------------- leakage ---

# A voltage source's branch current carries rounding near 1e-18 A, which is
# more than a junction leaks at -40 C, so node currents are read from the
# model's own drain and junction currents, and abstol drops to FINE so that a
# floating node between two pairs settles to that level.

def drain_current(name, device, kind):
    """nutmeg expression of the current into a device's drain terminal.

    The model reports id in the frame of its channel, so the expression holds
    only while the drain is at or beyond the source (VDS >= 0 for NMOS).
    """
    sign = "" if kind == "n" else "-"
    return f"{sign}({inner(name, device, 'id')} - {inner(name, device, 'ibd')})"


def junction_leakage(device, corner, node_v):
    """Current in A out of a node held at node_v through one off switch.

    The switch's drain is the node and its source is held at the same level by
    a second source, so the channel carries nothing. The gate and the body sit
    at the far rail (vss for NMOS, vdd for PMOS). A positive current discharges
    the node and a negative one charges it.
    """
    kind = check(device)["type"]
    corner = corner_of(corner)
    rail = "0" if kind == "n" else "vdd"
    circuit = [f"VDD vdd 0 {corner.vdd:g}",
               f"VN node 0 {node_v:g}",
               f"VF far 0 {node_v:g}",
               instance("sw", "node", rail, "far", rail, device)]
    control = ["op", f"let leakage = {drain_current('sw', device, kind)}", "print leakage"]
    folder = RUNS / f"leakage_{tag(device)}_{node_v:g}_{corner.name}"
    values = simulate(folder, corner, f"off {model(device)} at {node_v:g} V", circuit, control,
                      ["leakage"], options=[f"abstol={FINE:g}"])
    return values["leakage"]


def off_conductance(device, corner, level_v, across_v=0.01):
    """Channel conductance in S of an off switch with across_v near level_v.

    Gate and body sit at the far rail. The current is the model's channel
    current, so the junctions, which carry no part of the held difference,
    are left out.
    """
    kind = check(device)["type"]
    corner = corner_of(corner)
    circuit = [f"VDD vdd 0 {corner.vdd:g}",
               f"VA a 0 {level_v:g}",
               f"VB b 0 {level_v + across_v:g}"]
    if kind == "p":
        circuit.append(instance("sw", "a", "vdd", "b", "vdd", device))
    else:
        circuit.append(instance("sw", "b", "0", "a", "0", device))
    control = ["op", f"let conductance = abs({inner('sw', device, 'id')}) / {across_v:g}",
               "print conductance"]
    folder = RUNS / f"off_{tag(device)}_{level_v:g}_{corner.name}"
    values = simulate(folder, corner, f"off {model(device)} channel", circuit, control,
                      ["conductance"], options=[f"abstol={FINE:g}"])
    return values["conductance"]


# ----------------------------------------------------------- capacitance ---

def capacitances(corner, items, title, label, frequency=1e6):
    """Small-signal capacitance in F at the terminals of each of several devices.

    Each item is (device, levels, driven): levels gives the DC voltage of d, g,
    s and b, and driven names the terminals (one or more of "dgsb", at one DC
    level) that take an AC volt while the others stay at AC ground. The
    capacitance is the imaginary part of that source's current over omega,
    which far above the device's output pole leaves its conductance out.
    """
    corner = corner_of(corner)
    circuit, control, names = [], [f"ac lin 1 {frequency:g} {frequency:g}"], []
    for index, (device, levels, driven) in enumerate(items):
        check(device)
        if set(levels) != set("dgsb") or not driven or set(driven) - set("dgsb") or \
                len({levels[key] for key in driven}) != 1:
            raise SpiceError(f"capacitance item {index}: levels need d, g, s and b, and the "
                             f"driven terminals one level, not {levels} and {driven!r}")
        nodes = {key: (f"x{index}" if key in driven else f"{key}{index}") for key in "dgsb"}
        circuit.append(f"Vx{index} x{index} 0 dc {levels[driven[0]]:g} ac 1")
        for key, node in nodes.items():
            if key not in driven:
                circuit.append(f"V{node} {node} 0 dc {levels[key]:g}")
        circuit.append(instance(f"c{index}", *(nodes[key] for key in "dgsb"), device))
        control.append(f"let cap{index} = imag(-i(vx{index})) / {2 * math.pi * frequency:g}")
        names.append(f"cap{index}")
    control.append("print " + " ".join(names))
    folder = RUNS / f"cap_{label}_{corner.name}"
    values = simulate(folder, corner, title, circuit, control, names)
    found = [values[name] for name in names]
    if any(value <= 0 for value in found):
        raise SpiceError(f"{folder}: a terminal capacitance came out at or below zero")
    return found


# -------------------------------------------------------------- resistors ---

def pseudo_stack(device, stack, top, bottom):
    """Lines of stack diode-connected NMOS pairs in series from top to bottom.
    The first device of the stack is named 0a."""
    info = check(device)
    if info["type"] != "n":
        raise SpiceError(f"pseudo-resistor pairs are NMOS with the body at vss, "
                         f"not {device['device']}")
    if isinstance(stack, bool) or not isinstance(stack, int) or stack < 1:
        raise SpiceError(f"stack must be a whole number of pairs, not {stack!r}")
    lines, upper = [], top
    for index in range(stack):
        middle = f"m{index}"
        lower = bottom if index == stack - 1 else f"n{index}"
        lines += [instance(f"{index}a", upper, middle, middle, "0", device),
                  instance(f"{index}b", lower, middle, middle, "0", device)]
        upper = lower
    return lines


def pseudo_resistance(device, stack, corner, level_v, across_v=0.05):
    """Resistance in Ohm of stack pairs with across_v centred on level_v.

    The current is all that the upper terminal delivers, its own junction
    leakage included, so forcing it back into the upper terminal restores
    across_v. Note that at ff_hot the junctions of the middle nodes draw about
    as much from both terminals as the channel carries, so this figure falls
    with the stack and lies far below the incremental resistance.
    """
    corner = corner_of(corner)
    circuit = [f"VA a 0 {level_v + across_v / 2:g}",
               f"VB b 0 {level_v - across_v / 2:g}",
               *pseudo_stack(device, stack, "a", "b")]
    control = ["op", f"let current = {drain_current('0a', device, 'n')}", "print current"]
    folder = RUNS / f"pseudo_{tag(device)}_{stack}_{level_v:g}_{across_v:g}_{corner.name}"
    values = simulate(folder, corner, f"{stack} pseudo-resistor pairs", circuit, control,
                      ["current"], options=[f"abstol={FINE:g}"])
    if values["current"] <= 0:
        raise SpiceError(f"{folder}: no current through the pairs with {across_v:g} V across")
    return across_v / values["current"]


def pseudo_incremental(device, stack, corner, level_v, across_v=0.0, frequency=1e-6):
    """Small-signal resistance in Ohm of stack pairs with across_v centred on level_v.

    This is the resistance that sets the forgetting time constant. It is read
    from an AC run far below every pole, because at ff_hot the junction leakage
    of the inner nodes swamps the DC current through the pairs. A conductance
    below ten times gmin cannot be told from the solver's floor, so it is taken
    at that floor, which errs toward a lower resistance.
    """
    corner = corner_of(corner)
    circuit = [f"VA a 0 dc {level_v + across_v / 2:g} ac 1",
               f"VB b 0 dc {level_v - across_v / 2:g} ac 0",
               *pseudo_stack(device, stack, "a", "b")]
    control = [f"ac lin 1 {frequency:g} {frequency:g}",
               "let conductance = real(-i(va))",
               "print conductance"]
    folder = RUNS / f"pseudo_ac_{tag(device)}_{stack}_{level_v:g}_{across_v:g}_{corner.name}"
    values = simulate(folder, corner, f"{stack} pseudo-resistor pairs, small signal", circuit,
                      control, ["conductance"], options=[f"abstol={FINE:g}"])
    return 1 / max(values["conductance"], 10 * gmin(corner))


def transmission_gate_resistance(nmos, pmos, corner, level_v, across_v=0.005):
    """On-resistance in Ohm of an NMOS and a PMOS in parallel at level_v."""
    for device, kind in ((nmos, "n"), (pmos, "p")):
        if check(device)["type"] != kind:
            raise SpiceError(f"{device['device']} cannot be the {kind.upper()}MOS of a "
                             "transmission gate")
    corner = corner_of(corner)
    circuit = [f"VDD vdd 0 {corner.vdd:g}",
               f"VA a 0 {level_v + across_v / 2:g}",
               f"VB b 0 {level_v - across_v / 2:g}",
               instance("n", "a", "vdd", "b", "0", nmos),
               instance("p", "a", "0", "b", "vdd", pmos)]
    folder = RUNS / f"tgate_{tag(nmos)}_{tag(pmos)}_{level_v:g}_{corner.name}"
    values = simulate(folder, corner, "transmission gate", circuit,
                      ["op", "let current = -i(va)", "print current"], ["current"])
    if values["current"] <= 0:
        raise SpiceError(f"{folder}: no current through the gate with {across_v:g} V across")
    return across_v / values["current"]


# ----------------------------------------------------------------- offset ---

def servo(node, plus, minus, level, vdd):
    """PMOS gate drive that holds the common mode of plus and minus at level.

    The output is bounded by a tanh to 0.3 V beyond either rail, because an
    unbounded servo lets the operating point settle on a collapsed branch with
    the gates hundreds of volts below vss.
    """
    middle, reach = vdd / 2, vdd / 2 + 0.3
    return (f"B{node} {node} 0 V = {middle:g} + {reach:g} * tanh({SERVO / reach:g} * "
            f"(({plus} + {minus}) / 2 - {level:g}))")


def offset_circuit(pair, load, current_a, corner, vcm_v):
    """NMOS pair on an ideal tail with PMOS loads, and an ideal loop that
    moves the differential input (node vid, p minus n) until the drains match."""
    for device, kind in ((pair, "n"), (load, "p")):
        if check(device)["type"] != kind:
            raise SpiceError(f"{device['device']} cannot be the {kind.upper()}MOS of the pair")
    vdd = corner.vdd
    return [f"VDD vdd 0 {vdd:g}",
            f"VCM cm 0 {vcm_v:g}",
            "Eip inp cm vid 0 0.5",
            "Ein inn cm vid 0 -0.5",
            f"Eloop vid 0 dp dn {NULLING:g}",
            f"Itail tail 0 {2 * current_a:g}",
            instance("pp", "dp", "inp", "tail", "0", pair),
            instance("pn", "dn", "inn", "tail", "0", pair),
            instance("lp", "dp", "gl", "vdd", "vdd", load),
            instance("ln", "dn", "gl", "vdd", "vdd", load),
            servo("gl", "v(dp)", "v(dn)", vcm_v, vdd)]


def offset_montecarlo(pair, load, current_a, corner="tt", samples=40, seed=1, vcm_v=0.72):
    """Input-referred offset of samples mismatch runs of an NMOS pair with
    PMOS loads, as a PairOffset.

    The offset is the differential input, p minus n, that nulls the drains.
    gm_pair and gm_load are the mean transconductances of one side's devices
    over the runs, for a hand calculation of the load's share.
    """
    corner = corner_of(corner)
    circuit = offset_circuit(pair, load, current_a, corner, vcm_v)
    control = ["op",
               "let offset = v(vid)",
               f"let gm_pair = {inner('pp', pair, 'gm')}",
               f"let gm_load = {inner('lp', load, 'gm')}",
               "print offset gm_pair gm_load"]
    names = ["offset", "gm_pair", "gm_load"]
    base = f"offset_{tag(pair)}_{tag(load)}_{current_a:g}_{vcm_v:g}_{corner.name}_{seed}"
    jobs = [(RUNS / f"{base}_{index:03d}", corner, "pair offset", circuit, control, names,
             {"mismatch": True, "seed": sample})
            for index, sample in enumerate(sample_seeds(seed, samples))]
    runs = simulate_many(jobs)
    spread = Spread.of(values["offset"] for values in runs)
    return PairOffset(spread.values, spread.mean, spread.sigma,
                      statistics.fmean(values["gm_pair"] for values in runs),
                      statistics.fmean(values["gm_load"] for values in runs))


# ------------------------------------------------------------- comparator ---

# The reset phases fall 50 ns apart, as the sequencer orders them, and the OTA
# outputs step apart once the comparator has waited for a few microseconds.
COMPARATOR_EDGES   = {"rst_cmp": 4e-6, "rst_plate": 4.05e-6, "step": 8e-6, "stop": 10e-6}
COMPARATOR_WINDOWS = {"reset": (2e-6, 3.9e-6), "waiting": (6e-6, 7.9e-6),
                      "tripped": (9e-6, 10e-6)}
COMPARATOR_NETS    = {"vdd": "vddc", "vss": "0", "outp": "outp", "outn": "outn",
                      "vrefp": "vrefp", "vrefn": "vrefn", "ibias": "ibias", "en": "vdd",
                      "rst_cmp": "rst_cmp", "rst_plate": "rst_plate", "out": "out"}


def subcircuit_ports(text):
    """Name and ports of the one subcircuit that text holds."""
    lines = [line.split() for line in text.splitlines()
             if line.strip() and not line.lstrip().startswith("*")]
    if not lines or lines[0][0].lower() != ".subckt" or len(lines[0]) < 3:
        raise SpiceError("the netlist does not begin with a .subckt line and its ports")
    if lines[-1][0].lower() != ".ends":
        raise SpiceError(f"the subcircuit {lines[0][1]} has no .ends line")
    return lines[0][1], lines[0][2:]


def comparator_current(subcircuit, corner, ibias_a, vcm_v, reference_v, source_ohm, step_v):
    """Supply and bias current in A of one comparator in reset, waiting and tripped.

    subcircuit is the comparator's netlist. ibias takes an ideal current, the
    references sit reference_v apart about vcm_v behind source_ohm each, and
    the OTA outputs stay at vcm_v until they step apart by step_v. Each state
    is averaged over a window clear of the edges, and the output must be low
    in reset and while waiting, and high once tripped.
    """
    corner = corner_of(corner)
    name, ports = subcircuit_ports(subcircuit)
    unknown = [port for port in ports if port not in COMPARATOR_NETS]
    missing = [port for port in COMPARATOR_NETS if port not in ports]
    if unknown or missing:
        raise SpiceError(f"the comparator {name} has ports {' '.join(ports)}, not "
                         f"{' '.join(COMPARATOR_NETS)}")
    vdd, edges = corner.vdd, COMPARATOR_EDGES

    def falling(at):
        return f"pwl(0 {vdd:g} {at:g} {vdd:g} {at + 2e-9:g} 0)"

    circuit = [*subcircuit.strip().splitlines(),
               f"VDD vdd 0 {vdd:g}",
               "Vcmp vdd vddc 0",
               f"Ibias vdd ibias {ibias_a:g}",
               f"Vrp rp 0 {vcm_v + reference_v / 2:g}",
               f"Vrn rn 0 {vcm_v - reference_v / 2:g}",
               f"Rrp rp vrefp {source_ohm:g}",
               f"Rrn rn vrefn {source_ohm:g}",
               f"Vrc rst_cmp 0 {falling(edges['rst_cmp'])}",
               f"Vrpl rst_plate 0 {falling(edges['rst_plate'])}",

               # OTA outputs
               f"Vcm cm 0 {vcm_v:g}",
               f"Vd vd 0 pwl(0 0 {edges['step']:g} 0 {edges['step'] + 1e-9:g} {step_v:g})",
               "Eop outp cm vd 0 0.5",
               "Eon outn cm vd 0 -0.5",
               f"X1 {' '.join(COMPARATOR_NETS[port] for port in ports)} {name}"]
    control, names = [f"tran 5n {edges['stop']:g} 0 20n"], []
    for state, (start, stop) in COMPARATOR_WINDOWS.items():
        control += [f"meas tran {state} avg i(vcmp) from={start:g} to={stop:g}",
                    f"meas tran {state}_out avg v(out) from={start:g} to={stop:g}"]
        names += [state, f"{state}_out"]
    control.append("print " + " ".join(names))
    digest = hashlib.sha256(subcircuit.encode()).hexdigest()[:10]
    folder = RUNS / f"comparator_{digest}_{corner.name}"
    values = simulate(folder, corner, "comparator current", circuit, control, names)
    if values["reset_out"] > vdd / 2 or values["waiting_out"] > vdd / 2 or \
            values["tripped_out"] < vdd / 2:
        raise SpiceError(f"{folder}: the comparator output is not low in reset and while "
                         f"waiting and high once tripped ({values['reset_out']:.2f}, "
                         f"{values['waiting_out']:.2f} and {values['tripped_out']:.2f} V)")
    return {state: values[state] + ibias_a for state in COMPARATOR_WINDOWS}
