"""Benches that signoff runs on the extracted cells."""
