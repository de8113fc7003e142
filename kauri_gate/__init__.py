"""Sizing tool of the kauri-gate self-gating harvester front end."""

__version__ = "0.1.0"
