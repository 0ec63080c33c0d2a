import math
import random
from dataclasses import dataclass

WORDS = 16
BITS = 16
CELL_METRICS = ("snm_q0", "snm_q1", "wtrip_w0", "wtrip_w1", "tm_wtrip_w0", "tm_wtrip_w1")

# DATASHEET TIMING (ns)
MIN_PERIOD = 12.0
TM_SETTLE = 3000.0
TM_WRITE_PERIOD = 600.0
SETUP = 3.0      # inputs steady before CLK rises, as the benches drive them
HOLD = 0.6       # inputs steady after CLK rises, as tm_function moves them
Q_HOLD = 1.0     # Q keeps the last word this long after a read's rising edge


@dataclass(frozen=True)
class Coupling:
    """A write transition of the aggressor cell inverts the victim cell or forces it to a value.

    Cells are (address, bit) of the cell list. rising is the aggressor's transition (0 to 1 when
    true), and force is None for an inversion or the value forced.
    """
    aggressor: tuple
    victim: tuple
    rising: bool
    force: int | None = None


class Macro:
    """The macro at its pins, one call a CLK edge.

    rise() and fall() take the pins as the macro sees them at each CLK edge, with None for an
    unknown level, and inputs_changed() takes every change of A, D, EN, WE or TM between edges so
    that setup, hold and the test-mode settling are timed from the pin itself. q is the word on Q,
    or None while it is unknown (after power-up, and from a read's rising edge until CLK falls).
    The pin itself keeps the last word until Q_HOLD after that edge. violations lists
    (time_ns, kind) for every datasheet rule broken.

    Planted faults, for testbenches: stuck maps (address, bit) to its value, transition maps
    (address, bit) to the transition the cell can't make ("rise" or "fall"), coupling is a list
    of Coupling, and alias = (bit, source) decodes address bit source in place of bit (source
    None ties the bit to 0), so that two words share a row.
    """

    def __init__(self, cells, seed=0, stuck=None, transition=None, coupling=(), alias=None):
        self.cells = check_cells(cells)
        self.stuck = {tuple(k): int(v) for k, v in (stuck or {}).items()}
        self.transition = {tuple(k): v for k, v in (transition or {}).items()}
        self.coupling = list(coupling)
        self.alias = alias
        self._check_faults()

        pattern = random.Random(seed)
        self.bits = [[pattern.getrandbits(1) for _ in range(BITS)] for _ in range(WORDS)]
        for (address, bit), value in self.stuck.items():
            self.bits[address][bit] = value

        self.q = None
        self.violations = []
        self.reads = 0
        self.writes = 0
        self._read_word = None
        self._last_rise = None
        self._last_change = None
        self._tm = 0
        self._tm_rose = None
        self._last_tm_write = None

    def _check_faults(self):
        cells = list(self.stuck) + list(self.transition)
        cells += [c.aggressor for c in self.coupling] + [c.victim for c in self.coupling]
        for address, bit in cells:
            if not (0 <= address < WORDS and 0 <= bit < BITS):
                raise ValueError(f"no cell at address {address}, bit {bit}")
        if any(v not in (0, 1) for v in self.stuck.values()):
            raise ValueError("a stuck cell holds 0 or 1")
        if any(v not in ("rise", "fall") for v in self.transition.values()):
            raise ValueError("a transition fault is 'rise' or 'fall'")
        if any(c.force not in (None, 0, 1) for c in self.coupling):
            raise ValueError("a coupling forces 0 or 1, or inverts (None)")
        if self.alias is not None:
            bit, source = self.alias
            if not 0 <= bit < 4 or not (source is None or 0 <= source < 4):
                raise ValueError("an address alias names address bits 0 to 3")

    # PINS
    def rise(self, time, en, we, tm, address, data):
        self._see_tm(time, tm)
        if self._last_change is not None and time - self._last_change < SETUP:
            self._violate(time, "setup")
        if self._last_rise is not None and time - self._last_rise < MIN_PERIOD:
            self._violate(time, "clock period")
        self._last_rise = time

        if en == 0:
            return
        if None in (en, we, address) or (we and (tm is None or data is None)):
            self._violate(time, "unknown input")
            return

        row = self.decode(address)
        if we:
            self._write(time, row, data, tm)
        else:
            self._read_word = self._read(row)
            self.q = None

    def fall(self, time):
        if self._read_word is not None:
            self.q = self._read_word
            self._read_word = None

    def inputs_changed(self, time, tm=None):
        if self._last_rise is not None and time - self._last_rise < HOLD:
            self._violate(time, "hold")
        self._last_change = time
        self._see_tm(time, tm)

    def _see_tm(self, time, tm):
        if tm is None:
            return
        if tm and not self._tm:
            self._tm_rose = time
        self._tm = tm

    def _violate(self, time, kind):
        self.violations.append((time, kind))

    # ARRAY
    def decode(self, address):
        if self.alias is None:
            return address
        bit, source = self.alias
        level = 0 if source is None else (address >> source) & 1
        return (address & ~(1 << bit)) | (level << bit)

    def _write(self, time, row, data, tm):
        test_mode = False
        if tm:
            if time - self._tm_rose < TM_SETTLE:
                self._violate(time, "test-mode settling")
            else:
                test_mode = True
            if self._last_tm_write is not None and time - self._last_tm_write < TM_WRITE_PERIOD:
                self._violate(time, "test-mode write period")
            self._last_tm_write = time
        self.writes += 1

        prefix = "tm_" if test_mode else ""
        for bit in range(BITS):
            new = (data >> bit) & 1
            if new == self.bits[row][bit] or not self._can_change(row, bit, new):
                continue
            # the driver pulls the bitline to 0 V, so the write takes only above a trip of 0 V
            if getattr(self.cells[row][bit], f"{prefix}wtrip_w{new}") <= 0:
                continue
            self.bits[row][bit] = new
            self._disturb(row, bit, new)

    def _can_change(self, row, bit, new):
        if (row, bit) in self.stuck:
            return False
        return self.transition.get((row, bit)) != ("rise" if new else "fall")

    def _disturb(self, row, bit, new):
        for coupling in self.coupling:
            if coupling.aggressor != (row, bit) or coupling.rising != bool(new):
                continue
            address, victim_bit = coupling.victim
            if (address, victim_bit) in self.stuck:
                continue
            old = self.bits[address][victim_bit]
            self.bits[address][victim_bit] = 1 - old if coupling.force is None else coupling.force

    def _read(self, row):
        self.reads += 1
        word = 0
        for bit in range(BITS):
            value = self.bits[row][bit]
            if (row, bit) not in self.stuck and getattr(self.cells[row][bit], f"snm_q{value}") < 0:
                value = 1 - value
                self.bits[row][bit] = value
            word |= value << bit
        return word


def check_cells(cells):
    """The cell list as given, once it holds 16 words of 16 cells, each with six finite margins."""
    if not isinstance(cells, (list, tuple)) or len(cells) != WORDS:
        raise ValueError(f"the macro needs {WORDS} words of cells")
    for address, word in enumerate(cells):
        if not isinstance(word, (list, tuple)) or len(word) != BITS:
            raise ValueError(f"word {address} does not hold {BITS} cells")
        for bit, cell in enumerate(word):
            for metric in CELL_METRICS:
                value = getattr(cell, metric, None)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ValueError(f"cell {address},{bit} has no finite {metric}")
    return [list(word) for word in cells]
