"""tesmo_foot1_hv: the plain footer with sg13_hv_nmos fingers (Plain footers, Footer profile, as drawn).

The footer device (fingers, finger width, L) is the template's
cells.tesmo_foot1_hv.footer; the drawing is shared with tesmo_foot1_lv.
"""
from tesmo.layout.magic.footer import FooterRow, draw as draw_footer, template_row

CELL = "tesmo_foot1_hv"

NW_D1 = 0.62              # NW.d1: NWell space to N+Activ inside ThickGateOx
TGO_A = 0.27              # TGO.a: Magic grows ThickGateOx this far round hv Activ
MAGIC_TYPES = {"sg13_hv_nmos": ("hvndiff", "hvndc")}


def footer_row(t) -> FooterRow:
    return template_row(t, CELL, MAGIC_TYPES,
                        bottom=0.70,        # ThickGateOx 0.43 inside the row's bottom (tgo_inside)
                        x0=3.07,            # driver NWell edge 2.45 + NW.d1 0.62
                        strap_pc_x=2.90)


def draw(t):
    row = footer_row(t)
    prof = t["footer_profile"]
    clear = round(t.width(CELL) - (row.columns()[-1] + 0.15), 3)
    if clear < prof["hv_clear_side"]:
        raise ValueError(f"{CELL}: last finger {clear} um from the right side, "
                         f"under hv_clear_side {prof['hv_clear_side']}")
    if row.y[1] > round(prof["nwell_strip_y0"] - NW_D1, 3):
        raise ValueError(f"{CELL}: footer Activ top {row.y[1]} is under NW.d1 ({NW_D1}) "
                         f"from the NWell strip at {prof['nwell_strip_y0']}")
    if row.y[1] > round(t.height - prof["tgo_inside"] - TGO_A, 3):
        raise ValueError(f"{CELL}: footer Activ top {row.y[1]}: ThickGateOx (TGO.a {TGO_A}) "
                         f"less than tgo_inside under the row's top")
    return draw_footer(t, CELL, row)
