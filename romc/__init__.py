"""Arisegrom ROM compiler."""
