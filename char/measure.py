# Crossings, edges and charges

import math
from bisect import bisect_left, bisect_right

RISE, FALL = "rise", "fall"

# Slew thresholds of the library, as shares of the swing
SLEW_LOWER, SLEW_UPPER = 0.2, 0.8


class MeasureError(Exception):
    pass


def crossing(time, values, level, sense, after=0.0, before=math.inf):
    # Find the first time in [after, before] at which the wave crosses level going up (rise) or down (fall)
    if sense not in (RISE, FALL):
        raise MeasureError(f"no such sense {sense!r}")
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError("a wave needs two or more points and one value a point")
    for k in range(1, len(time)):
        if time[k] < after:
            continue
        low, high = values[k - 1], values[k]
        up = low < level <= high
        down = low > level >= high
        if (sense == RISE and up) or (sense == FALL and down):
            at = time[k - 1] + (level - low) / (high - low) * (time[k] - time[k - 1])
            if at < after:
                continue
            if at > before:
                break
            return at
        if time[k] > before:
            break
    raise MeasureError(f"no {sense} through {level:.4g} between {after:.4g} s and {before:.4g} s")


def delay(time, source, target, source_level, target_level, source_sense, target_sense, after=0.0, before=math.inf):
    # Time from the source's crossing to the target's first crossing in the window
    # Search the target from the window's start, so that an output leading the input's midpoint gives a negative delay.
    start = crossing(time, source, source_level, source_sense, after, before)
    end = crossing(time, target, target_level, target_sense, after, before)
    return end - start, start


def transition(time, values, low, high, sense, after=0.0, before=math.inf):
    # Time between the lower and upper slew thresholds of a swing from low to high
    if high <= low:
        raise MeasureError(f"a swing from {low:.4g} to {high:.4g} V has no height")
    lower = low + SLEW_LOWER * (high - low)
    upper = low + SLEW_UPPER * (high - low)
    if sense == RISE:
        first = crossing(time, values, lower, RISE, after, before)
        return crossing(time, values, upper, RISE, first, before) - first
    first = crossing(time, values, upper, FALL, after, before)
    return crossing(time, values, lower, FALL, first, before) - first


def index_at(time, when):
    # Index of the last point at or before a time; ngspice may stop a rounding short of its end time
    slack = 1e-6 * (time[-1] - time[0])
    if time[-1] < when <= time[-1] + slack:
        return len(time) - 1
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"{when:.4g} s is outside the wave, {time[0]:.4g} to {time[-1]:.4g} s")
    return bisect_right(time, when) - 1


def value_at(time, values, when):
    k = index_at(time, when)
    if k == len(time) - 1:
        return values[k]
    share = (when - time[k]) / (time[k + 1] - time[k])
    return values[k] + share * (values[k + 1] - values[k])


def integral(time, values, start, stop, offset=0.0):
    # Integrate a wave less an offset from start to stop by trapezoids
    if len(time) != len(values):
        raise MeasureError(f"a wave of {len(time)} times has {len(values)} values")
    if stop <= start:
        raise MeasureError(f"a window from {start:.4g} to {stop:.4g} s is empty")
    first, last = bisect_right(time, start), bisect_left(time, stop)
    points = [start, *time[first:last], stop]
    levels = [value_at(time, values, start) - offset, *(value - offset for value in values[first:last]),
              value_at(time, values, stop) - offset]
    return sum((levels[k] + levels[k - 1]) / 2 * (points[k] - points[k - 1]) for k in range(1, len(points)))


def charge(time, current, start, stop):
    # Integrate a current from start to stop, less its standing value at stop
    if stop <= start:
        raise MeasureError(f"a window from {start:.4g} to {stop:.4g} s is empty")
    return integral(time, current, start, stop, offset=value_at(time, current, stop))


def mean(time, values, start, stop):
    # Average a wave over a window
    return integral(time, values, start, stop) / (stop - start)


def settled(time, values, level, tolerance, when):
    # Whether the wave sits within tolerance of a level at a time
    return abs(value_at(time, values, when) - level) <= tolerance


def greatest(values):
    # The greatest value of a table and its place, first place on a tie
    found = None
    for place, value in values:
        if not math.isfinite(value):
            raise MeasureError(f"{value} at {place} is no figure")
        if found is None or value > found[1]:
            found = (place, value)
    if found is None:
        raise MeasureError("no values to pick from")
    return found


def least(values):
    # The least value of a table and its place, first place on a tie
    found = None
    for place, value in values:
        if not math.isfinite(value):
            raise MeasureError(f"{value} at {place} is no figure")
        if found is None or value < found[1]:
            found = (place, value)
    if found is None:
        raise MeasureError("no values to pick from")
    return found


def bisect(converts, low, high, resolution):
    # Lowest level at which converts() holds, to a resolution, between low and high
    if high <= low or resolution <= 0:
        raise MeasureError(f"no search from {low:.4g} to {high:.4g} in steps of {resolution:.4g}")
    steps = round((high - low) / resolution)
    if not math.isclose(steps * resolution, high - low, abs_tol=resolution * 1e-6):
        raise MeasureError(f"{high - low:.4g} is no whole number of {resolution:.4g} steps")
    trials = []

    def trial(step):
        level = round(low + step * resolution, 9)
        result = converts(level)
        if not isinstance(result, bool):
            raise MeasureError(f"a trial at {level:.4g} decided nothing")
        trials.append((level, result))
        return result

    # Check the ends first: a cell that fails at the top has no figure, one that converts at the bottom is below the range
    if not trial(steps):
        raise MeasureError(f"does not convert at the top of the range, {high:.4g}")
    if trial(0):
        return low, trials, True

    # Halve the gap between a failing and a converting step
    failing, converting = 0, steps
    while converting - failing > 1:
        middle = (failing + converting) // 2
        if trial(middle):
            converting = middle
        else:
            failing = middle
    return round(low + converting * resolution, 9), trials, False
