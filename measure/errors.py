"""Errors raised by the measurement module, and the checks shared by its parts."""

import numpy as np


class MeasureError(Exception):
    """A figure cannot be measured from the data given."""


class NotSettledError(MeasureError):
    """A signal ends outside its settling band."""


def finite_array(values, what, dtype=float):
    """values as a numpy array (a scalar stays 0-d) with no nan or inf,
    else MeasureError naming `what`."""
    if dtype is float and np.iscomplexobj(values):
        raise MeasureError(f"{what}: complex where a real number is needed")
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what}: not numeric ({error})") from None
    if array.size == 0:
        raise MeasureError(f"{what}: no data")
    if not np.all(np.isfinite(array)):
        bad = int(np.flatnonzero(~np.isfinite(array.ravel()))[0])
        raise MeasureError(f"{what}: not finite at index {bad} ({array.ravel()[bad]})")
    return array


def finite_vector(values, what, dtype=float):
    """finite_array, and one-dimensional."""
    array = finite_array(values, what, dtype)
    if array.ndim != 1:
        raise MeasureError(f"{what}: expected one dimension, got shape {array.shape}")
    return array
