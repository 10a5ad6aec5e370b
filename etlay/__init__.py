"""Etlay delay cells for IHP SG13G2."""
