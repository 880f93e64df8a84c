"""The benchmark of tesmo pg: pg's table read back, and the exit codes with a
stand-in runner in place of pg. No timing is judged here."""
from __future__ import annotations

import os
import sys
from pathlib import Path

import pytest

from tesmo import template as tpl
from tesmo.qa.pg import scale
from tests.test_fabric import stand_ins


def pg_table(instances=240, devices=3072, seconds=1.2, verdict="pg: PASS") -> str:
    return (f"# tesmo pg build/fabric.gds --spec tests/cases/pg_spec.yaml\n\n"
            f"{instances} slice instances, {devices} devices, 645 nets walked, 5 ties; {seconds} s\n\n"
            "| rule | cell or instance | net | location (um) | found |\n|---|---|---|---|---|\n"
            "| none | | | | |\n\n| rule | checked | verdict |\n|---|---|---|\n"
            "| PG.SRC | 208 slices, 16 VGND nets, 2 modes | pass |\n\n"
            f"{verdict}\n")


def test_parse_reads_pg_table():
    assert scale.parse(pg_table()) == (240, 3072, 1.2, "pg: PASS")
    assert scale.parse(pg_table(verdict="pg: FAIL (3 findings)"))[3] == "pg: FAIL (3 findings)"
    assert scale.parse(pg_table(verdict="pg: FAIL (1 finding)"))[3] == "pg: FAIL (1 finding)"


@pytest.mark.parametrize("text", [
    "",
    "Traceback (most recent call last):\n",
    pg_table().replace("pg: PASS\n", ""),
    pg_table().split("| rule |")[0],
    pg_table(verdict="pg: PASSED"),
    pg_table(verdict="pg: FAIL"),
    pg_table() + "| PG.TAP | 5 ties | pass |\n",
    pg_table() + "pg: PASS\n",
    pg_table().replace("240 slice instances", "slice instances"),
    pg_table().replace("3072 devices", "3072 devies"),
    pg_table() + pg_table(),
])
def test_garbled_table_fails(text):
    with pytest.raises(scale.ScaleError):
        scale.parse(text)


def run(out="", rc=0, cpu=1.0, err=""):
    return scale.Run(rc, cpu, cpu, 90.0, out, err)


@pytest.mark.parametrize("result, verdict", [(0, "pg: FAIL (2 findings)"), (1, "pg: PASS")])
def test_exit_status_must_match_verdict(result, verdict):
    with pytest.raises(scale.ScaleError, match="exit"):
        scale.measure("4 x 4", 16, ["pg"], run(pg_table(verdict=verdict), rc=result))


def test_findings_are_reported_not_refused():
    row = scale.measure("4 x 4", 16, ["pg"], run(pg_table(verdict="pg: FAIL (2 findings)"), rc=1))
    assert row.verdict == "pg: FAIL (2 findings)"


@pytest.fixture(scope="module")
def slices(tmp_path_factory):
    return stand_ins(tmp_path_factory.mktemp("scale") / "gds", tpl.load(tpl.DEFAULT))


def stand_in_runner(small: scale.Run, large: scale.Run, calls: list):
    def runner(command, core, log):
        calls.append((command, core))
        return small if "fabric_8x8" not in command[-3] else large
    return runner


@pytest.mark.parametrize("small, large, code", [
    (run(pg_table()), run(pg_table(960, 12288, 2.5), cpu=4.0), 0),
    (run(pg_table(seconds=60.5), cpu=61.0), run(pg_table(960, 12288), cpu=200.0), 1),
    (run(pg_table()), run("", rc=2, err="pg: could not run: crashed\n"), 2),
    (run(pg_table()), run(pg_table().replace("pg: PASS\n", "")), 2),
])
def test_exit_codes(tmp_path, slices, capsys, small, large, code):
    small_gds = tmp_path / "fabric.gds"
    small_gds.write_text("stand-in")
    calls = []
    argv = ["--fabric", str(small_gds), "--gds", str(slices), "--out", str(tmp_path / "scale")]
    assert scale.main(argv, runner=stand_in_runner(small, large, calls)) == code
    assert [c[0][-3] for c in calls] == [str(small_gds), str(tmp_path / "scale" / "fabric_8x8.gds")]
    assert len({c[1] for c in calls}) == 1
    text = capsys.readouterr()
    if code == 2:
        assert "could not run" in text.err
    else:
        assert "| 8 x 8 / 4 x 4 | 4.00 | 4.00 | 4.00 |" in text.out
        spec = (tmp_path / "scale" / "pg_spec_8x8.yaml").read_text()
        assert spec.count("{tile: r") == 64


def test_missing_fabric_or_slices_cannot_run(tmp_path, slices):
    calls = []
    runner = stand_in_runner(run(pg_table()), run(pg_table()), calls)
    argv = ["--fabric", str(tmp_path / "none.gds"), "--gds", str(slices), "--out", str(tmp_path)]
    assert scale.main(argv, runner=runner) == 2
    (tmp_path / "fabric.gds").write_text("stand-in")
    argv = ["--fabric", str(tmp_path / "fabric.gds"), "--gds", str(tmp_path / "empty"), "--out", str(tmp_path)]
    assert scale.main(argv, runner=runner) == 2
    assert calls == []


def test_child_runs_alone_on_one_core(tmp_path):
    core = min(os.sched_getaffinity(0))
    # 64 MB held at once, so the child's peak memory must exceed it
    child = ("import os; block = bytearray(64 * 2**20); block[::4096] = b'x' * len(block[::4096]); "
             "print(sorted(os.sched_getaffinity(0)), os.environ['OMP_NUM_THREADS'])")
    result = scale.run_pinned([sys.executable, "-c", child], core, tmp_path / "child")
    assert result.rc == 0
    assert result.out.strip() == f"[{core}] 1"
    assert result.peak > 64
    assert 0 < result.cpu and 0 < result.wall


def test_child_that_cannot_start_fails(tmp_path):
    with pytest.raises(scale.ScaleError):
        scale.run_pinned([str(tmp_path / "no-such-program")], min(os.sched_getaffinity(0)),
                         tmp_path / "child")
