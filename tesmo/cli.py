"""tesmo command line. Each command prints one table and exits 0 (clean),
1 (a finding) or 2 (it could not run)."""
from __future__ import annotations

import sys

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


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] in ("-h", "--help", "help"):
        print(USAGE)
        return 0 if argv else 2
    cmd, rest = argv[0], argv[1:]
    try:
        paths.require_checkout()
    except paths.CheckoutError as err:
        print(f"tesmo: {err}", file=sys.stderr)
        return 2
    if cmd == "build":
        from .layout import build
        return build.main(rest)
    if cmd == "char":
        from .char import characterise
        return characterise.main(rest)
    if cmd == "sumcheck":
        from .char import sumcheck
        return sumcheck.main(rest)
    if cmd == "specify":
        from .char import verilog
        return verilog.main(rest)
    if cmd == "routed":
        from .qa import routed
        return routed.main(rest)
    if cmd == "isolation":
        from .qa import isolation
        return isolation.main(rest)
    if cmd == "pitch":
        from .qa import pitch
        return pitch.main(rest)
    if cmd == "pg":
        from .qa.pg import command
        return command.main(rest)
    if cmd == "ioff":
        from .study import ioff
        return ioff.main(rest)
    print(f"tesmo: unknown command {cmd!r}\n{USAGE}", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
