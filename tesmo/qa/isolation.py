"""The block's isolation testbench (block/tb_isolation.v) in Icarus Verilog on a
netlist of the block, with the kit's cell models and tesmo's slice models."""
from __future__ import annotations

import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from tesmo import paths

TESTBENCH = paths.BLOCK / "tb_isolation.v"
TIMEOUT_S = 120       # the testbench runs 220 ns of simulated time in well under a second


class IsolationError(RuntimeError):
    """A testbench that cannot run."""


def kit_models() -> list[Path]:
    try:
        path = paths.kit_root() / "libs.ref" / "sg13g2_stdcell" / "verilog" / "sg13g2_stdcell.v"
    except paths.CheckoutError as err:
        raise IsolationError(str(err)) from None
    if not path.is_file():
        raise IsolationError(f"no kit cell models {path}")
    return [path]


def slice_models() -> list[Path]:
    models = sorted(paths.SLICES.glob("*/*.v"))
    if not models:
        raise IsolationError("no slice models under slices/")
    return models


def run(netlist: Path, run_dir: Path) -> tuple[str, list[str]]:
    """Compiles and runs the testbench; returns the verdict line and the output."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise IsolationError(f"no netlist {netlist}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise IsolationError(f"{tool} is not on PATH")
    run_dir.mkdir(parents=True, exist_ok=True)
    files = [TESTBENCH, netlist.resolve()] + kit_models() + slice_models()
    comp = subprocess.run(["iverilog", "-g2012", "-s", "tb_isolation", "-o", "tb.vvp",
                           *map(str, files)], cwd=run_dir, capture_output=True,
                          text=True, timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    if comp.returncode != 0:
        raise IsolationError(f"iverilog exit {comp.returncode}: "
                             f"{(comp.stdout + comp.stderr).strip()[-400:]}")
    try:
        sim = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=run_dir, capture_output=True,
                             text=True, timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise IsolationError(f"vvp did not finish in {TIMEOUT_S} s") from None
    # Icarus adds its own "$finish called at" line after the testbench's last one
    out = [l for l in sim.stdout.splitlines() if "$finish called at" not in l]
    (run_dir / "tb_isolation.out").write_text(sim.stdout + sim.stderr)
    verdicts = [l for l in out if l.startswith("ISOLATION ")]
    if sim.returncode != 0 or len(verdicts) != 1 or out[-1] != verdicts[0] \
            or not (verdicts[0] == "ISOLATION PASS" or verdicts[0].startswith("ISOLATION FAIL")):
        raise IsolationError(f"vvp exit {sim.returncode}, no single verdict as its last line: "
                             f"{(sim.stdout + sim.stderr).strip()[-400:]}")
    return verdicts[0], out


def main(argv=None) -> int:
    import argparse

    ap = argparse.ArgumentParser(prog="tesmo isolation")
    ap.add_argument("netlist", help="a netlist of tesmo_block: block/tesmo_block.v or the "
                                    "routed build/block/6_final.v")
    ap.add_argument("--run-dir", default=None, help="Icarus's run folder")
    a = ap.parse_args(argv)
    run_dir = Path(a.run_dir) if a.run_dir else Path(tempfile.mkdtemp(prefix="tesmo-iso-"))
    try:
        verdict, out = run(Path(a.netlist), run_dir)
    except (IsolationError, OSError, subprocess.TimeoutExpired) as err:
        print(f"isolation: could not run: {err}", file=sys.stderr)
        return 2
    print(f"# tesmo isolation {a.netlist}\n")
    print("\n".join(out))
    return 0 if verdict == "ISOLATION PASS" else 1


if __name__ == "__main__":
    from tesmo import cli
    sys.exit(cli.main(["isolation", *sys.argv[1:]]))
