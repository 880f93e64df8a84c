"""tesmo.study.ioff: the L chooser, the bench, and the DR7 second-simulation check."""
import pytest

from tesmo.study import ioff
from tesmo.study.ioff import Row


def rows(*spec):
    return [Row("lv", l, i, r) for l, i, r in spec]


def test_choose_least_product():
    # products: 0.13 -> 30, 0.25 -> 20, 0.5 -> 40 (pA/um * ohm*um)
    t = rows((0.13, 30e-12, 1.0), (0.25, 10e-12, 2.0), (0.5, 10e-12, 4.0))
    assert ioff.choose_l(t) == 0.25


def test_choose_order_free():
    t = rows((0.13, 26e-12, 730.0), (0.5, 243e-12, 1718.0), (0.18, 52e-12, 835.0))
    assert ioff.choose_l(t) == ioff.choose_l(t[::-1]) == 0.13


def test_choose_just_past_tie():
    tie = rows((0.13, 20e-12, 1000.0), (0.25, 10e-12, 2000.0))
    assert ioff.choose_l(tie) == ioff.choose_l(tie[::-1]) == 0.13  # exact tie: shorter L
    past = rows((0.13, 20e-12, 1000.0), (0.25, 10e-12, 1999.99))
    assert ioff.choose_l(past) == ioff.choose_l(past[::-1]) == 0.25


@pytest.mark.parametrize("bad", [
    [], None, [None], rows((0.13, float("nan"), 700.0)), rows((0.13, 26e-12, 0.0)),
    [Row("lv", 0.13, None, 700.0)], rows((0.13, 26e-12, 700.0), (0.13, 20e-12, 700.0)),
])
def test_choose_bad_input_fails(bad):
    with pytest.raises(ValueError):
        ioff.choose_l(bad)


def hv(*spec):
    return [Row("hv", l, i, r) for l, i, r in spec]


# products (pA/um * ohm*um)
UNEQ_045 = hv((0.45, 10e-12, 1.0), (0.6, 10e-12, 2.0))  # 0.45 least (10 vs 20)
UNEQ_060 = hv((0.45, 10e-12, 2.0), (0.6, 10e-12, 1.0))  # 0.6 least (20 vs 10)


def test_flavour_corners_agree():
    got = ioff.choose_flavour({"typ": UNEQ_060, "slow": UNEQ_060}, "hv")
    assert got == (0.6, {"typ": 0.6, "slow": 0.6})


@pytest.mark.parametrize("typ, slow, want", [
    (UNEQ_045, UNEQ_060, 0.6),    # typ 0.45, slow 0.6: slow decides
    (UNEQ_060, UNEQ_045, 0.45),   # typ 0.6, slow 0.45: slow decides
])
def test_flavour_slow_decides_both_orders(typ, slow, want):
    l, per = ioff.choose_flavour({"typ": typ, "slow": slow}, "hv")
    assert l == want == per["slow"] and per["typ"] != want
    l2, _ = ioff.choose_flavour({"slow": slow, "typ": typ}, "hv")   # dict order is no matter
    assert l2 == want


def test_flavour_tie_at_slow_goes_shorter():
    tie = hv((0.45, 10e-12, 2.0), (0.6, 20e-12, 1.0))           # 20 and 20 at slow
    l, per = ioff.choose_flavour({"typ": UNEQ_060, "slow": tie}, "hv")
    assert (l, per["typ"]) == (0.45, 0.6)
    l, _ = ioff.choose_flavour({"typ": UNEQ_060, "slow": tie[::-1]}, "hv")
    assert l == 0.45


def test_flavour_picks_its_own_rows():
    mixed = UNEQ_060 + rows((0.13, 1e-12, 1.0), (0.5, 1e-12, 0.5))
    assert ioff.choose_flavour({"typ": mixed, "slow": mixed}, "hv")[0] == 0.6
    assert ioff.choose_flavour({"typ": mixed, "slow": mixed}, "lv")[0] == 0.5


@pytest.mark.parametrize("results", [
    {},                                              # nothing
    {"typ": UNEQ_060},                               # no slow to decide by
    {"typ": UNEQ_060, "slow": None},                 # slow missing
    {"typ": UNEQ_060, "slow": []},                   # slow empty
    {"typ": UNEQ_060, "slow": rows((0.13, 1e-12, 1.0))},   # no hv row at slow
    {"typ": [None], "slow": UNEQ_060},               # a missing row at typ
    {"typ": UNEQ_060, "slow": hv((0.45, float("nan"), 1.0), (0.6, 1e-12, 1.0))},
])
def test_flavour_missing_input_fails(results):
    with pytest.raises(ValueError):
        ioff.choose_flavour(results, "hv")


def test_deck_filled():
    text = ioff.deck("slow")
    assert "@" not in text
    assert ".lib cornerMOSlv.lib mos_ss" in text and ".lib cornerMOShv.lib mos_ss" in text
    assert ".temp 125" in text and "vdd=1.08" in text


# DR7 figures: W = 1 um, Vgs = 0, Vds = 1.2 V, tt, 27 C (A per um).
DR7 = {("lv", 0.13): 26e-12, ("lv", 0.5): 243e-12, ("hv", 0.45): 0.04e-12}


@pytest.fixture(scope="module")
def tt27(tmp_path_factory):
    got = ioff.run_corner("typ", tmp_path_factory.mktemp("dr7"), temp=27,
                          lv=(0.13, 0.5), hv=(0.45,))
    return {(r.flavour, r.l_um): r.ioff for r in got}


@pytest.mark.parametrize("key", sorted(DR7))
def test_dr7_second_simulation(tt27, key):
    ratio = tt27[key] / DR7[key]
    assert 1 / 1.5 <= ratio <= 1.5, f"{key}: {tt27[key]:.4g} A vs DR7 {DR7[key]:.4g} A"


def test_main_writes_table(tmp_path, monkeypatch):
    monkeypatch.setattr(ioff, "BUILD", tmp_path)
    assert ioff.main() == 0
    md = (tmp_path / "ioff_l.md").read_text()
    assert "chosen lv L at typ" in md and "| hv | 0.45 |" in md and "| hv | 0.6 |" in md
    assert "chosen lv L: 0.13 um" in md
    assert "chosen hv L: 0.6 um (slow decides)" in md   # typ's least is 0.65 um


def test_main_cannot_run(tmp_path, monkeypatch):
    monkeypatch.setattr(ioff, "BUILD", tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert ioff.main() == 2
