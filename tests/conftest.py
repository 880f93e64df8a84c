import pytest


def pytest_configure(config):
    config.addinivalue_line("markers", "simulation: runs ngspice on the extracted or schematic "
                            "cells for a minute or more, so its module is scheduled first")


# long modules first, so that two workers finish together
def pytest_collection_modifyitems(config, items):
    items.sort(key=lambda item: item.get_closest_marker("simulation") is None)
