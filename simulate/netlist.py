import re
from decimal import Decimal

# An .include line, its path bare or in quotes
INCLUDE = re.compile(r"^\.include\s+(?P<quote>[\"']?)(?P<path>.+?)(?P=quote)\s*$", re.IGNORECASE)
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.IGNORECASE)
SCALE = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9, "t": 12}


def spice_number(text):
    """A SPICE number with its scale suffix and any unit letters after it, as a float."""
    # The scale is applied in decimal, so that 3.67m reads as exactly the float 3.67e-3.
    found = NUMBER.fullmatch(text)
    if not found:
        raise ValueError(text)
    exponent = SCALE[found.group(2).lower()] if found.group(2) else 0
    return float(Decimal(found.group(1)).scaleb(exponent))
