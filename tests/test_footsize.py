"""tesmo.footsize: the W chooser, the row checks, the CDL rewrite, the bench, and one
point of the sizing run against a hand calculation (bounce = Ipeak * Ron / W)."""
import math

import pytest

from tesmo import footsize, ioff
from tesmo.footsize import Row, SizeError
from tesmo.spice import SpiceError

LIMIT = 0.054  # 5% of 1.08 V


def row(ng, bounce, fw=1.78):
    return Row(ng, round(ng * fw, 4), bounce, bounce / 2, 1e-4 * ng, 1e-4, 2e-10)


def sweep():
    return [row(4, 0.40), row(17, 0.206), row(68, 0.0708), row(96, 0.0523), row(136, 0.038)]


def test_choose_met_within_bound():
    r, met = footsize.choose(sweep(), LIMIT, max_ng=136)
    assert (r.ng, met) == (96, True)


def test_choose_miss_takes_widest_that_fits():
    r, met = footsize.choose(sweep(), LIMIT, max_ng=17)
    assert (r.ng, met) == (17, False)


def test_choose_just_past_limit():
    at = [row(4, 0.40), row(17, LIMIT)]
    assert footsize.choose(at, LIMIT, max_ng=17) == (at[1], True)
    past = [row(4, 0.40), row(17, LIMIT + 1e-6)]
    assert footsize.choose(past, LIMIT, max_ng=17) == (past[1], False)


def test_choose_order_free():
    t = sweep()
    assert footsize.choose(t, LIMIT, 136) == footsize.choose(t[::-1], LIMIT, 136)


@pytest.mark.parametrize("bad", [
    [], None, [None],
    [row(4, float("nan"))],
    [row(4, 0.4), row(4, 0.3)],                    # repeated width
    [row(4, 0.2), row(17, 0.3)],                   # a wider footer bounces more
    [Row(4, 7.12, 0.4, 0.2, 0.0, 1e-4, 2e-10)],    # no current
    [Row(4, 7.12, 0.4, 0.2, 1e-4, 1e-4, None)],
])
def test_bad_rows_fail(bad):
    with pytest.raises(SizeError):
        footsize.choose(bad, LIMIT, max_ng=17)


def test_no_width_fits_fails():
    with pytest.raises(SizeError):
        footsize.choose(sweep(), LIMIT, max_ng=2)


def test_bad_limit_fails():
    with pytest.raises(SizeError):
        footsize.choose(sweep(), 0.0, max_ng=17)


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
    with pytest.raises(SizeError):
        footsize.cdl_to_spice(bad)


def test_deck_filled():
    text = footsize.deck("slow", "hv", ngs=(1, 17))
    assert "@" not in text
    assert ".lib cornerMOSlv.lib mos_ss" in text and ".lib cornerMOShv.lib mos_ss" in text
    assert ".temp 125" in text and "vdd=1.08" in text
    assert "sg13_hv_nmos w={ngf*fw} l={lf}" in text and "lf=450n" in text and "fw=1780n" in text
    assert "foreach n 1 17" in text
    lv = footsize.deck("typ", "lv", ngs=(30,))
    assert "sg13_lv_nmos w={ngf*fw}" in lv and "lf=130n" in lv and "fw=2310n" in lv


def test_missing_figure_fails(tmp_path, monkeypatch):
    def fake_run(deck, run_dir, expect):
        from tesmo.spice import parse_figures
        return parse_figures("vpkf_n17 = 0.2\n", expect)   # the rest never printed
    monkeypatch.setattr(footsize, "run", fake_run)
    with pytest.raises(SpiceError):
        footsize.run_corner("slow", tmp_path, "hv", ngs=(17,))


def test_garbled_figure_fails(tmp_path, monkeypatch):
    def fake_run(deck, run_dir, expect):
        from tesmo.spice import parse_figures
        text = "".join(f"{k} = 1e-3\n" for k in expect).replace("vpkf_n17 = 1e-3", "vpkf_n17 = nan")
        return parse_figures(text, expect)
    monkeypatch.setattr(footsize, "run", fake_run)
    with pytest.raises(SpiceError):
        footsize.run_corner("slow", tmp_path, "hv", ngs=(17,))


def test_hand_check_slow(tmp_path):
    """At the chosen hv W, slow: the peak VGND is the peak footer current times the
    footer's on-resistance (the Ioff(L) bench's Ron at Vds = 50 mV), within 25%."""
    f = footsize.FLAVOURS["hv"]
    rows, twin = footsize.run_corner("slow", tmp_path / "size", "hv", ngs=(f.max_ng,))
    r = rows[0]
    ron = {x.l_um: x.ron for x in ioff.run_corner("slow", tmp_path / "ron", lv=(0.13,), hv=(0.45,))
           if x.flavour == "hv"}[0.45]
    hand = r.ipk * ron / r.w_um
    assert 0.8 <= r.vpk_fall / hand <= 1.25, f"{r.vpk_fall:.4g} V vs hand {hand:.4g} V"
    assert r.vpk_fall > r.vpk_rise          # X falling is the tile's worst event
    assert twin.ipk > r.ipk and twin.tdf < r.tdf
    assert math.isfinite(twin.ipk)


@pytest.mark.parametrize("flavour", sorted(footsize.FLAVOURS))
def test_flavour_is_the_drawn_footer(flavour):
    """The sizing sweeps the finger that is drawn, and max_ng is what the cell holds."""
    from tesmo import build, template
    f = footsize.FLAVOURS[flavour]
    mod = build.load_layout(footsize.REPO / "slices" / f"tesmo_foot1_{flavour}" / "layout.py")
    assert round(mod.FOOT_Y[1] - mod.FOOT_Y[0], 3) == f.finger_w
    assert mod.FOOT_NG == f.max_ng
    t = template.load()
    assert t.cell(mod.CELL)["width_sites"] <= footsize.MAX_SITES
