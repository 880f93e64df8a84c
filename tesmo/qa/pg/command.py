"""tesmo pg: the power-gating checks on a GDS against its specification."""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from tesmo import paths
from tesmo import template as tpl
from . import block, rules, spec as spec_mod, switch, track
from .design import PgError, load
from .rules import RULES, Context, Finding


def run(gds: Path, spec_path: Path, template_path: Path = tpl.DEFAULT, odb: Path | None = None,
        run_dir: Path | None = None, only: list[str] | None = None) -> tuple[Context, list[Finding]]:
    spec = spec_mod.load(spec_path, template_path)
    if only:
        unknown = sorted(set(only) - set(spec.cells))
        if unknown:
            raise PgError(f"--cell {', '.join(unknown)}: not a cell of the spec "
                          f"({', '.join(spec.cells)})")
        spec.cells = {name: cell for name, cell in spec.cells.items() if name in only}
    design = load(gds, spec.pins())
    if odb is not None:
        block.name_instances(design, spec, odb, run_dir)
    missing = sorted(set(spec.cells) - {i.cell for i in design.instances})
    if missing:
        raise PgError(f"{gds}: no instance of {', '.join(missing)}, which the spec names")
    for net in (spec.power, spec.ground):
        if not design.nets_named(net):
            raise PgError(f"{gds}: no net {net}, which the spec names as a supply")
    for island in (spec.islands or {}).values():
        if island.net is not None and not design.nets_named(island.net):
            raise PgError(f"{gds}: no net {island.net}, which the spec names for island {island.name}")
    ctx = Context(design, spec)
    try:
        found = (rules.check_src(ctx) + track.check_track(ctx) + rules.check_tap(ctx)
                 + rules.check_sneak(ctx) + rules.check_recycle(ctx))
    except switch.Undecided as err:
        raise PgError(f"undecided: {err}") from None
    return ctx, found


def cell(text: str) -> str:
    return text.replace("|", "/")


def table(ctx: Context, found: list[Finding], gds: Path, spec_path: Path, seconds: float) -> str:
    d = ctx.design
    lines = [f"# tesmo pg {gds} --spec {spec_path}", "",
             f"{len(d.instances)} slice instances, {len(d.devices)} devices, {d.net_count} nets "
             f"walked, {len(d.ties)} ties; {seconds:.1f} s", "",
             "| rule | cell or instance | net | location (um) | found |", "|---|---|---|---|---|"]
    for f in sorted(found, key=lambda f: (RULES.index(f.rule), f.where, f.at, f.text)):
        lines.append(f"| {f.rule} | {cell(f.where)} | {cell(f.net)} | {f.at[0]:.3f}, {f.at[1]:.3f} | "
                     f"{cell(f.text)} |")
    if not found:
        lines.append("| none | | | | |")
    lines += ["", "| rule | checked | verdict |", "|---|---|---|"]
    for rule in RULES:
        n = sum(f.rule == rule for f in found)
        if rule in ctx.notes and not n:
            verdict = ctx.notes[rule]
        else:
            verdict = f"FAIL ({n})" if n else "pass"
        lines.append(f"| {rule} | {ctx.checked.get(rule, '-')} | {verdict} |")
    lines += ["", f"pg: FAIL ({len(found)} finding{'s' if len(found) != 1 else ''})" if found
              else "pg: PASS"]
    return "\n".join(lines) + "\n"


def markers(ctx: Context, found: list[Finding], out: Path) -> None:
    """A KLayout marker database: one category per rule, one item per finding."""
    import klayout.db as db
    import klayout.rdb as rdb

    d = ctx.design
    report = rdb.ReportDatabase("tesmo pg")
    report.original_file = str(d.path)
    report.top_cell_name = d.top.name
    top = report.create_cell(d.top.name)
    categories = {rule: report.create_category(rule) for rule in RULES}
    for rule in RULES:
        categories[rule].description = rule
    for f in found:
        item = report.create_item(top.rdb_id(), categories[f.rule].rdb_id())
        if f.box is not None:
            item.add_value(db.DBox(*f.box))
        else:
            item.add_value(db.DBox(f.at[0] - 0.05, f.at[1] - 0.05, f.at[0] + 0.05, f.at[1] + 0.05))
        item.add_value(f"{f.where}: {f.net}: {f.text}")
    out.parent.mkdir(parents=True, exist_ok=True)
    report.save(str(out))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="tesmo pg", description="power-gating checks (PG.SRC, "
                                 "PG.TRACK, PG.TAP, PG.SNEAK, PG.RECYCLE) on a GDS")
    ap.add_argument("gds", help="the layout, with labelled pins")
    ap.add_argument("--spec", required=True, help="the power-gating specification (YAML)")
    ap.add_argument("--template", default=str(paths.TEMPLATE), help="the row template")
    ap.add_argument("--odb", default=None, help="the routed block's odb: instance and net names")
    ap.add_argument("--run-dir", default=None, help="OpenROAD's run folder, with --odb")
    ap.add_argument("--markers", default=None, help="write a KLayout marker database (.lyrdb)")
    ap.add_argument("--cell", action="append", default=None,
                    help="judge only this cell of the spec (repeat); default: every cell of the spec")
    try:
        a = ap.parse_args(argv)
    except SystemExit as err:
        return 0 if err.code == 0 else 2
    start = time.process_time()
    try:
        ctx, found = run(Path(a.gds), Path(a.spec), Path(a.template),
                         Path(a.odb) if a.odb else None, Path(a.run_dir) if a.run_dir else None,
                         a.cell)
        text = table(ctx, found, Path(a.gds), Path(a.spec), time.process_time() - start)
        if a.markers:
            markers(ctx, found, Path(a.markers))
    except (PgError, OSError) as err:
        print(f"pg: could not run: {err}", file=sys.stderr)
        return 2
    print(text, end="")
    return 1 if found else 0


if __name__ == "__main__":
    from tesmo import cli
    sys.exit(cli.main(["pg", *sys.argv[1:]]))
