"""Common-centroid interdigitated pair with dummies."""

from dilconveyor.devices import KIT, ParameterError
from dilconveyor.primitives.cell import check_shared_centroid
from dilconveyor.primitives.pair import Pair
from dilconveyor.rows import DUMMY

# Most rows that the bundle between them can serve
MAX_ROWS = 2


def parse_pattern(pattern):
    """Split a pattern such as ABBA or ABBA/BAAB into rows, or raise ParameterError."""
    if not isinstance(pattern, str) or not pattern:
        raise ParameterError("pattern", f"must be rows of A and B such as ABBA or ABBA/BAAB, not {pattern!r}")
    rows = pattern.upper().split("/")
    if len(rows) > MAX_ROWS:
        raise ParameterError("pattern", f"{pattern} has {len(rows)} rows; the pair takes at most {MAX_ROWS}")
    for row in rows:
        if not row or set(row) - {"A", "B"}:
            raise ParameterError("pattern", f"{pattern} has a row that is not made of A and B")
        if len(row) != len(rows[0]):
            raise ParameterError("pattern", f"{pattern} has rows of unequal length")
    return rows


class CentroidPair(Pair):
    """Halves A and B interleaved by a pattern that repeats along each row.

    Every second repeat is mirrored, so that ABAB with two repeats gives ABABBABA. A pattern and
    unit count whose halves would not share one centroid are refused.
    """

    prefix = "ccpair"

    def __init__(self, device, w, l, units_a, units_b, pattern, kit=KIT):
        super().__init__(device, w, l, units_a, units_b, kit)
        self.pattern_rows = parse_pattern(pattern)
        self.pattern = "/".join(self.pattern_rows)

        # Repeat the pattern to place the units of both halves
        count_a = sum(row.count("A") for row in self.pattern_rows)
        count_b = sum(row.count("B") for row in self.pattern_rows)
        if count_a == 0 or count_b == 0:
            raise ParameterError("pattern", f"{self.pattern} must hold both A and B")
        if units_a % count_a:
            raise ParameterError("units_a", f"pattern {self.pattern} places A in groups of {count_a}, "
                                            f"not {units_a}")
        if units_b % count_b:
            raise ParameterError("units_b", f"pattern {self.pattern} places B in groups of {count_b}, "
                                            f"not {units_b}")
        if units_a // count_a != units_b // count_b:
            raise ParameterError("units_b", f"pattern {self.pattern} cannot place {units_a} A "
                                            f"with {units_b} B")
        self.repeats = units_a // count_a

        # Refuse a placement whose halves do not share their centroid
        check_shared_centroid("pattern", f"{self.pattern} with {units_a} units per half", self.rows(), "AB")

    @property
    def name(self):
        return f"{super().name}_{self.pattern.lower().replace('/', '_')}"

    def rows(self):
        """Repeat each row's pattern, mirrored at every second repeat, between two dummies."""
        rows = []
        for row in self.pattern_rows:
            repeats = "".join(row if index % 2 == 0 else row[::-1] for index in range(self.repeats))
            rows.append(DUMMY + repeats + DUMMY)
        return rows

    def row_count(self):
        return len(self.pattern_rows)
