# ----------------------------------------------------------------------------
# test_digital.py   Icarus testbenches of the digital models
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from retrack import digital
from retrack.digital import DigitalError, compile_verilog

ROOT      = Path(__file__).resolve().parents[1]
MODELS    = ROOT / "digital"
BENCHES   = ROOT / "tests" / "digital"
EDGE_ONLY = ROOT / "tests" / "cases" / "phase_gen_edge_only.patch"

RELEASES    = ("rst_null", "rst_cmp", "rst_plate", "rst_sum", "rst_cf")
RELEASE_GAP = 50.0                              # ns, section 3.8 of the architecture
MIDDLE      = "11000000"                        # binary 128 in Gray code
CAPACITORS  = {"a": ("ph1a", "ph2a_up", "ph2a_dn"),
               "b": ("ph1b", "ph2b_up", "ph2b_dn")}


class TraceError(ValueError):
    pass


@pytest.fixture(scope="module")
def timing():
    return digital.timing()


# ------------------------------------------------------------------ traces ---

def parse(text):
    """Edges, marks and end time of a testbench trace; anything else fails."""
    edges, marks, end, last = [], [], None, 0.0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            if end is not None:
                raise ValueError
            if len(words) == 4 and words[0] == "at" and re.fullmatch(r"[01xz]+", words[3]):
                time = float(words[1])
                edges.append((time, words[2], words[3]))
            elif len(words) == 4 and words[0] == "mark":
                time = float(words[1])
                marks.append((time, words[2], int(words[3])))
            elif len(words) == 3 and words[0] == "mark":
                time = float(words[1])
                marks.append((time, words[2], None))
            elif len(words) == 2 and words[0] == "end":
                time = end = float(words[1])
            else:
                raise ValueError
        except ValueError:
            raise TraceError(f"line {number} not understood: {line!r}") from None
        if time < last:
            raise TraceError(f"line {number} goes back in time: {line!r}")
        last = time
    if end is None:
        raise TraceError("no end line, the testbench did not finish")
    return {"edges": edges, "marks": marks, "end": end}


def settled(trace):
    """Values of every signal after the last edge of each time step."""
    values, states = {}, []
    for time, name, value in trace["edges"]:
        if states and states[-1][0] == time:
            states.pop()
        values[name] = value
        states.append((time, dict(values)))
    return states


def windows(trace):
    """Name, expected count, start and stop of every marked window."""
    marks = trace["marks"]
    stops = [time for time, _, _ in marks[1:]] + [trace["end"]]
    return [(name, count, start, stop) for (start, name, count), stop in zip(marks, stops)]


def high(values, name):
    return values.get(name) == "1"


def simulate(model, tmp_path, parameters=None, models=MODELS):
    bench = f"{model}_tb"
    target = compile_verilog([BENCHES / f"{bench}.v", Path(models) / f"{model}.v"], bench,
                             tmp_path / f"{bench}.vvp", parameters)
    vvp = shutil.which("vvp")
    if vvp is None:
        raise DigitalError("vvp is not installed (apt package iverilog)")
    done = subprocess.run([vvp, "-n", str(target)], capture_output=True, text=True, timeout=60)
    if done.returncode != 0 or done.stderr.strip():
        raise DigitalError(f"vvp failed on {bench}:\n{done.stdout}{done.stderr}")
    return parse(done.stdout)


# --------------------------------------------------------------- sequencer ---

def check_releases(falls):
    """Least gap between the falls in their order, and the faults found."""
    missing = [name for name in RELEASES if name not in falls]
    if missing:
        return None, [f"release: {', '.join(missing)} never released while en was high"]
    times = [falls[name] for name in RELEASES]
    gaps = [later - earlier for earlier, later in zip(times, times[1:])]
    least = min(gaps)
    faults = []
    if least <= 0:
        faults.append("order: the phases are not released in the order " + ", ".join(RELEASES))
    if least < RELEASE_GAP:
        faults.append(f"gap: two releases {least:g} ns apart, less than {RELEASE_GAP:g} ns")
    return least, faults


def check_sequencer(trace):
    faults, least, cf_release = [], [], []
    states = settled(trace)
    for time, values in states:
        if high(values, "rst_null") and high(values, "rst_cf"):
            faults.append(f"together: rst_null and rst_cf at {time:g} ns")
        if values.get("en") == "0" and any(high(values, name) for name in RELEASES):
            faults.append(f"en low: a phase asserted at {time:g} ns")

    for name, _, start, stop in windows(trace):
        at_start = [values for time, values in states if time <= start][-1]
        if not all(high(at_start, phase) for phase in RELEASES[:4]) or high(at_start, "rst_cf"):
            faults.append(f"start: {name} does not assert the phases with en")
        en_fall = min([time for time, signal, value in trace["edges"]
                       if start < time < stop and signal == "en" and value == "0"] + [stop])
        falls, rises = {}, []
        for time, signal, value in trace["edges"]:
            if start <= time < en_fall and signal in RELEASES:
                if value == "0":
                    falls.setdefault(signal, time)
                elif signal == "rst_cf":
                    rises.append(time)
        if name == "abort":
            continue
        gap, found = check_releases(falls)
        faults += [f"{name} {fault}" for fault in found]
        if gap is not None:
            least.append(gap)
            cf_release.append(falls["rst_cf"] - start)
            if rises != [falls["rst_null"]]:
                faults.append(f"{name} cf: rst_cf not asserted once at the fall of rst_null")
    return {"least_gap_ns": min(least, default=None), "cf_release_ns": cf_release}, faults


# ----------------------------------------------------------------- counter ---

def to_binary(code):
    value = 0
    for bit in code:
        value = (value << 1) | ((value & 1) ^ int(bit))
    return value


def check_counter(trace):
    faults, wraps, steps = [], {"up": 0, "down": 0}, {}
    states = settled(trace)
    for name, expected, start, stop in windows(trace):
        inside = [values for time, values in states if start <= time < stop]
        earlier = [values for time, values in states if time < start][-1:]
        if name == "held":
            codes = [values.get("gray") for values in earlier + inside if high(values, "rst_sum")]
            if not codes or any(code != MIDDLE for code in codes):
                faults.append(f"held: {codes} under rst_sum instead of mid-code {MIDDLE}")
            continue

        previous = earlier[0].get("gray") if earlier else None
        count = 0
        for time, values in [(time, values) for time, values in states if start <= time < stop]:
            code = values.get("gray")
            if code == previous:
                continue
            count += 1
            if not re.fullmatch(r"[01]{8}", code or "") \
                    or not re.fullmatch(r"[01]{8}", previous or ""):
                faults.append(f"{name} bits: {previous} to {code} at {time:g} ns")
                previous = code
                continue
            changed = bin(int(code, 2) ^ int(previous, 2)).count("1")
            if changed != 1:
                faults.append(f"{name} bits: {changed} bits change at {time:g} ns")
            step = (to_binary(code) - to_binary(previous)) % 256
            if {1: "up", 255: "down"}.get(step) != name:
                faults.append(f"{name} step: {previous} to {code} at {time:g} ns")
            elif (name, to_binary(previous)) in (("up", 255), ("down", 0)):
                wraps[name] += 1
            previous = code
        if count != expected:
            faults.append(f"{name} count: {count} steps instead of {expected}")
        steps[name] = steps.get(name, 0) + count
    return {"wraps": wraps, "steps": steps}, faults


# ---------------------------------------------------------- phase generator ---

def check_phases(trace, gap_limit, repeat_limit):
    """Least gap, least repeat interval and events of every window."""
    faults, gaps, repeats, events = [], [], [], []
    falls, previous, next_capacitor = {}, {}, "a"
    for time, values in settled(trace):
        integrating = {capacitor: high(values, up) or high(values, down)
                       for capacitor, (_, up, down) in CAPACITORS.items()}
        if integrating["a"] and integrating["b"]:
            faults.append(f"together: C2a and C2b on the summing node at {time:g} ns")
        for capacitor, (reset, _, _) in CAPACITORS.items():
            if high(values, reset) and integrating[capacitor]:
                faults.append(f"overlap: ph1 and ph2 of C2{capacitor} at {time:g} ns")

        changed = {name: values.get(name) for name in values
                   if values.get(name) != previous.get(name) and name in previous}
        for name, value in changed.items():
            if value == "0" and previous[name] == "1":
                falls[name] = time
        if changed.get("rst_sum") == "1":
            next_capacitor = "a"
        for capacitor, (reset, up, down) in CAPACITORS.items():
            other = CAPACITORS["b" if capacitor == "a" else "a"]
            left = [falls[name] for name in (up, down) if name in falls]
            if changed.get(reset) == "1" and left:
                gaps.append(time - max(left))
            for name in (up, down):
                if changed.get(name) != "1":
                    continue
                events.append((time, capacitor, "up" if name == up else "down"))
                if reset in falls:
                    gaps.append(time - falls[reset])
                other_left = [falls[phase] for phase in other[1:] if phase in falls]
                if other_left:
                    gaps.append(time - max(other_left))
                if capacitor != next_capacitor:
                    faults.append(f"alternation: event on C2{capacitor} at {time:g} ns")
                next_capacitor = "b" if capacitor == "a" else "a"
        previous = values

    counts = {}
    for name, expected, start, stop in windows(trace):
        inside = [event for event in events if start <= event[0] < stop]
        counts[name] = len(inside)
        if len(inside) != expected:
            faults.append(f"window {name}: {len(inside)} events instead of {expected}")
        rising = {signal for time, signal, value in trace["edges"]
                  if start <= time < stop and value == "1" and signal in ("inc", "dec")}
        if len(rising) == 1:
            direction = "up" if rising == {"inc"} else "down"
            if any(event[2] != direction for event in inside):
                faults.append(f"window {name}: an event against the direction of the input")
        repeats += [later[0] - earlier[0] for earlier, later in zip(inside, inside[1:])]

    least_gap = min(gaps, default=None)
    least_repeat = min(repeats, default=None)
    if least_gap is None or least_gap < gap_limit:
        faults.append(f"gap: least gap {least_gap} ns against {gap_limit:g} ns")
    if least_repeat is not None and least_repeat < repeat_limit:
        faults.append(f"repeat: events {least_repeat:g} ns apart against {repeat_limit:g} ns")
    return {"least_gap_ns": least_gap, "least_repeat_ns": least_repeat, "events": counts}, faults


def phase_limits(timing):
    return timing["GAP"], timing["WAIT"] + timing["DELAY"] + timing["GAP"]


def run_phases(tmp_path, timing, models=MODELS, **changes):
    trace = simulate("phase_gen", tmp_path, {**timing, **changes}, models)
    return check_phases(trace, *phase_limits(timing))


def synthetic(lines):
    return parse("\n".join(lines + [f"end {1e6}"]))


def phase_trace(events):
    """Edges of the phase generator for events (time of the leave, capacitor, gap)."""
    lines = [f"at 0.0 {name} {1 if name.startswith('ph1') else 0}"
             for names in CAPACITORS.values() for name in names]
    lines += ["at 0.0 rst_sum 0"]
    integrating = None
    for time, capacitor, gap in events:
        reset, up, _ = CAPACITORS[capacitor]
        if integrating:
            lines.append(f"at {time} {CAPACITORS[integrating][1]} 0")
        lines.append(f"at {time} {reset} 0")
        lines.append(f"at {time + gap} {up} 1")
        if integrating:
            lines.append(f"at {time + gap} {CAPACITORS[integrating][0]} 1")
        integrating = capacitor
    return synthetic(lines)


# ---------------------------------------------------------------- generator ---

def test_timing_comes_from_the_design_files(timing):
    assert timing == pytest.approx({"DELAY": 30.0, "GAP": 10.0, "WAIT": 750.0})


@pytest.mark.parametrize("value, says", [(None, "missing"), ('"750n"', "not a number"),
                                         ("-7.5e-07", "positive")],
                         ids=["missing", "garbled", "negative"])
def test_timing_fails_on_a_bad_wait(tmp_path, value, says):
    text = digital.SIZES.read_text()
    line = re.search(r"^repeat_wait_s\s*=.*$", text, re.M).group(0)
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(text.replace(line, "" if value is None else f"repeat_wait_s = {value}"))
    with pytest.raises(DigitalError, match=says):
        digital.timing(sizes=sizes)


def test_timing_fails_without_the_spec(tmp_path):
    with pytest.raises(DigitalError, match="does not exist"):
        digital.timing(spec=tmp_path / "none.toml")


def test_build_writes_every_model_with_the_wait(tmp_path):
    assert digital.main(["--out", str(tmp_path)]) == 0
    assert sorted(path.stem for path in tmp_path.glob("*.vvp")) == sorted(digital.MODELS)
    text = (tmp_path / "frontend_logic.vvp").read_text()
    assert re.search(r'\.param/real "WAIT".*value=750\.000', text)


def test_compile_fails_without_iverilog(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DigitalError, match="iverilog is not installed"):
        digital.build("phase_gen", tmp_path, digital.timing())


def test_simulate_fails_without_vvp(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "iverilog").symlink_to(shutil.which("iverilog"))
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(DigitalError, match="vvp is not installed"):
        simulate("sequencer", tmp_path)


@pytest.mark.parametrize("value", [float("nan"), "750n"], ids=["nan", "text"])
def test_compile_fails_on_a_garbled_parameter(tmp_path, timing, value):
    with pytest.raises(DigitalError, match="WAIT"):
        digital.build("phase_gen", tmp_path, {**timing, "WAIT": value})


def test_compile_fails_on_a_broken_source(tmp_path):
    broken = tmp_path / "sequencer.v"
    broken.write_text((MODELS / "sequencer.v").read_text().replace("endmodule", ""))
    with pytest.raises(DigitalError, match="iverilog failed"):
        compile_verilog([broken], "sequencer", tmp_path / "sequencer.vvp")


# ------------------------------------------------------------------- traces ---

@pytest.mark.parametrize("text", ["at 1.0 en 1\ngarbage\nend 2.0", "at 1.0 en 1\nat 0.5 en 0\nend 2",
                                  "at 1.0 en 1\nmark 1.0 full", "at one en 1\nend 2"],
                         ids=["garbled", "backwards", "no_end", "bad_time"])
def test_parse_fails_on_a_bad_trace(text):
    with pytest.raises(TraceError):
        parse(text)


# ---------------------------------------------------------------- sequencer ---

def test_sequencer_releases_in_order(tmp_path):
    figures, faults = check_sequencer(simulate("sequencer", tmp_path))
    assert faults == []
    assert figures["least_gap_ns"] == pytest.approx(50.0)
    assert figures["cf_release_ns"] == pytest.approx([4250.0, 4250.0])


@pytest.mark.parametrize("change", [{"RELEASE_CMP": 4049.0}, {"RELEASE_CF": 4249.0}],
                         ids=["first_gap", "last_gap"])
def test_sequencer_fails_at_49_ns(tmp_path, change):
    figures, faults = check_sequencer(simulate("sequencer", tmp_path, change))
    assert figures["least_gap_ns"] == pytest.approx(49.0)
    assert any(fault.endswith("less than 50 ns") for fault in faults)


def test_sequencer_fails_out_of_order(tmp_path):
    _, faults = check_sequencer(simulate("sequencer", tmp_path, {"RELEASE_PLATE": 4030.0}))
    assert any("order" in fault for fault in faults)


def test_sequencer_fails_on_a_missing_release(tmp_path):
    _, faults = check_sequencer(simulate("sequencer", tmp_path, {"RELEASE_CF": 9000.0}))
    assert any("rst_cf never released" in fault for fault in faults)


@pytest.mark.parametrize("gaps", [(49.0, 60.0, 100.0, 50.0), (50.0, 100.0, 60.0, 49.0)],
                         ids=["short_first", "short_last"])
def test_release_check_takes_the_least_gap(gaps):
    times = [4000.0]
    for gap in gaps:
        times.append(times[-1] + gap)
    least, faults = check_releases(dict(zip(RELEASES, times)))
    assert least == 49.0 and len(faults) == 1


def test_sequencer_check_fails_on_overlap_and_en_low():
    trace = synthetic(["at 0.0 en 0", "at 0.0 rst_null 0", "at 0.0 rst_cf 0",
                       "at 10.0 en 1", "at 10.0 rst_null 1", "at 20.0 rst_cf 1",
                       "at 30.0 rst_null 0", "at 40.0 en 0"])
    _, faults = check_sequencer(trace)
    assert any(fault.startswith("together") for fault in faults)
    assert any(fault.startswith("en low") for fault in faults)


# ------------------------------------------------------------------ counter ---

def test_counter_steps_wraps_and_holds(tmp_path):
    figures, faults = check_counter(simulate("gray_counter", tmp_path))
    assert faults == []
    assert figures["steps"] == {"up": 300, "down": 600}
    assert figures["wraps"]["up"] >= 1 and figures["wraps"]["down"] >= 1


@pytest.mark.parametrize("code", ["11000011", "1100000x", "1100001"],
                         ids=["two_bits", "unknown", "short"])
def test_counter_check_fails_on_a_bad_step(code):
    trace = synthetic(["at 0.0 gray 11000000", "mark 10.0 up 1", f"at 20.0 gray {code}"])
    _, faults = check_counter(trace)
    assert any("bits" in fault for fault in faults)


def test_counter_check_counts_both_wraps():
    trace = synthetic(["at 0.0 gray 10000000", "mark 10.0 up 1", "at 20.0 gray 00000000",
                       "mark 30.0 down 1", "at 40.0 gray 10000000"])
    figures, faults = check_counter(trace)
    assert faults == [] and figures["wraps"] == {"up": 1, "down": 1}


# ---------------------------------------------------------- phase generator ---

def test_phases_keep_the_gap_and_never_overlap(tmp_path, timing):
    figures, faults = run_phases(tmp_path, timing)
    assert faults == []
    assert figures["least_gap_ns"] == pytest.approx(10.0)


def test_level_held_three_waits_gives_three_events(tmp_path, timing):
    figures, _ = run_phases(tmp_path, timing)
    assert figures["events"]["burst"] == 3
    assert figures["events"]["pulse"] == 1
    assert figures["events"]["held"] == 2


def test_repeat_waits_for_the_wait(tmp_path, timing):
    figures, _ = run_phases(tmp_path, timing)
    assert figures["least_repeat_ns"] == pytest.approx(sum(timing.values()))


def test_inc_and_dec_together_give_no_event(tmp_path, timing):
    figures, _ = run_phases(tmp_path, timing)
    assert figures["events"]["together"] == 0


def test_reset_holds_and_first_event_is_on_a(tmp_path, timing):
    figures, faults = run_phases(tmp_path, timing)
    assert figures["events"]["reset"] == 0 and figures["events"]["first"] == 1
    assert not any(fault.startswith("alternation") for fault in faults)


@pytest.mark.parametrize("change, says", [({"GAP": 9.0}, "gap"), ({"WAIT": 749.0}, "repeat")],
                         ids=["gap_9ns", "wait_749ns"])
def test_phase_check_fails_just_past_a_limit(tmp_path, timing, change, says):
    _, faults = run_phases(tmp_path, timing, **change)
    assert any(fault.startswith(says) for fault in faults)


@pytest.mark.parametrize("gaps", [(12.0, 11.0, 12.0), (11.0, 12.0, 12.0), (12.0, 12.0, 11.0)],
                         ids=["second", "first", "last"])
def test_phase_check_takes_the_least_gap(gaps):
    events = [(1000.0 * (index + 1), "ab"[index % 2], gap) for index, gap in enumerate(gaps)]
    figures, faults = check_phases(phase_trace(events), 10.0, 790.0)
    assert figures["least_gap_ns"] == pytest.approx(11.0)
    assert faults == []


@pytest.mark.parametrize("times", [(1000.0, 1795.0, 2595.0), (1000.0, 1800.0, 2595.0)],
                         ids=["short_first", "short_last"])
def test_phase_check_takes_the_least_repeat(times):
    trace = phase_trace([(time, "ab"[index % 2], 10.0) for index, time in enumerate(times)])
    trace["marks"] = [(0.0, "burst", 3)]
    figures, faults = check_phases(trace, 10.0, 796.0)
    assert figures["least_repeat_ns"] == pytest.approx(795.0)
    assert [fault.split(":")[0] for fault in faults] == ["repeat"]


@pytest.mark.parametrize("lines, says", [
    (["at 100.0 ph1a 0", "at 110.0 ph2a_up 1", "at 500.0 ph2b_dn 1"], "together"),
    (["at 100.0 ph1a 0", "at 110.0 ph2a_up 1", "at 500.0 ph1a 1"], "overlap"),
], ids=["both_plates", "own_phases"])
def test_phase_check_fails_on_overlap(lines, says):
    start = ["at 0.0 ph1a 1", "at 0.0 ph1b 1", "at 0.0 ph2a_up 0", "at 0.0 ph2b_dn 0"]
    _, faults = check_phases(synthetic(start + lines), 10.0, 790.0)
    assert any(fault.startswith(says) for fault in faults)


# ---------------------------------------------------------- planted edge bug ---

def test_edge_only_patch_applies_cleanly():
    assert EDGE_ONLY.read_text().startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-i", str(EDGE_ONLY)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "offset" not in done.stdout and "fuzz" not in done.stdout


def test_edge_only_generator_fails_the_burst(tmp_path, timing):
    copy = tmp_path / "copy"
    shutil.copytree(MODELS, copy / "digital")
    done = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(EDGE_ONLY)], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0 and "offset" not in done.stdout, done.stdout + done.stderr
    figures, faults = run_phases(tmp_path, timing, models=copy / "digital")
    assert figures["events"]["burst"] == 1
    assert any(fault.startswith("window burst") for fault in faults)
