"""Parameter checks"""

from bagstrand.shapes import nm


class ParameterError(ValueError):
    """A primitive parameter is out of its range"""


def check_length(name, value, least, tech, most=None, limit=""):
    """A length in um on the kit's grid within [least, most]"""
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ParameterError(f"{name} = {value!r} is not a length in um")
    if nm(value) < nm(least):
        raise ParameterError(f"{name} = {value:g} um is below the kit's minimum of {least:g} um{limit}")
    if most is not None and nm(value) > nm(most):
        raise ParameterError(f"{name} = {value:g} um is above the maximum of {most:g} um{limit}")
    if nm(value) % nm(tech.grid):
        raise ParameterError(f"{name} = {value:g} um is off the {tech.grid} um grid")
