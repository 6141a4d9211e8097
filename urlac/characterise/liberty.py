# Liberty writer

import math

import jinja2
import numpy as np

from urlac.characterise import CharacteriseError
from urlac.characterise.decks import TEMPLATES


def number(value):
    value = float(value)
    if not math.isfinite(value):
        raise CharacteriseError(f"a Liberty value is {value}")
    return f"{value:.6g}"


def join_numbers(values):
    return ", ".join(number(value) for value in np.ravel(values))


def rows(table):
    """A table's values, a quoted row for each entry of index_1."""
    table = np.atleast_2d(table)
    return ", \\\n            ".join(f'"{join_numbers(row)}"' for row in table)


def mean(values):
    values = list(values)
    if not values:
        raise CharacteriseError("a cell has no leakage state")
    return sum(values) / len(values)


environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                 keep_trailing_newline=True, trim_blocks=False)
environment.filters.update(number=number, rows=rows, join_numbers=join_numbers, mean=mean)


def text(corner, grids, cells):
    pct = {key: number(value * 100) for key, value in grids["thresholds"].items()}
    return environment.get_template("library.lib.j2").render(
        corner=corner, pct=pct, cells=cells, max_transition=grids["max_transition"],
        slew=[number(value) for value in grids["slew"]], constraint_slew=[number(value) for value in grids["constraint_slew"]])
