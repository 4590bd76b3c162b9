"""Liberty for IHP SG13G2 sequential cells from ngspice runs."""

__version__ = "0.1.0"
