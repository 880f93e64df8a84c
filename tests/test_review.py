"""The case round's decks (Design reviews) still show what the round found."""
import re
import subprocess
from pathlib import Path

import pytest

pytestmark = pytest.mark.simulation

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "benches" / "review" / "run.sh"


def figures(deck):
    p = subprocess.run(["sh", str(RUN), str(ROOT / "benches" / "review" / deck)],
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 0, p.stderr
    out = {}
    for line in p.stdout.splitlines():
        if " = " in line and not line.startswith("=="):
            k, v = line.split(" = ", 1)
            out[k.strip()] = float(v)
    return out


def test_case6_lv_footer_cannot_reach_ratio_hv_can():
    f = figures("case6_footer_ratio_typ.sp")
    assert f["ratio_tile_lv013_1x"] > 0.3          # lv at the pull-downs' width: ratio about 0.33
    assert f["ratio_tile_lv013_2x"] > f["ratio_tile_lv013_1x"]   # wider lv footer is worse
    assert f["ratio_tile_hv045_1x"] < 0.1          # hv meets 0.1 at typ


def test_stack_and_boost_figures_of_the_footer_rows():
    f = figures("stack_boost_slow.sp")
    assert round(f["stack_ratio"], 2) == 0.92
    assert round(f["boost_ron_ratio"], 1) == 3.8
    assert 0.9 < f["ron_stack_gate_vdd_ohm"] / f["ron_gate_vdd_ohm"] < 1.1   # equal on-resistance


def test_missing_deck_fails(tmp_path):
    p = subprocess.run(["sh", str(RUN), str(tmp_path / "nokit_deck.sp")], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2


def test_review_buffer_is_the_cdl():
    """benches/review/review_cells.inc carries tesmo_rbuf_4 as rv_rbuf_4 (decks can't read
    the CDL's M lines); its devices must stay those of the CDL."""
    from tesmo.spice import cdl_to_spice

    def devices(text):
        return sorted(" ".join(ln.split()[1:]) for ln in text.splitlines() if ln[:1] in "Xx")
    inc = (ROOT / "benches" / "review" / "review_cells.inc").read_text()
    rv = re.search(r"^\.subckt rv_rbuf_4 .*?^\.ends", inc, re.M | re.S).group(0)
    cdl = cdl_to_spice((ROOT / "slices" / "tesmo_rbuf_4" / "tesmo_rbuf_4.cdl").read_text())
    strip = lambda d: [re.sub(r"\s+m=1$", "", x) for x in d]
    assert strip(devices(rv)) == strip(devices(cdl))
