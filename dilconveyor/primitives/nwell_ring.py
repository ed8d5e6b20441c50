"""N-well guard ring."""

from dilconveyor.primitives.guard_ring import GuardRing


class NwellRing(GuardRing):
    """An n+ tap ring in an N-well that covers the ring and all it holds.

    It taps the N-well of pfet cells, and encloses only a cell whose bulk is an N-well.
    """

    prefix = "nwell_ring"
    polarity = "p"
    about = "an N-well"
