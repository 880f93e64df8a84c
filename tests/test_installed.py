"""The installed `tesmo` command works on the checkout it is run in."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
LIBERTY = REPO / "build" / "liberty"


@pytest.fixture(scope="module")
def installed(tmp_path_factory):
    # install from a copy, so that setuptools' own build/ never lands in the checkout's
    root = tmp_path_factory.mktemp("installed")
    source = root / "source"
    source.mkdir()
    shutil.copy(REPO / "pyproject.toml", source)
    shutil.copytree(REPO / "tesmo", source / "tesmo", ignore=shutil.ignore_patterns("__pycache__"))
    return install(source, root / "site")


def install(source: Path, target: Path):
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


def files(root: Path) -> dict[Path, bytes]:
    return {p.relative_to(root): p.read_bytes() if p.is_file() else b""
            for p in root.rglob("*")} if root.exists() else {}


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


@pytest.fixture
def checkout_copy(tmp_path):
    """The template, the slices and doc/ in a folder of their own, so that the build
    with its default folders writes beside no other run."""
    copy = tmp_path / "checkout"
    for folder in ("template", "slices", "doc"):
        shutil.copytree(REPO / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return copy


def test_builds_from_a_subfolder_into_the_checkouts_build(installed, checkout_copy):
    doc = checkout_copy / "doc"
    before = files(doc)
    proc = run(installed, doc, "build", "--cell", "tesmo_edgetap")
    assert proc.returncode == 0, proc.stderr
    assert (checkout_copy / "build" / "gds" / "tesmo_edgetap.gds").stat().st_size > 0
    assert (checkout_copy / "build" / "lef" / "tesmo_edgetap.lef").is_file()
    assert files(doc) == before


def test_install_from_the_checkout_leaves_the_liberty(tmp_path):
    # setuptools builds in the checkout: what it adds is removed afterwards
    def setuptools_folders():
        return {REPO / "tesmo.egg-info", REPO / "build" / "lib", *(REPO / "build").glob("bdist.*")}
    existing = {p for p in setuptools_folders() if p.exists()}
    LIBERTY.mkdir(parents=True, exist_ok=True)
    handle, marker = tempfile.mkstemp(prefix="test_installed_", suffix=".marker", dir=LIBERTY)
    os.write(handle, b"marker\n")
    os.close(handle)
    before = files(LIBERTY)
    try:
        installed = install(REPO, tmp_path / "site")
        assert files(LIBERTY) == before
        proc = run(installed, REPO / "doc", "pitch", "--lef-dir", str(REPO / "lef"))
        assert proc.returncode == 0, proc.stderr
        assert "pitch: PASS" in proc.stdout
    finally:
        os.remove(marker)
        for path in setuptools_folders() - existing:
            shutil.rmtree(path, ignore_errors=True)
