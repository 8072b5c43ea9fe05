# ----------------------------------------------------------------------------
# mim.py   cap_mim_m3_1 unit with its plate contacts
# ----------------------------------------------------------------------------
MARGIN = 0.50           # plate beyond the top plate on the contact side
STUB = 0.40             # m4 stub width
MIN_UNIT = 4.0


def mim_unit(canvas, cx, cy, size, up, top_x, bottom_x, dummy=False):
    """One unit centred at (cx, cy) with its contact side facing up or down.

    top_x and bottom_x are the x positions of the top-plate and bottom-plate
    contacts; the returned dict gives the y of each contact on m4.
    """
    tech = canvas.tech
    if size < MIN_UNIT:
        raise ValueError(f"a unit of {size} um is below the {MIN_UNIT} um that the array wires")
    half = size / 2
    sign = 1 if up else -1
    enc = tech["m3.enc_capm"]
    edge = cy + sign * half
    plate_far = cy - sign * (half + enc)
    plate_near = edge + sign * MARGIN
    canvas.box("capm", cx - half, cy - half, cx + half, cy + half)
    canvas.box("m3", cx - half - enc, plate_far, cx + half + enc, plate_near)

    # top plate contacts, a 2 x 2 block near the contact side
    via3 = tech["via3.size"]
    space = tech["via3.space"]
    inset = tech["capm.enc_via3"] + 0.06
    block = 2 * via3 + space
    y_block = edge - sign * (inset + block / 2)
    for dx in (-1, 1):
        for dy in (-1, 1):
            x = top_x + dx * (via3 + space) / 2
            y = y_block + dy * (via3 + space) / 2
            canvas.box("via3", x - via3 / 2, y - via3 / 2, x + via3 / 2, y + via3 / 2)
    pad = block / 2 + tech["m4.enc_via3"]
    canvas.box("m4", top_x - pad, y_block - pad, top_x + pad, y_block + pad)

    # bottom plate contact in the margin
    y_bottom = edge + sign * (tech["capm.enc_via3"] + 0.03 + via3 / 2)
    canvas.box("via3", bottom_x - via3 / 2, y_bottom - via3 / 2, bottom_x + via3 / 2,
               y_bottom + via3 / 2)
    reach = via3 / 2 + tech["m4.enc_via3"]
    canvas.box("m4", bottom_x - STUB / 2, y_bottom - reach, bottom_x + STUB / 2, y_bottom + reach)

    if dummy:
        # both plates onto the shield below
        canvas.box("m4", min(top_x, bottom_x) - STUB / 2, y_bottom - reach,
                   max(top_x, bottom_x) + STUB / 2, y_bottom + reach)
        canvas.box("m4", top_x - pad, min(y_block, y_bottom), top_x + pad,
                   max(y_block, y_bottom))
        via2 = tech["via2.size"]
        for x in (cx - half + 0.5, cx + half - 0.5):
            canvas.box("via2", x - via2 / 2, y_bottom - via2 / 2, x + via2 / 2, y_bottom + via2 / 2)
        canvas.box("marker.dummy", cx - half, cy - half, cx + half, cy + half)
    return {"top": (top_x, y_block), "bottom": (bottom_x, y_bottom), "edge": plate_near}
