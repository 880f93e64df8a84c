#!/usr/bin/env python3
"""Measure the IHP SG13G2 standard cells for tesmo's row template.

Every core row cell (LEF CLASS CORE on SITE CoreSite) is measured. Each value
names the cell(s) it was measured on; where the cells disagree, every value is
listed with its cells.

Layers (the kit's GDS numbers): Activ 1/0, GatPoly 5/0, Cont 6/0, Metal1 8/0,
Metal1 pin 8/2, Metal2 10/0, pSD 14/0, NWell 31/0, nBuLay 32/0,
ThickGateOx 44/0, boundary 189/4.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
from pathlib import Path

import klayout.db as db
import yaml

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tesmo import paths  # noqa: E402
from tesmo.layout import lef  # noqa: E402
from tesmo.qa import routed  # noqa: E402

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KIT = paths.KIT
PLATFORM = routed.PLATFORM
HERE = Path(__file__).resolve().parent
OUT = HERE / "kit_measured.yaml"
COMMAND = "python3 template/measure_kit.py"

# sources, as named in the output (relative to $PDK_ROOT and $FLOW_HOME)
SOURCES = {
    "gds": f"$PDK_ROOT/{KIT}/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
    "tech_lef": f"$PDK_ROOT/{KIT}/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
    "cell_lef": f"$PDK_ROOT/{KIT}/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
    "tracks": f"$FLOW_HOME/platforms/{PLATFORM}/make_tracks.tcl",
    "rules": f"$PDK_ROOT/{KIT}/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
}
NOTES = f"$PDK_ROOT/{KIT}/libs.ref/sg13g2_stdcell/doc/ReleaseNotes.txt"  # revision, if present

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL2 = (10, 0)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
THICKGATEOX = (44, 0)
BOUNDARY = (189, 4)

# Rules the template uses: rule name -> key in sg13g2_tech_default.json.
# Metal2..Metal5 share the deck's Mn_* values (5.17 Metaln).
RULES = {
    "grid": "grid",
    "NW.c": "NW_c", "NW.d": "NW_d", "NW.d1": "NW_d1", "NW.e": "NW_e",
    "TGO.a": "TGO_a", "TGO.b": "TGO_b", "TGO.e": "TGO_e",
    "pSD.b": "pSD_b", "Act.b": "Act_b", "Gat.b": "Gat_b",
    "M1.b": "M1_b", "M2.b": "Mn_b",
    "LU.a": "LU_a",
}
RULE_PREFIXES = {"Cnt.": "Cnt_", "V1.": "V1_"}  # every value of these families


class MeasureError(Exception):
    """The kit can't be measured."""


def pdk_root() -> Path:
    try:
        return paths.kit_root().parent
    except paths.CheckoutError as err:
        raise MeasureError(str(err)) from None


def path_of(key: str) -> Path:
    text = SOURCES[key].replace("$PDK_ROOT", str(pdk_root())).replace("$FLOW_HOME", str(FLOW_HOME))
    p = Path(text)
    if not p.is_file():
        raise MeasureError(f"{SOURCES[key]} not found at {p} (PDK_ROOT={pdk_root()}, FLOW_HOME={FLOW_HOME})")
    return p


# lef, tracks, rules
def _read_lef(path: Path) -> lef.Library:
    try:
        return lef.read(path)
    except lef.LefError as err:
        raise MeasureError(str(err)) from None


def read_site(lefs: list[Path]) -> dict:
    """SITE CoreSite from the first LEF that defines it (the tech LEF is read first)."""
    for path in lefs:
        statements = _read_lef(path).blocks.get(("SITE", "CoreSite"))
        if statements is None:
            continue
        first = {words[0]: words[1:] for words in reversed(statements)}
        size = first.get("SIZE")
        if not size or len(size) != 3 or size[1] != "BY":
            raise MeasureError(f"{path}: SITE CoreSite has no SIZE")
        return {"width": float(size[0]), "height": float(size[2]),
                "class": first["CLASS"][0] if first.get("CLASS") else None,
                "symmetry": " ".join(first["SYMMETRY"]) if first.get("SYMMETRY") else None,
                "from": f"{path.name} SITE CoreSite"}
    raise MeasureError(f"no SITE CoreSite in {', '.join(str(p) for p in lefs)}")


def read_lef_layers(tech_lef: Path, names=("Metal1", "Metal2")) -> dict:
    library = _read_lef(tech_lef)
    out = {}
    for name in names:
        layer = library.layer(name)
        if layer is None:
            raise MeasureError(f"{tech_lef}: no LAYER {name}")
        try:
            out[name] = {"direction": layer["DIRECTION"][0], "pitch": float(layer["PITCH"][0]),
                         "width": float(layer["WIDTH"][0])}
        except (KeyError, IndexError, ValueError):
            raise MeasureError(f"{tech_lef}: LAYER {name} lacks DIRECTION, PITCH or WIDTH") from None
    return out


def read_macros(cell_lef: Path) -> dict:
    """MACRO name -> {class, site, size}."""
    macros = {name: {"class": m.cls, "site": m.site,
                     "size": (m.size[0] / 1000, m.size[1] / 1000) if m.size else None}
              for name, m in _read_lef(cell_lef).macros.items()}
    if not macros:
        raise MeasureError(f"{cell_lef}: no MACRO")
    return macros


def read_tracks(tcl: Path) -> dict:
    tracks = {}
    for line in tcl.read_text().splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "make_tracks":
            continue
        opts = dict(zip(words[2::2], words[3::2]))
        tracks[words[1]] = {k.lstrip("-"): float(v) for k, v in opts.items()}
    for layer in ("Metal1", "Metal2"):
        if layer not in tracks:
            raise MeasureError(f"{tcl}: no make_tracks {layer}")
    return tracks


def read_rules(table: Path) -> dict:
    drc = json.loads(table.read_text())["drc_rules"]
    out = {}
    for name, key in RULES.items():
        if key not in drc:
            raise MeasureError(f"{table}: no {key}")
        out[name] = drc[key]
    for prefix, key_prefix in RULE_PREFIXES.items():
        for key in sorted(drc):
            if key.startswith(key_prefix):
                out[prefix + key[len(key_prefix):].replace("_", ".")] = drc[key]
    return out


def read_revision() -> dict:
    """The standard-cell library's revision and date from its release notes (None if absent)."""
    p = Path(NOTES.replace("$PDK_ROOT", str(pdk_root())))
    text = p.read_text(errors="replace") if p.is_file() else ""
    rev = re.search(r"^Revision\s*:\s*(\S+)", text, re.M)
    date = re.search(r"^Date\s*:\s*(.+?)\s*$", text, re.M)
    return {"revision": rev.group(1) if rev else None, "date": date.group(1) if date else None,
            "from": "sg13g2_stdcell ReleaseNotes.txt"}


# geometry
class Cell:
    """One kit cell's shapes, flattened; lengths in dbu."""

    def __init__(self, layout: db.Layout, name: str, size: tuple[float, float]):
        self.name = name
        self.dbu = layout.dbu
        self.w = self.du(size[0])
        self.h = self.du(size[1])
        cell = layout.cell(name)
        self.layers = {}
        for spec in (ACTIV, GATPOLY, CONT, METAL1, METAL1_PIN, METAL2, PSD, NWELL, NBULAY,
                     THICKGATEOX, BOUNDARY):
            li = layout.find_layer(*spec)
            r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
            self.layers[spec] = r.merged()

    def du(self, um: float) -> int:
        return round(um / self.dbu)

    def um(self, v: int) -> float:
        return round(v * self.dbu, 3)

    def full_width(self, spec, x0=None, x1=None) -> list[tuple[int, int]]:
        """y intervals where the layer covers the whole of x0..x1 (default: the cell's width)."""
        x0 = 0 if x0 is None else x0
        x1 = self.w if x1 is None else x1
        region = self.layers[spec]
        ys = sorted({p.y for poly in region.each() for p in poly.each_point_hull()})
        runs: list[list[int]] = []
        for ya, yb in zip(ys, ys[1:]):
            if (db.Region(db.Box(x0, ya, x1, yb)) - region).is_empty():
                if runs and runs[-1][1] == ya:
                    runs[-1][1] = yb
                else:
                    runs.append([ya, yb])
        return [tuple(r) for r in runs]

    def band(self, spec, y: int, x0=None, x1=None) -> tuple[int, int] | None:
        """The full-width interval of the layer that holds y."""
        for ya, yb in self.full_width(spec, x0, x1):
            if ya <= y <= yb:
                return ya, yb
        return None

    def side_distance(self, region: db.Region) -> int | None:
        """Least distance of the region from either side of the cell."""
        if region.is_empty():
            return None
        box = region.bbox()
        return min(box.left, self.w - box.right)


# per-cell measures
def measure_cell(c: Cell) -> dict:
    um = c.um
    m: dict = {"width": um(c.w), "height": um(c.h)}

    bnd = c.layers[BOUNDARY]
    m["boundary"] = [um(v) for v in (bnd.bbox().left, bnd.bbox().bottom, bnd.bbox().right, bnd.bbox().top)] \
        if not bnd.is_empty() else None
    m["boundary_shapes"] = bnd.count()

    vss = c.band(METAL1, 0)
    vdd = c.band(METAL1, c.h)
    m["rail_vss"] = [um(v) for v in vss] if vss else None
    m["rail_vdd"] = [um(v) for v in vdd] if vdd else None
    for key, band in (("rail_vss_past_side", vss), ("rail_vdd_past_side", vdd)):
        if band:
            box = (c.layers[METAL1] & db.Region(db.Box(-c.w, band[0], 2 * c.w, band[1]))).bbox()
            m[key] = [um(max(0, -box.left)), um(max(0, box.right - c.w))]
        else:
            m[key] = None

    pin_vss, pin_vdd = c.band(METAL1_PIN, 0), c.band(METAL1_PIN, c.h)
    m["rail_pins_are_rails"] = (pin_vss, pin_vdd) == (vss, vdd)

    ptap = c.band(ACTIV, 0)
    ntap = c.band(ACTIV, c.h)
    m["ptap_activ"] = [um(v) for v in ptap] if ptap else None
    m["ntap_activ"] = [um(v) for v in ntap] if ntap else None
    ptap_psd = c.band(PSD, 0)
    m["ptap_psd"] = [um(v) for v in ptap_psd] if ptap_psd else None

    # Contact rows of the rail taps: cuts whose centre lies in a tap strip.
    for key, strip in (("cont_vss", ptap), ("cont_vdd", ntap)):
        if strip is None:
            m[key] = None
            continue
        cuts = sorted((b.left, b.bottom, b.right, b.top) for b in
                      (p.bbox() for p in c.layers[CONT].each())
                      if strip[0] <= (b.bottom + b.top) // 2 <= strip[1])
        xs = [b[0] for b in cuts]
        m[key] = {
            "y": sorted({(um(b[1]), um(b[3])) for b in cuts}),
            "size": sorted({(um(b[2] - b[0]), um(b[3] - b[1])) for b in cuts}),
            "first_x": um(xs[0]) if xs else None,
            "pitch": sorted({um(b - a) for a, b in zip(xs, xs[1:])}),
            "count": len(cuts),
        }

    # pSD over the PMOS area: the full-width band above the ptap strip and below
    # the ntap strip; at each side, the band that holds y = 3/4 of the row, and
    # how far it reaches past that side.
    psd_bands = [b for b in c.full_width(PSD) if b[0] > c.h // 4 and b[1] < c.h]
    pmos = max(psd_bands, key=lambda b: b[1] - b[0]) if psd_bands else None
    m["psd_pmos_band"] = [um(v) for v in pmos] if pmos else None
    m["psd_side_band"], m["psd_overhang"] = [], []
    for x0, x1, outside in ((0, 1, db.Box(-c.w, 0, 0, c.h)), (c.w - 1, c.w, db.Box(c.w, 0, 2 * c.w, c.h))):
        side = c.band(PSD, 3 * c.h // 4, x0, x1)
        m["psd_side_band"].append([um(v) for v in side] if side else None)
        out = c.layers[PSD] & db.Region(outside) & db.Region(db.Box(-c.w, side[0], 2 * c.w, side[1])) \
            if side else db.Region()
        reach = 0 if out.is_empty() else (-out.bbox().left if x0 == 0 else out.bbox().right - c.w)
        m["psd_overhang"].append(um(reach))

    # NWell: the full-width edge (lowest y from which it spans the whole width),
    # the lowest NWell anywhere, the edge at each side, top, overhang past each
    # side and the y span of the outermost NWell on each side.
    nw = c.layers[NWELL]
    full = c.band(NWELL, c.h)
    m["nwell_full_y0"] = um(full[0]) if full else None
    m["nwell_top"] = um(full[1]) if full else None
    m["nwell_lowest"] = um(nw.bbox().bottom) if not nw.is_empty() else None
    sides = [c.band(NWELL, c.h, 0, 1), c.band(NWELL, c.h, c.w - 1, c.w)]
    m["nwell_side_y0"] = [um(s[0]) if s else None for s in sides]
    if nw.is_empty():
        m["nwell_overhang"] = m["nwell_overhang_y"] = None
    else:
        box = nw.bbox()
        m["nwell_overhang"] = [um(-box.left), um(box.right - c.w)]
        outer = [c.band(NWELL, c.h, box.left, box.left + 1), c.band(NWELL, c.h, box.right - 1, box.right)]
        m["nwell_overhang_y"] = [[um(v) for v in o] if o else None for o in outer]

    # What lies near a side, beside the rails and the tap strips.
    strips = db.Region()
    for s in (ptap, ntap):
        if s:
            strips.insert(db.Box(-c.w, s[0], 2 * c.w, s[1]))
    rails = db.Region()
    for s in (vss, vdd):
        if s:
            rails.insert(db.Box(-c.w, s[0], 2 * c.w, s[1]))
    activ = c.layers[ACTIV] - strips
    gate = c.layers[GATPOLY]
    device = activ.interacting(gate)
    metal1 = c.layers[METAL1] - rails
    metal2 = c.layers[METAL2]
    m["metal2_shapes"] = metal2.count()
    for key, region in (("activ_side", activ), ("device_activ_side", device),
                        ("gatpoly_side", gate), ("metal1_side", metal1), ("metal2_side", metal2)):
        d = c.side_distance(region)
        m[key] = um(d) if d is not None else None

    m["thickgateox_shapes"] = c.layers[THICKGATEOX].count()
    m["nbulay_shapes"] = c.layers[NBULAY].count()
    return m


# summaries
def _key(v):
    return json.dumps(v)


def agree(per_cell: dict, field: str) -> dict:
    """The value every cell has ('all N'), or the most common value and each other
    value with its cells."""
    groups: dict[str, list[str]] = {}
    for name, m in per_cell.items():
        groups.setdefault(_key(m[field]), []).append(name)
    ordered = sorted(groups.items(), key=lambda kv: (-len(kv[1]), kv[0]))
    (k, cells), rest = ordered[0], ordered[1:]
    if not rest:
        return {"value": json.loads(k), "cells": f"all {len(cells)}"}
    return {"value": json.loads(k), "cells": f"{len(cells)} of {len(per_cell)}",
            "other": [{"value": json.loads(k2), "cells": sorted(c2)} for k2, c2 in rest]}


def extreme(per_cell: dict, field: str, which=min, reference: str = "sg13g2_buf_4") -> dict:
    """The least (or greatest) value over the cells and the cells that have it
    (listed up to ten, else counted), with the value on the reference cell."""
    vals = {n: m[field] for n, m in per_cell.items() if m[field] is not None}
    best = which(vals.values())
    cells = sorted(n for n, v in vals.items() if v == best)
    out = {"value": best, "cells": cells if len(cells) <= 10 else f"{len(cells)} of {len(per_cell)}"}
    if reference in vals:
        out[reference] = vals[reference]
    missing = sorted(n for n, m in per_cell.items() if m[field] is None)
    if len(missing) > len(vals):
        out["only_in"] = sorted(vals)
    elif missing:
        out["none_in"] = missing
    return out


def tidy(v):
    """Tuples to lists, for YAML."""
    if isinstance(v, dict):
        return {k: tidy(x) for k, x in v.items()}
    if isinstance(v, (list, tuple)):
        return [tidy(x) for x in v]
    return v


def measure() -> dict:
    gds = path_of("gds")
    tech_lef = path_of("tech_lef")
    cell_lef = path_of("cell_lef")
    tracks_tcl = path_of("tracks")
    rules_json = path_of("rules")

    site = read_site([tech_lef, cell_lef])
    site_w = site["width"]
    macros = read_macros(cell_lef)
    layout = db.Layout()
    layout.read(str(gds))
    gds_cells = sorted(c.name for c in layout.top_cells())

    core, skipped = [], {}
    for name in gds_cells:
        mac = macros.get(name)
        if mac is None:
            skipped[name] = "not in the LEF"
        elif not (mac["class"] or "").split()[:1] == ["CORE"]:
            skipped[name] = f"CLASS {mac['class']}"
        elif mac["site"] != "CoreSite":
            skipped[name] = f"SITE {mac['site']}"
        else:
            core.append(name)
    if not core:
        raise MeasureError(f"{gds}: no core row cell")

    per_cell = {n: measure_cell(Cell(layout, n, macros[n]["size"])) for n in core}
    for name, m in per_cell.items():
        m["size_is_sites"] = abs(m["width"] / site_w - round(m["width"] / site_w)) < 1e-6
        m["boundary_is_size"] = m["boundary"] == [0.0, 0.0, m["width"], m["height"]] \
            and m["boundary_shapes"] == 1

    def width_of(band):
        return round(band[1] - band[0], 3) if band else None

    for m in per_cell.values():
        m["rail_vss_width"] = width_of(m["rail_vss"])
        m["rail_vdd_width"] = width_of(m["rail_vdd"])
        m["rail_vss_centre"] = round(sum(m["rail_vss"]) / 2, 3) if m["rail_vss"] else None
        m["rail_vdd_centre"] = round(sum(m["rail_vdd"]) / 2, 3) if m["rail_vdd"] else None
        for key in ("cont_vss", "cont_vdd"):
            row = m[key] or {}
            m[key + "_y"] = row.get("y")
            m[key + "_first_x"] = row.get("first_x")
            m[key + "_pitch"] = row.get("pitch")
            m[key + "_size"] = row.get("size")
            m[key + "_one_per_site"] = row.get("count") == round(m["width"] / site_w)

    lef_layers = read_lef_layers(tech_lef)
    tracks = read_tracks(tracks_tcl)
    rules = read_rules(rules_json)

    out = {
        "kit": {"name": KIT, **read_revision()},
        "sources": dict(SOURCES),
        "cells": {
            "measured": len(core),
            "rule": "LEF CLASS CORE (any subclass) on SITE CoreSite",
            "skipped": skipped or "none",
            "classes": agree({n: {"c": macros[n]["class"]} for n in core}, "c"),
        },
        "row": {
            "site": site,
            "height": agree(per_cell, "height"),
            "width_whole_sites": agree(per_cell, "size_is_sites"),
        },
        "boundary": {
            "layer": "189/4",
            "equals_lef_size": agree(per_cell, "boundary_is_size"),
        },
        "rails": {
            "layer": "Metal1 8/0, full cell width",
            "vss_y": agree(per_cell, "rail_vss"),
            "vdd_y": agree(per_cell, "rail_vdd"),
            "vss_width": agree(per_cell, "rail_vss_width"),
            "vdd_width": agree(per_cell, "rail_vdd_width"),
            "vss_centre": agree(per_cell, "rail_vss_centre"),
            "vdd_centre": agree(per_cell, "rail_vdd_centre"),
            "vss_past_side": agree(per_cell, "rail_vss_past_side"),
            "vdd_past_side": agree(per_cell, "rail_vdd_past_side"),
            "pin_8_2_equals_rail": agree(per_cell, "rail_pins_are_rails"),
        },
        "taps": {
            "ptap_activ_y": agree(per_cell, "ptap_activ"),
            "ptap_psd_y": agree(per_cell, "ptap_psd"),
            "ntap_activ_y": agree(per_cell, "ntap_activ"),
            "cont_vss": {
                "y": agree(per_cell, "cont_vss_y"),
                "size": agree(per_cell, "cont_vss_size"),
                "first_x": agree(per_cell, "cont_vss_first_x"),
                "pitch": agree(per_cell, "cont_vss_pitch"),
                "one_per_site": agree(per_cell, "cont_vss_one_per_site"),
            },
            "cont_vdd": {
                "y": agree(per_cell, "cont_vdd_y"),
                "size": agree(per_cell, "cont_vdd_size"),
                "first_x": agree(per_cell, "cont_vdd_first_x"),
                "pitch": agree(per_cell, "cont_vdd_pitch"),
                "one_per_site": agree(per_cell, "cont_vdd_one_per_site"),
            },
        },
        "nwell": {
            "note": "lowest: lowest NWell y in the cell; side_y0: lower edge at [left, right] side; "
                    "full_y0: lowest y from which NWell spans the whole width; "
                    "overhang: [left, right] past the sides, over y span overhang_y",
            "lowest_min": extreme(per_cell, "nwell_lowest", min),
            "lowest_max": extreme(per_cell, "nwell_lowest", max),
            "lowest": agree(per_cell, "nwell_lowest"),
            "side_y0": agree(per_cell, "nwell_side_y0"),
            "full_y0": agree(per_cell, "nwell_full_y0"),
            "top": agree(per_cell, "nwell_top"),
            "overhang": agree(per_cell, "nwell_overhang"),
            "overhang_y": agree(per_cell, "nwell_overhang_y"),
        },
        "psd": {
            "note": "pmos_band_y: full-width band; side_band_y: band at [left, right] side; "
                    "overhang: [left, right] past the sides",
            "pmos_band_y": agree(per_cell, "psd_pmos_band"),
            "side_band_y": agree(per_cell, "psd_side_band"),
            "overhang": agree(per_cell, "psd_overhang"),
        },
        "side_distance": {
            "note": "least distance from either cell side (negative: past it); activ: Activ outside "
                    "the two tap strips; device_activ: those Activ pieces that GatPoly crosses; "
                    "metal1: Metal1 outside the rails; metal2: any Metal2",
            "activ": extreme(per_cell, "activ_side"),
            "device_activ": extreme(per_cell, "device_activ_side"),
            "gatpoly": extreme(per_cell, "gatpoly_side"),
            "metal1": extreme(per_cell, "metal1_side"),
            "metal2": extreme(per_cell, "metal2_side"),
        },
        "layers_absent": {
            "ThickGateOx 44/0 shapes": agree(per_cell, "thickgateox_shapes"),
            "nBuLay 32/0 shapes": agree(per_cell, "nbulay_shapes"),
        },
        "tracks": {
            "make_tracks": {k: tracks[k] for k in ("Metal1", "Metal2")},
            "tech_lef": lef_layers,
        },
        "rules": rules,
    }
    return tidy(out)


def render(data: dict) -> str:
    head = (f"# Generated by `{COMMAND}`; do not edit. Rerun the command to update.\n"
            "# The kit's core row cells, measured; lengths in um. Each value names the cell(s)\n"
            "# it was measured on ('all N' = every measured cell).\n")
    return head + yaml.safe_dump(data, sort_keys=False, default_flow_style=None, width=100)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(OUT), help="where to write (default template/kit_measured.yaml)")
    args = ap.parse_args(argv)
    try:
        text = render(measure())
    except MeasureError as err:
        print(f"measure_kit: {err}", file=sys.stderr)
        return 2
    Path(args.out).write_text(text)
    print(f"measure_kit: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
