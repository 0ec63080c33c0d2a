import math
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import macro  # noqa: E402
import march  # noqa: E402


@dataclass
class Cell:
    snm_q0: float = 0.3
    snm_q1: float = 0.3
    wtrip_w0: float = 0.6
    wtrip_w1: float = 0.6
    tm_wtrip_w0: float = 0.3
    tm_wtrip_w1: float = 0.3


WEAK = Cell(wtrip_w0=0.05, wtrip_w1=0.05, tm_wtrip_w0=-0.2, tm_wtrip_w1=-0.2)


def cells(**special):
    """16 x 16 good cells, with special["a_b"] at address a, bit b."""
    grid = [[Cell() for _ in range(16)] for _ in range(16)]
    for key, cell in special.items():
        address, bit = (int(v) for v in key[1:].split("_"))
        grid[address][bit] = cell
    return grid


class Pins:
    """Drives a macro as a tester would: inputs set on the falling edge, 20 ns period."""

    def __init__(self, model, tm=0, period=20.0):
        self.model, self.tm, self.period, self.time = model, tm, period, 0.0

    def cycle(self, en, we=0, address=0, data=0):
        self.model.inputs_changed(self.time + self.period / 2, self.tm)
        self.time += self.period
        self.model.rise(self.time, en, we, self.tm, address, data)
        self.model.fall(self.time + self.period / 2)
        return self.model.q

    def write(self, address, data):
        self.cycle(1, 1, address, data)

    def read(self, address):
        return self.cycle(1, 0, address)


# PINS
def test_write_then_read_returns_the_word_and_q_holds():
    model = macro.Macro(cells(), seed=1)
    pins = Pins(model)
    assert model.q is None
    pins.write(3, 0xBEEF)
    pins.write(4, 0x1234)
    assert model.q is None
    assert pins.read(3) == 0xBEEF
    assert pins.cycle(0) == 0xBEEF
    assert pins.read(4) == 0x1234
    assert model.violations == []


def test_q_is_unknown_from_the_read_edge_until_clk_falls():
    model = macro.Macro(cells())
    pins = Pins(model)
    pins.write(0, 0x00FF)
    assert pins.read(0) == 0x00FF
    model.rise(pins.time + 20, 1, 0, 0, 0, 0)
    assert model.q is None
    model.fall(pins.time + 30)
    assert model.q == 0x00FF


def test_power_up_contents_follow_the_seed():
    first = macro.Macro(cells(), seed=7).bits
    assert macro.Macro(cells(), seed=7).bits == first
    assert macro.Macro(cells(), seed=8).bits != first
    ones = sum(map(sum, first))
    assert 80 < ones < 176


def test_unstable_cell_flips_on_read_and_returns_the_flipped_value():
    model = macro.Macro(cells(a6_2=Cell(snm_q1=-0.02)))
    pins = Pins(model)
    pins.write(6, 0xFFFF)
    assert pins.read(6) == 0xFFFB
    assert pins.read(6) == 0xFFFB


# WEAK CELL AND TEST MODE
def test_weak_cell_writes_in_normal_mode_only():
    model = macro.Macro(cells(a5_9=WEAK))
    pins = Pins(model)
    pins.write(5, 0x0000)
    pins.write(5, 0x0200)
    assert pins.read(5) == 0x0200

    pins.tm = 1
    pins.cycle(0)
    pins.time += macro.TM_SETTLE
    pins.write(5, 0x0000)
    assert pins.read(5) == 0x0200
    pins.time += macro.TM_WRITE_PERIOD
    pins.write(5, 0xFFFF)
    assert pins.read(5) == 0xFFFF
    assert model.violations == []


def test_march_catches_a_weak_cell_only_in_test_mode():
    for checkerboard in (False, True):
        normal = march.run_march(macro.Macro(cells(a5_9=WEAK), seed=3), False, checkerboard)
        test = march.run_march(macro.Macro(cells(a5_9=WEAK), seed=3), True, checkerboard)
        assert tuple(normal[:3]) == (False, None, None)
        assert tuple(test[:3]) == (True, 5, 9)


# TIMING
def test_short_clock_period_is_recorded():
    model = macro.Macro(cells())
    for time in (0.0, 12.0, 23.0, 35.0):
        model.rise(time, 0, 0, 0, 0, 0)
    assert model.violations == [(23.0, "clock period")]


def test_test_mode_write_too_early_or_too_soon_is_recorded():
    close = macro.Macro(cells())
    close.inputs_changed(10.0, 1)
    close.rise(3000.0, 0, 0, 1, 0, 0)
    close.rise(3000.0 + 12.0, 1, 0, 1, 0, 0)
    close.rise(3000.0 + 24.0, 1, 1, 1, 0, 0xFFFF)
    close.rise(3000.0 + 36.0, 1, 1, 1, 0, 0xFFFF)
    assert close.violations == [(3036.0, "test-mode write period")]

    model = macro.Macro(cells())
    model.inputs_changed(10.0, 1)
    model.rise(3000.0, 1, 1, 1, 0, 0xFFFF)
    model.rise(3010.0 + 600.0, 1, 1, 1, 1, 0xFFFF)
    model.rise(3010.0 + 1190.0, 1, 1, 1, 2, 0xFFFF)
    assert model.violations == [(3000.0, "test-mode settling"), (4200.0, "test-mode write period")]
    assert model.writes == 3


def test_inputs_moving_near_the_rising_edge_are_recorded():
    model = macro.Macro(cells())
    model.rise(20.0, 0, 0, 0, 0, 0)
    model.inputs_changed(20.5)
    model.inputs_changed(37.5)
    model.rise(40.0, 1, 0, 0, 0, 0)
    assert [kind for _, kind in model.violations] == ["hold", "setup"]


def test_unknown_pins_on_an_enabled_edge_are_recorded():
    model = macro.Macro(cells())
    model.rise(20.0, None, 0, 0, 0, 0)
    model.rise(40.0, 1, 1, 0, 3, None)
    assert [kind for _, kind in model.violations] == ["unknown input", "unknown input"]


# PLANTED FAULTS
def test_planted_faults_are_caught_where_they_sit():
    good = cells()
    runs = [
        (dict(stuck={(7, 3): 0}), False, (True, 7, 3)),
        (dict(transition={(13, 6): "rise"}), False, (True, 13, 6)),
        (dict(coupling=[macro.Coupling((3, 5), (9, 5), True)]), False, (True, 9, 5)),
        (dict(coupling=[macro.Coupling((12, 8), (4, 8), True, 1)]), False, (True, 4, 8)),
        (dict(alias=(3, 2)), False, (True, 8, 0)),
        (dict(alias=(0, None)), True, (True, 0, 0)),
        ({}, True, (False, None, None)),
    ]
    for faults, checkerboard, expected in runs:
        outcome = march.run_march(macro.Macro(good, seed=2, **faults), False, checkerboard)
        assert tuple(outcome[:3]) == expected, faults


def test_alias_maps_two_addresses_to_one_row():
    model = macro.Macro(cells(), alias=(3, 2))
    assert [model.decode(a) for a in (0, 4, 8, 12)] == [0, 12, 0, 12]
    pins = Pins(model)
    pins.write(8, 0xA5A5)
    assert pins.read(0) == 0xA5A5


def test_fault_outside_the_array_fails():
    with pytest.raises(ValueError):
        macro.Macro(cells(), stuck={(16, 0): 1})
    with pytest.raises(ValueError):
        macro.Macro(cells(), transition={(0, 0): "up"})
    with pytest.raises(ValueError):
        macro.Macro(cells(), alias=(4, 0))


# MARCH
def test_march_order_and_backgrounds():
    operations = list(march.operations(False))
    assert len(operations) == 160
    assert operations[:3] == [(True, 0, 0), (True, 1, 0), (True, 2, 0)]
    assert operations[16:18] == [(False, 0, 0), (True, 0, 0xFFFF)]
    assert operations[80:82] == [(False, 15, 0), (True, 15, 0xFFFF)]
    assert operations[-1] == (False, 15, 0)
    checker = list(march.operations(True))
    assert checker[0][2] == 0x5555 and checker[1][2] == 0xAAAA
    assert checker[17] == (True, 0, 0xAAAA)


def test_wait_cycles_give_at_least_the_datasheet_times():
    assert march.wait_cycles(20.0) == (150, 30)
    assert march.wait_cycles(12.0) == (250, 50)
    assert march.wait_cycles(25.0) == (120, 24)


def test_march_length_in_cycles():
    normal = march.run_march(macro.Macro(cells()), False, False)
    assert normal.cycles == 161
    model = macro.Macro(cells())
    test = march.run_march(model, True, False)
    # settling, then 80 writes a gap apart with the reads between, then the 16 reads of {r0}
    assert test.cycles == 1 + 150 + 79 * 30 + 16 + 1
    assert model.violations == []
    assert model.writes == 80 and model.reads == 80


def test_march_with_too_short_waits_breaks_the_datasheet_times():
    model = macro.Macro(cells())
    march.run_march(model, True, False, settle_cycles=149, gap_cycles=29)
    kinds = [kind for _, kind in model.violations]
    assert kinds[0] == "test-mode settling"
    assert kinds.count("test-mode write period") == 79


# CELL LIST
@pytest.mark.parametrize("garble", ["short", "word", "missing", "nan", "text"])
def test_garbled_cell_list_fails(garble):
    grid = cells()
    if garble == "short":
        grid = grid[:15]
    elif garble == "word":
        grid[3] = grid[3][:15]
    elif garble == "missing":
        grid[2][2] = object()
    elif garble == "nan":
        grid[0][1] = Cell(snm_q0=math.nan)
    else:
        grid[9][9] = Cell(wtrip_w1="0.6")
    with pytest.raises(ValueError):
        macro.Macro(grid)
