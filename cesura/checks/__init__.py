"""Checks of built cells."""
