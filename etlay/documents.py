"""Generated documents and their check."""

import re
from pathlib import Path

_NUMBER = re.compile(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?")
CHECK_LIMIT = 0.01


def differences(committed, built, limit=CHECK_LIMIT):
    """Lines where a committed document differs from a fresh one: in words, or a number by more than limit.

    The lines that name the run are left out, because a fresh run has another name.
    """
    def kept(text):
        return [line for line in text.splitlines() if not line.startswith("Figures of:")]
    old, new = kept(committed), kept(built)
    if len(old) != len(new):
        return ["the committed document has %d lines and the fresh one %d" % (len(old), len(new))]
    found = []
    for number, (a, b) in enumerate(zip(old, new), 1):
        if _NUMBER.sub("#", a) != _NUMBER.sub("#", b):
            found.append("line %d: %r against %r" % (number, a, b))
            continue
        for x, y in zip(_NUMBER.findall(a), _NUMBER.findall(b)):
            x, y = float(x), float(y)
            if abs(x - y) > limit * max(abs(x), abs(y)):
                found.append("line %d: %g against %g" % (number, x, y))
    return found


def emit(path, text, check):
    """Write a document, or with check, compare it with the committed one and return what differs."""
    path = Path(path)
    if not check:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return []
    if not path.is_file():
        return ["%s does not exist" % path]
    return ["%s: %s" % (path, item) for item in differences(path.read_text(), text)]
