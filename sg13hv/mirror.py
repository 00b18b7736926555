# ------------------------------------------------------------------
# mirror.py   cascoded current mirror with a whole-number ratio
# ------------------------------------------------------------------
MAX_RATIO = 8


class RatioError(ValueError):
    pass


def check_ratio(ratio):
    if isinstance(ratio, bool) or not isinstance(ratio, int):
        raise RatioError(f"mirror ratio {ratio!r} is not a whole number")
    if not 1 <= ratio <= MAX_RATIO:
        raise RatioError(f"mirror ratio {ratio} is outside 1 to {MAX_RATIO}")
    return ratio


def reference_units(ratio):
    """Units of the reference device for a 1:RATIO mirror.

    A row is symmetric about its middle only if at most one device has an
    odd unit count, so an odd ratio takes two reference units.
    """
    return 1 if check_ratio(ratio) % 2 == 0 else 2


def pattern(ratio):
    """Order of reference (a) and output (b) units along a row, symmetric."""
    reference = reference_units(ratio)
    if reference == 1:
        side = ["b"] * (ratio // 2)
        return side + ["a"] + side
    half = ["b"] * ((ratio + 1) // 2) + ["a"] + ["b"] * (ratio // 2)
    return half + half[::-1]
