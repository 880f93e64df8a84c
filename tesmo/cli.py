"""tesmo command line. Each command prints one table and exits 0 (clean),
1 (a finding) or 2 (it could not run)."""
from __future__ import annotations

import importlib
import sys
import traceback

from . import paths

USAGE = """usage: tesmo COMMAND [ARGS]

commands:
  build [slices/]   Magic Tcl per slice, Magic in batch: GDS, .mag and LEF under build/
  ioff              Ioff(L) of sg13_lv_nmos and sg13_hv_nmos at typ and slow; the footers' L
  char              Liberty per corner (active and sleep views) from the extracted netlists
  sumcheck          one tile's cells summed in each mode view against the tile bench
  specify           the Verilog models' specify delays from the typical Liberty
  routed SRC ODB    the routed block against its source netlist; its VGND islands' routing
  isolation NET     the block's isolation testbench (Icarus) on a netlist of the block
  pitch             every slice's LEF against the row template: height, sites, bit pitch, pins
  pg GDS --spec S   power-gating checks: PG.SRC, PG.TRACK, PG.TAP, PG.SNEAK, PG.RECYCLE

tesmo COMMAND --help prints the command's own options.
"""


COMMANDS = {
    "build": "tesmo.layout.build",
    "char": "tesmo.char.characterise",
    "sumcheck": "tesmo.char.sumcheck",
    "specify": "tesmo.char.verilog",
    "routed": "tesmo.qa.routed",
    "isolation": "tesmo.qa.isolation",
    "pitch": "tesmo.qa.pitch",
    "pg": "tesmo.qa.pg.command",
    "ioff": "tesmo.study.ioff",
}


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] in ("-h", "--help", "help"):
        print(USAGE)
        return 0 if argv else 2
    cmd, rest = argv[0], argv[1:]
    if cmd not in COMMANDS:
        print(f"tesmo: unknown command {cmd!r}\n{USAGE}", file=sys.stderr)
        return 2
    try:
        paths.require_checkout()
    except paths.CheckoutError as err:
        print(f"tesmo: {err}", file=sys.stderr)
        return 2
    try:
        return importlib.import_module(COMMANDS[cmd]).main(rest)
    except Exception:
        # a crash exits 2, not 1: 1 is a finding
        traceback.print_exc()
        print(f"{cmd}: could not run: crashed", file=sys.stderr)
        return 2

if __name__ == "__main__":
    sys.exit(main())
