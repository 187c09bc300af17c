"""Measurements on the himslope testbench results."""

__version__ = "0.1.0"
