"""Sizing tool for nanopower analog on SKY130."""

__version__ = "0.1.0"
