"""tesmo build: slices/<cell>/layout.py through Magic Tcl to GDS, .mag and LEF, with
the row template's pSD bands added by KLayout (Row template, pSD)."""
from __future__ import annotations

import importlib.util
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tesmo import paths
from tesmo import template as tpl

from . import fabric
from .magic.writer import WriterError

NBULAY = (32, 0)
PSD = (14, 0)


class BuildError(Exception):
    """A slice could not be built."""


def load_layout(path: Path):
    spec = importlib.util.spec_from_file_location(f"tesmo_slice_{path.parent.name}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    for attr in ("CELL", "draw"):
        if not hasattr(mod, attr):
            raise BuildError(f"{path}: no {attr}")
    if mod.CELL != path.parent.name:
        raise BuildError(f"{path}: CELL {mod.CELL!r} is not its folder's name")
    return mod


def slice_dirs(root: Path, only: list[str] | None = None) -> list[Path]:
    dirs = sorted(p.parent for p in Path(root).glob("*/layout.py"))
    if only:
        dirs = [d for d in dirs if d.name in only]
        missing = set(only) - {d.name for d in dirs}
        if missing:
            raise BuildError(f"no layout.py for {sorted(missing)}")
    if not dirs:
        raise BuildError(f"no slices/<cell>/layout.py under {root}")
    return dirs


def write_tcl(d: Path, t: tpl.Template, out: Path) -> tuple[str, Path]:
    mod = load_layout(d / "layout.py")
    cell = mod.CELL
    try:
        script = mod.draw(t).finish()
    except (ValueError, WriterError, tpl.TemplateError) as err:
        raise BuildError(f"{d / 'layout.py'}: {err}") from None
    tcl = out / "tcl" / f"{cell}.tcl"
    tcl.write_text(script)
    return cell, tcl


def run_magic(cell: str, tcl: Path, out: Path) -> None:
    if shutil.which("magic") is None:
        raise BuildError("magic is not on PATH")
    try:
        kit = paths.kit_root()
    except paths.CheckoutError as err:
        raise BuildError(str(err)) from None
    magicrc = kit / "libs.tech" / "magic" / f"{paths.KIT}.magicrc"
    if not magicrc.is_file():
        raise BuildError(f"the kit's magicrc is missing: {magicrc}")
    run = out / "run" / cell
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    env = dict(os.environ, PDK=paths.KIT, PDK_ROOT=str(kit.parent))
    proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(tcl.resolve())],
                          cwd=run, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (run / "magic.out").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise BuildError(f"{cell}: magic exited {proc.returncode}; see {run / 'magic.out'}")
    bad = [ln for ln in (proc.stdout + proc.stderr).splitlines()
           if ln.startswith(("Error", "error")) or "Unknown layer" in ln or "invalid command" in ln]
    if bad:
        raise BuildError(f"{cell}: magic said: {bad[0]}")
    for f in (f"{cell}.magic.gds", f"{cell}.mag", f"{cell}.lef"):
        if not (run / f).is_file():
            raise BuildError(f"{cell}: magic wrote no {run / f}")
    shutil.copyfile(run / f"{cell}.mag", out / "mag" / f"{cell}.mag")
    shutil.copyfile(run / f"{cell}.lef", out / "lef" / f"{cell}.lef")


def add_implants(cell: str, t: tpl.Template, src: Path, dst: Path) -> None:
    """The template's pSD bands on top of Magic's GDS; refuses nBuLay, on which NBL.e
    fails every NMOS."""
    import klayout.db as db

    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell(cell)
    if top is None:
        raise BuildError(f"{src}: no cell {cell}")
    nbl = ly.find_layer(*NBULAY)
    if nbl is not None and not db.Region(top.begin_shapes_rec(nbl)).is_empty():
        raise BuildError(f"{cell}: nBuLay (32/0) in the GDS, which fails NBL.e at every NMOS: "
                         "a ptap/ntap type was painted")
    width = t.width(cell)
    dbu = ly.dbu
    ov = t["psd"]["overhang"]
    bands = [t["psd"]["pmos_band"], t["taps"]["ptap"]["psd"]]
    if t.cell(cell).get("psd_bands") is not None:   # a slice with its own profile (footers)
        bands = t.cell(cell)["psd_bands"]
    li = ly.layer(*PSD)
    region = db.Region(top.shapes(li))
    for y0, y1 in bands:
        region.insert(db.Box(round(-ov / dbu), round(y0 / dbu), round((width + ov) / dbu), round(y1 / dbu)))
    top.shapes(li).clear()
    top.shapes(li).insert(region.merged())
    ly.write(str(dst))


def build(slices_root: Path, out: Path, template_path: Path | None = None,
          only: list[str] | None = None, jobs: int | None = None) -> list[str]:
    t = tpl.load(template_path or tpl.DEFAULT)
    for sub in ("tcl", "gds", "mag", "lef", "run"):
        (out / sub).mkdir(parents=True, exist_ok=True)
    scripts = [write_tcl(d, t, out) for d in slice_dirs(slices_root, only)]

    def one(item):
        cell, tcl = item
        run_magic(cell, tcl, out)
        add_implants(cell, t, out / "run" / cell / f"{cell}.magic.gds", out / "gds" / f"{cell}.gds")
        return cell

    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as pool:
        return list(pool.map(one, scripts))


def main(argv: list[str]) -> int:
    import argparse

    ap = argparse.ArgumentParser(prog="tesmo build", description="Magic Tcl, GDS and LEF for every slice")
    ap.add_argument("slices", nargs="?", default=str(paths.SLICES), help="the slices' folders")
    ap.add_argument("--out", default=str(paths.BUILD))
    ap.add_argument("--template", default=None)
    ap.add_argument("--cell", action="append", help="build only this slice (repeatable)")
    ap.add_argument("-j", "--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    template = Path(a.template) if a.template else None
    try:
        cells = build(Path(a.slices), Path(a.out), template, a.cell, a.jobs)
        # the fabric is tiled from every slice, so a build of chosen slices leaves it
        fabric_info = None if a.cell else fabric.build(Path(a.out) / "gds", Path(a.out) / "fabric.gds",
                                                      template, Path(a.out) / "tile.gds")
    except (BuildError, tpl.TemplateError, fabric.FabricError) as err:
        print(f"tesmo build: {err}", file=sys.stderr)
        return 2
    out = Path(a.out)
    if out.is_relative_to(Path.cwd()):
        out = out.relative_to(Path.cwd())
    print(f"{'cell':<20} {'gds':<32} lef")
    for c in cells:
        print(f"{c:<20} {out}/gds/{c}.gds{'':<6} {out}/lef/{c}.lef")
    if fabric_info:
        print(f"{fabric.TOP:<20} {out}/fabric.gds: {fabric.ROWS} rows x {fabric.TILES} tiles, "
              f"{fabric_info['width_um']} x {fabric_info['height_um']} um")
    return 0


if __name__ == "__main__":
    from tesmo import cli
    sys.exit(cli.main(["build", *sys.argv[1:]]))
