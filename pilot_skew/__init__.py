"""Joint delay and leakage statistics for standard cells."""

__version__ = "0.1.0"
