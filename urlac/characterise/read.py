# Liberty reader for the library's own files

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from urlac.characterise import CharacteriseError

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


@dataclass
class Group:
    kind: str
    names: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or name in group.names]
        if len(found) != 1:
            raise CharacteriseError(f"{self.kind} {' '.join(self.names)} has {len(found)} {kind} {name or ''} groups, not one")
        return found[0]

    def table(self, kind):
        """The values of a table group, a row for each index_1 entry."""
        group = self.one(kind)
        rows = [[float(word) for word in row.split(",")] for row in group.attributes.get("values", [])]
        if not rows or len({len(row) for row in rows}) != 1:
            raise CharacteriseError(f"{kind} in {self.kind} {' '.join(self.names)} holds no even table")
        return np.array(rows)


def tokens(text):
    at = 0
    while at < len(text):
        found = TOKEN.match(text, at)
        if not found or found.end() == at:
            if text[at:].strip():
                raise CharacteriseError(f"can't read Liberty at {text[at:at + 40]!r}")
            return
        at = found.end()
        comment, quoted, _, mark, word = found.groups()
        if quoted is not None:
            yield "string", quoted[1:-1]
        elif mark is not None:
            yield "mark", mark
        elif word is not None:
            yield "word", word


def parse(text):
    """The library group of a Liberty text."""
    stream = list(tokens(text))
    at = 0

    def take():
        nonlocal at
        if at >= len(stream):
            raise CharacteriseError("the Liberty text ends inside a group")
        at += 1
        return stream[at - 1]

    def group(kind, names):
        found = Group(kind, names)
        while True:
            sort, value = take()
            if (sort, value) == ("mark", "}"):
                return found
            if sort == "mark":
                raise CharacteriseError(f"unexpected {value!r} in {kind} {' '.join(names)}")
            sort, mark = take()
            if mark == ":":
                words = []
                while (token := take()) != ("mark", ";"):
                    words.append(token[1])
                found.attributes[value] = " ".join(words)
            elif mark == "(":
                items = []
                while (token := take()) != ("mark", ")"):
                    if token != ("mark", ","):
                        items.append(token[1])
                sort, after = take()
                if after == "{":
                    found.groups.append(group(value, items))
                elif after == ";" and value == "voltage_map":
                    found.attributes.setdefault(value, []).append(items)
                elif after == ";":
                    found.attributes[value] = items
                else:
                    raise CharacteriseError(f"unexpected {after!r} after {value} in {kind}")
            else:
                raise CharacteriseError(f"unexpected {mark!r} after {value} in {kind}")

    sort, word = take()
    if word != "library" or take() != ("mark", "("):
        raise CharacteriseError("the text is no Liberty library")
    name = take()[1]
    if take() != ("mark", ")") or take() != ("mark", "{"):
        raise CharacteriseError("the library group is garbled")
    return group("library", [name])


def read(path):
    try:
        return parse(Path(path).read_text())
    except OSError as error:
        raise CharacteriseError(f"the Liberty file {path} can't be read: {error}") from None
