# ----------------------------------------------------------------------
# nldm.py    NLDM tables, look-up and index grids
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from opal_ring.errors import OpalError


# ----------------------------------------------------------------------
# Axis helpers
# ----------------------------------------------------------------------

def _check_index(name: str, index) -> np.ndarray:
    index = np.asarray(index, dtype=float)
    if index.ndim != 1 or index.size < 2:
        raise OpalError(f"{name} index must be a list of at least 2 values, got shape {index.shape}")
    if not np.all(np.isfinite(index)):
        raise OpalError(f"{name} index holds a non-finite value")
    if np.any(np.diff(index) <= 0.0):
        raise OpalError(f"{name} index is not strictly increasing: {index.tolist()}")
    return index


def _interval(index: np.ndarray, at: float) -> tuple[int, float]:
    # Outside the index the end interval is kept and the fraction runs past 0 or 1, as OpenSTA extrapolates
    k = int(np.searchsorted(index, at, side="right")) - 1
    k = min(max(k, 0), index.size - 2)
    fraction = (at - index[k]) / (index[k + 1] - index[k])
    return k, fraction


def _outside(index: np.ndarray, at: float) -> bool:
    return bool(at < index[0] or at > index[-1])


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Table:
    slews: np.ndarray
    loads: np.ndarray
    values: np.ndarray

    def __post_init__(self):
        slews = _check_index("slew", self.slews)
        loads = _check_index("load", self.loads)
        values = np.asarray(self.values, dtype=float)
        if values.shape != (slews.size, loads.size):
            raise OpalError(f"table values have shape {values.shape}, "
                            f"expected {(slews.size, loads.size)} from the indexes")
        if not np.all(np.isfinite(values)):
            i, j = np.argwhere(~np.isfinite(values))[0]
            raise OpalError(f"table value ({i}, {j}) is not finite")
        object.__setattr__(self, "slews", slews)
        object.__setattr__(self, "loads", loads)
        object.__setattr__(self, "values", values)

    def lookup(self, slew: float, load: float) -> tuple[float, bool]:
        """Bilinear value at (slew, load) and whether either axis was extrapolated."""
        if not (math.isfinite(slew) and math.isfinite(load)):
            raise OpalError(f"table look-up at slew {slew} s, load {load} F is not finite")
        i, a = _interval(self.slews, slew)
        j, b = _interval(self.loads, load)
        corner = self.values
        value = ((1.0 - a) * (1.0 - b) * corner[i, j]
                 + a * (1.0 - b) * corner[i + 1, j]
                 + (1.0 - a) * b * corner[i, j + 1]
                 + a * b * corner[i + 1, j + 1])
        return float(value), _outside(self.slews, slew) or _outside(self.loads, load)


def table_from_points(slews, loads, points: dict[tuple[int, int], float]) -> Table:
    """Table from measured points keyed by (slew position, load position)."""
    slews = _check_index("slew", slews)
    loads = _check_index("load", loads)

    for key in points:
        if not (isinstance(key, tuple) and len(key) == 2):
            raise OpalError(f"NLDM point key {key!r} is not a (slew, load) position pair")
        i, j = key
        if not (0 <= i < slews.size and 0 <= j < loads.size):
            raise OpalError(f"NLDM point {key} lies outside the {slews.size} by {loads.size} grid")

    values = np.empty((slews.size, loads.size))
    for i in range(slews.size):
        for j in range(loads.size):
            where = f"({i}, {j}) at slew {slews[i] * 1e12:.4g} ps, load {loads[j] * 1e15:.4g} fF"
            if (i, j) not in points:
                raise OpalError(f"NLDM point {where} is missing")
            value = float(points[(i, j)])
            if not math.isfinite(value):
                raise OpalError(f"NLDM point {where} is not finite ({value})")
            values[i, j] = value

    return Table(slews, loads, values)


# ----------------------------------------------------------------------
# One-dimensional look-up and index grids
# ----------------------------------------------------------------------

def _curve(x: np.ndarray, y: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    x = _check_index("interpolation", x)
    y = np.asarray(y, dtype=float)
    if y.shape != x.shape:
        raise OpalError(f"interpolation has {x.size} positions but values of shape {y.shape}")
    if not np.all(np.isfinite(y)):
        raise OpalError("interpolation values hold a non-finite value")
    return x, y


def interpolate_1d(x: np.ndarray, y: np.ndarray, at: float) -> tuple[float, bool]:
    """Linear value at `at`, extrapolated from the end interval, and whether it was extrapolated."""
    x, y = _curve(x, y)
    if not math.isfinite(at):
        raise OpalError(f"interpolation point {at} is not finite")
    k, fraction = _interval(x, at)
    value = (1.0 - fraction) * y[k] + fraction * y[k + 1]
    return float(value), _outside(x, at)


def smooth_in_log(x: np.ndarray, y: np.ndarray, at: float) -> tuple[float, bool]:
    """Shape-preserving cubic in log x inside the points, linear in log x from the end interval outside.

    Switching capacitance rises along an S against log slew, where a straight line between points
    undershoots its shoulder by 2 %, so capacitance curves are read this way.
    """
    from scipy.interpolate import PchipInterpolator

    x, y = _curve(x, y)
    if not math.isfinite(at) or at <= 0.0 or x[0] <= 0.0:
        raise OpalError(f"log interpolation needs positive points, not {at} over {x[0]} to {x[-1]}")
    if _outside(x, at) or x.size < 3:
        return interpolate_1d(np.log(x), y, math.log(at))
    return float(PchipInterpolator(np.log(x), y)(math.log(at))), False


def geometric_index(first: float, last: float, count: int) -> np.ndarray:
    """Log-spaced index from `first` to `last` with both ends exact."""
    if not (math.isfinite(first) and math.isfinite(last)) or first <= 0.0:
        raise OpalError(f"geometric index from {first} to {last} needs finite, positive ends")
    if last <= first:
        raise OpalError(f"geometric index end {last} is not above its start {first}")
    if count < 2:
        raise OpalError(f"geometric index needs at least 2 points, got {count}")
    index = np.geomspace(first, last, count)
    index[0], index[-1] = first, last
    return index
