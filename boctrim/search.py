"""Threshold search by charge bisection."""


class SearchError(ValueError):
    pass


def _narrow(trips, low, high, resolution):
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if trips(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def _check(low, high, resolution):
    if not resolution > 0 or not high > low or low < 0:
        raise SearchError(f"bad bracket {low}..{high} or resolution {resolution}")


def bisect_threshold(trips, low, high, resolution):
    """The least charge that trips the discriminator, to within resolution.

    trips(charge) is True when a pulse of that charge gives a hit. The bracket must hold the
    crossing: no hit at low, a hit at high.
    """
    _check(low, high, resolution)
    if trips(low):
        raise SearchError(f"hit already at {low}: the threshold is below the bracket")
    if not trips(high):
        raise SearchError(f"no hit at {high}: the threshold is above the bracket")
    return _narrow(trips, low, high, resolution)


def bisect_crossing(side, guess, span, resolution, lowest, highest):
    """The crossing of a monotonic test, by widening a bracket around a guess and halving it.

    side(x) is -1 below the crossing and 1 above it, or 0 where x is known to lie at the crossing
    within the resolution. No point is tested twice.
    """
    if not (resolution > 0 and span > 0 and lowest <= guess <= highest):
        raise SearchError(f"bad guess {guess} in {lowest}..{highest}, span {span} or resolution {resolution}")
    low, high = max(guess - span, lowest), min(guess + span, highest)
    high_known = False
    step = span
    while (found := side(low)) > 0:
        if low == lowest:
            raise SearchError(f"the crossing lies at or below {lowest}")
        step *= 2
        high, low, high_known = low, max(low - step, lowest), True
    if found == 0:
        return low
    step = span
    while not high_known and (found := side(high)) <= 0:
        if found == 0:
            return high
        if high == highest:
            raise SearchError(f"no crossing up to {highest}")
        step *= 2
        low, high = high, min(high + step, highest)
    while high - low > resolution:
        middle = 0.5 * (low + high)
        found = side(middle)
        if found == 0:
            return middle
        if found > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def widen_and_bisect(trips, guess, span, resolution, limit):
    """Bisect around a guess, doubling the step outwards until the bracket holds the crossing."""
    return bisect_crossing(lambda charge: 1 if trips(charge) else -1, guess, span, resolution, 0.0, limit)
