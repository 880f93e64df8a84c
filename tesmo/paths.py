"""The checkout's folders and the kit's, named once.

tesmo works on the checkout it is run in: the nearest folder at or above the
current directory that holds template/sg13g2.yaml. The kit is read from
$PDK_ROOT/ihp-sg13g2; PDK_ROOT must be set (the Makefile and CI set it to
/opt/pdk when it is not).
"""
from __future__ import annotations

import os
from pathlib import Path

KIT = "ihp-sg13g2"      # the one place that names the kit
MARKER = Path("template") / "sg13g2.yaml"


class CheckoutError(RuntimeError):
    """No tesmo checkout here, or no kit."""


def find_root(start: Path | None = None) -> Path | None:
    here = Path(start or Path.cwd()).resolve()
    for folder in (here, *here.parents):
        if (folder / MARKER).is_file():
            return folder
    return None


FOUND = find_root()
ROOT = FOUND or Path.cwd().resolve()

TEMPLATE = ROOT / MARKER
SLICES = ROOT / "slices"
BENCHES = ROOT / "benches"
BLOCK = ROOT / "block"
FABRIC = ROOT / "fabric"
LIB = ROOT / "lib"
LEF = ROOT / "lef"
SIGNOFF = ROOT / "signoff"
CONFIG = SIGNOFF / "tesmo.toml"
PENDING = SIGNOFF / "pending"
BUILD = ROOT / "build"
BUILD_LEF = BUILD / "lef"
BUILD_GDS = BUILD / "gds"
# the Liberty is not written to build/lib, where `pip install .` has setuptools build the package
BUILD_LIBERTY = BUILD / "liberty"
FABRIC_GDS = BUILD / "fabric.gds"
EXTRACTED = BUILD / "extracted"


def require_checkout() -> Path:
    if FOUND is None:
        raise CheckoutError(f"no tesmo checkout at or above {Path.cwd()} (no {MARKER} there): "
                            "run tesmo from a checkout")
    return FOUND


def kit_root(kit: str = KIT) -> Path:
    """$PDK_ROOT/<kit>; CheckoutError when PDK_ROOT is unset or the kit is not there."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckoutError(f"PDK_ROOT is not set: tesmo reads the kit from $PDK_ROOT/{KIT}")
    path = Path(root) / kit
    if not path.is_dir():
        raise CheckoutError(f"no kit {kit!r} under PDK_ROOT={root}")
    return path
