# ----------------------------------------------------------------------------
# ota_spice.py   transistor-level runs of the telescopic OTA
# ----------------------------------------------------------------------------
import hashlib
import math

from . import spice
from .spice import (NULLING, SpiceError, Spread, check, corner_of, inner, instance, read_table,
                    sample_seeds, servo, simulate, simulate_many, tag)

BREAK = 1e9            # henry and farad of the loop breaker
STEPS = 200            # steps of a cascode bias sweep

OTA_DEVICES = ("input_pair", "aux_pair", "n_cascode", "p_cascode", "p_load", "tail", "aux_tail")
OTA_VALUES  = ("main_tail_a", "aux_tail_a", "vcm_v")
OTA_PARAMS  = ("vds", "vdsat", "gm", "gmbs", "gds", "id")

# Run folders are read from spice.RUNS at each call, so that a test which
# moves the runs of spice moves these too.


def check_ota(sizes):
    if not isinstance(sizes, dict):
        raise SpiceError(f"OTA sizes are a dict, not {sizes!r}")
    missing = [key for key in OTA_DEVICES + OTA_VALUES if key not in sizes]
    if missing:
        raise SpiceError(f"OTA sizes have no {', '.join(missing)}")
    for key in OTA_DEVICES:
        kind = "p" if key.startswith("p_") else "n"
        if check(sizes[key])["type"] != kind:
            raise SpiceError(f"the OTA's {key} must be {kind.upper()}MOS, "
                             f"not {sizes[key]['device']}")


def ota_circuit(sizes, corner, cascodes):
    """Telescopic OTA with ideal tails, servo and loops.

    cascodes holds the lines that drive vnc and vpc. The main differential
    input is node mid (p minus n), driven by Eloop and Vmain in series, and the
    auxiliary one is node auxd, driven by Efb through a loop breaker and Vaux.
    Both loops start open (gain 0).
    """
    check_ota(sizes)
    vdd, vcm = corner.vdd, sizes["vcm_v"]
    lines = [f"VDD vdd 0 {vdd:g}",
             f"VCM cm 0 {vcm:g}",
             *cascodes,

             # main inputs
             "Eloop loop 0 outp outn 0",
             "Vmain mid loop dc 0 ac 0",
             "Emp inp cm mid 0 0.5",
             "Emn inn cm mid 0 -0.5",

             # auxiliary inputs
             "Efb fb 0 outp outn 0",
             f"Lbreak fb hold {BREAK:g}",
             f"Cbreak hold 0 {BREAK:g}",
             "Vaux auxd hold dc 0 ac 0",
             "Eap auxp cm auxd 0 0.5",
             "Ean auxn cm auxd 0 -0.5",

             # tails
             f"Itail vdd vbt {sizes['main_tail_a']:g}",
             instance("tailref", "vbt", "vbt", "0", "0", sizes["tail"]),
             instance("tail", "tail", "vbt", "0", "0", sizes["tail"]),
             f"Iaux vdd vba {sizes['aux_tail_a']:g}",
             instance("atailref", "vba", "vba", "0", "0", sizes["aux_tail"]),
             instance("atail", "atail", "vba", "0", "0", sizes["aux_tail"]),

             servo("vpl", "v(outp)", "v(outn)", vcm, vdd)]
    for side in ("p", "n"):
        lines += [instance(f"pl{side}", f"pl{side}", "vpl", "vdd", "vdd", sizes["p_load"]),
                  instance(f"pc{side}", f"out{side}", "vpc", f"pl{side}", "vdd",
                           sizes["p_cascode"]),
                  instance(f"nc{side}", f"out{side}", "vnc", f"dr{side}", "0",
                           sizes["n_cascode"]),
                  instance(f"in{side}", f"dr{side}", f"in{side}", "tail", "0",
                           sizes["input_pair"]),
                  instance(f"ax{side}", f"dr{side}", f"aux{side}", "atail", "0",
                           sizes["aux_pair"])]
    return lines


# instance names of the p side and the tails
OTA_NAMES = {"input_pair": "inp", "aux_pair": "axp", "n_cascode": "ncp", "p_cascode": "pcp",
             "p_load": "plp", "tail": "tail", "aux_tail": "atail"}
OTA_NODES = ("outp", "outn", "drp", "plp", "tail", "atail", "vpl", "vnc", "vpc", "vbt", "vba")


def margin(sizes, role):
    """nutmeg expression of VDS minus vdsat of one OTA device."""
    name, device = OTA_NAMES[role], sizes[role]
    return (f"(abs({inner(name, device, 'vds')}) - abs({inner(name, device, 'vdsat')}))")


def cascode_biases(sizes, corner):
    """Cascode gate voltages that split the headroom evenly, from two sweeps.

    The servo holds the outputs at vcm_v, so vnc moves only the node between
    pair and cascode, and vpc only the node between load and cascode. Each is
    swept with the other held where its devices conduct.
    """
    vcm, vdd = sizes["vcm_v"], corner.vdd
    # Each sweep starts where both devices conduct and runs toward the one that
    # starves, and the first crossing is taken.
    sweeps = {"nbalance": ("Vnc", vcm + 0.8, vcm - 0.1),
              "pbalance": ("Vpc", vcm - 0.9, vdd - 0.1)}
    cascodes = [f"Vnc vnc 0 {vcm + 0.45:g}", f"Vpc vpc 0 {vcm - 0.5:g}"]
    circuit = ota_circuit(sizes, corner, cascodes)
    parameters = [inner(OTA_NAMES[role], sizes[role], parameter)
                  for role in ("input_pair", "n_cascode", "p_cascode", "p_load")
                  for parameter in ("vds", "vdsat")]
    balance = {"nbalance": f"{margin(sizes, 'input_pair')} - {margin(sizes, 'n_cascode')}",
               "pbalance": f"{margin(sizes, 'p_load')} - {margin(sizes, 'p_cascode')}"}
    control = ["set wr_singlescale", "set wr_vecnames", "save " + " ".join(parameters)]
    for name, (source, start, stop) in sweeps.items():
        control += [f"dc {source} {start:g} {stop:g} {(stop - start) / STEPS:g}",
                    f"let {name} = {balance[name]}",
                    f"wrdata {name}.txt {name}"]
    folder = spice.RUNS / f"ota_bias_{ota_tag(sizes)}_{corner.name}"
    simulate(folder, corner, "cascode bias sweeps", circuit, control, [])

    found = {}
    for name, key in (("nbalance", "n_cascode_v"), ("pbalance", "p_cascode_v")):
        axis, values = read_table(folder, f"{name}.txt", name)
        found[key] = crossing(folder, axis, values, sweeps[name][0])
    return found


def crossing(folder, axis, values, source):
    for index in range(len(values) - 1):
        low, high = values[index], values[index + 1]
        if (low <= 0 < high) or (high < 0 <= low):
            return axis[index] + (axis[index + 1] - axis[index]) * low / (low - high)
    raise SpiceError(f"{folder}: no value of {source} in the sweep gives both devices the "
                     "same margin above vdsat")


def ota_tag(sizes):
    text = "_".join(tag(sizes[key]) for key in OTA_DEVICES)
    text += "".join(f"_{sizes[key]:g}" for key in OTA_VALUES)
    return hashlib.sha256(text.encode()).hexdigest()[:10]


def bias_lines(biases):
    missing = [key for key in ("n_cascode_v", "p_cascode_v") if key not in biases]
    if missing:
        raise SpiceError(f"OTA biases have no {', '.join(missing)}")
    return [f"Vnc vnc 0 {biases['n_cascode_v']:.6f}", f"Vpc vpc 0 {biases['p_cascode_v']:.6f}"]


def telescopic_ota(sizes, corner, biases=None):
    """Operating point and DC gains of the telescopic OTA with ideal biases."""
    check_ota(sizes)
    corner = corner_of(corner)
    chosen = biases is None
    if chosen:
        biases = cascode_biases(sizes, corner)
    circuit = ota_circuit(sizes, corner, bias_lines(biases))

    control, names = ["op"], []
    for role, name in OTA_NAMES.items():
        for parameter in OTA_PARAMS:
            control.append(f"let {role}_{parameter} = abs({inner(name, sizes[role], parameter)})")
            names.append(f"{role}_{parameter}")
    for node in OTA_NODES:
        control.append(f"let node_{node} = v({node})")
        names.append(f"node_{node}")
    control += [f"print {name}" for name in names]
    control += ["alter @vmain[acmag] = 1",
                "ac lin 1 1 1",
                "let main_gain = mag(v(outp) - v(outn)) / mag(v(mid))",
                "print main_gain",
                "alter @vmain[acmag] = 0",
                "alter @vaux[acmag] = 1",
                "ac lin 1 1 1",
                "let aux_gain = mag(v(outp) - v(outn)) / mag(v(auxp) - v(auxn))",
                "print aux_gain"]
    names += ["main_gain", "aux_gain"]
    folder = spice.RUNS / f"ota_{ota_tag(sizes)}_{corner.name}"
    values = simulate(folder, corner, "telescopic OTA", circuit, control, names)

    devices = {}
    for role in OTA_NAMES:
        entry = {parameter: values[f"{role}_{parameter}"] for parameter in OTA_PARAMS}
        entry["vdsat_gm_id"] = 2 * entry["id"] / entry["gm"]
        entry["margin"] = entry["vds"] - entry["vdsat"]
        devices[role] = entry
    return {"corner": corner.name,
            "biases": {"n_cascode_v": biases["n_cascode_v"],
                       "p_cascode_v": biases["p_cascode_v"], "chosen": chosen},
            "devices": devices,
            "nodes": {node: values[f"node_{node}"] for node in OTA_NODES},
            "main_gain": values["main_gain"],
            "main_gain_db": 20 * math.log10(values["main_gain"]),
            "aux_gain": values["aux_gain"],
            "aux_gain_db": 20 * math.log10(values["aux_gain"]),
            "folder": folder}


def nulled_residue(sizes, corner="tt", samples=40, seed=1, biases=None):
    """Main offset and nulled residue of samples mismatch runs of the OTA.

    Each run first nulls the outputs through the main inputs with the
    auxiliary gates at vcm_v (offset), then holds the main inputs at vcm_v and
    closes the auxiliary loop, and refers the differential output to the main
    input through that run's own main gain (residue). Both are the differential
    input, p minus n, that nulls the outputs. expected is the offset over one
    plus the auxiliary path gain of the same run.
    """
    check_ota(sizes)
    corner = corner_of(corner)
    if biases is None:
        biases = cascode_biases(sizes, corner)
    circuit = ota_circuit(sizes, corner, bias_lines(biases))
    control = [f"alter eloop gain = {NULLING:g}",
               "op",
               "let offset = v(mid)",
               "print offset",

               # outputs to the auxiliary gates of the same side close a negative loop
               "alter eloop gain = 0",
               "alter efb gain = 1",
               "op",
               "let output = v(outp) - v(outn)",
               "print output",

               # the loop breaker opens the auxiliary loop at 1 Hz
               "alter @vmain[acmag] = 1",
               "ac lin 1 1 1",
               "let main_gain = real((v(outp) - v(outn)) / v(mid))",
               "print main_gain",
               "alter @vmain[acmag] = 0",
               "alter @vaux[acmag] = 1",
               "ac lin 1 1 1",
               "let aux_gain = real((v(outp) - v(outn)) / (v(auxp) - v(auxn)))",
               "print aux_gain"]
    names = ["offset", "output", "main_gain", "aux_gain"]
    base = f"null_{ota_tag(sizes)}_{corner.name}_{seed}"
    jobs = [(spice.RUNS / f"{base}_{index:03d}", corner, "nulled OTA offset", circuit, control,
             names, {"mismatch": True, "seed": sample})
            for index, sample in enumerate(sample_seeds(seed, samples))]
    runs = simulate_many(jobs)
    for job, values in zip(jobs, runs):
        if values["main_gain"] >= 0 or values["aux_gain"] >= 0:
            raise SpiceError(f"{job[0]}: a gain of the OTA is not inverting")
    return {"biases": {key: biases[key] for key in ("n_cascode_v", "p_cascode_v")},
            "offset": Spread.of(values["offset"] for values in runs),
            "residue": Spread.of(-values["output"] / values["main_gain"] for values in runs),
            "expected": Spread.of(values["offset"] / (1 - values["aux_gain"]) for values in runs),
            "main_gain": tuple(values["main_gain"] for values in runs),
            "aux_gain": tuple(values["aux_gain"] for values in runs)}
