"""PG.SNEAK's verdicts on tesmo_rbuf_4 in sleep against ngspice .op, on the clean
slice and on a copy with a sneak NMOS (tests/cases/pg/rbuf_sneak.patch)."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tesmo import paths, spice

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "cases" / "pg" / "rbuf_sneak.patch"
SPEC = ROOT / "tests" / "cases" / "pg_spec_slices.yaml"
CELL = "tesmo_rbuf_4"
FOOTER = "tesmo_foot1_hv"
STATES = ("A=0", "A=1")
BOUND = 1e-9    # A, the slice's leakage bound in sleep
SNEAK_ROW = re.compile(r"^\| PG\.SNEAK \| tesmo_rbuf_4 \| VDD to VSS \| [^|]+ \| sleep, (A=[01]): ([^|]+) \|$",
                       re.M)

# the commands of signoff's extract script, on one cell's GDS
EXTRACT = """crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o {cell}.spice
quit -noprompt
"""


def environment() -> dict:
    return dict(os.environ, PDK=paths.KIT, OMP_NUM_THREADS="1",
                PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])))


def run(command, cwd=ROOT) -> subprocess.CompletedProcess:
    return subprocess.run([str(c) for c in command], cwd=cwd, env=environment(), capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)


def build(slices: Path, template: Path, out: Path, cells) -> Path:
    command = [sys.executable, "-m", "tesmo.cli", "build", f"{slices}/", "--out", out,
               "--template", template, "-j", "2"]
    for cell in cells:
        command += ["--cell", cell]
    proc = run(command)
    if proc.returncode != 0:
        pytest.fail(f"tesmo build exited {proc.returncode}: {proc.stderr.strip()}")
    return out / "gds"


def extract(gds: Path, cell: str, folder: Path) -> Path:
    """Magic's netlist of one cell, as signoff extracts it."""
    magicrc = spice.kit_dir() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    folder.mkdir(parents=True)
    (folder / "extract.tcl").write_text(EXTRACT.format(gds=gds.resolve(), cell=cell))
    proc = run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc, "extract.tcl"], cwd=folder)
    (folder / "magic.out").write_text(proc.stdout + proc.stderr)
    bad = [line for line in (proc.stdout + proc.stderr).splitlines() if line.startswith(("Error", "error"))]
    netlist = folder / f"{cell}.spice"
    if proc.returncode != 0 or bad or not netlist.is_file():
        pytest.fail(f"magic could not extract {cell} (exit {proc.returncode}; {bad[:1]}); "
                    f"see {folder / 'magic.out'}")
    return netlist


def ports(netlist: Path, cell: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", netlist.read_text(), re.M | re.I)
    if m is None:
        pytest.fail(f"{netlist}: no .subckt {cell}")
    return m.group(1).split()


def instance(name: str, cell: str, order: list[str], nets: dict[str, str]) -> str:
    if set(order) != set(nets):
        pytest.fail(f"{cell}: ports {order}, the deck connects {sorted(nets)}")
    return f"{name} {' '.join(nets[p] for p in order)} {cell}"


def sleep_currents(case: str, slice_netlist: Path, footer_netlist: Path, folder: Path) -> dict[str, float]:
    """The slice's VDD current at each state of A, with VGND on an off footer
    (SLEEP = VDD); the footer's driver has a supply of its own."""
    order, footer_order = ports(slice_netlist, CELL), ports(footer_netlist, FOOTER)
    lines = [f"* {CELL} ({case}) asleep: VDD current at A = 0 and A = 1, .op",
             spice.CORNERS["typ"].header().rstrip(),
             f".include '{slice_netlist.resolve()}'",
             f".include '{footer_netlist.resolve()}'",
             "",
             "vsleep sleep 0 {vdd}",
             "vfoot vddf 0 {vdd}"]
    for bit in (0, 1):
        lines += [f"vdd{bit} vdd{bit} 0 {{vdd}}",
                  f"va{bit} a{bit} 0 {'{vdd}' if bit else 0}",
                  instance(f"xb{bit}", CELL, order,
                           {"A": f"a{bit}", "X": f"x{bit}", "VDD": f"vdd{bit}", "VSS": "0",
                            "VGND": f"vgnd{bit}"}),
                  instance(f"xf{bit}", FOOTER, footer_order,
                           {"SLEEP": "sleep", "VGND": f"vgnd{bit}", "VDD": "vddf", "VSS": "0"})]
    lines += ["",
              ".control",
              "op",
              "let ivdd_a0 = -i(vdd0)",
              "let ivdd_a1 = -i(vdd1)",
              "print ivdd_a0 ivdd_a1",
              ".endc",
              ".end"]
    try:
        figures = spice.run("\n".join(lines) + "\n", folder, expect=("ivdd_a0", "ivdd_a1"))
    except spice.SpiceError as err:
        pytest.fail(f"ngspice: {err}")
    return {"A=0": figures["ivdd_a0"], "A=1": figures["ivdd_a1"]}


def pg(gds: Path) -> tuple[int, str]:
    proc = run([sys.executable, "-m", "tesmo.cli", "pg", gds, "--spec", SPEC, "--cell", CELL])
    if proc.returncode not in (0, 1):
        pytest.fail(f"tesmo pg could not run (exit {proc.returncode}): {proc.stderr.strip()}")
    return proc.returncode, proc.stdout


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    for tool in ("magic", "ngspice", "patch"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    try:
        spice.kit_dir()
    except spice.SpiceError as err:
        pytest.fail(str(err))
    work = tmp_path_factory.mktemp("pg_spice")

    clean = build(ROOT / "slices", ROOT / "template" / "sg13g2.yaml", work / "clean", [CELL, FOOTER])
    footer = extract(clean / f"{FOOTER}.gds", FOOTER, work / "extract" / FOOTER)

    copy = work / "copy"
    shutil.copytree(ROOT / "slices", copy / "slices")
    shutil.copytree(ROOT / "template", copy / "template")
    proc = run(["patch", "-p1", "--batch", "-d", copy, "-i", PATCH])
    if proc.returncode != 0:
        pytest.fail(f"{PATCH.name} does not apply: {proc.stdout.strip()} {proc.stderr.strip()}")
    sneak = build(copy / "slices", copy / "template" / "sg13g2.yaml", work / "sneak", [CELL])

    out = {}
    for case, gds in (("clean", clean), ("sneak", sneak)):
        code, report = pg(gds / f"{CELL}.gds")
        netlist = extract(gds / f"{CELL}.gds", CELL, work / "extract" / case)
        currents = sleep_currents(case, netlist, footer, work / "spice" / case)
        print(f"{case}: tesmo pg exit {code}; VDD current asleep "
              + ", ".join(f"{s} {currents[s] * 1e12:.4g} pA" for s in STATES))
        out[case] = (code, report, currents)
    return out


def test_clean_slice_passes_and_leaks_under_bound(cases):
    code, report, currents = cases["clean"]
    assert code == 0, report
    assert "| PG.SNEAK | 1 cells, 2 states, and the design | pass |" in report
    for state in STATES:
        assert 0 < currents[state] < BOUND, (state, currents)


def test_sneak_reported_at_one_state(cases):
    code, report, currents = cases["sneak"]
    assert code == 1, report
    rows = SNEAK_ROW.findall(report)
    assert [state for state, _ in rows] == ["A=1"], report
    path = rows[0][1]
    assert path.startswith("VDD, sg13_lv_nmos ") and path.endswith(" of tesmo_rbuf_4 (gate A) to VSS"), path


def test_sneak_current_follows_verdict(cases):
    code, report, currents = cases["sneak"]
    reported = {state for state, _ in SNEAK_ROW.findall(report)}
    assert reported, report
    for state in STATES:
        if state in reported:
            assert currents[state] > BOUND, (state, currents)
        else:
            assert 0 < currents[state] < BOUND, (state, currents)
