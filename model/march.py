import math
from typing import NamedTuple

from macro import BITS, TM_SETTLE, TM_WRITE_PERIOD, WORDS

# (descending, operations) of each element, an operation being (write, value)
ELEMENTS = [
    (False, [(True, 0)]),
    (False, [(False, 0), (True, 1)]),
    (False, [(False, 1), (True, 0)]),
    (True, [(False, 0), (True, 1)]),
    (True, [(False, 1), (True, 0)]),
    (False, [(False, 0)]),
]
FULL = (1 << BITS) - 1


class Outcome(NamedTuple):
    fail: bool
    address: int | None   # first failing read
    bit: int | None       # lowest failing bit of that read
    cycles: int           # start to done


def background(address, checkerboard):
    """The word that value 0 stands for: 0x0000, or 0x5555 at even and 0xAAAA at odd addresses."""
    if not checkerboard:
        return 0
    return 0xAAAA if address & 1 else 0x5555


def operations(checkerboard):
    """(write, address, word) in March C- order: {w0} {up r0 w1} {up r1 w0} {down r0 w1} {down r1 w0} {r0}."""
    for descending, steps in ELEMENTS:
        addresses = range(WORDS - 1, -1, -1) if descending else range(WORDS)
        for address in addresses:
            for write, value in steps:
                word = background(address, checkerboard) ^ (FULL if value else 0)
                yield write, address, word


def wait_cycles(period_ns):
    """SETTLE_CYCLES and WRITE_GAP_CYCLES for a tester clock period."""
    return (math.ceil(round(TM_SETTLE / period_ns, 6)),
            math.ceil(round(TM_WRITE_PERIOD / period_ns, 6)))


def run_march(macro, test_mode, checkerboard, period_ns=20.0, settle_cycles=None, gap_cycles=None):
    """March C- on a macro.Macro, cycle for cycle as rtl/march_cm.sv runs it; returns an Outcome."""
    default_settle, default_gap = wait_cycles(period_ns)
    settle_cycles = default_settle if settle_cycles is None else settle_cycles
    gap_cycles = default_gap if gap_cycles is None else gap_cycles
    tm = int(bool(test_mode))
    queue = list(operations(checkerboard))

    # The start edge is cycle 0. The controller drives the pins on the falling edge after the
    # state that chose them, the macro latches them on the next rising edge, and Q is compared
    # on the rising edge after that.
    hold = settle_cycles if tm else 0
    pins = (0, 0, 0, 0, 0)
    check = None
    first = None
    index = 0
    cycle = 0
    while index < len(queue) or check is not None:
        falling = (cycle + 0.5) * period_ns
        macro.fall(falling)
        issue = index < len(queue) and (not queue[index][0] or not tm or hold == 0)
        if issue:
            write, address, word = queue[index]
            new_pins = (1, int(write), tm, address, word)
        else:
            new_pins = (0, 0, tm) + pins[3:]
        if new_pins != pins:
            macro.inputs_changed(falling, tm)
        pins = new_pins

        cycle += 1
        rising = cycle * period_ns
        if check is not None and first is None:
            expected_address, expected = check
            difference = FULL if macro.q is None else macro.q ^ expected
            if difference:
                first = (expected_address, (difference & -difference).bit_length() - 1)
        en, we, _, address, word = pins
        macro.rise(rising, en, we, tm, address, word)
        check = (address, word) if en and not we else None

        if issue and pins[1] and tm:
            hold = gap_cycles - 1
        else:
            hold = max(hold - 1, 0)
        if issue:
            index += 1

    if first is None:
        return Outcome(False, None, None, cycle)
    return Outcome(True, first[0], first[1], cycle)
