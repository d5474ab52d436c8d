"""CEDAR: custom cells for IHP SG13G2 (layout generator, sign-off flow, characterisation)."""

__version__ = "0.1.0"
