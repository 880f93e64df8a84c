"""A GDS read for the power-gating checks: nets and devices by KLayout's
layout-to-netlist on the kit's layers, kept hierarchical, then walked into one
flat graph of nets, devices, slice instances and ties.

Device recognition follows the kit's layers (Activ, GatPoly, pSD, NWell,
ThickGateOx): an NMOS gate is GatPoly over Activ outside pSD, a PMOS gate the
same inside pSD, and ThickGateOx makes either an hv device. Ties are Activ
without GatPoly: n+ Activ in NWell is an `ntap1`, p+ Activ outside NWell a
`ptap1`. Net names come from the GDS labels (Metal1 to TopMetal2, datatype 25).
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

from tesmo import paths

# kit layers (layer, datatype), as the kit's layer table names them
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
         "Metal5": (67, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25)}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
STACK = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
MODELS = ("sg13_lv_nmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_hv_pmos")


class PgError(Exception):
    """The check cannot run: a missing or garbled input, an unknown name or layer."""


def kit_rules() -> dict:
    """The kit's DRC values (sg13g2_tech_default.json)."""
    path = (paths.kit_root() / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
            / "sg13g2_tech_default.json")
    try:
        return json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as err:
        raise PgError(f"{path}: can't read the kit's rule values: {err}") from None


@dataclass
class Device:
    index: int
    model: str
    sd: tuple[int, int]          # flat nets of source and drain (unordered)
    gate: int
    inst: int | None             # the slice instance it belongs to
    name: str                    # layout name inside its cell ($n)
    where: tuple[float, float]   # um, top frame

    @property
    def nmos(self) -> bool:
        return self.model.endswith("_nmos")


@dataclass
class Instance:
    index: int
    cell: str
    path: str                    # subcircuit path from the top, for the report
    trans: object                # klayout.db.DCplxTrans, cell frame to top frame (um)
    pins: dict[str, int] = field(default_factory=dict)    # pin -> flat net
    name: str = ""               # from the routed block's odb, where given
    tile: str | None = None

    @property
    def label(self) -> str:
        return self.name or f"{self.cell}@{self.trans.disp.x:.2f},{self.trans.disp.y:.2f}"


@dataclass
class Tie:
    kind: str                    # ntap1 or ptap1
    net: int
    where: tuple[float, float]
    inst: int | None


@dataclass
class Design:
    path: Path
    layout: object
    top: object
    l2n: object
    netlist: object
    names: dict[int, str] = field(default_factory=dict)       # flat net -> shown name
    labels: dict[int, set[str]] = field(default_factory=dict) # flat net -> its labels
    top_labelled: set[int] = field(default_factory=set)       # nets labelled in the top cell
    devices: list[Device] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)
    ties: list[Tie] = field(default_factory=list)
    cell_nets: dict[str, dict[str, object]] = field(default_factory=dict)  # cell -> pin -> Net
    top_nets: dict[int, list] = field(default_factory=dict)                # flat net -> top Nets
    layers: dict[str, object] = field(default_factory=dict)
    net_count: int = 0

    def net_name(self, net: int) -> str:
        return self.names.get(net, f"net{net}")

    def nets_named(self, name: str) -> set[int]:
        return {n for n, labels in self.labels.items() if name in labels}


def _read(path: Path):
    import klayout.db as db

    if not path.is_file():
        raise PgError(f"no GDS {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise PgError(f"{path}: not a readable GDS: {err}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PgError(f"{path}: {len(tops)} top cells; a design has one")
    return layout, tops[0]


def extract(path: Path | str):
    """KLayout's layout-to-netlist on the kit's layers, hierarchical."""
    import klayout.db as db

    path = Path(path)
    layout, top = _read(path)
    texts = [ly for ly in TEXTS.values() if layout.find_layer(*ly) is not None]
    has_label = any(not top.begin_shapes_rec(layout.find_layer(*ly)).at_end() for ly in texts)
    if not has_label:
        raise PgError(f"{path}: no label on Metal1 to TopMetal2 (datatype 25): nets can't be named")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def polygons(name):
        return l2n.make_polygon_layer(layout.layer(*LAYERS[name]), name)

    layers = {name: polygons(name) for name in LAYERS}
    labels = {name: l2n.make_text_layer(layout.layer(*ld), name + ".text")
              for name, ld in TEXTS.items()}
    activ, poly, psd, nwell, tgo = (layers[k] for k in ("Activ", "GatPoly", "pSD", "NWell",
                                                        "ThickGateOx"))
    nactiv = activ - psd
    pactiv = activ & psd
    gate = poly & activ
    ngate, pgate = nactiv & gate, pactiv & gate
    nsd = (nactiv - nwell) - gate
    psd_fet = (pactiv & nwell) - gate
    ntap = (nactiv & nwell) - gate
    ptap = (pactiv - nwell) - gate
    # only diffusion next to a gate is a transistor terminal; the rest is a tie
    nsd_fet = nsd.interacting(ngate)
    psd_fet = psd_fet.interacting(pgate)
    ntap = ntap.not_interacting(pgate)
    ptap = ptap.not_interacting(ngate)
    for name, region in (("nsd", nsd_fet), ("psd", psd_fet), ("ntap", ntap), ("ptap", ptap)):
        l2n.register(region, name)
        layers[name] = region

    for model, g, sd in (("sg13_lv_nmos", ngate - tgo, nsd_fet),
                         ("sg13_hv_nmos", ngate & tgo, nsd_fet),
                         ("sg13_lv_pmos", pgate - tgo, psd_fet),
                         ("sg13_hv_pmos", pgate & tgo, psd_fet)):
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(model), {"SD": sd, "G": g, "P": poly})

    for a, b in ((nsd_fet, "Cont"), (psd_fet, "Cont"), (ntap, "Cont"), (ptap, "Cont"),
                 (poly, "Cont"), (nwell, ntap)):
        l2n.connect(a, layers[b] if isinstance(b, str) else b)
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])
    for name in TEXTS:
        l2n.connect(layers[name], labels[name])
    for region in (nsd_fet, psd_fet, ntap, ptap, poly, nwell, *(layers[k] for k in STACK)):
        l2n.connect(region)
    l2n.extract_netlist()
    return layout, top, l2n, layers


def pin_nets(l2n, layers, circuit, pins: dict[str, tuple]) -> dict[str, object]:
    """The nets of a slice's circuit under each pin rectangle (layer, [x0, y0, x1, y1])
    in the slice's own frame; PgError where no net or two nets lie there."""
    import klayout.db as db

    out = {}
    for name, (layer, rect) in pins.items():
        box = db.DBox(*rect).to_itype(l2n.internal_layout().dbu)
        found = []
        for net in circuit.each_net():
            shapes = l2n.shapes_of_net(net, layers[layer], False)
            if not (shapes & db.Region(box)).is_empty():
                found.append(net)
        if len(found) != 1:
            raise PgError(f"{circuit.name}: pin {name}: {len(found)} nets on {layer} "
                          f"under {rect} (the template's rectangle)")
        out[name] = found[0]
    return out


def load(path: Path | str, cells: dict[str, dict[str, tuple]]) -> Design:
    """The design as one flat graph. cells: slice name -> its pins, (layer, rect) each;
    a subcircuit of one of them is a slice instance."""
    import klayout.db as db

    layout, top, l2n, layers = extract(path)
    netlist = l2n.netlist()
    top_circuit = netlist.circuit_by_name(top.name)
    if top_circuit is None:
        raise PgError(f"{path}: no circuit for the top cell {top.name}")
    design = Design(Path(path), layout, top, l2n, netlist, layers=layers)

    # the pins of each slice circuit, found once per cell
    slice_pins: dict[str, dict[str, int]] = {}
    for circuit in netlist.each_circuit():
        if circuit.name in cells:
            nets = pin_nets(l2n, layers, circuit, cells[circuit.name])
            design.cell_nets[circuit.name] = nets
            slice_pins[circuit.name] = {pin: net.cluster_id for pin, net in nets.items()}

    parent = {}

    def find(a):
        while parent.setdefault(a, a) != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    counter = [0]

    def new_id():
        counter[0] += 1
        return counter[0]

    raw_devices, raw_instances, raw_ties, names = [], [], [], []
    tie_shapes: dict[str, dict[int, list]] = {}

    def ties_of(circuit):
        if circuit.name not in tie_shapes:
            found = {}
            for net in circuit.each_net():
                for kind, layer in (("ntap1", "ntap"), ("ptap1", "ptap")):
                    region = l2n.shapes_of_net(net, layers[layer], False)
                    for poly in region.merged().each():
                        found.setdefault(net.cluster_id, []).append((kind, poly.bbox().center()))
            tie_shapes[circuit.name] = found
        return tie_shapes[circuit.name]

    dbu = layout.dbu

    def walk(circuit, ids: dict[int, int], trans, path: str, inst: int | None, depth: int):
        for net in circuit.each_net():
            if net.cluster_id not in ids:
                ids[net.cluster_id] = new_id()
            # KLayout joins the labels of one net with commas
            for name in filter(None, net.name.split(",")):
                names.append((ids[net.cluster_id], name, depth))
        if circuit.name in cells:
            inst = len(raw_instances)
            raw_instances.append((circuit.name, path, trans,
                                  {pin: ids[c] for pin, c in slice_pins[circuit.name].items()}))
        for device in circuit.each_device():
            terms = {}
            for t in ("S", "D", "G"):
                net = device.net_for_terminal(t)
                terms[t] = ids[net.cluster_id] if net is not None else new_id()
            at = trans * db.DPoint(device.trans.disp.x, device.trans.disp.y)
            raw_devices.append((device.device_class().name, terms, inst,
                                device.expanded_name(), (at.x, at.y)))
        for cluster, found in ties_of(circuit).items():
            for kind, centre in found:
                at = trans * db.DPoint(centre.x * dbu, centre.y * dbu)
                raw_ties.append((kind, ids[cluster], (at.x, at.y), inst))
        for sub in circuit.each_subcircuit():
            child = sub.circuit_ref()
            child_ids = {}
            for pin in child.each_pin():
                outer = sub.net_for_pin(pin.id())
                inner = child.net_for_pin(pin.id())
                if inner is None:
                    continue
                if outer is None:
                    child_ids[inner.cluster_id] = new_id()
                elif inner.cluster_id in child_ids:
                    # two pins of one inner net: the nets outside are one
                    parent[find(child_ids[inner.cluster_id])] = find(ids[outer.cluster_id])
                else:
                    child_ids[inner.cluster_id] = ids[outer.cluster_id]
            walk(child, child_ids, trans * sub.trans, f"{path}/{sub.expanded_name()}", inst,
                 depth + 1)

    top_ids: dict[int, int] = {}
    walk(top_circuit, top_ids, db.DCplxTrans(), top.name, None, 0)
    design.net_count = counter[0]
    for net in top_circuit.each_net():
        design.top_nets.setdefault(find(top_ids[net.cluster_id]), []).append(net)

    # the labels nearest the top name a net; a net with two of them is shown by both
    best: dict[int, tuple[int, set[str]]] = {}
    for net, name, depth in names:
        root = find(net)
        if root not in best or depth < best[root][0]:
            best[root] = (depth, {name})
        elif depth == best[root][0]:
            best[root][1].add(name)
    design.labels = {net: labels for net, (depth, labels) in best.items()}
    design.top_labelled = {net for net, (depth, labels) in best.items() if depth == 0}
    design.names = {net: "/".join(sorted(labels)) for net, labels in design.labels.items()}

    for k, (cell, path_, trans, pins) in enumerate(raw_instances):
        design.instances.append(Instance(k, cell, path_, trans,
                                         {p: find(n) for p, n in pins.items()}))
    for k, (model, terms, inst, name, where) in enumerate(raw_devices):
        if model not in MODELS:
            raise PgError(f"{path}: device class {model} is not one of {', '.join(MODELS)}")
        design.devices.append(Device(k, model, (find(terms["S"]), find(terms["D"])),
                                     find(terms["G"]), inst, name, where))
    for kind, net, where, inst in raw_ties:
        design.ties.append(Tie(kind, find(net), where, inst))
    return design
