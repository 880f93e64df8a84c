"""tesmo.study.footsize: the slice-count chooser, the row checks, the CDL rewrite, the decks,
and that the sized footer is the drawn one.  The runs against a hand calculation and a
second simulation are in tests/test_footer_hand.py."""
import re

import pytest

from tesmo import paths, template
from tesmo.study import footsize
from tesmo.study.footsize import Row, SizeError
from tesmo.spice import SpiceError

LIMIT = 0.054  # 5% of 1.08 V


def row(k, bounce, slice_w=31.05, ratio=0.05):
    return Row(k, round(k * slice_w, 4), bounce, bounce / 2, 1e-4 * k, 1e-4, 2e-10,
               ratio, ratio)


def sweep():
    return [row(1, 0.241), row(4, 0.0889), row(7, 0.0546), row(8, 0.0484), row(12, 0.0333)]


def test_choose_least_k_that_meets():
    r, met = footsize.choose(sweep(), LIMIT)
    assert (r.k, met) == (8, True)


def test_choose_miss_takes_largest_k():
    r, met = footsize.choose(sweep(), 0.02)
    assert (r.k, met) == (12, False)


def test_choose_just_past_limit():
    at = [row(1, 0.40), row(2, LIMIT)]
    assert footsize.choose(at, LIMIT) == (at[1], True)
    past = [row(1, 0.40), row(2, LIMIT + 1e-6)]
    assert footsize.choose(past, LIMIT) == (past[1], False)


def test_choose_order_free():
    t = sweep()
    assert footsize.choose(t, LIMIT) == footsize.choose(t[::-1], LIMIT)


def test_ratio_is_the_mean_of_the_states():
    r = Row(8, 248.4, 0.05, 0.02, 1e-3, 1e-4, 2e-10, 0.088, 0.174)
    assert r.ratio == pytest.approx(0.131) and r.ratio_worst == 0.174


@pytest.mark.parametrize("bad", [
    [], None, [None],
    [row(4, float("nan"))],
    [row(4, 0.4), row(4, 0.3)],                               # repeated count
    [row(4, 0.2), row(8, 0.3)],                               # more slices bounce more
    [Row(4, 124.2, 0.4, 0.2, 0.0, 1e-4, 2e-10, 0.05, 0.05)],  # no current
    [Row(4, 124.2, 0.4, 0.2, 1e-4, 1e-4, None, 0.05, 0.05)],
    [Row(4, 124.2, 0.4, 0.2, 1e-4, 1e-4, 2e-10, 0.0, 0.05)],  # no sleep current
    [Row(4, 124.2, 0.4, 0.2, 1e-4, 1e-4, 2e-10, 0.05, float("inf"))],
    [Row(0, 0.0, 0.4, 0.2, 1e-4, 1e-4, 2e-10, 0.05, 0.05)],   # no slice
])
def test_bad_rows_fail(bad):
    with pytest.raises(SizeError):
        footsize.choose(bad, LIMIT)


def test_bad_limit_fails():
    with pytest.raises(SizeError):
        footsize.choose(sweep(), 0.0)


def test_needed_w_between_rows():
    t = sweep()
    w = footsize.needed_w(t, LIMIT)
    assert t[2].w_um < w < t[3].w_um
    assert footsize.needed_w(t, 0.01) is None
    assert footsize.needed_w(t, 1.0) == t[0].w_um


CDL = """* a cell
.SUBCKT c A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=1.12u l=0.45u ng=1 m=1
.ENDS
"""


def test_cdl_to_spice():
    out = footsize.cdl_to_spice(CDL)
    assert "XMN0 Y A VSS VSS sg13_lv_nmos" in out and "XMP0 Y A VDD VDD sg13_hv_pmos" in out
    assert "*.PININFO" in out and "\nMN0" not in out


@pytest.mark.parametrize("bad", [
    "MN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n",                        # no .SUBCKT
    ".SUBCKT c A Y\nMN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n",          # unclosed
    ".SUBCKT c A Y\nMN0 Y A VSS VSS nfet w=1u l=0.13u\n.ENDS\n",            # not a kit MOS
    "",
])
def test_cdl_garbled_fails(bad):
    with pytest.raises(SpiceError):
        footsize.cdl_to_spice(bad)


def test_deck_filled():
    text = footsize.deck("slow", "hv", ks=(1, 8))
    assert "@" not in text
    assert ".lib cornerMOSlv.lib mos_ss" in text and ".lib cornerMOShv.lib mos_ss" in text
    assert ".temp 125" in text and "vdd=1.08" in text
    assert "sg13_hv_nmos w={ng*fw} l={lf} ng={ng} m={ks}" in text
    assert "lf=600n" in text and "fw=2070n" in text and "ng=15 " in text
    assert "foreach k 1 8" in text
    lv = footsize.deck("typ", "lv", ks=(8,))
    assert "sg13_lv_nmos w={ng*fw}" in lv and "lf=130n" in lv and "fw=2410n" in lv and "ng=30 " in lv


def test_bench_deck_runnable_text():
    text, files = footsize.bench_deck("hv", "slow")
    assert text.startswith("* tesmo: benches/foot_hv.sp")
    assert ".lib cornerMOShv.lib mos_ss" in text and ".temp 125" in text and ".param vdd=1.08" in text
    assert set(files) == {"tesmo_rbuf_4.spice", "tesmo_foot1_hv.spice"}
    assert "XMF VGND G VSS VSS sg13_hv_nmos" in files["tesmo_foot1_hv.spice"]


def test_missing_figure_fails(tmp_path, monkeypatch):
    def fake_run(deck, run_dir, expect):
        from tesmo.spice import parse_figures
        return parse_figures("vpkf_k8 = 0.2\n", expect)   # the rest never printed
    monkeypatch.setattr(footsize, "run", fake_run)
    with pytest.raises(SpiceError):
        footsize.run_corner("slow", tmp_path, "hv", ks=(8,))


@pytest.mark.parametrize("line, bad, error", [
    ("vpkf_k8 = 1e-3", "vpkf_k8 = nan", SpiceError),    # a garbled figure
    ("rat1_k8 = 1e-3", "rat1_k8 = -0.1", SizeError),    # a non-physical ratio
])
def test_bad_figure_fails(tmp_path, monkeypatch, line, bad, error):
    def fake_run(deck, run_dir, expect):
        from tesmo.spice import parse_figures
        return parse_figures("".join(f"{k} = 1e-3\n" for k in expect).replace(line, bad), expect)
    monkeypatch.setattr(footsize, "run", fake_run)
    with pytest.raises(error):
        footsize.run_corner("slow", tmp_path, "hv", ks=(8,))


@pytest.mark.parametrize("flavour", sorted(footsize.FLAVOURS))
def test_flavour_is_the_drawn_footer(flavour):
    """The sizing sweeps the slice that is drawn: its finger, its L, its finger count,
    the schematic's W, and a width of at most MAX_SITES sites."""
    from tesmo.layout import build
    f = footsize.FLAVOURS[flavour]
    cell = f"tesmo_foot1_{flavour}"
    row = build.load_layout(paths.SLICES / cell / "layout.py").footer_row(template.load())
    assert round(row.y[1] - row.y[0], 3) == f.finger_w
    assert row.fingers == f.ng
    assert row.length == f.l_um
    cdl = (paths.SLICES / cell / f"{cell}.cdl").read_text()
    w, l, ng = re.search(r"^MF VGND G VSS VSS \S+ w=([\d.]+)u l=([\d.]+)u ng=(\d+)", cdl, re.M).groups()
    assert (float(w), float(l), int(ng)) == (round(f.ng * f.finger_w, 4), f.l_um, f.ng)
    t = template.load()
    assert t.cell(cell)["width_sites"] <= footsize.MAX_SITES


def test_hv_l_is_the_ioff_choice():
    """The hv footer's L is the Ioff(L) study's: 0.6 um (tests/test_ioff.py runs the study)."""
    assert footsize.FLAVOURS["hv"].l_um == 0.6 and footsize.FLAVOURS["lv"].l_um == 0.13


@pytest.mark.parametrize("flavour", sorted(footsize.FLAVOURS))
def test_benches_hold_k_slices(flavour):
    """benches/foot_<flavour>.sp places the tile footer of its include, the template's
    tile_footer_slices in parallel, in each of its five circuits, and the lv bench takes
    the hv count (equal-area tile footers)."""
    t = template.load()
    k = t.cell("tesmo_foot1_hv")["tile_footer_slices"]
    cell = f"tesmo_foot1_{flavour}"
    assert t.cell(cell)["tile_footer_slices"] == k
    deck = (paths.BENCHES / f"foot_{flavour}.sp").read_text()
    assert ".include benches/rated_tile.inc" in deck.splitlines()
    assert not re.findall(rf"^x\S* .* {cell}$", deck, re.M)
    for part in ("a", "s", "c", "d0", "d1"):
        got = re.findall(rf"^xf{part} \S+ \S+ \S+ 0 {template.tile_footer(cell)}$", deck, re.M)
        assert len(got) == 1, f"part {part}: {len(got)} tile footers"
    body = template.RATED_TILE.read_text().split(f".subckt {template.tile_footer(cell)} ")[1]
    got = re.findall(rf"^x\d+ \S+ \S+ \S+ \S+ {cell}$", body.split(".ends")[0], re.M)
    assert len(got) == k, f"{len(got)} slices in {template.tile_footer(cell)}"
