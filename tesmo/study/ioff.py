"""Ioff(L) study: off current and on-resistance of the kit's NMOS against L, and the L
of each footer flavour (Plain footers, The footers' L)."""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from tesmo import paths
from tesmo.spice import CORNERS, SpiceError, run

BENCH = paths.BENCHES / "ioff_l.sp"
BUILD = paths.BUILD / "ioff"
LV_L = (0.13, 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0)  # um, sg13_lv_nmos
HV_L = (0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.8, 1.0)  # um, sg13_hv_nmos
DECIDES = "slow"  # the corner whose choice stands where typ and slow disagree


@dataclass(frozen=True)
class Row:
    flavour: str  # "lv" or "hv"
    l_um: float
    ioff: float  # A per um of W (Vgs = 0, Vds = VDD)
    ron: float  # ohm*um (Vgs = VDD, Vds = 50 mV)

    @property
    def product(self) -> float:  # A*ohm; in nV, the off current in pA of a footer of 1 kohm
        return self.ioff * self.ron


def _nm(l_um: float) -> int:
    return int(round(l_um * 1000))


def deck(corner: str, temp: float | None = None, lv=LV_L, hv=HV_L) -> str:
    """The bench filled for one corner; temp overrides the corner's temperature."""
    c = CORNERS[corner]
    subs = {
        "@SECTION@": c.section,
        "@VDD@": f"{c.vdd:g}",
        "@TEMP@": f"{c.temp if temp is None else temp:g}",
        "@LV_LNM@": " ".join(str(_nm(l)) for l in lv),
        "@HV_LNM@": " ".join(str(_nm(l)) for l in hv),
    }
    text = BENCH.read_text()
    for key, value in subs.items():
        text = text.replace(key, value)
    return text


def run_corner(corner: str, run_dir: str | Path, temp: float | None = None,
               lv=LV_L, hv=HV_L) -> list[Row]:
    """One ngspice session for one corner; rows for every lv and hv L."""
    names = [(f, l) for f, ls in (("lv", lv), ("hv", hv)) for l in ls]
    expect = [f"{q}_{f}_l{_nm(l)}" for f, l in names for q in ("ioff", "ron")]
    fig = run(deck(corner, temp, lv, hv), run_dir, expect)
    rows = []
    for f, l in names:
        row = Row(f, l, fig[f"ioff_{f}_l{_nm(l)}"], fig[f"ron_{f}_l{_nm(l)}"])
        if not (row.ioff > 0 and row.ron > 0):
            raise SpiceError(f"non-positive figure for {f} L={l} um: {row}")
        rows.append(row)
    return rows


def choose_l(rows) -> float:
    """L (um) with the least Ioff*Ron; an exact tie goes to the shorter L."""
    if not rows:
        raise ValueError("no rows to choose from")
    seen = set()
    for r in rows:
        if r is None or r.l_um in seen:
            raise ValueError(f"missing or repeated row: {r}")
        seen.add(r.l_um)
        for v in (r.l_um, r.ioff, r.ron):
            if v is None or not math.isfinite(v) or v <= 0:
                raise ValueError(f"bad value in row {r}")
    return min(rows, key=lambda r: (r.product, r.l_um)).l_um


def choose_flavour(results: dict[str, list[Row]], flavour: str,
                   decides: str = DECIDES) -> tuple[float, dict[str, float]]:
    """(L, {corner: L}) for one flavour: choose_l at every corner of results;
    where the corners choose different L, the corner `decides` stands.  A
    corner with no rows of the flavour, or no `decides` corner, is refused."""
    if not results or decides not in results:
        raise ValueError(f"no {decides} rows to decide by")
    per = {}
    for corner, rows in results.items():
        if rows is None:
            raise ValueError(f"no rows at {corner}")
        mine = [r for r in rows if r is None or r.flavour == flavour]
        if not mine:
            raise ValueError(f"no {flavour} rows at {corner}")
        per[corner] = choose_l(mine)
    return per[decides], per


def table(results: dict[str, list[Row]]) -> str:
    """Markdown table: one line per flavour and L, typ and slow side by side."""
    corners = list(results)
    head = ["flavour", "L um"]
    for c in corners:
        head += [f"{c} Ioff pA/um", f"{c} Ron ohm*um", f"{c} Ioff*Ron nV"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    keys = [(r.flavour, r.l_um) for r in results[corners[0]]]
    for f, l in keys:
        cells = [f, f"{l:g}"]
        for c in corners:
            r = next(r for r in results[c] if (r.flavour, r.l_um) == (f, l))
            cells += [f"{r.ioff * 1e12:.3g}", f"{r.ron:.4g}", f"{r.product * 1e9:.4g}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=()) -> int:
    import argparse

    ap = argparse.ArgumentParser(prog="tesmo ioff", description=__doc__.splitlines()[0])
    ap.parse_args(list(argv))
    try:
        results = {c: run_corner(c, BUILD / c) for c in ("typ", "slow")}
    except (SpiceError, OSError) as e:
        print(f"ioff: could not run: {e}", file=sys.stderr)
        return 2
    try:
        chosen = {f: choose_flavour(results, f) for f in ("lv", "hv")}
    except ValueError as e:
        print(f"ioff: could not choose: {e}", file=sys.stderr)
        return 2
    text = table(results)
    text += "\n"
    for f, (l, per) in chosen.items():
        text += "".join(f"chosen {f} L at {c} (least Ioff*Ron): {x:g} um\n" for c, x in per.items())
        how = ("typ and slow agree" if len(set(per.values())) == 1
               else f"{DECIDES} decides")
        text += f"chosen {f} L: {l:g} um ({how})\n"
    for c, k in CORNERS.items():
        text += f"\n{c}: {k.section}, {k.vdd:.2f} V, {k.temp:g} C; W = 1 um; Ron at Vds = 50 mV"
    text += "\nIoff*Ron in nV = off current in pA of a footer sized to 1 kohm.\n"
    print(text, end="")
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "ioff_l.md").write_text("# Ioff(L) of sg13_lv_nmos and sg13_hv_nmos\n\n" + text)
    return 0


if __name__ == "__main__":
    from tesmo import cli
    sys.exit(cli.main(["ioff", *sys.argv[1:]]))
