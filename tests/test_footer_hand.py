"""The hv footer bench at slow against a hand calculation and a second simulation, one
point each (Plain footers, Second look at each figure). Each band catches a factor of
2, and the ratio's two input states are compared one by one, so that swapped states
fail."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from tesmo import paths, template
from tesmo.study import footsize, ioff
from tesmo.spice import CORNERS

pytestmark = pytest.mark.simulation

CORNER = "slow"   # the budget's corner, where the bounce and the worst ratio are


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("footer_hand")
    f = footsize.FLAVOURS["hv"]
    k = template.load().cell("tesmo_foot1_hv")["tile_footer_slices"]
    with ThreadPoolExecutor(max_workers=3) as pool:
        bench = pool.submit(footsize.run_bench, "hv", CORNER, tmp / "bench")
        size = pool.submit(footsize.run_corner, CORNER, tmp / "size", "hv", (k - 1, k))
        dev = pool.submit(ioff.run_corner, CORNER, tmp / "ioff", None, (0.13,), (f.l_um,))
        rows, twin = size.result()
        hv = next(r for r in dev.result() if r.flavour == "hv")
        return {"k": k, "w": k * f.ng * f.finger_w, "fig": bench.result(),
                "rows": {r.k: r for r in rows}, "twin": twin, "dev": hv}


def irated():
    """The rated current the bench forces in (the .param irated of its include, mA)."""
    text = template.RATED_TILE.read_text()
    for line in text.splitlines():
        if line.startswith(".param irated="):
            return float(line.split("=")[1].split()[0].rstrip("m")) * 1e-3
    raise AssertionError(f"no .param irated in {template.RATED_TILE}")


def test_on_drop_by_hand(runs):
    """on-drop = I x Ron / (k W), Ron from the Ioff(L) bench at Vds = 50 mV."""
    hand = irated() * runs["dev"].ron / runs["w"]
    got = runs["fig"]["on_drop_mv"] * 1e-3
    assert 0.8 <= got / hand <= 1.25, f"{got:.4g} V vs hand {hand:.4g} V"


def test_off_current_by_hand(runs):
    """off current of the k slices at VGND = VDD = k W x Ioff per um."""
    hand = runs["w"] * runs["dev"].ioff
    got = runs["fig"]["ioff_pa"] * 1e-12
    assert 0.8 <= got / hand <= 1.25, f"{got:.4g} A vs hand {hand:.4g} A"
    share = runs["fig"]["ioff_pa"] / (4 * runs["fig"]["twin_pa"])
    assert runs["fig"]["ioff_share"] == pytest.approx(share, rel=1e-3)


def test_rated_current_is_the_sizing_peak(runs):
    """The bench's rated current is the peak footer current of the rated tile on k
    slices at slow (the sizing run)."""
    assert irated() == pytest.approx(runs["rows"][runs["k"]].ipk, rel=0.02)


def test_bounce_second_simulation_and_hand(runs):
    r = runs["rows"][runs["k"]]
    got = runs["fig"]["bounce_mv"] * 1e-3
    assert 0.9 <= got / r.bounce <= 1.1, f"bench {got:.4g} V vs sizing {r.bounce:.4g} V"
    hand = r.ipk * runs["dev"].ron / runs["w"]        # peak current through the footer's Ron
    assert 0.75 <= got / hand <= 1.33, f"bench {got:.4g} V vs hand {hand:.4g} V"
    assert runs["fig"]["bounce_pct"] == pytest.approx(100 * got / CORNERS[CORNER].vdd, rel=1e-3)


def test_tile_ratio_second_simulation(runs):
    r, fig = runs["rows"][runs["k"]], runs["fig"]
    assert 0.9 <= fig["tile_ratio0"] / r.rat0 <= 1.1, (fig["tile_ratio0"], r.rat0)
    assert 0.9 <= fig["tile_ratio1"] / r.rat1 <= 1.1, (fig["tile_ratio1"], r.rat1)
    assert fig["tile_ratio"] == pytest.approx((fig["tile_ratio0"] + fig["tile_ratio1"]) / 2, rel=1e-3)
    assert fig["tile_ratio_worst"] == max(fig["tile_ratio0"], fig["tile_ratio1"])


def test_k_is_the_least_count(runs):
    """k slices hold the bounce budget at slow, k - 1 do not."""
    limit = footsize.BUDGET * CORNERS[CORNER].vdd
    k = runs["k"]
    assert runs["rows"][k].bounce <= limit < runs["rows"][k - 1].bounce
