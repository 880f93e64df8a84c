import re
import shutil
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tesmo import template
from tesmo.study import footsize
from tesmo.char import libread, sumcheck
from tesmo.char.sumcheck import KS, MODES, STATES, Row, SumCheckError
from tesmo.spice import CORNERS, SpiceError

pytestmark = pytest.mark.simulation

CASES = Path(__file__).parent / "cases" / "sumcheck"

# the case views' sums at slow, pW: 4 x tesmo_rbuf_4 + k x tesmo_foot1_hv
SUMS = {
    "hv8/slow/active/a0": 4 * 1912.4 + 8 * 45.6,
    "hv8/slow/active/a1": 4 * 887.6 + 8 * 45.6,
    "hv4/slow/active/a0": 4 * 1912.4 + 4 * 45.6,
    "hv4/slow/active/a1": 4 * 887.6 + 4 * 45.6,
    "hv8/slow/sleep/a0": 4 * 6.3 + 8 * 87.1,
    "hv8/slow/sleep/a1": 4 * 0.9 + 8 * 87.1,
    "hv4/slow/sleep/a0": 4 * 6.3 + 4 * 87.1,
    "hv4/slow/sleep/a1": 4 * 0.9 + 4 * 87.1,
}


def views():
    return {("slow", "active"): libread.read(CASES / "active_slow.lib"),
            ("slow", "sleep"): libread.read(CASES / "sleep_slow.lib")}


def bench(sums, ratio=1.02, off=None):
    """Tile bench figures at slow for which sum / bench = ratio, or off[key] for a key."""
    off = off or {}
    fig = {}
    for k in KS:
        for m in MODES:
            for s in STATES:
                key = sumcheck.key(k, "slow", m, s)
                fig[sumcheck.figure(k, m, s)] = sums[key] / off.get(key, ratio)
        for s in STATES:
            fig[sumcheck.vgnd_figure(k, s)] = 0.95
    return {"slow": fig}


# sums and the rule

def test_tile_sums_read_each_view_and_state():
    sums = sumcheck.tile_sums(views(), ["slow"])
    assert sums.keys() == SUMS.keys()
    for key, want in SUMS.items():
        assert sums[key] == pytest.approx(want, rel=1e-12), key


@pytest.mark.parametrize("total, holds", [(110.5, False), (109.5, True),
                                          (89.5, False), (90.5, True)])
def test_ten_percent(total, holds):
    row = Row(8, "slow", "sleep", 0, total, 100.0)
    assert row.holds is holds
    text, code = sumcheck.judge([row], {})
    assert code == (0 if holds else 1)
    assert ("| MISS |" in text) is not holds


def test_error_sign():
    assert Row(8, "slow", "sleep", 0, 110.5, 100.0).error == pytest.approx(0.105)
    assert Row(8, "slow", "sleep", 0, 89.5, 100.0).error == pytest.approx(-0.105)
    assert [sumcheck.percent(e) for e in (0.105, -0.105, -1e-5)] == ["+10.5", "-10.5", "0.0"]


def test_rows_from_figures():
    sums = sumcheck.tile_sums(views(), ["slow"])
    rows = sumcheck.make_rows(sums, bench(sums))
    assert len(rows) == 8 and all(r.holds for r in rows)
    row = next(r for r in rows if r.key == "hv4/slow/sleep/a1")
    assert row.sum_pw == pytest.approx(SUMS["hv4/slow/sleep/a1"])
    assert row.bench_pw == pytest.approx(SUMS["hv4/slow/sleep/a1"] / 1.02)


@pytest.mark.parametrize("value", [None, 0.0, -5.0, float("nan")])
def test_rows_refuse_a_bad_figure(value):
    sums = sumcheck.tile_sums(views(), ["slow"])
    fig = bench(sums)
    name = sumcheck.figure(8, "sleep", 1)
    if value is None:
        del fig["slow"][name]
    else:
        fig["slow"][name] = value
    with pytest.raises(SumCheckError, match=name):
        sumcheck.make_rows(sums, fig)


# pending rows

def rows_with(off):
    sums = sumcheck.tile_sums(views(), ["slow"])
    return sumcheck.make_rows(sums, bench(sums, off=off))


def test_listed_miss_exits_0():
    rows = rows_with({"hv8/slow/sleep/a0": 1.2})
    text, code = sumcheck.judge(rows, {"hv8/slow/sleep/a0": "the footers' off current"})
    assert code == 0, text
    assert "| listed miss: the footers' off current |" in text
    assert "1 listed misses, 0 misses" in text


def test_listed_row_that_holds_exits_1():
    text, code = sumcheck.judge(rows_with({}), {"hv8/slow/sleep/a0": "a reason"})
    assert code == 1
    assert "sumcheck:hv8/slow/sleep/a0 is listed in the pending file but holds: remove the row" in text


def test_unlisted_miss_exits_1():
    text, code = sumcheck.judge(rows_with({"hv4/slow/active/a1": 0.88}), {})
    assert code == 1
    assert "sumcheck:hv4/slow/active/a1: sum" in text and "-12.0%: MISS" in text


@pytest.mark.parametrize("first", [True, False])
def test_miss_found_in_either_order(first):
    rows = rows_with({"hv8/slow/active/a0": 1.15})
    rows = rows if first else rows[::-1]
    assert rows[0 if first else -1].key == "hv8/slow/active/a0"
    assert sumcheck.judge(rows, {})[1] == 1


@pytest.mark.parametrize("listed", ["hv9/slow/sleep/a0", "hv8/nokit/sleep/a0",
                                    "hv8/slow/drowsy/a0", "hv8/slow/sleep/a2"])
def test_listed_key_of_no_row_exits_1(listed):
    text, code = sumcheck.judge(rows_with({}), {listed: "a reason"})
    assert code == 1
    assert f"sumcheck:{listed} is listed in the pending file but names no row" in text


def test_listed_key_of_a_corner_not_run_is_kept():
    text, code = sumcheck.judge(rows_with({}), {"hv8/typ/sleep/a0": "a reason"})
    assert code == 0, text


def test_read_pending():
    assert sumcheck.read_pending(CASES / "pending") == {
        "hv8/slow/sleep/a0": "the footers' off current at VGND = VDD is above the tile's",
        "hv4/typ/active/a1": "the gated slices' share of the footer differs from the tile's",
    }
    assert sumcheck.read_pending(CASES / "pending_empty") == {}


@pytest.mark.parametrize("name, message", [("pending_no_reason", "has no reason"),
                                           ("pending_twice", "listed twice"),
                                           ("no_such_pending", "No such file")])
def test_read_pending_refuses(name, message):
    with pytest.raises(SumCheckError, match=message):
        sumcheck.read_pending(CASES / name)


# main

def lib_dir(tmp_path, sleep="sleep_slow.lib", active="active_slow.lib"):
    path = tmp_path / "lib"
    path.mkdir()
    if active:
        shutil.copy(CASES / active, sumcheck.view_path(path, "slow", "active"))
    if sleep:
        shutil.copy(CASES / sleep, sumcheck.view_path(path, "slow", "sleep"))
    return path


@pytest.fixture
def no_bench(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("the bench must not run when a view can't be read")
    monkeypatch.setattr(sumcheck, "run_bench", refuse)


def main(tmp_path, lib, pending=CASES / "pending_empty", corner="slow"):
    return sumcheck.main(["--corner", corner, "--lib-dir", str(lib), "--pending", str(pending),
                          "--run-dir", str(tmp_path / "run")])


def test_view_names():
    assert sumcheck.view_path("build/liberty", "typ", "active").name == "tesmo_typ_1p20V_25C.lib"
    assert sumcheck.view_path("build/liberty", "slow", "sleep").name == "tesmo_slow_1p08V_125C_sleep.lib"


@pytest.mark.parametrize("sleep, active, message", [
    (None, "active_slow.lib", "no sleep view for slow"),
    ("sleep_slow.lib", None, "no active view for slow"),
    ("sleep_nofoot.lib", "active_slow.lib", "no cell tesmo_foot1_hv"),
    ("sleep_unclosed.lib", "active_slow.lib", "is not closed"),
    ("sleep_notanumber.lib", "active_slow.lib", "'0.00x63' is not a number"),
])
def test_main_exits_2_on_views(tmp_path, capsys, no_bench, sleep, active, message):
    assert main(tmp_path, lib_dir(tmp_path, sleep, active)) == 2
    assert message in capsys.readouterr().err


def test_main_exits_2_on_a_view_of_another_corner(tmp_path, capsys, no_bench):
    lib = tmp_path / "lib"
    lib.mkdir()
    shutil.copy(CASES / "active_slow.lib", sumcheck.view_path(lib, "typ", "active"))
    shutil.copy(CASES / "sleep_slow.lib", sumcheck.view_path(lib, "typ", "sleep"))
    assert main(tmp_path, lib, corner="typ") == 2
    assert "nom_voltage 1.08, the typ corner's is 1.2" in capsys.readouterr().err


def test_main_exits_2_on_unknown_corner(tmp_path, capsys, no_bench):
    assert main(tmp_path, lib_dir(tmp_path), corner="slow,nokit") == 2
    assert "unknown corner nokit" in capsys.readouterr().err


def test_main_exits_2_on_garbled_pending(tmp_path, capsys, no_bench):
    assert main(tmp_path, lib_dir(tmp_path), pending=CASES / "pending_no_reason") == 2
    assert "has no reason" in capsys.readouterr().err


def test_main_exits_2_without_netlist(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sumcheck, "EXTRACTED", tmp_path / "extracted")
    assert main(tmp_path, lib_dir(tmp_path)) == 2
    assert "run `signoff extract signoff/tesmo.toml`" in capsys.readouterr().err


def test_main_exits_2_on_ngspice_failure(tmp_path, capsys, monkeypatch):
    def fail(corner, run_dir):
        raise SpiceError("ngspice exited 1")
    monkeypatch.setattr(sumcheck, "run_bench", fail)
    assert main(tmp_path, lib_dir(tmp_path)) == 2
    assert "ngspice exited 1" in capsys.readouterr().err


@pytest.mark.parametrize("off, code, says", [
    ({}, 1, "holds: remove the row"),
    ({"hv8/slow/sleep/a0": 1.2}, 0, "listed miss: the footers' off current"),
    ({"hv8/slow/sleep/a0": 1.2, "hv4/slow/sleep/a0": 1.2}, 1, "+20.0%: MISS"),
])
def test_main_with_pending(tmp_path, capsys, monkeypatch, off, code, says):
    """The case pending file lists hv8/slow/sleep/a0 and a typ row, which is not run."""
    sums = sumcheck.tile_sums(views(), ["slow"])
    monkeypatch.setattr(sumcheck, "run_bench",
                        lambda corner, run_dir: bench(sums, off=off)[corner])
    assert main(tmp_path, lib_dir(tmp_path), pending=CASES / "pending") == code
    out = capsys.readouterr().out
    assert says in out
    assert "sleeping tiles' VGND: slow hv8 A = 0 0.95 V" in out
    assert (tmp_path / "run" / "sumcheck.md").read_text().endswith(out)


# the tile deck

TILE = re.compile(r"^(xb|xf)_(k\d+_\w+_a\d)(?:_\d+)? (.*)$")


def test_deck_holds_eight_tiles():
    text = sumcheck.deck("slow")
    assert "\n@HEADER@" not in text
    assert CORNERS["slow"].header() in text
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    seen = {}
    for line in lines:
        m = TILE.match(line)
        if m:
            seen.setdefault(m.group(2), []).append((m.group(1), m.group(3)))
    tiles = [f"k{k}_{m}_a{s}" for k in KS for m in MODES for s in STATES]
    assert sorted(seen) == sorted(tiles)
    rated = template.tile_footer(sumcheck.FOOTER)
    slices = template.tile_footer_slices(template.load(), sumcheck.FOOTER)
    for k in KS:
        for m in MODES:
            for s in STATES:
                t = f"k{k}_{m}_a{s}"
                feet = []
                for kind, rest in seen[t]:
                    if kind == "xf" and rest.endswith(f" {rated}"):
                        feet += [rest.removesuffix(rated) + sumcheck.FOOTER] * slices
                    elif kind == "xf":
                        feet.append(rest)
                gated = [rest for kind, rest in seen[t] if kind == "xb"]
                assert feet == [f"SLEEP_{t} VGND_{t} VDD_{t} 0 tesmo_foot1_hv"] * k
                assert [g.split()[0] for g in gated] == [f"A_{t}"] * 4
                assert all(g.endswith(f" VDD_{t} 0 VGND_{t} tesmo_rbuf_4") for g in gated)
                assert f"Vdd_{t} VDD_{t} 0 {{vdd}}" in lines
                assert f"Va_{t} A_{t} 0 {'{vdd}' if s else '0'}" in lines
                assert f"Vsl_{t} SLEEP_{t} 0 {'{vdd}' if m == 'sleep' else '0'}" in lines


@pytest.mark.parametrize("vgnd, ok", [(1.08, True), (1.0801, False), (0.0, False)])
def test_bench_vgnd_limits(tmp_path, monkeypatch, vgnd, ok):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    for name in (sumcheck.GATED, sumcheck.FOOTER):
        (extracted / f"{name}.spice").write_text(f"* stand-in for {name}\n")

    def fake_run(deck, run_dir, expect):
        return {n: vgnd if n.endswith("_vgnd_v") else 100.0 for n in expect}

    monkeypatch.setattr(sumcheck, "run", fake_run)
    if ok:
        assert sumcheck.run_bench("slow", tmp_path / "run", extracted)["tile_k4_sleep_a1_vgnd_v"] == vgnd
    else:
        with pytest.raises(SpiceError, match="outside 0 to vdd"):
            sumcheck.run_bench("slow", tmp_path / "run", extracted)


# one real run

def test_tile_bench_second_simulation():
    """The tile bench on the extracted netlists at slow against benches/foot_hv.sp at
    schematic level: the sleeping tile on 8 slices, A = 0 and A = 1."""
    for name in (sumcheck.GATED, sumcheck.FOOTER):
        path = sumcheck.EXTRACTED / f"{name}.spice"
        assert path.is_file(), f"{path} missing: run `signoff extract signoff/tesmo.toml` first"
    sumcheck.BUILD.mkdir(parents=True, exist_ok=True)
    run_dir = Path(tempfile.mkdtemp(prefix="test_slow_", dir=sumcheck.BUILD))
    with ThreadPoolExecutor(max_workers=2) as pool:
        tile = pool.submit(sumcheck.run_bench, "slow", run_dir / "tile")
        foot = pool.submit(footsize.run_bench, "hv", "slow", run_dir / "foot_hv")
        fig, ref = tile.result(), foot.result()
    vdd = CORNERS["slow"].vdd
    got = [fig[f"tile_k8_sleep_a{s}_pw"] for s in STATES]
    want = [vdd * ref[f"tile{s}_pa"] for s in STATES]
    for s in STATES:
        assert abs(got[s] / want[s] - 1) <= 0.25, f"A = {s}: {got[s]:.4g} pW vs {want[s]:.4g} pW"
    # the states differ and in the same direction in both runs, so a swap fails
    assert abs(got[0] - got[1]) > 0.01 * got[0] and abs(want[0] - want[1]) > 0.01 * want[0]
    assert 0.5 <= (got[0] - got[1]) / (want[0] - want[1]) <= 2, (got, want)
    for s in STATES:
        assert fig[f"tile_k4_sleep_a{s}_pw"] < fig[f"tile_k8_sleep_a{s}_pw"]
        assert 0 < fig[f"tile_k8_sleep_a{s}_vgnd_v"] < vdd
    shutil.rmtree(run_dir)
