"""tesmo.ioff: the L chooser, the bench, and the DR7 second-simulation check."""
import pytest

from tesmo import ioff
from tesmo.ioff import Row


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
    assert "chosen lv L at typ" in md and "| hv | 0.45 |" in md


def test_main_cannot_run(tmp_path, monkeypatch):
    monkeypatch.setattr(ioff, "BUILD", tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert ioff.main() == 2
