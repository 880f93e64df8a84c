"""The second review's decks (doc/design_review.rst) still show what the review found."""
import subprocess
from pathlib import Path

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


def test_missing_deck_fails(tmp_path):
    p = subprocess.run(["sh", str(RUN), str(tmp_path / "nokit_deck.sp")], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2
