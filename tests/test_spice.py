"""tesmo.spice: spiceinit, one kit NMOS operating point, and the failure paths."""
import os
from pathlib import Path

import pytest

from tesmo import spice
from tesmo.spice import SpiceError

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"

ON_DECK = """* sg13_lv_nmos on current, W = 1 um, L = 0.13 um, Vgs = Vds = 1.2 V
.lib cornerMOSlv.lib mos_tt
.temp 25
Vd d 0 1.2
Vg g 0 1.2
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.control
op
let id = -i(vd)
print id
.endc
.end
"""


def test_spiceinit_absolute_kit_paths(tmp_path):
    text = spice.write_spiceinit(tmp_path).read_text()
    assert (tmp_path / ".spiceinit").is_file()
    assert "$PDK" not in text
    assert f"{KIT}/libs.tech/ngspice/models" in text
    for name in spice.OSDI:
        assert f"osdi '{KIT}/libs.tech/ngspice/osdi/{name}'" in text


def test_wrong_kit_fails():
    with pytest.raises(SpiceError, match="nokit"):
        spice.spiceinit_text("nokit")


def test_op_empty_home(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    monkeypatch.setenv("PDK", "nokit")  # the runner must not depend on $PDK
    fig = spice.run(ON_DECK, tmp_path / "run", expect=["id"])
    assert 2e-4 < fig["id"] < 1.5e-3, fig  # A, for W = 1 um
    assert not any(home.iterdir())


@pytest.mark.parametrize("text", [
    "ioff = 2.6e-1l\n", "ioff = nan\n", "ioff = inf\n", "ioff = \n x = 1\n",
])
def test_garbled_value_fails(text):
    with pytest.raises(SpiceError):
        spice.parse_figures(text, ["ioff"])


def test_missing_figure_fails():
    with pytest.raises(SpiceError, match="ron"):
        spice.parse_figures("ioff = 2.6e-11\n", ["ioff", "ron"])
    with pytest.raises(SpiceError):
        spice.parse_figures("Circuit: * nothing here\n")


def test_parse_meas_and_print_lines():
    fig = spice.parse_figures("tdel                =  1.200000e-09 targ=  3e-09 trig=  1.8e-09\n"
                              "ioff = 2.6376295e-11\n", ["tdel", "ioff"])
    assert fig == {"tdel": 1.2e-9, "ioff": 2.6376295e-11}


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xm1 d 0 0 0 sg13_lv_nmosx",
    "Error on line 3 : could not find a valid modelname",
    "stderr error: cannot open file",
    "Error: no such vector v(nope)",
    " meas tran tdel failed!",
])
def test_error_line_fails(line):
    with pytest.raises(SpiceError):
        spice.check_log("Circuit: * x\n" + line + "\n")


def test_error_line_in_run_fails(tmp_path):
    deck = ON_DECK.replace("print id", "print id\nlet x = v(nope)")
    with pytest.raises(SpiceError, match="nope"):
        spice.run(deck, tmp_path / "run", expect=["id"])


def test_nonzero_exit_fails(tmp_path):
    deck = ON_DECK.replace("sg13_lv_nmos w", "sg13_lv_nmosx w")
    with pytest.raises(SpiceError, match="exited 1"):
        spice.run(deck, tmp_path / "run", expect=["id"])
    fake = tmp_path / "ngspice"  # prints a good figure, then exits 3
    fake.write_text("#!/bin/sh\necho 'id = 1e-4'\nexit 3\n")
    fake.chmod(0o755)
    with pytest.raises(SpiceError, match="exited 3"):
        spice.run(ON_DECK, tmp_path / "run2", expect=["id"], ngspice=str(fake))


def test_ngspice_missing_fails(tmp_path):
    with pytest.raises(SpiceError, match="not found"):
        spice.run(ON_DECK, tmp_path / "run", ngspice=str(tmp_path / "bin" / "ngspice"))


def test_hang_guard_fails(tmp_path):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\nexec sleep 5\n")
    fake.chmod(0o755)
    with pytest.raises(SpiceError, match="hang guard"):
        spice.run(ON_DECK, tmp_path / "run", ngspice=str(fake), timeout=0.5)
