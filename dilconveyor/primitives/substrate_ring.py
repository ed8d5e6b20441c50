"""Substrate guard ring."""

from dilconveyor.primitives.guard_ring import GuardRing


class SubstrateRing(GuardRing):
    """A p+ tap ring in the p substrate.

    It taps the substrate of nfet and MIM cells, and encloses only a cell whose bulk is the
    substrate. Around a thick-oxide cell the ring is a thick-oxide tap too.
    """

    prefix = "sub_ring"
    polarity = "n"
    about = "the substrate"
