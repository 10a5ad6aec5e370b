"""Delay family tests."""

import pytest

from etlay.cells import dly


def test_parse_accepts_built_pair():
    assert dly.parse("2", "1") == ("2", "1")


def test_parse_rejects_garbled_stages():
    with pytest.raises(ValueError, match="stages"):
        dly.parse("two", "1")


def test_parse_rejects_zero_drive():
    with pytest.raises(ValueError, match="drive"):
        dly.parse("2", "0")


def test_parse_rejects_pair_not_drawn():
    with pytest.raises(ValueError, match="not drawn yet"):
        dly.parse("4", "1")
