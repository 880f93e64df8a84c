"""The ngspice runner every tesmo measurement uses.

One run = one run folder (under build/), one deck, one ``ngspice -b``.  The
folder gets tesmo's own ``.spiceinit`` with absolute paths into the kit (the
kit's own spiceinit builds its paths from $PDK, which is not set to this kit
on every machine) and the checkout's root last on the sourcepath, as signoff
sets it, so that a deck's ``.include benches/...`` is found in both.  Figures
are read from the lines the deck prints as ``name = value``; anything that
looks like a failed run raises SpiceError, never a partial or zero result.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from tesmo import paths

KIT = paths.KIT
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
# a hang guard only, and a run that reaches it fails; what bounds a run is
# ngspice's iteration counts (itl1, itl2, itl4 in the spiceinit)
HANG_GUARD_S = 1800


class SpiceError(RuntimeError):
    """An ngspice run that could not run, or whose figures cannot be trusted."""


@dataclass(frozen=True)
class Corner:
    name: str
    section: str  # .LIB section in cornerMOSlv.lib and cornerMOShv.lib
    vdd: float  # V
    temp: float  # C

    def header(self) -> str:
        """Model sections, temperature and vdd of this corner, as a deck's first lines
        after its title (the sourcepath of tesmo's spiceinit finds the files)."""
        return (f".lib cornerMOSlv.lib {self.section}\n"
                f".lib cornerMOShv.lib {self.section}\n"
                f".temp {self.temp:g}\n"
                f".param vdd={self.vdd:g}\n")


CORNERS = {
    "typ": Corner("typ", "mos_tt", 1.20, 25.0),
    "slow": Corner("slow", "mos_ss", 1.08, 125.0),
}

# lines that mean the run, or part of it, did not do what the deck asked
_BAD = re.compile(
    r"Error|ERROR|error:|could not find a valid modelname|no such vector"
    r"|is not available or has zero length|meas.*\bfailed\b"
    r"|[Tt]imestep too small|simulation\(s\) aborted"
)
# name = value [anything after], one identifier before the '='
_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


def kit_dir(kit: str = KIT) -> Path:
    """$PDK_ROOT/<kit>; SpiceError if PDK_ROOT is unset or the kit is not there."""
    try:
        path = paths.kit_root(kit)
    except paths.CheckoutError as err:
        raise SpiceError(str(err)) from None
    if not (path / "libs.tech" / "ngspice" / "models").is_dir():
        raise SpiceError(f"no ngspice models for kit {kit!r} under {path}")
    return path


def spiceinit_text(kit: str = KIT) -> str:
    """tesmo's spiceinit: model, cell spice and checkout paths and OSDI lines, all absolute."""
    root = kit_dir(kit)
    ng = root / "libs.tech" / "ngspice"
    spice = [ng / "models"] + [root / "libs.ref" / lib / "spice"
                               for lib in ("sg13g2_stdcell", "sg13g2_io")] + [paths.ROOT]
    lines = [
        f"* tesmo spiceinit for {kit}: absolute paths only",
        f"setcs sourcepath = ( $sourcepath {' '.join(str(p) for p in spice)} )",
        "option itl1=100 itl2=50 itl4=10",
        # ngspice evaluates devices on two OpenMP threads unless told otherwise, whatever
        # OMP_NUM_THREADS says; two such runs on two cores then spin on each other
        "set num_threads=1",
    ]
    for name in OSDI:
        osdi = ng / "osdi" / name
        if not osdi.is_file():
            raise SpiceError(f"missing OSDI model {osdi}")
        lines.append(f"osdi '{osdi}'")
    return "\n".join(lines) + "\n"


def write_spiceinit(run_dir: str | Path, kit: str = KIT) -> Path:
    path = Path(run_dir) / ".spiceinit"
    path.write_text(spiceinit_text(kit))
    return path


def check_log(text: str) -> None:
    """Raise SpiceError on the first line that reports an error."""
    for line in text.splitlines():
        if _BAD.search(line):
            raise SpiceError(f"ngspice reported: {line.strip()}")


def parse_figures(text: str, expect=()) -> dict[str, float]:
    """Figures printed as ``name = value``.  Raises SpiceError on a value that
    is not a finite number, a name printed twice, an expected figure missing,
    or no figure at all."""
    figures: dict[str, float] = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if not m:
            continue
        name, raw = m.groups()
        try:
            value = float(raw)
        except ValueError:
            raise SpiceError(f"unparsed value for {name}: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"non-finite value for {name}: {line.strip()!r}")
        if name in figures:
            raise SpiceError(f"figure {name} printed twice")
        figures[name] = value
    missing = [n for n in expect if n not in figures]
    if missing:
        raise SpiceError(f"expected figures missing: {', '.join(missing)}")
    if not figures:
        raise SpiceError("no figures printed")
    return figures


def run(deck: str, run_dir: str | Path, expect=(), *, kit: str = KIT,
        ngspice: str = "ngspice", timeout: float = HANG_GUARD_S) -> dict[str, float]:
    """Run one deck (text) with ``ngspice -b`` in run_dir; return its figures.

    run_dir is created; it gets deck.sp, .spiceinit and ngspice.log.
    Raises SpiceError if ngspice is missing, hangs past the guard, exits
    non-zero, reports an error, or a figure is missing or unparsed.
    """
    exe = shutil.which(ngspice)
    if exe is None:
        raise SpiceError(f"ngspice not found: {ngspice}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(run_dir, kit)
    (run_dir / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run([exe, "-b", "deck.sp"], cwd=run_dir, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice still running after {timeout:g} s (hang guard) "
                         f"in {run_dir}") from None
    (run_dir / "ngspice.log").write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    if proc.returncode != 0:
        raise SpiceError(f"ngspice exited {proc.returncode} in {run_dir}: "
                         f"{(proc.stderr or proc.stdout).strip()[-400:]}")
    check_log(proc.stdout + "\n" + proc.stderr)
    return parse_figures(proc.stdout, expect)


_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


def subckt_ports(text: str, name: str) -> list[str] | None:
    """Port order of subcircuit name in a netlist's text; None when it has none."""
    for line in text.splitlines():
        m = _SUBCKT.match(line)
        if m and m.group(1) == name:
            return m.group(2).split()
    return None


_MLINE = re.compile(r"^(\s*)([Mm]\S*)(\s+.*\b(sg13_(?:lv|hv)_[np]mos)\b.*)$")


def cdl_to_spice(text: str) -> str:
    """The CDL as an ngspice subcircuit file: the kit's MOS are subcircuits, so
    each M line becomes an X line; *.PININFO stays a comment.  A CDL with no
    .SUBCKT, an unclosed one, or an M line of another device is refused."""
    out = []
    opened = closed = 0
    for line in text.splitlines():
        head = line.strip().upper()
        if head.startswith(".SUBCKT"):
            opened += 1
        elif head.startswith(".ENDS"):
            closed += 1
        elif head[:1] == "M":
            m = _MLINE.match(line)
            if not m:
                raise SpiceError(f"CDL device line with no kit MOS: {line.strip()!r}")
            line = f"{m.group(1)}X{m.group(2)}{m.group(3)}"
        out.append(line)
    if opened == 0 or opened != closed:
        raise SpiceError(f"CDL has {opened} .SUBCKT and {closed} .ENDS")
    return "\n".join(out) + "\n"
