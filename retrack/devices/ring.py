# ----------------------------------------------------------------------------
# ring.py   tap guard rings with contacts and metal
# ----------------------------------------------------------------------------
from .contacts import cut_line

RING_WIDTH = 0.41


def guard_ring(canvas, kind, inner, net=None):
    """Closed tap ring around the box inner = (x0, y0, x1, y1); returns its outer box."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"unknown ring '{kind}': use ptap or ntap")
    tech = canvas.tech
    x0, y0, x1, y1 = inner
    width = RING_WIDTH
    X0, Y0, X1, Y1 = x0 - width, y0 - width, x1 + width, y1 + width
    sides = [
        (X0, Y0, X1, y0),      # bottom
        (X0, y1, X1, Y1),      # top
        (X0, y0, x0, y1),      # left
        (x1, y0, X1, y1),      # right
    ]
    implant = "psdm" if kind == "ptap" else "nsdm"
    enc = tech["implant.enc_diff"]
    for layer in ("tap", "li", "m1", "marker.ring"):
        for side in sides:
            canvas.box(layer, *side)
    canvas.box(implant, X0 - enc, Y0 - enc, X1 + enc, y0 + enc)
    canvas.box(implant, X0 - enc, y1 - enc, X1 + enc, Y1 + enc)
    canvas.box(implant, X0 - enc, y0 + enc, x0 + enc, y1 - enc)
    canvas.box(implant, x1 - enc, y0 + enc, X1 + enc, y1 - enc)

    # contacts along every side
    space = tech["licon.space"]
    middle_x = (X0 + x0) / 2, (x1 + X1) / 2
    middle_y = (Y0 + y0) / 2, (y1 + Y1) / 2
    margin = tech["licon.tap_enc_end"]
    for y in middle_y:
        cut_line(canvas, "licon", y, X0, X1, vertical=False, margin=margin)
        cut_line(canvas, "mcon", y, X0, X1, vertical=False, margin=margin)
    for x in middle_x:
        cut_line(canvas, "licon", x, y0 + space, y1 - space, margin=0.0)
        cut_line(canvas, "mcon", x, y0 + tech["mcon.space"], y1 - tech["mcon.space"], margin=0.0)
    if kind == "ntap":
        enc = tech["nwell.enc_ntap"]
        canvas.box("nwell", X0 - enc, Y0 - enc, X1 + enc, Y1 + enc)
    return (X0, Y0, X1, Y1)
