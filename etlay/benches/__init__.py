"""Benches that signoff runs on the extracted cells."""

from etlay.characterize.spice import child_seconds

__all__ = ["child_seconds"]
