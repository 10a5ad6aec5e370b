"""Rule table."""

import json
import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"
DECK = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# layout grid
grid = 0.005

# Activ
Act_a = 0.15
Act_b = 0.21
Act_c = 0.23
Act_d = 0.122

# GatPoly
Gat_a = 0.13
Gat_b = 0.18
Gat_c = 0.18
Gat_d = 0.07
Gat_e = 0.09

# Cont
Cnt_a = 0.16
Cnt_b = 0.18
Cnt_c = 0.07
Cnt_d = 0.07
Cnt_e = 0.14
Cnt_f = 0.11
Cnt_g1 = 0.09
Cnt_g2 = 0.09

# Metal1
M1_a = 0.16
M1_b = 0.18
M1_c1 = 0.05
M1_d = 0.09

# Via1 and Metal2
V1_a = 0.19
V1_b = 0.22
V1_c = 0.01
V1_c1 = 0.05
Mn_a = 0.2
Mn_b = 0.21
Mn_c = 0.005
Mn_d = 0.144

# pSD
pSD_c = 0.18
pSD_c1 = 0.03
pSD_d = 0.18
pSD_d1 = 0.03
pSD_i = 0.3
pSD_j = 0.3

# NWell
NW_c = 0.31
NW_d = 0.31
NW_e = 0.24
NW_f = 0.24

_RULE_NAME = re.compile(r"^(grid|[A-Za-z][A-Za-z0-9]*_[a-z0-9][a-z0-9_]*)$")


class DeckError(Exception):
    pass


def table():
    """Return every rule of this module by its kit name."""
    return {name: value for name, value in globals().items()
            if _RULE_NAME.match(name) and isinstance(value, (int, float))}


def kit_root(kit=KIT, pdk_root=None):
    """Return the kit's folder under PDK_ROOT, or raise DeckError."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set, so the kit %s cannot be found" % kit)
    path = Path(root) / kit
    if not path.is_dir():
        raise DeckError("kit %s is not installed under %s" % (kit, root))
    return path


def read_deck(path):
    """Read the drc_rules table of a kit DRC deck file."""
    path = Path(path)
    if not path.is_file():
        raise DeckError("rule deck %s does not exist" % path)
    try:
        data = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise DeckError("rule deck %s cannot be parsed: %s" % (path, error))
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict):
        raise DeckError("rule deck %s has no drc_rules table" % path)
    return rules


def compare(ours, deck):
    """List every entry of ours that the deck lacks or gives another value."""
    faults = []
    for name, value in sorted(ours.items()):
        if name not in deck:
            faults.append("%s: not in the kit deck" % name)
        elif not isinstance(deck[name], (int, float)) or abs(deck[name] - value) > 1e-9:
            faults.append("%s: %r here, %r in the kit deck" % (name, value, deck[name]))
    return faults


def check(kit=KIT, pdk_root=None, ours=None):
    """Compare the rule table with the kit deck; raise DeckError on any fault."""
    deck = read_deck(kit_root(kit, pdk_root) / DECK)
    faults = compare(table() if ours is None else ours, deck)
    if faults:
        raise DeckError("rule table differs from the kit deck:\n  " + "\n  ".join(faults))
    return True
