"""Layout primitives"""

from bagstrand.primitives.matched import mirror, pair
from bagstrand.primitives.mos import mos
from bagstrand.primitives.parameters import ParameterError
from bagstrand.primitives.resistor import resistor
from bagstrand.primitives.ring import guard_ring

__all__ = ["ParameterError", "guard_ring", "mirror", "mos", "pair", "resistor"]
