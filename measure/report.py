"""Picking the worst sample, and printing figures for the sign-off tool and reading them back."""

import math
import numbers
import re
from pathlib import Path

from .errors import MeasureError


def worst(values, mode):
    """(name, value) of the least (mode "min") or greatest ("max") of values, a dict
    sample name -> number. The first one wins a tie."""
    if mode not in ("min", "max"):
        raise MeasureError(f"mode is {mode!r}, expected 'min' or 'max'")
    if not values:
        raise MeasureError("no values to pick the worst from")
    numbers = {}
    for name, value in values.items():
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise MeasureError(f"sample {name}: {value!r} is not a number") from None
        if math.isnan(number):
            raise MeasureError(f"sample {name} is nan")
        numbers[name] = number
    pick = min if mode == "min" else max
    name = pick(numbers, key=numbers.__getitem__)
    return name, numbers[name]


def read_figures(path):
    """name -> value of every `name = value` line in a log that emit wrote."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from None
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise MeasureError(f"{path} holds no figure")
    return figures


def emit(name, value, digits=6):
    """Print `name = value` on one line, value to `digits` significant digits."""
    if not isinstance(name, str) or not name or any(c.isspace() or c == "=" for c in name):
        raise MeasureError(f"figure name {name!r} is empty or holds a space or '='")
    if not isinstance(value, numbers.Real) or isinstance(value, bool):
        raise MeasureError(f"{name}: {value!r} is not a real number")
    number = float(value)
    if not math.isfinite(number):
        raise MeasureError(f"{name}: value is {number}, not a finite number")
    print(f"{name} = {number:.{digits}g}", flush=True)
