"""Layout primitives and a pulse-frequency-modulation pixel on IHP SG13G2."""

from .build import build

__all__ = ["build"]
