# ==============================================================================
# units.py   SPICE-style engineering values
# ==============================================================================

import re

SCALE = {
    "f":   1e-15,
    "p":   1e-12,
    "n":   1e-9,
    "u":   1e-6,
    "m":   1e-3,
    "":    1.0,
    "k":   1e3,
    "meg": 1e6,
    "g":   1e9,
    "t":   1e12,
}

NUMBER = re.compile(r"^\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt]?)\s*$", re.IGNORECASE)


def parse(value):
    """Return the float of a number or of a string such as '0.13u'."""
    if isinstance(value, bool):
        raise ValueError(f"{value!r} is not a number")
    if isinstance(value, (int, float)):
        return float(value)
    if not isinstance(value, str):
        raise ValueError(f"{value!r} is not a number")
    match = NUMBER.match(value)
    if match is None:
        raise ValueError(f"{value!r} is not a number with a SPICE suffix (f p n u m k meg g t)")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def spice(value, unit=""):
    """Write a float as a short SPICE value, '5u' for 5e-6."""
    if value == 0:
        return "0"
    for suffix, scale in (("t", 1e12), ("g", 1e9), ("meg", 1e6), ("k", 1e3), ("", 1.0),
                          ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(value) >= scale * 0.999999:
            text = f"{value / scale:.6g}"
            return f"{text}{suffix}{unit}"
    return f"{value:.6g}{unit}"


def parse_with_unit(value):
    """Like parse, but a bare number such as '0.13' is refused as ambiguous.

    '0.13u', '130n' and '1.3e-7' are the same length.
    """
    if not isinstance(value, str):
        raise ValueError(f"{value!r} is not a number with a unit")
    match = NUMBER.match(value)
    if match is None:
        raise ValueError(f"{value!r} is not a number with a SPICE suffix (f p n u m k meg g t)")
    if not match.group(2) and "e" not in match.group(1).lower():
        raise ValueError(f"{value!r} has no unit; write 0.13u, 130n or 1.3e-7")
    return parse(value)
