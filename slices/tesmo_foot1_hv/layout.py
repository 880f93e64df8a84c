"""tesmo_foot1_hv: plain single-device footer, VGND to VSS, and its always-on driver.

The drawing is shared with the other plain footer (tesmo/magic/footer.py).

Devices (slices/tesmo_foot1_hv/tesmo_foot1_hv.cdl):
  MF   sg13_hv_nmos, 15 fingers x 2.07/0.60 (W = 31.05 um), drain VGND, gate G, source VSS
       (L = 0.60 um: least Ioff*Ron at slow in the Ioff(L) study, tesmo.ioff)
  MDP  sg13_hv_pmos 0.50/0.45, G from VDD      } the driver: G = not SLEEP,
  MDN  sg13_hv_nmos 0.43/0.45, G to VSS        } so the footer is on when SLEEP = 0
Bodies: NMOS on VSS (ptap1 strip), PMOS on VDD (ntap1 strip).

Footer profile (template footer_profile; Row template, Footer profile):
  - NWell only as a strip over the ntap1 (y0 = footer_profile.nwell_strip_y0), widened
    locally over the driver's hv PMOS (NW.c1: 0.62 um around its Activ), out to the
    template's 0.24 um overhang past the left side.
  - ThickGateOx is not drawn: Magic's cifout grows it 0.27 um around hv diffusion, so hv
    Activ stays >= 0.70 um from each side and ThickGateOx >= 0.43 um inside (tgo_inside).
    The same holds at the rails: rows flip and share them, so the row above or below
    mirrors this cell's ThickGateOx about y = 0 or y = 3.78; 0.43 um inside keeps the two
    0.86 um apart (TGO.e) and clear of the tap strips' Activ (TGO.b): hv Activ is y 0.70
    to 3.08 at most.
  - Footer fingers: Activ y 0.70..2.77 (NW.d1: 0.62 um below the NWell strip at 3.39,
    which NW.e allows 0.24 um under the ntap1 Activ; the kit cells' NWell top, 4.17,
    mirrored about VDD by the row above, is at 3.39 too), kept hv_clear_side (0.92 um)
    from the right side, where a neighbour's NWell overhang (up to 0.30 um past its
    side, y >= 1.75) reaches, and 0.62 um from the driver's NWell. 16 fingers would
    need 0.77 um more than 40 sites give.
  - Driver NMOS: Activ 0.70 um from the left side (TGO), top at 1.13, 0.62 um below the
    kit's NWell edge at the sides (1.75) and 0.84 um below the driver's own NWell (1.96):
    NW.d1; a neighbour's overhang (x <= 0.30) is 0.74 um from its corner.
  - pSD: Magic's own around the hv PMOS (pSD.i1, 0.40 um round its gate) and the
    template's ptap1 strip; the template entry gives psd_bands (no full-width PMOS band,
    which would put the footer under pSD).

Columns (x of contact centres), footer gate pitch 0.98 um (Cnt.f 0.11 um each side of L 0.60):
  driver: ds | gD | dd                      footer: f0 | gF0 | f1 | ... | gF14 | f15
Footer columns f0, f2, .. f14 are sources (VSS, Metal1 down to the rail), f1, f3, .. f15
drains (VGND, Via1 up to the Metal2 track). Gates gF0..gF14 meet in a poly strap above
the Activ, contacted at its left end; G runs in Metal1 from the driver's drains to it.
"""
from tesmo.layout.magic.footer import FooterRow, draw as draw_footer

CELL = "tesmo_foot1_hv"

NW_D1 = 0.62              # NW.d1: NWell space to N+Activ inside ThickGateOx
ROW = FooterRow(
    diff="hvndiff", cont="hvndc", device="sg13_hv_nmos",
    length=0.60,          # least Ioff*Ron at slow (tesmo.ioff; Plain footers, The footers' L)
    pitch=0.98,           # 0.16 cut + 2 x 0.11 (Cnt.f) + L
    y=(0.70, 2.77),       # TGO 0.43 inside the row (TGO.e), NW.d1 below the NWell strip
    fingers=15,           # what 40 sites hold (tesmo/footsize.py FLAVOURS max_ng)
    x0=3.07,              # driver NWell edge 2.45 + NW.d1 0.62
    strap_y=(2.95, 3.25),
    strap_pc_x=2.90,
)


def draw(t):
    prof = t["footer_profile"]
    clear = round(t.width(CELL) - (ROW.columns()[-1] + 0.15), 3)
    if clear < prof["hv_clear_side"]:
        raise ValueError(f"{CELL}: last finger {clear} um from the right side, "
                         f"under hv_clear_side {prof['hv_clear_side']}")
    if ROW.y[1] > round(prof["nwell_strip_y0"] - NW_D1, 3):
        raise ValueError(f"{CELL}: footer Activ top {ROW.y[1]} is under NW.d1 ({NW_D1}) "
                         f"from the NWell strip at {prof['nwell_strip_y0']}")
    if ROW.y[1] > round(t.height - prof["tgo_inside"] - 0.27, 3):
        raise ValueError(f"{CELL}: footer Activ top {ROW.y[1]}: ThickGateOx (TGO.a 0.27) "
                         f"less than tgo_inside under the row's top")
    return draw_footer(t, CELL, ROW)
