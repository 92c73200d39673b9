"""Matched analog layout on IHP SG13G2 and the nanoampere bias cell built from it."""

__version__ = "0.1.0"
