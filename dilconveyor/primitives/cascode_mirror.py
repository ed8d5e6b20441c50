"""Cascode mirror with integer ratios."""

from dilconveyor.devices import KIT, ParameterError, check_device
from dilconveyor.primitives.cell import StackedCell, check_units, size_tag
from dilconveyor.rows import Row, Slot


class CascodeMirror(StackedCell):
    """One input unit and outputs of whole numbers of identical units, with or without cascodes.

    Output k has ratios[k - 1] units of the mirror device, so every ratio is a count of units.
    With the cascode, every unit has its own cascode unit whose gate is the port VC, and IN is
    the drain of the input's cascode, which drives the mirror gates. The mirror devices' drains
    are the inner nets N0 (input) and N1, N2 and so on (outputs). Without the cascode, IN is the
    input's drain and gate. S is the source rail and B the bulk.
    """

    prefix = "mirror"

    def __init__(self, device, w, l, ratios, cascode=True, w_cascode=None, l_cascode=None, kit=KIT):
        self.device = check_device(device, w, l, kit)
        self.w = w
        self.l = l

        # Check the ratios
        if isinstance(ratios, (str, bytes)) or not hasattr(ratios, "__len__") or not ratios:
            raise ParameterError("ratios", f"must list one whole number per output, not {ratios!r}")
        for ratio in ratios:
            check_units("ratios", ratio)
        self.ratios = tuple(ratios)

        # Check the cascode
        if not isinstance(cascode, bool):
            raise ParameterError("cascode", f"must be True or False, not {cascode!r}")
        self.cascode = cascode
        if cascode:
            if w_cascode is None or l_cascode is None:
                raise ParameterError("w_cascode", "a cascoded mirror needs w_cascode and l_cascode")
            try:
                check_device(device, w_cascode, l_cascode, kit)
            except ParameterError as error:
                raise ParameterError(f"{error.parameter}_cascode", str(error).split(": ", 1)[1]) from None
        elif w_cascode is not None or l_cascode is not None:
            raise ParameterError("w_cascode", "a plain mirror takes no cascode size")
        self.w_cascode = w_cascode
        self.l_cascode = l_cascode

    @property
    def outputs(self):
        return len(self.ratios)

    @property
    def ports(self):
        outputs = [f"OUT{k}" for k in range(1, self.outputs + 1)]
        return ("IN", *outputs, *(("VC",) if self.cascode else ()), "S", "B")

    @property
    def name(self):
        ratios = "".join(f"r{ratio}" for ratio in self.ratios)
        base = f"{self.prefix}_{self.device.short}_w{size_tag(self.w)}_l{size_tag(self.l)}_{ratios}"
        if self.cascode:
            return f"{base}_cascode_w{size_tag(self.w_cascode)}_l{size_tag(self.l_cascode)}"
        return f"{base}_plain"

    def branches(self):
        """List each branch as its instance stem, its count of units, its mirror drain and its top net."""
        branches = [("IN", 1, "N0" if self.cascode else "IN", "IN")]
        for k, ratio in enumerate(self.ratios, 1):
            branches.append((f"OUT{k}", ratio, f"N{k}" if self.cascode else f"OUT{k}", f"OUT{k}"))
        return branches

    def rows(self):
        """Return the mirror row and, with the cascode, the cascode row, each between two dummies."""
        mirror = [Slot(f"{stem}_{unit}", drain, "IN", "S")
                  for stem, count, drain, _ in self.branches() for unit in range(1, count + 1)]
        rows = [Row(self.w, self.l, (Slot("DUMMY1"), *mirror, Slot("DUMMY2")))]
        if self.cascode:
            cascodes = [Slot(f"K{stem}_{unit}", top, "VC", drain)
                        for stem, count, drain, top in self.branches() for unit in range(1, count + 1)]
            rows.append(Row(self.w_cascode, self.l_cascode, (Slot("DUMMY3"), *cascodes, Slot("DUMMY4"))))
        return rows
