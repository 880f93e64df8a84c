"""Footer sizing: VGND bounce of the rated tile against the footer's width.

The plan's budget (architecture.md section 2, "Footer size"): the VGND bounce
during the tile's worst switching event is at most 5% of VDD at the slow
corner (ss, 1.08 V, 125 C).  Rated tile (docs/footers.md): four tesmo_rbuf_4 on
one VGND island, each driving four sg13g2_buf_4 A inputs, all four A inputs
switching together with the kit's second slew index (0.0966 ns, 20-80%).
benches/foot_size.sp sweeps the footer's finger count in one ngspice session;
bounce = the higher of the two peaks of v(VGND) (X falling, X rising).

Choice rule: the smallest swept W whose bounce meets the budget, among the
widths that fit a sane footer slice (at most MAX_SITES sites: the flavour's
max_ng fingers of finger_w); if none meets it, the largest that fits, reported
as a miss.

    python3 -m tesmo.footsize            # exit 0 budget met, 1 a miss, 2 could not run
"""
from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from tesmo.spice import CORNERS, SpiceError, run

REPO = Path(__file__).resolve().parent.parent
BENCH = REPO / "benches" / "foot_size.sp"
RBUF_CDL = REPO / "slices" / "tesmo_rbuf_4" / "tesmo_rbuf_4.cdl"
BUILD = REPO / "build" / "footsize"

BUDGET = 0.05          # of VDD, at the slow corner
SLEW_PS = 96.6         # sg13g2_stdcell Liberty, second input-slew index (0.0966 ns, 20-80%)
MAX_SITES = 40         # a sane footer slice (the bound)


@dataclass(frozen=True)
class Flavour:
    device: str        # the footer's kit device
    l_um: float        # its L: hv as the plan; lv at the Ioff(L) study's L
    finger_w: float    # um, one finger as drawn (slices/tesmo_foot1_<f>/layout.py, FOOT_Y)
    max_ng: int        # fingers that MAX_SITES sites hold beside the driver (layout.py, FOOT_NG)
    ngs: tuple         # finger counts swept


FLAVOURS = {
    "hv": Flavour("sg13_hv_nmos", 0.45, 1.78, 17, (1, 2, 4, 8, 12, 17, 24, 34, 48, 68, 96, 136, 192, 272)),
    "lv": Flavour("sg13_lv_nmos", 0.13, 2.31, 30, (1, 2, 4, 8, 15, 30, 60, 120)),
}


class SizeError(ValueError):
    """Rows that can't be judged."""


@dataclass(frozen=True)
class Row:
    ng: int
    w_um: float
    vpk_fall: float   # V, peak v(VGND), X falling
    vpk_rise: float   # V, peak v(VGND), X rising
    ipk: float        # A, peak footer current
    iavg: float       # A, footer current averaged over 1 ns of the falling event
    tdf: float        # s, A fall to X fall of one buffer

    @property
    def bounce(self) -> float:
        return max(self.vpk_fall, self.vpk_rise)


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
                raise SizeError(f"CDL device line with no kit MOS: {line.strip()!r}")
            line = f"{m.group(1)}X{m.group(2)}{m.group(3)}"
        out.append(line)
    if opened == 0 or opened != closed:
        raise SizeError(f"CDL has {opened} .SUBCKT and {closed} .ENDS")
    return "\n".join(out) + "\n"


def deck(corner: str, flavour: str = "hv", ngs=None, slew_ps: float = SLEW_PS,
         rbuf: str = "tesmo_rbuf_4.spice") -> str:
    c = CORNERS[corner]
    f = FLAVOURS[flavour]
    ngs = f.ngs if ngs is None else ngs
    subs = {
        "@SECTION@": c.section,
        "@VDD@": f"{c.vdd:g}",
        "@TEMP@": f"{c.temp:g}",
        "@FOOT@": f.device,
        "@LNM@": str(int(round(f.l_um * 1000))),
        "@FWNM@": str(int(round(f.finger_w * 1000))),
        "@NGLIST@": " ".join(str(n) for n in ngs),
        "@SLEW@": f"{slew_ps:g}",
        "@RBUF@": rbuf,
    }
    text = BENCH.read_text()
    for key, value in subs.items():
        text = text.replace(key, value)
    return text


@dataclass(frozen=True)
class Twin:
    ipk: float        # A, the tile's peak pull-down current with VGND tied to VSS
    tdf: float        # s, A fall to X fall of one buffer, twin


def run_corner(corner: str, run_dir: str | Path, flavour: str = "hv", ngs=None,
               slew_ps: float = SLEW_PS) -> tuple[list[Row], Twin]:
    """One ngspice session: every finger count at one corner, then the twins."""
    f = FLAVOURS[flavour]
    ngs = f.ngs if ngs is None else ngs
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "tesmo_rbuf_4.spice").write_text(cdl_to_spice(RBUF_CDL.read_text()))
    keys = ("vpkf", "vpkr", "ipk", "iavg", "tdf")
    fig = run(deck(corner, flavour, ngs, slew_ps), run_dir,
              [f"{k}_n{n}" for n in ngs for k in keys] + ["ipk_twin", "tdf_twin"])
    rows = [Row(n, round(n * f.finger_w, 4), *(fig[f"{k}_n{n}"] for k in keys)) for n in ngs]
    check_rows(rows)
    twin = Twin(fig["ipk_twin"], fig["tdf_twin"])
    if not (twin.ipk > 0 and twin.tdf > 0):
        raise SizeError(f"non-physical twin figures {twin}")
    return rows, twin


def check_rows(rows) -> None:
    """Rows must be finite, the peaks not negative, the currents positive, the
    widths distinct; the bounce must not grow with W (a wider footer that
    bounces more means a broken run)."""
    if not rows:
        raise SizeError("no rows")
    seen = set()
    for r in rows:
        if r is None or r.ng in seen:
            raise SizeError(f"missing or repeated row: {r}")
        seen.add(r.ng)
        vals = (r.w_um, r.vpk_fall, r.vpk_rise, r.ipk, r.iavg, r.tdf)
        if any(v is None or not math.isfinite(v) for v in vals):
            raise SizeError(f"bad value in row {r}")
        if r.w_um <= 0 or r.ipk <= 0 or r.iavg <= 0 or r.tdf <= 0 or r.bounce < 0:
            raise SizeError(f"non-physical row {r}")
    by_w = sorted(rows, key=lambda r: r.w_um)
    for a, b in zip(by_w, by_w[1:]):
        if b.bounce > a.bounce * 1.02:
            raise SizeError(f"bounce grows with W: {a.w_um} um {a.bounce:.4g} V, "
                            f"{b.w_um} um {b.bounce:.4g} V")


def choose(rows, limit_v: float, max_ng: int) -> tuple[Row, bool]:
    """(row, met): the narrowest row with bounce <= limit_v among those with at
    most max_ng fingers; if none, the widest such row and met = False."""
    check_rows(rows)
    if not (math.isfinite(limit_v) and limit_v > 0):
        raise SizeError(f"bad limit {limit_v}")
    fit = sorted((r for r in rows if r.ng <= max_ng), key=lambda r: r.w_um)
    if not fit:
        raise SizeError(f"no swept width fits {max_ng} fingers")
    for r in fit:
        if r.bounce <= limit_v:
            return r, True
    return fit[-1], False


def needed_w(rows, limit_v: float) -> float | None:
    """The least W (um) meeting limit_v, by straight-line interpolation of
    bounce against 1/W between the two swept rows around it (bounce falls
    about as Ron does); None if no swept row meets it."""
    by_w = sorted(rows, key=lambda r: r.w_um)
    if by_w[0].bounce <= limit_v:
        return by_w[0].w_um
    for a, b in zip(by_w, by_w[1:]):
        if b.bounce <= limit_v < a.bounce:
            ia, ib = 1 / a.w_um, 1 / b.w_um
            inv = ib + (limit_v - b.bounce) * (ia - ib) / (a.bounce - b.bounce)
            return 1 / inv
    return None


def table(results: dict[str, list[Row]], twins: dict[str, Twin] | None = None) -> str:
    corners = list(results)
    head = ["fingers", "W um"]
    for c in corners:
        head += [f"{c} VGND peak mV (X fall / X rise)", f"{c} Ipeak mA", f"{c} Iavg mA",
                 f"{c} tpd A-X fall ps"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r0 in results[corners[0]]:
        cells = [str(r0.ng), f"{r0.w_um:g}"]
        for c in corners:
            r = next(x for x in results[c] if x.ng == r0.ng)
            cells += [f"{r.vpk_fall * 1e3:.1f} / {r.vpk_rise * 1e3:.1f}", f"{r.ipk * 1e3:.3g}",
                      f"{r.iavg * 1e3:.3g}", f"{r.tdf * 1e12:.1f}"]
        lines.append("| " + " | ".join(cells) + " |")
    if twins:
        cells = ["twin", "VGND = VSS"]
        for c in corners:
            cells += ["-", f"{twins[c].ipk * 1e3:.3g}", "-", f"{twins[c].tdf * 1e12:.1f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    import argparse

    ap = argparse.ArgumentParser(prog="python3 -m tesmo.footsize")
    ap.add_argument("--flavour", choices=sorted(FLAVOURS), default="hv")
    ap.add_argument("--slew-ps", type=float, default=SLEW_PS)
    a = ap.parse_args(argv)
    tag = f"{a.flavour}_s{a.slew_ps:g}"
    try:
        runs = {c: run_corner(c, BUILD / tag / c, a.flavour, slew_ps=a.slew_ps)
                for c in ("typ", "slow")}
        results = {c: rows for c, (rows, _) in runs.items()}
        twins = {c: twin for c, (_, twin) in runs.items()}
        limit = BUDGET * CORNERS["slow"].vdd
        f = FLAVOURS[a.flavour]
        row, met = choose(results["slow"], limit, f.max_ng)
    except (SpiceError, SizeError, OSError) as e:
        print(f"footsize: could not run: {e}", file=sys.stderr)
        return 2
    need = needed_w(results["slow"], limit)
    text = table(results, twins)
    text += (f"\nfooter: {f.device}, L = {f.l_um:g} um, finger W = {f.finger_w:g} um; input slew "
             f"{a.slew_ps:g} ps (20-80%)\n"
             f"budget: bounce <= {BUDGET:.0%} of {CORNERS['slow'].vdd:.2f} V = {limit * 1e3:.1f} mV "
             f"at slow\n"
             f"W needed at slow (1/W interpolation): "
             f"{'beyond the sweep' if need is None else f'{need:.1f} um'}\n"
             f"sane bound: {MAX_SITES} sites, {f.max_ng} fingers = {f.max_ng * f.finger_w:.2f} um\n"
             f"chosen: {row.ng} fingers, W = {row.w_um:g} um, bounce at slow "
             f"{row.bounce * 1e3:.1f} mV = {row.bounce / CORNERS['slow'].vdd:.1%} of VDD: "
             f"{'met' if met else 'MISS'}\n"
             f"A-X fall delay at the chosen W against the twin: slow "
             f"{row.tdf * 1e12:.1f} ps / {twins['slow'].tdf * 1e12:.1f} ps "
             f"(+{(row.tdf / twins['slow'].tdf - 1):.0%})\n"
             f"tile's rated current (twin's peak pull-down): typ {twins['typ'].ipk * 1e3:.3g} mA, "
             f"slow {twins['slow'].ipk * 1e3:.3g} mA\n")
    print(text, end="")
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / f"foot_size_{tag}.md").write_text(
        f"# Footer sizing ({a.flavour}), python3 -m tesmo.footsize --flavour {a.flavour}"
        f" --slew-ps {a.slew_ps:g}\n\n" + text)
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
