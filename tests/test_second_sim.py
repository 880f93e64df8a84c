from pathlib import Path

import pytest

from tesmo.study import footsize, ioff
from tesmo.char.libread import read
from tesmo.spice import CORNERS, cdl_to_spice, run

REPO = Path(__file__).resolve().parent.parent
LIB = REPO / "lib"
VIEWS = {"typ": "tesmo_typ_1p20V_25C", "slow": "tesmo_slow_1p08V_125C"}


def view(corner: str, mode: str):
    name = VIEWS[corner] + ("" if mode == "active" else "_sleep")
    return read(LIB / f"{name}.lib")


@pytest.fixture(scope="module", params=["typ", "slow"])
def device(request, tmp_path_factory):
    """Ioff per um of sg13_hv_nmos at the footer's L (the Ioff(L) bench)."""
    f = footsize.FLAVOURS["hv"]
    rows = ioff.run_corner(request.param, tmp_path_factory.mktemp(f"ioff_{request.param}"),
                           None, (0.13,), (f.l_um,))
    hv = next(r for r in rows if r.flavour == "hv")
    return request.param, hv.ioff, f.ng * f.finger_w


def test_footer_sleep_figure_by_hand(device):
    """sleep view of tesmo_foot1_hv = W x Ioff x VDD (the footer off at VGND = VDD)
    plus the footer's own VDD power in sleep (its driver, from the active view)."""
    corner, ioff_per_um, width = device
    vdd = CORNERS[corner].vdd
    off = width * ioff_per_um * vdd * 1e12
    driver = view(corner, "active").leakage("tesmo_foot1_hv", {"SLEEP": 1})
    got = view(corner, "sleep").leakage("tesmo_foot1_hv", {"SLEEP": 1})
    assert 0.85 <= got / (off + driver) <= 1.15, f"{got:.4g} pW vs hand {off + driver:.4g} pW"
    assert driver < 0.5 * off, "the off current, not the driver, must carry the sleep figure"
    # the active entry is the footer with SLEEP = 0: a swapped mode lands far from the hand figure
    active = view(corner, "active").leakage("tesmo_foot1_hv", {"SLEEP": 0})
    assert active < 0.5 * (off + driver)


BYPASS = """* tesmo_rbuf_4 at schematic level, VGND held at VDD: current that leaves by VSS and A
{header}.include rbuf.spice
vdd VDD 0 {{vdd}}
vgnd VGND 0 {{vdd}}
vss VSS 0 0
va A 0 0
x1 A X VDD VSS VGND tesmo_rbuf_4
.control
op
let out0 = i(vss) + i(va)
print out0
alter va dc = {vdd}
op
let out1 = i(vss)
print out1
.endc
.end
"""


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_rbuf_sleep_entry_second_simulation(corner, tmp_path):
    """The sleep view's tesmo_rbuf_4 entries (all sources' power, extracted, VGND at
    VDD) against the schematic with the bypass read as the currents that leave the
    cell by VSS and A: with A = 0 every source but A is at VDD, so that current
    times VDD is the power; with A = 1 all that enters the cell from its sources
    leaves by VSS."""
    c = CORNERS[corner]
    (tmp_path / "rbuf.spice").write_text(
        cdl_to_spice((REPO / "slices" / "tesmo_rbuf_4" / "tesmo_rbuf_4.cdl").read_text()))
    fig = run(BYPASS.format(header=c.header(), vdd=c.vdd), tmp_path, ["out0", "out1"])
    bench = {0: fig["out0"] * c.vdd * 1e12, 1: fig["out1"] * c.vdd * 1e12}
    sleep = view(corner, "sleep")
    got = {s: sleep.leakage("tesmo_rbuf_4", {"A": s}) for s in (0, 1)}
    for s in (0, 1):
        assert 0.7 <= got[s] / bench[s] <= 1.4, f"A = {s}: view {got[s]:.4g} pW vs bench {bench[s]:.4g} pW"
    assert (got[0] > got[1]) == (bench[0] > bench[1])
    assert abs(got[0] - got[1]) > 0.3 * max(got.values())
    active = view(corner, "active").leakage("tesmo_rbuf_4", {"A": 0})
    assert active > 3 * got[0], "the sleep view must not carry the active figure"
