"""The row template (template/sg13g2.yaml): loading and its limits, and the
include that gives the benches the template's rated tile.

A template that can't be read, names another kit, or gives a width that is
not a whole number of sites is refused with TemplateError; nothing is
defaulted.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import paths
from .spice import subckt_ports

DEFAULT = paths.TEMPLATE
RATED_TILE = paths.BENCHES / "rated_tile.inc"
GRID = 0.005  # the kit's manufacturing grid (sg13g2_tech_default.json, "grid")


class TemplateError(Exception):
    """The template can't be used."""


def on_grid(value: float, step: float) -> bool:
    """True where value is a whole number of steps (to 1 nm)."""
    n = round(value / step)
    return abs(n * step - value) < 1e-6


@dataclass
class Template:
    data: dict
    path: Path

    def __getitem__(self, key):
        return self.data[key]

    @property
    def height(self) -> float:
        return self.data["row"]["height"]

    @property
    def site(self) -> float:
        return self.data["row"]["site"]

    def cell(self, name: str) -> dict:
        try:
            return self.data["cells"][name]
        except KeyError:
            raise TemplateError(f"{self.path}: no cell {name!r} in the template") from None

    def width(self, name: str) -> float:
        return round(self.cell(name)["width_sites"] * self.site, 6)

    def check_width(self, width_um: float) -> None:
        """A slice width must be a whole number of sites."""
        if width_um <= 0 or not on_grid(width_um, self.site):
            raise TemplateError(f"width {width_um} um is not a whole number of {self.site} um sites")


REQUIRED = {
    "row": ("height", "site", "bit_pitch_sites"),
    "rails": ("layer", "width", "vss_y", "vdd_y"),
    "taps": ("ptap", "ntap", "cont_y", "cont_first_x", "cont_size"),
    "nwell": ("y0", "y1", "overhang"),
    "psd": ("pmos_band", "overhang"),
    "vgnd": ("layer", "y", "side_gap"),
    "tracks": ("Metal1", "Metal2"),
    "footer_profile": ("tgo_inside", "hv_clear_side", "nwell_strip_y0"),
    "cells": (),
}


def load(path: Path | str = DEFAULT) -> Template:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise TemplateError(f"{path}: can't read: {err}") from None
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as err:
        raise TemplateError(f"{path}: not YAML: {err}") from None
    if not isinstance(data, dict):
        raise TemplateError(f"{path}: not a mapping")
    if data.get("kit") != paths.KIT:
        raise TemplateError(f"{path}: kit {data.get('kit')!r} is not {paths.KIT!r}")
    for section, keys in REQUIRED.items():
        if not isinstance(data.get(section), dict):
            raise TemplateError(f"{path}: section {section!r} missing")
        for key in keys:
            if key not in data[section]:
                raise TemplateError(f"{path}: {section}.{key} missing")
    t = Template(data, path)
    if not on_grid(t.height, GRID) or not on_grid(t.site, GRID):
        raise TemplateError(f"{path}: height or site off the {GRID} um grid")
    bit = data["row"]["bit_pitch_sites"]
    if not isinstance(bit, int) or bit < 1:
        raise TemplateError(f"{path}: row.bit_pitch_sites must be a whole number of sites")
    gap = data["vgnd"]["side_gap"]
    if gap <= 0:
        raise TemplateError(f"{path}: vgnd.side_gap must be above 0: a VGND track of full width "
                            "shorts abutted islands")
    for name, cell in data["cells"].items():
        if not isinstance(cell, dict) or "width_sites" not in cell or "pins" not in cell:
            raise TemplateError(f"{path}: cell {name} needs width_sites and pins")
        ws = cell["width_sites"]
        if not isinstance(ws, int) or ws < 1:
            raise TemplateError(f"{path}: cell {name}: width_sites {ws!r} is not a whole number of sites")
        for pin, spec in cell["pins"].items():
            rect = spec.get("rect") if isinstance(spec, dict) else None
            if not (isinstance(rect, list) and len(rect) == 4 and rect[0] < rect[2] and rect[1] < rect[3]):
                raise TemplateError(f"{path}: cell {name} pin {pin}: rect must be [x0, y0, x1, y1]")
            if spec.get("layer") not in ("Metal1", "Metal2"):
                raise TemplateError(f"{path}: cell {name} pin {pin}: layer must be Metal1 or Metal2")
            if not all(on_grid(v, GRID) for v in rect):
                raise TemplateError(f"{path}: cell {name} pin {pin}: off the {GRID} um grid")
    return t


# the rated tile for the benches
def rated_current_ma(t: Template) -> float:
    value = t["footer_profile"].get("rated_current_ma")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise TemplateError(f"{t.path}: footer_profile.rated_current_ma {value!r} is not a current")
    return value


def tile_footer_slices(t: Template, name: str) -> int:
    k = t.cell(name).get("tile_footer_slices")
    if isinstance(k, bool) or not isinstance(k, int) or k < 1:
        raise TemplateError(f"{t.path}: cell {name}: tile_footer_slices {k!r} is not a count")
    return k


def footer_cells(t: Template) -> list[str]:
    """The footer slices that a tile's footer is made of, in the template's order."""
    return [name for name, cell in t["cells"].items() if "tile_footer_slices" in cell]


def tile_footer(name: str) -> str:
    """The subcircuit of the rated include that holds a tile's footer of name."""
    return "tile_" + name.removeprefix("tesmo_")


def cdl_ports(cdl: Path, name: str) -> list[str]:
    try:
        order = subckt_ports(cdl.read_text(), name)
    except OSError as err:
        raise TemplateError(f"{cdl}: can't read: {err}") from None
    if order is None:
        raise TemplateError(f"{cdl}: no .SUBCKT {name}")
    return order


def rated_tile(t: Template, slices: Path = paths.SLICES) -> str:
    """benches/rated_tile.inc: the rated current and, for each footer slice, the
    rated tile's footer as a subcircuit of tile_footer_slices slices in parallel,
    with the slice's own ports in the slice's order."""
    lines = ["* written by python3 -m tesmo.template; do not edit",
             f"* the rated tile's current and footers, from {paths.MARKER}",
             f".param irated={rated_current_ma(t):g}m"]
    for name in footer_cells(t):
        ports = " ".join(cdl_ports(slices / name / f"{name}.cdl", name))
        lines += ["", f".subckt {tile_footer(name)} {ports}"]
        lines += [f"x{i} {ports} {name}" for i in range(1, tile_footer_slices(t, name) + 1)]
        lines.append(f".ends {tile_footer(name)}")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    import argparse

    ap = argparse.ArgumentParser(prog="python3 -m tesmo.template",
                                 description="write the benches' rated tile include")
    ap.add_argument("--template", default=str(DEFAULT))
    ap.add_argument("--out", default=str(RATED_TILE))
    a = ap.parse_args(argv)
    try:
        Path(a.out).write_text(rated_tile(load(a.template)))
    except (TemplateError, OSError) as err:
        print(f"tesmo template: {err}", file=sys.stderr)
        return 2
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
