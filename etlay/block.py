"""Etlay instances of the routed block."""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

PREFIX = "etl_"
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
RTL_INSTANCE = re.compile(r"^\s*(%s\w*)\s+(%s)\s*\(" % (PREFIX, IDENTIFIER), re.M)
INSTANCE = re.compile(r"(%s)\s+(%s)\s*\((.*)\)" % (IDENTIFIER, IDENTIFIER), re.S)
MODULE = re.compile(r"module\s+(%s)\s*(\(.*\))?" % IDENTIFIER, re.S)
DECLARATIONS = ("input", "output", "inout", "wire", "tri", "supply0", "supply1")


class BlockError(Exception):
    pass


def name(text):
    """Drop the backslash of an escaped identifier."""
    return text[1:] if text.startswith("\\") else text


def source(path, what):
    path = Path(path)
    if not path.is_file():
        raise BlockError("%s %s does not exist" % (what, path))
    text = path.read_text()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def rtl_instances(path):
    """Return each Etlay instance of the block's Verilog as name: cell."""
    found = {}
    for cell, instance in RTL_INSTANCE.findall(source(path, "block Verilog")):
        instance = name(instance)
        if instance in found:
            raise BlockError("block Verilog %s names instance %s twice" % (path, instance))
        found[instance] = cell
    if not found:
        raise BlockError("block Verilog %s instantiates no Etlay cell" % path)
    return found


def netlist_instances(path):
    """Return every instance of a flat structural netlist as name: cell.

    A statement that is none of a module line, a declaration, an assign, an
    instance or endmodule fails, and so does a netlist of more than one module.
    """
    text = source(path, "final netlist")
    modules = []
    found = {}
    ended = False
    statements = re.sub(r"\bendmodule\b", "endmodule;", text).split(";")
    for number, statement in enumerate(statements, 1):
        statement = statement.strip()
        if not statement:
            continue
        word = statement.split()[0]
        module = MODULE.fullmatch(statement)
        instance = INSTANCE.fullmatch(statement)
        if module:
            modules.append(name(module.group(1)))
            ended = False
        elif word == "endmodule" and statement == word:
            ended = True
        elif (word in DECLARATIONS or word == "assign") and modules and not ended:
            continue
        elif instance and modules and not ended:
            cell, instance_name = instance.group(1), name(instance.group(2))
            if instance_name in found:
                raise BlockError("final netlist %s names instance %s twice" % (path, instance_name))
            found[instance_name] = cell
        else:
            raise BlockError("final netlist %s: statement %d cannot be read: %.60r" % (path, number, statement))
    if not modules:
        raise BlockError("final netlist %s holds no module" % path)
    if not ended:
        raise BlockError("final netlist %s ends inside module %s" % (path, modules[-1]))
    if len(modules) != 1:
        raise BlockError("final netlist %s holds %d modules (%s), not one flat module"
                         % (path, len(modules), " ".join(modules)))
    return found


def supplies(path):
    """Return the supply nets and the Etlay instances of the openroad listing.

    The listing is a header line, net lines (name, type), instance lines
    (name, master, VDD net, VSS net, with - for no net) and an end line with
    the count of instances.
    """
    path = Path(path)
    if not path.is_file():
        raise BlockError("supply listing %s does not exist" % path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][:2] != ["supplies", "of"]:
        raise BlockError("supply listing %s lacks its header line" % path)
    if lines[-1][0] != "end":
        raise BlockError("supply listing %s lacks its end line" % path)
    nets = {}
    found = {}
    for number, words in enumerate(lines[1:-1], 2):
        if words[0] == "net" and len(words) == 3:
            nets[words[1]] = words[2]
        elif words[0] == "instance" and len(words) == 5:
            if words[1] in found:
                raise BlockError("supply listing %s lists instance %s twice" % (path, words[1]))
            found[words[1]] = (words[2], words[3], words[4])
        else:
            raise BlockError("supply listing %s: line %d cannot be read: %r" % (path, number, " ".join(words)))
    if len(lines[-1]) != 2 or not lines[-1][1].isdigit():
        raise BlockError("supply listing %s: end line cannot be read: %r" % (path, " ".join(lines[-1])))
    if int(lines[-1][1]) != len(found):
        raise BlockError("supply listing %s ends with a count of %s but lists %d instances"
                         % (path, lines[-1][1], len(found)))
    for net, kind in SUPPLIES.items():
        if nets.get(net) != kind:
            raise BlockError("supply listing %s has no %s net %s" % (path, kind, net))
    if not found:
        raise BlockError("supply listing %s lists no Etlay instance" % path)
    return nets, found


def differences(rtl, final, listing):
    """Return one message for each difference, and the counts of each Etlay cell."""
    messages = []
    etlay = {instance: cell for instance, cell in final.items() if cell.startswith(PREFIX)}

    # instances of the Verilog
    for instance, cell in sorted(rtl.items()):
        if instance not in final:
            messages.append("%s %s is missing from the final netlist" % (cell, instance))
        elif final[instance] != cell:
            messages.append("%s %s is %s in the final netlist" % (cell, instance, final[instance]))

    # instances the flow added
    for instance, cell in sorted(etlay.items()):
        if instance not in rtl:
            messages.append("%s %s of the final netlist is not in the block Verilog" % (cell, instance))

    # supplies in the database
    connected = Counter()
    for instance, cell in sorted(etlay.items()):
        if instance not in listing:
            messages.append("%s %s is missing from the supply listing" % (cell, instance))
            continue
        master, vdd, vss = listing[instance]
        if master != cell:
            messages.append("%s %s is %s in the database" % (cell, instance, master))
        elif (vdd, vss) != tuple(SUPPLIES):
            messages.append("%s %s has VDD on %s and VSS on %s, not on VDD and VSS" % (cell, instance, vdd, vss))
        else:
            connected[cell] += 1
    for instance, (master, _, _) in sorted(listing.items()):
        if instance not in etlay:
            messages.append("%s %s of the database is not an Etlay instance of the final netlist" % (master, instance))

    written, kept = Counter(rtl.values()), Counter(etlay.values())
    counts = [(cell, written[cell], kept[cell], connected[cell]) for cell in sorted(written | kept)]
    return messages, counts


def check(verilog, final, listing):
    """Return the differences and counts, or raise BlockError where a file cannot be read."""
    rtl = rtl_instances(verilog)
    netlist = netlist_instances(final)
    _, instances = supplies(listing)
    return differences(rtl, netlist, instances)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count the Etlay instances of the routed block.")
    parser.add_argument("verilog", help="the block's own Verilog")
    parser.add_argument("final", help="the flow's final netlist")
    parser.add_argument("supplies", help="the listing of etlay/block_supplies.tcl")
    args = parser.parse_args(argv)
    print("block: counting Etlay instances of %s in %s and %s" % (args.verilog, args.final, args.supplies))
    try:
        messages, counts = check(args.verilog, args.final, args.supplies)
    except BlockError as error:
        print("block: error: %s" % error, file=sys.stderr)
        return 1
    for cell, written, kept, connected in counts:
        print("block: %s: %d in the Verilog, %d in the final netlist, %d with VDD and VSS"
              % (cell, written, kept, connected))
    for message in messages:
        print("block: error: %s" % message, file=sys.stderr)
    if messages:
        print("block: FAIL, %d differences" % len(messages))
        return 1
    print("block: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
