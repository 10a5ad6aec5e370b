"""Row template and literal tests."""

import ast
from collections import Counter

import pytest

from etlay import template


def numbers(tree):
    """Every numeric literal of a module, with a leading minus taken as its sign."""
    signed = []
    negated = set()
    for node in ast.walk(tree):
        if (isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub)
                and isinstance(node.operand, ast.Constant)):
            negated.add(id(node.operand))
            signed.append(-node.operand.value)
        elif (isinstance(node, ast.Constant) and type(node.value) in (int, float)
                and id(node) not in negated):
            signed.append(node.value)
    return signed


def device_sizes(tree):
    """Literal nodes inside the DELAY_*, OUTPUT_* and SIZING tables."""
    nodes = set()
    for node in tree.body:
        if not isinstance(node, ast.Assign):
            continue
        names = [target.id for target in node.targets if isinstance(target, ast.Name)]
        if any(name.startswith(("DELAY_", "OUTPUT_", "SIZING")) for name in names):
            nodes.update(id(inner) for inner in ast.walk(node.value)
                         if isinstance(inner, ast.Constant))
    return nodes


def test_template_numbers_are_unique(root):
    tree = ast.parse((root / "etlay" / "template.py").read_text())
    repeated = {value: count for value, count in Counter(numbers(tree)).items() if count > 1}
    assert not repeated, "template.py repeats %s" % repeated


def test_row_height_is_whole_tracks():
    tracks = template.ROW_HEIGHT / template.TRACK_PITCH
    assert abs(tracks - round(tracks)) < 1e-9, "row height is %.3f track pitches" % tracks


@pytest.mark.parametrize("module", ["etlay/cells/dly.py", "etlay/primitives.py"])
def test_no_rule_value_as_literal(root, rule_constants, module):
    """Fail on a float literal equal to a rules.py value unless it is a DELAY_*/OUTPUT_*/SIZING size."""
    tree = ast.parse((root / module).read_text())
    allowed = device_sizes(tree)
    values = set(rule_constants.values())
    found = []
    for node in ast.walk(tree):
        if (isinstance(node, ast.Constant) and type(node.value) is float and id(node) not in allowed
                and any(abs(node.value - value) < 1e-9 for value in values)):
            found.append("line %d: %r" % (node.lineno, node.value))
    assert not found, "%s writes rule values as literals: %s" % (module, ", ".join(found))
