"""tesmo char: Liberty per corner, active and sleep views, from the extracted netlists."""
from __future__ import annotations

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from tesmo import paths
from tesmo.spice import CORNERS, SpiceError

from . import liberty, measure, sequential
from .cells import CELLS, MIDDLE, CellError, area_um2, cell

BUILD = paths.BUILD
COMMAND = "tesmo char (make lib)"


@dataclass(frozen=True)
class Job:
    """One ngspice session of a cell at a corner; each has its own run folder."""
    corner: str
    cell: str
    what: str                        # leakage, constraint, capacitance or arc
    key: str | int                   # the mode, the constraint, the pin or the arc index
    thunk: Callable = field(compare=False, repr=False)

    def __post_init__(self):
        if self.what not in ("leakage", "constraint", "capacitance", "arc"):
            raise CellError(f"{self.cell} at {self.corner}: no figure for a {self.what!r} job")
        if self.what == "leakage" and self.key not in ("active", "sleep"):
            raise CellError(f"{self.cell} at {self.corner}: no leakage view {self.key!r}")


def jobs_for(name: str, corner: str, root: Path) -> list[Job]:
    c = cell(name)
    where = root / corner / name
    if c.latch:
        active = lambda: sequential.run_latch_leakage(c, corner, where / "active")
    else:
        active = lambda: measure.run_leakage(c, corner, "active", where / "active")
    jobs = [Job(corner, name, "leakage", "active", active),
            Job(corner, name, "leakage", "sleep",
                lambda: measure.run_leakage(c, corner, "sleep", where / "sleep"))]
    if c.latch:
        for kind in ("setup", "hold"):
            jobs.append(Job(corner, name, "constraint", kind, lambda kind=kind: sequential.search(
                kind, c, corner, where / kind)))
    for pin in c.inputs:
        jobs.append(Job(corner, name, "capacitance", pin, lambda pin=pin: measure.run_capacitance(
            c, pin, corner, where / f"cap_{pin}")))
    for k, arc in enumerate(c.arcs):
        run_arc = measure.run_arc if arc.timing_type == "combinational" else sequential.run_edge_arc
        jobs.append(Job(corner, name, "arc", k, lambda k=k, arc=arc, run_arc=run_arc: run_arc(
            c, k, corner, where / f"arc_{arc.related}_{arc.output}")))
    return jobs


def store(fig: liberty.CellFigures, job: Job, result) -> None:
    if job.what == "leakage":
        setattr(fig, job.key, result)
    elif job.what == "constraint":
        fig.constraints[job.key] = result
    elif job.what == "capacitance":
        fig.capacitance[job.key] = result
    else:
        fig.arcs[job.key] = result


def characterise(names, corners, workers: int, root: Path, lef_dir: Path):
    figures = {(corner, name): liberty.CellFigures(cell(name), area_um2(lef_dir / f"{name}.lef"))
               for corner in corners for name in names}
    work = [job for corner in corners for name in names for job in jobs_for(name, corner, root)]
    # arcs and constraint searches first: they are the longest sessions
    work.sort(key=lambda job: job.what not in ("arc", "constraint"))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(job, pool.submit(job.thunk)) for job in work]
        for job, future in futures:
            store(figures[(job.corner, job.cell)], job, future.result())
    return figures


def summary(figures, corners, names) -> str:
    rows = ["| cell | corner | leakage, active (pW) | leakage, sleep view (pW) | "
            "input cap (fF) | delay at the kit's middle point, rise / fall (ps) |",
            "|---|---|---|---|---|---|"]
    for corner in corners:
        for name in names:
            f = figures[(corner, name)]
            active = " / ".join(f"{p * 1e12:.4g}" for _, p in f.active)
            sleep = " / ".join(f"{p * 1e12:.4g}" for _, p in f.sleep)
            caps = " / ".join(f"{pin} {(r + fl) / 2 * 1e15:.3g}" for pin, (r, fl) in f.capacitance.items())
            delay = ", ".join(f"{t.rise[MIDDLE].delay * 1e12:.1f} / {t.fall[MIDDLE].delay * 1e12:.1f}"
                              for t in f.arcs.values()) or "none"
            rows.append(f"| {name} | {corner} | {active} | {sleep} | {caps} | {delay} |")
    return "\n".join(rows)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="tesmo char", description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="*", help="cells (default: every cell characterised)")
    parser.add_argument("--corner", default="typ,slow")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", default=str(paths.BUILD_LIBERTY))
    parser.add_argument("--lef", default=str(paths.BUILD_LEF), help="built LEF folder (areas)")
    args = parser.parse_args(argv)
    corners = [c for c in args.corner.split(",") if c]
    names = args.cells or list(CELLS)
    unknown = [c for c in corners if c not in CORNERS]
    if unknown or not corners:
        print(f"tesmo char: unknown corner(s) {unknown}; known: {', '.join(CORNERS)}", file=sys.stderr)
        return 2
    if args.jobs < 1:
        print("tesmo char: -j must be at least 1", file=sys.stderr)
        return 2

    start = time.monotonic()
    try:
        figures = characterise(names, corners, args.jobs, BUILD / "char", Path(args.lef))
    except (CellError, SpiceError, OSError) as err:
        print(f"tesmo char: could not run: {err}", file=sys.stderr)
        return 2

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        cells_here = [figures[(corner, name)] for name in names]
        for mode in ("active", "sleep"):
            path = out / f"{liberty.library_name(corner, mode)}.lib"
            path.write_text(liberty.write(corner, mode, cells_here, COMMAND))
            print(f"wrote {path}")
    print(summary(figures, corners, names))
    print(f"tesmo char: {len(names)} cells, {len(corners)} corners, {args.jobs} jobs, "
          f"{time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    from tesmo import cli
    sys.exit(cli.main(["char", *sys.argv[1:]]))
