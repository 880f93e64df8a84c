"""The installed `tesmo` command works on the checkout it is run in."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def installed(tmp_path_factory):
    # install from a copy, so that setuptools' own build/ never lands in the checkout's
    root = tmp_path_factory.mktemp("installed")
    source = root / "source"
    source.mkdir()
    shutil.copy(REPO / "pyproject.toml", source)
    shutil.copytree(REPO / "tesmo", source / "tesmo", ignore=shutil.ignore_patterns("__pycache__"))
    target = root / "site"
    proc = subprocess.run([sys.executable, "-m", "pip", "install", "-q", "--no-deps",
                           "--no-build-isolation", "--target", str(target), str(source)],
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    command = target / "bin" / "tesmo"
    assert command.is_file()
    return command, target


def run(installed, cwd: Path, *args):
    command, target = installed
    env = dict(os.environ, PYTHONPATH=str(target))
    return subprocess.run([sys.executable, str(command), *args], cwd=cwd, env=env,
                          capture_output=True, text=True)


def test_runs_on_the_checkout_from_a_subfolder(installed):
    proc = run(installed, REPO / "doc", "pitch", "--lef-dir", str(REPO / "lef"))
    assert proc.returncode == 0, proc.stderr
    assert "pitch: PASS" in proc.stdout


def test_imports_the_installed_copy(installed):
    _, target = installed
    proc = subprocess.run([sys.executable, "-c",
                           "import tesmo.paths as p; print(p.__file__); print(p.ROOT)"],
                          cwd=REPO / "doc", env=dict(os.environ, PYTHONPATH=str(target)),
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    module, root = proc.stdout.split()
    assert Path(module).is_relative_to(target)
    assert Path(root) == REPO


def test_outside_a_checkout_cannot_run(installed, tmp_path):
    proc = run(installed, tmp_path, "pitch")
    assert proc.returncode == 2
    assert "no tesmo checkout" in proc.stderr
