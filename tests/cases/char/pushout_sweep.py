"""Writes pushout_setup_fall_typ.txt: the latch's setup push-out over the data's
offset, from the characteriser's own constraint deck on the extracted netlist."""
from __future__ import annotations

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tesmo import paths
from tesmo.char import cells, sequential
from tesmo.char.measure import EXTRACTED
from tesmo.spice import CORNERS, run

HERE = Path(__file__).resolve().parent
OUT = HERE / "pushout_setup_fall_typ.txt"
RUNS = paths.BUILD / "pushout_sweep"
POINT = sequential.Point("setup", 4, "fall")
FIRST, LAST = 0.2, 2.3          # ns
COARSE, FINE = 0.010, 0.0025    # ns
AROUND = 0.020                  # fine steps this far either side of a crossing
SESSIONS = 2


def measure(offsets: list[float], tag: str) -> dict[float, float]:
    """Push-out at each offset, as delay over the open latch's less 1."""
    latch = cells.cell("tesmo_cfglat_1")
    reference = sequential.first_bracket(POINT)[0] + sequential.REFERENCE_NS
    shares = [offsets[k::SESSIONS] for k in range(SESSIONS)]

    def session(k: int) -> dict[float, float]:
        trials = [("r", POINT, reference)] + [(f"t{n}", POINT, x) for n, x in enumerate(shares[k])]
        deck = sequential.constraint_deck(latch, CORNERS["typ"], trials, EXTRACTED)
        figures = run(deck, RUNS / f"{tag}{k}", [f"m_{name}" for name, _, _ in trials])
        return {x: figures[f"m_t{n}"] / figures["m_r"] - 1.0 for n, x in enumerate(shares[k])}

    found = {}
    with ThreadPoolExecutor(max_workers=SESSIONS) as pool:
        for part in pool.map(session, range(SESSIONS)):
            found.update(part)
    return found


def main() -> int:
    steps = round((LAST - FIRST) / COARSE)
    curve = measure([round(FIRST + COARSE * k, 6) for k in range(steps + 1)], "coarse")
    offsets = sorted(curve)
    above = [x for x in offsets if curve[x] > sequential.PUSH_OUT]
    crossings = [a for a, b in zip(offsets, offsets[1:])
                 if (curve[a] > sequential.PUSH_OUT) != (curve[b] > sequential.PUSH_OUT)]
    fine = set()
    for x in crossings:
        k = -round(AROUND / FINE)
        while k * FINE <= AROUND + COARSE:
            y = round(x + k * FINE, 6)
            if FIRST <= y <= LAST and y not in curve:
                fine.add(y)
            k += 1
    curve.update(measure(sorted(fine), "fine"))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=HERE, text=True,
                            capture_output=True, check=True).stdout.strip()
    lines = [f"# python3 tests/cases/char/pushout_sweep.py at {commit}: sequential.constraint_deck, "
             f"extracted tesmo_cfglat_1, typ, setup, G slew {cells.SLEWS_NS[POINT.slew]} ns, D falling",
             f"# offset (ns), push-out over the open latch at {sequential.first_bracket(POINT)[0] + sequential.REFERENCE_NS:.6g} ns"]
    lines += [f"{x:.4f} {curve[x]:.6g}" for x in sorted(curve)]
    OUT.write_text("\n".join(lines) + "\n")
    print(f"wrote {OUT}: {len(curve)} offsets, {len(above)} coarse ones above {sequential.PUSH_OUT:g}, "
          f"crossings after {', '.join(f'{x:g}' for x in crossings)} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
