# Shared test set-up

import os

import pytest

os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="session")
def rules():
    from urlac import rules as rule_table

    return rule_table.load()


@pytest.fixture(scope="session")
def drawn(rules):
    from urlac.layout import build

    return build.draw(rules, build.CELLS)
