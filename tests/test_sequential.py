"""The latch's constraint search, its leakage states and its Liberty groups, on
made-up criteria and figures whose limits are known."""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from tesmo.char import cells, libread, liberty, measure, sequential
from tesmo.char.sequential import GLITCH, PUSH_OUT, Point, Search
from tesmo.spice import CORNERS, SpiceError

CASES = Path(__file__).parent / "cases" / "char"
LATCH = cells.cell("tesmo_cfglat_1")
TAU_NS = 0.02
DELAY_NS = 0.15


@pytest.fixture(autouse=True)
def fixture_lines(monkeypatch):
    lines = lambda name: cells.fixture(name, CASES / "fixture.toml")
    monkeypatch.setattr(measure, "fixture", lines)
    monkeypatch.setattr(sequential, "fixture", lines)


def knee(point: Point) -> float:
    """The made-up limit of each point, different for each."""
    return (0.13 if point.kind == "setup" else -0.08) + 0.01 * point.slew + \
        (0.02 if point.edge == "fall" else 0.0)


class Latch:
    """Stands in for ngspice on constraint decks: the push-out and the glitch grow
    as exp(-(offset - knee) / TAU_NS), so that the criterion is zero at the knee."""

    def __init__(self, spoil=None):
        self.runs = 0
        self.spoil = spoil or {}

    def __call__(self, deck, run_dir, expect=()):
        self.runs += 1
        figures = {}
        for name, kind, slew, edge, offset in re.findall(
                r"^\* trial (\S+) (\S+) (\d+) (\S+) (\S+)$", deck, re.M):
            point, offset = Point(kind, int(slew), edge), float(offset)
            grow = math.exp(-(offset - knee(point)) / TAU_NS)
            if kind == "setup":
                value = DELAY_NS * 1e-9 * (1 + PUSH_OUT * grow)
            else:
                value = GLITCH * grow
            figures[f"m_{name}"] = self.spoil.get((point, round(offset, 6)), value)
        assert sorted(figures) == sorted(expect)
        return figures


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_search_finds_each_limit(kind, tmp_path):
    runner = Latch()
    limits = sequential.search(kind, LATCH, "typ", tmp_path, CASES, runner)
    assert set(limits) == set(sequential.points(kind))
    for point, value in limits.items():
        assert value * 1e9 == pytest.approx(knee(point), abs=0.5e-3), point
    assert runner.runs <= sequential.RUNS


def test_search_keeps_to_its_run_count(tmp_path, monkeypatch):
    monkeypatch.setattr(sequential, "RESOLUTION_NS", 1e-9)
    runner = Latch()
    sequential.search("setup", LATCH, "typ", tmp_path, CASES, runner)
    assert runner.runs == sequential.RUNS


def test_bracket_that_does_not_straddle_fails(tmp_path):
    point = Point("hold", 0, "rise")
    met, missed = sequential.first_bracket(point)
    # the missed end meets the criterion too: no limit inside the bracket
    runner = Latch({(point, round(missed, 6)): 0.0})
    with pytest.raises(SpiceError, match="does not straddle"):
        sequential.search("hold", LATCH, "typ", tmp_path, CASES, runner)


def test_criterion_both_sides():
    setup, hold = Point("setup", 0, "rise"), Point("hold", 0, "rise")
    under, over = 1e-10 * (1 + PUSH_OUT * 0.98), 1e-10 * (1 + PUSH_OUT * 1.02)
    assert sequential.criterion(setup, under, 1e-10) < 0 < sequential.criterion(setup, over, 1e-10)
    assert sequential.criterion(setup, 3e-9, 1e-10) == 1.0          # data not taken: capped
    assert sequential.criterion(hold, GLITCH * 0.98, None) < 0 < sequential.criterion(hold, GLITCH * 1.02, None)
    with pytest.raises(SpiceError):
        sequential.criterion(setup, 1e-10, None)


def test_limit_is_the_secant_by_hand():
    s = Search(Point("setup", 0, "rise"), met=(0.20, -0.04), missed=(0.10, 0.06))
    # zero of the line through (0.20, -0.04) and (0.10, 0.06): 0.20 - 0.04 * 0.10 / 0.10
    assert s.limit() == pytest.approx(0.16)


def test_update_never_lowers_the_limit_below_a_miss():
    s = Search(Point("setup", 0, "rise"), met=(0.7, -0.1), missed=(-0.1, 1.0))
    # a miss at 0.5 above meets at 0.3 and 0.4 (a non-monotonic criterion)
    s.update([(0.3, -0.05), (0.4, -0.02), (0.5, 0.01), (0.6, -0.08)])
    assert s.missed == (0.5, 0.01) and s.met == (0.6, -0.08)


# leakage states

def test_states_hold_both_stored_bits():
    states = sequential.latch_states(LATCH)
    closed = [s for s in states if s["G"] == 0]
    assert {(s["D"], s["Q"]) for s in closed} == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert [s for s in states if s["G"] == 1] == [{"D": 0, "G": 1, "Q": 0}, {"D": 1, "G": 1, "Q": 1}]


@pytest.mark.parametrize("stored, stored_n, bit", [(0.095, 0.905, 0), (0.905, 0.095, 1),
                                                   (0.0, 1.0, 0), (1.0, 0.0, 1)])
def test_resolved_state_passes(stored, stored_n, bit):
    sequential.resolved({"G": 0}, stored, stored_n, bit, "t")


@pytest.mark.parametrize("stored, stored_n, bit", [(0.105, 0.905, 0), (0.895, 0.095, 1),
                                                   (0.5, 0.5, 1), (0.0, 0.5, 0)])
def test_mid_rail_state_is_refused(stored, stored_n, bit):
    with pytest.raises(SpiceError, match="unresolved"):
        sequential.resolved({"G": 0}, stored, stored_n, bit, "t")


def test_state_holding_the_other_bit_is_refused():
    with pytest.raises(SpiceError, match="other bit"):
        sequential.resolved({"G": 0}, 0.95, 0.05, 0, "t")


def test_leakage_deck_sets_the_stored_bit():
    states = [{"D": 1, "G": 0, "Q": 0}, {"D": 0, "G": 0, "Q": 1}]
    deck = sequential.latch_leakage_deck(LATCH, CORNERS["typ"], states, CASES).splitlines()
    assert ".nodeset v(xdut.S)={stored * vdd} v(xdut.SN)={(1 - stored) * vdd}" in deck
    assert "xfoot1 VSS VGND VDD VSS tesmo_foot1_hv" in deck and "vmeas VDD VDDC 0" in deck
    control = deck[deck.index(".control"):]
    first, second = control.index("op"), len(control) - 1 - control[::-1].index("op")
    assert control[1:first + 1] == ["alterparam stored = 0", "reset", "alter vin_D dc = 1.2",
                                    "alter vin_G dc = 0", "op"]
    assert control[second - 4:second + 1] == ["alterparam stored = 1", "reset",
                                              "alter vin_D dc = 0", "alter vin_G dc = 0", "op"]
    assert "print power_1 stored_1 stored_n_1" in control


def latch_runner(seen, spoil=None):
    """Stands in for ngspice on a leakage deck: each state's figures from the bit that
    its alterparam line sets."""
    def runner(deck, run_dir, expect=()):
        seen.append(deck)
        bits = [int(line.split()[-1]) for line in deck.splitlines()
                if line.startswith("alterparam stored")]
        figures = {}
        for k, bit in enumerate(bits):
            figures.update({f"power_{k}": 2e-10 + bit * 1e-11 + k * 1e-13,
                            f"stored_{k}": float(bit), f"stored_n_{k}": 1.0 - bit})
        figures.update(spoil or {})
        assert sorted(figures) == sorted(expect)
        return figures
    return runner


def test_leakage_refuses_a_mid_rail_state(tmp_path):
    # state 1 is !D&!G&Q
    with pytest.raises(SpiceError, match="!D&!G&Q"):
        sequential.run_latch_leakage(LATCH, "typ", tmp_path, CASES,
                                     latch_runner([], {"stored_1": 0.5}))


def test_leakage_measures_both_bits_in_one_session(tmp_path):
    seen = []
    result = sequential.run_latch_leakage(LATCH, "typ", tmp_path, CASES, latch_runner(seen))
    assert len(seen) == 1 and len(result) == 6
    assert [s for s, _ in result] == sequential.latch_states(LATCH)
    assert [p for s, p in result if s == {"D": 0, "G": 0, "Q": 1}] == [pytest.approx(2.101e-10)]


# liberty

def latch_figures():
    from tests.test_char import arc_tables
    constraints = {kind: {p: knee(p) * 1e-9 for p in sequential.points(kind)}
                   for kind in ("setup", "hold")}
    states = sequential.latch_states(LATCH)
    return liberty.CellFigures(
        LATCH, 4.8 * 3.78, [(s, (200 + k) * 1e-12) for k, s in enumerate(states)],
        [({"D": d, "G": g}, 5e-12) for d in (0, 1) for g in (0, 1)],
        {"D": (1.1e-15, 1.0e-15), "G": (2.1e-15, 2.0e-15)},
        {k: arc_tables() for k in range(4)}, constraints)


def test_latch_groups():
    view = libread.loads(liberty.write("typ", "active", [latch_figures()], "pytest"), "t")
    cell = view.cell("tesmo_cfglat_1")
    latch = [g for g in cell.subgroups("latch")]
    assert len(latch) == 1 and latch[0].args == ["IQ", "IQN"]
    assert latch[0].attrs["enable"] == "G" and latch[0].attrs["data_in"] == "D"
    pins = {g.args[0]: g for g in cell.subgroups("pin")}
    assert pins["G"].attrs["clock"] == "true"
    assert pins["Q"].attrs["function"] == "IQ" and pins["QN"].attrs["function"] == "IQN"
    kinds = {(t.attrs["related_pin"], t.attrs["timing_type"]) for t in pins["D"].subgroups("timing")}
    assert kinds == {("G", "setup_falling"), ("G", "hold_falling")}
    setup = [t for t in pins["D"].subgroups("timing") if t.attrs["timing_type"] == "setup_falling"][0]
    rise = setup.subgroups("rise_constraint")[0]
    # one value per slew of the enable, in the order of CONSTRAINT_SLEWS, in ns
    want = ", ".join(f"{knee(Point('setup', i, 'rise')):g}" for i in sequential.CONSTRAINT_SLEWS)
    assert rise.complex_args("values") == [[want]]
    # energy is given once, on Q
    assert len(pins["Q"].subgroups("internal_power")) == 2
    assert pins["QN"].subgroups("internal_power") == []
    whens = [l.attrs["when"] for l in cell.subgroups("leakage_power")]
    assert "!D&!G&Q" in whens and "D&G&Q" in whens


def test_latch_specify_block():
    from tests.test_char import delay_ns
    from tesmo.char import verilog
    lib = libread.loads(liberty.write("typ", "active", [latch_figures()], "pytest"), "t")
    text = verilog.block(lib, "tesmo_cfglat_1", "\t", "t")
    rise, fall = delay_ns("rise", 2, 2), delay_ns("fall", 2, 2)
    assert f"\t\t(D => Q) = ({rise:.3f}, {fall:.3f});" in text
    assert f"\t\t(posedge G => (Q +: D)) = ({rise:.3f}, {fall:.3f});" in text
    assert f"\t\t(posedge G => (QN -: D)) = ({rise:.3f}, {fall:.3f});" in text
    # the larger of rise and fall at the enable's middle slew (index 2 of SLEWS_NS)
    setup = max(knee(Point("setup", 2, e)) for e in ("rise", "fall"))
    hold = max(knee(Point("hold", 2, e)) for e in ("rise", "fall"))
    assert f"\t\t$setuphold(negedge G, D, {setup:.3f}, {hold:.3f});" in text


def test_latch_without_constraints_is_refused():
    figures = latch_figures()
    del figures.constraints["hold"]
    with pytest.raises(ValueError, match="hold"):
        liberty.write("typ", "active", [figures], "pytest")
