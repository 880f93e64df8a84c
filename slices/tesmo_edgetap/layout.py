"""tesmo_edgetap: the slice at each end of a tile's row (Row template, Edge tap).

Its NWell is only the strip over the ntap1 under VDD, and it has no PMOS pSD
band, so a neighbour's NWell below the strip and its PMOS band end inside
this cell, on either side; the cell is the same in every flip.
"""
import math

from tesmo.layout.magic.writer import CUT, Tcl
from tesmo.template import GRID

CELL = "tesmo_edgetap"

# rules of the kit's deck (sg13g2_tech_default.json)
NW_B = 0.62    # NW.b: NWell space or notch, same net
NW_E = 0.24    # NW.e: NWell enclosure of an ntap1
NW_F = 0.24    # NW.f: NWell space to a ptap1
PSD_B = 0.31   # pSD.b: pSD space or notch
PSD_C1 = 0.03  # pSD.c1: pSD enclosure of P+Activ in PWell, which Magic grows round psd
PSD_J = 0.30   # pSD.j: pSD space to an NFET gate
CNT_B = 0.18   # Cnt.b: Cont space
CNT_C = 0.07   # Cnt.c: Activ enclosure of Cont
M1_C1 = 0.05   # M1.c1: Metal1 endcap enclosure of Cont
KEYS = ("nwell_y0", "psd_bands", "tie_side", "tie_top", "neighbour")
NEIGHBOUR_KEYS = ("nwell_overhang", "activ")


def least_sites(site: float, nwell_overhang: float) -> int:
    """Fewest sites that keep NW.b between two neighbours' NWell, each reaching
    nwell_overhang past its side, where this cell's strip joins them above."""
    return math.ceil(round((2 * nwell_overhang + NW_B) / site, 6))


def profile(t) -> dict:
    """The cell's template entry, checked against the rules it is drawn to;
    a missing, garbled or too small value is refused (ValueError)."""
    entry = t.cell(CELL)
    missing = [k for k in KEYS if k not in entry]
    if missing:
        raise ValueError(f"{CELL}: template keys missing: {', '.join(missing)}")
    near = entry["neighbour"]
    if not isinstance(near, dict) or any(k not in near for k in NEIGHBOUR_KEYS):
        raise ValueError(f"{CELL}: neighbour must give {' and '.join(NEIGHBOUR_KEYS)}")
    lengths = {k: entry[k] for k in ("nwell_y0", "tie_side", "tie_top")} | {k: near[k] for k in NEIGHBOUR_KEYS}
    for key, value in lengths.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{CELL}: {key} {value!r} is not a length in um")

    reach = near["nwell_overhang"]
    if reach < t["nwell"]["overhang"]:
        raise ValueError(f"{CELL}: neighbour NWell overhang {reach} is under the slices' own ({t['nwell']['overhang']})")
    least = least_sites(t.site, reach)
    if entry["width_sites"] != least:
        raise ValueError(f"{CELL}: width_sites {entry['width_sites']} is not {least}, the least that keeps "
                         f"NW.b ({NW_B}) between two neighbours' NWell {reach} um past their sides")
    ntap = t["taps"]["ntap"]["activ"][0]
    if round(ntap - entry["nwell_y0"], 3) < NW_E:
        raise ValueError(f"{CELL}: the NWell strip from y {entry['nwell_y0']} encloses the ntap1 ({ntap}) by less than NW.e")
    if entry["psd_bands"] != [t["taps"]["ptap"]["psd"]]:
        raise ValueError(f"{CELL}: psd_bands must be the ptap1 strip alone, so that a neighbour's PMOS band ends inside")

    side, top = entry["tie_side"], entry["tie_top"]
    width = t.width(CELL)
    if round(side - PSD_C1 + near["activ"], 3) < PSD_J:
        raise ValueError(f"{CELL}: tie_side {side}: its pSD is under pSD.j ({PSD_J}) from a neighbour's NFET gate")
    if round(t["psd"]["pmos_band"][0] - top - PSD_C1, 3) < PSD_B:
        raise ValueError(f"{CELL}: tie_top {top}: its pSD is under pSD.b ({PSD_B}) from a neighbour's PMOS band")
    if round(t["nwell"]["y0"] - top, 3) < NW_F:
        raise ValueError(f"{CELL}: tie_top {top}: under NW.f ({NW_F}) from a neighbour's NWell ({t['nwell']['y0']})")
    if round(width - 2 * side, 3) < round(CUT + 2 * CNT_C, 3):
        raise ValueError(f"{CELL}: tie_side {side}: the tie, {round(width - 2 * side, 3)} um wide, holds no contact")
    tie = (side, t["taps"]["ptap"]["activ"][0], round(width - side, 3), top)
    return {"width": width, "nwell_y0": entry["nwell_y0"], "tie": tie}


def tie_columns(x0: float, x1: float) -> list[float]:
    """Contact column centres across Activ from x0 to x1: as many as Cnt.b and
    Cnt.c allow, the outer two at Cnt.c, the rest spread on the grid."""
    first, last = round(x0 + CNT_C + CUT / 2, 3), round(x1 - CNT_C - CUT / 2, 3)
    if last < first:
        raise ValueError(f"{CELL}: no contact fits between x {x0} and {x1}")
    n = int((last - first + 1e-9) // (CUT + CNT_B)) + 1
    if n == 1:
        return [round(round((first + last) / 2 / GRID) * GRID, 3)]
    step = int((last - first) / (n - 1) / GRID + 1e-9) * GRID
    return [round(first + k * step, 3) for k in range(n - 1)] + [last]


def draw(t):
    p = profile(t)
    s = Tcl(CELL, t, p["width"])
    x0, y0, x1, y1 = p["tie"]

    s.rails()
    s.taps()
    s.nwell(y0=p["nwell_y0"])

    s.block(f"wide ptap1: psd x {x0}..{x1} from the VSS strip to y {y1}, contact columns, Metal1 to VSS")
    s.paint("psd", x0, y0, x1, y1)
    columns = tie_columns(x0, x1)
    cut_top = round(y1 - CNT_C, 3)
    for xc in columns:
        s.contact_column("psc", xc, round(t["taps"]["cont_y"][1] + CNT_B, 3), cut_top)
    s.paint("metal1", round(columns[0] - CUT / 2 - M1_C1, 3), 0,
            round(columns[-1] + CUT / 2 + M1_C1, 3), round(cut_top + M1_C1, 3))

    s.supply_ports()
    return s
