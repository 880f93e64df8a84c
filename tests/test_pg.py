"""tesmo pg on the built slices, the fabric and the routed block, and on copies
of them that the tests draw with the klayout module (no GDS is committed)."""
from __future__ import annotations

from pathlib import Path

import pytest
import yaml

from tesmo.qa.pg import command, spec as spec_mod, switch
from tesmo.qa.pg.design import PgError

REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build"
SLICES_SPEC = REPO / "tests" / "cases" / "pg_spec_slices.yaml"
FABRIC_SPEC = REPO / "tests" / "cases" / "pg_spec.yaml"
BLOCK_SPEC = REPO / "block" / "pg_spec.yaml"
TEMPLATE = REPO / "template" / "sg13g2.yaml"
BLOCK_GDS = BUILD / "block" / "6_final.gds"
BLOCK_ODB = BUILD / "block" / "6_final.odb"
ROW = yaml.safe_load(TEMPLATE.read_text())["row"]["height"]

METAL1, VIA1, METAL2 = (8, 0), (19, 0), (10, 0)
ACTIV, GATPOLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)


def gds(cell: str) -> Path:
    path = BUILD / "gds" / f"{cell}.gds"
    assert path.is_file(), f"{path}: run make build first"
    return path


def edited(src: Path, dst: Path, cell: str, shapes) -> Path:
    """A copy of src with shapes [((layer, datatype), (x0, y0, x1, y1) um)] added to cell."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(src))
    target = layout.cell(cell)
    for (layer, datatype), box in shapes:
        target.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(dst))
    return dst


def rules_of(found) -> dict[str, list[str]]:
    out: dict[str, list[str]] = {}
    for f in found:
        out.setdefault(f.rule, []).append(f.text)
    return out


def spec_copy(tmp: Path, src: Path, change) -> Path:
    data = yaml.safe_load(src.read_text())
    change(data)
    path = tmp / "spec.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


# -- clean designs

@pytest.mark.parametrize("cell", ["tesmo_rbuf_4", "tesmo_cfglat_1", "tesmo_foot1_hv",
                                  "tesmo_foot1_lv", "tesmo_edgetap"])
def test_clean_slice_passes(cell):
    ctx, found = command.run(gds(cell), SLICES_SPEC, only=[cell])
    assert found == []


def test_clean_fabric_passes_with_its_flipped_rows():
    ctx, found = command.run(BUILD / "fabric.gds", FABRIC_SPEC)
    assert found == []
    rows = {round(i.trans.disp.y, 2) for i in ctx.design.instances}
    mirrored = {i.trans.is_mirror() for i in ctx.design.instances}
    assert rows == {0.0, 7.56, 15.12} and mirrored == {False, True}
    assert ctx.checked["PG.SRC"].startswith("208 slices, 16 VGND nets")


def test_clean_block_passes(tmp_path):
    ctx, found = command.run(BLOCK_GDS, BLOCK_SPEC, odb=BLOCK_ODB, run_dir=tmp_path)
    assert found == []
    names = {i.name for i in ctx.design.instances}
    assert {"t0_foot0", "t0_bit0", "t1_foot0", "t1_buf1"} <= names


# -- PG.TRACK

def test_metal1_jog_just_past_the_stack_fails(tmp_path):
    # stage 1 NMOS Activ starts at x 0.24; the kit's Metal1 enclosure 0.05 lets the
    # stack reach x 0.19
    inside = edited(gds("tesmo_rbuf_4"), tmp_path / "in.gds", "tesmo_rbuf_4",
                    [(METAL1, (0.19, 0.61, 0.285, 0.80))])
    past = edited(gds("tesmo_rbuf_4"), tmp_path / "past.gds", "tesmo_rbuf_4",
                  [(METAL1, (0.18, 0.61, 0.285, 0.80))])
    assert command.run(inside, SLICES_SPEC, only=["tesmo_rbuf_4"])[1] == []
    found = rules_of(command.run(past, SLICES_SPEC, only=["tesmo_rbuf_4"])[1])
    assert list(found) == ["PG.TRACK"]
    assert "past its via stack" in found["PG.TRACK"][0]
    assert "[0.180, 0.610, 0.190, 0.800]" in found["PG.TRACK"][0]


@pytest.mark.parametrize("box, inside", [
    ((1.0, 1.00, 2.0, 1.04), True),      # on the band's top edge
    ((1.0, 1.00, 2.0, 1.05), False),     # 0.01 above it
    ((0.12, 0.64, 0.50, 1.04), True),    # on the side gap
    ((0.11, 0.64, 0.50, 1.04), False),   # 0.01 into the gap
])
def test_metal2_vgnd_off_the_band(tmp_path, box, inside):
    path = edited(gds("tesmo_rbuf_4"), tmp_path / "m2.gds", "tesmo_rbuf_4", [(METAL2, box)])
    found = rules_of(command.run(path, SLICES_SPEC, only=["tesmo_rbuf_4"])[1])
    if inside:
        assert found == {}
    else:
        assert list(found) == ["PG.TRACK"] and "outside the track band" in found["PG.TRACK"][0]


def test_block_vgnd_wire_on_a_metal1_rail_fails(tmp_path):
    """A vgnd0 wire moved onto the Metal1 VSS rail that runs under it."""
    ctx, _ = command.run(BLOCK_GDS, BLOCK_SPEC, odb=BLOCK_ODB, run_dir=tmp_path / "clean")
    d = ctx.design
    vgnd0 = next(n for n, name in d.names.items() if name == "vgnd0")
    wire = None
    for net in d.top_nets[vgnd0]:
        for poly in d.l2n.shapes_of_net(net, d.layers["Metal2"], False).each():
            wire = poly.bbox()
            break
    assert wire is not None, "no top-level Metal2 wire on vgnd0"
    dbu = d.layout.dbu
    x, y = wire.center().x * dbu, wire.center().y * dbu
    rail = round(y / ROW) * ROW            # the row edge nearest the wire: a rail
    moved = edited(BLOCK_GDS, tmp_path / "moved.gds", "tesmo_block",
                   [(VIA1, (x - 0.095, y - 0.095, x + 0.095, y + 0.095)),
                    (METAL1, (x - 0.15, min(y, rail) - 0.15, x + 0.15, max(y, rail) + 0.15))])
    found = rules_of(command.run(moved, BLOCK_SPEC, odb=BLOCK_ODB, run_dir=tmp_path / "moved")[1])
    assert any("is the rail V" in text for text in found.get("PG.SRC", []))


def test_block_metal1_vgnd_fails(tmp_path):
    ctx, _ = command.run(BLOCK_GDS, BLOCK_SPEC, odb=BLOCK_ODB, run_dir=tmp_path / "clean")
    d = ctx.design
    vgnd1 = next(n for n, name in d.names.items() if name == "vgnd1")
    dbu = d.layout.dbu
    # the wire's point farthest from a row edge, so that the pad touches no rail
    points = [(p.bbox().center().x * dbu, p.bbox().center().y * dbu) for net in d.top_nets[vgnd1]
              for p in d.l2n.shapes_of_net(net, d.layers["Metal2"], False).each()]
    x, y = max(points, key=lambda pt: abs(pt[1] / ROW - round(pt[1] / ROW)))
    path = edited(BLOCK_GDS, tmp_path / "m1.gds", "tesmo_block",
                  [(VIA1, (x - 0.095, y - 0.095, x + 0.095, y + 0.095)),
                   (METAL1, (x - 0.15, y - 0.15, x + 0.15, y + 0.15))])
    found = rules_of(command.run(path, BLOCK_SPEC, odb=BLOCK_ODB, run_dir=tmp_path / "m1")[1])
    assert "Metal1 VGND drawn by the router" in found.get("PG.TRACK", [])


# -- PG.SRC

def test_strap_on_a_slice_copy_fails(tmp_path):
    path = edited(gds("tesmo_rbuf_4"), tmp_path / "strap.gds", "tesmo_rbuf_4",
                  [(METAL2, (3.345, -0.105, 3.555, 0.64)), (VIA1, (3.355, -0.095, 3.545, 0.095))])
    found = rules_of(command.run(path, SLICES_SPEC, only=["tesmo_rbuf_4"])[1])
    assert found["PG.SRC"] == ["VGND of 1 slices is the rail VGND/VSS"]


@pytest.mark.parametrize("named, found_count", [(7, 8), (9, 8)])
def test_island_footer_count_both_ways(tmp_path, named, found_count):
    def change(data):
        data["islands"]["r1t2"]["footers"]["tesmo_foot1_hv"] = named
    found = rules_of(command.run(BUILD / "fabric.gds", spec_copy(tmp_path, FABRIC_SPEC, change))[1])
    assert found == {"PG.SRC": [f"island r1t2: {found_count} tesmo_foot1_hv, the spec names {named}"]}


def test_island_with_no_footer_fails(tmp_path):
    def change(data):
        data["islands"]["vgnd1"]["footers"] = {"tesmo_foot1_hv": 1}
    found = rules_of(command.run(BLOCK_GDS, spec_copy(tmp_path, BLOCK_SPEC, change),
                                 odb=BLOCK_ODB, run_dir=tmp_path / "rt")[1])
    assert sorted(found["PG.SRC"]) == ["island vgnd1: 0 tesmo_foot1_hv, the spec names 1",
                                       "island vgnd1: 1 tesmo_foot1_lv, the spec names 0"]


def test_joined_islands_fail(tmp_path):
    """Both islands of the block joined by a Metal2 wire between their routes."""
    ctx, _ = command.run(BLOCK_GDS, BLOCK_SPEC, odb=BLOCK_ODB, run_dir=tmp_path / "clean")
    d = ctx.design
    dbu = d.layout.dbu
    ends = []
    for name in ("vgnd0", "vgnd1"):
        net = next(n for n, label in d.names.items() if label == name)
        box = next(p.bbox() for top in d.top_nets[net]
                   for p in d.l2n.shapes_of_net(top, d.layers["Metal2"], False).each())
        ends.append((box.center().x * dbu, box.center().y * dbu))
    (x0, y0), (x1, y1) = ends
    path = edited(BLOCK_GDS, tmp_path / "joined.gds", "tesmo_block",
                  [(METAL2, (x0 - 0.1, min(y0, y1) - 0.1, x0 + 0.1, max(y0, y1) + 0.1)),
                   (METAL2, (min(x0, x1) - 0.1, y1 - 0.1, max(x0, x1) + 0.1, y1 + 0.1))])
    found = rules_of(command.run(path, BLOCK_SPEC, odb=BLOCK_ODB, run_dir=tmp_path / "joined")[1])
    assert "one VGND net holds the islands vgnd0, vgnd1" in found["PG.SRC"]


def test_footer_held_on_in_sleep_fails(tmp_path):
    """The footer's gate net (the driver's output, Metal1 at y 2.94..3.26) strapped to
    the VDD rail: MF conducts in sleep."""
    path = edited(gds("tesmo_foot1_hv"), tmp_path / "on.gds", "tesmo_foot1_hv",
                  [(METAL1, (2.0, 3.20, 2.2, 3.60))])
    found = rules_of(command.run(path, SLICES_SPEC, only=["tesmo_foot1_hv"])[1])
    assert any(t.startswith("sleep: VGND reaches VSS through devices that can be on")
               for t in found["PG.SRC"])
    assert found["PG.SNEAK"]          # the driver's NMOS now joins VDD to VSS


# -- PG.TAP

def test_ptap_on_vgnd_fails(tmp_path):
    path = edited(gds("tesmo_rbuf_4"), tmp_path / "tap.gds", "tesmo_rbuf_4",
                  [(ACTIV, (3.62, 0.30, 3.80, 0.50)), (PSD, (3.62, 0.30, 3.80, 0.50)),
                   (CONT, (3.63, 0.32, 3.79, 0.48)), (METAL1, (3.60, 0.30, 3.82, 0.90)),
                   (VIA1, (3.615, 0.70, 3.805, 0.89))])
    found = rules_of(command.run(path, SLICES_SPEC, only=["tesmo_rbuf_4"])[1])
    assert found["PG.TAP"] == ["ptap1 on VGND, not on VSS"]


# -- PG.SNEAK: a pass device between two data pins

PASS_CELL = "tesmo_passtest"


def pass_design(tmp: Path, gate_on_vss: bool) -> tuple[Path, Path, Path]:
    """A template with one test cell: an NMOS from D0 to D1, its gate floating or on
    VSS; the cell drawn with rails, the VGND track and labels; and its spec."""
    import klayout.db as db

    data = yaml.safe_load(TEMPLATE.read_text())
    data["cells"][PASS_CELL] = {"width_sites": 4, "gated": True, "pins": {
        "D0": {"layer": "Metal1", "rect": [0.25, 1.25, 0.61, 1.55]},
        "D1": {"layer": "Metal1", "rect": [1.30, 1.25, 1.66, 1.55]},
        "VGND": {"layer": "Metal2", "rect": [0.12, 0.64, 1.80, 1.04]}}}
    template = tmp / "template.yaml"
    template.write_text(yaml.safe_dump(data))
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(PASS_CELL)

    def box(ld, *b):
        cell.shapes(layout.layer(*ld)).insert(db.DBox(*b))

    box(METAL1, 0.0, -0.22, 1.92, 0.22)
    box(METAL1, 0.0, 3.56, 1.92, 4.0)
    box(METAL2, 0.12, 0.64, 1.80, 1.04)
    box(ACTIV, 0.20, 1.20, 1.70, 1.60)
    box(GATPOLY, 0.85, 1.00, 0.98, 1.80)
    box(CONT, 0.35, 1.32, 0.51, 1.48)
    box(CONT, 1.40, 1.32, 1.56, 1.48)
    box(METAL1, 0.25, 1.25, 0.61, 1.55)
    box(METAL1, 1.30, 1.25, 1.66, 1.55)
    if gate_on_vss:
        box(GATPOLY, 0.80, 0.40, 1.03, 1.00)
        box(CONT, 0.835, 0.50, 0.995, 0.66)
        box(METAL1, 0.80, 0.0, 1.03, 0.70)
    for text, ld, x, y in (("D0", (8, 25), 0.4, 1.4), ("D1", (8, 25), 1.5, 1.4),
                           ("VSS", (8, 25), 1.0, 0.0), ("VDD", (8, 25), 1.0, 3.78),
                           ("VGND", (10, 25), 1.0, 0.84)):
        cell.shapes(layout.layer(*ld)).insert(db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))
    path = tmp / f"{PASS_CELL}.gds"
    layout.write(str(path))
    spec = yaml.safe_load(SLICES_SPEC.read_text())
    spec["cells"] = {PASS_CELL: {"role": "gated", "inputs": ["D0", "D1"]}}
    spec_path = tmp / "spec.yaml"
    spec_path.write_text(yaml.safe_dump(spec))
    return path, spec_path, template


def test_path_between_two_data_pins_fails(tmp_path):
    path, spec_path, template = pass_design(tmp_path, gate_on_vss=False)
    found = rules_of(command.run(path, spec_path, template)[1])
    assert list(found) == ["PG.SNEAK"]
    states = sorted(t.split(":")[0] for t in found["PG.SNEAK"])
    assert states == ["sleep, D0=0 D1=1", "sleep, D0=1 D1=0"]


def test_pass_device_held_off_passes(tmp_path):
    path, spec_path, template = pass_design(tmp_path, gate_on_vss=True)
    assert command.run(path, spec_path, template)[1] == []


@pytest.mark.parametrize("limit, runs", [(1, False), (2, True)])
def test_input_limit(tmp_path, limit, runs):
    path, spec_path, template = pass_design(tmp_path, gate_on_vss=True)
    data = yaml.safe_load(spec_path.read_text())
    data["input_limit"] = limit
    spec_path.write_text(yaml.safe_dump(data))
    if runs:
        assert command.run(path, spec_path, template)[1] == []
    else:
        with pytest.raises(PgError, match="undecided"):
            command.run(path, spec_path, template)


def test_search_past_its_limit_is_undecided(tmp_path):
    path, spec_path, template = pass_design(tmp_path, gate_on_vss=False)
    data = yaml.safe_load(spec_path.read_text())
    data["search_limit"] = 1
    spec_path.write_text(yaml.safe_dump(data))
    assert command.main([str(path), "--spec", str(spec_path), "--template", str(template)]) == 2


# -- the switch-level evaluator

def test_inverter_chain_and_a_fight():
    s = switch.Switch
    # VDD=1, VSS=0; an inverter on IN drives OUT; a second NMOS on EN joins OUT to VSS
    nets = {"VDD": 1, "VSS": 2, "IN": 3, "OUT": 4, "EN": 5}
    inv = [s(0, False, nets["VDD"], nets["OUT"], nets["IN"]),
           s(1, True, nets["OUT"], nets["VSS"], nets["IN"]),
           s(2, True, nets["OUT"], nets["VSS"], nets["EN"])]
    held = {nets["VDD"]: 1, nets["VSS"]: 0, nets["IN"]: 0}
    assert switch.evaluate(inv, {**held, nets["EN"]: 0})[nets["OUT"]] == 1
    assert switch.evaluate(inv, {**held, nets["EN"]: 1})[nets["OUT"]] is None
    assert switch.evaluate(inv, {**held, nets["IN"]: 1, nets["EN"]: 0})[nets["OUT"]] == 0
    # with EN unknown, OUT may fight: the path VDD to VSS needs IN = 0 and EN = 1
    values = switch.evaluate(inv, held)
    paths = switch.search(inv, values, {**held}, [nets["VDD"]], {nets["VSS"]}, 100)
    assert [p.index for p in paths[0].switches] == [0, 2]
    # the inverter alone never joins VDD to VSS: IN can't be 0 and 1 at once
    free = {nets["VDD"]: 1, nets["VSS"]: 0}
    values = switch.evaluate(inv[:2], free)
    assert switch.search(inv[:2], values, free, [nets["VDD"]], {nets["VSS"]}, 100) == []


# -- inputs that can't be used

def test_missing_spec_exits_2(tmp_path):
    assert command.main([str(gds("tesmo_rbuf_4")), "--spec", str(tmp_path / "none.yaml")]) == 2


@pytest.mark.parametrize("text", ["cells: [", "supplies: {power: VDD, ground: VSS}\n",
                                  "unknown: 1\n"])
def test_garbled_spec_exits_2(tmp_path, text):
    (tmp_path / "s.yaml").write_text(text)
    assert command.main([str(gds("tesmo_rbuf_4")), "--spec", str(tmp_path / "s.yaml")]) == 2


def test_spec_naming_a_cell_the_layout_lacks_exits_2():
    assert command.main([str(gds("tesmo_rbuf_4")), "--spec", str(SLICES_SPEC),
                         "--cell", "tesmo_rbuf_4", "--cell", "tesmo_cfglat_1"]) == 2


def test_spec_naming_a_cell_the_template_lacks_exits_2(tmp_path):
    def change(data):
        data["cells"]["tesmo_rbuf_8"] = {"role": "gated", "inputs": ["A"]}
    with pytest.raises(PgError, match="tesmo_rbuf_8"):
        spec_mod.load(spec_copy(tmp_path, SLICES_SPEC, change))


def test_spec_naming_a_supply_the_layout_lacks_exits_2(tmp_path):
    def change(data):
        data["supplies"]["ground"] = "GND"
    path = spec_copy(tmp_path, SLICES_SPEC, change)
    assert command.main([str(gds("tesmo_rbuf_4")), "--spec", str(path), "--cell", "tesmo_rbuf_4"]) == 2


def test_unknown_router_layer_exits_2(tmp_path):
    def change(data):
        data["router"]["pitch"]["Metal9"] = 0.5
    with pytest.raises(PgError, match="Metal9"):
        spec_mod.load(spec_copy(tmp_path, BLOCK_SPEC, change))


def test_gds_with_no_labels_exits_2(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds("tesmo_rbuf_4")))
    for ld in ((8, 25), (10, 25)):
        index = layout.find_layer(*ld)
        if index is not None:
            layout.clear_layer(index)
    layout.write(str(tmp_path / "bare.gds"))
    assert command.main([str(tmp_path / "bare.gds"), "--spec", str(SLICES_SPEC),
                         "--cell", "tesmo_rbuf_4"]) == 2


def test_missing_gds_exits_2(tmp_path):
    assert command.main([str(tmp_path / "none.gds"), "--spec", str(SLICES_SPEC)]) == 2


def test_unknown_option_exits_2():
    assert command.main(["--no-such-option"]) == 2


# -- markers

def test_marker_database_has_a_category_per_rule_and_an_item_per_finding(tmp_path):
    import klayout.rdb as rdb

    path = edited(gds("tesmo_rbuf_4"), tmp_path / "m2.gds", "tesmo_rbuf_4",
                  [(METAL2, (1.0, 1.00, 2.0, 1.05)), (METAL2, (0.11, 0.64, 0.50, 1.04))])
    out = tmp_path / "pg.lyrdb"
    assert command.main([str(path), "--spec", str(SLICES_SPEC), "--cell", "tesmo_rbuf_4",
                         "--markers", str(out)]) == 1
    report = rdb.ReportDatabase("")
    report.load(str(out))
    names = sorted(c.name() for c in report.each_category())
    assert names == sorted(command.RULES)
    counts = {c.name(): c.num_items() for c in report.each_category()}
    assert counts == {"PG.SRC": 0, "PG.TRACK": 2, "PG.TAP": 0, "PG.SNEAK": 0, "PG.RECYCLE": 0}


def test_specs_describe_each_cell_alike():
    """A cell in several specs has one role, one list of inputs and one set of devices."""
    seen: dict[str, tuple[Path, dict]] = {}
    for path in (SLICES_SPEC, FABRIC_SPEC, BLOCK_SPEC):
        for cell, entry in yaml.safe_load(path.read_text())["cells"].items():
            if cell in seen:
                assert entry == seen[cell][1], f"{cell}: {path} differs from {seen[cell][0]}"
            else:
                seen[cell] = (path, entry)
