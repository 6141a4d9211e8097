# Shared test set-up

import os
import sys
from pathlib import Path

import pytest

# Test this checkout's package, whichever checkout pip last installed
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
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
