# ==============================================================================
# units.py: SPICE numbers with their scale suffixes
# ==============================================================================

import re

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", re.IGNORECASE)


def spice_number(text):
    """A SPICE number such as 4.5f, 1meg or 2e-3; letters after the scale are units."""
    match = NUMBER.fullmatch(text.strip())
    if match is None:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
