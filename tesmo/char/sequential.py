"""Latch decks: the enable's arcs, setup and hold of the data against the enable's
falling edge, and leakage states that include the stored bit.

Setup is the data-to-enable time at which the data's delay to the output has
grown by PUSH_OUT over its delay with the latch open; hold is the enable-to-data
time at which a data change after the enable falls moves the output by GLITCH of
VDD. Both are kept tight, so that the latch is disturbed well within 30% short of
either. Each is found per point by a bracketing search: every ngspice run evaluates
OFFSETS times across the current bracket, and the limit is the secant (linear)
interpolation of the criterion between the last two offsets that straddle it.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from tesmo.spice import CORNERS, Corner, SpiceError, run

from .cells import LOADS_PF, SLEW_HIGH, SLEW_LOW, SLEWS_NS, Cell, CellError, fixture, when
from .deck import (EDGES, EXTRACTED, GRID, WINDOW, ArcTables, Sample, Window, arc_measures,
                   other_outputs, run_samples, setup, window_ns)

CONSTRAINT_SLEWS = (0, 2, 4)     # the enable's slews of the constraint tables (SLEWS_NS indices)
PUSH_OUT = 0.005                 # setup: data-to-output delay 0.5% over the open latch's
GLITCH = 0.25                    # hold: the output moves 25% of VDD toward the new data
OFFSETS = 4                      # times per point in one run
RUNS = 6                         # runs per point at most
RESOLUTION_NS = 0.005            # the search stops once its bracket is this narrow
REFERENCE_NS = 0.8               # setup's open-latch run: this much before the met end
SETTLE_NS = 1.5                  # run on this long after the later edge
STORED_LOW, STORED_HIGH = 0.10, 0.90   # a storage node between these shares of VDD is unresolved


def _ramp(slew_ns: float) -> float:
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def _pwl(points) -> str:
    return " ".join(f"{t:.6g}n {v:.6g}" for t, v in points)


# -- the enable's arcs: the latch opens on data that differs from the stored bit

# the enable falls, the data changes and the enable starts to rise at these times (ns)
EDGE_FALLS, EDGE_DATA, EDGE_RISES = 0.1, 0.3, 0.6


def edge_samples(grid=GRID, window: Window = WINDOW) -> list[Sample]:
    """Both output edges at each grid point; energy is counted from just before the
    enable starts to rise."""
    samples = []
    for edge in EDGES:
        for i, j in grid:
            ramp, stop, step = window_ns(SLEWS_NS[i], LOADS_PF[j], window)
            samples.append(Sample(edge, i, j, EDGE_RISES + ramp / 2, EDGE_RISES - 0.05,
                                  EDGE_RISES + stop, step))
    return samples


def edge_arc_deck(cell: Cell, arc_index: int, corner: Corner, extracted: Path = EXTRACTED,
                  samples=None) -> str:
    """One session for an enable arc (rising_edge) over the grid (default every
    sample of edge_samples). The latch starts open on the old value, closes, the
    data moves to the new value, and the measured edge opens it again."""
    arc = cell.arcs[arc_index]
    latch = cell.latch
    if latch is None or arc.related != latch.enable or arc.timing_type != "rising_edge":
        raise CellError(f"{cell.name}: {arc.related} to {arc.output} is not a latch enable arc")
    if not fixture(cell.name):
        raise CellError(f"{cell.name}: a gated cell needs its footer in a fixture")
    vdd = corner.vdd
    nodes = {arc.related: "IN", latch.data: "DATA", arc.output: "OUT",
             "VDD": "VDDC", "VSS": "VSS", "VGND": "VGND"}
    extra = other_outputs(cell, arc.output, nodes)
    lines = setup(cell, corner, f"{cell.name} {arc.related} to {arc.output} at {corner.name}: "
                  "delay, slew, energy and input charge over the grid",
                  extracted, nodes, with_fixture=True)
    lines += ["vmeas VDD VDDC 0", "vvdd VDD 0 {vdd}", "vvss VSS 0 0",
              "vin IN 0 pwl(0 0 1 0)", "vdata DATA 0 pwl(0 0 1 0)", "cload OUT 0 1f",
              *extra, ".control"]
    inverted = cell.functions[arc.output] == latch.state_n
    for sample in edge_samples() if samples is None else samples:
        new = (sample.edge == "rise") != inverted          # the data bit that makes this edge
        d_old, d_new = (0.0, vdd) if new else (vdd, 0.0)
        ramp, stop = _ramp(SLEWS_NS[sample.slew]), sample.stop
        enable = [(0, vdd), (EDGE_FALLS, vdd), (EDGE_FALLS + 0.02, 0.0), (EDGE_RISES, 0.0),
                  (EDGE_RISES + ramp, vdd), (stop + 1, vdd)]
        data_wave = [(0, d_old), (EDGE_DATA, d_old), (EDGE_DATA + 0.02, d_new), (stop + 1, d_new)]
        lines += [
            f"alter @vin[pwl] = [ {_pwl(enable)} ]",
            f"alter @vdata[pwl] = [ {_pwl(data_wave)} ]",
            f"alter cload = {LOADS_PF[sample.load]:g}p",
            f"tran {sample.step / 4:.6g}n {stop:.6g}n 0 {sample.step:.6g}n",
            # leakage is read with the latch open, before the enable falls: once the data has
            # changed, the closed latch draws a current that decays over tens of ns
            *arc_measures(sample, "rise", vdd, EDGE_FALLS / 2),
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_edge_arc(cell: Cell, arc_index: int, corner_name: str, run_dir: Path,
                 extracted: Path = EXTRACTED, grid=GRID, window: Window = WINDOW) -> ArcTables:
    corner = CORNERS[corner_name]
    return run_samples(lambda samples: edge_arc_deck(cell, arc_index, corner, extracted, samples),
                       edge_samples(grid, window), corner, "non_unate", run_dir, run)


# -- setup and hold of the data against the enable's falling edge

@dataclass(frozen=True)
class Point:
    kind: str              # setup or hold
    slew: int              # index of the enable's slew in SLEWS_NS
    edge: str              # the data's edge: rise or fall


def points(kind: str) -> list[Point]:
    return [Point(kind, i, edge) for i in CONSTRAINT_SLEWS for edge in ("rise", "fall")]


def _times(point: Point, offset: float) -> tuple[float, float, float]:
    """(the enable's 50% crossing, the data's, stop) in ns; offset is setup (data
    before the enable) or hold (data after it). The data's edge has the enable's
    slew, and the earliest one a run can ask for starts at 0.2 ns."""
    ramp = _ramp(SLEWS_NS[point.slew])
    enable_mid = first_bracket(point)[0] + REFERENCE_NS + ramp / 2 + 0.2
    data_mid = enable_mid - offset if point.kind == "setup" else enable_mid + offset
    return enable_mid, data_mid, max(enable_mid, data_mid) + SETTLE_NS


def first_bracket(point: Point) -> tuple[float, float]:
    """(met, missed): the data's whole edge and the output's answer clear of the
    enable's edge, and the data's edge past it on the wrong side."""
    ramp = _ramp(SLEWS_NS[point.slew])
    clear = 1.5 * ramp + 0.6
    return clear, -clear


def constraint_deck(cell: Cell, corner: Corner, trials, extracted: Path = EXTRACTED) -> str:
    """One session: each trial (name, point, offset) is one transient and prints
    m_<name>. Setup: the output's distance from its new level, integrated from the
    data's 50% crossing, over VDD; for one edge shape this is its delay plus a
    constant, it is smooth, and unlike a crossing it can't fail to be measured.
    Hold: the output's largest move toward the new data after the enable starts to
    fall, in VDD."""
    latch = cell.latch
    if latch is None:
        raise CellError(f"{cell.name}: not a latch")
    if not fixture(cell.name):
        raise CellError(f"{cell.name}: a gated cell needs its footer in a fixture")
    vdd = corner.vdd
    out = cell.state_output
    nodes = {latch.enable: "EN", latch.data: "DATA", out: "OUT", "VDD": "VDD",
             "VSS": "VSS", "VGND": "VGND"}
    extra = other_outputs(cell, out, nodes)
    lines = setup(cell, corner, f"{cell.name} setup and hold of {latch.data} against "
                  f"{latch.enable} falling at {corner.name}", extracted, nodes, with_fixture=True)
    lines += ["vvdd VDD 0 {vdd}", "vvss VSS 0 0", "ven EN 0 pwl(0 0 1 0)",
              "vdata DATA 0 pwl(0 0 1 0)", "cload OUT 0 1f", *extra, ".control"]
    for name, point, offset in trials:
        enable_mid, data_mid, stop = _times(point, offset)
        enable_ramp = data_ramp = _ramp(SLEWS_NS[point.slew])
        old, new = (0.0, vdd) if point.edge == "rise" else (vdd, 0.0)
        enable = [(0, vdd), (enable_mid - enable_ramp / 2, vdd), (enable_mid + enable_ramp / 2, 0.0),
                  (stop + 1, 0.0)]
        data = [(0, old), (data_mid - data_ramp / 2, old), (data_mid + data_ramp / 2, new),
                (stop + 1, new)]
        lines += [f"* trial {name} {point.kind} {point.slew} {point.edge} {offset:.9g}",
                  f"alter @ven[pwl] = [ {_pwl(enable)} ]",
                  f"alter @vdata[pwl] = [ {_pwl(data)} ]",
                  f"tran 5p {stop:.6g}n 0 10p"]
        if point.kind == "setup":
            distance = f"({vdd:g} - v(OUT)) / {vdd:g}" if point.edge == "rise" else f"v(OUT) / {vdd:g}"
            lines += [f"let distance = {distance}",
                      f"meas tran m_{name} integ distance from={data_mid:.6g}n to={stop:.6g}n"]
        else:
            start = enable_mid - enable_ramp / 2
            if point.edge == "rise":
                lines += [f"meas tran x_{name} max v(OUT) from={start:.6g}n to={stop:.6g}n",
                          f"let m_{name} = x_{name} / {vdd:g}"]
            else:
                lines += [f"meas tran x_{name} min v(OUT) from={start:.6g}n to={stop:.6g}n",
                          f"let m_{name} = ({vdd:g} - x_{name}) / {vdd:g}"]
            lines.append(f"print m_{name}")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def criterion(point: Point, measured: float, reference: float | None) -> float:
    """Falls as the offset grows, and is zero at the limit: setup, the delay's
    push-out over the open latch's less PUSH_OUT (capped at 1, where the data is
    not taken); hold, the output's move less GLITCH."""
    if point.kind == "setup":
        if not reference or reference <= 0:
            raise SpiceError(f"setup {point}: no open-latch delay to compare with")
        return min(measured / reference - 1.0 - PUSH_OUT, 1.0)
    return measured - GLITCH


@dataclass
class Search:
    point: Point
    met: tuple[float, float]           # (offset, criterion < 0)
    missed: tuple[float, float]        # (offset, criterion >= 0)
    runs: int = 0

    def offsets(self) -> list[float]:
        lo, hi = sorted((self.met[0], self.missed[0]))
        step = (hi - lo) / (OFFSETS + 1)
        return [lo + step * (k + 1) for k in range(OFFSETS)]

    def update(self, results: list[tuple[float, float]]) -> None:
        """The new bracket: the largest offset that still misses, and the next one
        above it; a non-monotonic criterion thus never lowers the limit."""
        seen = sorted([self.met, self.missed, *results])
        if self.met[0] < self.missed[0]:          # offsets grow toward the met side only
            raise SpiceError(f"{self.point}: bracket reversed")
        missed = max((x for x in seen if x[1] >= 0), key=lambda x: x[0])
        above = [x for x in seen if x[0] > missed[0] and x[1] < 0]
        if not above:
            raise SpiceError(f"{self.point}: no offset above {missed[0]:g} ns meets the criterion")
        self.missed, self.met = missed, min(above, key=lambda x: x[0])
        self.runs += 1

    def done(self) -> bool:
        return abs(self.met[0] - self.missed[0]) <= RESOLUTION_NS

    def limit(self) -> float:
        """Secant between the straddling offsets: where the criterion is zero."""
        (x0, f0), (x1, f1) = self.met, self.missed
        if f1 == f0:
            return x0
        return x0 - f0 * (x1 - x0) / (f1 - f0)


def search(kind: str, cell: Cell, corner_name: str, run_dir: Path,
           extracted: Path = EXTRACTED, runner=run) -> dict[Point, float]:
    """The limit of every point of one kind (setup or hold), in s, all points run
    together: first the bracket's ends (and for setup the open latch's delay), then
    OFFSETS times per point per run, at most RUNS runs in all."""
    corner = CORNERS[corner_name]
    pts = points(kind)
    trials = []
    for k, p in enumerate(pts):
        met, missed = first_bracket(p)
        trials += [(f"a{k}", p, met), (f"b{k}", p, missed)]
        if kind == "setup":
            trials.append((f"r{k}", p, met + REFERENCE_NS))
    figures = runner(constraint_deck(cell, corner, trials, extracted), run_dir / "run1",
                     [f"m_{n}" for n, _, _ in trials])
    searches, reference = [], {}
    for k, p in enumerate(pts):
        reference[p] = figures.get(f"m_r{k}")
        met, missed = first_bracket(p)
        fa = criterion(p, figures[f"m_a{k}"], reference[p])
        fb = criterion(p, figures[f"m_b{k}"], reference[p])
        if not (fa < 0 <= fb):
            raise SpiceError(f"{cell.name} {corner_name} {kind} {p.edge} at slew "
                             f"{SLEWS_NS[p.slew]} ns: the first bracket does not straddle the "
                             f"limit ({met:g} ns gives {fa:.3g}, {missed:g} ns gives {fb:.3g})")
        searches.append(Search(p, (met, fa), (missed, fb), runs=1))
    run_index = 1
    while run_index < RUNS and not all(s.done() for s in searches):
        run_index += 1
        trials = [(f"t{k}_{n}", s.point, x) for k, s in enumerate(searches) if not s.done()
                  for n, x in enumerate(s.offsets())]
        figures = runner(constraint_deck(cell, corner, trials, extracted),
                         run_dir / f"run{run_index}", [f"m_{n}" for n, _, _ in trials])
        for k, s in enumerate(searches):
            if s.done():
                continue
            s.update([(x, criterion(s.point, figures[f"m_t{k}_{n}"], reference[s.point]))
                      for n, x in enumerate(s.offsets())])
    return {s.point: s.limit() * 1e-9 for s in searches}


# -- leakage states with the stored bit

def latch_states(cell: Cell) -> list[dict]:
    """Open latch: each data bit (the stored bit follows it); closed: each data bit
    with each stored bit. Keys are the inputs and the output that carries the bit."""
    latch = cell.latch
    out = cell.state_output
    states = []
    for enable in (0, 1):
        for data in (0, 1):
            for stored in ((0, 1) if enable == 0 else (data,)):
                states.append({latch.data: data, latch.enable: enable, out: stored})
    return states


def latch_leakage_deck(cell: Cell, corner: Corner, states: list[dict],
                       extracted: Path = EXTRACTED) -> str:
    """One session for the active latch on its footer: an operating point per
    state. .nodeset puts the storage nodes at the state's bit through the
    parameter stored, which alterparam and reset change between states; each
    state prints its storage nodes so that an unresolved one is refused."""
    latch = cell.latch
    vdd = corner.vdd
    bit, bit_n = latch.storage
    nodes = {p: p for p in cell.inputs}
    nodes.update({o: o for o in cell.functions})
    nodes.update({"VSS": "VSS", "VGND": "VGND", "VDD": "VDDC"})
    lines = setup(cell, corner, f"{cell.name} active leakage at {corner.name}, "
                  f"{', '.join(when(s) for s in states)}", extracted, nodes, with_fixture=True)
    lines += ["vvdd VDD 0 {vdd}", "vvss VSS 0 0", "vmeas VDD VDDC 0",
              *[f"vin_{p} {p} 0 0" for p in cell.inputs],
              ".param stored=0",
              f".nodeset v(xdut.{bit})={{stored * vdd}} v(xdut.{bit_n})={{(1 - stored) * vdd}}",
              ".control"]
    out = cell.state_output
    for k, state in enumerate(states):
        # reset undoes every alter, so the inputs are set after it
        lines += [f"alterparam stored = {state[out]}", "reset",
                  *[f"alter vin_{p} dc = {vdd * state[p]:g}" for p in cell.inputs], "op"]
        terms = [f"{vdd:g} * i(vmeas)"] + [f"- {vdd * state[p]:g} * i(vin_{p})" for p in cell.inputs]
        lines += [f"let power_{k} = {' '.join(terms)}", f"let stored_{k} = v(xdut.{bit}) / {vdd:g}",
                  f"let stored_n_{k} = v(xdut.{bit_n}) / {vdd:g}",
                  f"print power_{k} stored_{k} stored_n_{k}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def resolved(state: dict, stored: float, stored_n: float, bit: int, what: str) -> None:
    """Refuse a storage node between STORED_LOW and STORED_HIGH of VDD, or one that
    holds the other bit."""
    for name, share, want in (("the bit", stored, bit), ("its inverse", stored_n, 1 - bit)):
        if STORED_LOW < share < STORED_HIGH:
            raise SpiceError(f"{what} {when(state)}: {name} at {share:.0%} of VDD is "
                             "unresolved; the state is refused, not averaged")
        if (share >= STORED_HIGH) != bool(want):
            raise SpiceError(f"{what} {when(state)}: {name} at {share:.0%} of VDD holds the "
                             "other bit")


def run_latch_leakage(cell: Cell, corner_name: str, run_dir: Path, extracted: Path = EXTRACTED,
                      runner=run, states=None) -> list[tuple[dict, float]]:
    """[(state, power in W)] of the given states (default every one), in one session."""
    corner = CORNERS[corner_name]
    out = cell.state_output
    states = latch_states(cell) if states is None else states
    figures = runner(latch_leakage_deck(cell, corner, states, extracted), run_dir,
                     [f"{name}_{k}" for k in range(len(states))
                      for name in ("power", "stored", "stored_n")])
    results = []
    for k, state in enumerate(states):
        resolved(state, figures[f"stored_{k}"], figures[f"stored_n_{k}"], state[out],
                 f"{cell.name} {corner_name}")
        if figures[f"power_{k}"] <= 0:
            raise SpiceError(f"{cell.name} {corner_name} {when(state)}: power "
                             f"{figures[f'power_{k}']:g} W is not positive")
        results.append((state, figures[f"power_{k}"]))
    return results
