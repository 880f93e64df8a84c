"""Each case is block/tesmo_block.v with one change, made into an unplaced odb;
the clean pass on the real routed block is run by `make block`."""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

import pytest

from tesmo.qa import isolation, routed

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "block"
SOURCE = REPO / "block" / "tesmo_block.v"


# one change each against the source netlist: (text in the source, its replacement)
CHANGES = {
    # t0_foot1, one of tile 0's footer slices, dropped (what eliminate_dead_logic does)
    "dropped": ("\ttesmo_foot1_hv t0_foot1 (.SLEEP(sleep0), .VGND(vgnd0));\n", ""),
    # one sg13g2_buf_1 that the source lacks, reading tile 0's clamp output
    "extra": ("\tsg13g2_and2_1 t0_iso (.A(t0_out), .B(iso_n0), .X(y0));\n",
              "\tsg13g2_and2_1 t0_iso (.A(t0_out), .B(iso_n0), .X(y0));\n"
              "\tsg13g2_buf_1 t0_spare (.A(y0), .X());\n"),
    # t1_buf0's VGND on tile 0's island: the two islands joined
    "joined": (".X(t1_n1), .VGND(vgnd1));", ".X(t1_n1), .VGND(vgnd0));"),
    # tile 0's clamp as sg13g2_and2_2, not the source's sg13g2_and2_1
    "resized": ("sg13g2_and2_1 t0_iso", "sg13g2_and2_2 t0_iso"),
    # t1_buf1's VGND on the ground rail
    "on_vss": (".X(t1_out), .VGND(vgnd1));", ".X(t1_out), .VGND(VSS));"),
}


def variant(case: str, tmp: Path) -> Path:
    old, new = CHANGES[case]
    text = SOURCE.read_text()
    assert text.count(old) == 1, f"{case}: the change no longer matches the source"
    tmp.mkdir(parents=True, exist_ok=True)
    path = tmp / f"{case}.v"
    path.write_text(text.replace(old, new))
    return path


def make_odb(verilog: Path, tmp: Path, with_rule: bool = True) -> Path:
    """An unplaced odb of a netlist, with the block's pre-floorplan script applied
    (rails connected, the VGND rule assigned) when with_rule."""
    tmp.mkdir(parents=True, exist_ok=True)
    reads = "\n".join(f"read_lef {{{l}}}" for l in routed.default_lefs())
    hook = f"source {{{REPO / 'block' / 'pre_floorplan.tcl'}}}\n" if with_rule else ""
    (tmp / "make.tcl").write_text(
        f"{reads}\nread_verilog {{{verilog}}}\nlink_design tesmo_block\n{hook}"
        "write_db block.odb\n")
    res = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "make.tcl"],
                         cwd=tmp, capture_output=True, text=True, timeout=120)
    assert res.returncode == 0 and (tmp / "block.odb").is_file(), res.stdout + res.stderr
    return tmp / "block.odb"


def findings_of(tmp: Path, case: str):
    src = routed.read_source(SOURCE, routed.default_lefs(), tmp / "src")
    rt, _ = routed.read_routed(make_odb(variant(case, tmp), tmp / "odb"), tmp / "rt")
    return {(f.kind, f.inst, f.pin) for f in routed.compare(src, rt)}


def test_source_against_itself_has_no_finding(tmp_path):
    src = routed.read_source(SOURCE, routed.default_lefs(), tmp_path / "src")
    rt, def_text = routed.read_routed(make_odb(SOURCE, tmp_path / "odb"), tmp_path / "rt")
    assert routed.compare(src, rt) == []
    assert len(src.masters) == 17
    # the unrouted islands carry the rule but no wire: each is a finding
    _, found = routed.vgnd_table(def_text, rt, ["vgnd0", "vgnd1"])
    assert {(f.kind, f.inst) for f in found} == {("rule", "vgnd0"), ("rule", "vgnd1")}


def test_dropped_instance_fails(tmp_path):
    assert ("dropped", "t0_foot1", "-") in findings_of(tmp_path, "dropped")


def test_extra_instance_fails(tmp_path):
    assert findings_of(tmp_path, "extra") == {("extra", "t0_spare", "-")}


def test_joined_islands_fail(tmp_path):
    assert findings_of(tmp_path, "joined") == {("net", "t1_buf0", "VGND")}


def test_vgnd_on_the_rail_is_a_net_finding_not_an_island(tmp_path):
    src = routed.read_source(SOURCE, routed.default_lefs(), tmp_path / "src")
    rt, def_text = routed.read_routed(make_odb(variant("on_vss", tmp_path), tmp_path / "odb"),
                                      tmp_path / "rt")
    assert {(f.kind, f.inst, f.pin, f.routed) for f in routed.compare(src, rt)} == \
        {("net", "t1_buf1", "VGND", "VSS")}
    _, found = routed.vgnd_table(def_text, rt, routed.vgnd_nets(src))
    assert {f.inst for f in found} == {"vgnd0", "vgnd1"}      # unrouted here; no VSS row


def test_source_joining_the_islands_passes_routed_and_isolation(tmp_path):
    """Both tiles on one island pass these two checks, which compare the layout with
    its own source; tesmo pg on the block fails it (the fault block_joined_islands,
    and tests/test_pg.py, test_joined_islands_fail)."""
    joined = tmp_path / "joined.v"
    joined.write_text(SOURCE.read_text().replace("vgnd1", "vgnd0").replace(
        "wire t1_in, t1_n1, t1_out, vgnd0;", "wire t1_in, t1_n1, t1_out;"))
    src = routed.read_source(joined, routed.default_lefs(), tmp_path / "src")
    rt, def_text = routed.read_routed(make_odb(joined, tmp_path / "odb"), tmp_path / "rt")
    found = routed.compare(src, rt)
    _, rule = routed.vgnd_table(def_text, rt, routed.vgnd_nets(src))
    # the unplaced odb has no wire; every other finding counts
    found += [f for f in rule if f.source != "a routed wire"]
    isolated = isolation.main([str(joined), "--run-dir", str(tmp_path / "iso")])
    assert not found and isolated == 0


def test_other_master_fails(tmp_path):
    assert findings_of(tmp_path, "resized") == {("master", "t0_iso", "-")}


def test_island_without_rule_fails(tmp_path):
    odb = make_odb(SOURCE, tmp_path / "odb", with_rule=False)
    rt, def_text = routed.read_routed(odb, tmp_path / "rt")
    _, found = routed.vgnd_table(def_text, rt, ["vgnd0", "vgnd1"])
    assert {(f.kind, f.inst, f.pin) for f in found} == {("rule", "vgnd0", "VGND"),
                                                       ("rule", "vgnd1", "VGND")}


def test_cli_exit_codes(tmp_path):
    odb = make_odb(variant("dropped", tmp_path), tmp_path / "odb")
    assert routed.main([str(SOURCE), str(odb), "--run-dir", str(tmp_path / "a")]) == 1
    # a missing odb, a garbled odb, a missing and a garbled source: could not run
    assert routed.main([str(SOURCE), str(tmp_path / "none.odb"),
                        "--run-dir", str(tmp_path / "b")]) == 2
    garbled = tmp_path / "garbled.odb"
    garbled.write_text("not an odb\n")
    assert routed.main([str(SOURCE), str(garbled), "--run-dir", str(tmp_path / "c")]) == 2
    assert routed.main([str(tmp_path / "none.v"), str(odb),
                        "--run-dir", str(tmp_path / "d")]) == 2
    bad = tmp_path / "bad.v"
    bad.write_text("module tesmo_block (a);\n input a;\n nokit_cell u1 (.A(a));\nendmodule\n")
    assert routed.main([str(bad), str(odb), "--run-dir", str(tmp_path / "e")]) == 2


def test_missing_openroad_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(routed.RoutedError, match="openroad"):
        routed.read_routed(make_odb(SOURCE, tmp_path / "odb"), tmp_path / "rt")


# -- the dump reader

DUMP = "DBU 1000\nLAYER Metal2 200\nINST u1 sg13g2_buf_1 1\nPIN u1 A a\nPIN u1 X -\nINST f1 sg13g2_fill_1 0\nEND\n"


def test_dump_reads():
    nl = routed.parse_dump(DUMP, "t")
    assert nl.masters == {"u1": "sg13g2_buf_1"} and nl.physical == {"f1": "sg13g2_fill_1"}
    assert nl.pins == {("u1", "A"): "a", ("u1", "X"): "-"}


@pytest.mark.parametrize("text", [
    DUMP.replace("END\n", ""),                        # stopped early
    DUMP.replace("PIN u1 A a", "PIN u1 A"),           # short line
    DUMP.replace("DBU 1000", "DBU many"),             # not a number
    DUMP.replace("INST f1 sg13g2_fill_1 0", "INST u1 sg13g2_fill_1 0"),   # twice
    DUMP + "INST u2 sg13g2_buf_1 1\n",               # after END
    DUMP.replace("DBU 1000\n", ""),                   # no unit
    "",
])
def test_garbled_dump_fails(text):
    with pytest.raises(routed.RoutedError):
        routed.parse_dump(text, "t")


def test_physical_instance_is_not_extra():
    src = routed.parse_dump(DUMP.replace("INST f1 sg13g2_fill_1 0\n", ""), "s")
    rt = routed.parse_dump(DUMP, "r")
    assert routed.compare(src, rt) == []


def test_physical_instance_of_the_source_must_stay():
    src = routed.parse_dump(DUMP.replace("INST f1 sg13g2_fill_1 0", "INST t1 tesmo_edgetap 0"), "s")
    rt = routed.parse_dump(DUMP, "r")
    assert [(f.kind, f.inst) for f in routed.compare(src, rt)] == [("dropped", "t1")]
    other = routed.parse_dump(DUMP.replace("INST f1 sg13g2_fill_1 0", "INST t1 sg13g2_fill_1 0"), "r")
    assert [(f.kind, f.inst) for f in routed.compare(src, other)] == [("master", "t1")]


def test_logic_instance_left_only_as_fill_is_dropped():
    src = routed.parse_dump(DUMP.replace("INST f1 sg13g2_fill_1 0\n", ""), "s")
    rt = routed.parse_dump(DUMP.replace("INST u1 sg13g2_buf_1 1\nPIN u1 A a\nPIN u1 X -\n",
                                        "INST u1 sg13g2_fill_1 0\n").replace(
        "INST f1 sg13g2_fill_1 0\n", ""), "r")
    assert [(f.kind, f.inst, f.routed) for f in routed.compare(src, rt)] == \
        [("dropped", "u1", "only as sg13g2_fill_1")]


# -- the VGND routing, against sums worked out from the segments of tests/cases/block/vgnd.def

def test_vgnd_lengths_against_worked_sums():
    text = (CASES / "vgnd.def").read_text()
    nets = {n.name: n for n in routed.rule_nets(text, 1000)}
    assert set(nets) == {"vgnd0", "vgnd1"}            # a0 has no rule
    v0 = nets["vgnd0"]
    # Metal4 49920 - 42240; Metal2 54240 - 53760 and 31140 - 30660
    assert v0.at_rule == pytest.approx({"Metal4": 7.68, "Metal2": 0.96})
    # Metal2 53760 - 49920 and 41160 - 40320; the via and the RECT patch add nothing
    assert v0.tapered == pytest.approx({"Metal2": 4.68})
    assert routed.rule_widths(text)["tesmo_vgnd"]["Metal2"] == 800
    dump = routed.parse_dump(
        "DBU 1000\nLAYER Metal2 200\nLAYER Metal4 200\nINST f sg13g2_buf_1 1\n"
        "PIN f VGND vgnd0\nINST g sg13g2_buf_1 1\nPIN g VGND vgnd1\nEND\n", "t")
    table, found = routed.vgnd_table(text, dump, ["vgnd0", "vgnd1"])
    assert found == []
    # 8.64 of 13.32 um at the rule's width
    assert "| vgnd0 | tesmo_vgnd | Metal2 0.96 at 0.80, Metal4 7.68 at 0.80 | Metal2 4.68 at 0.20 | 65% |" in table
    assert "| vgnd1 | tesmo_vgnd | Metal4 2.00 at 0.80 | none | 100% |" in table


def test_vgnd_def_garbled():
    text = (CASES / "vgnd.def").read_text()
    with pytest.raises(routed.RoutedError, match="diagonal"):
        routed.rule_nets(text.replace("( 41160 * 0 )", "( 41160 43000 0 )"), 1000)
    with pytest.raises(routed.RoutedError, match="NETS"):
        routed.rule_nets(text.split("NETS 3")[0], 1000)
    dump = routed.parse_dump("DBU 1000\nEND\n", "t")
    with pytest.raises(routed.RoutedError, match="NONDEFAULTRULES"):
        routed.vgnd_table(text.replace("- tesmo_vgnd\n", "- other\n"), dump, ["vgnd0"])
