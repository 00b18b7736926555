# ------------------------------------------------------------------
# pair.py   matched differential pair with end dummies
# ------------------------------------------------------------------
from .devices import DeviceError

# A unit is two fingers around one drain strip, with sources on both sides
UNIT_FINGERS = 2

PATTERNS = ("interdigitated", "centroid")


class PatternError(ValueError):
    pass


def units(fingers):
    """Units of one device of FINGERS fingers."""
    if isinstance(fingers, bool) or not isinstance(fingers, int):
        raise DeviceError(f"finger count {fingers!r} is not a whole number")
    if fingers < UNIT_FINGERS or fingers % UNIT_FINGERS:
        raise PatternError(f"a pair device needs a positive, even finger count, got {fingers}")
    return fingers // UNIT_FINGERS


def pattern(name, fingers):
    """Order of the units of devices a and b along the row.

    interdigitated is abab..., centroid is abba repeated, which puts both
    devices' centroids at the middle of the row.
    """
    if name not in PATTERNS:
        raise PatternError(f"unknown pattern {name!r}; known: {', '.join(PATTERNS)}")
    count = units(fingers)
    if name == "interdigitated":
        return ["a", "b"] * count
    if count % 2:
        raise PatternError(f"common centroid needs a multiple of {2 * UNIT_FINGERS} fingers "
                           f"per device, got {fingers}")
    return ["a", "b", "b", "a"] * (count // 2)
