"""Names for a routed block's GDS, which holds neither instance nor inner net
names: OpenROAD reads the odb, its DEF gives each instance's master and place,
and each slice of the GDS takes the name of the component placed where it is."""
from __future__ import annotations

import re
import tempfile
from pathlib import Path

from tesmo.layout import lef
from tesmo.qa import routed
from .design import Design, PgError
from .spec import Spec

_COMPONENT = re.compile(r"-\s+(\S+)\s+(\S+)(.*?);", re.S)
_PLACED = re.compile(r"\+\s*(?:PLACED|FIXED)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*(\S+)")


def components(def_text: str, dbu: int) -> dict[tuple[str, int, int], str]:
    """(master, x nm, y nm) of each placed component's lower left -> its name."""
    body = routed.def_section(def_text, "COMPONENTS")
    if not body.strip():
        raise PgError("the routed block's DEF has no COMPONENTS section")
    out = {}
    for m in _COMPONENT.finditer(body):
        place = _PLACED.search(m.group(3))
        if place is None:
            continue
        key = (m.group(2), round(int(place.group(1)) * 1000 / dbu), round(int(place.group(2)) * 1000 / dbu))
        out[key] = m.group(1)
    return out


def sizes(lefs: list[Path]) -> dict[str, tuple[int, int]]:
    out = {}
    for path in lefs:
        try:
            library = lef.read(path)
        except (lef.LefError, OSError) as err:
            raise PgError(f"{path}: {err}") from None
        for name, macro in library.macros.items():
            if macro.size is not None:
                out[name] = macro.size
    return out


def name_instances(design: Design, spec: Spec, odb: Path, run_dir: Path | None = None) -> None:
    """Each slice instance's name, and the odb's net names on its pins."""
    import klayout.db as db

    run_dir = run_dir or Path(tempfile.mkdtemp(prefix="tesmo-pg-"))
    try:
        netlist, def_text = routed.read_routed(odb, run_dir)
        size = sizes(routed.default_lefs())
    except routed.RoutedError as err:
        raise PgError(str(err)) from None
    placed = components(def_text, netlist.dbu)
    for inst in design.instances:
        if inst.cell not in size:
            raise PgError(f"no LEF SIZE of {inst.cell}")
        w, h = size[inst.cell]
        box = inst.trans * db.DBox(0, 0, w / 1000, h / 1000)
        key = (inst.cell, round(box.left * 1000), round(box.bottom * 1000))
        if key not in placed:
            raise PgError(f"{inst.cell} at {box.left:.3f}, {box.bottom:.3f} um: no component of "
                          f"the odb is placed there")
        inst.name = placed[key]
        for pin, net in inst.pins.items():
            name = netlist.pins.get((inst.name, pin))
            if name and name != "-":
                # a label of the top cell, or a supply's, stays beside the odb's name
                kept = design.labels.get(net, set())
                if net not in design.top_labelled:
                    kept = kept & {spec.power, spec.ground}
                design.labels[net] = kept | {name}
                design.names[net] = "/".join(sorted(design.labels[net]))
