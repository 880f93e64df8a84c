"""The row template against the kit: template/kit_measured.yaml is what
template/measure_kit.py measures now, template/sg13g2.yaml agrees with it (or
says why not), and tesmo.template.load refuses what it must.

The kit is required: without it the measurement test fails, it is not skipped.
"""
import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from tesmo import template
from tesmo.template import TemplateError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "template" / "measure_kit.py"
MEASURED = ROOT / "template" / "kit_measured.yaml"
CASES = ROOT / "tests" / "cases" / "template"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


@pytest.fixture(scope="module")
def kit():
    return yaml.safe_load(MEASURED.read_text())


@pytest.fixture(scope="module")
def t():
    return template.load()


def one(entry):
    """The value every measured cell has; fails where the cells disagree."""
    assert str(entry["cells"]).startswith("all "), entry
    return entry["value"]


# -- kit_measured.yaml
def test_measured_file_is_a_fresh_run(tmp_path):
    gds = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    tracks = FLOW_HOME / "platforms/ihp-sg13g2/make_tracks.tcl"
    assert gds.is_file(), f"the kit is missing: {gds}"
    assert tracks.is_file(), f"the ORFS platform is missing: {tracks}"
    out = tmp_path / "kit_measured.yaml"
    run = subprocess.run([sys.executable, str(SCRIPT), "--out", str(out)],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    assert out.read_text() == MEASURED.read_text(), \
        "template/kit_measured.yaml is stale: rerun python3 template/measure_kit.py"


def test_measured_file_says_it_is_generated():
    first = MEASURED.read_text().splitlines()[0]
    assert "python3 template/measure_kit.py" in first and "do not edit" in first


def test_measured_every_core_cell(kit):
    assert kit["cells"]["measured"] == 84 and kit["cells"]["skipped"] == "none"
    assert one(kit["boundary"]["equals_lef_size"]) is True
    assert one(kit["row"]["width_whole_sites"]) is True


# -- sg13g2.yaml against the kit
def test_row(t, kit):
    site = kit["row"]["site"]
    assert (t.site, t.height) == (site["width"], site["height"])
    assert t.height == one(kit["row"]["height"])
    assert isinstance(t["row"]["bit_pitch_sites"], int)     # design choice, whole sites


def test_rails(t, kit):
    r, k = t["rails"], kit["rails"]
    assert r["layer"] == "Metal1"
    assert r["width"] == one(k["vss_width"]) == one(k["vdd_width"])
    assert (r["vss_y"], r["vdd_y"]) == (one(k["vss_centre"]), one(k["vdd_centre"]))


def test_taps(t, kit):
    tp, k = t["taps"], kit["taps"]
    assert tp["ptap"]["activ"] == one(k["ptap_activ_y"])
    assert tp["ptap"]["psd"] == one(k["ptap_psd_y"])
    assert tp["ntap"]["activ"] == one(k["ntap_activ_y"])
    assert [tp["cont_y"]] == one(k["cont_vss"]["y"])
    assert [[tp["cont_size"]] * 2] == one(k["cont_vss"]["size"])
    assert tp["cont_first_x"] == one(k["cont_vss"]["first_x"])
    assert k["cont_vss"]["pitch"]["value"] == [t.site]       # one cut per site (all but fill_1)


def test_nwell(t, kit):
    nw, k = t["nwell"], kit["nwell"]
    # y0 = 1.75: the edge at both sides of every kit cell, and the highest
    # lowest-NWell of any kit cell (slices keep 1.75 or higher).
    assert one(k["side_y0"]) == [nw["y0"], nw["y0"]]
    assert k["lowest_min"]["value"] <= nw["y0"] == k["lowest_max"]["value"]
    assert nw["y1"] == one(k["top"])
    # 0.24: the overhang of most cells and the least of any.
    assert k["overhang"]["value"] == [nw["overhang"]] * 2
    assert all(min(o["value"]) >= nw["overhang"] for o in k["overhang"]["other"])


def test_psd(t, kit):
    p, k = t["psd"], kit["psd"]
    assert one(k["side_band_y"]) == [p["pmos_band"]] * 2
    assert k["pmos_band_y"]["value"] == p["pmos_band"]
    assert k["overhang"]["value"] == [p["overhang"]] * 2


def test_activ_margin(t, kit):
    a = kit["side_distance"]["device_activ"]
    assert t["activ_margin"] == a["sg13g2_buf_4"]
    assert t["activ_margin"] >= kit["rules"]["Act.b"] - kit["side_distance"]["activ"]["value"]


def test_tracks(t, kit):
    assert t["tracks"] == kit["tracks"]["make_tracks"]


def test_vgnd_band(t, kit):
    v, m2 = t["vgnd"], t["tracks"]["Metal2"]
    y0, y1 = v["y"]
    assert v["layer"] == "Metal2" and round(y1 - y0, 3) == 0.40
    centre = (y0 + y1) / 2
    assert template.on_grid(centre - m2["y_offset"], m2["y_pitch"])    # on a Metal2 track (0.84)
    assert 2 * v["side_gap"] >= kit["rules"]["M2.b"]                   # two abutted tracks: 0.24


def test_footer_profile(t, kit):
    f, rules = t["footer_profile"], kit["rules"]
    assert f["tgo_inside"] >= rules["TGO.b"] and 2 * f["tgo_inside"] >= rules["TGO.e"]
    widest = max(max(o["value"]) for o in [kit["nwell"]["overhang"]] + kit["nwell"]["overhang"].get("other", []))
    assert f["hv_clear_side"] == round(rules["NW.d1"] + widest, 3)   # beside any kit cell
    # NW.e on the 0.005 um grid (3.63 - 3.39 is 0.24 less a float's last bit)
    assert round(t["taps"]["ntap"]["activ"][0] - f["nwell_strip_y0"], 3) >= rules["NW.e"]


def test_grid_is_the_kits(kit):
    assert template.GRID == kit["rules"]["grid"]


# -- tesmo.template.load limits
def test_just_inside_loads():
    t = template.load(CASES / "inside.yaml")
    assert t["vgnd"]["side_gap"] == 0.005
    assert t.width("tesmo_case_1") == 0.48


@pytest.mark.parametrize("case, message", [
    ("garbled.yaml", "not YAML"),
    ("missing_section.yaml", "section 'vgnd' missing"),
    ("nokit.yaml", "nokit"),
    ("half_site.yaml", "width_sites 7.5"),
    ("side_gap_zero.yaml", "side_gap"),
    ("pin_off_grid.yaml", "off the 0.005 um grid"),
])
def test_refused(case, message):
    with pytest.raises(TemplateError, match=message):
        template.load(CASES / case)


def test_missing_file_refused(tmp_path):
    with pytest.raises(TemplateError, match="can't read"):
        template.load(tmp_path / "absent.yaml")


@pytest.mark.parametrize("width", [3.84 + 0.005, 3.84 - 0.48 / 2, 0.0])
def test_check_width_refuses(t, width):
    with pytest.raises(TemplateError, match="whole number"):
        t.check_width(width)


@pytest.mark.parametrize("width", [3.84, 0.48])
def test_check_width_accepts(t, width):
    t.check_width(width)
