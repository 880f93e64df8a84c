"""The checkout is found from the current directory; the kit from PDK_ROOT."""
from __future__ import annotations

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
