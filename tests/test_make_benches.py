import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import make_benches as mb  # noqa: E402


def expected_bits(deck):
    """(sample time in ns, bit, expected level) from every read check of a deck."""
    times = dict(re.findall(r"meas tran (s\d+_\d+) find v\(q\d+\) at=([\d.]+)n", deck))
    found = []
    for name, level in re.findall(r"let bits_wrong = bits_wrong \+ \(\((s\d+_\d+) gt vh\) ne (\d)\)", deck):
        bit = int(name.split("_")[1])
        found.append((float(times[name]), bit, int(level)))
    return found


def test_checkerboard_words():
    assert [mb.checkerboard(a) for a in range(4)] == [0x5555, 0xAAAA, 0x5555, 0xAAAA]


def test_function_reads_expect_the_written_words():
    reads = sorted(expected_bits(mb.function_bench()))
    assert len(reads) == 2 * mb.WORDS * mb.BITS
    # first read: address 0 holds the checkerboard 0x5555
    first = {bit: level for _, bit, level in reads[:16]}
    assert (first[0], first[1], first[15]) == (1, 0, 0)
    # second pass: address 0 holds the inverse 0xAAAA
    second = {bit: level for _, bit, level in reads[256:272]}
    assert (second[0], second[1], second[15]) == (0, 1, 1)


def test_every_wrong_bit_is_echoed_with_its_expected_level():
    deck = mb.function_bench()
    checks = re.findall(r"^if \(\((s(\d+)_(\d+)) gt vh\) ne (\d)\)\n"
                        r"echo \"wrong bit: cycle (\d+), address \d+, bit (\d+), expected (\d),"
                        r" Q at \$&(s\d+_\d+) V\"\nend$", deck, re.M)
    assert len(checks) == 2 * mb.WORDS * mb.BITS
    for name, cycle, bit, level, echo_cycle, echo_bit, echo_level, echo_name in checks:
        assert (cycle, bit, level, name) == (echo_cycle, echo_bit, echo_level, echo_name)


def test_samples_fall_after_clock_falls_and_before_next_rise():
    bench = mb.Bench("t", mb.sweep(mb.checkerboard))
    for index, cycle in enumerate(bench.cycles):
        if cycle.kind == "r":
            sample = bench.rise(index) + mb.SAMPLE
            assert bench.rise(index) + mb.PERIOD / 2 < sample < bench.rise(index) + mb.PERIOD


def test_address_code_is_unique_and_tells_every_address_bit():
    words = [mb.address_code(a) for a in range(mb.WORDS)]
    assert len(set(words)) == mb.WORDS
    # two addresses that differ only in A1, A2 or A3 still get different words
    for bit in (1, 2, 3):
        for a in range(mb.WORDS):
            assert mb.address_code(a) != mb.address_code(a ^ (1 << bit))


def test_pwl_moves_only_on_changes_and_in_order():
    text = mb.pwl("x", [(0.0, 0), (5.0, 0), (9.0, 1), (20.0, 1), (30.0, 0)])
    assert text.startswith("Vx x_s 0 pwl(0 0")
    times = [float(t) for t in re.findall(r"([\d.]+)n", text)]
    assert times == sorted(times)
    assert "9.000n 0 9.100n {vdd}" in text
    assert "30.000n {vdd} 30.100n 0" in text
    assert "5.000n" not in text


def test_late_inputs_change_after_the_previous_rise():
    cycles = [mb.Cycle("w", a, 0) for a in range(3)]
    bench = mb.Bench("t", cycles, late_inputs=True)
    assert bench.change(0) == pytest.approx(bench.rise(0) - mb.SETUP)
    assert bench.rise(0) < bench.change(1) < bench.rise(0) + 1.0


def test_access_measures_both_edges_of_every_bit():
    deck = mb.access_bench()
    for bit in range(mb.BITS):
        edges = re.findall(rf"meas tran q\d+_{bit} when v\(q{bit}\)=\$&vh (rise|fall)=1", deck)
        assert sorted(edges) == ["fall", "rise"]


def test_access_first_move_leaves_the_old_level_of_every_bit():
    deck = mb.access_bench()
    for bit in range(mb.BITS):
        moves = re.findall(rf"meas tran m\d+_{bit} when v\(q{bit}\)=\$&(vlo|vhi) (rise|fall)=1", deck)
        # a rising bit was low, so it is caught leaving 10% of VDD; a falling bit leaving 90%
        assert sorted(moves) == [("vhi", "fall"), ("vlo", "rise")]
    assert 'echo "q_first_ns = $&q_first_ns"' in deck


def last_source_edge(deck):
    """Latest corner time (ns) of any PWL source of a deck."""
    return max(float(t) for t in re.findall(r"^\+ [\d.]+n \S+ ([\d.]+)n", deck, re.M))


def test_macro_pins_follow_the_subcircuit_order():
    subckt = (Path(__file__).resolve().parents[1] / "cells/zebmar.sp").read_text()
    ports = re.search(r"^\.subckt zebmar (.*?)\n(?!\+)", subckt, re.M | re.S).group(1)
    for deck in (mb.function_bench(), mb.retention_bench()):
        pins = re.search(r"^XM (.*?) zebmar$", deck, re.M | re.S).group(1)
        assert pins.replace("+ ", "").split() == [p.lower() for p in ports.replace("+ ", "").split()[:-3]] + ["vddm", "0", "sleep"]


def test_sleep_deck_counts_every_input_pin():
    deck = mb.sleep_current_bench()
    for pin in mb.PINS + ["sleep"]:
        assert f"Vp{pin} {pin}_b {pin} 0" in deck
        assert f"let p_{pin} = v({pin}) * i(vp{pin})" in deck
    for total in ("i_standby_ua", "i_sleep_low_ua", "i_sleep_high_ua"):
        assert f'echo "{total} = $&{total}"' in deck


def test_sleep_deck_windows_close_each_phase():
    deck = mb.sleep_current_bench()
    changes = sorted({float(t) for t in re.findall(r"^\+ ([\d.]+)n", deck, re.M)})
    assert changes == [20000.0, 40000.0]
    for phase, end in (("standby", 20000.0), ("low", 40000.0), ("high", 60000.0)):
        later = re.search(rf"meas tran w2_{phase} avg total from=(\d+)n to=(\d+)n", deck).groups()
        earlier = re.search(rf"meas tran w1_{phase} avg total from=(\d+)n to=(\d+)n", deck).groups()
        assert float(later[1]) == end and float(earlier[1]) == float(later[0])
        assert float(earlier[0]) - (end - 20000.0) >= 300.0
    # SLEEP low in standby, then high to the end; EN low throughout the standby phase
    assert re.search(r"^Vsleep sleep_s 0 pwl\(0 0\n\+ 20000.000n 0 20000.100n \{vdd\}\)$", deck, re.M)
    assert re.search(r"^Ven en_s 0 pwl\(0 0\n\+ 40000.000n 0 40000.100n \{vdd\}\)$", deck, re.M)


# ENERGY
def test_energy_pair_is_the_costliest():
    cycles, write, read = mb.energy_cycles()
    stored, last_read = {}, None
    for index, cycle in enumerate(cycles):
        before = cycles[index - 1]
        if index == write:
            assert cycle.kind == "w"
            assert cycle.address ^ before.address == 0xF
            assert cycle.bus ^ before.bus == mb.MASK
            assert stored[cycle.address] == ~cycle.data & mb.MASK
        if index == read:
            assert cycle.kind == "r"
            assert cycle.address ^ before.address == 0xF
            assert cycle.bus == before.bus
            assert last_read == ~cycle.data & mb.MASK
        if cycle.kind == "w":
            stored[cycle.address] = cycle.data
        else:
            assert stored[cycle.address] == cycle.data
            last_read = cycle.data
    # the last read checks the measured write
    assert cycles[-1].kind == "r" and cycles[-1].address == cycles[write].address


def test_energy_windows_run_a_period_from_each_input_change():
    cycles, write, read = mb.energy_cycles()
    for assist, period in ((0, mb.PERIOD), (1, mb.ASSIST_PERIOD)):
        deck = mb.energy_bench(assist=assist)
        windows = dict((name, (float(start), float(end))) for name, start, end in
                       re.findall(r"meas tran (e_write|e_read) integ p from=([\d.]+)n to=([\d.]+)n", deck))
        change = lambda index: mb.FIRST_EDGE + index * period - mb.SETUP  # noqa: E731
        assert windows["e_write"] == pytest.approx((change(write), change(write) + period))
        assert windows["e_read"] == pytest.approx((change(read), change(read) + period))


def test_energy_half_step_deck_halves_only_the_step():
    full, half = mb.energy_bench(), mb.energy_bench(step=mb.ENERGY_STEP / 2)
    step = lambda deck: float(re.search(r"^\.tran \S+ \S+ 0 ([\d.]+)n", deck, re.M).group(1))  # noqa: E731
    assert step(half) == pytest.approx(step(full) / 2)
    strip = lambda deck: [line for line in deck.splitlines()[1:] if not line.startswith(".tran")]  # noqa: E731
    assert strip(full) == strip(half)
