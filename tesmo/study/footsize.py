"""Footer sizing: the rated tile's VGND bounce and sleep ratio against the number of
footer slices (Plain footers, Footer size)."""
from __future__ import annotations

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from tesmo import paths
from tesmo.spice import CORNERS, SpiceError, cdl_to_spice, run

BENCH = paths.BENCHES / "foot_size.sp"
RBUF_CDL = paths.SLICES / "tesmo_rbuf_4" / "tesmo_rbuf_4.cdl"
BUILD = paths.BUILD / "footsize"

BUDGET = 0.05          # of VDD, at the slow corner
RATIO = 0.1            # sleep ratio limit, every tile, every corner
SLEW_PS = 96.6         # sg13g2_stdcell Liberty, second input-slew index (0.0966 ns, 20-80%)
MAX_SITES = 40         # one footer slice: a sane row cell


# device, L, finger and fingers are the template's cells.tesmo_foot1_<flavour>.footer
# (tests/test_footer_device.py holds them to it)
@dataclass(frozen=True)
class Flavour:
    device: str        # the footer's kit device
    l_um: float        # its L
    finger_w: float    # um, one finger
    ng: int            # fingers of one slice
    ks: tuple          # slice counts swept


FLAVOURS = {
    "hv": Flavour("sg13_hv_nmos", 0.60, 2.07, 15, (1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 12, 16)),
    "lv": Flavour("sg13_lv_nmos", 0.13, 2.41, 30, (1, 2, 4, 8)),
}


class SizeError(ValueError):
    """Rows that can't be judged."""


@dataclass(frozen=True)
class Row:
    k: int            # footer slices in parallel
    w_um: float       # the tile's footer W, k * ng * finger_w
    vpk_fall: float   # V, peak v(VGND), X falling
    vpk_rise: float   # V, peak v(VGND), X rising
    ipk: float        # A, peak footer current
    iavg: float       # A, footer current averaged over 1 ns of the falling event
    tdf: float        # s, A fall to X fall of one buffer
    rat0: float       # sleeping tile's VDD current over its twins', A = 0
    rat1: float       # the same, A = 1

    @property
    def bounce(self) -> float:
        return max(self.vpk_fall, self.vpk_rise)

    @property
    def ratio(self) -> float:
        """The tile's sleep ratio: mean over the two input states."""
        return (self.rat0 + self.rat1) / 2

    @property
    def ratio_worst(self) -> float:
        return max(self.rat0, self.rat1)




def deck(corner: str, flavour: str = "hv", ks=None, slew_ps: float = SLEW_PS,
         rbuf: str = "tesmo_rbuf_4.spice") -> str:
    c = CORNERS[corner]
    f = FLAVOURS[flavour]
    ks = f.ks if ks is None else ks
    subs = {
        "@SECTION@": c.section,
        "@VDD@": f"{c.vdd:g}",
        "@TEMP@": f"{c.temp:g}",
        "@FOOT@": f.device,
        "@LNM@": str(int(round(f.l_um * 1000))),
        "@FWNM@": str(int(round(f.finger_w * 1000))),
        "@NG@": str(f.ng),
        "@KLIST@": " ".join(str(k) for k in ks),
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


def run_corner(corner: str, run_dir: str | Path, flavour: str = "hv", ks=None,
               slew_ps: float = SLEW_PS) -> tuple[list[Row], Twin]:
    """One ngspice session: every slice count at one corner, then the twins."""
    f = FLAVOURS[flavour]
    ks = f.ks if ks is None else ks
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "tesmo_rbuf_4.spice").write_text(cdl_to_spice(RBUF_CDL.read_text()))
    keys = ("vpkf", "vpkr", "ipk", "iavg", "tdf", "rat0", "rat1")
    fig = run(deck(corner, flavour, ks, slew_ps), run_dir,
              [f"{q}_k{k}" for k in ks for q in keys] + ["ipk_twin", "tdf_twin"])
    rows = [Row(k, round(k * f.ng * f.finger_w, 4), *(fig[f"{q}_k{k}"] for q in keys))
            for k in ks]
    check_rows(rows)
    twin = Twin(fig["ipk_twin"], fig["tdf_twin"])
    if not (twin.ipk > 0 and twin.tdf > 0):
        raise SizeError(f"non-physical twin figures {twin}")
    return rows, twin


def check_rows(rows) -> None:
    """Rows must be finite, the peaks not negative, the currents and ratios positive,
    the slice counts distinct; the bounce must not grow with W (a wider footer that
    bounces more means a broken run)."""
    if not rows:
        raise SizeError("no rows")
    seen = set()
    for r in rows:
        if r is None or r.k in seen:
            raise SizeError(f"missing or repeated row: {r}")
        seen.add(r.k)
        vals = (r.w_um, r.vpk_fall, r.vpk_rise, r.ipk, r.iavg, r.tdf, r.rat0, r.rat1)
        if any(v is None or not math.isfinite(v) for v in vals):
            raise SizeError(f"bad value in row {r}")
        if (r.k < 1 or r.w_um <= 0 or r.ipk <= 0 or r.iavg <= 0 or r.tdf <= 0
                or r.bounce < 0 or r.rat0 <= 0 or r.rat1 <= 0):
            raise SizeError(f"non-physical row {r}")
    by_w = sorted(rows, key=lambda r: r.w_um)
    for a, b in zip(by_w, by_w[1:]):
        if b.bounce > a.bounce * 1.02:
            raise SizeError(f"bounce grows with W: {a.w_um} um {a.bounce:.4g} V, "
                            f"{b.w_um} um {b.bounce:.4g} V")


def choose(rows, limit_v: float) -> tuple[Row, bool]:
    """(row, met): the row of least k with bounce <= limit_v; if none, the row of the
    largest k and met = False."""
    check_rows(rows)
    if not (math.isfinite(limit_v) and limit_v > 0):
        raise SizeError(f"bad limit {limit_v}")
    by_k = sorted(rows, key=lambda r: r.k)
    for r in by_k:
        if r.bounce <= limit_v:
            return r, True
    return by_k[-1], False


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


KIT_BUF = "sg13g2_stdcell.spice"


def bench_deck(flavour: str, corner: str) -> tuple[str, dict[str, str]]:
    """benches/foot_<flavour>.sp made runnable without signoff, at schematic level: a title,
    the corner's model sections, .temp and vdd, the cells from their CDL (tesmo_rbuf_4,
    tesmo_foot1_<flavour>) and the kit's sg13g2_stdcell spice, then the bench as written.
    Returns the deck and the cell files it includes (name -> text)."""
    c = CORNERS[corner]
    cell = f"tesmo_foot1_{flavour}"
    files = {
        "tesmo_rbuf_4.spice": cdl_to_spice(RBUF_CDL.read_text()),
        f"{cell}.spice": cdl_to_spice((paths.SLICES / cell / f"{cell}.cdl").read_text()),
    }
    head = [f"* tesmo: benches/foot_{flavour}.sp at schematic level, {corner} corner",
            c.header().rstrip()]
    head += [f".include {name}" for name in files] + [f".include {KIT_BUF}"]
    return "\n".join(head) + "\n" + (BENCH.parent / f"foot_{flavour}.sp").read_text(), files


BENCH_FIGURES = ("on_drop_mv", "on_drop_pct", "ioff_pa", "ivdd_pa", "twin_pa", "ioff_share",
                 "tile0_pa", "tile1_pa", "tile_ratio0", "tile_ratio1", "tile_ratio",
                 "tile_ratio_worst", "bounce_mv", "bounce_pct")


def run_bench(flavour: str, corner: str, run_dir: str | Path) -> dict[str, float]:
    """One schematic run of benches/foot_<flavour>.sp; its figures by name."""
    text, files = bench_deck(flavour, corner)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for name, body in files.items():
        (run_dir / name).write_text(body)
    return run(text, run_dir, BENCH_FIGURES)


def table(results: dict[str, list[Row]], twins: dict[str, Twin] | None = None) -> str:
    corners = list(results)
    head = ["slices k", "W um"]
    for c in corners:
        head += [f"{c} VGND peak mV (X fall / X rise)", f"{c} Ipeak mA", f"{c} tpd A-X fall ps",
                 f"{c} sleep ratio (A = 0 / A = 1)"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r0 in results[corners[0]]:
        cells = [str(r0.k), f"{r0.w_um:g}"]
        for c in corners:
            r = next(x for x in results[c] if x.k == r0.k)
            cells += [f"{r.vpk_fall * 1e3:.1f} / {r.vpk_rise * 1e3:.1f}", f"{r.ipk * 1e3:.3g}",
                      f"{r.tdf * 1e12:.1f}",
                      f"{r.ratio:.3g} ({r.rat0:.3g} / {r.rat1:.3g})"]
        lines.append("| " + " | ".join(cells) + " |")
    if twins:
        cells = ["twin", "VGND = VSS"]
        for c in corners:
            cells += ["-", f"{twins[c].ipk * 1e3:.3g}", f"{twins[c].tdf * 1e12:.1f}", "1"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    import argparse

    ap = argparse.ArgumentParser(prog="python3 -m tesmo.study.footsize")
    ap.add_argument("--flavour", choices=sorted(FLAVOURS), default="hv")
    ap.add_argument("--slew-ps", type=float, default=SLEW_PS)
    ap.add_argument("--ks", help="slice counts to sweep, with commas (default: the flavour's)")
    a = ap.parse_args(argv)
    f = FLAVOURS[a.flavour]
    try:
        ks = f.ks if a.ks is None else tuple(int(x) for x in a.ks.split(","))
    except ValueError:
        print(f"footsize: could not run: --ks {a.ks!r} is not a list of whole numbers",
              file=sys.stderr)
        return 2
    tag = f"{a.flavour}_s{a.slew_ps:g}"
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:   # one ngspice per corner
            jobs = {c: pool.submit(run_corner, c, BUILD / tag / c, a.flavour, ks,
                                   slew_ps=a.slew_ps) for c in ("typ", "slow")}
            runs = {c: j.result() for c, j in jobs.items()}
        results = {c: rows for c, (rows, _) in runs.items()}
        twins = {c: twin for c, (_, twin) in runs.items()}
        limit = BUDGET * CORNERS["slow"].vdd
        row, met = choose(results["slow"], limit)
    except (SpiceError, SizeError, OSError) as e:
        print(f"footsize: could not run: {e}", file=sys.stderr)
        return 2
    need = needed_w(results["slow"], limit)
    at = {c: next(x for x in results[c] if x.k == row.k) for c in results}
    slice_w = f.ng * f.finger_w
    text = table(results, twins)
    text += (
        f"\nfooter slice: {MAX_SITES} sites, {f.device} {f.ng} fingers x {f.finger_w:g} / "
        f"{f.l_um:g} um = {slice_w:.2f} um, with its driver; the tile's footer is k slices\n"
        f"input slew {a.slew_ps:g} ps (20-80%)\n"
        f"budget: bounce <= {BUDGET:.0%} of {CORNERS['slow'].vdd:.2f} V = {limit * 1e3:.1f} mV "
        f"at slow; sleep ratio <= {RATIO:g} at typ and slow\n"
        f"W needed at slow (1/W interpolation): "
        + ("beyond the sweep" if need is None
           else f"at most {need:.1f} um (the narrowest swept row meets it)"
           if need == min(r.w_um for r in results["slow"])
           else f"{need:.1f} um = {need / slice_w:.2f} slices") + "\n"
        f"chosen: k = {row.k} slices, W = {row.w_um:g} um, bounce at slow "
        f"{row.bounce * 1e3:.1f} mV = {row.bounce / CORNERS['slow'].vdd:.1%} of VDD: "
        f"{'met' if met else 'MISS'}\n"
        f"sleep ratio at k = {row.k} (schematic): "
        + ", ".join(f"{c} {at[c].ratio:.3g} (worst state {at[c].ratio_worst:.3g}): "
                    f"{'met' if at[c].ratio <= RATIO else 'MISS'}" for c in at) + "\n"
        f"peak footer current at k = {row.k}: "
        + ", ".join(f"{c} {at[c].ipk * 1e3:.3g} mA" for c in at) + "\n"
        f"A-X fall delay at k = {row.k} against the twin: slow "
        f"{row.tdf * 1e12:.1f} ps / {twins['slow'].tdf * 1e12:.1f} ps "
        f"(+{(row.tdf / twins['slow'].tdf - 1):.0%})\n"
        f"twins' peak pull-down current: typ {twins['typ'].ipk * 1e3:.3g} mA, "
        f"slow {twins['slow'].ipk * 1e3:.3g} mA\n")
    print(text, end="")
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / f"foot_size_{tag}.md").write_text(
        f"# Footer sizing ({a.flavour}), python3 -m tesmo.study.footsize --flavour {a.flavour}"
        f" --slew-ps {a.slew_ps:g}" + (f" --ks {a.ks}" if a.ks else "") + "\n\n" + text)
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
