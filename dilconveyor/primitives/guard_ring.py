"""Guard rings: the part that the N-well and the substrate ring share."""

import math

from dilconveyor.devices import GRID_UM, KIT, ParameterError, check_kit, on_grid
from dilconveyor.primitives.cell import Cell, Drawing, check_units, size_tag
from dilconveyor.probe import Box
from dilconveyor.rows import METAL_INSET, RING_SPACE, Artwork, draw_ring, ring_width_least

# Limits of the free space inside a ring alone, and of the ring's width, in um
INNER_LEAST_UM = 1.0
INNER_MOST_UM = 500.0
WIDTH_MOST_UM = 10.0

# Width of each first-metal strap from a guard ring to the ring of the cell it encloses, in nm
STRAP_WIDTH = 1000


def check_size(parameter, value, least, most):
    """Refuse a size in um that is not a number on the grid between two limits."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(parameter, f"must be a number of um, not {value!r}")
    if not on_grid(value):
        raise ParameterError(parameter, f"{value} um is off the {GRID_UM} um grid")
    if not least <= value <= most:
        raise ParameterError(parameter, f"{value} um is outside {least:g} to {most:g} um")


def nanometres(value):
    """Convert um to whole nm."""
    return int(round(value * 1000))


class GuardRing(Cell):
    """A closed tap ring, alone around free space or around a cell that it encloses.

    The ring alone has the inner size (x, y) in um as its free space, and its only port is the
    bulk B. Around a cell, the ring lies RING_SPACE outside the cell's own tap ring, is strapped
    to it on the first metal at the middle of each side, and takes the cell's ports and devices.
    A ring taps the same bulk as the cell it encloses, so the cell keeps one bulk net.
    """

    prefix = None
    polarity = None
    about = None

    def __init__(self, inner=None, width=1.0, contact_rows=1, enclose=None, kit=KIT):
        check_kit(kit)
        check_units("contact_rows", contact_rows)
        least = ring_width_least(contact_rows) / 1000
        check_size("width", width, least, WIDTH_MOST_UM)
        self.width = width
        self.contact_rows = contact_rows
        self.inner = inner
        self.enclose = enclose

        # Take either free space or a cell to enclose
        if (inner is None) == (enclose is None):
            raise ParameterError("inner", "give either an inner size or a cell to enclose, not both or neither")
        if inner is not None:
            if not isinstance(inner, (tuple, list)) or len(inner) != 2:
                raise ParameterError("inner", f"must be a pair of sizes (x, y) in um, not {inner!r}")
            for value in inner:
                check_size("inner", value, INNER_LEAST_UM, INNER_MOST_UM)
            self.thick_oxide = False
        else:
            if not isinstance(enclose, Cell):
                raise ParameterError("enclose", f"must be a primitive cell, not {enclose!r}")
            polarity, self.thick_oxide = enclose.bulk
            if polarity != self.polarity:
                raise ParameterError("enclose", f"{enclose.name} has its bulk outside {self.about}, "
                                                f"so a {self.prefix} cannot tap it")

    @property
    def bulk(self):
        return self.polarity, self.thick_oxide

    @property
    def name(self):
        ring = f"w{size_tag(self.width)}_c{self.contact_rows}"
        if self.enclose is not None:
            return f"{self.prefix}_{ring}_around_{self.enclose.name}"
        x, y = self.inner
        return f"{self.prefix}_{size_tag(x)}x{size_tag(y)}_{ring}"

    @property
    def ports(self):
        return ("B",) if self.enclose is None else self.enclose.ports

    def device_lines(self):
        return [] if self.enclose is None else self.enclose.device_lines()

    def artwork(self, run_dir):
        width = nanometres(self.width)

        # Draw the ring alone around its free space
        if self.enclose is None:
            art = Artwork()
            inner = Box(0, 0, nanometres(self.inner[0]), nanometres(self.inner[1]))
            draw_ring(art, inner, self.polarity, self.thick_oxide, width, self.contact_rows)
            return Drawing(None, [], art)

        # Draw the enclosed cell, and give its bulk label to the guard ring
        drawing = self.enclose.artwork(run_dir / "enclosed")
        art = drawing.art
        core = art.outline
        art.labels = [label for label in art.labels if label[0] != "B"]
        inner = Box(core.left - RING_SPACE, core.bottom - RING_SPACE, core.right + RING_SPACE, core.top + RING_SPACE)
        draw_ring(art, inner, self.polarity, self.thick_oxide, width, self.contact_rows)

        # Strap the guard ring to the cell's ring at the middle of each side
        reach = METAL_INSET + 100
        middle_x = (core.left + core.right) // 2 - STRAP_WIDTH // 2
        middle_y = (core.bottom + core.top) // 2 - STRAP_WIDTH // 2
        guard_middle = width // 2
        art.paint += [
            ("metal1", Box(inner.left - guard_middle, middle_y, core.left + reach, middle_y + STRAP_WIDTH)),
            ("metal1", Box(core.right - reach, middle_y, inner.right + guard_middle, middle_y + STRAP_WIDTH)),
            ("metal1", Box(middle_x, inner.bottom - guard_middle, middle_x + STRAP_WIDTH, core.bottom + reach)),
            ("metal1", Box(middle_x, core.top - reach, middle_x + STRAP_WIDTH, inner.top + guard_middle)),
        ]
        return Drawing(drawing.model, drawing.units, art)


def enclosed_cell(cell):
    """Return the cell that a guard ring encloses, or the cell itself."""
    if isinstance(cell, GuardRing) and cell.enclose is not None:
        return cell.enclose
    return cell
