import math
import re

SCALES = {
    "t": 1e12,
    "g": 1e9,
    "meg": 1e6,
    "k": 1e3,
    "mil": 25.4e-6,
    "m": 1e-3,
    "u": 1e-6,
    "n": 1e-9,
    "p": 1e-12,
    "f": 1e-15,
    "a": 1e-18,
}

# Unit letters after the scale (1nA, 10pF) are refused on purpose: a figure
# printed by one of our decks never carries them, so they point to a garbled line.
NUMBER = re.compile(
    r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?"
)


def parse(text):
    """Return the float that a SPICE number such as 1.5e-9, 100p or 1meg stands for."""
    word = text.strip().lower()
    match = NUMBER.fullmatch(word)
    if match is None:
        raise ValueError(f"not a SPICE number: {text!r}")

    mantissa, scale = match.groups()
    value = float(mantissa) * SCALES.get(scale, 1.0)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value
