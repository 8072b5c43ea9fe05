# ----------------------------------------------------------------------------
# test_route.py   grid router paths, failures and drawn rules
# ----------------------------------------------------------------------------

import itertools

import klayout.db as db
import pytest

from retrack.devices import Canvas
from retrack.route import RouteError, Router
from retrack.tech import load

TECH = load("sky130")
METALS = ("m1", "m2", "m3", "m4")
CUTS = ("via", "via2", "via3")
RAIL = 0.2


def canvas():
    return Canvas(TECH, "route")


def rail(board, router, net, x, y0, y1, layer="m3"):
    """A drawn rail, 0.4 um wide and centred on x, given to the router as a pin."""
    box = (x - RAIL, y0, x + RAIL, y1)
    board.box(layer, *box)
    router.pin(net, layer, box)
    return box


def count(board):
    return sum(board.cell.shapes(index).size() for index in board.layout.layer_indexes())


def drawn(router, net, layer):
    region = db.Region()
    for name, box in router.shapes[net]:
        if name == layer:
            region.insert(db.DBox(*box).to_itype(0.001))
    return region.merged()


def layer_region(board, layer):
    index = board.layout.find_layer(*TECH.layer(layer))
    if index is None:
        return db.Region()
    return db.Region(board.cell.begin_shapes_rec(index)).merged()


def um(value):
    return int(round(value * 1000))


# ------------------------------------------------------------------ paths ---

def test_crossing_nets_use_other_layers():
    board = canvas()
    router = Router(board)
    rail(board, router, "a", 0.0, 2.0, 2.8)
    rail(board, router, "a", 8.0, 2.0, 2.8)
    rail(board, router, "b", 4.0, -0.4, 0.4)
    rail(board, router, "b", 4.0, 4.4, 5.2)
    lengths = router.route(["a", "b"])

    assert lengths["a"] > 0 and lengths["b"] > 0
    assert {name for name, _ in router.shapes["b"]} & {"m2", "m4"}
    for layer in METALS:
        a, b = drawn(router, "a", layer), drawn(router, "b", layer)
        assert (a & b).is_empty(), layer
        assert a.separation_check(b, um(TECH[f"{layer}.space"])).is_empty(), layer


def test_walled_pin_fails_and_draws_nothing():
    board = canvas()
    router = Router(board)
    rail(board, router, "free", 8.0, 0.0, 0.8)
    rail(board, router, "free", 8.0, 6.4, 7.2)
    rail(board, router, "trapped", 0.0, 3.2, 4.0)
    rail(board, router, "trapped", 4.0, 3.2, 4.0)

    # ring of other metal on m3, covers on m2 and m4
    board.box("m3", -1.6, 1.6, 1.6, 2.0)
    board.box("m3", -1.6, 5.2, 1.6, 5.6)
    board.box("m3", -1.6, 1.6, -1.2, 5.6)
    board.box("m3", 1.2, 1.6, 1.6, 5.6)
    board.box("m2", -0.8, 2.4, 0.8, 4.8)
    router.keepout("m4", (-0.8, 2.4, 0.8, 4.8))
    before = count(board)

    with pytest.raises(RouteError, match="trapped"):
        router.route(["free", "trapped"])
    assert count(board) == before


def test_mirrored_pair():
    board = canvas()
    router = Router(board)
    for net, sign in (("outp", -1), ("outm", 1)):
        rail(board, router, net, sign * 4.0, 0.0, 0.8)
        rail(board, router, net, sign * 1.6, 6.4, 7.2)
    board.box("m4", -3.4, 2.2, -2.2, 2.6)       # on one side only
    lengths = router.route([], pairs=[("outp", "outm")], axis=0.0)

    assert lengths["outp"] == lengths["outm"] > 0
    left = sorted((layer, box) for layer, box in router.shapes["outp"])
    right = sorted((layer, (round(-box[2], 3), box[1], round(-box[0], 3), box[3]))
                   for layer, box in router.shapes["outm"])
    assert left == right
    for layer in METALS:
        assert (drawn(router, "outp", layer) & drawn(router, "outm", layer)).is_empty()


def test_pair_pins_must_mirror():
    board = canvas()
    router = Router(board)
    rail(board, router, "outp", -4.0, 0.0, 0.8)
    rail(board, router, "outm", 4.8, 0.0, 0.8)
    with pytest.raises(RouteError, match="outp") as failure:
        router.route([], pairs=[("outp", "outm")], axis=0.0)
    assert "outm" in str(failure.value)


def test_shield_keeps_m2_out():
    board = canvas()
    router = Router(board)
    rail(board, router, "vin", 0.0, -0.4, 0.4, layer="m2")
    rail(board, router, "vin", 0.0, 9.2, 10.0, layer="m2")
    board.box("marker.shield", -8.0, 3.2, 8.0, 6.4)
    router.route(["vin"])

    marker = layer_region(board, "marker.shield")
    assert (drawn(router, "vin", "m2") & marker).is_empty()
    assert not ((drawn(router, "vin", "m3") + drawn(router, "vin", "m4")) & marker).is_empty()


# ------------------------------------------------------------------ inputs ---

@pytest.mark.parametrize("options, message", [
    (dict(layers=("m1", "m9")), "m9"),
    (dict(layers=("m1", "m3")), "adjacent"),
    (dict(pitch=0.0), "positive"),
    (dict(pitch=-0.8), "positive"),
    (dict(pitch=0.803), "grid"),
    (dict(pitch=0.5), "below"),
    (dict(area=(0, 0, 1)), "four numbers"),
])
def test_bad_router(options, message):
    with pytest.raises(ValueError, match=message):
        Router(canvas(), **options)


def test_bad_pins():
    router = Router(canvas())
    with pytest.raises(ValueError, match="unknown layer"):
        router.pin("a", "metal7", (0, 0, 1, 1))
    with pytest.raises(ValueError, match="routing layers"):
        router.pin("a", "li", (0, 0, 1, 1))
    with pytest.raises(ValueError, match="no grid node"):
        router.pin("a", "m3", (0.1, 0.1, 0.3, 0.3))
    with pytest.raises(ValueError, match="has no pins"):
        router.route(["ghost"])


# ------------------------------------------------------------------- rules ---

def test_drawn_metal_meets_rules():
    board = canvas()
    router = Router(board)
    nets = {}
    nets["vdd"] = [rail(board, router, "vdd", 0.0, 0.0, 3.2),
                   rail(board, router, "vdd", 6.4, 4.0, 7.2),
                   rail(board, router, "vdd", 5.6, 10.4, 11.2)]
    nets["outp"] = [rail(board, router, "outp", 0.8, 0.0, 3.2),
                    rail(board, router, "outp", 4.0, 6.4, 7.2)]
    nets["bias"] = [rail(board, router, "bias", 1.6, 0.0, 3.2)]
    board.box("m1", -1.005, 8.595, 8.205, 9.005)
    router.pin("bias", "m1", (-1.005, 8.595, 8.205, 9.005))
    board.box("m2", 3.05, 2.2, 3.35, 4.2)          # other metal in the way
    board.box("m1", 2.0, 4.6, 5.0, 4.9)
    nets["tail"] = [rail(board, router, "tail", 7.2, 0.0, 1.6),
                    rail(board, router, "tail", 7.2, 10.4, 11.2)]
    board.box("m2", 5.6, 9.6, 8.8, 9.9)            # so tail climbs to m4
    router.route(list(nets))

    # width, spacing and area of each whole layer, pins included
    for layer in METALS:
        metal = layer_region(board, layer)
        assert any(not drawn(router, net, layer).is_empty() for net in nets), layer
        width = um(TECH[f"{layer}.width"])
        space = um(TECH[f"{layer}.space"])
        area = {"m1": 0.083, "m2": 0.0676, "m3": 0.240, "m4": 0.240}[layer]
        assert metal.width_check(width).is_empty(), layer
        assert metal.space_check(space).is_empty(), layer
        assert metal.with_area(0, round(area * 1e6) + 1, False).is_empty(), layer
        assert metal.grid_check(5, 5).is_empty(), layer

    # spacing between different nets, drawn wires against every other net's metal
    for first, second in itertools.permutations(nets, 2):
        for layer in METALS:
            wire = drawn(router, first, layer)
            other = drawn(router, second, layer)
            for box in nets[second]:
                other.insert(db.DBox(*box).to_itype(0.001))
            assert wire.separation_check(other, um(TECH[f"{layer}.space"])).is_empty()
            assert (wire & other).is_empty()

    # every cut enclosed by the metal on both sides
    for cut, below, above in zip(CUTS, METALS, METALS[1:]):
        cuts = layer_region(board, cut)
        for layer in (below, above):
            assert cuts.not_inside(layer_region(board, layer)).is_empty(), (cut, layer)
        assert cuts.width_check(um(TECH[f"{cut}.size"])).is_empty()
