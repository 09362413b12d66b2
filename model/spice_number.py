"""SPICE numbers with their scale suffixes (4.5e-16, 12f, 3meg)."""

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """Value of text; a unit or other letters after the suffix are refused,
    so a garbled value never reads as a plain number."""
    low = text.strip().lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if low.endswith(suffix):
            try:
                return float(low[:-len(suffix)]) * SCALE[suffix]
            except ValueError:
                break
    try:
        return float(low)
    except ValueError:
        raise ValueError("not a SPICE number: %r" % text) from None
