"""Layout primitives"""

from bagstrand.primitives.mos import ParameterError, mos

__all__ = ["ParameterError", "mos"]
