"""What the combinational and the latch decks share: a deck's set-up, an arc's
transients and measures, and the figures read from an arc run."""
from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path

from tesmo import paths
from tesmo.spice import Corner, SpiceError

from .cells import (DELAY_POINT, LOADS_PF, SLEW_HIGH, SLEW_LOW, SLEWS_NS, Cell, CellError,
                    fixture, ports)

EXTRACTED = paths.EXTRACTED
T0_NS = 0.05                     # input edge starts here, after the operating point
OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-18 gmin=1e-15"
GRID = tuple((i, j) for i in range(len(SLEWS_NS)) for j in range(len(LOADS_PF)))
EDGES = ("rise", "fall")
MEASURES = "dsqclvi"             # delay, slew, charges, leakage, OUT and VDD current at the end
SETTLED_SHARE = 1e-3             # OUT within this share of VDD of its rail at the end
SETTLED_ENERGY = 1e-3            # VDD's excess over the leakage for one slew, against the energy
RETRY_SLEWS = 10                 # a second window ends this many output slews after OUT's 50%
EDGE_STEPS = 20                  # predicted output slew over a first window's largest time step, at least
RETRY_STEPS = 50                 # output slew over the second window's largest time step
FIRST_SLEWS = 7                  # a first window: predicted output slews after the input's edge


@dataclass(frozen=True)
class Window:
    tail: float = 8.0            # ns per pF of load, after the input's edge and 1 ns
    floor: float = 0.005         # ns, the largest time step is never set below this
    slews: float = FIRST_SLEWS   # predicted output slews after the input's edge; 0: no probe


WINDOW = Window()
# the probe: the fastest input slew at the lightest and the heaviest load, over a window
# long enough for a _1 drive at the slow corner
PROBE_GRID = ((0, 0), (0, len(LOADS_PF) - 1))
PROBE = Window(tail=80.0, slews=0)
PROBE_STEPS = 500                # the probe's window over its largest time step


@dataclass(frozen=True)
class Point:
    delay: float                 # s, input 50% to output 50%
    slew: float                  # s, output 20% to 80%
    energy: float                # J, internal: supplies less leakage and the load's CV2
    charge: float                # C, delivered by the input source over the event


@dataclass(frozen=True)
class ArcTables:
    rise: dict                   # (slew index, load index) -> Point, output rising
    fall: dict


@dataclass(frozen=True)
class Sample:
    """One transient of an arc run: an output edge at one grid point. The related
    input crosses 50% at mid; energy is counted from start to stop, where the
    output must have settled; step is the largest time step (all in ns)."""
    edge: str
    slew: int
    load: int
    mid: float
    start: float
    stop: float
    step: float

    @property
    def tag(self) -> str:
        return f"{self.edge}_{self.slew}_{self.load}"


def netlist(name: str, extracted: Path = EXTRACTED) -> Path:
    path = Path(extracted).resolve() / f"{name}.spice"
    if not path.is_file():
        raise CellError(f"no extracted netlist {path}: run `signoff extract signoff/tesmo.toml`")
    return path


def fixture_cells(lines) -> list[str]:
    names = []
    for line in lines:
        words = line.split()
        if words and words[0][:1].upper() == "X" and words[-1] not in names:
            names.append(words[-1])
    return names


def setup(cell: Cell, corner: Corner, title: str, extracted: Path, nodes: dict,
          with_fixture: bool) -> list[str]:
    """Title, corner, includes, the cell instance and, with_fixture, the cell's
    fixture; nodes maps a port to its net."""
    order = ports(netlist(cell.name, extracted), cell.name)
    missing = [p for p in order if p not in nodes]
    if missing:
        raise CellError(f"{cell.name}: no net for port(s) {', '.join(missing)}")
    lines = [f"* {title}", corner.header().rstrip(), OPTIONS,
             f".include {netlist(cell.name, extracted)}"]
    fixture_lines = fixture(cell.name) if with_fixture else []
    for name in fixture_cells(fixture_lines):
        if name != cell.name:
            lines.append(f".include {netlist(name, extracted)}")
    lines.append(f"xdut {' '.join(nodes[p] for p in order)} {cell.name}")
    return lines + fixture_lines


def window_ns(slew_ns: float, load_pf: float, window: Window = WINDOW) -> tuple[float, float, float]:
    """Ramp, stop time and largest step of one grid point's transient (ns)."""
    ramp = slew_ns / (SLEW_HIGH - SLEW_LOW)
    stop = T0_NS + ramp + 1.0 + window.tail * load_pf
    # the largest step grows with the load, whose edges are slower
    step = min(max(ramp / 15.0, window.floor), 0.01 + 0.02 * load_pf)
    return ramp, stop, step


def other_outputs(cell: Cell, output: str, nodes: dict) -> list[str]:
    """Every output but the measured one, on its own net with 1 fF."""
    lines = []
    for other in cell.functions:
        if other != output:
            nodes[other] = f"OUT_{other}"
            lines.append(f"cside_{other} OUT_{other} 0 1f")
    return lines


def arc_measures(sample: Sample, in_edge: str, vdd: float, leak_at: float) -> list[str]:
    """One transient's measures: delay from IN to OUT, OUT's slew, the charge from
    VDD and from IN over the sample, the leakage current at leak_at, and OUT and
    the VDD current at the sample's stop."""
    t, out_edge = sample.tag, sample.edge
    lo, mid, hi = SLEW_LOW * vdd, DELAY_POINT * vdd, SLEW_HIGH * vdd
    first, second = (lo, hi) if out_edge == "rise" else (hi, lo)
    return [
        f"meas tran d_{t} trig v(IN) val={mid:.6g} {in_edge}=1 targ v(OUT) val={mid:.6g} {out_edge}=1",
        f"meas tran a_{t} when v(OUT)={first:.6g} {out_edge}=1",
        f"meas tran b_{t} when v(OUT)={second:.6g} {out_edge}=1",
        f"meas tran q_{t} integ i(vmeas) from={sample.start:.6g}n to={sample.stop:.6g}n",
        f"meas tran c_{t} integ i(vin) from={sample.start:.6g}n to={sample.stop:.6g}n",
        f"meas tran l_{t} find i(vmeas) at={leak_at:.6g}n",
        f"let s_{t} = b_{t} - a_{t}",
        f"let v_{t} = v(OUT)[length(time) - 1]",
        f"let i_{t} = i(vmeas)[length(time) - 1]",
        f"print s_{t} v_{t} i_{t}",
        "destroy all",
    ]


def expected(samples) -> list[str]:
    return [f"{k}_{s.tag}" for s in samples for k in MEASURES]


def _figure(figures: dict, name: str) -> float:
    try:
        return figures[name]
    except KeyError:
        raise SpiceError(f"figure '{name}' missing from the arc run") from None


def energy(sample: Sample, figures: dict, vdd: float) -> float:
    """Internal energy (J): the VDD pin's over the sample, less its leakage and, for a
    rising output, less the load's CV2."""
    t = sample.tag
    leak = _figure(figures, f"l_{t}")
    value = vdd * _figure(figures, f"q_{t}") - vdd * leak * (sample.stop - sample.start) * 1e-9
    if sample.edge == "rise":
        value -= LOADS_PF[sample.load] * 1e-12 * vdd * vdd
    return value


def unsettled(sample: Sample, figures: dict, vdd: float) -> str:
    """Why the output had not settled at the sample's stop, or "": OUT further than
    SETTLED_SHARE of VDD from its rail, or the VDD current so far above the leakage
    that, kept up for one more output slew, it would add SETTLED_ENERGY of the
    point's energy."""
    t = sample.tag
    rail = vdd if sample.edge == "rise" else 0.0
    share = abs(_figure(figures, f"v_{t}") - rail) / vdd
    excess = _figure(figures, f"i_{t}") - _figure(figures, f"l_{t}")
    more = vdd * abs(excess) * _figure(figures, f"s_{t}")
    point = energy(sample, figures, vdd)
    if share <= SETTLED_SHARE and more <= SETTLED_ENERGY * abs(point):
        return ""
    return (f"{t}: unsettled at {sample.stop:.4g} ns, the end of its window: OUT {share:.3%} "
            f"of VDD from its rail, VDD current {excess:.3g} A over the leakage, "
            f"{more:.3g} J in one more slew against {point:.3g} J")


def lengthened(sample: Sample, figures: dict) -> Sample:
    """The sample over a second window: the longer of twice the first and RETRY_SLEWS
    output slews after the output's 50% crossing."""
    t = sample.tag
    after = (_figure(figures, f"d_{t}") + RETRY_SLEWS * _figure(figures, f"s_{t}")) * 1e9
    return replace(sample, stop=max(2 * sample.stop - sample.start, sample.mid + after),
                   step=max(sample.step, _figure(figures, f"s_{t}") * 1e9 / RETRY_STEPS))


@dataclass(frozen=True)
class Line:
    """Output slew against load, in ns and ns per pF."""
    intercept: float
    slope: float

    def slew(self, load_pf: float) -> float:
        return self.intercept + self.slope * load_pf


def line(points) -> Line:
    """The straight line through two (load in pF, slew in ns) points."""
    if len(points) != 2:
        raise SpiceError(f"a slew line needs two points, not {len(points)}")
    (x0, y0), (x1, y1) = sorted(points)
    if x1 <= x0:
        raise SpiceError(f"a slew line needs two loads, not {x0:g} pF twice")
    if y0 <= 0 or y1 < y0:
        raise SpiceError(f"output slew {y0:g} ns at {x0:g} pF and {y1:g} ns at {x1:g} pF: "
                         "not a slew that grows with the load")
    slope = (y1 - y0) / (x1 - x0)
    return Line(y0 - slope * x0, slope)


def probe(make_deck, samples, corner: Corner, run_dir: Path, runner) -> dict[str, Line]:
    """One session over the probe's samples: a line of output slew against load for
    each output edge. Every sample must settle in its window."""
    vdd = corner.vdd
    # the settled tail is most of the window: a coarse largest step keeps it cheap, and
    # the edge's own steps are set by the truncation error
    samples = [replace(s, step=max(s.step, (s.stop - s.start) / PROBE_STEPS)) for s in samples]
    figures = runner(make_deck(samples), run_dir, expected(samples))
    for sample in samples:
        reason = unsettled(sample, figures, vdd)
        if reason:
            raise SpiceError(f"probe {reason}")
    return {edge: line([(LOADS_PF[s.load], _figure(figures, f"s_{s.tag}") * 1e9)
                        for s in samples if s.edge == edge]) for edge in EDGES}


def fitted(sample: Sample, lines: dict, window: Window = WINDOW) -> Sample:
    """The sample's first window from the probe: at least window.slews predicted
    output slews after the input's edge, and the largest step of window_ns with its
    floor at most 1/EDGE_STEPS and the step at least 1/RETRY_STEPS of the predicted
    slew."""
    predicted = lines[sample.edge].slew(LOADS_PF[sample.load])
    # a 5 ps floor on a light load's fast edge would move its slew off the reference's
    floor = replace(window, floor=min(window.floor, predicted / EDGE_STEPS))
    ramp, _, step = window_ns(SLEWS_NS[sample.slew], LOADS_PF[sample.load], floor)
    return replace(sample, stop=max(sample.stop, sample.mid + ramp / 2 + window.slews * predicted),
                   step=max(step, predicted / RETRY_STEPS))


def run_samples(make_deck, samples, corner: Corner, sense: str, run_dir: Path,
                runner, probes=(), window: Window = WINDOW) -> ArcTables:
    """One session over the samples; those whose output has not settled by their
    stop run again in a second session over a longer window, and must settle there.
    Given the probe's samples and window.slews, a probe session first sets each
    sample's window (fitted)."""
    vdd = corner.vdd
    if probes and window.slews:
        lines = probe(make_deck, probes, corner, Path(run_dir) / "probe", runner)
        samples = [fitted(s, lines, window) for s in samples]
    figures = runner(make_deck(samples), run_dir, expected(samples))
    late = [s for s in samples if unsettled(s, figures, vdd)]
    if late:
        longer = {s.tag: lengthened(s, figures) for s in late}
        figures.update(runner(make_deck(list(longer.values())), Path(run_dir) / "longer",
                              expected(longer.values())))
        samples = [longer.get(s.tag, s) for s in samples]
    return arc_figures(figures, corner, sense, samples)


def arc_figures(figures: dict, corner: Corner, sense: str, samples) -> ArcTables:
    """Tables from an arc run; an enable arc is non_unate (its related pin rises
    for both edges). A sample whose output has not settled is refused."""
    vdd = corner.vdd
    tables = {edge: {} for edge in EDGES}
    for sample in samples:
        t = sample.tag
        delay, slew = _figure(figures, f"d_{t}"), _figure(figures, f"s_{t}")
        in_charge = _figure(figures, f"c_{t}")
        if delay <= 0 or slew <= 0:
            raise SpiceError(f"{t}: delay {delay:g} s, slew {slew:g} s: not a transition")
        reason = unsettled(sample, figures, vdd)
        if reason:
            raise SpiceError(reason)
        # the input source delivers charge on a rising input and takes it back on a falling one
        in_rises = sense == "non_unate" or (sample.edge == "rise") == (sense == "positive_unate")
        tables[sample.edge][(sample.slew, sample.load)] = Point(
            delay, slew, energy(sample, figures, vdd), -in_charge if in_rises else in_charge)
    return ArcTables(tables["rise"], tables["fall"])
