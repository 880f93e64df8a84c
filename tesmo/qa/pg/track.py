"""PG.TRACK: where VGND may be drawn.

Inside a slice, judged once per cell in the cell's own frame (so a flipped row
is judged as drawn): VGND is Metal2 inside the track band and short of the
sides by the template's gap, or Metal1 that is a via stack: a piece that holds
a Via1 and a Cont on the NMOS diffusion of VGND, and lies over them and that
diffusion, within the kit's Metal1 enclosure (M1.c1, V1.c1). In a stitch cell (the tiler's tile),
VGND is Metal2 on the band. Anything else is drawn by a router: no Metal1, and
at least the spec's rule width except within the spec's reach of a slice's
VGND pin, where the router's taper is reported as a length.
"""
from __future__ import annotations

from .design import kit_rules
from .rules import Context, Finding


def _region(l2n, net, layer, recursive=False):
    return l2n.shapes_of_net(net, layer, recursive)


def _um_box(box, dbu):
    return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def check_track(ctx: Context) -> list[Finding]:
    import klayout.db as db

    d, spec = ctx.design, ctx.spec
    l2n, layers = d.l2n, d.layers
    dbu = d.layout.dbu
    vgnd = spec.template["vgnd"]
    gap = vgnd["side_gap"]
    y0, y1 = vgnd["y"]
    rules = kit_rules()
    margin = max(rules["M1_c1"], rules["V1_c1"])
    um = lambda v: round(v / dbu)
    out: list[Finding] = []
    judged = []

    # inside each slice, in its own frame
    for name, nets in sorted(d.cell_nets.items()):
        cell = spec.cells[name]
        if "VGND" not in nets:
            continue
        judged.append(name)
        net = nets["VGND"]
        rails = [p for p in (spec.power, spec.ground) if nets.get(p) is not None
                 and nets[p].cluster_id == net.cluster_id]
        if rails:
            out.append(Finding("PG.TRACK", name, "VGND", (0.0, 0.0),
                               f"VGND is the {rails[0]} net inside {name}: the track is not judged"))
            continue
        band = db.Region(db.Box(um(gap), um(y0), um(cell.width - gap), um(y1)))
        outside = _region(l2n, net, layers["Metal2"], True) - band
        for poly in outside.merged().each():
            b = poly.bbox()
            out.append(Finding("PG.TRACK", name, "VGND", (b.center().x * dbu, b.center().y * dbu),
                               f"Metal2 VGND outside the track band (y {y0} to {y1}, "
                               f"{gap} um short of each side): {_fmt(_um_box(b, dbu))}",
                               _um_box(b, dbu)))
        vias = _region(l2n, net, layers["Via1"], True)
        source = _region(l2n, net, layers["nsd"], True)
        conts = _region(l2n, net, layers["Cont"], True).interacting(source)
        for poly in _region(l2n, net, layers["Metal1"], True).merged().each():
            piece = db.Region(poly)
            v, c = vias.interacting(piece), conts.interacting(piece)
            b = poly.bbox()
            at = (b.center().x * dbu, b.center().y * dbu)
            if v.is_empty() or c.is_empty():
                out.append(Finding("PG.TRACK", name, "VGND", at,
                                   f"Metal1 VGND that is no via stack (Via1 {v.count()}, Cont on a "
                                   f"source {c.count()}): {_fmt(_um_box(b, dbu))}", _um_box(b, dbu)))
                continue
            allowed = (v + c + source.interacting(c)).sized(um(margin))
            beyond = (piece - allowed).merged()
            for part in beyond.each():
                e = part.bbox()
                out.append(Finding("PG.TRACK", name, "VGND", (e.center().x * dbu, e.center().y * dbu),
                                   f"Metal1 VGND reaches {_fmt(_um_box(e, dbu))}, past its via stack "
                                   f"(its Via1, its Cont and their source diffusion, {margin} um "
                                   "Metal1 enclosure)", _um_box(e, dbu)))
        for layer in ("Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"):
            extra = _region(l2n, net, layers[layer], True)
            if not extra.is_empty():
                b = extra.bbox()
                out.append(Finding("PG.TRACK", name, "VGND", (b.center().x * dbu, b.center().y * dbu),
                                   f"{layer} VGND inside a slice", _um_box(b, dbu)))

    # stitches, in each stitch cell's own frame
    netlist = d.netlist
    stitches = 0
    for cname in spec.stitch_cells:
        circuit = netlist.circuit_by_name(cname)
        if circuit is None:
            continue
        for net in _vgnd_nets_of(circuit, d):
            for layer in ("Metal1", "Via1", "Via2", "Metal3", "Metal4", "Metal5"):
                extra = _region(l2n, net, layers[layer])
                if not extra.is_empty():
                    b = extra.bbox()
                    out.append(Finding("PG.TRACK", cname, "VGND", (b.center().x * dbu, b.center().y * dbu),
                                       f"{layer} VGND in the stitch cell", _um_box(b, dbu)))
            m2 = _region(l2n, net, layers["Metal2"])
            stitches += m2.merged().count()
            band = db.Region(db.Box(m2.bbox().left, um(y0), m2.bbox().right, um(y1)))
            for poly in (m2 - band).merged().each():
                b = poly.bbox()
                out.append(Finding("PG.TRACK", cname, "VGND", (b.center().x * dbu, b.center().y * dbu),
                                   f"a VGND stitch off the track band (y {y0} to {y1}): "
                                   f"{_fmt(_um_box(b, dbu))}", _um_box(b, dbu)))

    # drawn by a router: VGND shapes of the top cell and of the via cells placed there
    islands = {i.pins["VGND"] for i in d.instances if "VGND" in i.pins}
    rails = set(ctx.rails())
    tapered: dict[str, float] = {}
    top = netlist.circuit_by_name(d.top.name)
    skip = set(spec.cells) | set(spec.stitch_cells)
    for flat in sorted(islands - rails):
        if d.top.name in spec.cells:
            break
        outer = {net.cluster_id for net in d.top_nets.get(flat, [])}
        if not outer:
            continue
        wires = {layer: db.Region() for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")}
        vias = {layer: db.Region() for layer in wires}
        for net in d.top_nets[flat]:
            for layer in wires:
                wires[layer] += _region(l2n, net, layers[layer])
        for sub in top.each_subcircuit():
            child = sub.circuit_ref()
            if child.name in skip:
                continue
            t = sub.trans.to_itrans(dbu)
            for pin in child.each_pin():
                there = sub.net_for_pin(pin.id())
                inner = child.net_for_pin(pin.id())
                if there is None or inner is None or there.cluster_id not in outer:
                    continue
                for layer in vias:
                    vias[layer] += _region(l2n, inner, layers[layer], True).transformed(t)
        pins = db.Region()
        for inst in d.instances:
            if inst.pins.get("VGND") == flat:
                layer, rect = spec.cells[inst.cell].pins["VGND"]
                pins += db.Region(db.DBox(*rect).to_itype(dbu)).transformed(inst.trans.to_itrans(dbu))
        name = d.net_name(flat)
        for layer in wires:
            drawn = (wires[layer] + vias[layer]).merged()
            if drawn.is_empty():
                continue
            b = drawn.bbox()
            at = (b.center().x * dbu, b.center().y * dbu)
            if spec.router is None:
                out.append(Finding("PG.TRACK", d.top.name, name, at,
                                   f"{layer} VGND outside every slice and stitch cell, and the spec "
                                   "names no router rule", _um_box(b, dbu)))
                continue
            if layer == "Metal1":
                for poly in drawn.each():
                    b = poly.bbox()
                    out.append(Finding("PG.TRACK", d.top.name, name, (b.center().x * dbu, b.center().y * dbu),
                                       "Metal1 VGND drawn by the router", _um_box(b, dbu)))
                continue
            width = spec.router["width"]
            pitch = spec.router["pitch"].get(layer)
            if pitch is None:
                out.append(Finding("PG.TRACK", d.top.name, name, at,
                                   f"VGND on {layer}, for which the spec's router gives no pitch"))
                continue
            # each wire segment is one box; a via's own pad is not a segment
            reach = pins.sized(um(spec.router["taper_pitches"] * pitch))
            for poly in wires[layer].each():
                box = poly.bbox()
                if min(box.width(), box.height()) >= um(width):
                    continue
                segment = db.Region(box)
                near = segment & reach
                if not near.is_empty():
                    n = near.bbox()
                    tapered[name] = tapered.get(name, 0.0) + max(n.width(), n.height()) * dbu
                for part in (segment - reach).merged().each():
                    e = part.bbox()
                    out.append(Finding("PG.TRACK", d.top.name, name,
                                       (e.center().x * dbu, e.center().y * dbu),
                                       f"{layer} VGND {min(box.width(), box.height()) * dbu:.3f} um wide "
                                       f"over {max(e.width(), e.height()) * dbu:.3f} um beyond the router's "
                                       f"taper reach ({spec.router['taper_pitches']} x {pitch} um from a "
                                       f"VGND pin), under the rule's {width} um", _um_box(e, dbu)))
    text = f"{len(judged)} cells, {stitches} stitches"
    if tapered:
        text += "; tapered at pins " + ", ".join(f"{k} {v:.2f} um" for k, v in sorted(tapered.items()))
    ctx.checked["PG.TRACK"] = text
    return out


def _vgnd_nets_of(circuit, d) -> list:
    """The nets of a stitch cell that reach a slice's VGND pin."""
    found = {}
    for sub in circuit.each_subcircuit():
        child = sub.circuit_ref()
        inner = d.cell_nets.get(child.name, {}).get("VGND")
        if inner is None:
            continue
        for ref in inner.each_pin():
            outer = sub.net_for_pin(ref.pin_id())
            if outer is not None:
                found[outer.cluster_id] = outer
    return list(found.values())


def _fmt(box) -> str:
    return "[" + ", ".join(f"{v:.3f}" for v in box) + "]"
