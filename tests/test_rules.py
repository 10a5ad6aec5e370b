"""Rule table tests."""

import pytest

from etlay import rules
from etlay.rules import DeckError

GRID_STEP = 0.005


@pytest.fixture
def fake_kit(tmp_path):
    """A PDK_ROOT that holds the kit's folders but no deck file."""
    deck = tmp_path / rules.KIT / rules.DECK
    deck.parent.mkdir(parents=True)
    return tmp_path, deck


def test_table_matches_deck():
    assert rules.check() is True


def test_table_holds_every_rule(rule_constants):
    missing = sorted(set(rule_constants) - set(rules.table()))
    assert not missing, "table() lacks %s" % ", ".join(missing)


@pytest.mark.parametrize("step", [GRID_STEP, -GRID_STEP], ids=["up", "down"])
def test_value_off_by_one_grid_step_fails(step):
    ours = dict(rules.table())
    ours["M1_b"] = round(ours["M1_b"] + step, 6)
    with pytest.raises(DeckError, match=r"M1_b: %r here, 0.18 in the kit deck" % ours["M1_b"]):
        rules.check(ours=ours)


def test_entry_missing_from_deck_fails():
    ours = dict(rules.table(), Etl_a=0.1)
    with pytest.raises(DeckError, match="Etl_a: not in the kit deck"):
        rules.check(ours=ours)


def test_missing_deck_file_fails(fake_kit):
    pdk_root, _ = fake_kit
    with pytest.raises(DeckError, match="does not exist"):
        rules.check(pdk_root=str(pdk_root))


def test_garbled_deck_fails(fake_kit):
    pdk_root, deck = fake_kit
    deck.write_text('{"drc_rules": {"M1_b": 0.18,')
    with pytest.raises(DeckError, match="cannot be parsed"):
        rules.check(pdk_root=str(pdk_root))


def test_deck_without_rule_table_fails(fake_kit):
    pdk_root, deck = fake_kit
    deck.write_text('{"rules": {"M1_b": 0.18}}')
    with pytest.raises(DeckError, match="no drc_rules table"):
        rules.check(pdk_root=str(pdk_root))


def test_kit_not_installed_fails():
    with pytest.raises(DeckError, match="kit nokit is not installed"):
        rules.check(kit="nokit")


def test_pdk_root_unset_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(DeckError, match="PDK_ROOT is not set"):
        rules.check()
