"""LEF reader for the slices' LEF (as Magic writes it) and the kit's cell and tech LEF.

Lengths are kept as whole nm; a value finer than 1 nm is refused. Inside a MACRO
every statement must be one the reader knows, so that a garbled slice LEF fails
instead of losing a pin. Top-level blocks other than MACRO (SITE, LAYER, VIA,
VIARULE, UNITS, PROPERTYDEFINITIONS) are kept as their statements. Keywords are
matched in any case, because the kit's tech LEF writes `Via` and `ViaRULE`. A
file must end with END LIBRARY, so that one cut short is refused.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

Rect = tuple[int, int, int, int]   # nm: x0, y0, x1, y1

HEADER = ("VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR", "BUSBITCHARS", "MANUFACTURINGGRID",
          "NAMESCASESENSITIVE", "CLEARANCEMEASURE", "USEMINSPACING")
BLOCKS = ("SITE", "LAYER", "VIA", "VIARULE", "UNITS", "PROPERTYDEFINITIONS", "NONDEFAULTRULE")
MACRO_KEYS = ("FOREIGN", "SYMMETRY", "PROPERTY")
OPENERS = ("END", "MACRO", "PIN", "PORT", "OBS") + BLOCKS
PIN_KEYS = ("DIRECTION", "USE", "SHAPE", "NETEXPR", "TAPERRULE", "MUSTJOIN")


class LefError(ValueError):
    """A LEF that can't be read, or a statement the reader does not know."""


@dataclass
class Macro:
    name: str
    cls: str | None = None
    site: str | None = None
    size: tuple[int, int] | None = None
    origin: tuple[int, int] = (0, 0)
    pins: dict[str, dict[str, list[Rect]]] = field(default_factory=dict)   # pin -> layer -> rects
    uses: dict[str, str] = field(default_factory=dict)                     # pin -> USE


@dataclass
class Library:
    path: Path
    macros: dict[str, Macro] = field(default_factory=dict)
    blocks: dict[tuple[str, str], list[list[str]]] = field(default_factory=dict)

    def site(self, name: str) -> tuple[int, int] | None:
        """SIZE of a SITE block, nm."""
        for words in self.blocks.get(("SITE", name), []):
            if words[0] == "SIZE" and len(words) == 4 and words[2] == "BY":
                where = f"{self.path}: SITE {name}"
                return nm(words[1], where), nm(words[3], where)
        return None

    def layer(self, name: str) -> dict[str, list[str]] | None:
        """The first statement of each keyword in a LAYER block."""
        statements = self.blocks.get(("LAYER", name))
        if statements is None:
            return None
        out = {}
        for words in statements:
            out.setdefault(words[0], words[1:])
        return out


def nm(word, where: str) -> int:
    """A length in um as whole nm."""
    try:
        value = float(word)
    except (TypeError, ValueError):
        raise LefError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value) or abs(value * 1000 - round(value * 1000)) > 1e-6:
        raise LefError(f"{where}: {word} um is not a whole number of nm")
    return round(value * 1000)


def _statements(text: str, path: Path):
    """(line number, words, ended) per statement. A line without ';' that starts with
    an opener or END is a statement of its own; any other runs on to the next ';'."""
    pending, first = [], 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[-1].endswith(";") and words[-1] != ";":
            words[-1:] = [words[-1][:-1], ";"]
        if not pending and words[-1] != ";" and words[0].upper() in OPENERS:
            yield number, words, False
            continue
        if not pending:
            first = number
        pending += words
        if pending[-1] == ";":
            yield first, pending[:-1], True
            pending = []
    if pending:
        raise LefError(f"{path}:{first}: a statement without its ';' at the end of the file")


def read(path: Path) -> Library:
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise LefError(f"{path}: can't read: {err}") from None
    lib = Library(path)
    stack: list[tuple[str, str]] = []     # (kind, name) of the open blocks
    macro = pin = layer = None
    done = False
    for number, words, ended in _statements(text, path):
        where = f"{path}:{number}"
        if done:
            raise LefError(f"{where}: a statement after END LIBRARY: {' '.join(words)!r}")
        key, args = words[0].upper(), words[1:]
        kind = stack[-1][0] if stack else "top"

        if key == "END" and not ended:
            if kind == "top":
                if args == ["LIBRARY"]:
                    done = True
                    continue
                raise LefError(f"{where}: END {' '.join(args)} with no block open")
            name = stack[-1][1]
            if (name and args != [name]) or (not name and args):
                raise LefError(f"{where}: END {' '.join(args)} closes {kind} {name}".rstrip())
            stack.pop()
            continue

        if kind == "top":
            if key in HEADER and ended:
                continue
            if key == "MACRO" and not ended and len(args) == 1:
                if args[0] in lib.macros:
                    raise LefError(f"{where}: MACRO {args[0]} twice")
                macro = lib.macros[args[0]] = Macro(args[0])
                stack.append(("MACRO", args[0]))
                continue
            if key in BLOCKS and not ended and len(args) <= 2:
                name = args[0] if args else key
                lib.blocks[(key, name)] = []
                stack.append((key, name))
                continue

        elif kind == "MACRO":
            if key == "SIZE" and ended and len(args) == 3 and args[1] == "BY":
                macro.size = (nm(args[0], where), nm(args[2], where))
                continue
            if key == "ORIGIN" and ended and len(args) == 2:
                macro.origin = (nm(args[0], where), nm(args[1], where))
                continue
            if key == "CLASS" and ended and args:
                macro.cls = " ".join(args)
                continue
            if key == "SITE" and ended and len(args) == 1:
                macro.site = args[0]
                continue
            if key in MACRO_KEYS and ended:
                continue
            if key == "PIN" and not ended and len(args) == 1:
                pin = args[0]
                if pin in macro.pins:
                    raise LefError(f"{where}: pin {pin} twice")
                macro.pins[pin] = {}
                stack.append(("PIN", pin))
                continue
            if key == "OBS" and not ended and not args:
                stack.append(("OBS", ""))
                layer = None
                continue

        elif kind == "PIN":
            if key == "USE" and ended and len(args) == 1:
                macro.uses[pin] = args[0]
                continue
            if (key in PIN_KEYS or key.startswith("ANTENNA")) and ended:
                continue
            if key == "PORT" and not ended and not args:
                stack.append(("PORT", ""))
                layer = None
                continue

        elif kind in ("PORT", "OBS"):
            if key == "LAYER" and ended and args:
                layer = args[0]
                continue
            if key == "RECT" and ended and len(args) == 4 and layer is not None:
                rect = tuple(nm(a, where) for a in args)
                if rect[0] >= rect[2] or rect[1] >= rect[3]:
                    raise LefError(f"{where}: RECT of no area: {' '.join(words)!r}")
                if kind == "PORT":
                    macro.pins[pin].setdefault(layer, []).append(rect)
                continue
            if key == "CLASS" and ended and kind == "PORT":
                continue

        else:
            if ended:
                lib.blocks[stack[-1]].append(words)
                continue

        raise LefError(f"{where}: not understood in {kind}: {' '.join(words)!r}")
    if stack:
        raise LefError(f"{path}: {stack[-1][0]} {stack[-1][1]} is not closed".rstrip())
    if not done:
        raise LefError(f"{path}: ends before END LIBRARY")
    return lib


def area_um2(path: Path, cell: str | None = None) -> float:
    """SIZE w BY h of one MACRO (the only one when cell is not given), um2."""
    lib = read(path)
    if cell is None:
        if len(lib.macros) != 1:
            raise LefError(f"{path}: {len(lib.macros)} MACROs; name the cell")
        cell = next(iter(lib.macros))
    macro = lib.macros.get(cell)
    if macro is None or macro.size is None:
        raise LefError(f"{path}: no SIZE line in MACRO {cell}")
    return round(macro.size[0] * macro.size[1] * 1e-6, 6)
