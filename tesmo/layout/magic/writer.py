"""Magic Tcl writer: the primitives every slice is drawn from, in um on the kit's
0.005 um grid; a value off the grid is refused, never rounded."""
from __future__ import annotations

from tesmo.template import GRID, Template, on_grid

CUT = 0.16        # Cont size (Cnt.a)
CUT_SPACE = 0.18  # Cont space (Cnt.b)
VIA = 0.19        # Via1 size (V1.a)
VIA_BORDER = 0.005  # Magic's via1 area is the cut plus this border (cifout squares-grid 5 190 220)
MAGIC_TYPES = {
    # the kit's Magic types that tesmo paints
    "ndiff", "pdiff", "hvndiff", "hvpdiff", "ndc", "pdc", "hvndc", "hvpdc",
    "psd", "nsd", "psc", "nsc", "poly", "pc", "nwell", "metal1", "metal2", "via1",
}
# taps are painted psd/psc and nsd/nsc: these types grow nBuLay (32/0) over the whole
# NWell in the kit's cifout rules, and NBL.e then fails every NMOS
FORBIDDEN = {"ptap", "ntap", "ptapc", "ntapc", "hvptap", "hvntap"}
LAYER_TYPE = {"Metal1": "metal1", "Metal2": "metal2"}


class WriterError(Exception):
    """The writer was asked for a shape it must not draw."""


def _um(v: float) -> str:
    return f"{v:.3f}um"


class Tcl:
    """A Magic Tcl script for one slice."""

    def __init__(self, cell: str, template: Template, width: float):
        template.check_width(width)
        self.cell, self.t, self.width = cell, template, width
        self.lines: list[str] = []
        self.ports = 0
        self.lines += [
            f"# {cell}: written by tesmo build from slices/{cell}/layout.py; do not edit.",
            f"# Template {template.path.name}: row {template.height} um, width {width} um "
            f"({round(width / template.site)} sites of {template.site} um).",
            "drc off",
            "snap internal",
            f"cellname rename (UNNAMED) {cell}",
            "",
            "# One proc per primitive; coordinates in um.",
            "proc tesmo_paint {type x0 y0 x1 y1} {",
            "    box values ${x0}um ${y0}um ${x1}um ${y1}um",
            "    paint $type",
            "}",
            "proc tesmo_port {name layer x0 y0 x1 y1 index class use} {",
            "    box values ${x0}um ${y0}um ${x1}um ${y1}um",
            "    label $name c $layer",
            "    port make $index",
            "    port $name class $class",
            "    port $name use $use",
            "}",
            "",
        ]

    # -- low level
    def block(self, text: str) -> None:
        self.lines += ["", f"# {text}"]

    def paint(self, mtype: str, x0: float, y0: float, x1: float, y1: float) -> None:
        if mtype in FORBIDDEN:
            raise WriterError(f"{self.cell}: Magic type {mtype} grows nBuLay (32/0) over the NWell; "
                              "paint psd/nsd")
        if mtype not in MAGIC_TYPES:
            raise WriterError(f"{self.cell}: {mtype} is not a type tesmo paints")
        for v in (x0, y0, x1, y1):
            if not on_grid(v, GRID):
                raise WriterError(f"{self.cell}: {mtype} at {v} um is off the {GRID} um grid")
        if not (x1 > x0 and y1 > y0):
            raise WriterError(f"{self.cell}: {mtype} box {x0},{y0},{x1},{y1} has no area")
        self.lines.append(f"tesmo_paint {mtype} {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")

    # -- primitives
    def contact(self, mtype: str, xc: float, yc: float) -> None:
        """One Cont cut (0.16 um), centred at xc, yc."""
        self.paint(mtype, round(xc - CUT / 2, 3), round(yc - CUT / 2, 3),
                   round(xc + CUT / 2, 3), round(yc + CUT / 2, 3))

    def contact_column(self, mtype: str, xc: float, y0: float, y1: float) -> int:
        """As many cuts as fit between y0 and y1 (cut edges inside), spread evenly
        on the grid; returns the count. Fewer than one fitting cut is refused."""
        n = int((y1 - y0 + CUT_SPACE + 1e-9) // (CUT + CUT_SPACE))
        if n < 1:
            raise WriterError(f"{self.cell}: no contact fits between y {y0} and {y1}")
        if n == 1:
            centres = [round((y0 + y1) / 2 / GRID) * GRID]
        else:
            step = (y1 - y0 - CUT) / (n - 1)
            step = int(step / GRID + 1e-9) * GRID  # down to the grid: never below the cut pitch
            first = y0 + CUT / 2
            centres = [first + k * step for k in range(n)]
        for yc in centres:
            self.contact(mtype, xc, round(yc, 3))
        return n

    def device_row(self, diff: str, cont: str, columns: list[float], y0: float, y1: float,
                   what: str) -> None:
        """One diffusion strip from the first to the last contact column (Cnt.c:
        0.07 um of Activ around each cut) with a contact column at each x."""
        self.block(f"device row: {what}; {diff} y {y0}..{y1}, contact columns at x {columns}")
        self.paint(diff, round(columns[0] - CUT / 2 - 0.07, 3), y0, round(columns[-1] + CUT / 2 + 0.07, 3), y1)
        for xc in columns:
            self.contact_column(cont, xc, round(y0 + 0.07, 3), round(y1 - 0.07, 3))

    def gate(self, xc: float, y0: float, y1: float, length: float = 0.13) -> None:
        """A GatPoly line of the given length (channel L) centred at xc."""
        if length < 0.13:
            raise WriterError(f"{self.cell}: gate length {length} um is under Gat.a (0.13 um)")
        self.paint("poly", round(xc - length / 2, 3), y0, round(xc + length / 2, 3), y1)

    def via1(self, xc: float, yc: float) -> None:
        """One Via1 cut (0.19 um; Magic's via1 area is 0.20 um); the metals around it are the caller's."""
        h = VIA / 2 + VIA_BORDER
        self.paint("via1", round(xc - h, 3), round(yc - h, 3), round(xc + h, 3), round(yc + h, 3))

    def rails(self) -> None:
        r = self.t["rails"]
        half = r["width"] / 2
        self.block(f"rails: Metal1 {r['width']} um wide on y = {r['vss_y']} (VSS) and "
                   f"y = {r['vdd_y']} (VDD), full width (template rails)")
        self.paint("metal1", 0, r["vss_y"] - half, self.width, r["vss_y"] + half)
        self.paint("metal1", 0, r["vdd_y"] - half, self.width, r["vdd_y"] + half)

    def taps(self) -> None:
        tp = self.t["taps"]
        h = self.t.height
        self.block("rail taps: ptap1 under VSS (psd/psc), ntap1 under VDD (nsd/nsc), "
                   "one contact per site (template taps)")
        a0, a1 = tp["ptap"]["activ"]
        self.paint("psd", 0, a0, self.width, a1)
        n0, n1 = tp["ntap"]["activ"]
        self.paint("nsd", 0, n0, self.width, n1)
        c0, c1 = tp["cont_y"]
        nsites = round(self.width / self.t.site)
        for k in range(nsites):
            x0 = round(tp["cont_first_x"] + k * self.t.site, 3)
            self.paint("psc", x0, c0, x0 + tp["cont_size"], c1)
            self.paint("nsc", x0, round(h - c1, 3), x0 + tp["cont_size"], round(h - c0, 3))

    def nwell(self, y0: float | None = None) -> None:
        nw = self.t["nwell"]
        y0 = nw["y0"] if y0 is None else y0
        self.block(f"NWell from y = {y0} to {nw['y1']}, {nw['overhang']} um past each side (template nwell)")
        self.paint("nwell", -nw["overhang"], y0, self.width + nw["overhang"], nw["y1"])

    def vgnd_track(self) -> tuple[float, float, float, float]:
        v = self.t["vgnd"]
        y0, y1 = v["y"]
        x0, x1 = v["side_gap"], round(self.width - v["side_gap"], 3)
        self.block(f"VGND track: {v['layer']} y {y0}..{y1}, {v['side_gap']} um short of each side, "
                   "so that abutted slices on different VGND nets do not short (template vgnd)")
        self.paint(LAYER_TYPE[v["layer"]], x0, y0, x1, y1)
        return x0, y0, x1, y1

    def port(self, name: str, layer: str, rect, cls: str, use: str) -> None:
        if layer not in LAYER_TYPE:
            raise WriterError(f"{self.cell}: pin {name} on {layer}: pins are on Metal1 or Metal2")
        self.ports += 1
        x0, y0, x1, y1 = rect
        self.lines.append(f"tesmo_port {name} {LAYER_TYPE[layer]} {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} "
                          f"{self.ports} {cls} {use}")

    def supply_ports(self) -> None:
        r = self.t["rails"]
        half = r["width"] / 2
        self.block("supply ports on the rails")
        self.port("VDD", "Metal1", (0, r["vdd_y"] - half, self.width, r["vdd_y"] + half), "inout", "power")
        self.port("VSS", "Metal1", (0, r["vss_y"] - half, self.width, r["vss_y"] + half), "inout", "ground")

    def finish(self) -> str:
        """Boundary, LEF properties and the writes (into Magic's working folder:
        <cell>.magic.gds, <cell>.mag, <cell>.lef); returns the whole script.
        Every feedback entry that GDS output raises is printed as an error."""
        self.lines += [
            "",
            f"# boundary: {self.width} x {self.t.height} um on CoreSite",
            f'property FIXED_BBOX "0 0 {self.width:.3f} {self.t.height:.3f}"',
            "property LEFclass CORE",
            "property LEFsite CoreSite",
            'property LEFsymmetry "X Y"',
            "select top cell",
            f"gds write {self.cell}.magic.gds",
            "for {set i 1} {$i <= [feedback count]} {incr i} {",
            "    feedback find $i",
            '    puts "Error: feedback $i: [feedback why] at [box values]"',
            "}",
            f"save {self.cell}",
            f"lef write {self.cell}.lef -nomaster",
            "quit -noprompt",
        ]
        return "\n".join(self.lines) + "\n"
