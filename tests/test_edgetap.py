"""tesmo_edgetap's profile: its least width, its checks against the kit's rules and cells, each limit."""
import copy
import importlib.util
import json
import os
from pathlib import Path

import pytest
import yaml

from tesmo import template

ROOT = Path(__file__).resolve().parent.parent
RULES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def load_slice():
    spec = importlib.util.spec_from_file_location("edgetap_layout", ROOT / "slices/tesmo_edgetap/layout.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


et = load_slice()


@pytest.fixture()
def t():
    return template.load()


def changed(t, **values):
    """A copy of the template with the cell's entry (or its neighbour) changed."""
    data = copy.deepcopy(t.data)
    entry = data["cells"][et.CELL]
    for key, value in values.items():
        if key in et.NEIGHBOUR_KEYS:
            entry["neighbour"][key] = value
        elif value is None:
            del entry[key]
        else:
            entry[key] = value
    return template.Template(data, t.path)


# -- width
def test_least_sites_limits():
    assert et.least_sites(0.48, 0.30) == 3        # 1.22 um
    assert et.least_sites(0.48, 0.24) == 3        # 1.10 um
    assert et.least_sites(0.48, 0.17) == 2        # 0.96 um exactly
    assert et.least_sites(0.48, 0.175) == 3       # 0.97 um, just past two sites


def test_template_width_is_the_least(t):
    assert et.profile(t)["width"] == 1.44
    for sites in (2, 4):
        with pytest.raises(ValueError, match="width_sites"):
            et.profile(changed(t, width_sites=sites))


def test_neighbour_overhang_not_under_the_slices_own(t):
    with pytest.raises(ValueError, match="overhang"):
        et.profile(changed(t, nwell_overhang=0.235))


# -- against the kit
def test_rules_are_the_kits():
    rules = json.loads(RULES.read_text())["drc_rules"]
    assert (et.NW_B, et.NW_E, et.NW_F) == (rules["NW_b"], rules["NW_e"], rules["NW_f"])
    assert (et.PSD_B, et.PSD_C1, et.PSD_J) == (rules["pSD_b"], rules["pSD_c1"], rules["pSD_j"])
    assert (et.CNT_B, et.CNT_C, et.M1_C1) == (rules["Cnt_b"], rules["Cnt_c"], rules["M1_c1"])


def test_neighbour_is_the_kits_widest_and_least(t):
    kit = yaml.safe_load((ROOT / "template/kit_measured.yaml").read_text())
    near = t.cell(et.CELL)["neighbour"]
    overhangs = [kit["nwell"]["overhang"]] + kit["nwell"]["overhang"]["other"]
    assert near["nwell_overhang"] == max(max(o["value"]) for o in overhangs)
    assert near["activ"] == kit["side_distance"]["activ"]["value"]


def test_nwell_is_the_footer_strip(t):
    assert t.cell(et.CELL)["nwell_y0"] == t["footer_profile"]["nwell_strip_y0"]


# -- each limit
def test_nwell_strip_encloses_the_ntap(t):
    et.profile(changed(t, nwell_y0=3.39))
    with pytest.raises(ValueError, match="NW.e"):
        et.profile(changed(t, nwell_y0=3.395))


def test_psd_bands_ptap_strip_only(t):
    with pytest.raises(ValueError, match="psd_bands"):
        et.profile(changed(t, psd_bands=[[-0.18, 0.18], [1.76, 3.60]]))


def test_tie_side(t):
    assert et.profile(changed(t, tie_side=0.22))["tie"] == (0.22, -0.15, 1.22, 1.42)
    with pytest.raises(ValueError, match="pSD.j"):
        et.profile(changed(t, tie_side=0.215))
    et.profile(changed(t, tie_side=0.57))            # 0.30 um: one cut with Cnt.c
    with pytest.raises(ValueError, match="no contact"):
        et.profile(changed(t, tie_side=0.575))


def test_tie_top(t):
    et.profile(changed(t, tie_top=1.42))
    with pytest.raises(ValueError, match="pSD.b"):
        et.profile(changed(t, tie_top=1.425))
    higher = copy.deepcopy(t.data)
    higher["psd"]["pmos_band"] = [2.0, 3.60]             # pSD.b no longer the bound
    higher = template.Template(higher, t.path)
    et.profile(changed(higher, tie_top=1.51))
    with pytest.raises(ValueError, match="NW.f"):
        et.profile(changed(higher, tie_top=1.515))


# -- missing or garbled
@pytest.mark.parametrize("key", et.KEYS)
def test_missing_key_refused(t, key):
    with pytest.raises(ValueError, match=key):
        et.profile(changed(t, **{key: None}))


@pytest.mark.parametrize("value", ["0.22", True, None, [0.22]])
def test_garbled_length_refused(t, value):
    data = copy.deepcopy(t.data)
    data["cells"][et.CELL]["tie_side"] = value
    with pytest.raises(ValueError, match="tie_side"):
        et.profile(template.Template(data, t.path))


def test_neighbour_without_activ_refused(t):
    data = copy.deepcopy(t.data)
    del data["cells"][et.CELL]["neighbour"]["activ"]
    with pytest.raises(ValueError, match="neighbour"):
        et.profile(template.Template(data, t.path))


# -- contact columns
def test_tie_columns():
    assert et.tie_columns(0.22, 1.22) == [0.37, 0.72, 1.07]
    assert et.tie_columns(0.0, 0.30) == [0.15]                # one cut, Cnt.c each side
    with pytest.raises(ValueError, match="no contact"):
        et.tie_columns(0.0, 0.295)
    assert et.tie_columns(0.0, 0.64) == [0.15, 0.49]           # two cuts at Cnt.b
    assert et.tie_columns(0.0, 0.63) == [0.315]                # just short of two, centred


def test_drawn_tie(t):
    lines = et.draw(t).lines
    assert "tesmo_paint nwell -0.240 3.390 1.680 4.170" in lines
    assert "tesmo_paint psd 0.220 -0.150 1.220 1.420" in lines
    assert sum(line.startswith("tesmo_paint psc") for line in lines) == 3 + 9   # strip and 3 x 3
    assert not any(line.startswith("tesmo_port") and " VDD " not in line and " VSS " not in line for line in lines)
