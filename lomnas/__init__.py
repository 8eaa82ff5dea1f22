"""gm/ID sizing of noise-cancelling LNAs on IHP SG13G2."""

__version__ = "0.1.0"
