# ----------------------------------------------------------------------------
# test_tech.py   process data and kit rule values
# ----------------------------------------------------------------------------

import functools
import re

import pytest

import retrack as rc
from retrack.devices import draw
from retrack.tech import TechError, load
from retrack.tech.sky130 import _RULES

NUMBER = re.compile(r"(?<![\w.])\d+(?:\.\d+)?")
FOLLOWING = 6


@functools.cache
def deck_lines(deck):
    return load().deck_path(deck).read_text().splitlines()


def rule_text(rule):
    lines = deck_lines(rule.deck)
    if rule.deck == "klayout":
        keys = (f'"{rule.name}"', f'output("{rule.name}"')
    elif rule.name.startswith("(") or " " in rule.name:
        keys = (rule.name,)
    else:
        keys = (f"({rule.name})",)
    found = [index for index, line in enumerate(lines) if any(key in line for key in keys)]
    assert found, f"{rule.name} is not in the {rule.deck} deck"
    first = found[0]

    # Magic gives the message after the value it checks, so a tagged message is
    # read as its whole backslash-joined statement rather than the lines below.
    if rule.deck == "magic" and keys[0].startswith("("):
        start, end = first, first
        while start > 0 and lines[start - 1].rstrip().endswith("\\"):
            start -= 1
        while end + 1 < len(lines) and lines[end].rstrip().endswith("\\"):
            end += 1
        text = lines[start:end + 1]
    else:
        text = lines[first:first + 1 + FOLLOWING]
    return " ".join(" ".join(text).split())


def numbers(text):
    return [float(token) for token in NUMBER.findall(text)]


def deck_value(key, rule):
    if rule.deck == "klayout":
        return rule.value
    scale = 1e6 if key.endswith(".area") else 1e3
    return round(rule.value * scale)


# --------------------------------------------------------------------- kit ---

def test_unknown_kit():
    with pytest.raises(TechError, match="nokit"):
        load("nokit")


def test_kit_missing_from_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TechError, match="not found"):
        load()


def test_decks_present():
    tech = load()
    for deck in ("klayout", "magic"):
        assert tech.deck_path(deck).is_file()


# ------------------------------------------------------------------- rules ---

@pytest.mark.parametrize("key", sorted(_RULES))
def test_rule_stated_in_deck(key):
    rule = load().rules[key]
    text = rule_text(rule)
    value = deck_value(key, rule)
    assert any(abs(number - value) < 1e-9 for number in numbers(text)), (
        f"{key} = {value} not found near {rule.name}: {text}")


def test_rule_units_by_hand():
    tech = load()
    endcap = tech.rules["poly.endcap"]
    assert (tech["poly.endcap"], endcap.deck) == (0.13, "magic")
    assert 130 in numbers(rule_text(endcap))
    assert 0.13 not in numbers(rule_text(endcap))
    assert 0.27 in numbers(rule_text(tech.rules["diff.space"]))


def test_unknown_rule():
    with pytest.raises(TechError, match="poly.nothing"):
        load()["poly.nothing"]


# ----------------------------------------------------------- device ranges ---

@pytest.mark.parametrize("dev, w, l", [
    ("nfet_03v3_nvt", 1.0, 0.5),
    ("nfet_03v3_nvt", 1.0, 0.9),
    ("pfet_01v8_lvt", 1.0, 0.35),
    ("nfet_01v8_lvt", 0.42, 0.15),
    ("sky130_fd_pr__nfet_01v8_lvt", 2.0, 0.5),
])
def test_device_in_range(dev, w, l):
    info = load().device(dev, w=w, l=l)
    assert info["model"] == "sky130_fd_pr__" + dev.removeprefix("sky130_fd_pr__")


@pytest.mark.parametrize("l", [0.4, 0.495, 0.905, 1.0])
def test_native_length_range(l):
    with pytest.raises(TechError, match=r"L from 0\.5 to 0\.9 um"):
        load().device("nfet_03v3_nvt", w=1.0, l=l)


@pytest.mark.parametrize("dev, w, l, message", [
    ("pfet_01v8_lvt", 1.0,  0.3,    r"L = 0\.3 um"),
    ("nfet_01v8_lvt", 0.41, 0.5,    r"W = 0\.41 um"),
    ("nfet_03v3_nvt", 1.0,  0.5025, r"off the 0\.005 um grid"),
    ("nfet_99v9",     1.0,  0.5,    "'nfet_99v9' is not supported"),
])
def test_device_refused(dev, w, l, message):
    with pytest.raises(TechError, match=message):
        load().device(dev, w=w, l=l)


# -------------------------------------------------------------- primitives ---

def test_diff_pair_refuses_before_drawing(monkeypatch):
    canvases = []
    monkeypatch.setattr(draw.Canvas, "__init__",
                        lambda self, *args, **kwargs: canvases.append(args))
    with pytest.raises(TechError, match=r"L = 0\.3 um"):
        rc.diff_pair(dev="pfet_01v8_lvt", w=2.0, l=0.3, fingers=8, pattern="ABBA/BAAB",
                     ring="ntap")
    assert canvases == []
