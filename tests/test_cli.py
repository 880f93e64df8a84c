"""Every command answers --help and refuses an unknown option, and does nothing else."""
from __future__ import annotations

import importlib
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tesmo import cli

REPO = Path(__file__).resolve().parent.parent
TESMO = ["-m", "tesmo.cli"]

# the command line of each command, with the arguments it requires
COMMANDS = {
    "build": (TESMO + ["build"], []),
    "ioff": (TESMO + ["ioff"], []),
    "char": (TESMO + ["char"], []),
    "sumcheck": (TESMO + ["sumcheck"], []),
    "specify": (TESMO + ["specify"], []),
    "routed": (TESMO + ["routed"], ["block.v", "6_final.odb"]),
    "isolation": (TESMO + ["isolation"], ["block.v"]),
    "pitch": (TESMO + ["pitch"], []),
    "pg": (TESMO + ["pg"], ["fabric.gds", "--spec", "pg_spec.yaml"]),
    "tesmo.layout.fabric": (["-m", "tesmo.layout.fabric"], []),
    "tesmo.study.footsize": (["-m", "tesmo.study.footsize"], []),
    "tesmo.qa.pg.scale": (["-m", "tesmo.qa.pg.scale"], []),
}


@pytest.fixture
def checkout(tmp_path):
    """A checkout that holds only the template: a command that ran would write or fail here."""
    (tmp_path / "template").mkdir()
    shutil.copy(REPO / "template" / "sg13g2.yaml", tmp_path / "template")
    return tmp_path


def files(root: Path) -> list[Path]:
    return sorted(p.relative_to(root) for p in root.rglob("*"))


def run(checkout: Path, args: list[str]) -> subprocess.CompletedProcess:
    env = dict(os.environ, PYTHONPATH=str(REPO), OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, *args], cwd=checkout, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=60)


def test_every_command_of_the_usage_is_here():
    listed = cli.USAGE.split("commands:\n")[1].split("\n\n")[0].splitlines()
    assert {line.split()[0] for line in listed} == {n for n in COMMANDS if "." not in n}


@pytest.mark.parametrize("name", COMMANDS)
def test_help(checkout, name):
    command, _ = COMMANDS[name]
    before = files(checkout)
    proc = run(checkout, command + ["--help"])
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout.startswith("usage: ")
    assert proc.stderr == ""
    assert files(checkout) == before


@pytest.mark.parametrize("name", COMMANDS)
def test_unknown_option(checkout, name):
    command, required = COMMANDS[name]
    before = files(checkout)
    proc = run(checkout, command + required + ["--no-such-option"])
    assert proc.returncode == 2, proc.stdout + proc.stderr
    assert "unrecognized arguments: --no-such-option" in proc.stderr
    assert proc.stdout == ""
    assert files(checkout) == before


@pytest.mark.parametrize("argv, code", [(["--help"], 0), (["help"], 0), ([], 2),
                                        (["--no-such-option"], 2), (["no-such-command"], 2)])
def test_tesmo_alone(checkout, argv, code):
    proc = run(checkout, TESMO + argv)
    assert proc.returncode == code
    assert "usage: tesmo COMMAND" in proc.stdout + proc.stderr
    assert files(checkout) == [Path("template"), Path("template/sg13g2.yaml")]


@pytest.mark.parametrize("name", [n for n in COMMANDS if "." not in n])
def test_crash_exits_2_not_1(monkeypatch, capsys, name):
    module = importlib.import_module(cli.COMMANDS[name])

    def crash(argv):
        raise ZeroDivisionError("a deliberate crash")

    monkeypatch.setattr(module, "main", crash)
    assert cli.main([name]) == 2
    err = capsys.readouterr().err
    assert "ZeroDivisionError" in err and f"{name}: could not run: crashed" in err


@pytest.mark.parametrize("name", [n for n in COMMANDS if "." not in n])
def test_module_runs_through_the_command_line(checkout, name):
    proc = run(checkout, ["-m", cli.COMMANDS[name], *COMMANDS[name][1], "--no-such-option"])
    assert proc.returncode == 2
    assert "unrecognized arguments: --no-such-option" in proc.stderr
