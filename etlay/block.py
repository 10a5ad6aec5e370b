"""Etlay instances of the routed block."""

import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from etlay.cells.dlyt import D_CELLS, D_DRIVER

PREFIX = "etl_"
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}

# Verilog tokens
SIMPLE = r"[A-Za-z_][\w$]*"
ESCAPED = r"\\\S+"
IDENTIFIER = r"(?:%s|%s)" % (ESCAPED, SIMPLE)
CONSTANT = r"\d*'[bBoOdDhH][0-9a-fA-FxXzZ_]+"
NET = r"(?:(?:%s\s*|%s)(?:\[\d+\])?|%s)" % (ESCAPED, SIMPLE, CONSTANT)
ENTRY = r"\.(%s)\s*\(\s*(%s)\s*\)" % (SIMPLE, NET)
RANGE = r"\[\s*(\d+)\s*:\s*(\d+)\s*\]"

# Netlist statements
MODULE = re.compile(r"module\s+(%s)\s*(?:\(\s*(%s(?:\s*,\s*%s)*)?\s*\))?" % (IDENTIFIER, IDENTIFIER, IDENTIFIER))
DECLARATION = re.compile(r"(input|output|inout|wire)\s+(?:%s\s*)?(%s(?:\s*,\s*%s)*)"
                         % (RANGE, IDENTIFIER, IDENTIFIER))
ASSIGN = re.compile(r"assign\s+(%s)\s*=\s*(%s)" % (NET, NET))
INSTANCE = re.compile(r"(%s)\s+(%s)\s*\(\s*((?:%s(?:\s*,\s*%s)*)?)\s*\)" % (SIMPLE, IDENTIFIER, ENTRY, ENTRY))
BINDING = re.compile(ENTRY)

# Block Verilog
RTL_HEAD = re.compile(r"^[ \t]*(%s\w*)\b" % PREFIX, re.M)
RTL_NAME = re.compile(r"\s*(%s)\s*\(" % IDENTIFIER)
RTL_ENTRY = re.compile(r"\.\s*(%s)\s*\((.*)\)" % SIMPLE, re.S)
GENERATE = re.compile(r"\b(generate|genvar)\b")


class BlockError(Exception):
    pass


@dataclass
class Instance:
    cell: str
    ports: dict


@dataclass
class Netlist:
    instances: dict
    connections: Counter


@dataclass
class Listing:
    nets: dict
    instances: dict
    pins: dict = field(default_factory=dict)
    cells: dict = field(default_factory=dict)


def name(text):
    """Return one form of a Verilog or database name, without escapes."""
    text = text.strip()
    if text.startswith("\\"):
        return re.sub(r"\s+", "", text[1:])
    return re.sub(r"\\(.)", r"\1", text)


def source(path, what):
    path = Path(path)
    if not path.is_file():
        raise BlockError("%s %s does not exist" % (what, path))
    text = path.read_text()

    # Keep the newlines of block comments so that line numbers hold.
    text = re.sub(r"/\*.*?\*/", lambda comment: "\n" * comment.group().count("\n") or " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def closing(text, start):
    """Return the index of the parenthesis that closes the one at start, or -1."""
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "(":
            depth += 1
        elif text[index] == ")":
            depth -= 1
            if depth == 0:
                return index
    return -1


def entries(text):
    """Split a port list at its top-level commas."""
    parts, depth, start = [], 0, 0
    for index, character in enumerate(text):
        if character in "([{":
            depth += 1
        elif character in ")]}":
            depth -= 1
        elif character == "," and depth == 0:
            parts.append(text[start:index])
            start = index + 1
    parts.append(text[start:])
    return [part.strip() for part in parts]


def rtl_instances(path):
    """Return each Etlay instance of the block's Verilog with the ports that it binds."""
    text = source(path, "block Verilog")
    keyword = GENERATE.search(text)
    if keyword:
        raise BlockError("block Verilog %s: line %d has %s, but the check reads only Etlay instances written one by one"
                         % (path, text.count("\n", 0, keyword.start()) + 1, keyword.group(1)))
    found = {}
    for head in RTL_HEAD.finditer(text):
        line = text.count("\n", 0, head.start()) + 1
        cell = head.group(1)
        label = RTL_NAME.match(text, head.end())
        end = closing(text, label.end() - 1) if label else -1
        if end < 0 or not re.match(r"\s*;", text[end + 1:]):
            raise BlockError("block Verilog %s: the %s instance of line %d cannot be read" % (path, cell, line))
        instance = name(label.group(1))

        # Read the port list by name only
        ports = {}
        body = text[label.end():end]
        for entry in entries(body) if body.strip() else []:
            binding = RTL_ENTRY.fullmatch(entry)
            if not binding:
                raise BlockError("block Verilog %s: %s %s of line %d binds %r, not a port by name"
                                 % (path, cell, instance, line, " ".join(entry.split())))
            if binding.group(1) in ports:
                raise BlockError("block Verilog %s: %s %s binds port %s twice" % (path, cell, instance, binding.group(1)))
            ports[binding.group(1)] = " ".join(binding.group(2).split())
        if instance in found:
            raise BlockError("block Verilog %s names instance %s twice" % (path, instance))
        found[instance] = Instance(cell, {pin: net for pin, net in ports.items() if net})
    if not found:
        raise BlockError("block Verilog %s instantiates no Etlay cell" % path)
    return found


def bits(declaration):
    """Return the nets of a declaration, one for each bit."""
    low, high = declaration.group(2), declaration.group(3)
    names = [name(word) for word in re.split(r"\s*,\s*", declaration.group(4).strip())]
    if low is None:
        return names
    first, last = sorted((int(low), int(high)))
    return ["%s[%d]" % (word, index) for word in names for index in range(first, last + 1)]


def netlist_instances(path):
    """Return the instances and the connection count of each net of a flat structural netlist.

    A statement that is none of a module line, a declaration, an assign, an
    instance or endmodule fails, and so does a netlist of more than one module.
    """
    text = source(path, "final netlist")
    modules = []
    found = {}
    connections = Counter()
    ended = False
    statements = re.sub(r"\bendmodule\b", "endmodule;", text).split(";")
    if statements[-1].strip():
        raise BlockError("final netlist %s ends without a semicolon: %.60r" % (path, statements[-1].strip()))
    for number, statement in enumerate(statements, 1):
        statement = " ".join(statement.split())
        if not statement:
            continue
        inside = bool(modules) and not ended
        module = MODULE.fullmatch(statement)
        declaration = DECLARATION.fullmatch(statement)
        assign = ASSIGN.fullmatch(statement)
        instance = INSTANCE.fullmatch(statement)
        if module:
            modules.append(name(module.group(1)))
            ended = False
        elif statement == "endmodule" and inside:
            ended = True
        elif declaration and inside:
            if declaration.group(1) != "wire":
                connections.update(bits(declaration))
        elif assign and inside:
            connections.update(name(side) for side in assign.groups() if not re.fullmatch(CONSTANT, side))
        elif instance and inside:
            cell, instance_name = instance.group(1), name(instance.group(2))
            if instance_name in found:
                raise BlockError("final netlist %s names instance %s twice" % (path, instance_name))
            ports = {}
            for pin, net in BINDING.findall(instance.group(3)):
                if pin in ports:
                    raise BlockError("final netlist %s: %s %s binds port %s twice" % (path, cell, instance_name, pin))
                if re.fullmatch(CONSTANT, net.strip()):
                    ports[pin] = net.strip()
                else:
                    ports[pin] = name(net)
                    connections[ports[pin]] += 1
            found[instance_name] = Instance(cell, ports)
        else:
            raise BlockError("final netlist %s: statement %d cannot be read: %.60r" % (path, number, statement))
    if not modules:
        raise BlockError("final netlist %s holds no module" % path)
    if not ended:
        raise BlockError("final netlist %s ends inside module %s" % (path, modules[-1]))
    if len(modules) != 1:
        raise BlockError("final netlist %s holds %d modules (%s), not one flat module"
                         % (path, len(modules), " ".join(modules)))
    return Netlist(found, connections)


def supplies(path):
    """Return the supply nets, Etlay instances, Etlay pins and other cells of the openroad listing.

    The listing is a header line, net lines (name, type), instance lines of
    the Etlay instances (name, master, VDD net, VSS net, with - for no net),
    pin lines of their signal pins (instance, pin, net or -, count of the
    other connections of the net), cell lines of the other instances with a
    signal terminal (name, master) and an end line with the counts of
    instance, pin and cell lines. Database names keep their escapes here.
    """
    path = Path(path)
    if not path.is_file():
        raise BlockError("supply listing %s does not exist" % path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][:2] != ["supplies", "of"]:
        raise BlockError("supply listing %s lacks its header line" % path)
    if len(lines) < 2 or lines[-1][0] != "end":
        raise BlockError("supply listing %s lacks its end line" % path)
    listing = Listing({}, {})
    for number, words in enumerate(lines[1:-1], 2):
        kind, fields = words[0], words[1:]
        instance = name(fields[0]) if fields else None
        if kind == "net" and len(fields) == 2:
            listing.nets[fields[0]] = fields[1]
        elif kind == "instance" and len(fields) == 4:
            if instance in listing.instances or instance in listing.cells:
                raise BlockError("supply listing %s lists instance %s twice" % (path, instance))
            listing.instances[instance] = tuple(name(word) for word in fields[1:])
            listing.pins[instance] = {}
        elif kind == "pin" and len(fields) == 4 and fields[3].isdigit() and (fields[2] != "-" or fields[3] == "0"):
            if instance not in listing.pins:
                raise BlockError("supply listing %s: line %d names a pin of %s before its instance line"
                                 % (path, number, instance))
            if fields[1] in listing.pins[instance]:
                raise BlockError("supply listing %s lists pin %s of %s twice" % (path, fields[1], instance))
            net = None if fields[2] == "-" else name(fields[2])
            listing.pins[instance][fields[1]] = (net, int(fields[3]))
        elif kind == "cell" and len(fields) == 2:
            if instance in listing.instances or instance in listing.cells:
                raise BlockError("supply listing %s lists instance %s twice" % (path, instance))
            listing.cells[instance] = fields[1]
        else:
            raise BlockError("supply listing %s: line %d cannot be read: %r" % (path, number, " ".join(words)))

    # Compare the end line with the lines read
    counts = (len(listing.instances), sum(len(pins) for pins in listing.pins.values()), len(listing.cells))
    if len(lines[-1]) != 4 or not all(word.isdigit() for word in lines[-1][1:]):
        raise BlockError("supply listing %s: end line cannot be read: %r" % (path, " ".join(lines[-1])))
    if tuple(int(word) for word in lines[-1][1:]) != counts:
        raise BlockError("supply listing %s ends with counts %s but lists %d instances, %d pins and %d cells"
                         % ((path, " ".join(lines[-1][1:])) + counts))

    for net, kind in SUPPLIES.items():
        if listing.nets.get(net) != kind:
            raise BlockError("supply listing %s has no %s net %s" % (path, kind, net))
    if not listing.instances:
        raise BlockError("supply listing %s lists no Etlay instance" % path)
    return listing


def pin_messages(cell, instance, ports, pins, connections):
    """Return a message for each signal pin of an Etlay instance that reaches nothing else."""
    messages = []
    if set(pins) != set(ports):
        messages.append("%s %s has pins (%s) in the database and (%s) in the final netlist"
                        % (cell, instance, " ".join(sorted(pins)), " ".join(sorted(ports))))
    for pin, net in sorted(ports.items()):
        if connections[net] < 2:
            messages.append("%s %s pin %s on %s has no other connection in the final netlist" % (cell, instance, pin, net))
    for pin, (net, others) in sorted(pins.items()):
        if net is None:
            messages.append("%s %s pin %s has no net in the database" % (cell, instance, pin))
        elif others == 0:
            messages.append("%s %s pin %s on %s has no other connection in the database" % (cell, instance, pin, net))
        elif pin in ports and ports[pin] != net:
            messages.append("%s %s pin %s is on %s in the database and on %s in the final netlist"
                            % (cell, instance, pin, net, ports[pin]))
    return messages


def differences(rtl, netlist, listing, cells=()):
    """Return one message for each difference, and the counts of each Etlay cell."""
    messages = []
    final = netlist.instances
    etlay = {instance: item.cell for instance, item in final.items() if item.cell.startswith(PREFIX)}

    # instances of the Verilog
    for instance, item in sorted(rtl.items()):
        if instance not in final:
            messages.append("%s %s is missing from the final netlist" % (item.cell, instance))
        elif final[instance].cell != item.cell:
            messages.append("%s %s is %s in the final netlist" % (item.cell, instance, final[instance].cell))
        elif set(final[instance].ports) != set(item.ports):
            messages.append("%s %s binds ports (%s) in the final netlist and (%s) in the block Verilog"
                            % (item.cell, instance, " ".join(sorted(final[instance].ports)), " ".join(sorted(item.ports))))

    # instances the flow added
    for instance, cell in sorted(etlay.items()):
        if instance not in rtl:
            messages.append("%s %s of the final netlist is not in the block Verilog" % (cell, instance))

    # supplies and pins in the database
    connected = Counter()
    for instance, cell in sorted(etlay.items()):
        if instance not in listing.instances:
            messages.append("%s %s is missing from the supply listing" % (cell, instance))
            continue
        master, vdd, vss = listing.instances[instance]
        if master != cell:
            messages.append("%s %s is %s in the database" % (cell, instance, master))
            continue
        messages += pin_messages(cell, instance, final[instance].ports, listing.pins[instance], netlist.connections)
        if (vdd, vss) != tuple(SUPPLIES):
            messages.append("%s %s has VDD on %s and VSS on %s, not on VDD and VSS" % (cell, instance, vdd, vss))
        else:
            connected[cell] += 1
    for instance, (master, _, _) in sorted(listing.instances.items()):
        if instance not in etlay:
            messages.append("%s %s of the database is not an Etlay instance of the final netlist" % (master, instance))

    # other instances
    others = {instance: item.cell for instance, item in final.items() if instance not in etlay}
    for instance, cell in sorted(others.items()):
        if instance not in listing.cells:
            messages.append("%s %s of the final netlist is missing from the database" % (cell, instance))
        elif listing.cells[instance] != cell:
            messages.append("%s %s of the final netlist is %s in the database" % (cell, instance, listing.cells[instance]))
    for instance, master in sorted(listing.cells.items()):
        if instance not in others:
            messages.append("%s %s of the database is missing from the final netlist" % (master, instance))

    # test data pins: each net on one kit driver, shared by few enough cells
    loads = {}
    for instance, item in sorted(final.items()):
        if item.cell.startswith(PREFIX) and "D" in item.ports:
            loads.setdefault(item.ports["D"], []).append(instance)
    for net, users in sorted(loads.items()):
        drivers = [instance for instance, item in sorted(final.items())
                   if item.cell == D_DRIVER and item.ports.get("X") == net]
        if len(drivers) != 1:
            messages.append("pin D of %s is on net %s, which %d %s drive, not one"
                            % (" ".join(users), net, len(drivers), D_DRIVER))
        if len(users) > D_CELLS:
            messages.append("net %s holds pin D of %d cells (%s), more than the %d that one %s may drive"
                            % (net, len(users), " ".join(users), D_CELLS, D_DRIVER))

    # drawn cells
    written, kept = Counter(item.cell for item in rtl.values()), Counter(etlay.values())
    for cell in cells:
        if not cell.startswith(PREFIX):
            messages.append("%s of the drawn cells is not an Etlay cell" % cell)
        elif not written[cell]:
            messages.append("%s has no instance in the block Verilog" % cell)
        elif not connected[cell]:
            messages.append("%s has no instance with VDD and VSS in the final netlist" % cell)

    counts = [(cell, written[cell], kept[cell], connected[cell])
              for cell in sorted(set(written) | set(kept) | {cell for cell in cells if cell.startswith(PREFIX)})]
    return messages, counts


def load(verilog, final, listing):
    """Read the block Verilog, the final netlist and the listing, or raise BlockError."""
    return rtl_instances(verilog), netlist_instances(final), supplies(listing)


def check(verilog, final, listing, cells=()):
    """Return the differences and counts, or raise BlockError where a file cannot be read."""
    return differences(*load(verilog, final, listing), cells)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count the Etlay instances of the routed block.")
    parser.add_argument("verilog", help="the block's own Verilog")
    parser.add_argument("final", help="the flow's final netlist")
    parser.add_argument("supplies", help="the listing of etlay/block_supplies.tcl")
    parser.add_argument("--cells", help="the drawn Etlay cells, separated by spaces, each of which the block must hold")
    args = parser.parse_args(argv)
    cells = args.cells.split() if args.cells is not None else []
    if args.cells is not None and not cells:
        print("block: error: --cells names no cell", file=sys.stderr)
        return 1
    print("block: counting Etlay instances of %s in %s and %s" % (args.verilog, args.final, args.supplies))
    try:
        rtl, netlist, listing = load(args.verilog, args.final, args.supplies)
    except BlockError as error:
        print("block: error: %s" % error, file=sys.stderr)
        return 1
    messages, counts = differences(rtl, netlist, listing, cells)

    # Print the counts
    for cell, written, kept, connected in counts:
        print("block: %s: %d in the Verilog, %d in the final netlist, %d with VDD and VSS"
              % (cell, written, kept, connected))
    pins = sum(len(pins) for pins in listing.pins.values())
    print("block: %d Etlay signal pins and %d other instances in the database, %d other instances in the final netlist"
          % (pins, len(listing.cells), sum(not item.cell.startswith(PREFIX) for item in netlist.instances.values())))

    for message in messages:
        print("block: error: %s" % message, file=sys.stderr)
    if messages:
        print("block: FAIL, %d differences" % len(messages))
        return 1
    print("block: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
