"""The run time and peak memory of tesmo pg on the 4 x 4 fabric and on an 8 x 8
fabric that the tiler builds for the measurement, each run in a child process of
its own on one core. The growth with the count of tiles is reported, not judged."""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from tesmo import paths
from tesmo.layout import fabric

CPU_LIMIT = 60.0          # s of CPU for tesmo pg on the 4 x 4 fabric
LARGE = (8, 8)            # rows, tiles
PG = (sys.executable, "-m", "tesmo.cli", "pg")
STATS = re.compile(r"(\d+) slice instances, (\d+) devices, \d+ nets walked, \d+ ties; ([0-9.]+) s")
VERDICT = re.compile(r"pg: (PASS|FAIL \(\d+ findings?\))")


class ScaleError(Exception):
    """A run that could not run, or whose output is not pg's table."""


@dataclass
class Run:
    rc: int
    cpu: float        # s, user and system
    wall: float       # s
    peak: float       # MB, the child's largest resident set
    out: str
    err: str


@dataclass
class Row:
    fabric: str
    tiles: int
    instances: int
    devices: int
    checks: float     # s, pg's own figure, without the start-up
    run: Run
    verdict: str


def parse(text: str) -> tuple[int, int, float, str]:
    """(slice instances, devices, seconds, verdict line) from pg's table."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    stats = [m for m in map(STATS.fullmatch, lines) if m]
    if len(stats) != 1:
        raise ScaleError(f"{len(stats)} lines of slice instances and devices in pg's table, not 1")
    verdicts = [line for line in lines if line.startswith("pg:")]
    if len(verdicts) != 1 or not VERDICT.fullmatch(verdicts[0]) or lines[-1] != verdicts[0]:
        raise ScaleError("pg's table does not end in one verdict line (pg: PASS or pg: FAIL (n findings))")
    return int(stats[0].group(1)), int(stats[0].group(2)), float(stats[0].group(3)), verdicts[0]


def run_pinned(command: list[str], core: int, log: Path) -> Run:
    """command in a child process pinned to core; CPU time and peak memory from the
    child's own rusage, its output kept in log.out and log.err."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    out_path, err_path = log.with_suffix(".out"), log.with_suffix(".err")
    try:
        with open(out_path, "w") as out, open(err_path, "w") as err:
            start = time.perf_counter()
            child = subprocess.Popen(command, stdout=out, stderr=err, env=env,
                                     preexec_fn=lambda: os.sched_setaffinity(0, {core}))
            _, status, usage = os.wait4(child.pid, 0)
            wall = time.perf_counter() - start
    except (OSError, subprocess.SubprocessError) as error:
        raise ScaleError(f"{' '.join(command)}: {error}") from None

    # reaped by wait4, so Popen must not wait for it again
    child.returncode = os.waitstatus_to_exitcode(status)
    return Run(child.returncode, usage.ru_utime + usage.ru_stime, wall, usage.ru_maxrss / 1024,
               out_path.read_text(), err_path.read_text())


def measure(name: str, tiles: int, command: list[str], run: Run) -> Row:
    if run.rc not in (0, 1):
        last = run.err.strip().splitlines()[-1:] or [f"exit {run.rc}"]
        raise ScaleError(f"{name}: {' '.join(command)} could not run: {last[0]}")
    try:
        instances, devices, checks, verdict = parse(run.out)
    except ScaleError as err:
        raise ScaleError(f"{name}: {err}") from None
    if (run.rc == 0) != (verdict == "pg: PASS"):
        raise ScaleError(f"{name}: exit {run.rc} with the verdict {verdict!r}")
    return Row(name, tiles, instances, devices, checks, run, verdict)


def table(rows: list[Row], commands: list[str], core: int) -> str:
    lines = [f"# {command}" for command in commands]
    lines += [f"# each run alone on core {core}", "",
              "| fabric | tiles | slice instances | devices | CPU time (s) | wall time (s) | "
              "peak memory (MB) | pg's own time (s) | verdict |",
              "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {r.fabric} | {r.tiles} | {r.instances} | {r.devices} | {r.run.cpu:.2f} | "
                     f"{r.run.wall:.2f} | {r.run.peak:.1f} | {r.checks:.1f} | {r.verdict} |")
    small, large = rows
    pairs = [(large.tiles, small.tiles), (large.instances, small.instances),
             (large.devices, small.devices), (large.run.cpu, small.run.cpu),
             (large.run.wall, small.run.wall), (large.run.peak, small.run.peak),
             (large.checks, small.checks)]
    lines.append(f"| {large.fabric} / {small.fabric} | "
                 + " | ".join(f"{a / b:.2f}" if b else "-" for a, b in pairs) + " | |")
    lines += ["", "CPU time, wall time and peak memory are the child process's, with the start-up "
              "of Python and KLayout; pg's own time is the figure in pg's table, without it."]
    return "\n".join(lines) + "\n"


def main(argv=None, runner=run_pinned) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m tesmo.qa.pg.scale",
                                 description="tesmo pg's time and memory on the 4 x 4 and 8 x 8 fabrics")
    ap.add_argument("--fabric", default=str(paths.FABRIC_GDS), help="the 4 x 4 fabric (make build)")
    ap.add_argument("--spec", default=str(paths.ROOT / fabric.PG_SPEC), help="the 4 x 4 fabric's pg spec")
    ap.add_argument("--gds", default=str(paths.BUILD_GDS), help="the slices' GDS, tiled into the 8 x 8 fabric")
    ap.add_argument("--out", default=str(paths.BUILD / "qa" / "scale"))
    try:
        a = ap.parse_args(argv)
    except SystemExit as err:
        return 0 if err.code == 0 else 2
    out = Path(a.out)
    rows, tiles = LARGE
    large_gds, large_spec = out / f"fabric_{rows}x{tiles}.gds", out / f"pg_spec_{rows}x{tiles}.yaml"
    core = min(os.sched_getaffinity(0))
    runs = [(f"{fabric.ROWS} x {fabric.TILES}", fabric.ROWS * fabric.TILES, a.fabric, a.spec),
            (f"{rows} x {tiles}", rows * tiles, str(large_gds), str(large_spec))]
    try:
        out.mkdir(parents=True, exist_ok=True)
        if not Path(a.fabric).is_file():
            raise ScaleError(f"no {a.fabric}: make build writes it")

        # the 8 x 8 fabric and its spec, by the tiler's own command line
        size = ["--rows", str(rows), "--tiles", str(tiles)]
        tiler = [sys.executable, "-m", "tesmo.layout.fabric"]
        for extra in (["--gds", a.gds, "--out", str(large_gds)] + size, ["--pg-spec", str(large_spec)] + size):
            done = subprocess.run(tiler + extra, capture_output=True, text=True)
            if done.returncode:
                raise ScaleError(f"python3 -m tesmo.layout.fabric {' '.join(extra)}: "
                                 f"{done.stderr.strip() or f'exit {done.returncode}'}")

        measured = []
        for name, count, gds, spec in runs:
            command = list(PG) + [gds, "--spec", spec]
            log = out / f"pg_{name.replace(' ', '')}"
            measured.append(measure(name, count, command, runner(command, core, log)))
    except (ScaleError, OSError) as err:
        print(f"pg scale: could not run: {err}", file=sys.stderr)
        return 2

    print(table(measured, [f"tesmo pg {gds} --spec {spec}" for _, _, gds, spec in runs], core), end="")
    cpu = measured[0].run.cpu
    if cpu > CPU_LIMIT:
        print(f"pg scale: the {measured[0].fabric} fabric took {cpu:.1f} s of CPU, over {CPU_LIMIT:.0f} s")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
