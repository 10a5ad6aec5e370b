"""Row template and literal tests."""

import ast
from collections import Counter

import pytest

from etlay import rules, template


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


def test_pin_bar_spans_a_track_pitch_of_via_centres():
    """A bar this wide lands a Via1 under some track whatever its offset on the layout grid."""
    long_side = rules.V1_a + 2 * rules.V1_c1
    assert template.PIN_BAR_WIDTH - long_side >= template.METAL2_PITCH - rules.grid - 1e-9
    assert template.PIN_BAR_HEIGHT >= long_side - 1e-9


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
