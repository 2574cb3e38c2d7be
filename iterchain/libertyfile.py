# =============================================================================
# libertyfile.py          small Liberty reader for views and datasheets
# =============================================================================

import re
from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.DOTALL)


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]

    def one(self, kind, name=None, where=""):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{where or self.kind + ' ' + self.name}: {len(found)} groups {label}")
        return found[0]


def tokens(text, path):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                return
            raise LibertyError(f"{path}: cannot read near {text[position:position + 40]!r}")
        position = match.end()
        comment, string, _, punct, word = match.groups()
        if comment is not None:
            continue
        if string is not None:
            yield string[1:-1]
        elif punct is not None:
            yield punct
        elif word is not None:
            yield word


def read_liberty(path):
    """The library group of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: Liberty file not found")
    stream = list(tokens(path.read_text(), path))
    stack = []
    root = None
    position = 0

    def fail(message):
        raise LibertyError(f"{path}: {message}")

    while position < len(stream):
        word = stream[position]
        if word == "}":
            if not stack:
                fail("unbalanced }")
            finished = stack.pop()
            if not stack:
                root = finished
            position += 1
            continue
        if word == ";":
            position += 1
            continue
        following = stream[position + 1] if position + 1 < len(stream) else None
        if following == ":":
            if position + 2 >= len(stream) or not stack:
                fail(f"attribute {word} outside a group")
            stack[-1].attributes[word] = stream[position + 2]
            position += 3
            continue
        if following == "(":
            close = position + 2
            values = []
            while close < len(stream) and stream[close] != ")":
                if stream[close] != ",":
                    values.append(stream[close])
                close += 1
            if close >= len(stream):
                fail(f"{word} ( is never closed")
            after = stream[close + 1] if close + 1 < len(stream) else None
            if after == "{":
                group = Group(word, values[0] if values else "")
                if stack:
                    stack[-1].groups.append(group)
                stack.append(group)
                position = close + 2
            else:
                if not stack:
                    fail(f"{word} outside a group")
                stack[-1].complex[word] = values
                position = close + 1
            continue
        fail(f"cannot read {word!r}")

    if stack or root is None or root.kind != "library":
        raise LibertyError(f"{path}: no complete library group")
    return root


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def numbers(text):
    return [float(value) for value in str(text).replace("\\", " ").replace(",", " ").split()]


@dataclass(frozen=True)
class Table:
    first: tuple
    second: tuple
    values: tuple

    def at(self, x, y=None):
        """Bilinear interpolation inside the table, as OpenSTA does between points."""
        if not self.second:
            return interpolate(self.first, self.values[0], x)
        row = locate(self.first, x)
        column = locate(self.second, y)
        x0, x1 = self.first[row], self.first[row + 1]
        y0, y1 = self.second[column], self.second[column + 1]
        fx = (x - x0) / (x1 - x0)
        fy = (y - y0) / (y1 - y0)
        corner = self.values
        return ((1 - fx) * (1 - fy) * corner[row][column] + fx * (1 - fy) * corner[row + 1][column]
                + (1 - fx) * fy * corner[row][column + 1] + fx * fy * corner[row + 1][column + 1])


def locate(index, value):
    position = bisect_right(index, value) - 1
    return min(max(position, 0), len(index) - 2)


def interpolate(index, values, x):
    position = locate(index, x)
    x0, x1 = index[position], index[position + 1]
    return values[position] + (x - x0) / (x1 - x0) * (values[position + 1] - values[position])


def table(group):
    first = tuple(numbers(group.complex.get("index_1", [""])[0]))
    second = tuple(numbers(group.complex["index_2"][0])) if "index_2" in group.complex else ()
    rows = tuple(tuple(numbers(row)) for row in group.complex.get("values", []))
    if not first or not rows or any(len(row) != len(first if not second else second) for row in rows):
        raise LibertyError(f"{group.kind}: table without a complete index and values")
    return Table(first, second, rows)


def timing(pin, related, kind):
    """The timing group of pin against related with timing_type kind."""
    found = [group for group in pin.find("timing")
             if group.attributes.get("related_pin") == related
             and group.attributes.get("timing_type", "combinational") == kind]
    if len(found) != 1:
        raise LibertyError(f"pin {pin.name}: {len(found)} {kind} arcs from {related}")
    return found[0]
