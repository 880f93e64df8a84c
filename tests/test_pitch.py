"""Each case is the committed LEF (lef/) and template with one change, written to a
temporary folder; the built library is checked by `make qa`."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest
import yaml

from tesmo.qa import pitch

REPO = Path(__file__).resolve().parent.parent
LEF = REPO / "lef"
TEMPLATE = REPO / "template" / "sg13g2.yaml"

A = "RECT 0.200 1.520 0.620 1.840 ;"          # tesmo_rbuf_4's A pad, the template's rectangle
RBUF_SIZE = "SIZE 3.840 BY 3.780 ;"
CFGLAT_SIZE = "SIZE 4.800 BY 3.780 ;"

# one change each in one slice's LEF: (cell, {text in the LEF: its replacement})
CHANGES = {
    "pin_one_site": ("tesmo_rbuf_4", {A: "RECT 0.680 1.520 1.100 1.840 ;"}),
    "pin_one_step": ("tesmo_rbuf_4", {A: "RECT 0.205 1.520 0.625 1.840 ;"}),
    "pin_one_step_down": ("tesmo_rbuf_4", {A: "RECT 0.200 1.515 0.620 1.835 ;"}),
    "pin_one_step_short": ("tesmo_rbuf_4", {A: "RECT 0.200 1.520 0.615 1.840 ;"}),
    "pin_one_step_long": ("tesmo_rbuf_4", {A: "RECT 0.195 1.520 0.620 1.840 ;"}),
    "pin_split": ("tesmo_rbuf_4", {A: "RECT 0.200 1.520 0.400 1.840 ;\n"
                                      "        RECT 0.400 1.520 0.620 1.840 ;"}),
    "pin_split_gap": ("tesmo_rbuf_4", {A: "RECT 0.200 1.520 0.400 1.840 ;\n"
                                          "        RECT 0.405 1.520 0.620 1.840 ;"}),
    "pin_renamed": ("tesmo_rbuf_4", {"  PIN A\n": "  PIN B\n", "  END A\n": "  END B\n"}),
    "pin_extra": ("tesmo_rbuf_4", {"  PIN VDD\n": "  PIN C\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n"
                                                "    PORT\n      LAYER Metal1 ;\n"
                                                "        RECT 1.000 2.000 1.100 2.100 ;\n"
                                                "    END\n  END C\n  PIN VDD\n"}),
    "vgnd_layer": ("tesmo_rbuf_4", {"      LAYER Metal2 ;\n": "      LAYER Metal3 ;\n"}),
    "width_8_5_sites": ("tesmo_rbuf_4", {RBUF_SIZE: "SIZE 4.080 BY 3.780 ;"}),
    "width_one_step": ("tesmo_rbuf_4", {RBUF_SIZE: "SIZE 3.845 BY 3.780 ;"}),
    "width_9_sites": ("tesmo_rbuf_4", {RBUF_SIZE: "SIZE 4.320 BY 3.780 ;"}),
    "height_one_step_up": ("tesmo_rbuf_4", {RBUF_SIZE: "SIZE 3.840 BY 3.785 ;"}),
    "height_one_step_down": ("tesmo_rbuf_4", {RBUF_SIZE: "SIZE 3.840 BY 3.775 ;"}),
    "cfglat_11_sites": ("tesmo_cfglat_1", {CFGLAT_SIZE: "SIZE 5.280 BY 3.780 ;"}),
    "cfglat_20_sites": ("tesmo_cfglat_1", {CFGLAT_SIZE: "SIZE 9.600 BY 3.780 ;"}),
    # garbled: each must stop the check
    "rect_three_numbers": ("tesmo_rbuf_4", {A: "RECT 0.200 1.520 0.620 ;"}),
    "rect_not_a_number": ("tesmo_rbuf_4", {A: "RECT 0.200 1.520 0.62O 1.840 ;"}),
    "rect_finer_than_nm": ("tesmo_rbuf_4", {A: "RECT 0.2005 1.520 0.620 1.840 ;"}),
    "rect_no_area": ("tesmo_rbuf_4", {A: "RECT 0.620 1.520 0.620 1.840 ;"}),
    "polygon": ("tesmo_rbuf_4", {A: "POLYGON 0.200 1.520 0.620 1.520 0.620 1.840 0.200 1.840 ;"}),
    "no_end_library": ("tesmo_rbuf_4", {"END LIBRARY\n": ""}),
    "pin_twice": ("tesmo_rbuf_4", {"  PIN X\n": "  PIN A\n    PORT\n    END\n  END A\n  PIN X\n"}),
    "macro_name": ("tesmo_rbuf_4", {"MACRO tesmo_rbuf_4\n": "MACRO tesmo_rbuf_8\n"}),
    "origin": ("tesmo_rbuf_4", {"ORIGIN 0.000 0.000 ;": "ORIGIN 0.000 0.005 ;"}),
    "no_size": ("tesmo_rbuf_4", {f"  {RBUF_SIZE}\n": ""}),
}


def library(tmp: Path, case: str | None = None) -> Path:
    """A copy of lef/, with one change of CHANGES."""
    out = tmp / "lef"
    shutil.copytree(LEF, out)
    if case:
        cell, edits = CHANGES[case]
        path = out / f"{cell}.lef"
        text = path.read_text()
        for old, new in edits.items():
            assert text.count(old) == 1, f"{case}: the change no longer matches lef/{cell}.lef"
            text = text.replace(old, new)
        path.write_text(text)
    return out


def template_with(tmp: Path, change) -> Path:
    """A copy of the template, its data changed by change(data)."""
    data = yaml.safe_load(TEMPLATE.read_text())
    change(data)
    path = tmp / "template.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def check(capsys, lef_dir: Path, template: Path = TEMPLATE, cells=("tesmo_rbuf_4",)):
    args = ["--lef-dir", str(lef_dir), "--template", str(template)]
    for cell in cells:
        args += ["--cell", cell]
    code = pitch.main(args)
    out, err = capsys.readouterr()
    return code, out, err


def findings(out: str) -> list[list[str]]:
    """The table's finding rows, as their cells."""
    rows = [[c.strip() for c in line.strip("|").split("|")]
            for line in out.splitlines() if line.startswith("| tesmo_")]
    return [r for r in rows if r[2] != "cell"]


# -- the committed library

def test_committed_library_passes(capsys, tmp_path):
    code, out, err = check(capsys, library(tmp_path), cells=())
    assert code == 0, out + err
    assert out.splitlines()[-1].startswith("pitch: PASS")
    assert findings(out) == []


def test_every_committed_pin_is_compared(capsys, tmp_path):
    """Each template pin of the committed slices, moved by one site in its LEF, fails."""
    t = yaml.safe_load(TEMPLATE.read_text())
    for cell in ("tesmo_rbuf_4", "tesmo_cfglat_1", "tesmo_foot1_hv"):
        for name, spec in t["cells"][cell]["pins"].items():
            lef = library(tmp_path / f"{cell}_{name}")
            path = lef / f"{cell}.lef"
            text = path.read_text()
            head, body = text.split(f"  PIN {name}\n", 1)
            body, tail = body.split(f"  END {name}\n", 1)
            moved = []
            for line in body.splitlines(keepends=True):
                words = line.split()
                if words[:1] == ["RECT"]:
                    x0, y0, x1, y1 = (float(w) for w in words[1:5])
                    line = line.replace(" ".join(words[1:5]),
                                        f"{x0 + 0.48:.3f} {y0:.3f} {x1 + 0.48:.3f} {y1:.3f}")
                moved.append(line)
            path.write_text(f"{head}  PIN {name}\n{''.join(moved)}  END {name}\n{tail}")
            code, out, _ = check(capsys, lef, cells=(cell,))
            assert code == 1, f"{cell} {name}"
            assert [r[:3] for r in findings(out)] == [[cell, name, "pin"]]


# -- pins

def test_pin_one_site_off_fails(capsys, tmp_path):
    code, out, _ = check(capsys, library(tmp_path, "pin_one_site"))
    assert code == 1
    assert findings(out) == [["tesmo_rbuf_4", "A", "pin", "x +0.480, y 0.000",
                              "Metal1 [0.200, 1.520, 0.620, 1.840]",
                              "Metal1 [0.680, 1.520, 1.100, 1.840]", "FAIL"]]
    assert "| tesmo_rbuf_4 | - | cell | - |" in out and "| FAIL (1) |" in out
    assert out.splitlines()[-1] == "pitch: FAIL (1 finding in 1 cell)"


@pytest.mark.parametrize("case, shift", [("pin_one_step", "x +0.005, y 0.000"),
                                         ("pin_one_step_down", "x 0.000, y -0.005")])
def test_pin_one_grid_step_off_fails(capsys, tmp_path, case, shift):
    code, out, _ = check(capsys, library(tmp_path, case))
    assert code == 1
    assert [r[:4] for r in findings(out)] == [["tesmo_rbuf_4", "A", "pin", shift]]


def test_pin_one_step_short_fails(capsys, tmp_path):
    code, out, _ = check(capsys, library(tmp_path, "pin_one_step_short"))
    assert code == 1
    assert [r[:4] for r in findings(out)] == [
        ["tesmo_rbuf_4", "A", "pin", "x0 0.000, y0 0.000, x1 -0.005, y1 0.000"]]


def test_pin_covering_the_template_passes(capsys, tmp_path):
    """The pin's metal may reach past the template's rectangle, and may be split
    into rectangles (Magic's LEF), as long as it covers the rectangle whole."""
    for case in ("pin_one_step_long", "pin_split"):
        code, out, _ = check(capsys, library(tmp_path / case, case))
        assert code == 0, case + out


def test_pin_split_with_a_gap_fails(capsys, tmp_path):
    code, out, _ = check(capsys, library(tmp_path, "pin_split_gap"))
    assert code == 1
    assert [r[:3] for r in findings(out)] == [["tesmo_rbuf_4", "A", "pin"]]


def test_template_pin_missing_from_the_lef_fails(capsys, tmp_path):
    code, out, _ = check(capsys, library(tmp_path, "pin_renamed"))
    assert code == 1
    rows = findings(out)
    assert ["tesmo_rbuf_4", "A", "pin list", "-", "Metal1 [0.200, 1.520, 0.620, 1.840]",
            "no such pin", "FAIL"] in rows
    assert ["tesmo_rbuf_4", "B", "pin list", "-", "no such pin", "on Metal1", "FAIL"] in rows


def test_signal_pin_missing_from_the_template_fails(capsys, tmp_path):
    code, out, _ = check(capsys, library(tmp_path, "pin_extra"))
    assert code == 1
    assert findings(out) == [["tesmo_rbuf_4", "C", "pin list", "-", "no such pin", "on Metal1", "FAIL"]]


def test_pin_off_the_template_layer_fails(capsys, tmp_path):
    code, out, _ = check(capsys, library(tmp_path, "vgnd_layer"))
    assert code == 1
    assert findings(out) == [["tesmo_rbuf_4", "VGND", "layer", "-",
                              "Metal2 [0.120, 0.640, 3.720, 1.040]",
                              "no Metal2 shape (on Metal1, Metal3)", "FAIL"]]


def test_rails_are_not_compared(capsys, tmp_path):
    """VDD and VSS are in every LEF and in no template entry."""
    code, out, _ = check(capsys, library(tmp_path), cells=("tesmo_cfglat_1",))
    assert code == 0 and "4.800 by 3.780, 5 pins" in out


# -- size

@pytest.mark.parametrize("case, offset, lef", [
    ("width_8_5_sites", "+0.240", "4.080 (8.5 sites, not a whole number)"),
    ("width_one_step", "+0.005", "3.845 (8.01042 sites, not a whole number)"),
    ("width_9_sites", "+0.480", "4.320 (9 sites)"),
])
def test_width_off_the_template_fails(capsys, tmp_path, case, offset, lef):
    code, out, _ = check(capsys, library(tmp_path, case))
    assert code == 1
    assert findings(out) == [["tesmo_rbuf_4", "-", "width", offset, "8 sites (3.840)", lef, "FAIL"]]


@pytest.mark.parametrize("case, offset, lef", [("height_one_step_up", "+0.005", "3.785"),
                                               ("height_one_step_down", "-0.005", "3.775")])
def test_height_one_grid_step_off_fails(capsys, tmp_path, case, offset, lef):
    code, out, _ = check(capsys, library(tmp_path, case))
    assert code == 1
    assert findings(out) == [["tesmo_rbuf_4", "-", "height", offset, "3.780", lef, "FAIL"]]


def sites(cell, count):
    def change(data):
        data["cells"][cell]["width_sites"] = count
    return change


def test_configuration_slice_one_site_past_the_bit_pitch_fails(capsys, tmp_path):
    """11 sites in the template and the LEF: only the bit pitch fails."""
    template = template_with(tmp_path, sites("tesmo_cfglat_1", 11))
    code, out, _ = check(capsys, library(tmp_path, "cfglat_11_sites"), template,
                         cells=("tesmo_cfglat_1",))
    assert code == 1
    assert findings(out) == [["tesmo_cfglat_1", "-", "bit pitch", "+0.480",
                              "a whole multiple of 10 sites", "5.280 (11 sites)", "FAIL"]]


def test_configuration_slice_at_two_bit_pitches_passes(capsys, tmp_path):
    template = template_with(tmp_path, sites("tesmo_cfglat_1", 20))
    code, out, _ = check(capsys, library(tmp_path, "cfglat_20_sites"), template,
                         cells=("tesmo_cfglat_1",))
    assert code == 0, out


def test_other_slice_off_the_bit_pitch_passes(capsys, tmp_path):
    """tesmo_rbuf_4 (8 sites) is no configuration slice."""
    code, out, _ = check(capsys, library(tmp_path))
    assert code == 0 and "| 8 sites by 3.780, 3 pins |" in out


# -- the nearest shape of a moved pin

def test_nearest_prefers_the_closer_shape_in_either_order():
    pad = (200, 1520, 620, 1840)
    one_site, two_sites = (680, 1520, 1100, 1840), (1160, 1520, 1580, 1840)
    assert pitch.nearest(pad, [one_site, two_sites]) == one_site
    assert pitch.nearest(pad, [two_sites, one_site]) == one_site


def test_nearest_prefers_a_shape_of_the_pad_size_in_either_order():
    pad = (200, 1520, 620, 1840)
    moved, strip = (680, 1520, 1100, 1840), (200, 1520, 360, 3160)
    assert pitch.nearest(pad, [moved, strip]) == moved
    assert pitch.nearest(pad, [strip, moved]) == moved


def test_nearest_of_two_equal_distances_does_not_follow_the_order():
    pad = (680, 1520, 1100, 1840)
    left, right = (200, 1520, 620, 1840), (1160, 1520, 1580, 1840)
    assert pitch.nearest(pad, [left, right]) == pitch.nearest(pad, [right, left]) == left


# -- cannot run

def test_missing_lef_cannot_run(capsys, tmp_path):
    lef = library(tmp_path)
    (lef / "tesmo_rbuf_4.lef").unlink()
    code, out, err = check(capsys, lef)
    assert code == 2 and out == ""
    assert "tesmo_rbuf_4.lef is missing" in err


def test_missing_lef_folder_cannot_run(capsys, tmp_path):
    code, _, err = check(capsys, tmp_path / "nothing")
    assert code == 2 and "no LEF folder" in err


@pytest.mark.parametrize("case", ["rect_three_numbers", "rect_not_a_number", "rect_finer_than_nm",
                                  "rect_no_area", "polygon", "no_end_library", "pin_twice",
                                  "macro_name", "origin", "no_size"])
def test_garbled_lef_cannot_run(capsys, tmp_path, case):
    code, out, err = check(capsys, library(tmp_path, case))
    assert code == 2 and out == "", err
    assert err.startswith("pitch: could not run: ") and "tesmo_rbuf_4.lef" in err


def test_unreadable_lef_cannot_run(capsys, tmp_path):
    lef = library(tmp_path)
    (lef / "tesmo_rbuf_4.lef").write_bytes(b"\xff\xfe\x00garbage")
    code, _, err = check(capsys, lef)
    assert code == 2 and "can't read" in err


def test_template_without_cells_cannot_run(capsys, tmp_path):
    template = template_with(tmp_path, lambda data: data.pop("cells"))
    code, _, err = check(capsys, library(tmp_path), template, cells=())
    assert code == 2 and "section 'cells' missing" in err


def test_template_with_no_cell_cannot_run(capsys, tmp_path):
    template = template_with(tmp_path, lambda data: data.update(cells={}))
    code, _, err = check(capsys, tmp_path, template, cells=())
    assert code == 2 and "holds no cell" in err


def test_template_of_another_kit_cannot_run(capsys, tmp_path):
    template = template_with(tmp_path, lambda data: data.update(kit="nokit"))
    code, _, err = check(capsys, library(tmp_path), template)
    assert code == 2 and "kit 'nokit' is not 'ihp-sg13g2'" in err


def test_garbled_template_cannot_run(capsys, tmp_path):
    template = tmp_path / "template.yaml"
    template.write_text(TEMPLATE.read_text().replace("cells:\n", "cells: [\n", 1))
    code, _, err = check(capsys, library(tmp_path), template)
    assert code == 2 and "not YAML" in err


def test_configuration_key_not_true_or_false_cannot_run(capsys, tmp_path):
    def change(data):
        data["cells"]["tesmo_cfglat_1"]["configuration"] = 1
    code, _, err = check(capsys, library(tmp_path), template_with(tmp_path, change),
                         cells=("tesmo_cfglat_1",))
    assert code == 2 and "configuration 1 is not true or false" in err


def test_unknown_cell_cannot_run(capsys, tmp_path):
    code, _, err = check(capsys, library(tmp_path), cells=("tesmo_nocell_1",))
    assert code == 2 and "unknown cell tesmo_nocell_1" in err


def test_lef_of_a_cell_not_in_the_template_cannot_run(capsys, tmp_path):
    lef = library(tmp_path)
    shutil.copyfile(lef / "tesmo_rbuf_4.lef", lef / "tesmo_nocell_1.lef")
    code, _, err = check(capsys, lef)
    assert code == 2 and "tesmo_nocell_1, which the template does not hold" in err
