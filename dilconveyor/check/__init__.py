"""Layout checker of the built cells."""

from dilconveyor.check.layout import TOLERANCE_NM, CellReport, CheckError, check_cell

__all__ = ["TOLERANCE_NM", "CellReport", "CheckError", "check_cell"]
