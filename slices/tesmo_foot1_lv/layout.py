"""tesmo_foot1_lv: the plain footer of tesmo_foot1_hv with sg13_lv_nmos fingers, at equal area
(Plain footers, Footer profile, as drawn).

The footer device (fingers, finger width, L) is the template's
cells.tesmo_foot1_lv.footer; the drawing and the hv driver are shared with tesmo_foot1_hv.
The lv fingers need no ThickGateOx and keep the thin-oxide rules.
"""
from tesmo.layout.magic.footer import FooterRow, draw as draw_footer, template_row

CELL = "tesmo_foot1_lv"

NW_D = 0.31               # NW.d: NWell space to N+Activ outside ThickGateOx
M1_B = 0.18               # M1.b: Metal1 space
LV_CLEAR_SIDE = 0.61      # lv Activ from the right side: NW.d 0.31 + 0.30 kit overhang
MAGIC_TYPES = {"sg13_lv_nmos": ("ndiff", "ndc")}


def footer_row(t) -> FooterRow:
    return template_row(t, CELL, MAGIC_TYPES,
                        bottom=0.48,        # pSD.j 0.30 above the ptap1 strip's pSD (0.18)
                        x0=2.76,            # driver NWell edge 2.45 + NW.d 0.31, also TGO.b from its ThickGateOx (2.10)
                        strap_pc_x=2.60)


def draw(t):
    row = footer_row(t)
    prof = t["footer_profile"]
    clear = round(t.width(CELL) - (row.columns()[-1] + 0.15), 3)
    if clear < LV_CLEAR_SIDE:
        raise ValueError(f"{CELL}: last finger {clear} um from the right side, under {LV_CLEAR_SIDE}")
    if row.y[1] > round(prof["nwell_strip_y0"] - NW_D, 3):
        raise ValueError(f"{CELL}: footer Activ top {row.y[1]} is under NW.d ({NW_D}) "
                         f"from the NWell strip at {prof['nwell_strip_y0']}")
    rail_bottom = round(t["rails"]["vdd_y"] - t["rails"]["width"] / 2, 3)
    if round(rail_bottom - (row.strap_y[1] + 0.01), 3) < M1_B:
        raise ValueError(f"{CELL}: the strap's Metal1 (top {row.strap_y[1] + 0.01}) is under "
                         f"M1.b from the VDD rail at {rail_bottom}")
    return draw_footer(t, CELL, row)
