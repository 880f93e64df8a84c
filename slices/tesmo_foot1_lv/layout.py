"""tesmo_foot1_lv: the plain footer of tesmo_foot1_hv with sg13_lv_nmos, at equal area.

Same width in sites as tesmo_foot1_hv (40), same hv driver in the same place; the
footer device is sg13_lv_nmos at L = 0.13 um, the L of least Ioff*Ron in the Ioff(L)
study (Plain footers, The footers' L: the kit's lv NMOS leaks more at long L, so the long L
first proposed is not taken).

The drawing is shared with the other plain footer (tesmo/magic/footer.py).

Devices (slices/tesmo_foot1_lv/tesmo_foot1_lv.cdl):
  MF   sg13_lv_nmos, 30 fingers x 2.41/0.13 (W = 72.30 um), drain VGND, gate G, source VSS
  MDP  sg13_hv_pmos 0.50/0.45, G from VDD      } the driver, as in tesmo_foot1_hv:
  MDN  sg13_hv_nmos 0.43/0.45, G to VSS        } G = not SLEEP, footer on when SLEEP = 0
Bodies: NMOS on VSS (ptap1 strip), PMOS on VDD (ntap1 strip).

Profile: the footer profile of tesmo_foot1_hv for the driver (its ThickGateOx grown by
Magic 0.27 um round the hv Activ, 0.43 um inside the sides and rails; its NWell widened
locally from the strip at footer_profile.nwell_strip_y0). The lv fingers need no
ThickGateOx and keep the thin-oxide rules:
  - Activ y 0.48..2.89: pSD.j (0.30 um from the ptap1 strip's pSD at 0.18 to the NFET
    gate) below; above, the gate strap (Gat.c 0.18 over the Activ, 0.30 tall for its
    contact) and the Metal1 from the driver to the strap contact, which must stay M1.b
    (0.18 um) under the VDD rail (3.56): Activ top 3.56 - 0.18 - 0.01 - 0.30 - 0.18 =
    2.89. NW.d (0.31 um below the NWell strip at 3.39) alone would allow 3.08;
  - Activ from x 2.76: NW.d from the driver's NWell (right edge 2.45), which also keeps
    TGO.b (0.27 um) from the driver's ThickGateOx (right edge 2.10);
  - Activ 0.61 um short of the right side: NW.d from a neighbour's NWell overhang (up to
    0.30 um past its side, y >= 1.75).
  - pSD: as tesmo_foot1_hv (Magic's round the hv PMOS, the template's ptap1 strip).

Columns (x of contact centres), lv gate pitch 0.51 um (Cnt.f 0.11 um each side of L 0.13):
  driver: ds | gD | dd                      footer: f0 | gF0 | f1 | ... | gF29 | f30
Footer columns f0, f2, .. f30 are sources (VSS, Metal1 down to the rail), f1, f3, .. f29
drains (VGND, Via1 up to the Metal2 track). Gates gF0..gF29 meet in a poly strap above
the Activ, contacted at its left end; G runs in Metal1 from the driver's drains to it.
"""
from tesmo.layout.magic.footer import FooterRow, draw as draw_footer

CELL = "tesmo_foot1_lv"

NW_D = 0.31               # NW.d: NWell space to N+Activ outside ThickGateOx
M1_B = 0.18               # M1.b: Metal1 space
LV_CLEAR_SIDE = 0.61      # lv Activ from the right side: NW.d 0.31 + 0.30 kit overhang
ROW = FooterRow(
    diff="ndiff", cont="ndc", device="sg13_lv_nmos",
    length=0.13,          # the Ioff(L) study's L
    pitch=0.51,           # 0.16 cut + 2 x 0.11 (Cnt.f) + L
    y=(0.48, 2.89),       # pSD.j above the ptap1 strip; the strap and its Metal1 M1.b under the VDD rail
    fingers=30,           # what 40 sites hold (tesmo/footsize.py FLAVOURS max_ng)
    x0=2.76,              # driver NWell edge 2.45 + NW.d 0.31
    strap_y=(3.07, 3.37),
    strap_pc_x=2.60,
)


def draw(t):
    prof = t["footer_profile"]
    clear = round(t.width(CELL) - (ROW.columns()[-1] + 0.15), 3)
    if clear < LV_CLEAR_SIDE:
        raise ValueError(f"{CELL}: last finger {clear} um from the right side, under {LV_CLEAR_SIDE}")
    if ROW.y[1] > round(prof["nwell_strip_y0"] - NW_D, 3):
        raise ValueError(f"{CELL}: footer Activ top {ROW.y[1]} is under NW.d ({NW_D}) "
                         f"from the NWell strip at {prof['nwell_strip_y0']}")
    rail_bot = round(t["rails"]["vdd_y"] - t["rails"]["width"] / 2, 3)
    if round(rail_bot - (ROW.strap_y[1] + 0.01), 3) < M1_B:
        raise ValueError(f"{CELL}: the strap's Metal1 (top {ROW.strap_y[1] + 0.01}) is under "
                         f"M1.b from the VDD rail at {rail_bot}")
    return draw_footer(t, CELL, ROW)
