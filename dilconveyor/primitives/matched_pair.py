"""Matched pair."""

from dilconveyor.primitives.pair import Pair
from dilconveyor.rows import DUMMY


class MatchedPair(Pair):
    """Two halves side by side in one row, A on the left and B mirrored on the right.

    Each half has its own unit count, so a half may be narrowed by dropping units.
    """

    prefix = "pair"

    def rows(self):
        return [DUMMY + "A" * self.units_a + "B" * self.units_b + DUMMY]

    def row_count(self):
        return 1
