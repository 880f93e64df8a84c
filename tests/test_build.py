"""tesmo build: every slice through Magic; DR6, implant bands, repeatable LEF, and failures."""
import os
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from tesmo import template
from tesmo.layout import build

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    cells = build.build(ROOT / "slices", out)
    return out, cells


def layers(gds):
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    return ly, top


def test_every_slice_built(built):
    out, cells = built
    assert sorted(cells) == sorted(p.parent.name for p in (ROOT / "slices").glob("*/layout.py"))
    for c in cells:
        assert (out / "gds" / f"{c}.gds").stat().st_size > 0
        assert (out / "lef" / f"{c}.lef").read_text().count(f"MACRO {c}") == 1


def test_no_nbulay_dr6(built):
    out, cells = built
    for c in cells:
        ly, top = layers(out / "gds" / f"{c}.gds")
        li = ly.find_layer(32, 0)
        assert li is None or db.Region(top.begin_shapes_rec(li)).is_empty(), f"{c} holds nBuLay 32/0"


def test_psd_bands_full_width(built):
    out, cells = built
    t = template.load()
    for c in cells:
        ly, top = layers(out / "gds" / f"{c}.gds")
        psd = db.Region(top.begin_shapes_rec(ly.find_layer(14, 0))).merged()
        w, ov = t.width(c), t["psd"]["overhang"]
        bands = t.cell(c).get("psd_bands") or [t["psd"]["pmos_band"], t["taps"]["ptap"]["psd"]]
        for y0, y1 in bands:
            band = db.Region(db.Box(round(-ov * 1000), round(y0 * 1000), round((w + ov) * 1000), round(y1 * 1000)))
            assert (band - psd).is_empty(), f"{c}: pSD band {y0}..{y1} not covered"


def test_boundary_is_template_size(built):
    out, cells = built
    t = template.load()
    for c in cells:
        ly, top = layers(out / "gds" / f"{c}.gds")
        bnd = db.Region(top.begin_shapes_rec(ly.find_layer(189, 4))).bbox()
        assert (bnd.width() / 1000, bnd.height() / 1000) == (pytest.approx(t.width(c)), pytest.approx(t.height))


def test_lef_repeatable(built, tmp_path):
    out, cells = built
    again = build.build(ROOT / "slices", tmp_path)
    for c in again:
        assert (tmp_path / "lef" / f"{c}.lef").read_bytes() == (out / "lef" / f"{c}.lef").read_bytes()


def test_nbulay_refused(tmp_path):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("tesmo_rbuf_4")
    top.shapes(ly.layer(32, 0)).insert(db.Box(0, 0, 1000, 1000))
    ly.write(str(tmp_path / "bad.gds"))
    with pytest.raises(build.BuildError, match="nBuLay"):
        build.add_implants("tesmo_rbuf_4", template.load(), tmp_path / "bad.gds", tmp_path / "out.gds")


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(build.BuildError, match="magic is not on PATH"):
        build.build(ROOT / "slices", tmp_path / "out", only=["tesmo_rbuf_4"])


def test_unknown_slice_fails(tmp_path):
    with pytest.raises(build.BuildError, match="no layout.py"):
        build.build(ROOT / "slices", tmp_path, only=["nokit_cell"])


def test_layout_without_draw_fails(tmp_path):
    d = tmp_path / "slices" / "tesmo_empty"
    d.mkdir(parents=True)
    (d / "layout.py").write_text('CELL = "tesmo_empty"\n')
    with pytest.raises(build.BuildError, match="no draw"):
        build.build(tmp_path / "slices", tmp_path / "out")


def test_magic_error_fails(tmp_path):
    d = tmp_path / "slices" / "tesmo_rbuf_4"
    d.mkdir(parents=True)
    src = (ROOT / "slices" / "tesmo_rbuf_4" / "layout.py").read_text()
    # a via1 area too small for a cut: Magic's GDS output reports it, and the build must fail
    src = src.replace("        s.via1(xc, vy)\n", "        s.paint('via1', xc - 0.09, vy - 0.09, xc + 0.09, vy + 0.09)\n")
    (d / "layout.py").write_text(src)
    with pytest.raises(build.BuildError, match="feedback"):
        build.build(tmp_path / "slices", tmp_path / "out")


def test_layout_rule_check_fails_the_build(tmp_path):
    # one finger more than 40 sites hold: the slice's own hv_clear_side check refuses it
    data = yaml.safe_load(template.DEFAULT.read_text())
    data["cells"]["tesmo_foot1_hv"]["footer"]["fingers"] = 16
    copy = tmp_path / "sg13g2.yaml"
    copy.write_text(yaml.safe_dump(data))
    with pytest.raises(build.BuildError, match="hv_clear_side"):
        build.build(ROOT / "slices", tmp_path / "out", copy, only=["tesmo_foot1_hv"])
