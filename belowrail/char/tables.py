"""NLDM grids: bilinear interpolation and the midpoint test that decides where an index gains a point.

A table is indexed by input transition (index_1) and output load (index_2), in SI; a timing check's
by constrained pin transition (index_1) and related pin transition (index_2), or by the constrained
pin's alone (Table1D). Inside the grid, interpolation is bilinear, as OpenSTA's table model does for
a 2-D table.
"""
from dataclasses import dataclass, field
import numpy as np

# refinement bound between grid points: 2% or 1 ps, whichever is larger
MIDPOINT_PCT = 2.0
MIDPOINT_ABS = 1e-12
# sg13g2_buf_2 at tt_0p60V_m40C needed a fourth pass over its 0.6 pF load range (rise_transition
# missed by 2.38% after three); every other group of the CI sample ends within three
MAX_PASSES = 4


@dataclass
class Table:
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray = field(repr=False)

    def __post_init__(self):
        self.index_1 = np.asarray(self.index_1, float)
        self.index_2 = np.asarray(self.index_2, float)
        self.values = np.asarray(self.values, float)
        if self.values.shape != (len(self.index_1), len(self.index_2)):
            raise ValueError(f"table values {self.values.shape} do not fit indices "
                             f"{len(self.index_1)}x{len(self.index_2)}")
        for index in (self.index_1, self.index_2):
            if len(index) > 1 and np.any(np.diff(index) <= 0):
                raise ValueError(f"index {index} is not strictly increasing")

    def __call__(self, x1, x2):
        return bilinear(self.index_1, self.index_2, self.values, x1, x2)


@dataclass
class Table1D:
    """A table of one variable, in SI: values[i] at index_1[i] (a min_pulse_width table of the kit)."""
    index_1: np.ndarray
    values: np.ndarray

    def __post_init__(self):
        self.index_1 = np.asarray(self.index_1, float)
        self.values = np.asarray(self.values, float)


def _bracket(index, x):
    if len(index) == 1:
        return 0, 0, 0.0
    position = int(np.clip(np.searchsorted(index, x, side="right") - 1, 0, len(index) - 2))
    low, high = index[position], index[position + 1]
    return position, position + 1, (x - low) / (high - low)


def bilinear(index_1, index_2, values, x1, x2):
    """Bilinear value at (x1, x2); outside the grid the end intervals are extended linearly."""
    i0, i1, t = _bracket(np.asarray(index_1, float), x1)
    j0, j1, u = _bracket(np.asarray(index_2, float), x2)
    v = np.asarray(values, float)
    return ((1 - t) * (1 - u) * v[i0, j0] + t * (1 - u) * v[i1, j0]
            + (1 - t) * u * v[i0, j1] + t * u * v[i1, j1])


def midpoints(index):
    index = np.asarray(index, float)
    return (index[:-1] + index[1:]) / 2


def midpoint_miss(predicted, simulated, pct=MIDPOINT_PCT, absolute=MIDPOINT_ABS):
    """True where interpolation misses the simulated value by more than pct or absolute, whichever is larger."""
    predicted = np.asarray(predicted, float)
    simulated = np.asarray(simulated, float)
    return np.abs(predicted - simulated) > np.maximum(pct / 100 * np.abs(simulated), absolute)


def refine(index, intervals):
    """The index with the midpoint of each listed interval added."""
    index = list(np.asarray(index, float))
    added = sorted({(index[k] + index[k + 1]) / 2 for k in intervals})
    return np.array(sorted(index + added))
