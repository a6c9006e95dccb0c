"""amapump: sizing tool and array compiler for switched-capacitor pumps."""

__version__ = "0.1.0"
