"""Worst-case picks over runs."""


def largest_magnitude(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick from")
    return max(values, key=abs)


def largest(values):
    values = list(values)
    if not values:
        raise ValueError("no values to pick from")
    return max(values)
