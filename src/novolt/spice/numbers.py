"""SPICE numbers with their scale suffixes, the one reader of them in the package."""

import re

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)", re.I)
SCALES = {
    None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}


def spice_number(text, unit=""):
    """The value of a number such as 0.062f, 81.0n or 1meg. With unit, the letters after the scale must be that unit."""
    match = NUMBER.fullmatch(str(text).strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    if unit and match[3].lower() != unit.lower():
        raise ValueError(f"{text!r} is not a number of {unit}")
    suffix = match[2].lower() if match[2] else None
    return float(match[1]) * SCALES[suffix]
