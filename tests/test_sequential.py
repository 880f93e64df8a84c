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
        self.folders = set()

    def __call__(self, deck, run_dir, expect=()):
        self.runs += 1
        self.folders.add(Path(run_dir))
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


def recorded_curve() -> list[tuple[float, float]]:
    lines = (CASES / "pushout_setup_fall_typ.txt").read_text().splitlines()
    return [(float(x), float(p)) for x, p in (line.split() for line in lines if not line.startswith("#"))]


class Recorded(Latch):
    """As Latch, but the push-out of setup, D falling at the enable's slowest slew is
    the recorded curve, interpolated and held flat past its ends; the reference
    trials (r...) get the open latch's delay, which the curve is relative to."""

    POINT = Point("setup", 4, "fall")

    def __init__(self):
        super().__init__()
        self.curve = recorded_curve()

    def push_out(self, offset: float) -> float:
        xs = [x for x, _ in self.curve]
        if offset <= xs[0]:
            return self.curve[0][1]
        if offset >= xs[-1]:
            return self.curve[-1][1]
        k = next(i for i, x in enumerate(xs) if x >= offset)
        (x0, p0), (x1, p1) = self.curve[k - 1], self.curve[k]
        return p0 + (p1 - p0) * (offset - x0) / (x1 - x0)

    def __call__(self, deck, run_dir, expect=()):
        figures = super().__call__(deck, run_dir, expect)
        for name, kind, slew, edge, offset in re.findall(
                r"^\* trial (\S+) (\S+) (\d+) (\S+) (\S+)$", deck, re.M):
            if Point(kind, int(slew), edge) == self.POINT:
                share = 0.0 if name.startswith("r") else self.push_out(float(offset))
                figures[f"m_{name}"] = DELAY_NS * 1e-9 * (1 + share)
        return figures


def first_crossing(curve) -> float:
    """Walking inward from the largest offset, where the push-out first reaches PUSH_OUT."""
    for (x0, p0), (x1, p1) in zip(curve[::-1], curve[-2::-1]):
        if p1 >= PUSH_OUT > p0:
            return x0 + (x1 - x0) * (PUSH_OUT - p0) / (p1 - p0)
    raise AssertionError("the recorded curve never reaches PUSH_OUT")


def test_recorded_curve_gives_the_first_crossing(tmp_path):
    # push-out over 0.5% from 1.205 to 0.89 ns, under it from 0.78 to 0.30 ns
    curve = recorded_curve()
    assert first_crossing(curve) == pytest.approx(1.2044, abs=1e-3)
    limits = sequential.search("setup", LATCH, "typ", tmp_path, CASES, Recorded())
    assert limits[Recorded.POINT] * 1e9 == pytest.approx(first_crossing(curve),
                                                         abs=sequential.RESOLUTION_NS)


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_search_finds_each_limit(kind, tmp_path):
    runner = Latch()
    limits = sequential.search(kind, LATCH, "typ", tmp_path, CASES, runner)
    assert set(limits) == set(sequential.points(kind))
    for point, value in limits.items():
        assert value * 1e9 == pytest.approx(knee(point), abs=0.5e-3), point
    assert len(runner.folders) == runner.runs        # a folder of its own for every run


def drive(search: Search, curve) -> float:
    """A search without ngspice: curve gives the criterion at each offset."""
    while not search.done():
        assert search.runs < sequential.RUNS
        search.update([(x, curve(x)) for x in search.offsets()])
    return search.limit()


def recorded_criterion(offset: float) -> float:
    return min(Recorded().push_out(offset) - PUSH_OUT, 1.0)


def knee_criterion(point: Point):
    share = PUSH_OUT if point.kind == "setup" else GLITCH
    return lambda x: min(share * math.exp(-(x - knee(point)) / TAU_NS) - share, 1.0)


@pytest.mark.parametrize("seed", [-10.0, -0.5, 0.29, 0.45, 0.8, 1.0, 1.3, 3.0, 10.0])
def test_seed_anywhere_gives_the_first_crossing(seed):
    # 0.29 and -0.5 miss, 0.45 and 0.8 meet in the dip, 1.0 misses in the hump
    unseeded = drive(Search(Recorded.POINT), recorded_criterion)
    assert unseeded == pytest.approx(first_crossing(recorded_curve()), abs=sequential.RESOLUTION_NS)
    seeded = drive(Search(Recorded.POINT, seed), recorded_criterion)
    assert seeded == pytest.approx(unseeded, abs=sequential.RESOLUTION_NS)


@pytest.mark.parametrize("seed", [-10.0, -1.0, 0.0, 10.0])
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_seed_outside_the_contour_gives_the_unseeded_figure(kind, seed):
    point = Point(kind, 2, "fall")
    unseeded = drive(Search(point), knee_criterion(point))
    assert drive(Search(point, seed), knee_criterion(point)) == pytest.approx(
        unseeded, abs=sequential.RESOLUTION_NS)


def test_second_crossing_inside_an_accepted_bracket_fails():
    point = Point("setup", 0, "rise")
    s = Search(point, probes={0.100: 0.5, 0.120: -0.002}, bracket=(0.100, 0.120))
    with pytest.raises(SpiceError, match="3 crossings between 0.1 and 0.12 ns"):
        s.update([(0.115, 0.001), (0.110, -0.001), (0.105, 0.3)])


@pytest.mark.parametrize("signs, bracket", [((-1, -1, 1), (0.105, 0.110)),
                                            ((1, 1, 1), (0.115, 0.120)),
                                            ((-1, -1, -1), (0.100, 0.105))])
def test_accepted_bracket_narrows_to_its_crossing(signs, bracket):
    s = Search(Point("setup", 0, "rise"), probes={0.100: 0.5, 0.120: -0.002}, bracket=(0.100, 0.120))
    s.update([(x, 0.001 * sign) for x, sign in zip((0.115, 0.110, 0.105), signs)])
    assert s.bracket == pytest.approx(bracket)


def test_search_that_misses_its_resolution_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sequential, "RUNS", 6)
    with pytest.raises(SpiceError, match="does not reach 5 ps in 6 runs"):
        sequential.search("setup", LATCH, "typ", tmp_path, CASES, Latch())


def test_missing_figure_fails(tmp_path):
    class Short(Latch):
        def __call__(self, deck, run_dir, expect=()):
            figures = super().__call__(deck, run_dir, expect)
            if self.runs == 3:
                del figures[sorted(figures)[0]]
            return figures
    with pytest.raises(SpiceError, match="run 3: no figure"):
        sequential.search("hold", LATCH, "typ", tmp_path, CASES, Short())


@pytest.mark.parametrize("end, message", [("far", "undisturbed down to -0.6465 ns"),
                                          ("clear", "disturbed up to 0.6465 ns")])
def test_unseeded_ends_that_do_not_straddle_fail(end, message, tmp_path):
    point = Point("hold", 0, "rise")
    clear, far = sequential.first_bracket(point)
    # the far end undisturbed, or the clear end disturbed: no edge between them
    spoil = {(point, round(far, 6)): 0.0} if end == "far" else {(point, round(clear, 6)): 0.5}
    with pytest.raises(SpiceError, match=message):
        sequential.search("hold", LATCH, "typ", tmp_path, CASES, Latch(spoil))


def test_criterion_both_sides():
    setup, hold = Point("setup", 0, "rise"), Point("hold", 0, "rise")
    under, over = 1e-10 * (1 + PUSH_OUT * 0.98), 1e-10 * (1 + PUSH_OUT * 1.02)
    assert sequential.criterion(setup, under, 1e-10) < 0 < sequential.criterion(setup, over, 1e-10)
    assert sequential.criterion(setup, 3e-9, 1e-10) == 1.0          # data not taken: capped
    assert sequential.criterion(hold, GLITCH * 0.98, None) < 0 < sequential.criterion(hold, GLITCH * 1.02, None)
    with pytest.raises(SpiceError):
        sequential.criterion(setup, 1e-10, None)


@pytest.mark.parametrize("point, share", [(Point("setup", 0, "rise"), PUSH_OUT),
                                          (Point("hold", 0, "rise"), GLITCH)])
def test_quiet_just_inside_and_past_its_band(point, share):
    band = sequential.QUIET * share
    for value, want in ((0.98 * band, True), (1.02 * band, False), (-0.98 * band, True), (-1.02 * band, False)):
        assert sequential.quiet(point, value - share) is want, value


def test_spacing_is_the_resolution_times_a_power_of_four():
    steps = [sequential.spacing(Point("setup", i, "rise")) for i in sequential.CONSTRAINT_SLEWS]
    # ramps 0.031, 0.549 and 2.105 ns: a sixteenth is 0.002, 0.034 and 0.132 ns
    assert steps == pytest.approx([0.020, 0.020, 0.080])


@pytest.mark.parametrize("kind, offset, first", [("setup", 1.2, "data"), ("setup", -0.3, "enable"),
                                                 ("hold", -0.6, "data"), ("hold", 0.3, "enable")])
def test_earlier_edge_starts_after_the_operating_point(kind, offset, first):
    point = Point(kind, 4, "fall")
    ramp = cells.SLEWS_NS[4] / (cells.SLEW_HIGH - cells.SLEW_LOW)
    enable_mid, data_mid, stop = sequential._times(point, offset)
    starts = {"enable": enable_mid - ramp / 2, "data": data_mid - ramp / 2}
    assert starts[first] == pytest.approx(sequential.START_NS)
    assert min(starts.values()) == starts[first]
    assert (enable_mid - data_mid if kind == "setup" else data_mid - enable_mid) == pytest.approx(offset)
    assert stop == pytest.approx(max(enable_mid, data_mid) + sequential.SETTLE_NS)


def test_limit_is_the_secant_by_hand():
    s = Search(Point("setup", 0, "rise"), probes={0.20: -0.04, 0.10: 0.06}, bracket=(0.10, 0.20))
    # zero of the line through (0.20, -0.04) and (0.10, 0.06): 0.20 - 0.04 * 0.10 / 0.10
    assert s.limit() == pytest.approx(0.16)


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
