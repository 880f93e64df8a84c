"""tesmo_cfglat_1: configuration latch, transparent while G = 1.

Two diffusion groups. The output group holds the Q and QN inverters
(NMOS 0.74/0.13, PMOS 1.12/0.13); the storage group holds the storage
inverter, the feedback and input clocked inverters and the G inverter
(NMOS 0.42/0.13, PMOS 0.64/0.13), with n2/p2 and n1/p1 as uncontacted
diffusion between the stacked gates.

Columns (x of contact centres and gates):
  output:  Q | gSN | V | gS | QN
  storage: S | gSN | V | gS | n2 | gGN/gG | SN | gG/gGN | n1 | gD | V | gG | GN
In the split columns the NMOS gate is written first. The storage group's
narrow devices leave a tall gap between the rows, where the nets cross:
poly carries S and SN under the QN and S straps, and across the split
columns GN runs in poly and G in Metal1 over it.
"""
from tesmo.layout.magic.writer import CUT, Tcl

CELL = "tesmo_cfglat_1"

# rows 0.30 um inside the rail taps' pSD (pSD.i, pSD.j)
OUT_NMOS_Y = (0.48, 1.22)     # output group NMOS, W = 0.74
OUT_PMOS_Y = (2.18, 3.30)     # output group PMOS, W = 1.12
NMOS_Y = (0.48, 0.90)         # storage group NMOS, W = 0.42
PMOS_Y = (2.66, 3.30)         # storage group PMOS, W = 0.64
GATE_Y = (0.30, 3.48)         # GatPoly, Gat.c 0.18 past both rows
PAD = 0.30                    # poly around a poly contact (Cnt.d 0.07)

# output group
Q_X, Q_GATE_X, SOURCE_OUT_X, QN_GATE_X, QN_X = 0.305, 0.56, 0.815, 1.07, 1.325
# storage group
S_X, STORE_GATE_X, SOURCE_FEEDBACK_X, FEEDBACK_GATE_X = 1.835, 2.09, 2.345, 2.60
FEEDBACK_CLOCK_X, SN_X, INPUT_CLOCK_X = 2.91, 3.165, 3.42
D_GATE_X, SOURCE_INPUT_X, G_GATE_X, GN_X = 3.73, 3.985, 4.24, 4.495


def poly_contact(s, xc, yc):
    """A poly contact with its 0.30 um poly pad; the metal is the caller's."""
    half = PAD / 2
    s.paint("poly", round(xc - half, 3), round(yc - half, 3), round(xc + half, 3), round(yc + half, 3))
    s.contact("pc", xc, yc)


def strap(s, xc, y0, y1):
    s.paint("metal1", round(xc - CUT / 2, 3), y0, round(xc + CUT / 2, 3), y1)


def draw(t):
    width = t.width(CELL)
    s = Tcl(CELL, t, width)
    vy = round(sum(t["vgnd"]["y"]) / 2, 3)

    s.rails()
    s.taps()
    s.nwell()

    s.block("diffusion: output group and storage group, 0.21 um apart")
    s.paint("ndiff", 0.155, OUT_NMOS_Y[0], 1.475, OUT_NMOS_Y[1])
    s.paint("pdiff", 0.155, OUT_PMOS_Y[0], 1.475, OUT_PMOS_Y[1])
    s.paint("ndiff", 1.685, NMOS_Y[0], 4.645, NMOS_Y[1])
    s.paint("pdiff", 1.685, PMOS_Y[0], 4.645, PMOS_Y[1])

    s.block("diffusion contacts")
    for xc in (Q_X, SOURCE_OUT_X, QN_X):
        s.contact_column("ndc", xc, 0.55, 1.15)
        s.contact_column("pdc", xc, 2.25, 3.23)
    for xc in (S_X, SOURCE_FEEDBACK_X, SN_X, SOURCE_INPUT_X, GN_X):
        s.contact("ndc", xc, 0.69)
    for xc in (S_X, GN_X):
        s.contact_column("pdc", xc, 2.73, 3.23)
    # VDD and SN take one cut at the top of the PMOS row, so that lanes pass below
    for xc in (SOURCE_FEEDBACK_X, SN_X, SOURCE_INPUT_X):
        s.contact("pdc", xc, 3.15)

    s.block("gates: GatPoly L = 0.13")
    for xc in (Q_GATE_X, STORE_GATE_X, FEEDBACK_GATE_X, D_GATE_X, G_GATE_X):
        s.gate(xc, *GATE_Y)
    s.gate(QN_GATE_X, GATE_Y[0], 1.42)                # MN7
    s.gate(QN_GATE_X, 1.98, GATE_Y[1])                # MP7
    s.gate(FEEDBACK_CLOCK_X, GATE_Y[0], 1.58)         # MN5 (GN)
    s.gate(FEEDBACK_CLOCK_X, 1.76, GATE_Y[1])         # MP5 (G)
    s.gate(INPUT_CLOCK_X, GATE_Y[0], 1.27)            # MN2 (G)
    s.gate(INPUT_CLOCK_X, 1.45, GATE_Y[1])            # MP2 (GN)

    s.block("poly: S to the QN inverter under the QN strap, SN to the Q inverter, GN across the split columns")
    s.paint("poly", 1.005, 1.29, 1.845, 1.42)
    s.paint("poly", 1.005, 1.98, 1.845, 2.11)
    s.paint("poly", 0.495, 1.67, 2.155, 1.80)
    s.paint("poly", 2.845, 1.45, 3.485, 1.58)

    # pads on a gate 0.31 um from the next one are moved off the gate line (Gat.b to the neighbour)
    s.block("poly contacts")
    poly_contact(s, 1.695, 1.34)      # S, QN inverter NMOS
    poly_contact(s, 1.695, 2.13)      # S, QN inverter PMOS
    poly_contact(s, 2.19, 1.295)      # SN, from the NMOS row
    poly_contact(s, 2.19, 2.35)       # SN, from the PMOS row
    poly_contact(s, 2.50, 1.775)      # S, feedback gate
    poly_contact(s, 3.335, 1.12)      # G, MN2
    poly_contact(s, 2.995, 1.91)      # G, MP5
    poly_contact(s, 3.335, 2.39)      # GN, MP2 and MN5
    poly_contact(s, 3.83, 2.10)       # D
    poly_contact(s, 4.14, 1.295)      # G, G inverter

    s.block("Metal1: VGND sources up to the track by Via1, VDD sources up to the rail")
    s.paint("metal1", 0.71, 0.50, 0.92, 1.20)
    s.via1(SOURCE_OUT_X, vy)
    for xc in (SOURCE_FEEDBACK_X, SOURCE_INPUT_X):
        s.paint("metal1", round(xc - 0.105, 3), 0.50, round(xc + 0.105, 3), 0.985)
        s.via1(xc, vy)
        strap(s, xc, 3.02, t["rails"]["vdd_y"])
    strap(s, SOURCE_OUT_X, 2.20, t["rails"]["vdd_y"])

    s.block("Metal1: Q and QN straps and pads")
    strap(s, Q_X, 0.50, 3.28)
    s.paint("metal1", 0.225, 1.52, 0.525, 1.84)
    strap(s, QN_X, 0.50, 3.28)
    s.paint("metal1", 1.155, 1.52, 1.405, 1.84)

    s.block("Metal1: S strap, its pads and the lane to the feedback gate")
    strap(s, S_X, 0.56, 3.28)
    s.paint("metal1", 1.615, 1.21, 1.915, 1.47)
    s.paint("metal1", 1.615, 2.00, 1.915, 2.26)
    s.paint("metal1", 1.915, 1.695, 2.58, 1.855)
    s.paint("metal1", 2.42, 1.645, 2.58, 1.905)

    s.block("Metal1: SN from each row to the storage inverter's gate")
    s.paint("metal1", 2.63, 0.61, 3.295, 0.77)
    s.paint("metal1", 2.63, 0.61, 2.79, 1.375)
    s.paint("metal1", 2.11, 1.215, 2.79, 1.375)
    s.paint("metal1", 2.11, 1.165, 2.27, 1.425)
    s.paint("metal1", 2.605, 3.07, 3.295, 3.23)
    s.paint("metal1", 2.605, 2.27, 2.765, 3.23)
    s.paint("metal1", 2.11, 2.27, 2.765, 2.43)
    s.paint("metal1", 2.11, 2.22, 2.27, 2.48)

    s.block("Metal1: G from the G inverter to MN2, over GN to MP5")
    s.paint("metal1", 3.205, 1.04, 3.70, 1.375)
    s.paint("metal1", 3.205, 1.165, 4.22, 1.375)
    s.paint("metal1", 4.06, 1.165, 4.22, 1.425)
    s.paint("metal1", 3.255, 1.04, 3.465, 1.825)
    s.paint("metal1", 3.255, 1.04, 3.415, 1.99)
    s.paint("metal1", 2.915, 1.83, 3.415, 1.99)
    s.paint("metal1", 2.915, 1.78, 3.075, 2.04)

    s.block("Metal1: GN strap and the lane to MP2, over the PMOS row above the D pad")
    strap(s, GN_X, 0.56, 3.28)
    s.paint("metal1", 3.255, 2.26, 3.415, 2.76)
    s.paint("metal1", 3.255, 2.60, GN_X, 2.76)

    s.block("Metal1: D pad")
    s.paint("metal1", 3.675, 1.925, 3.96, 2.245)

    s.vgnd_track()
    s.block("signal ports (template cells.tesmo_cfglat_1.pins)")
    pins = t.cell(CELL)["pins"]
    for name, cls in (("D", "input"), ("G", "input"), ("Q", "output"), ("QN", "output")):
        s.port(name, pins[name]["layer"], pins[name]["rect"], cls, "signal")
    s.supply_ports()
    s.port("VGND", pins["VGND"]["layer"], pins["VGND"]["rect"], "inout", "signal")
    return s
