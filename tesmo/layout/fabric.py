"""The fabric: tiles of slices in rows, written as build/fabric.gds by KLayout.

A tile is an edge tap, half of its footer slices, its gated slices, the other
half of its footer slices and an edge tap, so that the footers sit on both
sides of the gated slices. Inside a tile the VGND seams between slices are
stitched in Metal2 on the track; between tiles they stay open, so every tile
is its own VGND island. Rows are flipped in turn and share their rails.

The slices' own labels are left out of the fabric: every signal pin gets a
label of its own in the top cell (row, tile and pin), and each rail piece a
VDD or VSS label, so that no two nets share a name when the fabric is
flattened.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

from tesmo import paths
from tesmo import template as tpl
from tesmo.char.cells import CELLS

ROWS = 4
TILES = 4
EDGE = "tesmo_edgetap"
FOOTER = "tesmo_foot1_hv"
GATED = ("tesmo_rbuf_4", "tesmo_rbuf_4", "tesmo_cfglat_1", "tesmo_rbuf_4", "tesmo_rbuf_4")
TILE = "tesmo_tile"
TOP = "tesmo_fabric"
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25)}     # label layers
PG_SPEC = "tests/cases/pg_spec.yaml"


class FabricError(Exception):
    """The fabric could not be built from what is drawn."""


@dataclass(frozen=True)
class Slot:
    cell: str
    x: float          # um, the slice's left edge in the tile


def tile_slots(t: tpl.Template) -> list[Slot]:
    """The slices of one tile, left to right."""
    k = t.cell(FOOTER).get("tile_footer_slices")
    if not isinstance(k, int) or k < 2 or k % 2:
        raise FabricError(f"{FOOTER}: tile_footer_slices {k!r} is not an even count of at least 2")
    order = [EDGE] + [FOOTER] * (k // 2) + list(GATED) + [FOOTER] * (k // 2) + [EDGE]
    slots, x = [], 0.0
    for cell in order:
        slots.append(Slot(cell, round(x, 3)))
        x += t.width(cell)
    return slots


def pin_names(t: tpl.Template, slots: list[Slot]) -> list[tuple[Slot, str, str]]:
    """(slot, pin, tile port) for every signal pin but VGND. A pin that several
    slices of the tile have is numbered left to right (A0..A3, SLEEP0..SLEEP7); a
    pin that one slice has keeps its name (D, G, Q, QN)."""
    pins = [(slot, pin) for slot in slots for pin in t.cell(slot.cell).get("pins", {})
            if pin != "VGND"]
    total = {}
    for _, pin in pins:
        total[pin] = total.get(pin, 0) + 1
    out, count = [], {}
    for slot, pin in pins:
        index = count.get(pin, 0)
        count[pin] = index + 1
        out.append((slot, pin, f"{pin}{index}" if total[pin] > 1 else pin))
    return out


def tile_name(row: int, column: int) -> str:
    return f"r{row}t{column}"


def port_name(row: int, column: int, port: str) -> str:
    return f"{tile_name(row, column)}_{port}"


def pin_labels(t: tpl.Template, slots: list[Slot]):
    """(tile port, layer, x, y) at the middle of each signal pin, in the tile's um."""
    for slot, pin, port in pin_names(t, slots):
        spec = t.cell(slot.cell)["pins"][pin]
        x0, y0, x1, y1 = spec["rect"]
        yield port, spec["layer"], slot.x + (x0 + x1) / 2, (y0 + y1) / 2


def has_vgnd(t: tpl.Template, cell: str) -> bool:
    return "VGND" in t.cell(cell).get("pins", {})


def _tile(layout, t: tpl.Template, slots: list[Slot], gds_dir: Path):
    """The slices (without their labels) and one tile cell in layout; returns the
    tile cell, its width and its count of VGND stitches."""
    import klayout.db as db

    um = lambda v: round(v / layout.dbu)

    # the slices, each read once, without their labels
    cells = {}
    for name in sorted({s.cell for s in slots}):
        path = Path(gds_dir) / f"{name}.gds"
        if not path.is_file():
            raise FabricError(f"no {path}: build the slice first (tesmo build slices/)")
        src = db.Layout()
        src.read(str(path))
        if src.cell(name) is None or len(list(src.each_cell())) != 1:
            raise FabricError(f"{path}: expected the one cell {name}")
        target = layout.create_cell(name)
        target.copy_tree(src.cell(name))
        for layer, datatype in TEXT.values():
            index = layout.find_layer(layer, datatype)
            if index is not None:
                target.shapes(index).clear()
        cells[name] = target

    # one tile: slices side by side, VGND seams stitched on the track
    tile = layout.create_cell(TILE)
    for slot in slots:
        tile.insert(db.CellInstArray(cells[slot.cell].cell_index(), db.Trans(um(slot.x), 0)))
    vgnd = t["vgnd"]
    metal2 = layout.layer(10, 0)
    gap = vgnd["side_gap"]
    stitches = 0
    for left, right in zip(slots, slots[1:]):
        if has_vgnd(t, left.cell) and has_vgnd(t, right.cell):
            seam = right.x
            tile.shapes(metal2).insert(db.Box(um(seam - gap), um(vgnd["y"][0]),
                                              um(seam + gap), um(vgnd["y"][1])))
            stitches += 1
    return tile, round(slots[-1].x + t.width(slots[-1].cell), 3), stitches


def _label(layout, cell, text: str, layer: str, x: float, y: float) -> None:
    import klayout.db as db

    cell.shapes(layout.layer(*TEXT[layer])).insert(
        db.Text(text, db.Trans(round(x / layout.dbu), round(y / layout.dbu))))


def _need_size(rows: int, tiles: int) -> None:
    if not (isinstance(rows, int) and isinstance(tiles, int) and rows >= 1 and tiles >= 1):
        raise FabricError(f"{rows!r} rows x {tiles!r} tiles: both must be counts of at least 1")


def build(gds_dir: Path, out: Path, template_path: Path | None = None,
          tile_out: Path | None = None, rows: int = ROWS, tiles: int = TILES) -> dict:
    """build/fabric.gds (top cell tesmo_fabric), rows x tiles, and, if tile_out is
    given, one tile on its own with its ports and VGND labelled (top cell
    tesmo_tile), for the benches that simulate a tile as tiled."""
    import klayout.db as db

    _need_size(rows, tiles)
    t = tpl.load(template_path or tpl.DEFAULT)
    slots = tile_slots(t)
    height = t.height
    layout = db.Layout()
    layout.dbu = 0.001
    um = lambda v: round(v / layout.dbu)
    tile, tile_width, stitches = _tile(layout, t, slots, gds_dir)

    # rows of tiles, flipped in turn: an odd row is mirrored about its top edge
    top = layout.create_cell(TOP)
    for row in range(rows):
        for column in range(tiles):
            x = um(column * tile_width)
            if row % 2 == 0:
                trans = db.Trans(db.Trans.R0, x, um(row * height))
            else:
                trans = db.Trans(db.Trans.M0, x, um((row + 1) * height))
            top.insert(db.CellInstArray(tile.cell_index(), trans))

    # labels: each signal pin, and each rail piece at the row's left end
    labels = list(pin_labels(t, slots))
    for row in range(rows):
        for column in range(tiles):
            for port, layer, x, y in labels:
                y = row * height + y if row % 2 == 0 else (row + 1) * height - y
                _label(layout, top, port_name(row, column, port), layer, column * tile_width + x, y)
    rails = t["rails"]
    for level in range(rows + 1):
        _label(layout, top, "VSS" if level % 2 == 0 else "VDD", rails["layer"], 1.0, level * height)

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))

    # one tile alone: its ports, and VGND at the middle gated slice, where the
    # bounce is the largest (footers sit on both sides)
    if tile_out is not None:
        alone = db.Layout()
        alone.dbu = layout.dbu
        one, _, _ = _tile(alone, t, slots, gds_dir)
        for port, layer, x, y in labels:
            _label(alone, one, port, layer, x, y)
        middle = slots[len(slots) // 2]
        x0, y0, x1, y1 = t.cell(middle.cell)["pins"]["VGND"]["rect"]
        _label(alone, one, "VGND", t["vgnd"]["layer"], middle.x + (x0 + x1) / 2, (y0 + y1) / 2)
        _label(alone, one, "VSS", rails["layer"], 1.0, rails["vss_y"])
        _label(alone, one, "VDD", rails["layer"], 1.0, rails["vdd_y"])
        Path(tile_out).parent.mkdir(parents=True, exist_ok=True)
        alone.write(str(tile_out))

    return {"tile_width_um": tile_width, "width_um": round(tiles * tile_width, 3),
            "height_um": round(rows * height, 3), "stitches_per_tile": stitches,
            "ports": len(fabric_ports(t, rows, tiles)), "slots": slots}


def fabric_ports(t: tpl.Template, rows: int = ROWS, tiles: int = TILES) -> list[str]:
    """The fabric's ports in the schematic's order: each tile's pins, row by row, then
    the rails."""
    names = [port for _, _, port in pin_names(t, tile_slots(t))]
    return [port_name(row, column, name) for row in range(rows) for column in range(tiles)
            for name in names] + ["VDD", "VSS"]


def _flow(counts: dict[str, int]) -> str:
    return "{" + ", ".join(f"{cell}: {n}" for cell, n in counts.items()) + "}"


def pg_spec(t: tpl.Template, rows: int = ROWS, tiles: int = TILES, out: str = PG_SPEC) -> str:
    """The spec of tesmo pg for the fabric of rows x tiles: one VGND island a tile,
    with the tile's footer and gated slices counted from tile_slots()."""
    _need_size(rows, tiles)
    slots = tile_slots(t)
    footers = sum(s.cell == FOOTER for s in slots)
    gated = {}
    for slot in slots:
        if slot.cell in GATED:
            gated[slot.cell] = gated.get(slot.cell, 0) + 1
    missing = sorted(set(gated) - set(CELLS))
    if missing:
        raise FabricError(f"{', '.join(missing)}: no inputs named for the pg spec")
    inputs = {cell: CELLS[cell].inputs for cell in gated}
    controls = [pin for pin in t.cell(FOOTER).get("pins", {}) if pin != "VGND"]
    command = f"python3 -m tesmo.layout.fabric --pg-spec {out}"
    if (rows, tiles) != (ROWS, TILES):
        command += f" --rows {rows} --tiles {tiles}"
    lines = [f"# written by {command}; do not edit",
             f"# tesmo pg on the {rows} x {tiles} fabric: each tile is its own VGND island,",
             "# named r<row>t<tile> after its pins' labels",
             "supplies: {power: VDD, ground: VSS}",
             "modes:                       # lead paper, Table 1; a footer without DROWSY follows SLEEP",
             "  active: {" + ", ".join(f"{pin}: 0" for pin in controls) + "}",
             "  sleep: {" + ", ".join(f"{pin}: 1" for pin in controls) + "}",
             "input_limit: 12",
             "search_limit: 200000",
             "cells:"]
    lines += [f"  {cell}: {{role: gated, inputs: [{', '.join(inputs[cell])}]}}" for cell in gated]
    lines += [f"  {FOOTER}:",
              "    role: footer",
              f"    controls: [{', '.join(controls)}]",
              "    devices:",
              "      MF: {kind: nmos, sd: [VGND, VSS]}",
              f"  {EDGE}: {{role: tap}}",
              f"stitch_cells: [{TILE}]",
              "tiles: {from: net, pattern: '^(r[0-9]+t[0-9]+)_'}",
              "islands:"]
    for row in range(rows):
        for column in range(tiles):
            name = tile_name(row, column)
            lines.append(f"  {name}: {{tile: {name}, footers: {_flow({FOOTER: footers})}, "
                         f"gated: {_flow(gated)}}}")
    return "\n".join(lines) + "\n"


BENCH_TILE = "r0t0"
BENCH_NEIGHBOUR = "r0t1"


def bench_deck(t: tpl.Template) -> str:
    """The bench fabric_tiles: tile r0t0 awake and every other tile asleep; a pulse
    on A0 of r0t0 and of its sleeping neighbour r0t1. The awake tile's X0 must
    follow its A0 while its neighbours sleep."""
    ports = fabric_ports(t)
    lines = ["* tesmo_fabric with one tile awake and the others asleep",
             "* written by python3 -m tesmo.layout.fabric --bench benches/fabric_tiles.sp; do not edit",
             "",
             ".param tr={96.6p/0.6}",
             ".csparam vdd={vdd}",
             "vdd VDDF 0 {vdd}",
             "vsleep SLEEPING 0 {vdd}",
             "va PULSE 0 PWL(0 0 1n 0 {1n+tr} {vdd} 4n {vdd} {4n+tr} 0)",
             ""]
    inputs = [p for p in ports[:-2] if p.split("_", 1)[1][0] in "ADGS"]
    nodes = []
    for port in ports:
        tile, name = (port.split("_", 1) + [""])[:2] if "_" in port else (port, "")
        if port in ("VDD", "VSS"):
            nodes.append("VDDF" if port == "VDD" else "0")
        elif port in (f"{BENCH_TILE}_A0", f"{BENCH_NEIGHBOUR}_A0"):
            nodes.append("PULSE")
        elif name.startswith("SLEEP"):
            nodes.append("0" if tile == BENCH_TILE else "SLEEPING")
        elif port in inputs:
            nodes.append("0")
        else:
            nodes.append(port)
    lines.append("* awake tile r0t0: SLEEP = 0; every other tile: SLEEP = VDD; other inputs at 0")
    lines.append("xdut")
    for k in range(0, len(nodes), 10):
        lines.append("+ " + " ".join(nodes[k:k + 10]))
    lines += ["+ tesmo_fabric", "",
              ".control",
              "tran 5p 7n",
              f"meas tran x_high find v({BENCH_TILE}_X0) at=3.5n",
              f"meas tran x_low find v({BENCH_TILE}_X0) at=6.5n",
              "let x_high_share = x_high / vdd",
              "let x_low_share = x_low / vdd",
              "print x_high_share x_low_share",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    import argparse

    ap = argparse.ArgumentParser(prog="python3 -m tesmo.layout.fabric")
    ap.add_argument("--gds", default=str(paths.BUILD_GDS), help="the slices' GDS")
    ap.add_argument("--out", default=str(paths.FABRIC_GDS))
    ap.add_argument("--template", default=None)
    ap.add_argument("--rows", type=int, default=ROWS)
    ap.add_argument("--tiles", type=int, default=TILES, help="tiles a row")
    ap.add_argument("--bench", default=None, help="write the bench fabric_tiles here and stop")
    ap.add_argument("--pg-spec", default=None, help="write the fabric's spec of tesmo pg here and stop")
    a = ap.parse_args(argv)
    if a.pg_spec:
        try:
            t = tpl.load(Path(a.template) if a.template else tpl.DEFAULT)
            Path(a.pg_spec).write_text(pg_spec(t, a.rows, a.tiles, a.pg_spec))
        except (FabricError, tpl.TemplateError, OSError) as err:
            print(f"tesmo fabric: {err}", file=sys.stderr)
            return 2
        return 0
    if a.bench:
        try:
            Path(a.bench).write_text(bench_deck(tpl.load(Path(a.template) if a.template else tpl.DEFAULT)))
        except (FabricError, tpl.TemplateError, OSError) as err:
            print(f"tesmo fabric: {err}", file=sys.stderr)
            return 2
        return 0
    try:
        info = build(Path(a.gds), Path(a.out), Path(a.template) if a.template else None,
                     rows=a.rows, tiles=a.tiles)
    except (FabricError, tpl.TemplateError, OSError) as err:
        print(f"tesmo fabric: {err}", file=sys.stderr)
        return 2
    print(f"{a.out}: {a.rows} rows x {a.tiles} tiles, tile {info['tile_width_um']} um, "
          f"fabric {info['width_um']} x {info['height_um']} um, "
          f"{info['stitches_per_tile']} VGND stitches a tile, {info['ports']} labels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
