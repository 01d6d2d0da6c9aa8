# Smoothness of power tables in slew

import math

# Judge a pair of neighbouring figures only where the larger is at least this share of its arc's greatest energy
SHARE = 0.05

# Crowbar current makes energy climb steeply toward slow edges: the isolation slice's enable stage at the fast
# corner grows 3.5 times from 0.3 to 1 ns. A step between neighbouring slews is judged past this factor.
FACTOR = 4.0


class SmoothError(Exception):
    pass


def rough(values, slews, floor):
    # Find the first pair of neighbouring slews at one load whose figures change sign or part by more than the factor
    if len(slews) < 2 or slews[0] <= 0 or any(later <= earlier for earlier, later in zip(slews, slews[1:])):
        raise SmoothError(f"slews {slews} do not rise from above zero")
    if len(values) != len(slews) or not values[0] or any(len(row) != len(values[0]) for row in values):
        raise SmoothError(f"a table of {len(values)} rows for {len(slews)} slews, or of ragged rows")
    for row in values:
        for value in row:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SmoothError(f"{value!r} is no figure")
    for j in range(len(values[0])):
        for i in range(len(slews) - 1):
            first, second = values[i][j], values[i + 1][j]
            larger, smaller = max(abs(first), abs(second)), min(abs(first), abs(second))
            if larger < floor:
                continue
            where = f"at load {j + 1}, slews {slews[i]:.3g} and {slews[i + 1]:.3g} give {first:.4g} and {second:.4g}"
            if first * second < 0:
                return f"{where}, which change sign"
            if smaller * FACTOR < larger:
                return f"{where}, which part by more than {FACTOR:g} times"
    return None
