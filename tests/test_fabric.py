"""The tiler on stand-in slices: boxes of each slice's template width with its
pins, so that the tile's order, seams, rows and labels can be read back."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest
import yaml

from tesmo import template as tpl
from tesmo.layout import fabric

TEMPLATE = tpl.DEFAULT


def stand_ins(folder: Path, t: tpl.Template, without=()) -> Path:
    """One GDS a slice: its boundary, its pins on Metal1/Metal2 and a label that the
    tiler must drop."""
    folder.mkdir(parents=True, exist_ok=True)
    for cell in {s.cell for s in fabric.tile_slots(t)} - set(without):
        ly = db.Layout()
        ly.dbu = 0.001
        top = ly.create_cell(cell)
        top.shapes(ly.layer(189, 4)).insert(db.Box(0, 0, round(t.width(cell) * 1000), 3780))
        for pin, spec in t.cell(cell).get("pins", {}).items():
            layer = (8, 0) if spec["layer"] == "Metal1" else (10, 0)
            x0, y0, x1, y1 = (round(v * 1000) for v in spec["rect"])
            top.shapes(ly.layer(*layer)).insert(db.Box(x0, y0, x1, y1))
            top.shapes(ly.layer(layer[0], 25)).insert(db.Text(pin, db.Trans(x0, y0)))
        ly.write(str(folder / f"{cell}.gds"))
    return folder


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    t = tpl.load(TEMPLATE)
    tmp = tmp_path_factory.mktemp("fabric")
    info = fabric.build(stand_ins(tmp / "gds", t), tmp / "fabric.gds")
    ly = db.Layout()
    ly.read(str(tmp / "fabric.gds"))
    return t, info, ly


def test_tile_has_footers_on_both_sides():
    t = tpl.load(TEMPLATE)
    cells = [s.cell for s in fabric.tile_slots(t)]
    k = t.cell(fabric.FOOTER)["tile_footer_slices"]
    assert cells[0] == cells[-1] == fabric.EDGE
    assert cells[1:1 + k // 2] == [fabric.FOOTER] * (k // 2)
    assert cells[-1 - k // 2:-1] == [fabric.FOOTER] * (k // 2)
    assert cells[1 + k // 2:-1 - k // 2] == list(fabric.GATED)
    # slices abut: each starts where the one before ends
    slots = fabric.tile_slots(t)
    for left, right in zip(slots, slots[1:]):
        assert right.x == pytest.approx(left.x + t.width(left.cell))


def test_seams_are_stitched_inside_a_tile_only(built):
    t, info, ly = built
    slots = fabric.tile_slots(t)
    tile = ly.cell(fabric.TILE)
    stitches = sorted((b.left, b.right) for b in
                      (s.box for s in tile.shapes(ly.layer(10, 0)).each()))
    seams = [r.x for l, r in zip(slots, slots[1:])
             if fabric.has_vgnd(t, l.cell) and fabric.has_vgnd(t, r.cell)]
    gap = t["vgnd"]["side_gap"]
    assert stitches == [(round((x - gap) * 1000), round((x + gap) * 1000)) for x in seams]
    # none at the edge taps, so none between tiles either
    assert len(seams) == len(slots) - 3
    assert info["stitches_per_tile"] == len(seams)


def test_rows_flip_in_turn_and_share_rails(built):
    t, info, ly = built
    top = ly.cell(fabric.TOP)
    h = round(t.height * 1000)
    # rows 0 and 2 upright at 0 and 2h, rows 1 and 3 mirrored at 2h and 4h
    placed = sorted((i.trans.disp.y, i.trans.is_mirror()) for i in top.each_inst())
    assert placed == sorted([(0, False)] * 4 + [(2 * h, True)] * 4 + [(2 * h, False)] * 4
                            + [(4 * h, True)] * 4)
    assert info["height_um"] == pytest.approx(4 * t.height)


def test_labels_are_unique_and_the_slices_lose_theirs(built):
    t, info, ly = built
    top = ly.cell(fabric.TOP)
    texts = [s.text.string for li in (ly.find_layer(8, 25), ly.find_layer(10, 25))
             if li is not None for s in top.shapes(li).each() if s.is_text()]
    signals = [x for x in texts if x not in ("VDD", "VSS")]
    assert len(signals) == len(set(signals)) == info["ports"] - 2
    assert texts.count("VSS") == 3 and texts.count("VDD") == 2
    for name in {s.cell for s in fabric.tile_slots(t)}:
        cell = ly.cell(name)
        for li in (ly.find_layer(8, 25), ly.find_layer(10, 25)):
            if li is not None:
                assert cell.shapes(li).is_empty()


def test_label_sits_on_its_pin_in_a_flipped_row(built):
    t, info, ly = built
    top = ly.cell(fabric.TOP)
    slot = next(s for s in fabric.tile_slots(t) if s.cell == "tesmo_cfglat_1")
    x0, y0, x1, y1 = t.cell("tesmo_cfglat_1")["pins"]["D"]["rect"]
    label = next(s.text for s in top.shapes(ly.find_layer(8, 25)).each()
                 if s.is_text() and s.text.string == "r1t2_D")
    assert label.x == round((2 * info["tile_width_um"] + slot.x + (x0 + x1) / 2) * 1000)
    assert label.y == round((2 * t.height - (y0 + y1) / 2) * 1000)


def test_missing_slice_fails(tmp_path):
    t = tpl.load(TEMPLATE)
    with pytest.raises(fabric.FabricError, match="tesmo_cfglat_1"):
        fabric.build(stand_ins(tmp_path / "gds", t, without=["tesmo_cfglat_1"]), tmp_path / "f.gds")


@pytest.mark.parametrize("k", [7, 0, "8"])
def test_footer_count_must_be_even(tmp_path, k):
    data = yaml.safe_load(Path(TEMPLATE).read_text())
    data["cells"][fabric.FOOTER]["tile_footer_slices"] = k
    path = tmp_path / "template.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(fabric.FabricError, match="tile_footer_slices"):
        fabric.tile_slots(tpl.load(path))


def test_committed_bench_is_the_generators():
    t = tpl.load(TEMPLATE)
    deck = Path(__file__).resolve().parent.parent / "benches" / "fabric_tiles.sp"
    assert deck.read_text() == fabric.bench_deck(t)


def test_schematic_ports_are_the_tilers():
    import re
    cdl = (Path(__file__).resolve().parent.parent / "fabric" / "tesmo_fabric.cdl").read_text()
    block = re.search(r"\.SUBCKT tesmo_fabric\n((?:\+.*\n)+)", cdl).group(1)
    ports = " ".join(line[2:] for line in block.splitlines()).split()
    assert ports == fabric.fabric_ports(tpl.load(TEMPLATE))


def test_build_takes_rows_and_tiles(tmp_path):
    t = tpl.load(TEMPLATE)
    info = fabric.build(stand_ins(tmp_path / "gds", t), tmp_path / "f.gds", rows=3, tiles=5)
    ly = db.Layout()
    ly.read(str(tmp_path / "f.gds"))
    top = ly.cell(fabric.TOP)
    h = round(t.height * 1000)
    placed = sorted((i.trans.disp.y, i.trans.is_mirror()) for i in top.each_inst())
    assert placed == sorted([(0, False)] * 5 + [(2 * h, True)] * 5 + [(2 * h, False)] * 5)
    texts = [s.text.string for li in (ly.find_layer(8, 25), ly.find_layer(10, 25))
             if li is not None for s in top.shapes(li).each() if s.is_text()]
    assert sorted(x for x in texts if x not in ("VDD", "VSS")) == sorted(fabric.fabric_ports(t, 3, 5)[:-2])
    assert texts.count("VSS") == 2 and texts.count("VDD") == 2
    assert info["ports"] == len(fabric.fabric_ports(t, 3, 5))
    assert info["width_um"] == pytest.approx(5 * info["tile_width_um"])


@pytest.mark.parametrize("rows, tiles", [(0, 4), (4, -1)])
def test_fabric_needs_a_tile(tmp_path, rows, tiles):
    t = tpl.load(TEMPLATE)
    with pytest.raises(fabric.FabricError, match="at least 1"):
        fabric.build(tmp_path, tmp_path / "f.gds", rows=rows, tiles=tiles)
    with pytest.raises(fabric.FabricError, match="at least 1"):
        fabric.pg_spec(t, rows, tiles)


def test_committed_pg_spec_is_the_generators():
    spec = Path(__file__).resolve().parent / "cases" / "pg_spec.yaml"
    assert spec.read_text() == fabric.pg_spec(tpl.load(TEMPLATE))


def test_pg_spec_counts_each_tile_from_its_slots(tmp_path):
    from tesmo.qa.pg import spec as pg_spec

    t = tpl.load(TEMPLATE)
    text = fabric.pg_spec(t, 8, 8, "build/qa/scale/pg_spec_8x8.yaml")
    assert text.splitlines()[0] == ("# written by python3 -m tesmo.layout.fabric --pg-spec "
                                    "build/qa/scale/pg_spec_8x8.yaml --rows 8 --tiles 8; do not edit")
    data = yaml.safe_load(text)
    cells = [s.cell for s in fabric.tile_slots(t)]
    assert sorted(data["islands"]) == sorted(f"r{r}t{c}" for r in range(8) for c in range(8))
    for name, island in data["islands"].items():
        assert island["tile"] == name
        assert island["footers"] == {fabric.FOOTER: cells.count(fabric.FOOTER)}
        assert island["gated"] == {cell: cells.count(cell) for cell in fabric.GATED}
    assert {k: v for k, v in data.items() if k != "islands"} == \
        {k: v for k, v in yaml.safe_load(fabric.pg_spec(t)).items() if k != "islands"}
    (tmp_path / "spec.yaml").write_text(text)
    assert len(pg_spec.load(tmp_path / "spec.yaml", TEMPLATE).islands) == 64
