"""Liberty reader."""

import re
from pathlib import Path


class LibertyError(Exception):
    pass


_TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([{}():;,])|([^\s{}():;,"]+))', re.S)


class Group:
    """A Liberty group: kind (args) { attributes and groups }."""

    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def __repr__(self):
        return "Group(%s %s)" % (self.kind, self.args)

    def name(self):
        return self.args[0] if self.args else ""

    def all(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.name() == name)]

    def one(self, kind, name=None):
        found = self.all(kind, name)
        if len(found) != 1:
            label = "%s (%s)" % (kind, name) if name is not None else kind
            raise LibertyError("%s %s holds %d %s groups, not one"
                               % (self.kind, self.name(), len(found), label))
        return found[0]

    def get(self, attribute, default=None):
        return self.attributes.get(attribute, default)

    def number(self, attribute):
        if attribute not in self.attributes:
            raise LibertyError("%s %s has no attribute %s" % (self.kind, self.name(), attribute))
        return _float(self.attributes[attribute], attribute)

    def vector(self, attribute):
        """Return a complex attribute such as index_1 as a list of floats."""
        if attribute not in self.complex:
            raise LibertyError("%s %s has no %s" % (self.kind, self.name(), attribute))
        return _numbers(self.complex[attribute], attribute)

    def table(self):
        """Return the values of a table group as rows of floats."""
        if "values" not in self.complex:
            raise LibertyError("%s %s has no values" % (self.kind, self.name()))
        return [_numbers([row], "values") for row in self.complex["values"]]


def only_timing(library, cell, pin):
    """The one timing group of a cell's output pin."""
    timings = library.one("cell", cell).one("pin", pin).all("timing")
    if len(timings) != 1:
        raise LibertyError("%s has %d timing groups on %s, not one" % (cell, len(timings), pin))
    return timings[0]


def normal_timing(library, cell, pin):
    """The timing group of a cell's output in normal operation: its only one, else the one when !T."""
    timings = library.one("cell", cell).one("pin", pin).all("timing")
    if len(timings) == 1:
        return timings[0]
    normal = [timing for timing in timings if timing.get("when", "").replace(" ", "") == "!T"]
    if len(normal) != 1:
        raise LibertyError("%s has %d timing groups on %s, and %d of them when \"!T\"" % (cell, len(timings), pin,
                                                                                        len(normal)))
    return normal[0]


def row_at_slew(timing, table, slew=None):
    """A table's loads and its row of values at an input slew that its index_1 holds (None: the first)."""
    group = timing.one(table)
    slews, loads = group.vector("index_1"), group.vector("index_2")
    rows = group.table()
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows) or len(loads) < 2:
        raise LibertyError("table %s has values that do not fit its indices" % table)
    found = [0] if slew is None else [index for index, value in enumerate(slews) if abs(value - slew) < 1e-9]
    if len(found) != 1:
        raise LibertyError("table %s does not hold one row at an input slew of %g ns" % (table, slew))
    return loads, rows[found[0]]


def interpolate(loads, row, load):
    """The value of a row at a load inside its index, linear between the neighbouring entries."""
    if not loads[0] <= load <= loads[-1]:
        raise LibertyError("load %g pF lies outside the table's loads %g to %g pF" % (load, loads[0], loads[-1]))
    for index in range(len(loads) - 1):
        if loads[index] <= load <= loads[index + 1]:
            share = (load - loads[index]) / (loads[index + 1] - loads[index])
            return row[index] + share * (row[index + 1] - row[index])
    return row[-1]


def value_at(timing, table, slew, load):
    """A table's value at an input slew of its index (None: the first), linear in load."""
    return interpolate(*row_at_slew(timing, table, slew), load)


def when_literals(when):
    """Return the pins and levels of a when that is a product of pins, such as A&!T."""
    literals = []
    for literal in when.split("&"):
        literal = literal.strip()
        pin = literal.lstrip("!")
        if not pin.isidentifier() or literal.count("!") > 1:
            raise LibertyError("when %r is not a product of pins" % when)
        literals.append((pin, 0 if literal.startswith("!") else 1))
    return literals


def _float(text, what):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise LibertyError("%s is %r, not a number" % (what, text))


def _numbers(args, what):
    return [_float(item, what) for arg in args for item in arg.replace(",", " ").split()]


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    position = 0
    tokens = []
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match or match.end() == position:
            rest = text[position:].strip()
            if not rest:
                break
            raise LibertyError("cannot read Liberty text at %r" % rest[:40])
        quoted, mark, word = match.groups()
        if quoted is not None:
            tokens.append(("string", quoted[1:-1]))
        elif mark is not None:
            tokens.append(("mark", mark))
        elif word is not None:
            tokens.append(("word", word))
        position = match.end()
    return tokens


def parse(text):
    """Parse Liberty text and return its top group."""
    tokens = _tokens(text)
    position = 0

    def expect(mark):
        nonlocal position
        if position >= len(tokens) or tokens[position] != ("mark", mark):
            found = tokens[position][1] if position < len(tokens) else "the end"
            raise LibertyError("expected %r in Liberty text, found %r" % (mark, found))
        position += 1

    def statement(parent):
        nonlocal position
        kind, name = tokens[position]
        if kind == "mark":
            raise LibertyError("unexpected %r in Liberty text" % name)
        position += 1
        if position < len(tokens) and tokens[position] == ("mark", ":"):
            position += 1
            if position >= len(tokens) or tokens[position][0] == "mark":
                raise LibertyError("attribute %s has no value" % name)
            value = tokens[position][1]
            position += 1
            # the semicolon is optional after a simple attribute
            if position < len(tokens) and tokens[position] == ("mark", ";"):
                position += 1
            parent.attributes[name] = value
            return
        expect("(")
        args = []
        while position < len(tokens) and tokens[position] != ("mark", ")"):
            if tokens[position] != ("mark", ","):
                args.append(tokens[position][1])
            position += 1
        expect(")")
        if position < len(tokens) and tokens[position] == ("mark", "{"):
            position += 1
            group = Group(name, args)
            while position < len(tokens) and tokens[position] != ("mark", "}"):
                statement(group)
            expect("}")
            parent.groups.append(group)
            return
        if position < len(tokens) and tokens[position] == ("mark", ";"):
            position += 1
        parent.complex[name] = args

    top = Group("file", [])
    while position < len(tokens):
        statement(top)
    libraries = top.all("library")
    if len(libraries) != 1:
        raise LibertyError("Liberty text holds %d library groups, not one" % len(libraries))
    return libraries[0]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError("Liberty file %s does not exist" % path)
    try:
        return parse(path.read_text())
    except LibertyError as error:
        raise LibertyError("%s: %s" % (path, error))
