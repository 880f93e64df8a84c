"""The one LEF reader, on the kit's LEF and the slices' LEF, and on garbled input."""
from __future__ import annotations

import pytest

from tesmo import paths
from tesmo.layout import lef

REPO = paths.ROOT


def kit_lef(name: str):
    return paths.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / name


def test_kit_cell_lef():
    library = lef.read(kit_lef("sg13g2_stdcell.lef"))
    assert library.site("CoreSite") == (480, 3780)
    buf = library.macros["sg13g2_buf_4"]
    assert (buf.cls, buf.site, buf.size) == ("CORE", "CoreSite", (3840, 3780))
    assert buf.uses["VDD"] == "POWER" and "Metal1" in buf.pins["A"]


def test_kit_tech_lef():
    library = lef.read(kit_lef("sg13g2_tech.lef"))
    metal2 = library.layer("Metal2")
    assert metal2["DIRECTION"] == ["VERTICAL"] and float(metal2["PITCH"][0]) == 0.48
    # the kit writes its via blocks as `Via`
    assert any(kind == "VIA" for kind, _ in library.blocks)


def test_slice_lef_area():
    assert lef.area_um2(REPO / "lef" / "tesmo_rbuf_4.lef") == pytest.approx(14.5152)


SLICE = """VERSION 5.7 ;
MACRO tesmo_x
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
  PIN A
    PORT
      LAYER Metal1 ;
        RECT 0.1 0.1 0.2 0.2 ;
    END
  END A
END tesmo_x
END LIBRARY
"""


def test_statement_on_two_lines(tmp_path):
    path = tmp_path / "x.lef"
    path.write_text(SLICE.replace("SIZE 0.48 BY 3.78 ;", "SIZE 0.48\n  BY 3.78 ;"))
    assert lef.read(path).macros["tesmo_x"].size == (480, 3780)


@pytest.mark.parametrize("change, message", [
    (("  SIZE 0.48 BY 3.78 ;\n", "  SIZE 0.48 BY 3.78 ;\n  WEIRD 1 ;\n"), "not understood in MACRO"),
    (("END LIBRARY\n", ""), "ends before END LIBRARY"),
    (("END tesmo_x\n", "END tesmo_y\n"), "closes MACRO tesmo_x"),
    (("RECT 0.1 0.1 0.2 0.2 ;", "RECT 0.1 0.1 0.2 ;"), "not understood in PORT"),
    (("RECT 0.1 0.1 0.2 0.2 ;", "RECT 0.1 0.1 0.1 0.2 ;"), "no area"),
    (("RECT 0.1 0.1 0.2 0.2 ;", "RECT 0.1 0.1 0.2 0.2005 ;"), "whole number of nm"),
    (("SIZE 0.48 BY 3.78 ;", "SIZE 0.48 BY 3.78"), "not understood in MACRO: 'SIZE 0.48 BY 3.78 PIN"),
    (("END LIBRARY\n", "END LIBRARY\nSITE s\n  SIZE 1 BY 1\n"), "after END LIBRARY"),
])
def test_garbled_fails(tmp_path, change, message):
    path = tmp_path / "x.lef"
    path.write_text(SLICE.replace(*change))
    with pytest.raises(lef.LefError, match=message):
        lef.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(lef.LefError, match="can't read"):
        lef.read(tmp_path / "none.lef")


def test_no_size_fails(tmp_path):
    path = tmp_path / "x.lef"
    path.write_text(SLICE.replace("  SIZE 0.48 BY 3.78 ;\n", ""))
    with pytest.raises(lef.LefError, match="no SIZE"):
        lef.area_um2(path)
