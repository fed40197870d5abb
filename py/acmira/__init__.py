"""Acmira Python package (one concern a module)."""
