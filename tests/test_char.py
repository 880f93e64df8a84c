from pathlib import Path

import pytest

from tesmo.char import cells, characterise, deck, liberty, libread, measure
from tesmo.char.cells import LOADS_PF, SLEWS_NS, CellError
from tesmo.char.deck import ArcTables, Point
from tesmo.spice import CORNERS, SpiceError

CASES = Path(__file__).parent / "cases" / "char"
TYP = CORNERS["typ"]
GRID = [(i, j) for i in range(len(SLEWS_NS)) for j in range(len(LOADS_PF))]
RBUF = cells.cell("tesmo_rbuf_4")
FOOT = cells.cell("tesmo_foot1_hv")

# made-up figures: each state, edge and grid point its own value
ACTIVE = {"tesmo_rbuf_4": [({"A": 0}, 1.5e-9), ({"A": 1}, 0.7e-9)],
          "tesmo_foot1_hv": [({"SLEEP": 0}, 45.6e-12), ({"SLEEP": 1}, 12.5e-12)]}
SLEEP = {"tesmo_rbuf_4": [({"A": 0}, 6.3e-12), ({"A": 1}, 0.9e-12)],
         "tesmo_foot1_hv": [({"SLEEP": 1}, 87.1e-12)]}
CAPS = {"A": (4.1e-15, 3.9e-15), "SLEEP": (2.2e-15, 1.8e-15)}
AREAS = {"tesmo_rbuf_4": 3.84 * 3.78, "tesmo_foot1_hv": 19.2 * 3.78}


def delay_ns(edge, i, j):
    return (1 + i + 10 * j) * 1e-3 + (0.1 if edge == "fall" else 0.0)


def slew_ns(edge, i, j):
    return (2 + i + 10 * j) * 1e-3 + (0.3 if edge == "fall" else 0.2)


def energy_pj(edge, i, j):
    return (5 + i + 10 * j) * 1e-3 + (0.5 if edge == "fall" else 0.4)


def arc_tables():
    def points(edge):
        return {(i, j): Point(delay_ns(edge, i, j) * 1e-9, slew_ns(edge, i, j) * 1e-9,
                              energy_pj(edge, i, j) * 1e-12, 2e-15) for i, j in GRID}
    return ArcTables(points("rise"), points("fall"))


def cell_figures():
    return [liberty.CellFigures(RBUF, AREAS["tesmo_rbuf_4"], ACTIVE["tesmo_rbuf_4"],
                                SLEEP["tesmo_rbuf_4"], {"A": CAPS["A"]}, {0: arc_tables()}),
            liberty.CellFigures(FOOT, AREAS["tesmo_foot1_hv"], ACTIVE["tesmo_foot1_hv"],
                                SLEEP["tesmo_foot1_hv"], {"SLEEP": CAPS["SLEEP"]})]


def one(parent, type_, name=None):
    found = [g for g in parent.subgroups(type_) if name is None or g.args == [name]]
    assert len(found) == 1, f"{len(found)} {type_} groups {name or ''} in {parent.describe()}"
    return found[0]


class FakeRun:
    """Stands in for ngspice: records each deck and returns the figures given."""

    def __init__(self, figures):
        self.figures = figures
        self.decks = []
        self.expects = []

    def __call__(self, deck, run_dir, expect=()):
        self.decks.append(deck)
        self.expects.append(list(expect))
        return dict(self.figures)


def fake_run(monkeypatch, figures):
    run = FakeRun(figures)
    lines = lambda name: cells.fixture(name, CASES / "fixture.toml")
    monkeypatch.setattr(measure, "run", run)
    monkeypatch.setattr(measure, "fixture", lines)
    monkeypatch.setattr(deck, "fixture", lines)
    return run


# library names

@pytest.mark.parametrize("corner, mode, name", [
    ("typ", "active", "tesmo_typ_1p20V_25C"),
    ("typ", "sleep", "tesmo_typ_1p20V_25C_sleep"),
    ("slow", "active", "tesmo_slow_1p08V_125C"),
    ("slow", "sleep", "tesmo_slow_1p08V_125C_sleep"),
])
def test_library_name(corner, mode, name):
    assert liberty.library_name(corner, mode) == name


# grid points of an arc run

def arc_run(**change):
    figures = {}
    for edge in ("rise", "fall"):
        for i, j in GRID:
            t = f"{edge}_{i}_{j}"
            figures[f"d_{t}"] = delay_ns(edge, i, j) * 1e-9
            figures[f"s_{t}"] = slew_ns(edge, i, j) * 1e-9
            figures[f"q_{t}"] = 1.5e-12 if edge == "rise" else 0.05e-12
            figures[f"c_{t}"] = -2.0e-15 if edge == "rise" else 1.5e-15
            figures[f"l_{t}"] = 1e-9
            figures[f"v_{t}"] = 1.2 if edge == "rise" else 0.0
            figures[f"i_{t}"] = 1e-9
    figures.update(change)
    return figures


def tables_of(figures, sense="positive_unate"):
    return deck.arc_figures(figures, TYP, sense, measure.arc_samples())


def test_delay_and_slew_of_each_point():
    tables = tables_of(arc_run())
    for edge in ("rise", "fall"):
        table = getattr(tables, edge)
        assert sorted(table) == GRID
        for i, j in GRID:
            assert table[(i, j)].delay == pytest.approx(delay_ns(edge, i, j) * 1e-9, rel=1e-12)
            assert table[(i, j)].slew == pytest.approx(slew_ns(edge, i, j) * 1e-9, rel=1e-12)


@pytest.mark.parametrize("i, j", [(2, 2), (0, 4), (4, 0)])
def test_energy_takes_the_load_off_a_rise_only(i, j):
    tables = tables_of(arc_run())
    stop = (0.05 + SLEWS_NS[i] / 0.6 + 1.0 + 5 * LOADS_PF[j]) * 1e-9    # s
    leak = 1.2 * 1e-9 * stop
    load = LOADS_PF[j] * 1e-12 * 1.2 ** 2
    assert tables.rise[(i, j)].energy == pytest.approx(1.2 * 1.5e-12 - leak - load, rel=1e-9)
    assert tables.fall[(i, j)].energy == pytest.approx(1.2 * 0.05e-12 - leak, rel=1e-9)


@pytest.mark.parametrize("sense, c_rise, c_fall, want_rise, want_fall", [
    ("positive_unate", -2.0e-15, 1.5e-15, 2.0e-15, 1.5e-15),
    ("negative_unate", 1.5e-15, -2.0e-15, 1.5e-15, 2.0e-15),
])
def test_input_charge_sign(sense, c_rise, c_fall, want_rise, want_fall):
    figures = arc_run()
    for i, j in GRID:
        figures[f"c_rise_{i}_{j}"] = c_rise
        figures[f"c_fall_{i}_{j}"] = c_fall
    tables = tables_of(figures, sense)
    assert tables.rise[(1, 3)].charge == pytest.approx(want_rise)
    assert tables.fall[(1, 3)].charge == pytest.approx(want_fall)


@pytest.mark.parametrize("name", ["d_rise_1_3", "s_fall_3_1"])
@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_no_transition_fails(name, value):
    with pytest.raises(SpiceError, match=name[2:] + ".*not a transition"):
        tables_of(arc_run(**{name: value}))


def test_shortest_transition_passes():
    tables = tables_of(arc_run(d_rise_1_3=1e-15, s_fall_3_1=1e-15))
    assert tables.rise[(1, 3)].delay == 1e-15 and tables.fall[(3, 1)].slew == 1e-15


@pytest.mark.parametrize("name", ["d_rise_0_0", "s_fall_4_4", "q_rise_2_3",
                                  "c_fall_1_0", "l_rise_4_1", "v_fall_2_2", "i_rise_4_4"])
def test_missing_figure_fails(name):
    figures = arc_run()
    del figures[name]
    with pytest.raises(SpiceError, match=f"figure '{name}' missing"):
        tables_of(figures)


def test_run_arc_asks_for_every_figure(monkeypatch):
    run = fake_run(monkeypatch, arc_run())
    tables = measure.run_arc(RBUF, 0, "typ", Path("unused"), CASES)
    probe, grid = run.expects
    assert len(probe) == 4 * 7 and {"s_rise_0_0", "s_fall_0_4"} <= set(probe)
    assert len(grid) == 2 * len(GRID) * 7
    assert {"d_rise_0_0", "s_fall_4_4", "q_rise_2_3", "c_fall_1_0", "l_rise_4_1",
            "v_fall_2_2", "i_rise_4_4"} <= set(grid)
    assert tables.fall[(2, 2)].delay == pytest.approx(delay_ns("fall", 2, 2) * 1e-9)


# settling at the end of a transient

MIDDLE_FALL = [x for x in measure.arc_samples() if x.tag == "fall_2_2"][0]
MIDDLE_RISE = [x for x in measure.arc_samples() if x.tag == "rise_2_2"][0]


@pytest.mark.parametrize("sample, rail", [(MIDDLE_RISE, 1.2), (MIDDLE_FALL, 0.0)])
@pytest.mark.parametrize("side", [1, -1])
def test_output_share_limit(sample, rail, side):
    t = sample.tag
    limit = 1.2 * deck.SETTLED_SHARE * side
    assert deck.unsettled(sample, arc_run(**{f"v_{t}": rail + 0.99 * limit}), 1.2) == ""
    assert "of VDD from its rail" in deck.unsettled(sample, arc_run(**{f"v_{t}": rail + 1.01 * limit}), 1.2)
    with pytest.raises(SpiceError, match=f"{t}: unsettled"):
        tables_of(arc_run(**{f"v_{t}": rail + 1.01 * limit}))


@pytest.mark.parametrize("sign", [1, -1])
def test_current_limit(sign):
    """The VDD current's excess over the leakage, for one output slew, against
    SETTLED_ENERGY of the point's energy, above and below the leakage."""
    t = MIDDLE_FALL.tag
    figures = arc_run()
    point = deck.energy(MIDDLE_FALL, figures, 1.2)
    limit = deck.SETTLED_ENERGY * point / (1.2 * figures[f"s_{t}"])
    near = arc_run(**{f"i_{t}": 1e-9 + sign * 0.99 * limit})
    over = arc_run(**{f"i_{t}": 1e-9 + sign * 1.01 * limit})
    assert deck.unsettled(MIDDLE_FALL, near, 1.2) == ""
    assert "over the leakage" in deck.unsettled(MIDDLE_FALL, over, 1.2)


class SettlingRun:
    """Stands in for ngspice: the samples named in late are unsettled in the first
    session (and in every session if stubborn); each deck's stops are recorded."""

    def __init__(self, late, stubborn=False):
        self.late, self.stubborn = late, stubborn
        self.decks = []

    def __call__(self, deck, run_dir, expect=()):
        self.decks.append((Path(run_dir).name, deck))
        figures = {k: v for k, v in arc_run().items() if k in expect}
        assert sorted(figures) == sorted(expect)
        if len(self.decks) == 1 or self.stubborn:
            for t in self.late:
                if f"v_{t}" in figures:
                    figures[f"v_{t}"] = 0.6
        return figures


def run_grid(runner):
    samples = measure.arc_samples()
    return deck.run_samples(lambda chosen: "\n".join(f"{x.tag} {x.stop:.6g} {x.step:.6g}" for x in chosen),
                            samples, TYP, "positive_unate", Path("run"), runner)


def test_settled_run_is_one_session():
    runner = SettlingRun([])
    tables = run_grid(runner)
    assert len(runner.decks) == 1 and sorted(tables.rise) == GRID


def test_unsettled_samples_run_again_over_a_longer_window():
    runner = SettlingRun(["rise_4_4", "fall_0_1"])
    tables = run_grid(runner)
    assert [name for name, _ in runner.decks] == ["run", "longer"]
    again = {line.split()[0]: [float(x) for x in line.split()[1:]] for line in runner.decks[1][1].splitlines()}
    assert sorted(again) == ["fall_0_1", "rise_4_4"]
    first = {x.tag: x for x in measure.arc_samples()}
    for t, (stop, step) in again.items():
        edge, i, j = t.split("_")
        d, s = delay_ns(edge, int(i), int(j)), slew_ns(edge, int(i), int(j))
        want = max(2 * first[t].stop, first[t].mid + d + deck.RETRY_SLEWS * s)
        assert stop == pytest.approx(want, rel=1e-5)
        assert step == pytest.approx(max(first[t].step, s / deck.RETRY_STEPS), rel=1e-5)
    # energy is counted over the longer window
    stop = again["rise_4_4"][0]
    load = LOADS_PF[4] * 1e-12
    assert tables.rise[(4, 4)].energy == pytest.approx(1.2 * 1.5e-12 - 1.2e-9 * stop * 1e-9
                                                       - load * 1.44, rel=1e-9)


def test_sample_unsettled_over_the_longer_window_fails():
    with pytest.raises(SpiceError, match="rise_4_4: unsettled"):
        run_grid(SettlingRun(["rise_4_4"], stubborn=True))


# the probe: output slew against load, and the first windows it sets

PROBES = measure.arc_samples(deck.PROBE_GRID, deck.PROBE)


class ProbeRun:
    """Stands in for ngspice: each output edge's slew (ns) at the lightest and the
    heaviest load, both samples settled unless named in late."""

    def __init__(self, slews, late=()):
        self.slews, self.late = slews, late
        self.decks = []

    def __call__(self, deck, run_dir, expect=()):
        self.decks.append(Path(run_dir).name)
        figures = {k: v for k, v in arc_run().items() if k in expect}
        for (edge, load), slew in self.slews.items():
            if f"s_{edge}_0_{load}" in figures:
                figures[f"s_{edge}_0_{load}"] = slew * 1e-9
        for t in self.late:
            if f"v_{t}" in figures:
                figures[f"v_{t}"] = 0.6
        return figures


SLEWS = {("rise", 0): 0.03, ("rise", 4): 2.91, ("fall", 0): 0.05, ("fall", 4): 2.21}


def test_probe_samples():
    assert sorted((x.edge, x.slew, x.load) for x in PROBES) == [
        ("fall", 0, 0), ("fall", 0, 4), ("rise", 0, 0), ("rise", 0, 4)]
    assert all(x.stop > x.mid + deck.PROBE.tail * LOADS_PF[x.load] for x in PROBES)


@pytest.mark.parametrize("order", [1, -1])
def test_probe_line_through_two_points(order):
    """Slope and intercept of each edge's line, the loads in either order."""
    lines = deck.probe(lambda chosen: "", PROBES[::order], TYP, Path("probe"), ProbeRun(SLEWS))
    for edge in ("rise", "fall"):
        slope = (SLEWS[(edge, 4)] - SLEWS[(edge, 0)]) / (LOADS_PF[4] - LOADS_PF[0])
        assert lines[edge].slope == pytest.approx(slope, rel=1e-9)
        intercept = SLEWS[(edge, 0)] - slope * LOADS_PF[0]
        assert lines[edge].intercept == pytest.approx(intercept, rel=1e-9)
        assert lines[edge].slew(LOADS_PF[4]) == pytest.approx(SLEWS[(edge, 4)], rel=1e-9)


@pytest.mark.parametrize("points", [[(0.72, 2.9), (0.001, 0.03)], [(0.001, 0.03), (0.72, 2.9)]])
def test_line_of_unequal_loads_in_both_orders(points):
    line = deck.line(points)
    assert line.slope == pytest.approx((2.9 - 0.03) / (0.72 - 0.001), rel=1e-12)
    assert line.slew(0.001) == pytest.approx(0.03, rel=1e-12)


@pytest.mark.parametrize("points, message", [
    ([(0.72, 2.9)], "two points"),
    ([(0.001, 0.03), (0.72, 2.9), (0.26, 1.0)], "two points"),
    ([(0.72, 2.9), (0.72, 2.8)], "two loads"),
    ([(0.001, 0.0), (0.72, 2.9)], "grows with the load"),
    ([(0.001, 0.03), (0.72, 0.029)], "grows with the load"),
])
def test_line_refuses_garbled_points(points, message):
    with pytest.raises(SpiceError, match=message):
        deck.line(points)


def test_line_of_a_flat_slew_passes():
    assert deck.line([(0.001, 0.03), (0.72, 0.03)]).slope == 0.0


@pytest.mark.parametrize("late", ["rise_0_4", "fall_0_0"])
def test_probe_unsettled_fails(late):
    with pytest.raises(SpiceError, match=f"probe {late}: unsettled"):
        deck.probe(lambda chosen: "", PROBES, TYP, Path("probe"), ProbeRun(SLEWS, [late]))


def test_probe_missing_slew_fails():
    def runner(deck_text, run_dir, expect=()):
        figures = ProbeRun(SLEWS)(deck_text, run_dir, expect)
        del figures["s_fall_0_4"]
        return figures
    with pytest.raises(SpiceError, match="figure 's_fall_0_4' missing"):
        deck.probe(lambda chosen: "", PROBES, TYP, Path("probe"), runner)


@pytest.mark.parametrize("tag", ["rise_4_4", "fall_0_4", "rise_0_0", "fall_2_1"])
def test_fitted_window(tag):
    """At least FIRST_SLEWS predicted slews after the input's edge and never shorter
    than the rule without a probe; the largest step is that rule's, but at most
    1/EDGE_STEPS and at least 1/RETRY_STEPS of the predicted slew."""
    lines = {"rise": deck.Line(0.01, 4.0), "fall": deck.Line(0.02, 3.0)}
    sample = [x for x in measure.arc_samples() if x.tag == tag][0]
    new = deck.fitted(sample, lines)
    predicted = lines[sample.edge].slew(LOADS_PF[sample.load])
    edge_end = sample.mid + SLEWS_NS[sample.slew] / 0.6 / 2
    assert new.stop == pytest.approx(max(sample.stop, edge_end + deck.FIRST_SLEWS * predicted))
    ramp = SLEWS_NS[sample.slew] / 0.6
    floor = min(deck.WINDOW.floor, predicted / deck.EDGE_STEPS)
    rule = min(max(ramp / 15, floor), 0.01 + 0.02 * LOADS_PF[sample.load])
    assert new.step == pytest.approx(max(rule, predicted / deck.RETRY_STEPS))
    assert (new.edge, new.slew, new.load, new.mid, new.start) == \
        (sample.edge, sample.slew, sample.load, sample.mid, sample.start)


def test_fitted_window_keeps_the_longer_rule():
    lines = {"rise": deck.Line(0.001, 0.0), "fall": deck.Line(0.001, 0.0)}
    for sample in measure.arc_samples():
        assert deck.fitted(sample, lines).stop == sample.stop


def test_fitted_step_floor_under_the_edge():
    # a 29 ps output edge: the 5 ps floor would be a sixth of it
    lines = {"rise": deck.Line(0.029, 0.0), "fall": deck.Line(0.029, 0.0)}
    sample = [x for x in measure.arc_samples() if x.tag == "rise_0_0"][0]
    assert sample.step == pytest.approx(0.005)
    # the input's ramp / 15 (2 ps) is then the step
    assert deck.fitted(sample, lines).step == pytest.approx(0.0186 / 0.6 / 15)
    slow = [x for x in measure.arc_samples() if x.tag == "rise_4_0"][0]
    assert deck.fitted(slow, lines).step == pytest.approx(slow.step)


def test_probe_runs_before_the_grid():
    runner = SettlingRun([])
    probes = ProbeRun(SLEWS)
    calls = []

    def both(deck_text, run_dir, expect=()):
        calls.append(Path(run_dir).name)
        return (probes if Path(run_dir).name == "probe" else runner)(deck_text, run_dir, expect)

    deck.run_samples(lambda chosen: "\n".join(f"{x.tag} {x.stop:.6g} {x.step:.6g}" for x in chosen),
                     measure.arc_samples(), TYP, "positive_unate", Path("run"), both, PROBES)
    assert calls == ["probe", "run"]
    stops = {line.split()[0]: float(line.split()[1]) for line in runner.decks[0][1].splitlines()}
    heavy = [x for x in measure.arc_samples() if x.tag == "rise_0_4"][0]
    want = heavy.mid + SLEWS_NS[0] / 1.2 + deck.FIRST_SLEWS * SLEWS[("rise", 4)]
    assert stops["rise_0_4"] == pytest.approx(want, rel=1e-5)


def test_no_probe_without_slews():
    runner = SettlingRun([])
    deck.run_samples(lambda chosen: "", measure.arc_samples(), TYP, "positive_unate", Path("run"),
                     runner, PROBES, deck.Window(slews=0))
    assert [name for name, _ in runner.decks] == ["run"]


# arc decks

def test_arc_deck(monkeypatch):
    fake_run(monkeypatch, {})
    deck = measure.arc_deck(RBUF, 0, TYP, CASES).splitlines()
    assert deck[0].startswith("* tesmo_rbuf_4 A to X at typ")
    assert f".include {CASES / 'tesmo_rbuf_4.spice'}" in deck
    assert f".include {CASES / 'tesmo_foot1_hv.spice'}" in deck
    assert "xdut VDDC VSS VGND IN OUT tesmo_rbuf_4" in deck
    assert "xfoot1 VSS VGND VDD VSS tesmo_foot1_hv" in deck
    assert "xfoot2 VSS VGND VDD VSS tesmo_foot1_hv" in deck
    assert "vmeas VDD VDDC 0" in deck
    assert sum(line.startswith("tran ") for line in deck) == 2 * len(GRID)
    assert "meas tran d_rise_2_2 trig v(IN) val=0.6 rise=1 targ v(OUT) val=0.6 rise=1" in deck
    assert "meas tran d_fall_2_2 trig v(IN) val=0.6 fall=1 targ v(OUT) val=0.6 fall=1" in deck
    assert "meas tran a_rise_0_1 when v(OUT)=0.24 rise=1" in deck
    assert "meas tran a_fall_0_1 when v(OUT)=0.96 fall=1" in deck


def test_arc_deck_refuses_a_footer(monkeypatch):
    fake_run(monkeypatch, {})
    with pytest.raises(CellError, match="gated logic only"):
        measure.arc_deck(FOOT, 0, TYP, CASES)


def test_arc_deck_refuses_a_gated_cell_without_fixture(monkeypatch):
    monkeypatch.setattr(measure, "fixture", lambda name: [])
    with pytest.raises(CellError, match="needs its footer in a fixture"):
        measure.arc_deck(RBUF, 0, TYP, CASES)


# leakage runs

def test_gated_active_leakage(monkeypatch):
    run = fake_run(monkeypatch, {"p_0": 2e-9, "p_1": 1e-9})
    assert measure.run_leakage(RBUF, "typ", "active", Path("unused"), CASES) == [
        ({"A": 0}, 2e-9), ({"A": 1}, 1e-9)]
    deck = run.decks[0].splitlines()
    assert run.expects == [["p_0", "p_1"]]
    assert "xdut VDDC VSS VGND A X tesmo_rbuf_4" in deck
    assert "xfoot1 VSS VGND VDD VSS tesmo_foot1_hv" in deck
    assert "let p_1 = 1.2 * i(vmeas) - 1.2 * i(vin_A)" in deck


@pytest.mark.parametrize("power", [0.0, -1e-12])
def test_leakage_not_positive_fails(monkeypatch, power):
    fake_run(monkeypatch, {"p_0": 2e-9, "p_1": power})
    with pytest.raises(SpiceError, match="is not positive"):
        measure.run_leakage(RBUF, "typ", "active", Path("unused"), CASES)


def test_least_leakage_passes(monkeypatch):
    fake_run(monkeypatch, {"p_0": 2e-9, "p_1": 1e-18})
    assert measure.run_leakage(RBUF, "typ", "active", Path("unused"), CASES)[1][1] == 1e-18


def test_footer_sleep_holds_sleep_high_only(monkeypatch):
    run = fake_run(monkeypatch, {"p_0": 3e-13})
    assert measure.run_leakage(FOOT, "typ", "sleep", Path("unused"), CASES) == [
        ({"SLEEP": 1}, 3e-13)]
    deck = run.decks[0].splitlines()
    assert run.expects == [["p_0"]]
    assert [line for line in deck if line.startswith("alter")] == ["alter vin_SLEEP dc = 1.2"]
    assert deck.count("op") == 1
    assert "vvgnd VGND 0 1.2" in deck
    assert "let p_0 = - 1.2 * i(vvdd) - 1.2 * i(vin_SLEEP) - 1.2 * i(vvgnd)" in deck


def test_footer_active_holds_both_states(monkeypatch):
    run = fake_run(monkeypatch, {"p_0": 2e-14, "p_1": 4e-14})
    assert measure.run_leakage(FOOT, "typ", "active", Path("unused"), CASES) == [
        ({"SLEEP": 0}, 2e-14), ({"SLEEP": 1}, 4e-14)]
    deck = run.decks[0].splitlines()
    assert [line for line in deck if line.startswith("alter")] == [
        "alter vin_SLEEP dc = 0", "alter vin_SLEEP dc = 1.2"]
    assert "vvgnd VGND 0 0" in deck


def test_footer_sleep_leakage_in_ngspice(tmp_path):
    [(state, power)] = measure.run_leakage(FOOT, "typ", "sleep", tmp_path, CASES)
    assert state == {"SLEEP": 1}
    # a footer of 31 um that is off, at 25 C, draws far less than 1 nW
    assert 0 < power < 1e-9


# liberty views

@pytest.fixture(scope="module")
def views():
    return {mode: libread.loads(liberty.write("typ", mode, cell_figures(), "pytest"),
                                f"typ {mode}")
            for mode in ("active", "sleep")}


def test_header_and_units(views):
    for mode, view in views.items():
        assert view.name == liberty.library_name("typ", mode)
        assert view.root.attrs["time_unit"] == "1ns"
        assert view.root.attrs["leakage_power_unit"] == "1pW"
        assert view.root.complex_args("capacitive_load_unit") == [["1", "pf"]]
        assert view.leakage_scale == 1.0


def test_area(views):
    view = views["active"]
    for name, area in AREAS.items():
        assert view.number(view.cell(name), "area") == pytest.approx(area)


@pytest.mark.parametrize("mode, figures", [("active", ACTIVE), ("sleep", SLEEP)])
def test_leakage_of_each_state(views, mode, figures):
    view = views[mode]
    for name, states in figures.items():
        for state, power in states:
            assert view.leakage(name, state) == pytest.approx(power * 1e12, rel=1e-6)
        mean = sum(power for _, power in states) / len(states)
        assert view.number(view.cell(name), "cell_leakage_power") == pytest.approx(
            mean * 1e12, rel=1e-6)


def test_footer_sleep_view_has_no_sleep_low_state(views):
    footer = views["sleep"].cell("tesmo_foot1_hv")
    assert [g.attrs["when"] for g in footer.subgroups("leakage_power")] == ["SLEEP"]


@pytest.mark.parametrize("kind, edge, value", [
    ("cell_rise", "rise", delay_ns), ("rise_transition", "rise", slew_ns),
    ("cell_fall", "fall", delay_ns), ("fall_transition", "fall", slew_ns),
])
def test_timing_tables(views, kind, edge, value):
    table = views["active"].timing("tesmo_rbuf_4", "X", "A", kind)
    assert table.index_1 == SLEWS_NS and table.index_2 == LOADS_PF
    for i, j in GRID:
        assert table.values[i][j] == pytest.approx(value(edge, i, j), rel=1e-6), (i, j)


@pytest.mark.parametrize("kind, edge", [("rise_power", "rise"), ("fall_power", "fall")])
def test_energy_tables(views, kind, edge):
    view = views["active"]
    power = one(one(view.cell("tesmo_rbuf_4"), "pin", "X"), "internal_power")
    assert power.attrs["related_pin"] == "A"
    table = view.table(one(power, kind))
    assert table.index_1 == SLEWS_NS and table.index_2 == LOADS_PF
    for i, j in GRID:
        assert table.values[i][j] == pytest.approx(energy_pj(edge, i, j), rel=1e-6), (i, j)


@pytest.mark.parametrize("cell, pin", [("tesmo_rbuf_4", "A"), ("tesmo_foot1_hv", "SLEEP")])
def test_input_capacitance(views, cell, pin):
    view = views["active"]
    group = one(view.cell(cell), "pin", pin)
    rise, fall = CAPS[pin]
    assert view.number(group, "rise_capacitance") == pytest.approx(rise * 1e12, rel=1e-6)
    assert view.number(group, "fall_capacitance") == pytest.approx(fall * 1e12, rel=1e-6)
    assert view.number(group, "capacitance") == pytest.approx((rise + fall) / 2 * 1e12, rel=1e-6)


def test_footer_is_a_switch_cell(views):
    for view in views.values():
        footer = view.cell("tesmo_foot1_hv")
        assert footer.attrs["switch_cell_type"] == "coarse_grain"
        vgnd = one(footer, "pg_pin", "VGND")
        assert vgnd.attrs["pg_type"] == "internal_ground"
        assert vgnd.attrs["pg_function"] == "VSS"
        assert vgnd.attrs["switch_function"] == "SLEEP"
        sleep = one(footer, "pin", "SLEEP")
        assert sleep.attrs["switch_pin"] == "true"
        assert sleep.attrs["direction"] == "input"
        assert "capacitance" in sleep.attrs


def test_gated_cell_is_on_vgnd(views):
    rbuf = views["active"].cell("tesmo_rbuf_4")
    assert one(rbuf, "pg_pin", "VGND").attrs["pg_type"] == "primary_ground"
    assert one(rbuf, "pin", "X").attrs["related_ground_pin"] == "VGND"
    assert "switch_cell_type" not in rbuf.attrs


# cell descriptions

def test_fixture_lines():
    assert cells.fixture("tesmo_rbuf_4", CASES / "fixture.toml") == [
        "xfoot1 VSS VGND VDD VSS tesmo_foot1_hv", "xfoot2 VSS VGND VDD VSS tesmo_foot1_hv"]


@pytest.mark.parametrize("name", ["tesmo_foot1_hv", "tesmo_foot1_lv"])
def test_no_fixture(name):
    assert cells.fixture(name, CASES / "fixture.toml") == []


@pytest.mark.parametrize("config", ["garbled.toml", "none.toml"])
def test_fixture_unreadable(config):
    with pytest.raises(CellError, match=config):
        cells.fixture("tesmo_rbuf_4", CASES / config)


def test_ports():
    assert cells.ports(CASES / "tesmo_rbuf_4.spice", "tesmo_rbuf_4") == ["VDD", "VSS", "VGND", "A", "X"]


def test_ports_missing_netlist(tmp_path):
    with pytest.raises(CellError, match="run `signoff extract signoff/tesmo.toml`"):
        cells.ports(tmp_path / "tesmo_rbuf_4.spice", "tesmo_rbuf_4")


def test_ports_no_subckt():
    with pytest.raises(CellError, match="no .subckt tesmo_rbuf_4"):
        cells.ports(CASES / "tesmo_foot1_hv.spice", "tesmo_rbuf_4")


def test_area():
    assert cells.area_um2(CASES / "tesmo_rbuf_4.lef") == pytest.approx(14.5152)


@pytest.mark.parametrize("lef, message", [("nosize.lef", "no SIZE line"),
                                          ("none.lef", "No such file")])
def test_area_unreadable(lef, message):
    with pytest.raises(CellError, match=message):
        cells.area_um2(CASES / lef)


def test_unknown_cell():
    with pytest.raises(CellError, match="nocell"):
        cells.cell("nocell")


# tesmo char

def no_run(*args, **kwargs):
    pytest.fail("the characteriser ran a simulation it should have refused")


@pytest.mark.parametrize("argv", [["--corner", "hot"], ["--corner", "typ,hot"],
                                  ["--corner", ""], ["-j", "0"]])
def test_char_refuses_arguments(monkeypatch, tmp_path, capsys, argv):
    monkeypatch.setattr(measure, "run", no_run)
    out = tmp_path / "lib"
    assert characterise.main(argv + ["--out", str(out), "--lef", str(CASES)]) == 2
    assert "tesmo char:" in capsys.readouterr().err
    assert not out.exists()


def test_char_without_extracted_netlists(monkeypatch, tmp_path, capsys):
    empty = tmp_path / "extracted"
    empty.mkdir()
    lookup = deck.netlist
    monkeypatch.setattr(deck, "netlist", lambda name, extracted=None: lookup(name, empty))
    monkeypatch.setattr(measure, "run", no_run)
    out = tmp_path / "lib"
    argv = ["tesmo_rbuf_4", "tesmo_foot1_hv", "--corner", "typ", "-j", "1",
            "--out", str(out), "--lef", str(CASES)]
    assert characterise.main(argv) == 2
    assert "run `signoff extract signoff/tesmo.toml`" in capsys.readouterr().err
    assert not out.exists()


def test_char_writes_both_views_of_each_corner(monkeypatch, tmp_path, capsys):
    scale = {"typ": 1.0, "slow": 3.0}

    def leakage(cell, corner, mode, run_dir, extracted=None):
        figures = ACTIVE if mode == "active" else SLEEP
        return [(state, power * scale[corner]) for state, power in figures[cell.name]]

    monkeypatch.setattr(measure, "run_leakage", leakage)
    monkeypatch.setattr(measure, "run_capacitance", lambda cell, pin, *rest, **kwargs: CAPS[pin])
    monkeypatch.setattr(measure, "run_arc", lambda *args, **kwargs: arc_tables())
    argv = ["tesmo_rbuf_4", "tesmo_foot1_hv", "--corner", "typ,slow", "-j", "1",
            "--out", str(tmp_path), "--lef", str(CASES)]
    assert characterise.main(argv) == 0
    written = sorted(p.name for p in tmp_path.iterdir())
    assert written == sorted(f"{liberty.library_name(c, m)}.lib"
                             for c in ("typ", "slow") for m in ("active", "sleep"))
    assert "| tesmo_rbuf_4 | slow | 4500 / 2100 | 18.9 / 2.7 |" in capsys.readouterr().out
    for corner in ("typ", "slow"):
        active = libread.read(tmp_path / f"{liberty.library_name(corner, 'active')}.lib")
        sleep = libread.read(tmp_path / f"{liberty.library_name(corner, 'sleep')}.lib")
        assert active.leakage("tesmo_rbuf_4", {"A": 1}) == pytest.approx(700 * scale[corner])
        assert sleep.leakage("tesmo_rbuf_4", {"A": 1}) == pytest.approx(0.9 * scale[corner])
        assert active.leakage("tesmo_foot1_hv", {"SLEEP": 0}) == pytest.approx(45.6 * scale[corner])
        assert sleep.leakage("tesmo_foot1_hv", {"SLEEP": 1}) == pytest.approx(87.1 * scale[corner])
        assert active.number(active.cell("tesmo_foot1_hv"), "area") == pytest.approx(72.576)
        rise = active.timing("tesmo_rbuf_4", "X", "A", "cell_rise")
        assert rise.values[2][2] == pytest.approx(delay_ns("rise", 2, 2))


# jobs

def test_jobs_of_a_latch():
    jobs = characterise.jobs_for("tesmo_cfglat_1", "slow", Path("root"))
    assert [(j.corner, j.cell) for j in jobs] == [("slow", "tesmo_cfglat_1")] * len(jobs)
    assert [(j.what, j.key) for j in jobs] == [
        ("leakage", "active"), ("leakage", "sleep"), ("constraint", "setup"), ("constraint", "hold"),
        ("capacitance", "D"), ("capacitance", "G"), ("arc", 0), ("arc", 1), ("arc", 2), ("arc", 3)]


def test_arc_jobs_go_to_their_own_runner(monkeypatch):
    called = []
    monkeypatch.setattr(measure, "run_arc", lambda cell, k, *rest: called.append(("measure", k)))
    monkeypatch.setattr(characterise.sequential, "run_edge_arc",
                        lambda cell, k, *rest: called.append(("sequential", k)))
    for job in characterise.jobs_for("tesmo_cfglat_1", "typ", Path("root")):
        if job.what == "arc":
            job.thunk()
    assert called == [("measure", 0), ("measure", 1), ("sequential", 2), ("sequential", 3)]


def test_job_is_frozen():
    job = characterise.Job("typ", "tesmo_rbuf_4", "arc", 0, lambda: None)
    with pytest.raises(AttributeError):
        job.key = 1


@pytest.mark.parametrize("what, key", [("arcs", 0), ("leakage", "drowsy"), ("leakage", None)])
def test_job_of_no_figure_is_refused(what, key):
    with pytest.raises(CellError, match="tesmo_rbuf_4 at typ"):
        characterise.Job("typ", "tesmo_rbuf_4", what, key, lambda: None)


def test_results_are_stored_by_the_job_fields(monkeypatch, tmp_path):
    def jobs_for(name, corner, root):
        return [characterise.Job(corner, name, "leakage", "active", lambda: [("active", corner, name)]),
                characterise.Job(corner, name, "leakage", "sleep", lambda: [("sleep", corner, name)]),
                characterise.Job(corner, name, "capacitance", "A", lambda: (corner, name)),
                characterise.Job(corner, name, "constraint", "hold", lambda: {"hold": corner}),
                characterise.Job(corner, name, "arc", 3, lambda: (name, corner))]
    monkeypatch.setattr(characterise, "jobs_for", jobs_for)
    figures = characterise.characterise(["tesmo_rbuf_4", "tesmo_foot1_hv"], ["typ", "slow"], 2,
                                        tmp_path, CASES)
    for corner in ("typ", "slow"):
        for name in ("tesmo_rbuf_4", "tesmo_foot1_hv"):
            fig = figures[(corner, name)]
            assert fig.active == [("active", corner, name)] and fig.sleep == [("sleep", corner, name)]
            assert fig.capacitance == {"A": (corner, name)}
            assert fig.constraints == {"hold": {"hold": corner}}
            assert fig.arcs == {3: (name, corner)}
