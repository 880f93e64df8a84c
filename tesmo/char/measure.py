"""ngspice decks of the characteriser and the figures read from them.

Power is the sum over the sources of the power each one delivers. A gated cell's
own VDD current is read through a 0 V source in its VDD pin, so that the fixture's
footer drivers are not counted as the cell's.
"""
from __future__ import annotations

from pathlib import Path

from tesmo.spice import CORNERS, Corner, SpiceError, run

from .cells import LOADS_PF, SLEW_HIGH, SLEW_LOW, SLEWS_NS, Cell, CellError, fixture
from .deck import (EDGES, EXTRACTED, GRID, PROBE, PROBE_GRID, T0_NS, WINDOW, ArcTables, Sample,
                   Window, arc_measures, netlist, other_outputs, run_samples, setup, window_ns)


def arc_nodes(cell: Cell, arc) -> tuple[dict, list[str]]:
    """Nets of an arc's deck: the related pin IN, the measured output OUT, side
    inputs held by their own sources, other outputs on 1 fF."""
    side = dict(arc.side)
    free = [p for p in cell.inputs if p != arc.related and p not in side]
    if free:
        raise CellError(f"{cell.name}: arc {arc.related} to {arc.output} leaves "
                        f"{', '.join(free)} undriven")
    nodes = {arc.related: "IN", arc.output: "OUT", "VDD": "VDDC", "VSS": "VSS", "VGND": "VGND"}
    extra = []
    for pin, bit in side.items():
        nodes[pin] = pin
        extra.append(f"vside_{pin} {pin} 0 {{{bit} * vdd}}")
    return nodes, extra + other_outputs(cell, arc.output, nodes)


def arc_samples(grid=GRID, window: Window = WINDOW) -> list[Sample]:
    """Both output edges at each grid point; the input's edge starts at T0_NS and
    energy is counted from 0."""
    samples = []
    for edge in EDGES:
        for i, j in grid:
            ramp, stop, step = window_ns(SLEWS_NS[i], LOADS_PF[j], window)
            samples.append(Sample(edge, i, j, T0_NS + ramp / 2, 0.0, stop, step))
    return samples


def arc_deck(cell: Cell, arc_index: int, corner: Corner, extracted: Path = EXTRACTED,
             samples=None) -> str:
    """One session for one combinational arc: both output edges over the grid
    (default every sample of arc_samples)."""
    if cell.kind != "gated":
        raise CellError(f"{cell.name}: arcs are characterised for gated logic only")
    arc = cell.arcs[arc_index]
    if arc.timing_type != "combinational":
        raise CellError(f"{cell.name}: {arc.timing_type} arcs are written by tesmo.char.sequential")
    if not fixture(cell.name):
        raise CellError(f"{cell.name}: a gated cell needs its footer in a fixture")
    vdd = corner.vdd
    nodes, extra = arc_nodes(cell, arc)
    lines = setup(cell, corner, f"{cell.name} {arc.related} to {arc.output} at {corner.name}: "
                  "delay, slew, energy and input charge over the grid",
                  extracted, nodes, with_fixture=True)
    lines += ["vmeas VDD VDDC 0", "vvdd VDD 0 {vdd}", "vvss VSS 0 0",
              "vin IN 0 pwl(0 0 1 0)", "cload OUT 0 1f", *extra, ".control"]
    for sample in arc_samples() if samples is None else samples:
        out_edge = sample.edge
        in_edge = out_edge if arc.sense == "positive_unate" else ("fall" if out_edge == "rise" else "rise")
        v0, v1 = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
        ramp = SLEWS_NS[sample.slew] / (SLEW_HIGH - SLEW_LOW)
        stop = sample.stop
        lines += [
            f"alter @vin[pwl] = [ 0 {v0:g} {T0_NS:g}n {v0:g} {T0_NS + ramp:.6g}n {v1:g} {stop + 1:.6g}n {v1:g} ]",
            f"alter cload = {LOADS_PF[sample.load]:g}p",
            f"tran {sample.step / 4:.6g}n {stop:.6g}n 0 {sample.step:.6g}n",
            *arc_measures(sample, in_edge, vdd, T0_NS / 2),
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_arc(cell: Cell, arc_index: int, corner_name: str, run_dir: Path,
            extracted: Path = EXTRACTED, grid=GRID, window: Window = WINDOW) -> ArcTables:
    corner = CORNERS[corner_name]
    return run_samples(lambda samples: arc_deck(cell, arc_index, corner, extracted, samples),
                       arc_samples(grid, window), corner, cell.arcs[arc_index].sense, run_dir, run,
                       arc_samples(PROBE_GRID, PROBE), window)


def leakage_deck(cell: Cell, corner: Corner, mode: str, extracted: Path = EXTRACTED) -> str:
    """Operating points of every input state.

    gated, active: VGND held by the fixture's footer, the cell's own power (its VDD
      pin and its inputs);
    gated, sleep: VGND held at VDD, no footer; every source's power, that is the
      power that bypasses the footer (pins and junctions);
    footer, active: VGND held at 0; the footer's own power for SLEEP = 0 and 1
      (driver and SLEEP pin);
    footer, sleep: VGND held at VDD, SLEEP = 1; every source's power (off current
      and driver).
    """
    vdd = corner.vdd
    nodes = {p: p for p in cell.inputs}
    nodes.update({o: o for o in cell.functions})
    nodes.update({"VSS": "VSS", "VGND": "VGND"})
    with_fixture = cell.kind == "gated" and mode == "active"
    nodes["VDD"] = "VDDC" if with_fixture else "VDD"
    lines = setup(cell, corner, f"{cell.name} {mode} leakage at {corner.name}",
                  extracted, nodes, with_fixture)
    lines += ["vvdd VDD 0 {vdd}", "vvss VSS 0 0"]
    if with_fixture:
        lines.append("vmeas VDD VDDC 0")
    else:
        vgnd = vdd if mode == "sleep" else 0.0
        lines.append(f"vvgnd VGND 0 {vgnd:g}")
    for p in cell.inputs:
        lines.append(f"vin_{p} {p} 0 0")
    lines.append(".control")
    states = list(cell.states())
    if cell.kind == "footer" and mode == "sleep":
        states = [s for s in states if s.get("SLEEP") == 1]
    for k, state in enumerate(states):
        for p, bit in state.items():
            lines.append(f"alter vin_{p} dc = {vdd * bit:g}")
        lines.append("op")
        terms = [f"- {vdd * bit:g} * i(vin_{p})" for p, bit in state.items()]
        if with_fixture:
            terms.insert(0, f"{vdd:g} * i(vmeas)")
        else:
            terms.insert(0, f"- {vdd:g} * i(vvdd)")
            if mode == "sleep":
                terms.append(f"- {vdd:g} * i(vvgnd)")
        lines += [f"let p_{k} = {' '.join(terms)}", f"print p_{k}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_leakage(cell: Cell, corner_name: str, mode: str, run_dir: Path,
                extracted: Path = EXTRACTED) -> list[tuple[dict, float]]:
    """[(state, power in W)] in the deck's order."""
    corner = CORNERS[corner_name]
    states = list(cell.states())
    if cell.kind == "footer" and mode == "sleep":
        states = [s for s in states if s.get("SLEEP") == 1]
    figures = run(leakage_deck(cell, corner, mode, extracted), run_dir,
                  [f"p_{k}" for k in range(len(states))])
    out = []
    for k, state in enumerate(states):
        power = figures[f"p_{k}"]
        if power <= 0:
            raise SpiceError(f"{cell.name} {mode} {state}: power {power:g} W is not positive")
        out.append((state, power))
    return out


def capacitance_deck(cell: Cell, pin: str, corner: Corner, extracted: Path = EXTRACTED) -> str:
    """Charge over swing of one input pin: a ramp up and a ramp down at the middle
    slew, the cell as in its active leakage run (footer VGND held at 0)."""
    vdd = corner.vdd
    nodes = {p: p for p in cell.inputs}
    nodes.update({o: o for o in cell.functions})
    nodes.update({"VDD": "VDD", "VSS": "VSS", "VGND": "VGND"})
    with_fixture = cell.kind == "gated"
    lines = setup(cell, corner, f"{cell.name} {pin} capacitance at {corner.name}",
                  extracted, nodes, with_fixture)
    lines += ["vvdd VDD 0 {vdd}", "vvss VSS 0 0"]
    if not with_fixture:
        lines.append("vvgnd VGND 0 0")
    for p in cell.inputs:
        if p != pin:
            lines.append(f"vin_{p} {p} 0 0")
    ramp = SLEWS_NS[2] / (SLEW_HIGH - SLEW_LOW)
    up, down, stop = T0_NS, T0_NS + ramp + 3.0, T0_NS + 2 * ramp + 6.0
    lines += [f"vpin {pin} 0 pwl(0 0 {up:g}n 0 {up + ramp:.6g}n {vdd:g} {down:.6g}n {vdd:g} "
              f"{down + ramp:.6g}n 0)",
              ".control",
              f"tran 1p {stop:.6g}n 0 4p",
              f"meas tran q_rise integ i(vpin) from=0 to={down:.6g}n",
              f"meas tran q_fall integ i(vpin) from={down:.6g}n to={stop:.6g}n",
              f"let c_rise = -q_rise / {vdd:g}",
              f"let c_fall = q_fall / {vdd:g}",
              "print c_rise c_fall", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_capacitance(cell: Cell, pin: str, corner_name: str, run_dir: Path,
                    extracted: Path = EXTRACTED) -> tuple[float, float]:
    """(rise, fall) capacitance in F."""
    corner = CORNERS[corner_name]
    figures = run(capacitance_deck(cell, pin, corner, extracted), run_dir, ["c_rise", "c_fall"])
    rise, fall = figures["c_rise"], figures["c_fall"]
    if rise <= 0 or fall <= 0:
        raise SpiceError(f"{cell.name} {pin}: capacitance {rise:g} / {fall:g} F is not positive")
    return rise, fall

