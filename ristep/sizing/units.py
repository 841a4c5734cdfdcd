"""Quantities with units in the design file, such as "1.5 V" or "200 fF"."""

import re

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6, "G": 1e9}
UNITS = ("V", "A", "F", "Ohm", "s", "Hz", "m", "W", "S/s", "%")
QUANTITY = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([a-zA-Z%/]*)\s*$")


class UnitError(ValueError):
    pass


def parse(text, unit: str) -> float:
    """Value in SI units of a quantity that must carry `unit` (with an optional prefix)."""
    if unit not in UNITS:
        raise UnitError(f"unit {unit!r} is not one the engine knows")
    if not isinstance(text, str):
        raise UnitError(f"{text!r} has no unit (expected {unit})")
    match = QUANTITY.match(text)
    if match is None:
        raise UnitError(f"{text!r} is not a number with a unit")
    number, written = match.groups()
    if unit == "%":
        if written != "%":
            raise UnitError(f"{text!r} should be in %")
        return float(number)
    # a bare "m" is metres, so a prefix needs the unit after it
    if not written.endswith(unit):
        raise UnitError(f"{text!r} is not in {unit}")
    prefix = written[: -len(unit)]
    if prefix not in PREFIXES:
        raise UnitError(f"{text!r} has an unknown prefix {prefix!r}")
    return float(number) * PREFIXES[prefix]
