"""Port lists and devices from CDL and SPICE."""

from pathlib import Path


class NetlistError(Exception):
    pass


def logical_lines(path):
    """Yield logical lines, with continuations joined."""
    current = None
    for raw in Path(path).read_text().splitlines():
        line = raw.rstrip()
        if line.startswith("+") and current is not None:
            current += " " + line[1:].strip()
            continue
        if current is not None:
            yield current
        current = line
    if current is not None:
        yield current


SUPPLIES = ("VDD", "VSS")
DIRECTIONS = ("I", "O", "B")


def subckt(path, name, directions_needed=True):
    """Return the ports of subcircuit name and their directions.

    Directions come from the *.PININFO line (I, O, B).  A supply without one
    is B; a signal port without one fails, unless directions_needed is false
    (an extracted netlist has no *.PININFO line), when it is left out.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError("netlist %s does not exist" % path)
    ports = None
    directions = {}
    for line in logical_lines(path):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
        elif ports is not None and head == "*.pininfo":
            for item in words[1:]:
                port, _, direction = item.partition(":")
                if direction.upper() not in DIRECTIONS:
                    raise NetlistError("port %s of %s in %s has direction %r, not one of %s"
                                       % (port, name, path, direction, " ".join(DIRECTIONS)))
                directions[port] = direction.upper()
        elif ports is not None and head.startswith(".ends"):
            break
    if ports is None:
        raise NetlistError("%s has no .subckt line for %s" % (path, name))
    if not ports:
        raise NetlistError("subcircuit %s in %s has no ports" % (name, path))
    for port in ports:
        if port not in directions and port in SUPPLIES:
            directions[port] = "B"
        elif port not in directions and directions_needed:
            raise NetlistError("port %s of %s in %s has no direction on a *.PININFO line"
                               % (port, name, path))
    return ports, {port: directions[port] for port in ports if port in directions}


def device_lines(path, name):
    """The transistor lines of a CDL subcircuit, each split into words, and whether the subcircuit was found."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError("schematic %s does not exist" % path)
    found, inside = [], False
    for line in logical_lines(path):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif inside and words[0].lower().startswith(".ends"):
            break
        elif inside and words[0][0].upper() == "M":
            found.append(words)
    return found, inside


def devices(path, name):
    """Device lines of a CDL subcircuit: name, kind, drain, gate, source, width and length."""
    found = []
    for words in device_lines(path, name)[0]:
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise NetlistError("device %s of %s has no w or l" % (words[0], name))
        found.append((words[0], words[5], words[1], words[2], words[3], sizes["w"], sizes["l"]))
    if not found:
        raise NetlistError("%s in %s has no devices" % (name, path))
    return found
