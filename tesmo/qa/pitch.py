"""tesmo pitch: the built slices' LEF against the row template (Row template,
section Pitch check). A pin is compared by cover, because Magic writes a LEF pin
as all the metal of its net, split into rectangles by its own rule."""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from tesmo import paths, template as tpl
from tesmo.layout import lef

LEF_DIR = paths.BUILD_LEF
RAILS = ("VDD", "VSS")

Rect = lef.Rect
Macro = lef.Macro


class PitchError(Exception):
    """A check that cannot run: a missing or garbled LEF or template, an unknown cell."""


def nm(word, where: str) -> int:
    try:
        return lef.nm(word, where)
    except lef.LefError as err:
        raise PitchError(str(err)) from None


def read_lef(path: Path, cell: str) -> Macro:
    """The one MACRO of a slice's LEF, in its own coordinates (ORIGIN 0 0)."""
    try:
        library = lef.read(path)
    except lef.LefError as err:
        raise PitchError(str(err)) from None
    if not library.macros:
        raise PitchError(f"{path}: no MACRO")
    if len(library.macros) > 1:
        raise PitchError(f"{path}: {len(library.macros)} MACROs; a slice's LEF holds one")
    macro = next(iter(library.macros.values()))
    if macro.name != cell:
        raise PitchError(f"{path}: MACRO {macro.name}, not {cell}")
    if macro.size is None:
        raise PitchError(f"{path}: no SIZE")
    if macro.origin != (0, 0):
        raise PitchError(f"{path}: ORIGIN {macro.origin[0] / 1000:g} {macro.origin[1] / 1000:g}: the "
                         "template's rectangles are in the slice's own coordinates (ORIGIN 0 0)")
    return macro


def covered(rect: Rect, shapes: list[Rect]) -> bool:
    """True where the shapes together cover rect whole."""
    xs = sorted({rect[0], rect[2]} | {v for s in shapes for v in (s[0], s[2])
                                       if rect[0] < v < rect[2]})
    ys = sorted({rect[1], rect[3]} | {v for s in shapes for v in (s[1], s[3])
                                       if rect[1] < v < rect[3]})
    for x0, x1 in zip(xs, xs[1:]):
        for y0, y1 in zip(ys, ys[1:]):
            if not any(s[0] <= x0 and x1 <= s[2] and s[1] <= y0 and y1 <= s[3] for s in shapes):
                return False
    return True


def nearest(rect: Rect, shapes: list[Rect]) -> Rect:
    """The shape most like rect: one of its size first, then the least largest edge
    difference, then the least sum of them; equal ones by their coordinates."""
    def distance(s: Rect):
        edges = [abs(a - b) for a, b in zip(s, rect)]
        same = s[2] - s[0] == rect[2] - rect[0] and s[3] - s[1] == rect[3] - rect[1]
        return (not same, max(edges), sum(edges), s)
    return min(shapes, key=distance)


def um(value: int) -> str:
    return f"{value / 1000:.3f}"


def signed(value: int) -> str:
    return f"{value / 1000:+.3f}" if value else "0.000"


def box(layer: str, rect: Rect) -> str:
    return f"{layer} [{', '.join(um(v) for v in rect)}]"


def offset(rect: Rect, found: Rect) -> str:
    d = [b - a for a, b in zip(rect, found)]
    if d[0] == d[2] and d[1] == d[3]:
        return f"x {signed(d[0])}, y {signed(d[1])}"
    return ", ".join(f"{name} {signed(v)}" for name, v in zip(("x0", "y0", "x1", "y1"), d))


@dataclass
class Row:
    cell: str
    pin: str
    check: str
    offset: str
    template: str
    lef: str
    verdict: str = "FAIL"

    def line(self) -> str:
        return (f"| {self.cell} | {self.pin or '-'} | {self.check} | {self.offset or '-'} | "
                f"{self.template} | {self.lef} | {self.verdict} |")


def template_pins(t: tpl.Template, cell: str) -> dict[str, tuple[str, Rect]]:
    return {name: (spec["layer"], tuple(nm(v, f"{t.path}: {cell} {name}") for v in spec["rect"]))
            for name, spec in t.cell(cell)["pins"].items()}


def is_configuration(t: tpl.Template, cell: str) -> bool:
    value = t.cell(cell).get("configuration", False)
    if not isinstance(value, bool):
        raise PitchError(f"{t.path}: cell {cell}: configuration {value!r} is not true or false")
    return value


def check_cell(t: tpl.Template, cell: str, macro: Macro) -> list[Row]:
    """The cell's row, then a row for each finding."""
    site, height = nm(t.site, "row.site"), nm(t.height, "row.height")
    bit = t["row"]["bit_pitch_sites"]
    sites = t.cell(cell)["width_sites"]
    config = is_configuration(t, cell)
    pins = template_pins(t, cell)
    width, lef_height = macro.size
    found = []

    if lef_height != height:
        found.append(Row(cell, "", "height", signed(lef_height - height), um(height), um(lef_height)))

    lef_sites = f"{width / site:g} sites"
    if width % site:
        found.append(Row(cell, "", "width", signed(width - sites * site),
                         f"{sites} sites ({um(sites * site)})",
                         f"{um(width)} ({lef_sites}, not a whole number)"))
    elif width != sites * site:
        found.append(Row(cell, "", "width", signed(width - sites * site),
                         f"{sites} sites ({um(sites * site)})", f"{um(width)} ({lef_sites})"))
    if config and not width % site and (width // site) % bit:
        found.append(Row(cell, "", "bit pitch", signed((width // site) % bit * site),
                         f"a whole multiple of {bit} sites", f"{um(width)} ({lef_sites})"))

    for name, (layer, rect) in pins.items():
        shapes = macro.pins.get(name)
        if shapes is None:
            found.append(Row(cell, name, "pin list", "", box(layer, rect), "no such pin"))
        elif not shapes.get(layer):
            found.append(Row(cell, name, "layer", "", box(layer, rect),
                             f"no {layer} shape (on {', '.join(sorted(shapes)) or 'no layer'})"))
        elif not covered(rect, shapes[layer]):
            near = nearest(rect, shapes[layer])
            found.append(Row(cell, name, "pin", offset(rect, near), box(layer, rect),
                             box(layer, near)))
    signal = [p for p in macro.pins if p not in RAILS]
    for name in signal:
        if name not in pins:
            layers = ", ".join(sorted(macro.pins[name])) or "no shape"
            found.append(Row(cell, name, "pin list", "", "no such pin", f"on {layers}"))

    drawn = f"{sites} sites" + (f" (bit pitch {bit})" if config else "")
    summary = Row(cell, "", "cell", "", f"{drawn} by {um(height)}, {len(pins)} pins",
                  f"{um(width)} by {um(lef_height)}, {len(signal)} pins",
                  f"FAIL ({len(found)})" if found else "pass")
    return [summary] + found


def shown(path: Path) -> str:
    """path from the working folder where it is under it, else whole."""
    try:
        return str(path.resolve().relative_to(Path.cwd()))
    except ValueError:
        return str(path.resolve())


def run(lef_dir: Path, template_path: Path, only: list[str] | None = None) -> tuple[str, int]:
    """The report and its exit code (0 or 1); PitchError where it cannot run."""
    try:
        t = tpl.load(template_path)
    except tpl.TemplateError as err:
        raise PitchError(str(err)) from None
    cells = list(t["cells"])
    if not cells:
        raise PitchError(f"{template_path}: the cells section holds no cell")
    if not lef_dir.is_dir():
        raise PitchError(f"no LEF folder {lef_dir}")
    unknown = sorted({p.stem for p in lef_dir.glob("*.lef")} - set(cells))
    if unknown:
        raise PitchError(f"{lef_dir}: LEF of {', '.join(unknown)}, which the template "
                         "does not hold")
    if only:
        unknown = [c for c in only if c not in cells]
        if unknown:
            raise PitchError(f"unknown cell {', '.join(unknown)} (the template holds "
                             f"{', '.join(cells)})")
        cells = [c for c in cells if c in only]

    rows = []
    for cell in cells:
        lef = lef_dir / f"{cell}.lef"
        if not lef.is_file():
            raise PitchError(f"no LEF for {cell}: {lef} is missing")
        rows += check_cell(t, cell, read_lef(lef, cell))

    findings = sum(r.check != "cell" for r in rows)
    lines = [f"# tesmo pitch {shown(lef_dir)} {shown(template_path)}", "",
             "| cell | pin | check | offset (um) | template | LEF | verdict |",
             "|---|---|---|---|---|---|---|"]
    lines += [r.line() for r in rows]
    counted = f"{len(cells)} cell{'s' if len(cells) > 1 else ''}"
    lines += ["", f"pitch: FAIL ({findings} finding{'s' if findings > 1 else ''} in {counted})"
              if findings else f"pitch: PASS ({counted})"]
    return "\n".join(lines) + "\n", 1 if findings else 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="tesmo pitch")
    ap.add_argument("--lef-dir", default=str(LEF_DIR), help="the slices' LEF, <cell>.lef")
    ap.add_argument("--template", default=str(tpl.DEFAULT), help="the row template")
    ap.add_argument("--cell", action="append", default=None,
                    help="check only this cell (repeat); default: every cell of the template")
    a = ap.parse_args(argv)
    try:
        text, code = run(Path(a.lef_dir), Path(a.template), a.cell)
    except PitchError as err:
        print(f"pitch: could not run: {err}", file=sys.stderr)
        return 2
    print(text, end="")
    return code


if __name__ == "__main__":
    from tesmo import cli
    sys.exit(cli.main(["pitch", *sys.argv[1:]]))
