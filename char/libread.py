# Liberty reader

import re
from dataclasses import dataclass, field
from pathlib import Path

TOKENS = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.DOTALL)


class LibertyReadError(Exception):
    pass


@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or group.name == name]
        if len(found) != 1:
            raise LibertyReadError(f"{self.kind} {self.name} has {len(found)} {kind} groups named {name or 'any'}")
        return found[0]


def tokens(text):
    position = 0
    while position < len(text):
        match = TOKENS.match(text, position)
        if not match:
            if text[position:].strip():
                raise LibertyReadError(f"cannot read Liberty at '{text[position:position + 40]}'")
            return
        position = match.end()
        comment, string, joined, mark, word = match.groups()
        if comment or joined:
            continue
        if string is not None:
            yield ("word", string[1:-1])
        elif mark:
            yield ("mark", mark)
        elif word:
            yield ("word", word)


def parse(text):
    # Read the library group with its attributes, complex attributes and groups
    stream = list(tokens(text))
    position = 0

    def peek():
        if position >= len(stream):
            raise LibertyReadError("the Liberty text ends too soon")
        return stream[position][1]

    def take(expected=None):
        nonlocal position
        if position >= len(stream):
            raise LibertyReadError("the Liberty text ends too soon")
        kind, value = stream[position]
        if expected and value != expected:
            raise LibertyReadError(f"expected '{expected}' and found '{value}'")
        position += 1
        return value

    def statement(into):
        key = take()
        mark = take()
        if mark == ":":
            value = take()
            if position < len(stream) and stream[position][1] == ";":
                take(";")
            into.attributes[key] = value
            return
        if mark != "(":
            raise LibertyReadError(f"expected ':' or '(' after {key}, found '{mark}'")
        arguments = []
        while peek() != ")":
            word = take()
            if word != ",":
                arguments.append(word)
        take(")")
        if position < len(stream) and stream[position][1] == "{":
            take("{")
            group = Group(key, arguments[0] if arguments else "")
            while peek() != "}":
                statement(group)
            take("}")
            into.groups.append(group)
        else:
            if position < len(stream) and stream[position][1] == ";":
                take(";")
            into.complex.setdefault(key, []).append(arguments)

    top = Group("", "")
    while position < len(stream):
        statement(top)
    if len(top.groups) != 1 or top.groups[0].kind != "library":
        raise LibertyReadError("the text holds no single library group")
    return top.groups[0]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyReadError(f"no Liberty file {path}")
    return parse(path.read_text())


def numbers(arguments):
    # Numbers of an index or values attribute, given as quoted comma lists
    values = []
    for argument in arguments:
        for word in argument.split(","):
            if word.strip():
                try:
                    values.append(float(word))
                except ValueError:
                    raise LibertyReadError(f"'{word}' is no number") from None
    return values


def table(group, library):
    # Index and values of a table, taking the index from its template where the table has none
    template = None
    if group.name:
        found = [t for t in library.all("lu_table_template") + library.all("power_lut_template") if t.name == group.name]
        template = found[0] if found else None
    axes = []
    for key in ("index_1", "index_2"):
        source = group if key in group.complex else template
        if source is None or key not in source.complex:
            raise LibertyReadError(f"{group.kind} has no {key}")
        axes.append(numbers(source.complex[key][0]))
    flat = numbers([argument for arguments in group.complex.get("values", []) for argument in arguments])
    if len(flat) != len(axes[0]) * len(axes[1]):
        raise LibertyReadError(f"{group.kind} has {len(flat)} values for a {len(axes[0])} by {len(axes[1])} table")
    rows = [flat[k * len(axes[1]):(k + 1) * len(axes[1])] for k in range(len(axes[0]))]
    return axes[0], axes[1], rows
