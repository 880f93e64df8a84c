"""The per-mode Liberty sum check: one tile's cells summed in a mode's view against
that tile's bench (benches/tile_modes.sp, extracted)."""
from __future__ import annotations

import math
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from tesmo import paths
from tesmo.spice import CORNERS, SpiceError, run

from .cells import CellError
from .liberty import library_name
from .measure import EXTRACTED, netlist
from .libread import Library, LibertyError, read

BENCH = paths.BENCHES / "tile_modes.sp"
BUILD = paths.BUILD / "sumcheck"
LIB_DIR = paths.BUILD_LIBERTY
PENDING = paths.PENDING

GATED = "tesmo_rbuf_4"
FOOTER = "tesmo_foot1_hv"
GATED_COUNT = 4              # tesmo_rbuf_4 in a tile
KS = (8, 4)                  # footer slices of a tile: the rated tile's 8, and 4
MODES = ("active", "sleep")
STATES = (0, 1)              # A
TOLERANCE = 0.10             # |sum / bench - 1|
PREFIX = "sumcheck:"


class SumCheckError(RuntimeError):
    """A sum check that cannot run: a missing file, view, cell or figure."""


def view_path(lib_dir: str | Path, corner: str, mode: str) -> Path:
    return Path(lib_dir) / f"{library_name(corner, mode)}.lib"


def load_view(lib_dir: str | Path, corner: str, mode: str) -> Library:
    """One view, checked for its corner's nominal voltage and temperature and for
    both cells of the tile."""
    path = view_path(lib_dir, corner, mode)
    if not path.is_file():
        raise SumCheckError(f"no {mode} view for {corner}: {path} is missing")
    view = read(path)
    c = CORNERS[corner]
    for attr, want in (("nom_voltage", c.vdd), ("nom_temperature", c.temp)):
        got = view.number(view.root, attr)
        if abs(got - want) > 1e-6 * max(1.0, abs(want)):
            raise SumCheckError(f"{path}: {attr} {got:g}, the {corner} corner's is {want:g}")
    for cell in (GATED, FOOTER):
        view.cell(cell)
    return view


def key(k: int, corner: str, mode: str, state: int) -> str:
    return f"hv{k}/{corner}/{mode}/a{state}"


def every_key() -> set[str]:
    return {key(k, c, m, s) for c in CORNERS for k in KS for m in MODES for s in STATES}


def tile_sum(view: Library, k: int, mode: str, state: int) -> float:
    """pW: four gated slices in state A and k footer slices in the mode's SLEEP."""
    sleep = 1 if mode == "sleep" else 0
    return (GATED_COUNT * view.leakage(GATED, {"A": state})
            + k * view.leakage(FOOTER, {"SLEEP": sleep}))


def tile_sums(views: dict, corners) -> dict[str, float]:
    """Every row's sum, by key; views maps (corner, mode) to its Library."""
    return {key(k, c, m, s): tile_sum(views[c, m], k, m, s)
            for c in corners for k in KS for m in MODES for s in STATES}


def figure(k: int, mode: str, state: int) -> str:
    return f"tile_k{k}_{mode}_a{state}_pw"


def vgnd_figure(k: int, state: int) -> str:
    return f"tile_k{k}_sleep_a{state}_vgnd_v"


@dataclass(frozen=True)
class Row:
    k: int
    corner: str
    mode: str
    state: int
    sum_pw: float
    bench_pw: float

    @property
    def key(self) -> str:
        return key(self.k, self.corner, self.mode, self.state)

    @property
    def error(self) -> float:
        return self.sum_pw / self.bench_pw - 1

    @property
    def holds(self) -> bool:
        return abs(self.sum_pw - self.bench_pw) <= TOLERANCE * self.bench_pw


def make_rows(sums: dict[str, float], figures: dict[str, dict[str, float]]) -> list[Row]:
    """Rows of every corner in figures (corner -> the tile bench's figures); a
    missing, non-finite or non-positive figure or sum raises SumCheckError."""
    rows = []
    for corner, fig in figures.items():
        for k in KS:
            for m in MODES:
                for s in STATES:
                    name = figure(k, m, s)
                    bench = fig.get(name)
                    total = sums.get(key(k, corner, m, s))
                    if bench is None or not math.isfinite(bench) or bench <= 0:
                        raise SumCheckError(f"{corner}: bench figure {name} is {bench!r}")
                    if total is None or not math.isfinite(total) or total <= 0:
                        raise SumCheckError(f"{corner}: sum {key(k, corner, m, s)} is {total!r}")
                    rows.append(Row(k, corner, m, s, total, bench))
    if not rows:
        raise SumCheckError("no rows")
    return rows


def read_pending(path: str | Path) -> dict[str, str]:
    """The pending file's sumcheck rows: key (without the prefix) -> reason."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise SumCheckError(f"pending file: {err}") from None
    listed = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(None, 1)
        if not words or words[0].startswith("#") or not words[0].startswith(PREFIX):
            continue
        name = words[0][len(PREFIX):]
        if len(words) < 2 or not words[1].strip():
            raise SumCheckError(f"{path}:{number}: {words[0]} has no reason")
        if name in listed:
            raise SumCheckError(f"{path}:{number}: {words[0]} listed twice")
        listed[name] = words[1].strip()
    return listed


def percent(error: float) -> str:
    text = f"{100 * error:+.1f}"
    return "0.0" if text in ("+0.0", "-0.0") else text


def judge(rows: list[Row], pending: dict[str, str], notes=()) -> tuple[str, int]:
    """The table, notes and findings; exit code 0 when every row holds or is a listed
    miss and the pending rows all name a miss, else 1."""
    made = {r.key for r in rows}
    known = every_key()
    head = ["tile", "corner", "mode", "state", "sum pW", "bench pW", "error %", "verdict"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    findings = []
    for r in rows:
        listed = pending.get(r.key)
        if r.holds:
            verdict = "holds"
            if listed is not None:
                verdict = "holds, listed"
                findings.append(f"{PREFIX}{r.key} is listed in the pending file but holds: "
                                f"remove the row")
        elif listed is not None:
            verdict = f"listed miss: {listed}"
        else:
            verdict = "MISS"
            findings.append(f"{PREFIX}{r.key}: sum {r.sum_pw:.4g} pW, bench {r.bench_pw:.4g} pW, "
                            f"{percent(r.error)}%: MISS")
        lines.append(f"| hv{r.k} | {r.corner} | {r.mode} | A = {r.state} | {r.sum_pw:.4g} | "
                     f"{r.bench_pw:.4g} | {percent(r.error)} | {verdict} |")
    for name in sorted(pending):
        if name not in known:
            findings.append(f"{PREFIX}{name} is listed in the pending file but names no row "
                            f"of the sum check")
    held = sum(r.holds for r in rows)
    listed_misses = sum(not r.holds and r.key in pending for r in rows)
    lines.append("")
    lines.append(f"{len(rows)} rows: {held} hold, {listed_misses} listed misses, "
                 f"{len(rows) - held - listed_misses} misses (a row holds within "
                 f"{TOLERANCE:.0%} of the bench)")
    lines += list(notes) + findings
    lines.append("sum check: " + ("FAIL" if findings else "pass"))
    return "\n".join(lines) + "\n", 1 if findings else 0


def deck(corner: str) -> str:
    text = BENCH.read_text()
    if text.count("@HEADER@\n") != 1:
        raise SumCheckError(f"{BENCH}: expected one @HEADER@ line")
    return text.replace("@HEADER@\n", CORNERS[corner].header())


def run_bench(corner: str, run_dir: str | Path, extracted: str | Path | None = None
              ) -> dict[str, float]:
    """benches/tile_modes.sp at one corner on the extracted netlists, in run_dir."""
    try:
        sources = [netlist(name, EXTRACTED if extracted is None else extracted)
                   for name in (GATED, FOOTER)]
    except CellError as err:
        raise SumCheckError(str(err)) from None
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for path in sources:
        shutil.copyfile(path, run_dir / path.name)
    expect = ([figure(k, m, s) for k in KS for m in MODES for s in STATES]
              + [vgnd_figure(k, s) for k in KS for s in STATES])
    fig = run(deck(corner), run_dir, expect)
    vdd = CORNERS[corner].vdd
    for k in KS:
        for s in STATES:
            v = fig[vgnd_figure(k, s)]
            if not 0 < v <= vdd:
                raise SpiceError(f"{corner}: {vgnd_figure(k, s)} = {v:g} V is outside 0 to vdd")
    return fig


def main(argv=None) -> int:
    import argparse

    ap = argparse.ArgumentParser(prog="tesmo sumcheck")
    ap.add_argument("--corner", default="typ,slow", help="corners, with commas")
    ap.add_argument("--lib-dir", default=str(LIB_DIR), help="where the views are")
    ap.add_argument("--pending", default=str(PENDING), help="the pending file")
    ap.add_argument("--run-dir", default=str(BUILD), help="run folders, one a corner")
    a = ap.parse_args(argv)
    corners = list(dict.fromkeys(c.strip() for c in a.corner.split(",")))
    try:
        unknown = [c for c in corners if c not in CORNERS]
        if unknown:
            raise SumCheckError(f"unknown corner {', '.join(unknown)} "
                                f"(known: {', '.join(CORNERS)})")
        pending = read_pending(a.pending)
        views = {(c, m): load_view(a.lib_dir, c, m) for c in corners for m in MODES}
        sums = tile_sums(views, corners)
        with ThreadPoolExecutor(max_workers=len(corners)) as pool:   # one ngspice a corner
            jobs = {c: pool.submit(run_bench, c, Path(a.run_dir) / c) for c in corners}
            figures = {c: jobs[c].result() for c in corners}
        rows = make_rows(sums, figures)
    except (SumCheckError, LibertyError, SpiceError, OSError) as err:
        print(f"sumcheck: could not run: {err}", file=sys.stderr)
        return 2
    vgnd = ", ".join(f"{c} hv{k} A = {s} {figures[c][vgnd_figure(k, s)]:.4g} V"
                     for c in corners for k in KS for s in STATES)
    text, code = judge(rows, pending, [f"sleeping tiles' VGND: {vgnd}"])
    print(text, end="")
    report = Path(a.run_dir) / "sumcheck.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(f"# Liberty sum check, tesmo sumcheck --corner "
                      f"{','.join(corners)}\n\n" + text)
    return code


if __name__ == "__main__":
    from tesmo import cli
    sys.exit(cli.main(["sumcheck", *sys.argv[1:]]))
