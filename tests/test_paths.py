"""The checkout is found from the current directory, the kit from PDK_ROOT, and every
command's default files are the checkout's."""
from __future__ import annotations

import argparse
import importlib
from pathlib import Path

import pytest

from tesmo import paths


def test_checkout_found_from_a_subfolder():
    assert paths.find_root(paths.ROOT / "tesmo" / "char") == paths.ROOT


def test_no_checkout_outside(tmp_path):
    assert paths.find_root(tmp_path) is None


def test_pdk_root_unset_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(paths.CheckoutError, match="PDK_ROOT is not set"):
        paths.kit_root()


def test_wrong_kit_fails():
    with pytest.raises(paths.CheckoutError, match="no kit 'nokit'"):
        paths.kit_root("nokit")


PARSE = argparse.ArgumentParser.parse_args


class Parsed(Exception):
    """The arguments were parsed; the command stops before it runs."""


# each command's module, with the arguments it requires
COMMANDS = {
    "build": ("tesmo.layout.build", []),
    "ioff": ("tesmo.study.ioff", []),
    "char": ("tesmo.char.characterise", []),
    "sumcheck": ("tesmo.char.sumcheck", []),
    "specify": ("tesmo.char.verilog", []),
    "routed": ("tesmo.qa.routed", ["block.v", "6_final.odb"]),
    "isolation": ("tesmo.qa.isolation", ["block.v"]),
    "pitch": ("tesmo.qa.pitch", []),
    "pg": ("tesmo.qa.pg.command", ["fabric.gds", "--spec", "pg_spec.yaml"]),
    "fabric": ("tesmo.layout.fabric", []),
    "footsize": ("tesmo.study.footsize", []),
    "scale": ("tesmo.qa.pg.scale", []),
}
WORDS = ("corner", "flavour")     # the options whose value names no file


def defaults(monkeypatch, name) -> dict:
    module, argv = COMMANDS[name]
    seen = {}

    def capture(self, args=None, namespace=None):
        seen.update(vars(PARSE(self, args, namespace)))
        raise Parsed

    monkeypatch.setattr(argparse.ArgumentParser, "parse_args", capture)
    with pytest.raises(Parsed):
        importlib.import_module(module).main(argv)
    return seen


@pytest.mark.parametrize("name", COMMANDS)
def test_default_paths_are_the_checkouts(monkeypatch, name):
    _, given = COMMANDS[name]
    for option, value in defaults(monkeypatch, name).items():
        if isinstance(value, str) and value not in given and option not in WORDS:
            assert Path(value).is_absolute(), f"{name} {option}: {value}"
            assert Path(value).is_relative_to(paths.ROOT), f"{name} {option}: {value}"


def test_liberty_is_written_and_read_in_build_liberty(monkeypatch):
    assert paths.BUILD_LIBERTY == paths.ROOT / "build" / "liberty"
    assert defaults(monkeypatch, "char")["out"] == str(paths.BUILD_LIBERTY)
    assert defaults(monkeypatch, "sumcheck")["lib_dir"] == str(paths.BUILD_LIBERTY)


def test_build_writes_into_the_checkouts_build(monkeypatch):
    found = defaults(monkeypatch, "build")
    assert (found["slices"], found["out"]) == (str(paths.SLICES), str(paths.BUILD))
