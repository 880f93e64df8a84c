"""What the characteriser knows of each cell: its pins, function, arcs and kind.

The grid is five of the seven index values of the kit's sg13g2_stdcell tables,
so that the kit's middle grid point (0.3294 ns, 0.2592 pF) is one of ours and
a tesmo cell can be read beside its kit counterpart.
"""
from __future__ import annotations

import itertools
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from tesmo import paths
from tesmo.spice import subckt_ports
from tesmo.layout import lef

CONFIG = paths.CONFIG

SLEWS_NS = (0.0186, 0.0966, 0.3294, 0.6408, 1.263)   # 20-80% input transition
LOADS_PF = (0.001, 0.0936, 0.2592, 0.432, 0.72)
MIDDLE = (2, 2)                                       # the kit's middle grid point

# slew thresholds and delay points, as the kit's Liberty states them
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
DELAY_POINT = 0.5


class CellError(ValueError):
    """A cell the characteriser does not know, or whose description is broken."""


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    sense: str                       # positive_unate, negative_unate or non_unate
    timing_type: str = "combinational"   # or rising_edge: the enable opening a latch
    side: tuple = ()                 # (pin, bit) held while the arc is measured


@dataclass(frozen=True)
class Latch:
    data: str                        # data_in
    enable: str                      # transparent while high
    state: str = "IQ"
    state_n: str = "IQN"
    storage: tuple = ("S", "SN")     # the storage nets of the netlist: the bit, its inverse


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str                        # gated (logic on VGND) or footer
    inputs: tuple[str, ...]
    functions: dict = field(default_factory=dict)   # output -> Liberty function
    arcs: tuple[Arc, ...] = ()
    latch: Latch | None = None

    @property
    def state_output(self) -> str:
        """The output that carries a latch's stored bit."""
        if self.latch is None:
            raise CellError(f"{self.name}: not a latch")
        found = [o for o, f in self.functions.items() if f == self.latch.state]
        if len(found) != 1:
            raise CellError(f"{self.name}: {len(found)} outputs carry {self.latch.state}")
        return found[0]

    def states(self):
        """Every assignment of the inputs, as {pin: 0|1}, in counting order."""
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits))


def when(state: dict) -> str:
    return "&".join(pin if bit else f"!{pin}" for pin, bit in state.items())


CELLS = {
    "tesmo_rbuf_4": Cell("tesmo_rbuf_4", "gated", ("A",), {"X": "A"},
                         (Arc("A", "X", "positive_unate"),)),
    "tesmo_foot1_hv": Cell("tesmo_foot1_hv", "footer", ("SLEEP",)),
    "tesmo_foot1_lv": Cell("tesmo_foot1_lv", "footer", ("SLEEP",)),
    "tesmo_cfglat_1": Cell(
        "tesmo_cfglat_1", "gated", ("D", "G"), {"Q": "IQ", "QN": "IQN"},
        (Arc("D", "Q", "positive_unate", side=(("G", 1),)),
         Arc("D", "QN", "negative_unate", side=(("G", 1),)),
         Arc("G", "Q", "non_unate", "rising_edge"),
         Arc("G", "QN", "non_unate", "rising_edge")),
        Latch("D", "G")),
}


def cell(name: str) -> Cell:
    try:
        return CELLS[name]
    except KeyError:
        raise CellError(f"no characterisation description for {name!r}") from None


def fixture(name: str, config: Path = CONFIG) -> list[str]:
    """The SPICE lines that signoff puts around the cell (its [[cell]] fixture), so
    that both see the same VGND; none for a cell without one."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise CellError(f"{config}: {err}") from None
    for entry in data.get("cell", []):
        if entry.get("name") == name:
            text = entry.get("fixture", "")
            return [line.strip() for line in text.splitlines() if line.strip()]
    return []


def ports(netlist: Path, name: str) -> list[str]:
    """Port order of the extracted subcircuit (signoff keeps the schematic's)."""
    try:
        text = Path(netlist).read_text()
    except OSError as err:
        raise CellError(f"{netlist}: {err}; run `signoff extract signoff/tesmo.toml`") from None
    order = subckt_ports(text, name)
    if order is None:
        raise CellError(f"{netlist}: no .subckt {name}")
    return order


def area_um2(path: Path) -> float:
    """SIZE w BY h of the built LEF."""
    try:
        return lef.area_um2(path)
    except lef.LefError as err:
        raise CellError(str(err)) from None
