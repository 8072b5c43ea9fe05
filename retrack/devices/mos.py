# ----------------------------------------------------------------------------
# mos.py   multi-finger MOS arrays with shared diffusion
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field

from ..place import DUMMY, Placed
from .contacts import cut_line
from .draw import snap_up

# wiring of the array
BUS_WIDTH  = 0.30
BUS_PITCH  = 0.50
RAIL_WIDTH = 0.40
RAIL_PITCH = 0.80
STRIP_M1   = 0.26
GATE_LI    = (0.35, 0.21)
GATE_RISE  = 0.30
TRACK_GAP  = 0.45
RAIL_GAP   = 0.60


@dataclass
class Finger:
    group: str
    gate:  str
    left:  str
    right: str


@dataclass
class RowPlan:
    fingers: list
    breaks:  list = field(default_factory=list)


def plan_row(slots, nets, dummies, tie):
    """Fingers of one row with the net of every diffusion strip.

    Each slot continues the strip before it where its source or drain can.
    Both starting orientations are tried and the one with fewer diffusion
    breaks is kept, so ABBA with one finger a letter needs no break.
    """
    best = None
    for first in ("source", "drain"):
        plan = _orient(slots, nets, first)
        if best is None or len(plan.breaks) < len(best.breaks):
            best = plan

    # A dummy shares the end strip only where that strip is common to every
    # group, so that no single drain carries the dummies' diffusion. Elsewhere
    # it stands on its own diffusion with every terminal on the tie net.
    fingers = best.fingers
    common = set.intersection(*({drain, source} for drain, _, source in nets.values()))
    breaks = [index + dummies for index in best.breaks]
    first, last = fingers[0].left, fingers[-1].right
    head_net = first if first in common else tie
    tail_net = last if last in common else tie
    head = [Finger(DUMMY, tie, head_net, head_net) for _ in range(dummies)]
    tail = [Finger(DUMMY, tie, tail_net, tail_net) for _ in range(dummies)]
    if dummies and head_net != first:
        breaks.insert(0, dummies)
    if dummies and tail_net != last:
        breaks.append(dummies + len(fingers))
    return RowPlan(head + fingers + tail, breaks)


def _orient(slots, nets, first):
    fingers, breaks = [], []
    previous = None
    for letter, count in slots:
        drain, gate, source = nets[letter]
        if previous is None:
            start = source if first == "source" else drain
        elif previous in (source, drain):
            start = previous
        else:
            start = source
        other = drain if start == source else source
        if previous is not None and previous != start:
            breaks.append(len(fingers))
        left = start
        for _ in range(count):
            right = other if left == start else start
            fingers.append(Finger(letter, gate, left, right))
            left = right
        previous = left
    return RowPlan(fingers, breaks)


class MosArray:
    def __init__(self, canvas, dev, w, l):
        self.canvas = canvas
        self.tech = tech = canvas.tech
        self.info = tech.device(dev, w=w, l=l)
        self.w, self.l = w, l
        licon = tech["licon.size"]
        self.head = max(l, licon + 2 * tech["licon.poly_enc"])
        pitch = max(l + licon + 2 * tech["licon.space_gate"],
                    GATE_LI[0] + tech["li.space"],
                    self.head + tech["poly.space"],
                    STRIP_M1 + tech["m1.space"])
        self.pitch = snap_up(tech, pitch)
        self.end = licon / 2 + tech["licon.diff_enc_end"]
        self.gate_y = snap_up(tech, w + GATE_RISE)
        self.placed = []
        self.rows = []
        self.wires = []
        self.dummy_gates = []

    # ------------------------------------------------------------ geometry ---

    def row_width(self, plan):
        count = len(plan.fingers)
        gap = 2 * self.end + self.tech["diff.space"]
        return count * self.pitch + 2 * self.end + len(plan.breaks) * gap

    def draw_row(self, plan, index, x0, y0, flip):
        tech = self.tech
        sign = -1 if flip else 1
        canvas = _Rows(self.canvas, y0, sign)
        licon = tech["licon.size"]
        l, w = self.l, self.w

        # strip and gate positions
        strips, gates, islands = [], [], []
        x = round(x0 + self.end, 6)
        start = x0
        for position, finger in enumerate(plan.fingers):
            if position in plan.breaks:
                islands.append((start, x + self.end))
                x = round(x + 2 * self.end + tech["diff.space"], 6)
                start = x - self.end
            if position == 0 or position in plan.breaks:
                strips.append((x, finger.left))
            gates.append((round(x + self.pitch / 2, 6), finger))
            x = round(x + self.pitch, 6)
            strips.append((x, finger.right))
        islands.append((start, round(x + self.end, 6)))

        # diffusion, implants and threshold adjust
        implant = "nsdm" if self.info["type"] == "n" else "psdm"
        for left, right in islands:
            canvas.box("diff", left, 0, right, w)
        enc = tech["implant.enc_diff"]
        canvas.box(implant, islands[0][0] - enc, -enc, islands[-1][1] + enc, w + enc)
        if self.info["vt"] == "lvtn":
            enc = tech["lvtn.enc_gate"]
            canvas.box("lvtn", islands[0][0] - enc, -enc, islands[-1][1] + enc, w + enc)
        elif self.info["vt"] == "native":
            enc = tech["lvid.enc_gate"]
            canvas.box("lvid", islands[0][0] - enc, -enc, islands[-1][1] + enc, w + enc)
            enc = tech["lvtn.enc_gate"]
            canvas.box("lvtn", islands[0][0] - enc, -enc, islands[-1][1] + enc, w + enc)
            enc = tech["hvi.enc_diff"]
            canvas.box("hvi", islands[0][0] - enc, -enc, islands[-1][1] + enc,
                       self.gate_y + licon + enc)

        # gates with their contact heads
        endcap = tech["poly.endcap"]
        enc_end = tech["licon.poly_enc_end"]
        for gate_x, finger in gates:
            canvas.box("poly", gate_x - l / 2, -endcap, gate_x + l / 2, self.gate_y)
            canvas.box("poly", gate_x - self.head / 2, self.gate_y - enc_end,
                       gate_x + self.head / 2, self.gate_y + licon + enc_end)
            canvas.box("licon", gate_x - licon / 2, self.gate_y, gate_x + licon / 2,
                       self.gate_y + licon)
            rise = (GATE_LI[1] - licon) / 2
            canvas.box("li", gate_x - GATE_LI[0] / 2, self.gate_y - rise,
                       gate_x + GATE_LI[0] / 2, self.gate_y + licon + rise)
            self.placed.append(Placed(finger.group, gate_x, round(y0 + sign * w / 2, 6), index))
            if finger.group == DUMMY:
                canvas.box("marker.dummy", gate_x - l / 2, 0, gate_x + l / 2, w)
                self.dummy_gates.append((gate_x, canvas.y(self.gate_y + licon / 2), finger.gate))
                continue
            mcon = tech["mcon.size"]
            canvas.box("mcon", gate_x - mcon / 2, self.gate_y, gate_x + mcon / 2,
                       self.gate_y + mcon)
            reach = canvas.y(self.gate_y + licon / 2)
            edge = canvas.y(self.gate_y - tech["m1.enc_mcon_end"])
            self.wires.append({"x": gate_x, "net": finger.gate, "kind": "gate", "row": index,
                               "from": edge, "pad": reach, "toward": sign})
        npc = tech["npc.enc_licon"]
        canvas.box("npc", gates[0][0] - licon / 2 - npc, self.gate_y - npc,
                   gates[-1][0] + licon / 2 + npc, self.gate_y + licon + npc)

        # source and drain strips
        for strip_x, net in strips:
            cuts = cut_line(canvas, "licon", strip_x, 0, w, margin=tech["licon.diff_enc_end"])
            low = min(cut[0] for cut in cuts) - tech["li.enc_end"] - 0.005
            high = max(cut[1] for cut in cuts) + tech["li.enc_end"] + 0.005
            canvas.box("li", strip_x - licon / 2, low, strip_x + licon / 2, high)
            mcons = cut_line(canvas, "mcon", strip_x, low, high)
            top = max(cut[1] for cut in mcons) + tech["m1.enc_mcon_end"]
            self.wires.append({"x": strip_x, "net": net, "kind": "strip", "row": index,
                               "from": canvas.y(top), "pad": canvas.y(w / 2), "toward": -sign})

        self.rows.append({"index": index, "y0": y0, "flip": flip,
                          "left": islands[0][0], "right": islands[-1][1],
                          "gate_top": canvas.y(self.gate_y + licon + enc_end),
                          "bottom": canvas.y(-endcap), "gates": gates, "strips": strips,
                          "islands": islands})

    # ----------------------------------------------------------- diffusion ---

    def diffusion(self):
        """(row, finger, left, right) for every drawn gate, sides as (um2, um).

        A strip between two gates is split evenly between them and an end strip
        goes whole to its gate. Perimeters run round the whole strip with the
        gate edges, as Magic extracts them for the kit's models.
        """
        l, w = self.l, self.w
        for row in self.rows:
            for gate_x, finger in row["gates"]:
                low, high = next(island for island in row["islands"]
                                 if island[0] < gate_x < island[1])
                island = [x for x, _ in row["gates"] if low < x < high]
                order = island.index(gate_x)
                first, last = order == 0, order == len(island) - 1
                left_edge = low if first else island[order - 1] + l / 2
                right_edge = high if last else island[order + 1] - l / 2
                left = strip_diffusion(gate_x - l / 2 - left_edge, w, shared=not first)
                right = strip_diffusion(right_edge - gate_x - l / 2, w, shared=not last)
                yield row["index"], finger, left, right


def strip_diffusion(width, w, shared=False):
    """Area and perimeter of a diffusion strip, or of a finger's half of a shared one."""
    share = 0.5 if shared else 1.0
    return round(share * width * w, 6), round(share * 2 * (width + w), 6)


class _Rows:
    """Canvas proxy that maps a row's local y to cell y."""

    def __init__(self, canvas, y0, sign):
        self.canvas = canvas
        self.tech = canvas.tech
        self.y0 = y0
        self.sign = sign

    def y(self, value):
        return round(self.y0 + self.sign * value, 6)

    def box(self, layer, x0, y0, x1, y1):
        return self.canvas.box(layer, x0, self.y(y0), x1, self.y(y1))
