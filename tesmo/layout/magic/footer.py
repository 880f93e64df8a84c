"""The plain footer's drawing, shared by tesmo_foot1_hv and tesmo_foot1_lv.

Both slices draw the same always-on hv driver (G = not SLEEP) at the left side
and one footer row (VGND to VSS) to its right; they differ only in the footer
device's Magic types, L, pitch, rows and fingers, which each slice's
layout.py gives in a FooterRow together with its own rule checks.
"""
from __future__ import annotations

from dataclasses import dataclass

from .writer import Tcl

DRV_X = (0.85, 1.68)      # driver source and drain columns (Activ from 0.70, TGO 0.43 inside)
DRVN_Y0 = 0.70            # driver NMOS Activ bottom (TGO 0.43 over the row's bottom)
DRVP_Y1 = 3.08            # driver PMOS Activ top (TGO 0.43 under the row's top)
DRV_NWELL = (2.45, 1.96)  # driver NWell: right edge and bottom (NW.c1 0.62 round the PMOS)
SLEEP_PC_Y = 1.92         # SLEEP poly contact on the driver gate, in the gap
HALF = 0.08               # half a 0.16 um Metal1 column


@dataclass(frozen=True)
class FooterRow:
    diff: str             # Magic diffusion type of the footer (hvndiff, ndiff)
    cont: str             # its contact type (hvndc, ndc)
    device: str           # the kit's device name, for the comments
    length: float         # channel L (GatPoly width)
    pitch: float          # contact column pitch: 0.16 cut + 2 x 0.11 (Cnt.f) + L
    y: tuple              # footer Activ y0, y1
    fingers: int
    x0: float             # footer Activ left edge
    strap_y: tuple        # gate strap (Gat.c 0.18 above the Activ)
    strap_pc_x: float     # the strap's poly contact, left of the first finger

    def columns(self) -> list[float]:
        return [round(self.x0 + 0.15 + self.pitch * k, 3) for k in range(self.fingers + 1)]


def template_row(t, cell: str, magic_types: dict, bottom: float, x0: float,
                 strap_pc_x: float) -> FooterRow:
    """A slice's footer row from the template's footer device (fingers, finger width,
    L); magic_types maps each device the slice can draw to its Magic types."""
    footer = t.cell(cell)["footer"]
    if footer["device"] not in magic_types:
        raise ValueError(f"{cell}: footer device {footer['device']} is not drawn here")
    diff, cont = magic_types[footer["device"]]
    top = round(bottom + footer["finger_width"], 3)
    return FooterRow(
        diff=diff, cont=cont, device=footer["device"],
        length=footer["length"],
        pitch=round(0.16 + 2 * 0.11 + footer["length"], 3),   # cut, Cnt.f each side, L
        y=(bottom, top),
        fingers=footer["fingers"],
        x0=x0,
        strap_y=(round(top + 0.18, 3), round(top + 0.48, 3)),   # Gat.c 0.18 over the Activ, 0.30 tall
        strap_pc_x=strap_pc_x,
    )


def driver(t) -> tuple[float, tuple, tuple]:
    """The driver's L and its NMOS and PMOS Activ y spans, from the template's
    footer_profile.driver; both devices must have one L (one gate crosses both)."""
    drv = t["footer_profile"]["driver"]
    if drv["nmos"]["length"] != drv["pmos"]["length"]:
        raise ValueError("footer driver: the NMOS and PMOS must have one L, one gate crosses both")
    return (drv["nmos"]["length"], (DRVN_Y0, round(DRVN_Y0 + drv["nmos"]["width"], 3)),
            (round(DRVP_Y1 - drv["pmos"]["width"], 3), DRVP_Y1))


def draw(t, cell: str, row: FooterRow) -> Tcl:
    width = t.width(cell)
    prof = t["footer_profile"]
    driver_l, nmos_y, pmos_y = driver(t)
    drv = prof["driver"]
    s = Tcl(cell, t, width)
    ds, dd = DRV_X
    gd = round((ds + dd) / 2, 3)
    cols = row.columns()
    gates = [round(c + row.pitch / 2, 3) for c in cols[:-1]]
    src, drn = cols[0::2], cols[1::2]

    s.rails()
    s.taps()
    s.nwell(y0=prof["nwell_strip_y0"])
    s.block(f"driver NWell: from the left overhang to x {DRV_NWELL[0]}, down to y {DRV_NWELL[1]} "
            "(NW.c1 0.62 um round the hv PMOS Activ)")
    s.paint("nwell", -t["nwell"]["overhang"], DRV_NWELL[1], DRV_NWELL[0], prof["nwell_strip_y0"])

    s.device_row("hvndiff", "hvndc", [ds, dd], *nmos_y,
                 f"driver MDN, {drv['nmos']['device']} {drv['nmos']['width']:.2f}/{driver_l:.2f}")
    s.device_row("hvpdiff", "hvpdc", [ds, dd], *pmos_y,
                 f"driver MDP, {drv['pmos']['device']} {drv['pmos']['width']:.2f}/{driver_l:.2f}")
    s.device_row(row.diff, row.cont, cols, *row.y,
                 f"footer MF, {row.device} {row.fingers} x {row.y[1] - row.y[0]:.2f}/{row.length}")

    s.block(f"gates: GatPoly L = {driver_l} (driver, across both rows), "
            f"L = {row.length} (footer, up to the strap)")
    s.gate(gd, round(nmos_y[0] - 0.18, 3), round(pmos_y[1] + 0.18, 3), driver_l)
    for xc in gates:
        s.gate(xc, round(row.y[0] - 0.18, 3), row.strap_y[1], row.length)
    s.paint("poly", round(row.strap_pc_x - 0.15, 3), row.strap_y[0],
            round(gates[-1] + row.length / 2, 3), row.strap_y[1])
    s.contact("pc", row.strap_pc_x, round(sum(row.strap_y) / 2, 3))
    s.contact("pc", gd, SLEEP_PC_Y)

    s.block("Metal1: driver sources to the rails, drains joined (G) and over to the strap contact")
    s.paint("metal1", round(ds - HALF, 3), 0, round(ds + HALF, 3), round(sum(nmos_y) / 2 + 0.13, 3))
    s.paint("metal1", round(ds - HALF, 3), round(sum(pmos_y) / 2 - 0.13, 3), round(ds + HALF, 3), t.height)
    s.paint("metal1", round(dd - HALF, 3), round(sum(nmos_y) / 2 - 0.13, 3), round(dd + HALF, 3),
            round(row.strap_y[1] + 0.01, 3))
    s.paint("metal1", round(dd - HALF, 3), round(row.strap_y[0] - 0.01, 3), round(row.strap_pc_x + 0.13, 3),
            round(row.strap_y[1] + 0.01, 3))
    s.block("Metal1: SLEEP pad on the driver gate contact")
    pins = t.cell(cell)["pins"]
    s.paint("metal1", *pins["SLEEP"]["rect"])

    s.block("Metal1: footer sources down to the VSS rail")
    top = round(row.y[1] - 0.02, 3)
    for xc in src:
        s.paint("metal1", round(xc - HALF, 3), 0, round(xc + HALF, 3), top)
    s.block("Metal1: footer drains (0.21 um wide for Via1), up to VGND by Via1 at the track's centre")
    vy = round(sum(t["vgnd"]["y"]) / 2, 3)
    bot = min(round(vy - 0.15, 3), round(row.y[0] + 0.02, 3))   # V1.c1 and M1.c1 endcaps
    for xc in drn:
        s.paint("metal1", round(xc - 0.105, 3), bot, round(xc + 0.105, 3), top)
        s.via1(xc, vy)

    s.vgnd_track()
    s.block(f"signal ports (template cells.{cell}.pins)")
    s.port("SLEEP", pins["SLEEP"]["layer"], pins["SLEEP"]["rect"], "input", "signal")
    s.port("VGND", pins["VGND"]["layer"], pins["VGND"]["rect"], "inout", "signal")
    s.supply_ports()
    return s
