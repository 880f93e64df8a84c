"""tesmo_rbuf_4: gated routing buffer, A to X, two inverters (Slices, Built).

Stage 1 (A -> n1): one finger, NMOS 0.74/0.13 and PMOS 1.12/0.13.
Stage 2 (n1 -> X): four fingers, NMOS 4 x 0.74/0.13 and PMOS 4 x 1.12/0.13,
the drive of the kit's sg13g2_buf_4. Every NMOS source is on VGND (Via1 up to
the Metal2 track); the bodies stay on VSS through the ptap1 strip, the PMOS
sources and the ntap1 strip on VDD.

Columns (x of contact centres), 0.51 um gate pitch (Cnt.f 0.11 um each side):
  stage 1: s0 | gA0 | d0          stage 2: b0 | gB0 | b1 | gB1 | b2 | gB2 | b3 | gB3 | b4
Sources s0 b0 b2 b4, drains d0 (n1) and b1 b3 (X). The gap between the NMOS
and PMOS rows holds the poly straps (A to gA0, n1 to gB0..gB3) and the Metal1
joins (A pad, n1 pad, X bar).
"""
from tesmo.layout.magic.writer import Tcl

CELL = "tesmo_rbuf_4"

NMOS_Y = (0.59, 1.33)     # NMOS Activ, W = 0.74
PMOS_Y = (2.06, 3.18)     # PMOS Activ, W = 1.12
GATE_Y = (0.41, 3.36)     # GatPoly, Gat.c 0.18 past both rows
STRAP_Y = (1.53, 1.83)    # poly straps in the gap
PC_Y = 1.68               # poly contacts (centre), on the Metal2 track y = 1.68
PAD_Y = (1.52, 1.84)      # Metal1 pads in the gap (A, X)


def draw(t):
    width = t.width(CELL)
    s = Tcl(CELL, t, width)
    s0, d0 = 0.39, 0.90
    b = [1.41 + 0.51 * k for k in range(5)]          # b0..b4
    ga0 = round((s0 + d0) / 2, 3)
    gb = [round(b[k] + 0.255, 3) for k in range(4)]   # gB0..gB3

    s.rails()
    s.taps()
    s.nwell()

    s.device_row("ndiff", "ndc", [s0, d0], *NMOS_Y, "stage 1 NMOS, 1 x 0.74/0.13")
    s.device_row("ndiff", "ndc", b, *NMOS_Y, "stage 2 NMOS, 4 x 0.74/0.13")
    s.device_row("pdiff", "pdc", [s0, d0], *PMOS_Y, "stage 1 PMOS, 1 x 1.12/0.13")
    s.device_row("pdiff", "pdc", b, *PMOS_Y, "stage 2 PMOS, 4 x 1.12/0.13")

    s.block("gates: GatPoly L = 0.13 across both rows")
    for xc in [ga0] + gb:
        s.gate(xc, *GATE_Y)
    s.block("poly straps and contacts: A to gA0 (left), n1 to gB0..gB3")
    s.paint("poly", 0.24, STRAP_Y[0], round(ga0 + 0.065, 3), STRAP_Y[1])
    s.contact("pc", s0, PC_Y)
    n1c = round(d0 + 0.255, 3)
    s.paint("poly", round(n1c - 0.15, 3), STRAP_Y[0], round(gb[-1] + 0.065, 3), STRAP_Y[1])
    s.contact("pc", n1c, PC_Y)

    s.block("Metal1: NMOS sources (0.21 um wide for Via1), up to VGND by Via1 at the track's centre")
    vy = round(sum(t["vgnd"]["y"]) / 2, 3)
    for xc in [s0, b[0], b[2], b[4]]:
        s.paint("metal1", round(xc - 0.105, 3), 0.61, round(xc + 0.105, 3), 1.31)
        s.via1(xc, vy)
    s.block("Metal1: PMOS sources up to the VDD rail")
    for xc in [s0, b[0], b[2], b[4]]:
        s.paint("metal1", round(xc - 0.08, 3), 2.08, round(xc + 0.08, 3), 3.78)
    s.block("Metal1: drains, NMOS to PMOS (d0 = n1, b1 b3 = X)")
    for xc in [d0, b[1], b[3]]:
        s.paint("metal1", round(xc - 0.08, 3), 0.61, round(xc + 0.08, 3), 3.16)
    s.block("Metal1: pads in the gap")
    s.paint("metal1", 0.20, PAD_Y[0], 0.62, PAD_Y[1])                                  # A
    s.paint("metal1", round(d0 - 0.08, 3), 1.60, round(n1c + 0.13, 3), 1.76)           # n1
    s.paint("metal1", round(b[1] - 0.08, 3), PAD_Y[0], round(b[3] + 0.08, 3), PAD_Y[1])  # X

    vx0, vy0, vx1, vy1 = s.vgnd_track()
    s.block("signal ports (template cells.tesmo_rbuf_4.pins)")
    pins = t.cell(CELL)["pins"]
    s.port("A", pins["A"]["layer"], pins["A"]["rect"], "input", "signal")
    s.port("X", pins["X"]["layer"], pins["X"]["rect"], "output", "signal")
    s.port("VGND", pins["VGND"]["layer"], pins["VGND"]["rect"], "inout", "signal")
    s.supply_ports()
    return s
