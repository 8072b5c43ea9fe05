# ----------------------------------------------------------------------------
# test_currents.py   branch currents of the cells against their budgets
# ----------------------------------------------------------------------------
import copy
import math
from pathlib import Path

import pytest

from retrack.blocks import fe_bias, fe_caps, fe_comparator, fe_ota
from retrack.sizing import currents, spice
from retrack.sizing.gmid import find_corner
from retrack.sizing.inputs import SizingError, load_spec, read_sizes

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
SPEC    = load_spec()
BIAS    = SPEC["bias"]


def figures_at(**scales):
    """One corner on budget, each group scaled as given, the ammeter following."""
    side = (BIAS["ota_tail_a"] + BIAS["aux_tail_a"]) / 2
    found = {"load_a": side, "load_b": side, "pair_a": BIAS["ota_tail_a"] / 2,
             "pair_b": BIAS["ota_tail_a"] / 2, "null_tail": BIAS["aux_tail_a"],
             "cmfb_e": BIAS["cmfb_a"] / 2, "cmfb_f": BIAS["cmfb_a"] / 2,
             "load_ref": 0.25e-6, "vnc_bias": 0.125e-6, "vpc_bias": 0.25e-6,
             "cmfb_mirror": 0.15e-6, "start_copy": 0.07e-6, "boost_off": 0.01e-6,
             "ota_a": 6.3e-6, "cmp_a": 1.0e-6, "bias_a": 0.5e-6}
    for key, scale in scales.items():
        found[key] *= scale
    found["ota_a"] = sum(found[key] for key, *_, supply in currents.GROUPS if supply)
    return found


def scaled(branch, scale):
    keys, _ = currents.BRANCHES[branch]
    return figures_at(**{key: scale for key in keys})


# ------------------------------------------------------------------ check ---

@pytest.mark.parametrize("branch", list(currents.BRANCHES))
@pytest.mark.parametrize("scale", [0.91, 1.09])
def test_branch_just_inside_its_budget_passes(branch, scale):
    currents.check({"tt": scaled(branch, scale), "ff_hot": figures_at()}, SPEC)


@pytest.mark.parametrize("branch", list(currents.BRANCHES))
@pytest.mark.parametrize("scale", [0.89, 1.11])
def test_branch_just_outside_its_budget_names_it(branch, scale):
    with pytest.raises(SizingError, match=f"{branch} draws .* at tt"):
        currents.check({"ss_cold": figures_at(), "tt": scaled(branch, scale)}, SPEC)


def test_total_just_above_the_bound_fails():
    found = figures_at()
    found["cmp_a"] += currents.cells_bound(SPEC) * 1.001 - currents.cells_total({"tt": found},
                                                                                 "tt")
    with pytest.raises(SizingError, match="cells' total draws .* at tt"):
        currents.check({"tt": found}, SPEC)


@pytest.mark.parametrize("first, second", [("tt", "ff_hot"), ("ff_hot", "tt")])
@pytest.mark.parametrize("low, high, worst", [(0.93, 1.12, "ff_hot"), (0.85, 1.05, "tt")])
def test_worst_corner_is_named_in_either_order(first, second, low, high, worst):
    values = {"tt": scaled("common-mode feedback", low),
              "ff_hot": scaled("common-mode feedback", high)}
    figures = {first: values[first], second: values[second]}
    with pytest.raises(SizingError, match=f"common-mode feedback draws .* at {worst}"):
        currents.check(figures, SPEC)


@pytest.mark.parametrize("key, value", [("null_tail", None), ("cmfb_e", "0.2u"),
                                        ("load_a", math.nan)])
def test_missing_or_garbled_figure_fails(key, value):
    found = figures_at()
    if value is None:
        del found[key]
    else:
        found[key] = value
    with pytest.raises(SizingError, match=key):
        currents.check({"tt": found}, SPEC)


def test_ammeter_apart_from_the_groups_fails():
    found = figures_at()
    found["ota_a"] *= 1.03
    with pytest.raises(SizingError, match="OTA supply at tt"):
        currents.check({"tt": found}, SPEC)


def test_fingers_are_read_from_the_netlist():
    lines = [".subckt fe_ota vdd vss"]
    for key, _, part, letter, _ in currents.GROUPS:
        kind = "p" if part in ("load_p", "bias_p", "vpc_diode", "cmfb_p") else "n"
        count = 3 if key == "load_a" else 1
        lines += [f"X{part}_M{letter}_{index} d g s b sky130_fd_pr__{kind}fet_01v8_lvt W=1 L=1"
                  for index in range(1, count + 1)]
    lines.append(".ends")
    found = currents.fingers("\n".join(lines))
    assert found["load_a"] == [f"@m.xdut.xload_p_ma_{index}.msky130_fd_pr__pfet_01v8_lvt[id]"
                               for index in (1, 2, 3)]
    with pytest.raises(SizingError, match="load_p B"):
        currents.fingers("\n".join(line for line in lines if "load_p_MB" not in line))


# ---------------------------------------------------------------- ngspice ---

def schematics(sizes):
    return {"fe_ota":        fe_ota(sizes, route=False).spice,
            "fe_comparator": fe_comparator(sizes, route=False).spice,
            "fe_bias":       fe_bias(route=False).spice,
            "fe_caps":       fe_caps().spice}


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("currents")
    netlists = schematics(read_sizes())
    return folder, netlists, currents.measure(netlists, ("tt",), folder)


def comparator_bench(netlists, folder):
    corner = find_corner("tt")
    text = (BENCHES / "comp_delay.sp").read_text()
    head, tail = text.split(".control")
    includes = currents.write_netlists(netlists, folder)
    circuit = [f".include {path}" for path in includes]
    circuit += [line.replace("{vdd}", f"{corner.vdd:g}") for line in head.splitlines()[1:]
                if line.strip() and not line.startswith("*")]
    control = [line for line in tail.split(".endc")[0].splitlines() if line.strip()]
    control += ["let wait_own_ua = wait_v * 1e6", "print wait_own_ua"]
    return spice.simulate(folder / "comp_delay", corner, "comp_delay", circuit, control,
                          ["wait_ua", "wait_own_ua"])


def test_report_agrees_with_the_comparator_bench_and_the_ammeter(measured):
    # wait_ua adds the comparator's branch of fe_bias, which i(vcmp) of the
    # report leaves out, so the comparison takes the bench's own supply share
    folder, netlists, figures = measured
    bench = comparator_bench(netlists, folder)
    each = figures["tt"]["cmp_a"] / 2 * 1e6
    ammeter, groups = figures["tt"]["ota_a"], currents.supply_sum(figures, "tt")
    print(f"tt: comparator {each:.3f} uA in the report, {bench['wait_own_ua']:.3f} uA of "
          f"wait_ua {bench['wait_ua']:.3f} uA on comp_delay; OTA ammeter "
          f"{ammeter * 1e6:.3f} uA, groups {groups * 1e6:.3f} uA")
    assert each == pytest.approx(bench["wait_own_ua"], rel=0.10)
    assert groups == pytest.approx(ammeter, rel=0.02)


def test_unreachable_cmfb_budget_names_the_branch(measured):
    _, _, figures = measured
    spec = copy.deepcopy(SPEC)
    spec["bias"]["cmfb_a"] = 0.2e-6
    with pytest.raises(SizingError, match="common-mode feedback draws .* at tt"):
        currents.check(figures, spec)


def test_spec_without_the_cells_bound_fails():
    spec = copy.deepcopy(SPEC)
    del spec["bounds"]["cells_a"]
    with pytest.raises(SizingError, match="cells_a"):
        currents.check({"tt": figures_at()}, spec)


def test_circuit_holds_the_first_copy_only():
    lines = currents.circuit(find_corner("tt"), ["x.spice"])
    instances = [line.split()[-1] for line in lines if line.startswith("X")]
    assert instances.count("fe_ota") == 1 and instances.count("fe_bias") == 1
    assert any(line.startswith(".nodeset") for line in lines)
    assert not any(line.startswith("+") for line in lines)
