"""Zith: NCL threshold gates and dual-rail helper cells for IHP SG13G2."""
