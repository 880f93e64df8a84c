"""tesmo specify: the specify delays of each Verilog model, from the typical Liberty.

Each delay is the table value at the kit's middle grid point; only the block
between `specify` and `endspecify` is rewritten.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from tesmo import paths

from .cells import CELLS, LOADS_PF, MIDDLE, SLEWS_NS
from .libread import LibertyError, read

LIB = paths.LIB / "tesmo_typ_1p20V_25C.lib"
SLICES = paths.SLICES
_BLOCK = re.compile(r"^([ \t]*)specify\b.*?^[ \t]*endspecify\b", re.MULTILINE | re.DOTALL)


class SpecifyError(ValueError):
    """A model or a Liberty file the generator can't use."""


def _middle(lib, cell: str, output: str, related: str, kind: str) -> float:
    table = lib.timing(cell, output, related, kind)
    i, j = MIDDLE
    on_grid = (len(table.index_1) > i and len(table.index_2) > j
               and (table.index_1[i], table.index_2[j]) == (SLEWS_NS[i], LOADS_PF[j]))
    if not on_grid:
        raise SpecifyError(f"{cell}: {kind} {related} to {output} is not on the grid "
                           f"({SLEWS_NS[i]} ns, {LOADS_PF[j]} pF) at its middle point")
    return table.values[i][j]


def _constraint(lib, cell: str, latch, kind: str) -> float:
    """The larger of the rise and fall constraint at the enable's middle slew."""
    values = []
    for group in ("rise_constraint", "fall_constraint"):
        table = lib.timing(cell, latch.data, latch.enable, group, timing_type=f"{kind}_falling")
        if SLEWS_NS[MIDDLE[0]] not in table.index_1:
            raise SpecifyError(f"{cell}: {kind} {group} has no point at {SLEWS_NS[MIDDLE[0]]} ns")
        values.append(table.values[0][table.index_1.index(SLEWS_NS[MIDDLE[0]])])
    return max(values)


def block(lib, name: str, indent: str, source: str) -> str:
    cell = CELLS[name]
    lines = [f"{indent}specify",
             f"{indent}\t// written by tesmo specify from {source}: table values at "
             f"({SLEWS_NS[MIDDLE[0]]} ns, {LOADS_PF[MIDDLE[1]]} pF)"]
    for arc in cell.arcs:
        rise = _middle(lib, name, arc.output, arc.related, "cell_rise")
        fall = _middle(lib, name, arc.output, arc.related, "cell_fall")
        if arc.timing_type == "rising_edge":
            polarity = "-" if cell.functions[arc.output] == cell.latch.state_n else "+"
            path = f"(posedge {arc.related} => ({arc.output} {polarity}: {cell.latch.data}))"
        else:
            path = f"({arc.related} => {arc.output})"
        lines.append(f"{indent}\t{path} = ({rise:.3f}, {fall:.3f});")
    if cell.latch:
        setup, hold = (_constraint(lib, name, cell.latch, kind) for kind in ("setup", "hold"))
        lines.append(f"{indent}\t$setuphold(negedge {cell.latch.enable}, {cell.latch.data}, "
                     f"{setup:.3f}, {hold:.3f});")
    lines.append(f"{indent}endspecify")
    return "\n".join(lines)


def rewrite(text: str, lib, name: str, source: str) -> str:
    found = list(_BLOCK.finditer(text))
    if len(found) != 1:
        raise SpecifyError(f"{name}: the model has {len(found)} specify blocks, not one")
    m = found[0]
    return text[:m.start()] + block(lib, name, m.group(1), source) + text[m.end():]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="tesmo specify", description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--lib", default=str(LIB))
    parser.add_argument("--slices", default=str(SLICES))
    parser.add_argument("--check", action="store_true")
    args = parser.parse_args(argv)
    names = args.cells or [n for n, c in CELLS.items() if c.arcs]
    lib_path = Path(args.lib)
    source = lib_path.relative_to(paths.ROOT) if lib_path.is_relative_to(paths.ROOT) else lib_path
    differ = []
    try:
        lib = read(lib_path)
        for name in names:
            if name not in CELLS or not CELLS[name].arcs:
                raise SpecifyError(f"{name}: no arcs to write")
            model = Path(args.slices) / name / f"{name}.v"
            text = model.read_text()
            new = rewrite(text, lib, name, str(source))
            if new != text:
                differ.append(model)
                if not args.check:
                    model.write_text(new)
    except (LibertyError, SpecifyError, OSError) as err:
        print(f"tesmo specify: could not run: {err}", file=sys.stderr)
        return 2
    verb = "differ from the Liberty" if args.check else "rewritten"
    for model in differ:
        print(f"{model}: {verb}")
    print(f"tesmo specify: {len(names)} models, {len(differ)} {verb}")
    return 1 if args.check and differ else 0


if __name__ == "__main__":
    from tesmo import cli
    sys.exit(cli.main(["specify", *sys.argv[1:]]))
