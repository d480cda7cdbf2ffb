from chrsize import pdk


class SolveError(pdk.KitError):
    pass


def settle(step, start, what, tolerance=1e-7, count=80):
    value = start
    for _ in range(count):
        following = step(value)
        if abs(following - value) < tolerance:
            return following
        value = following
    raise SolveError(f"{what} did not settle in {count} steps")


def bisect(function, low, high, what, count=80, tolerance=1e-9):
    low_value, high_value = function(low), function(high)
    if low_value * high_value > 0:
        raise SolveError(f"{what}: no solution between {low:.4g} and {high:.4g}")
    for _ in range(count):
        if abs(high - low) <= tolerance * (abs(low) + abs(high)):
            break
        middle = 0.5 * (low + high)
        value = function(middle)
        if (value > 0) == (low_value > 0):
            low, low_value = middle, value
        else:
            high = middle
    return 0.5 * (low + high)
