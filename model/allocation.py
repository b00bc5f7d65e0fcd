"""DAC1 element allocation

The functions follow Table 3.1 (thermometer to intermediate code) and Table 3.2
(allocation sequence) of "Multi-bit sigma-delta analog-to-digital converters
with nonlinearity correction using dynamic barrel shifting" (Y. Sakina,
UC Berkeley ERL memorandum M93/63, 1993). Elements are numbered 0 to 7 here,
so element e is C_(e+1) of the report.
"""

from dataclasses import dataclass

ELEMENTS = 8
CODES = 16
POSITIONS = 8
ZERO_CODE = 8
COMPARATORS = 15


@dataclass(frozen=True)
class Allocation:
    """One-hot p, n and z of elements 0 to 7."""

    p: tuple
    n: tuple
    z: tuple


def _check_code(code):
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < CODES:
        raise ValueError(f"code must be an integer from 0 to {CODES - 1}, not {code!r}")


def _check_position(pointer):
    if not isinstance(pointer, int) or isinstance(pointer, bool) or not 0 <= pointer < POSITIONS:
        raise ValueError(f"pointer must be an integer from 0 to {POSITIONS - 1}, not {pointer!r}")


def thermometer_count(therm):
    """Return the number of comparators set in a 15-bit word, bubbles included."""
    if not isinstance(therm, int) or not 0 <= therm < 1 << COMPARATORS:
        raise ValueError(f"therm must be a {COMPARATORS}-bit integer, not {therm!r}")
    return bin(therm).count("1")


def intermediate_codes(code):
    """Return B_1 to B_8 of Table 3.1 for a code from 0 to 15.

    Codes below 8 set the first 8 - code entries to -1, codes above 8 set the
    first code - 8 entries to +1, and code 8 leaves every entry at 0.
    """
    _check_code(code)
    if code < ZERO_CODE:
        return [-1 if m <= ZERO_CODE - code else 0 for m in range(1, ELEMENTS + 1)]
    return [+1 if m <= code - ZERO_CODE else 0 for m in range(1, ELEMENTS + 1)]


def element_of(m, pointer):
    """Return the element that B_m drives at this pointer (Table 3.2)."""
    _check_position(pointer)
    if not 1 <= m <= ELEMENTS:
        raise ValueError(f"m must be from 1 to {ELEMENTS}, not {m!r}")
    return (m - 1 - pointer) % ELEMENTS


def element_levels(code, pointer):
    """Return the level (-1, 0 or +1) of elements 0 to 7."""
    levels = [0] * ELEMENTS
    for m, level in enumerate(intermediate_codes(code), start=1):
        levels[element_of(m, pointer)] = level
    return levels


def allocate(code, pointer):
    """Return the p, n and z lines of elements 0 to 7 for a code and a pointer."""
    return lines_of(element_levels(code, pointer))


def element_counts(code):
    """Return how many elements a code sets to +1 and to -1."""
    _check_code(code)
    return max(code - ZERO_CODE, 0), max(ZERO_CODE - code, 0)


def weighted_levels(code, plus, minus):
    """Return the level of elements 0 to 7 in data-weighted rotation.

    The +1 elements of a code are plus, plus + 1, ... and the -1 elements
    minus, minus + 1, ..., both modulo 8.
    """
    _check_position(plus)
    _check_position(minus)
    ups, downs = element_counts(code)
    levels = [0] * ELEMENTS
    for step in range(ups):
        levels[(plus + step) % ELEMENTS] = +1
    for step in range(downs):
        levels[(minus + step) % ELEMENTS] = -1
    return levels


def weighted_advance(code, plus, minus):
    """Return both pointers after a clock of data-weighted rotation, each moved by the elements it gave out."""
    _check_position(plus)
    _check_position(minus)
    ups, downs = element_counts(code)
    return (plus + ups) % POSITIONS, (minus + downs) % POSITIONS


def lines_of(levels):
    """Return the p, n and z lines of element levels."""
    return Allocation(
        p=tuple(int(level > 0) for level in levels),
        n=tuple(int(level < 0) for level in levels),
        z=tuple(int(level == 0) for level in levels),
    )


def pack(bits):
    """Return a list of 0/1 as an integer, element 0 in bit 0."""
    return sum(bit << index for index, bit in enumerate(bits))


class Pointer:
    """Pointer and chop registers of the allocation logic, clocked on phase 1.

    rst_n clears both pointers and chop at once and is released to them through
    a two-flop synchroniser. freeze, ptr_set, chop_en and dwa_en pass two-flop
    synchronisers that are never reset and keep sampling through reset. An
    unknown state is None.

    Drive it in the order of the circuit:

        pointer = Pointer()
        pointer.assert_reset()
        pointer.release_reset()
        pointer.rise(freeze=0, ptr_set=0)   # clock 1, returns 0
        pointer.rise(freeze=0, ptr_set=0)   # clock 2, returns 0
        pointer.rise(freeze=0, ptr_set=0)   # clock 3, returns 1

    rise() takes the levels of freeze, ptr_set, chop_en and dwa_en at the phase 1
    rise, and the code of the clock that the rise ends, and returns the pointer
    (the plus pointer, as ptr shows it) after it. The minus attribute then holds
    the minus pointer, chop holds chop, and weighted tells whether the clock
    maps its code by data-weighted rotation.

    With the inputs settled, clock n after a release reads 0 in clocks 1 and 2
    and then (n - 2) mod 8, or ptr_set from clock 3 on when freeze was held
    through reset. With dwa_en held through reset both pointers read 0 in
    clocks 1 and 2, and each then moves by the elements of its sign that the
    clock before gave out. With chop_en held high through reset, chop reads 0
    in clocks 1 and 2 and then (n - 2) mod 2.
    """

    def __init__(self):
        self.rst_n = None
        self.reset_sync = [None, None]
        self.freeze_sync = [None, None]
        self.ptr_set_meta = None
        self.ptr_set_sync = None
        self.chop_en_sync = [None, None]
        self.dwa_en_sync = [None, None]
        self.value = None
        self.minus = None
        self.chop = None

    @property
    def weighted(self):
        """Whether the present clock maps its code by data-weighted rotation, None when unknown.

        Freeze overrides the mode, so a frozen clock maps as barrel shifting does.
        """
        if self.freeze_sync[1] == 1 or self.dwa_en_sync[1] == 0:
            return False
        if self.freeze_sync[1] is None or self.dwa_en_sync[1] is None:
            return None
        return True

    def levels(self, code):
        """Return the level of elements 0 to 7 for a code in the present clock."""
        weighted = self.weighted
        if weighted is None or self.value is None or (weighted and self.minus is None):
            raise ValueError("the pointer or the allocation mode is unknown")
        if weighted:
            return weighted_levels(code, self.value, self.minus)
        return element_levels(code, self.value)

    def allocate(self, code):
        """Return the p, n and z lines of elements 0 to 7 for a code in the present clock."""
        return lines_of(self.levels(code))

    def assert_reset(self):
        """Pull rst_n low, which clears both pointers, chop and their release flops at once."""
        self.rst_n = 0
        self.reset_sync = [0, 0]
        self.value = 0
        self.minus = 0
        self.chop = 0

    def release_reset(self):
        """Let rst_n rise between two phase 1 rises."""
        self.rst_n = 1

    def rise(self, freeze, ptr_set, chop_en=0, dwa_en=0, code=None):
        """Clock every register once and return the plus pointer.

        code is the code of the clock that this rise ends. A clock in
        data-weighted rotation needs it, and it is checked whenever it is given.
        """
        for name, level in (("freeze", freeze), ("chop_en", chop_en), ("dwa_en", dwa_en)):
            if level not in (0, 1):
                raise ValueError(f"{name} must be 0 or 1, not {level!r}")
        _check_position(ptr_set)
        if code is not None:
            _check_code(code)

        # Update both pointers from the flops as they were before the edge
        if self.reset_sync[1] == 0:
            value, minus = 0, 0
        elif self.reset_sync[1] is None or self.value is None or self.freeze_sync[1] is None:
            value, minus = None, None
        elif self.freeze_sync[1]:
            value, minus = self.ptr_set_sync, self.ptr_set_sync
        elif self.dwa_en_sync[1] is None:
            value, minus = None, None
        elif self.dwa_en_sync[1]:
            if code is None:
                raise ValueError("a clock in data-weighted rotation needs its code to move the pointers")
            if self.minus is None:
                value, minus = None, None
            else:
                value, minus = weighted_advance(code, self.value, self.minus)
        else:
            value = (self.value + 1) % POSITIONS
            minus = value

        # Toggle or clear chop from the same flops
        if self.reset_sync[1] == 0:
            chop = 0
        elif self.reset_sync[1] is None or self.chop_en_sync[1] is None:
            chop = None
        elif not self.chop_en_sync[1]:
            chop = 0
        elif self.chop is None:
            chop = None
        else:
            chop = 1 - self.chop

        # Shift the synchronisers
        if self.rst_n == 0:
            reset_sync = [0, 0]
        elif self.rst_n is None:
            reset_sync = [None, self.reset_sync[0]]
        else:
            reset_sync = [1, self.reset_sync[0]]
        self.reset_sync = reset_sync
        self.freeze_sync = [freeze, self.freeze_sync[0]]
        self.ptr_set_sync = self.ptr_set_meta
        self.ptr_set_meta = ptr_set
        self.chop_en_sync = [chop_en, self.chop_en_sync[0]]
        self.dwa_en_sync = [dwa_en, self.dwa_en_sync[0]]
        self.value = value
        self.minus = minus
        self.chop = chop
        return value


def release_sequence(clocks, freeze=0, ptr_set=0):
    """Return the pointer of clocks 1 to clocks after a release with settled inputs."""
    pointer = Pointer()
    pointer.assert_reset()
    for _ in range(3):
        pointer.rise(freeze, ptr_set)
    pointer.release_reset()
    return [pointer.rise(freeze, ptr_set) for _ in range(clocks)]


def chop_sequence(clocks, chop_en=1):
    """Return chop of clocks 1 to clocks after a release with chop_en settled."""
    pointer = Pointer()
    pointer.assert_reset()
    for _ in range(3):
        pointer.rise(0, 0, chop_en)
    pointer.release_reset()
    sequence = []
    for _ in range(clocks):
        pointer.rise(0, 0, chop_en)
        sequence.append(pointer.chop)
    return sequence


def weighted_release(codes, freeze=0, ptr_set=0):
    """Return the plus and minus pointers of clocks 1 to len(codes) after a release with dwa_en held high.

    codes holds the code of clock 1 on, and each clock's pointers follow the
    codes of the clocks before it.
    """
    pointer = Pointer()
    pointer.assert_reset()
    for _ in range(3):
        pointer.rise(freeze, ptr_set, dwa_en=1, code=ZERO_CODE)
    pointer.release_reset()
    plus, minus = [], []
    previous = ZERO_CODE
    for code in codes:
        plus.append(pointer.rise(freeze, ptr_set, dwa_en=1, code=previous))
        minus.append(pointer.minus)
        previous = code
    return plus, minus
