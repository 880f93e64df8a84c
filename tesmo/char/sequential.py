"""Latch decks: the enable's arcs, setup and hold of the data against the enable's
falling edge, and leakage states that include the stored bit."""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from tesmo.spice import CORNERS, Corner, SpiceError, run

from .cells import LOADS_PF, SLEW_HIGH, SLEW_LOW, SLEWS_NS, Cell, CellError, fixture, when
from .deck import (EDGES, EXTRACTED, GRID, PROBE, PROBE_GRID, WINDOW, ArcTables, Sample, Window,
                   arc_measures, other_outputs, run_samples, setup, window_ns)

CONSTRAINT_SLEWS = (0, 2, 4)     # the enable's slews of the constraint tables (SLEWS_NS indices)
PUSH_OUT = 0.005                 # setup: data-to-output delay 0.5% over the open latch's
GLITCH = 0.25                    # hold: the output moves 25% of VDD toward the new data
QUIET = 0.1                      # undisturbed: push-out or move within this share of its limit
RESOLUTION_NS = 0.005            # the search stops once its bracket is this narrow
REFINE = 3                       # offsets per run inside an accepted bracket
WIDEN = 4                        # a seeded bracket's first half-width, in steps
WALK = 3                         # steps inward per run
RUNS = 20                        # runs per point at most
EPS = 1e-6                       # offsets this share of a step apart are one
REFERENCE_NS = 0.8               # setup's open-latch run: this much past the clear end
START_NS = 0.2                   # the earlier edge starts here, after the operating point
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
                       edge_samples(grid, window), corner, "non_unate", run_dir, run,
                       edge_samples(PROBE_GRID, PROBE), window)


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
    slew, and the earlier edge starts at START_NS."""
    ramp = _ramp(SLEWS_NS[point.slew])
    lead = offset if point.kind == "setup" else -offset      # data before the enable
    enable_mid = START_NS + ramp / 2 + max(lead, 0.0)
    data_mid = enable_mid - lead
    return enable_mid, data_mid, max(enable_mid, data_mid) + SETTLE_NS


def first_bracket(point: Point) -> tuple[float, float]:
    """(clear, far): the data's whole edge and the output's answer clear of the
    enable's edge, so the latch is undisturbed, and the data's edge as far past it
    on the wrong side, so it misses."""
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


def quiet(point: Point, value: float) -> bool:
    """The criterion shows the latch undisturbed: the push-out or the output's move
    is within QUIET of its limit from zero."""
    share = PUSH_OUT if point.kind == "setup" else GLITCH
    return abs(value + share) <= QUIET * share


def spacing(point: Point) -> float:
    """The walk's step: RESOLUTION_NS times a power of REFINE + 1, the largest not
    above a sixteenth of the edges' ramp, and never less than one such power."""
    ramp = _ramp(SLEWS_NS[point.slew])
    step = RESOLUTION_NS * (REFINE + 1)
    while step * (REFINE + 1) <= ramp / 16:
        step *= REFINE + 1
    return step


def _describe(point: Point) -> str:
    return f"{point.kind}, {point.edge} at slew {SLEWS_NS[point.slew]} ns"


@dataclass
class Search:
    """One point's search, offsets in ns. probes holds every offset tried and its
    criterion; bracket, once accepted, is (missed, met)."""
    point: Point
    seed: float | None = None
    probes: dict = field(default_factory=dict)
    bracket: tuple[float, float] | None = None
    runs: int = 0

    @property
    def clear(self) -> float:
        return first_bracket(self.point)[0]

    @property
    def step(self) -> float:
        return spacing(self.point)

    def _centre(self) -> float:
        return min(max(self.seed, -self.clear), self.clear)

    def _edge(self) -> tuple[float | None, float | None]:
        """(the largest disturbed offset, the least quiet one above it)."""
        xs = sorted(self.probes)
        loud = [x for x in xs if not quiet(self.point, self.probes[x])]
        top = loud[-1] if loud else None
        above = [x for x in xs if top is None or x > top]
        return top, (above[0] if above else None)

    def _certified(self, low: float) -> bool:
        """Quiet twice within two steps, or the clear end itself."""
        if low >= self.clear - EPS * self.step:
            return True
        return any(low < x <= low + 2 * self.step * (1 + EPS) for x in self.probes)

    def _walk(self, low: float) -> tuple[tuple[float, float] | None, float]:
        """Inward from low through offsets at most one step apart: the first miss
        and the offset above it, or None and the last offset reached."""
        below = sorted((x for x in self.probes if x <= low), reverse=True)
        last = below[0]
        for x in below[1:]:
            if last - x > self.step * (1 + EPS):
                break
            if self.probes[x] >= 0:
                return (x, last), last
            last = x
        return None, last

    def _ahead(self, last: float) -> list[float]:
        """The next steps inward from last: up to WALK, fewer where the line through
        last and the offset above it reaches zero sooner."""
        floor = max([x for x in self.probes if x < last], default=-self.clear)
        count = WALK
        above = [x for x in self.probes if x > last]
        if above:
            prev = min(above)
            rise = (self.probes[last] - self.probes[prev]) / (prev - last)
            if rise > 0:
                count = min(max(math.ceil(-self.probes[last] / rise / self.step), 1), WALK)
        ahead = []
        for k in range(1, count + 1):
            x = last - k * self.step
            if x <= floor + EPS * self.step:
                if floor not in self.probes:
                    ahead.append(floor)
                break
            ahead.append(x)
        return ahead

    def offsets(self) -> list[float]:
        clear, step = self.clear, self.step
        if self.bracket:
            missed, met = self.bracket
            part = (met - missed) / (REFINE + 1)
            return [met - part * k for k in range(1, REFINE + 1)]
        if not self.probes:
            if self.seed is None:
                return [clear, -clear]
            centre, half = self._centre(), WIDEN * step
            return sorted({min(centre + half, clear), max(centre - half, -clear)}, reverse=True)

        # widen: a miss inside, a quiet offset outside every disturbed one
        xs = sorted(self.probes)
        top, low = self._edge()
        wanted = []
        if top is None:
            if self.seed is None or xs[0] <= -clear:
                raise SpiceError(f"the latch is undisturbed down to {xs[0]:g} ns, its far end")
            centre = self._centre()
            wanted.append(max(centre - 2 * max(centre - xs[0], WIDEN * step), -clear))
        if low is None:
            if self.seed is None or xs[-1] >= clear:
                raise SpiceError(f"the latch is disturbed up to {xs[-1]:g} ns, its clear end")
            centre = self._centre()
            wanted.append(min(centre + 2 * max(xs[-1] - centre, WIDEN * step), clear))
        if wanted:
            return wanted

        # the edge of the quiet side to one step, twice quiet, then inward
        if low - top > step * (1 + EPS):
            return [(low + top) / 2]
        _, last = self._walk(low)
        if not self._certified(low):
            return [min(low + step, clear), *self._ahead(last)]
        return self._ahead(last)

    def update(self, results: list[tuple[float, float]]) -> None:
        self.runs += 1
        if self.bracket is None:
            self.probes.update(results)
            top, low = self._edge()
            if top is not None and low is not None and low - top <= self.step * (1 + EPS) \
                    and self._certified(low):
                self.bracket = self._walk(low)[0]
            return
        missed, met = self.bracket
        seen = [(met, self.probes[met]), *sorted(results, reverse=True), (missed, self.probes[missed])]
        self.probes.update(results)
        flips = [k for k in range(len(seen) - 1) if (seen[k][1] >= 0) != (seen[k + 1][1] >= 0)]
        if len(flips) != 1:
            raise SpiceError(f"{len(flips)} crossings between {missed:g} and {met:g} ns; "
                             "the limit is undecided")
        k = flips[0]
        self.bracket = (seen[k + 1][0], seen[k][0])

    def done(self) -> bool:
        return self.bracket is not None and \
            self.bracket[1] - self.bracket[0] <= RESOLUTION_NS * (1 + EPS)

    def limit(self) -> float:
        """Secant between the accepted bracket's ends: where the criterion is zero."""
        missed, met = self.bracket
        f0, f1 = self.probes[met], self.probes[missed]
        if f1 == f0:
            return met
        return met - f0 * (missed - met) / (f1 - f0)


def _seed(point: Point, searches: dict) -> tuple[bool, float | None]:
    """Whether the point can start, and its seed: the met end of the same edge's
    accepted bracket at the previous slew, carried on in proportion to the ramp
    along the line from the slew before that where there is one."""
    k = CONSTRAINT_SLEWS.index(point.slew)
    if k == 0:
        return True, None
    earlier = [Point(point.kind, CONSTRAINT_SLEWS[j], point.edge) for j in (k - 1, k - 2) if j >= 0]
    if any(p not in searches or searches[p].bracket is None for p in earlier):
        return False, None
    seed = searches[earlier[0]].bracket[1]
    if len(earlier) == 2:
        ramps = [_ramp(SLEWS_NS[CONSTRAINT_SLEWS[j]]) for j in (k - 2, k - 1, k)]
        seed += (seed - searches[earlier[1]].bracket[1]) * (ramps[2] - ramps[1]) / (ramps[1] - ramps[0])
    return True, seed


def search(kind: str, cell: Cell, corner_name: str, run_dir: Path,
           extracted: Path = EXTRACTED, runner=run) -> dict[Point, float]:
    """The limit of every point of one kind (setup or hold), in s. Every run holds
    the next offsets of each point under way, and for setup the open latch's delay
    in a point's first run; a point starts once the same edge at the previous slew
    has accepted its bracket, whose met end is its seed."""
    corner = CORNERS[corner_name]
    pts = points(kind)
    searches: dict[Point, Search] = {}
    reference: dict[Point, float] = {}
    run_index = 0
    while len(searches) < len(pts) or not all(s.done() for s in searches.values()):
        for p in pts:
            ready, seed = _seed(p, searches)
            if ready and p not in searches:
                searches[p] = Search(p, seed)

        trials, sent = [], {}
        for p, s in searches.items():
            if s.done():
                continue
            k = pts.index(p)
            if s.runs >= RUNS:
                raise SpiceError(f"{cell.name} {corner_name} {_describe(p)}: the search does not "
                                 f"reach {RESOLUTION_NS * 1e3:g} ps in {RUNS} runs")
            if kind == "setup" and p not in reference:
                trials.append((f"r{k}", p, s.clear + REFERENCE_NS))
            try:
                sent[p] = s.offsets()
            except SpiceError as err:
                raise SpiceError(f"{cell.name} {corner_name} {_describe(p)}: {err}") from None
            trials += [(f"t{k}_{n}", p, x) for n, x in enumerate(sent[p])]

        run_index += 1
        expect = [f"m_{name}" for name, _, _ in trials]
        figures = runner(constraint_deck(cell, corner, trials, extracted),
                         run_dir / f"run{run_index}", expect)
        missing = [name for name in expect if name not in figures]
        if missing:
            raise SpiceError(f"{cell.name} {corner_name} {kind} run {run_index}: no figure "
                             f"{', '.join(missing)}")
        for p, offsets in sent.items():
            k = pts.index(p)
            if kind == "setup" and p not in reference:
                reference[p] = figures[f"m_r{k}"]
            try:
                searches[p].update([(x, criterion(p, figures[f"m_t{k}_{n}"], reference.get(p)))
                                    for n, x in enumerate(offsets)])
            except SpiceError as err:
                raise SpiceError(f"{cell.name} {corner_name} {_describe(p)}: {err}") from None
    return {p: searches[p].limit() * 1e-9 for p in pts}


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
