"""Layout primitives for the IHP SG13G2 thick-oxide devices."""

__version__ = "0.1.0"
