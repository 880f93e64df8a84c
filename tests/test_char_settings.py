import shutil
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tesmo.char import cells, deck, measure, sequential
from tesmo.spice import CORNERS, SpiceError, run

pytestmark = pytest.mark.simulation

BUILD = Path(__file__).resolve().parent.parent / "build"
RBUF = cells.cell("tesmo_rbuf_4")
LATCH = cells.cell("tesmo_cfglat_1")
# the settings before the settled windows: a 15 ns per pF tail, a 1 ps step floor and no
# probe; the latch's output settles in a first window only with a longer tail
SLOWER = deck.Window(tail=15.0, floor=0.001, slews=0)
SLOWER_LATCH = deck.Window(tail=60.0, floor=0.001, slews=0)
# the fastest edge at the lightest load (where the step floor bites), the kit's middle
# point, and the heaviest load at the slowest slew
POINTS = [(0, 0), (2, 2), (4, 4)]


@pytest.fixture
def run_dir():
    for name in ("tesmo_rbuf_4", "tesmo_cfglat_1", "tesmo_foot1_hv"):
        path = deck.EXTRACTED / f"{name}.spice"
        assert path.is_file(), f"{path} missing: run `signoff extract signoff/tesmo.toml` first"
    BUILD.mkdir(parents=True, exist_ok=True)
    path = Path(tempfile.mkdtemp(prefix="test_char_settings_", dir=BUILD))
    yield path
    shutil.rmtree(path)


def both(first, second):
    with ThreadPoolExecutor(max_workers=2) as pool:
        a, b = pool.submit(first), pool.submit(second)
        return a.result(), b.result()


def assert_close(new, old):
    for edge in ("rise", "fall"):
        for point in POINTS:
            n, o = getattr(new, edge)[point], getattr(old, edge)[point]
            where = f"{edge} {point}"
            assert n.delay == pytest.approx(o.delay, rel=0.005), where
            assert n.slew == pytest.approx(o.slew, rel=0.005), where
            assert n.energy == pytest.approx(o.energy, rel=0.01), where


def test_combinational_arc_to_slower_settings(run_dir):
    new, old = both(
        lambda: measure.run_arc(RBUF, 0, "typ", run_dir / "new", grid=POINTS),
        lambda: measure.run_arc(RBUF, 0, "typ", run_dir / "slower", grid=POINTS, window=SLOWER))
    assert_close(new, old)


def test_latch_data_arc_to_slower_settings(run_dir):
    # the latch's output edge at the lightest load is the fastest that any arc measures
    arc = next(k for k, a in enumerate(LATCH.arcs) if a.timing_type == "combinational")
    new, old = both(
        lambda: measure.run_arc(LATCH, arc, "typ", run_dir / "new", grid=POINTS),
        lambda: measure.run_arc(LATCH, arc, "typ", run_dir / "slower", grid=POINTS,
                                window=SLOWER_LATCH))
    assert_close(new, old)


def test_enable_arc_to_slower_settings(run_dir):
    new, old = both(
        lambda: sequential.run_edge_arc(LATCH, 2, "typ", run_dir / "new", grid=POINTS),
        lambda: sequential.run_edge_arc(LATCH, 2, "typ", run_dir / "slower", grid=POINTS,
                                        window=SLOWER_LATCH))
    assert_close(new, old)
    assert not (run_dir / "slower" / "longer").exists()
    assert not (run_dir / "new" / "longer").exists()


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_latch_leakage_in_one_session_to_one_state_a_session(run_dir, corner):
    together = sequential.run_latch_leakage(LATCH, corner, run_dir / "together")
    states = sequential.latch_states(LATCH)
    assert [s for s, _ in together] == states
    for k, (state, power) in enumerate(together):
        [(alone_state, alone)] = sequential.run_latch_leakage(LATCH, corner, run_dir / f"state{k}",
                                                              states=[state])
        assert alone_state == state
        assert power == pytest.approx(alone, rel=0.01), state


def test_window_too_short_raises(run_dir):
    """The heaviest load at the slowest slew, stopped 1 ns after the input's edge:
    the deck's own figures show the output short of its rail."""
    samples = measure.arc_samples([(4, 4)], deck.Window(tail=0.0))
    figures = run(measure.arc_deck(RBUF, 0, CORNERS["typ"], deck.EXTRACTED, samples), run_dir,
                  deck.expected(samples))
    with pytest.raises(SpiceError, match="rise_4_4: unsettled"):
        deck.arc_figures(figures, CORNERS["typ"], "positive_unate", samples)
    assert deck.unsettled(samples[1], figures, CORNERS["typ"].vdd)


def test_probe_too_short_raises(run_dir):
    """The probe's samples over the first windows without a probe (1 ns plus 8 ns
    per pF): the latch's output at the heaviest load is short of its rail, and no
    line is drawn."""
    corner = CORNERS["typ"]
    samples = measure.arc_samples(deck.PROBE_GRID, deck.Window(slews=0))
    with pytest.raises(SpiceError, match="probe rise_0_4: unsettled"):
        deck.probe(lambda chosen: measure.arc_deck(LATCH, 0, corner, deck.EXTRACTED, chosen),
                   samples, corner, run_dir, run)


# the constraint deck's earlier edge at START_NS against the old deck's wait of a few ns;
# offsets near the limits in lib/ at the middle slew, and for setup the open latch's
CONSTRAINT_TRIALS = {
    "setup": [("near", 0.4287), ("past", 0.4487), ("open", 2.0)],
    "hold": [("near", -0.2724), ("past", -0.2524)],
}


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_constraint_deck_to_slower_settings(run_dir, monkeypatch, kind):
    point = sequential.Point(kind, 2, "rise")
    trials = [(name, point, offset) for name, offset in CONSTRAINT_TRIALS[kind]]
    expect = [f"m_{name}" for name, _ in CONSTRAINT_TRIALS[kind]]
    new = run(sequential.constraint_deck(LATCH, CORNERS["typ"], trials), run_dir / "new", expect)
    monkeypatch.setattr(sequential, "START_NS", 3.0)
    old = run(sequential.constraint_deck(LATCH, CORNERS["typ"], trials), run_dir / "slower", expect)
    for name, _ in CONSTRAINT_TRIALS[kind]:
        if name == "open":
            continue
        if kind == "setup":
            a = sequential.criterion(point, new[f"m_{name}"], new["m_open"])
            b = sequential.criterion(point, old[f"m_{name}"], old["m_open"])
            # a tenth of the push-out that defines setup
            assert a == pytest.approx(b, abs=0.1 * sequential.PUSH_OUT), name
        else:
            a = sequential.criterion(point, new[f"m_{name}"], None)
            b = sequential.criterion(point, old[f"m_{name}"], None)
            # 1% of VDD in the output's move
            assert a == pytest.approx(b, abs=0.01), name
