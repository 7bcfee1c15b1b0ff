"""Sizing of the amplifier: gm/ID tables and budgets."""
