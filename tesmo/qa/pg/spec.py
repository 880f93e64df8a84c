"""The power-gating specification that `tesmo pg` reads beside a GDS (YAML).

Pin rectangles and the track band are not repeated here: they come from the
row template. A spec that can't be read, or that names a cell, pin or mode
that does not exist, is refused with PgError.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from tesmo import template as tpl
from .design import METALS, PgError

ROLES = ("gated", "footer", "tap", "other")
KEYS = {"supplies", "modes", "input_limit", "search_limit", "cells", "stitch_cells", "tiles",
        "islands", "router"}


@dataclass
class Role:
    """A named footer device: its kind and the nets of its source and drain, as the
    footer's pin names or as names that bind to one inner net each."""
    name: str
    kind: str                  # nmos or pmos
    sd: tuple[str, str]
    gate: str | None = None


@dataclass
class Cell:
    name: str
    role: str
    inputs: list[str] = field(default_factory=list)
    controls: list[str] = field(default_factory=list)
    devices: list[Role] = field(default_factory=list)
    recycle: tuple[str, str] | None = None     # PG.RECYCLE: VG reaches VGND through this role
    pins: dict[str, tuple[str, list[float]]] = field(default_factory=dict)
    width: float = 0.0


@dataclass
class Island:
    name: str
    tile: str
    footers: dict[str, int]
    gated: dict[str, int]
    net: str | None = None


@dataclass
class Spec:
    path: Path
    template: tpl.Template
    power: str
    ground: str
    modes: dict[str, dict[str, int]]
    input_limit: int
    search_limit: int
    cells: dict[str, Cell]
    stitch_cells: list[str]
    tiles: tuple[str, re.Pattern] | None
    islands: dict[str, Island] | None
    router: dict | None

    def pins(self) -> dict[str, dict[str, tuple]]:
        return {name: cell.pins for name, cell in self.cells.items()}

    def role(self, cell: str) -> str:
        return self.cells[cell].role if cell in self.cells else "other"


def _need(cond: bool, where: str, text: str) -> None:
    if not cond:
        raise PgError(f"{where}: {text}")


def _count_map(value, where: str) -> dict[str, int]:
    _need(isinstance(value, dict) and all(isinstance(v, int) and v >= 1 for v in value.values()),
          where, "must map cell names to counts of at least 1")
    return dict(value)


def load(path: Path | str, template_path: Path | str = tpl.DEFAULT) -> Spec:
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except OSError as err:
        raise PgError(f"no spec {path}: {err.strerror}") from None
    except yaml.YAMLError as err:
        raise PgError(f"{path}: not YAML: {err}") from None
    _need(isinstance(data, dict), str(path), "not a mapping")
    unknown = sorted(set(data) - KEYS)
    _need(not unknown, str(path), f"unknown key {', '.join(unknown)}")
    for key in ("supplies", "modes", "cells", "input_limit"):
        _need(key in data, str(path), f"{key} missing")
    try:
        t = tpl.load(template_path)
    except tpl.TemplateError as err:
        raise PgError(str(err)) from None

    supplies = data["supplies"]
    _need(isinstance(supplies, dict) and set(supplies) == {"power", "ground"}, f"{path}: supplies",
          "must give power and ground")
    modes = data["modes"]
    _need(isinstance(modes, dict) and "sleep" in modes, f"{path}: modes", "must hold sleep")
    for mode, values in modes.items():
        _need(isinstance(values, dict) and values and all(v in (0, 1) for v in values.values()),
              f"{path}: modes.{mode}", "must map control pins to 0 or 1")
    limit = data["input_limit"]
    _need(isinstance(limit, int) and limit >= 1, f"{path}: input_limit", "must be a count")
    search = data.get("search_limit", 200000)
    _need(isinstance(search, int) and search >= 1, f"{path}: search_limit", "must be a count")

    rail = t["rails"]
    half = rail["width"] / 2
    cells = {}
    _need(isinstance(data["cells"], dict) and data["cells"], f"{path}: cells", "holds no cell")
    for name, c in data["cells"].items():
        where = f"{path}: cells.{name}"
        _need(isinstance(c, dict) and c.get("role") in ROLES, where,
              f"role must be one of {', '.join(ROLES)}")
        try:
            drawn = t.cell(name)
        except tpl.TemplateError as err:
            raise PgError(f"{where}: {err}") from None
        width = t.width(name)
        pins = {p: (s["layer"], s["rect"]) for p, s in drawn["pins"].items()}
        pins[supplies["ground"]] = (rail["layer"], [0.0, rail["vss_y"] - half, width, rail["vss_y"] + half])
        pins[supplies["power"]] = (rail["layer"], [0.0, rail["vdd_y"] - half, width, rail["vdd_y"] + half])
        cell = Cell(name, c["role"], pins=pins, width=width)
        for key in ("inputs", "controls"):
            value = c.get(key, [])
            _need(isinstance(value, list) and all(v in pins for v in value), where,
                  f"{key} must list pins of the cell ({', '.join(pins)})")
            setattr(cell, key, value)
        if cell.role == "gated":
            _need("VGND" in pins, where, "a gated cell needs a VGND pin")
        if cell.role == "footer":
            _need("VGND" in pins and cell.controls, where, "a footer needs a VGND pin and controls")
            devices = c.get("devices")
            _need(isinstance(devices, dict) and devices, where, "a footer names its devices")
            for role, d in devices.items():
                _need(isinstance(d, dict) and d.get("kind") in ("nmos", "pmos")
                      and isinstance(d.get("sd"), list) and len(d["sd"]) == 2, f"{where}.devices.{role}",
                      "needs kind (nmos or pmos) and sd (two nets)")
                cell.devices.append(Role(role, d["kind"], tuple(d["sd"]), d.get("gate")))
            _need(any("VGND" in r.sd for r in cell.devices), where, "no named device on VGND")
            recycle = c.get("recycle")
            if recycle is not None:
                _need(isinstance(recycle, list) and len(recycle) == 2, f"{where}.recycle",
                      "names the recycled net and the role that joins it to VGND")
                cell.recycle = tuple(recycle)
        cells[name] = cell
    controls = {p for c in cells.values() for p in c.controls}
    for values in modes.values():
        extra = sorted(set(values) - controls)
        _need(not controls or not extra, f"{path}: modes", f"{', '.join(extra)} is no footer's control")

    stitch = data.get("stitch_cells", [])
    _need(isinstance(stitch, list), f"{path}: stitch_cells", "must be a list")
    tiles = None
    if "tiles" in data:
        tl = data["tiles"]
        _need(isinstance(tl, dict) and tl.get("from") in ("net", "instance") and "pattern" in tl,
              f"{path}: tiles", "needs from (net or instance) and pattern")
        try:
            pattern = re.compile(tl["pattern"])
        except re.error as err:
            raise PgError(f"{path}: tiles.pattern: {err}") from None
        _need(pattern.groups == 1, f"{path}: tiles.pattern", "must hold one group, the tile")
        tiles = (tl["from"], pattern)
    islands = None
    if "islands" in data:
        _need(tiles is not None, f"{path}: islands", "need tiles, to tell each instance's tile")
        islands = {}
        _need(isinstance(data["islands"], dict) and data["islands"], f"{path}: islands", "holds none")
        for name, isl in data["islands"].items():
            where = f"{path}: islands.{name}"
            _need(isinstance(isl, dict) and isinstance(isl.get("tile"), str), where, "needs tile")
            footers = _count_map(isl.get("footers"), f"{where}.footers")
            gated = _count_map(isl.get("gated"), f"{where}.gated")
            for cell in footers:
                _need(cell in cells and cells[cell].role == "footer", where, f"{cell} is no footer of cells")
            for cell in gated:
                _need(cell in cells and cells[cell].role == "gated", where, f"{cell} is no gated cell of cells")
            islands[name] = Island(name, isl["tile"], footers, gated, isl.get("net"))
        tiles_named = [i.tile for i in islands.values()]
        _need(len(set(tiles_named)) == len(tiles_named), f"{path}: islands", "two islands name one tile")
    router = data.get("router")
    if router is not None:
        _need(isinstance(router, dict) and {"width", "taper_pitches", "pitch"} <= set(router),
              f"{path}: router", "needs width, taper_pitches and pitch")
        pitch = router["pitch"]
        _need(isinstance(pitch, dict), f"{path}: router.pitch", "must map layers to pitches")
        unknown = sorted(set(pitch) - set(METALS[1:]))
        _need(not unknown, f"{path}: router.pitch", f"{', '.join(unknown)} is not one of "
              f"{', '.join(METALS[1:])}")
    return Spec(path, t, supplies["power"], supplies["ground"], modes, limit, search, cells,
                stitch, tiles, islands, router)
