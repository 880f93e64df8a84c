"""tesmo_foot1_hv: plain single-device footer, VGND to VSS, and its always-on driver.

Devices (slices/tesmo_foot1_hv/tesmo_foot1_hv.cdl):
  MF   sg13_hv_nmos, 15 fingers x 2.07/0.60 (W = 31.05 um), drain VGND, gate G, source VSS
       (L = 0.60 um: least Ioff*Ron at slow in the Ioff(L) study, tesmo.ioff)
  MDP  sg13_hv_pmos 0.50/0.45, G from VDD      } the driver: G = not SLEEP,
  MDN  sg13_hv_nmos 0.43/0.45, G to VSS        } so the footer is on when SLEEP = 0
Bodies: NMOS on VSS (ptap1 strip), PMOS on VDD (ntap1 strip).

Footer profile (template footer_profile; the plan, section 1):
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
from tesmo.magic.writer import Tcl

CELL = "tesmo_foot1_hv"

L_HV = 0.45               # driver GatPoly width = channel L (Gat.a3 0.45, Gat.a4 0.40)
L_FOOT = 0.60             # footer channel L: least Ioff*Ron at slow (tesmo.ioff; Plain footers, The footers' L)
PITCH = 0.98              # footer contact column pitch: 0.16 cut + 2 x 0.11 (Cnt.f) + L_FOOT
NW_D1 = 0.62              # NW.d1: NWell space to N+Activ inside ThickGateOx
FOOT_Y = (0.70, 2.77)     # footer Activ: TGO 0.43 inside the row (TGO.e), NW.d1 below the NWell strip
FOOT_NG = 15              # footer fingers: what 40 sites hold (tesmo/footsize.py FLAVOURS max_ng)
FOOT_X0 = 3.07            # footer Activ left edge: driver NWell edge 2.45 + NW.d1 0.62
DRV_X = (0.85, 1.68)      # driver source and drain columns (Activ from 0.70, TGO 0.43 inside)
DRVN_Y = (0.70, 1.13)     # driver NMOS Activ, W = 0.43
DRVP_Y = (2.58, 3.08)     # driver PMOS Activ, W = 0.50 (TGO 0.43 under the row's top)
DRV_NWELL = (2.45, 1.96)  # driver NWell: right edge and bottom (NW.c1 0.62 round the PMOS)
STRAP_Y = (2.95, 3.25)    # footer gate strap (Gat.c 0.18 above the Activ)
STRAP_PC_X = 2.90         # the strap's poly contact, left of the first finger
SLEEP_PC_Y = 1.92         # SLEEP poly contact on the driver gate, in the gap


def draw(t):
    width = t.width(CELL)
    prof = t["footer_profile"]
    s = Tcl(CELL, t, width)
    half = 0.08
    ds, dd = DRV_X
    gd = round((ds + dd) / 2, 3)
    cols = [round(FOOT_X0 + 0.15 + PITCH * k, 3) for k in range(FOOT_NG + 1)]
    gates = [round(c + PITCH / 2, 3) for c in cols[:-1]]
    src, drn = cols[0::2], cols[1::2]
    clear = round(width - (cols[-1] + 0.15), 3)
    if clear < prof["hv_clear_side"]:
        raise ValueError(f"{CELL}: last finger {clear} um from the right side, "
                         f"under hv_clear_side {prof['hv_clear_side']}")
    if FOOT_Y[1] > round(prof["nwell_strip_y0"] - NW_D1, 3):
        raise ValueError(f"{CELL}: footer Activ top {FOOT_Y[1]} is under NW.d1 ({NW_D1}) "
                         f"from the NWell strip at {prof['nwell_strip_y0']}")
    if FOOT_Y[1] > round(t.height - prof["tgo_inside"] - 0.27, 3):
        raise ValueError(f"{CELL}: footer Activ top {FOOT_Y[1]}: ThickGateOx (TGO.a 0.27) "
                         f"less than tgo_inside under the row's top")

    s.rails()
    s.taps()
    s.nwell(y0=prof["nwell_strip_y0"])
    s.block(f"driver NWell: from the left overhang to x {DRV_NWELL[0]}, down to y {DRV_NWELL[1]} "
            "(NW.c1 0.62 um round the hv PMOS Activ)")
    s.paint("nwell", -t["nwell"]["overhang"], DRV_NWELL[1], DRV_NWELL[0], prof["nwell_strip_y0"])

    s.device_row("hvndiff", "hvndc", [ds, dd], *DRVN_Y, "driver MDN, sg13_hv_nmos 0.43/0.45")
    s.device_row("hvpdiff", "hvpdc", [ds, dd], *DRVP_Y, "driver MDP, sg13_hv_pmos 0.50/0.45")
    s.device_row("hvndiff", "hvndc", cols, *FOOT_Y,
                 f"footer MF, sg13_hv_nmos {FOOT_NG} x {FOOT_Y[1] - FOOT_Y[0]:.2f}/{L_FOOT}")

    s.block(f"gates: GatPoly L = {L_HV} (driver, across both rows), "
            f"L = {L_FOOT} (footer, up to the strap)")
    s.gate(gd, round(DRVN_Y[0] - 0.18, 3), round(DRVP_Y[1] + 0.18, 3), L_HV)
    for xc in gates:
        s.gate(xc, round(FOOT_Y[0] - 0.18, 3), STRAP_Y[1], L_FOOT)
    s.paint("poly", round(STRAP_PC_X - 0.15, 3), STRAP_Y[0], round(gates[-1] + L_FOOT / 2, 3), STRAP_Y[1])
    s.contact("pc", STRAP_PC_X, round(sum(STRAP_Y) / 2, 3))
    s.contact("pc", gd, SLEEP_PC_Y)

    s.block("Metal1: driver sources to the rails, drains joined (G) and over to the strap contact")
    s.paint("metal1", round(ds - half, 3), 0, round(ds + half, 3), round(sum(DRVN_Y) / 2 + 0.13, 3))
    s.paint("metal1", round(ds - half, 3), round(sum(DRVP_Y) / 2 - 0.13, 3), round(ds + half, 3), t.height)
    s.paint("metal1", round(dd - half, 3), round(sum(DRVN_Y) / 2 - 0.13, 3), round(dd + half, 3),
            round(STRAP_Y[1] + 0.01, 3))
    s.paint("metal1", round(dd - half, 3), round(STRAP_Y[0] - 0.01, 3), round(STRAP_PC_X + 0.13, 3),
            round(STRAP_Y[1] + 0.01, 3))
    s.block("Metal1: SLEEP pad on the driver gate contact")
    pins = t.cell(CELL)["pins"]
    s.paint("metal1", *pins["SLEEP"]["rect"])

    s.block("Metal1: footer sources down to the VSS rail")
    top = round(FOOT_Y[1] - 0.02, 3)
    for xc in src:
        s.paint("metal1", round(xc - half, 3), 0, round(xc + half, 3), top)
    s.block("Metal1: footer drains (0.21 um wide for Via1), up to VGND by Via1 at the track's centre")
    vy = round(sum(t["vgnd"]["y"]) / 2, 3)
    bot = min(round(vy - 0.15, 3), round(FOOT_Y[0] + 0.02, 3))   # V1.c1 and M1.c1 endcaps
    for xc in drn:
        s.paint("metal1", round(xc - 0.105, 3), bot, round(xc + 0.105, 3), top)
        s.via1(xc, vy)

    s.vgnd_track()
    s.block("signal ports (template cells.tesmo_foot1_hv.pins)")
    s.port("SLEEP", pins["SLEEP"]["layer"], pins["SLEEP"]["rect"], "input", "signal")
    s.port("VGND", pins["VGND"]["layer"], pins["VGND"]["rect"], "inout", "signal")
    s.supply_ports()
    return s
