# ---------------------------------------------------------------------
# worst.py    worst-corner pick over a corner table
# ---------------------------------------------------------------------
"""A min-limit row is worst at its lowest value, a max-limit row at its
highest; ties go to the first corner name in sorted order."""

from __future__ import annotations

import math
from numbers import Real
from typing import Mapping

from jonvel.rawio import ResultError

LIMITS = ("min", "max")


def worst_corner(values: Mapping[str, float], limit: str) -> tuple[str, float]:
    """(corner, value) of the worst corner for a 'min' or a 'max' limit row."""
    if limit not in LIMITS:
        raise ResultError(f"limit {limit!r}, expected 'min' or 'max'")
    if not values:
        raise ResultError("no corners to pick from")
    for corner, v in values.items():
        if isinstance(v, bool) or not isinstance(v, Real) or not math.isfinite(v):
            raise ResultError(f"corner {corner!r}: value {v!r} is not a finite number")
    pick = min if limit == "min" else max
    worst = pick(float(v) for v in values.values())
    tied = sorted((c for c, v in values.items() if float(v) == worst), key=str)
    return tied[0], worst
