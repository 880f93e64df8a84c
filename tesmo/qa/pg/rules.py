"""PG.SRC, PG.TAP, PG.SNEAK and PG.RECYCLE on a design's flat graph."""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field

from . import switch
from .design import Design, Instance, PgError
from .spec import Spec

RULES = ("PG.SRC", "PG.TRACK", "PG.TAP", "PG.SNEAK", "PG.RECYCLE")


@dataclass
class Finding:
    rule: str
    where: str                  # cell or instance
    net: str
    at: tuple[float, float]     # um, top frame
    text: str
    box: tuple | None = None    # um, a shape to mark beside the point


@dataclass
class Context:
    design: Design
    spec: Spec
    roles: dict[int, dict[str, list[int]]] = field(default_factory=dict)   # inst -> role -> devices
    footer_devices: frozenset = frozenset()
    notes: dict[str, str] = field(default_factory=dict)
    checked: dict[str, str] = field(default_factory=dict)

    def switches(self, devices=None) -> list[switch.Switch]:
        devices = self.design.devices if devices is None else devices
        return [switch.Switch(d.index, d.nmos, d.sd[0], d.sd[1], d.gate) for d in devices]

    def rails(self) -> dict[int, int]:
        held = {n: 1 for n in self.design.nets_named(self.spec.power)}
        held.update({n: 0 for n in self.design.nets_named(self.spec.ground)})
        return held

    def of_role(self, role: str) -> list[Instance]:
        return [i for i in self.design.instances if self.spec.role(i.cell) == role]


def origin(inst: Instance) -> tuple[float, float]:
    return inst.trans.disp.x, inst.trans.disp.y


def describe(ctx: Context, path: switch.Path) -> str:
    d = ctx.design
    steps = [d.net_name(path.start)]
    net = path.start
    for sw in path.switches:
        dev = d.devices[sw.index]
        net = sw.b if sw.a == net else sw.a
        where = d.instances[dev.inst].cell if dev.inst is not None else d.top.name
        gate = d.net_name(dev.gate)
        steps.append(f"{dev.model} {dev.name} of {where} (gate {gate}) to {d.net_name(net)}")
    return ", ".join(steps)


# -- footer devices by role

def match_roles(ctx: Context, inst: Instance) -> tuple[dict[str, list[int]], list[str]]:
    """Each named device of a footer instance: its devices (parallel fingers
    together), and the roles that no device fits."""
    cell = ctx.spec.cells[inst.cell]
    mine = [d for d in ctx.design.devices if d.inst == inst.index]
    bound: dict[str, int] = {}
    out: dict[str, list[int]] = {}
    missing = []

    for role in cell.devices:
        hit = None
        for dev in mine:
            if dev.nmos != (role.kind == "nmos") or any(dev.index in v for v in out.values()):
                continue
            for a, b in (role.sd, role.sd[::-1]):
                trial = dict(bound)
                ok = True
                for name, net in ((a, dev.sd[0]), (b, dev.sd[1])) + (((role.gate, dev.gate),) if role.gate else ()):
                    known = inst.pins.get(name, trial.get(name))
                    if known is None:
                        trial[name] = net
                    elif known != net:
                        ok = False
                if ok:
                    hit = (dev, trial)
                    break
            if hit:
                break
        if hit is None:
            missing.append(role.name)
            continue
        dev, bound = hit
        out[role.name] = [d.index for d in mine if set(d.sd) == set(dev.sd) and d.gate == dev.gate
                          and d.nmos == dev.nmos]
    return out, missing


# -- held nets per mode

def mode_held(ctx: Context, mode: str) -> dict[int, int]:
    held = ctx.rails()
    values = ctx.spec.modes[mode]
    for inst in ctx.of_role("footer"):
        for pin in ctx.spec.cells[inst.cell].controls:
            if pin in values:
                held[inst.pins[pin]] = values[pin]
    return held


# -- PG.SRC

def tile_of(ctx: Context, inst: Instance) -> set[str]:
    if ctx.spec.tiles is None:
        return set()
    source, pattern = ctx.spec.tiles
    if source == "instance":
        m = pattern.search(inst.name)
        return {m.group(1)} if m else set()
    found = set()
    for pin, net in inst.pins.items():
        if pin in ("VGND", ctx.spec.power, ctx.spec.ground):
            continue
        m = pattern.search(ctx.design.net_name(net))
        if m:
            found.add(m.group(1))
    return found


def check_src(ctx: Context) -> list[Finding]:
    d, spec = ctx.design, ctx.spec
    out: list[Finding] = []
    rails = set(ctx.rails())
    members = ctx.of_role("gated") + ctx.of_role("footer")

    # the footers' named devices
    named = set()
    for inst in ctx.of_role("footer"):
        roles, missing = match_roles(ctx, inst)
        ctx.roles[inst.index] = roles
        for role in missing:
            out.append(Finding("PG.SRC", inst.label, d.net_name(inst.pins["VGND"]),
                               origin(inst),
                               f"footer {inst.cell}: no device fits {role} as the spec names it"))
        for devices in roles.values():
            named.update(devices)
        if inst.pins["VGND"] in rails:
            continue
        for dev in d.devices:
            if dev.inst == inst.index and inst.pins["VGND"] in dev.sd and dev.index not in named:
                out.append(Finding("PG.SRC", inst.label, d.net_name(inst.pins["VGND"]), dev.where,
                                   f"footer {inst.cell}: {dev.model} {dev.name} on VGND is no "
                                   "device that the spec names"))
    ctx.footer_devices = frozenset(named)

    # VGND on a rail, NMOS of gated logic on a rail
    for net in sorted({i.pins["VGND"] for i in members} & rails):
        on = [i for i in members if i.pins["VGND"] == net]
        out.append(Finding("PG.SRC", on[0].label, d.net_name(net), origin(on[0]),
                           f"VGND of {len(on)} slices is the rail {d.net_name(net)}"))
    for inst in ctx.of_role("gated"):
        for dev in d.devices:
            if dev.inst == inst.index and dev.nmos and set(dev.sd) & rails and inst.pins["VGND"] not in rails:
                out.append(Finding("PG.SRC", inst.label, d.net_name(next(iter(set(dev.sd) & rails))),
                                   dev.where, f"{dev.model} {dev.name} of gated logic has its source "
                                   "on a rail, not on VGND"))

    # islands: each holds exactly its tile's footers and gated slices
    if spec.islands is not None:
        tiles = {i.index: tile_of(ctx, i) for i in members}
        by_tile = {isl.tile: isl for isl in spec.islands.values()}
        for inst in members:
            t = tiles[inst.index]
            if len(t) > 1:
                out.append(Finding("PG.SRC", inst.label, d.net_name(inst.pins["VGND"]),
                                   origin(inst),
                                   f"pins name tiles {', '.join(sorted(t))}"))
            elif not t or next(iter(t)) not in by_tile:
                out.append(Finding("PG.SRC", inst.label, d.net_name(inst.pins["VGND"]),
                                   origin(inst),
                                   f"{inst.cell} of tile {next(iter(t)) if t else '(none)'}: "
                                   "no island of the spec holds this tile"))
        nets_tiles: dict[int, set[str]] = {}
        for inst in members:
            for t in tiles[inst.index]:
                nets_tiles.setdefault(inst.pins["VGND"], set()).add(t)
        for net, held in sorted(nets_tiles.items()):
            if len(held) > 1:
                names = sorted(by_tile[t].name if t in by_tile else t for t in held)
                first = next(i for i in members if i.pins["VGND"] == net)
                out.append(Finding("PG.SRC", first.label, d.net_name(net),
                                   origin(first),
                                   f"one VGND net holds the islands {', '.join(names)}"))
        for isl in spec.islands.values():
            mine = [i for i in members if tiles[i.index] == {isl.tile}]
            if not mine:
                out.append(Finding("PG.SRC", isl.name, "-", (0.0, 0.0),
                                   f"island {isl.name}: no slice of tile {isl.tile} in the layout"))
                continue
            at = origin(mine[0])
            nets = sorted({i.pins["VGND"] for i in mine})
            if len(nets) > 1:
                out.append(Finding("PG.SRC", isl.name, ", ".join(d.net_name(n) for n in nets), at,
                                   f"island {isl.name} is split over {len(nets)} nets"))
            if isl.net is not None and all(isl.net not in d.labels.get(n, ()) for n in nets):
                out.append(Finding("PG.SRC", isl.name, d.net_name(nets[0]), at,
                                   f"island {isl.name} is not on net {isl.net}"))
            for kind, wanted in (("footer", isl.footers), ("gated", isl.gated)):
                found: dict[str, int] = {}
                for i in mine:
                    if spec.role(i.cell) == kind:
                        found[i.cell] = found.get(i.cell, 0) + 1
                for cell in sorted(set(wanted) | set(found)):
                    if wanted.get(cell, 0) != found.get(cell, 0):
                        out.append(Finding("PG.SRC", isl.name, d.net_name(nets[0]), at,
                                           f"island {isl.name}: {found.get(cell, 0)} {cell}, the "
                                           f"spec names {wanted.get(cell, 0)}"))

    # per mode: no on-path from a VGND net to the ground in sleep; in the other
    # modes only through a named footer device
    islands = sorted({i.pins["VGND"] for i in members} - rails)
    grounds = set(d.nets_named(spec.ground))
    switches = ctx.switches()
    for mode in spec.modes:
        held = mode_held(ctx, mode)
        values = switch.evaluate(switches, held)
        exclude = frozenset() if mode == "sleep" else ctx.footer_devices
        for path in switch.search(switches, values, held, islands, grounds, spec.search_limit,
                                  exclude, unequal=False):
            first = d.devices[path.switches[0].index]
            how = "" if mode == "sleep" else ", past every footer device"
            out.append(Finding("PG.SRC", d.instances[first.inst].label if first.inst is not None
                               else d.top.name, d.net_name(path.start), first.where,
                               f"{mode}: VGND reaches {spec.ground} through devices that can be on{how}: "
                               + describe(ctx, path)))
    ctx.checked["PG.SRC"] = (f"{len(members)} slices, {len(islands)} VGND nets, "
                             f"{len(spec.modes)} modes")
    return out


# -- PG.TAP

def check_tap(ctx: Context) -> list[Finding]:
    d, spec = ctx.design, ctx.spec
    out = []
    power, ground = d.nets_named(spec.power), d.nets_named(spec.ground)
    for tie in d.ties:
        want = spec.power if tie.kind == "ntap1" else spec.ground
        if tie.net not in (power if tie.kind == "ntap1" else ground):
            where = d.instances[tie.inst].label if tie.inst is not None else d.top.name
            out.append(Finding("PG.TAP", where, d.net_name(tie.net), tie.where,
                               f"{tie.kind} on {d.net_name(tie.net)}, not on {want}"))
    ctx.checked["PG.TAP"] = f"{len(d.ties)} ties"
    return out


# -- PG.SNEAK

def sneak_paths(ctx: Context, devices, held: dict, starts) -> list[switch.Path]:
    switches = ctx.switches(devices)
    values = switch.evaluate(switches, held)
    return switch.search(switches, values, held, starts, set(held), ctx.spec.search_limit)


def check_sneak(ctx: Context) -> list[Finding]:
    """In sleep: no DC path between held nets of unequal value (the rails, the
    footers' controls, each slice's inputs), per slice over every input state with
    stored bits left unknown, then over the whole design with its inputs free."""
    d, spec = ctx.design, ctx.spec
    out = []
    sleep = mode_held(ctx, "sleep")
    states = 0
    seen_cells = set()
    for inst in d.instances:
        if inst.cell in seen_cells or spec.role(inst.cell) == "tap":
            continue
        seen_cells.add(inst.cell)
        cell = spec.cells[inst.cell]
        if len(cell.inputs) > spec.input_limit:
            raise PgError(f"PG.SNEAK: {inst.cell} has {len(cell.inputs)} inputs, more than the "
                          f"spec's limit of {spec.input_limit}: undecided")
        devices = [dev for dev in d.devices if dev.inst == inst.index]
        base = {n: v for n, v in sleep.items() if n in inst.pins.values()}
        for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
            held = dict(base)
            for pin, bit in zip(cell.inputs, bits):
                held[inst.pins[pin]] = bit
            states += 1
            for path in sneak_paths(ctx, devices, held, sorted(n for n, v in held.items() if v == 1)):
                state = " ".join(f"{p}={b}" for p, b in zip(cell.inputs, bits)) or "no inputs"
                first = d.devices[path.switches[0].index]
                out.append(Finding("PG.SNEAK", inst.cell, f"{d.net_name(path.start)} to "
                                   f"{d.net_name(path.end)}", first.where,
                                   f"sleep, {state}: " + describe(ctx, path)))
    # the whole design with its inputs free: paths that cross slices. An input is a
    # slice's input pin on a net that no device of the layout drives
    held = dict(sleep)
    driven = {n for dev in d.devices for n in dev.sd}
    for inst in d.instances:
        for pin in spec.cells[inst.cell].inputs:
            if inst.pins[pin] not in driven:
                held.setdefault(inst.pins[pin], None)
    # a path inside one slice that its cell's own states reported already is not repeated
    reported = {(f.where, f.net) for f in out}
    for path in sneak_paths(ctx, d.devices, held, sorted(n for n, v in held.items() if v != 0)):
        first = d.devices[path.switches[0].index]
        key = f"{d.net_name(path.start)} to {d.net_name(path.end)}"
        owners = {d.devices[sw.index].inst for sw in path.switches}
        if len(owners) == 1 and None not in owners and \
                (d.instances[first.inst].cell, key) in reported:
            continue
        out.append(Finding("PG.SNEAK", d.instances[first.inst].label if first.inst is not None
                           else d.top.name, key, first.where,
                           "sleep, design inputs free: " + describe(ctx, path)))
    ctx.checked["PG.SNEAK"] = f"{len(seen_cells)} cells, {states} states, and the design"
    return out


# -- PG.RECYCLE

def check_recycle(ctx: Context) -> list[Finding]:
    d, spec = ctx.design, ctx.spec
    footers = [i for i in ctx.of_role("footer") if spec.cells[i.cell].recycle]
    if not footers:
        ctx.notes["PG.RECYCLE"] = "not applicable: no multimodal footer (with a recycle path) in the design"
        return []
    out = []
    for inst in footers:
        net_name, role = spec.cells[inst.cell].recycle
        devices = ctx.roles.get(inst.index, {}).get(role, [])
        ok = False
        for index in devices:
            dev = d.devices[index]
            if inst.pins["VGND"] in dev.sd:
                ok = True
        if not ok:
            out.append(Finding("PG.RECYCLE", inst.label, d.net_name(inst.pins["VGND"]),
                               origin(inst),
                               f"{net_name} does not reach VGND through {role}"))
    ctx.checked["PG.RECYCLE"] = f"{len(footers)} multimodal footers"
    return out
