import math

BAD = ("max", "min")


def worst(pairs, bad):
    if bad not in BAD:
        raise ValueError(f"bad must be one of {BAD}, not {bad}")
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no values to pick from")
    for label, value in pairs:
        if value is None or math.isnan(value):
            raise ValueError(f"{label} has no value")
    pick = max if bad == "max" else min
    return pick(pairs, key=lambda pair: pair[1])
