"""tesmo_foot1_lv: the plain footer of tesmo_foot1_hv with sg13_lv_nmos, at equal area.

Same width in sites as tesmo_foot1_hv (40), same hv driver in the same place; the
footer device is sg13_lv_nmos at L = 0.13 um, the L of least Ioff*Ron in the Ioff(L)
study (Plain footers, The footers' L: the kit's lv NMOS leaks more at long L, so the plan's "long-L"
is not taken).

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
from tesmo.magic.writer import Tcl

CELL = "tesmo_foot1_lv"

L_HV = 0.45               # driver GatPoly width = channel L (Gat.a3 0.45, Gat.a4 0.40)
L_LV = 0.13               # footer channel L (Ioff(L) study)
PITCH = 0.51              # footer contact column pitch: 0.16 cut + 2 x 0.11 (Cnt.f) + L_LV
FOOT_Y = (0.48, 2.89)     # footer Activ: pSD.j above the ptap1 strip; the strap and its Metal1 M1.b under the VDD rail
NW_D = 0.31               # NW.d: NWell space to N+Activ outside ThickGateOx
M1_B = 0.18               # M1.b: Metal1 space
FOOT_NG = 30              # footer fingers: what 40 sites hold (tesmo/footsize.py FLAVOURS max_ng)
FOOT_X0 = 2.76            # footer Activ left edge: driver NWell edge 2.45 + NW.d 0.31
LV_CLEAR_SIDE = 0.61      # lv Activ from the right side: NW.d 0.31 + 0.30 kit overhang
DRV_X = (0.85, 1.68)      # driver source and drain columns (Activ from 0.70, TGO 0.43 inside)
DRVN_Y = (0.70, 1.13)     # driver NMOS Activ, W = 0.43
DRVP_Y = (2.58, 3.08)     # driver PMOS Activ, W = 0.50 (TGO 0.43 under the row's top)
DRV_NWELL = (2.45, 1.96)  # driver NWell: right edge and bottom (NW.c1 0.62 round the PMOS)
STRAP_Y = (3.07, 3.37)    # footer gate strap (Gat.c 0.18 above the Activ)
STRAP_PC_X = 2.60         # the strap's poly contact, left of the first finger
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
    if clear < LV_CLEAR_SIDE:
        raise ValueError(f"{CELL}: last finger {clear} um from the right side, "
                         f"under {LV_CLEAR_SIDE}")
    if FOOT_Y[1] > round(prof["nwell_strip_y0"] - NW_D, 3):
        raise ValueError(f"{CELL}: footer Activ top {FOOT_Y[1]} is under NW.d ({NW_D}) "
                         f"from the NWell strip at {prof['nwell_strip_y0']}")
    rail_bot = round(t["rails"]["vdd_y"] - t["rails"]["width"] / 2, 3)
    if round(rail_bot - (STRAP_Y[1] + 0.01), 3) < M1_B:
        raise ValueError(f"{CELL}: the strap's Metal1 (top {STRAP_Y[1] + 0.01}) is under "
                         f"M1.b from the VDD rail at {rail_bot}")

    s.rails()
    s.taps()
    s.nwell(y0=prof["nwell_strip_y0"])
    s.block(f"driver NWell: from the left overhang to x {DRV_NWELL[0]}, down to y {DRV_NWELL[1]} "
            "(NW.c1 0.62 um round the hv PMOS Activ)")
    s.paint("nwell", -t["nwell"]["overhang"], DRV_NWELL[1], DRV_NWELL[0], prof["nwell_strip_y0"])

    s.device_row("hvndiff", "hvndc", [ds, dd], *DRVN_Y, "driver MDN, sg13_hv_nmos 0.43/0.45")
    s.device_row("hvpdiff", "hvpdc", [ds, dd], *DRVP_Y, "driver MDP, sg13_hv_pmos 0.50/0.45")
    s.device_row("ndiff", "ndc", cols, *FOOT_Y,
                 f"footer MF, sg13_lv_nmos {FOOT_NG} x {FOOT_Y[1] - FOOT_Y[0]:.2f}/{L_LV}")

    s.block(f"gates: GatPoly L = {L_HV} (driver, across both rows), "
            f"L = {L_LV} (footer, up to the strap)")
    s.gate(gd, round(DRVN_Y[0] - 0.18, 3), round(DRVP_Y[1] + 0.18, 3), L_HV)
    for xc in gates:
        s.gate(xc, round(FOOT_Y[0] - 0.18, 3), STRAP_Y[1], L_LV)
    s.paint("poly", round(STRAP_PC_X - 0.15, 3), STRAP_Y[0], round(gates[-1] + L_LV / 2, 3), STRAP_Y[1])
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
    s.block("signal ports (template cells.tesmo_foot1_lv.pins)")
    s.port("SLEEP", pins["SLEEP"]["layer"], pins["SLEEP"]["rect"], "input", "signal")
    s.port("VGND", pins["VGND"]["layer"], pins["VGND"]["rect"], "inout", "signal")
    s.supply_ports()
    return s
