"""Upset-tolerant trim-register cells and macros for IHP SG13G2."""

__version__ = "0.1.0"
