"""The routed netlist is run by `make block`; here the source netlist and its
broken variants."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from tesmo.qa import isolation

REPO = Path(__file__).resolve().parent.parent
SOURCE = REPO / "block" / "tesmo_block.v"

# one change each against the source netlist: [(text in the source, its replacement)]
CHANGES = {
    # each clamp enabled by its tile's SLEEP (through an inverter), not by ISO_N
    "clamp_on_sleep": [
        ("\tsg13g2_and2_1 t0_iso (.A(t0_out), .B(iso_n0), .X(y0));",
         "\twire t0_en;\n\tsg13g2_inv_1 t0_sleep_n (.A(sleep0), .Y(t0_en));\n"
         "\tsg13g2_and2_1 t0_iso (.A(t0_out), .B(t0_en), .X(y0));"),
        ("\tsg13g2_and2_1 t1_iso (.A(t1_out), .B(iso_n1), .X(y1));",
         "\twire t1_en;\n\tsg13g2_inv_1 t1_sleep_n (.A(sleep1), .Y(t1_en));\n"
         "\tsg13g2_and2_1 t1_iso (.A(t1_out), .B(t1_en), .X(y1));"),
    ],
    # the latch's output reaches its port with no clamp
    "latch_no_clamp": [
        ("\tsg13g2_and2_1 t0_qiso (.A(t0_q), .B(iso_n0), .X(q0));",
         "\tsg13g2_buf_1 t0_qbuf (.A(t0_q), .X(q0));"),
    ],
    # tile 1's gated output reaches its port with no clamp
    "no_clamp": [
        ("\tsg13g2_and2_1 t1_iso (.A(t1_out), .B(iso_n1), .X(y1));",
         "\tsg13g2_buf_1 t1_out_buf (.A(t1_out), .X(y1));"),
    ],
}


def variant(case: str, tmp: Path) -> Path:
    text = SOURCE.read_text()
    for old, new in CHANGES[case]:
        assert text.count(old) == 1, f"{case}: the change no longer matches the source"
        text = text.replace(old, new)
    tmp.mkdir(parents=True, exist_ok=True)
    path = tmp / f"{case}.v"
    path.write_text(text)
    return path


def test_source_netlist_passes(tmp_path):
    verdict, out = isolation.run(SOURCE, tmp_path)
    assert verdict == "ISOLATION PASS"
    # the hold is the clamp's: in sleep the tiles' own outputs are x
    assert "SLEEP high: A = 1, tile outputs x x, latch x, clamp outputs y0 0 y1 0 q0 0" in out
    assert "ISO_N high: A = 1, tile outputs 1 1, latch 1, clamp outputs y0 1 y1 1 q0 1" in out


@pytest.mark.parametrize("case", sorted(CHANGES))
def test_broken_isolation_fails(case, tmp_path):
    assert isolation.main([str(variant(case, tmp_path)), "--run-dir", str(tmp_path / "run")]) == 1


def test_missing_or_garbled_netlist_cannot_run(tmp_path):
    assert isolation.main([str(tmp_path / "none.v"), "--run-dir", str(tmp_path / "a")]) == 2
    bad = tmp_path / "bad.v"
    bad.write_text("module tesmo_block (a0;\nendmodule\n")
    assert isolation.main([str(bad), "--run-dir", str(tmp_path / "b")]) == 2
    # a netlist of another top: the testbench does not elaborate
    other = tmp_path / "other.v"
    other.write_text("module nokit_top (a);\n input a;\nendmodule\n")
    assert isolation.main([str(other), "--run-dir", str(tmp_path / "c")]) == 2


def test_missing_simulator_cannot_run(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(isolation.IsolationError, match="iverilog"):
        isolation.run(SOURCE, tmp_path)


def test_missing_kit_cannot_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert isolation.main([str(SOURCE),
                           "--run-dir", str(tmp_path / "a")]) == 2
