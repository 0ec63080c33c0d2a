#!/usr/bin/env python3
"""Types out the whole-macro testbenches from their cycle lists."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "cells"))
import zebmar  # noqa: E402

WORDS = 16
BITS = 16
PERIOD = 12.0       # ns, CLK high for the first half
FIRST_EDGE = 5.0    # ns, first CLK rise; latches are transparent before it
SETUP = 3.0         # ns, inputs move this long before CLK rises
SAMPLE = 10.0       # ns after CLK rises: after CLK falls and precharge is back (review R1)
ASSIST_PERIOD = 20.0  # ns, the datasheet's clock period for writes with WA high at 1.2 V
EDGE = 0.1          # ns, source edges ahead of the kit buffers
SLEEP_SETUP = 2.0   # ns from EN low to SLEEP rising, after the last cycle's CLK-low phase
T_WAKE = 70.0       # ns, the datasheet's least time from SLEEP falling to the next CLK rise
ENERGY_STEP = 0.05  # ns, step limit of the energy decks, where the mean has converged (make energy_step)

CHECKERBOARD = 0x5555
INVERSE = 0xAAAA
MASK = 0xFFFF

# every whole-macro deck saves the outputs and the supply that sets the logic threshold
OUTPUT_SAVES = [f"v(q{b})" for b in range(BITS)] + ["v(vdd)"]


def checkerboard(address):
    return CHECKERBOARD if address % 2 == 0 else INVERSE


def address_code(address):
    """A different word at every address, so that two aliased rows show."""
    low = address | (address ^ 0xF) << 4
    return low | (low ^ 0x3C) << 8


class Cycle:
    def __init__(self, kind, address=0, data=0, test_mode=0, gap=0.0, sleep=0.0, assist=0, bus=None):
        self.kind = kind          # "w" or "r"
        self.address = address
        self.data = data & MASK   # written, or expected from a read
        self.bus = (data if bus is None else bus) & MASK  # D pins
        self.test_mode = test_mode
        self.assist = assist      # WA
        self.gap = gap            # ns of extra CLK-low time before this cycle
        self.sleep = sleep        # ns of SLEEP high within that gap
        if sleep:
            self.gap = SLEEP_SETUP + sleep + T_WAKE


def asleep(kind, address, data, sleep):
    """A cycle that follows a sleep: EN low, SLEEP high for sleep ns, then T_WAKE to its CLK rise."""
    return Cycle(kind, address, data, sleep=sleep)


def pwl(name, points, high="{vdd}", node=None):
    """A PWL source from (time, level) steps, level 0 or 1, on node (default NAME_s)."""
    text = [f"V{name} {node or name + '_s'} 0 pwl(0 {high if points[0][1] else 0}"]
    level = points[0][1]
    for time, value in points[1:]:
        if value == level:
            continue
        before = high if level else "0"
        after = high if value else "0"
        text.append(f"+ {time:.3f}n {before} {time + EDGE:.3f}n {after}")
        level = value
    text[-1] += ")"
    return "\n".join(text)


def buffer(name):
    """The kit buffer that drives input NAME from its source NAME_s."""
    return f"XB{name} {name}_s 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2"


class Bench:
    def __init__(self, title, cycles, late_inputs=False, tail=4.0, sleep_pins=None, period=PERIOD):
        self.title = title
        self.period = period
        # reads are sampled 2 ns before the next CLK rise on a longer period
        self.sample = SAMPLE if period == PERIOD else period - 2.0
        self.cycles = cycles
        self.late_inputs = late_inputs
        self.tail = tail
        self.sleep_pins = sleep_pins  # level of WE, A and D while asleep; None holds them

    def sleep_window(self, index):
        """SLEEP rising and falling (ns) in the gap before cycle index."""
        start = self.rise(index - 1) + self.period + SLEEP_SETUP
        return start, start + self.cycles[index].sleep

    def rise(self, index):
        gaps = sum(cycle.gap for cycle in self.cycles[:index + 1])
        return FIRST_EDGE + index * self.period + gaps

    def change(self, index):
        # Late inputs move just after the previous CLK rise, while the latches
        # still hold the previous cycle.
        if self.late_inputs and index > 0:
            return self.rise(index - 1) + 0.6
        return self.rise(index) - SETUP

    def stop(self):
        return self.rise(len(self.cycles) - 1) + self.period + self.tail

    def signals(self):
        """Every input but CLK, in the macro's pin order, each as its level in a cycle."""
        signals = {"en": lambda c: 1,
                   "we": lambda c: 1 if c.kind == "w" else 0,
                   "tm": lambda c: c.test_mode,
                   "wa": lambda c: c.assist}
        for bit in range(4):
            signals[f"a{bit}"] = lambda c, bit=bit: c.address >> bit & 1
        for bit in range(BITS):
            signals[f"d{bit}"] = lambda c, bit=bit: c.bus >> bit & 1
        return signals

    def input_sources(self):
        sleeps = [i for i, c in enumerate(self.cycles) if c.sleep]
        sources = []
        for name, value in self.signals().items():
            points = [(0.0, value(self.cycles[0]))]
            points += [(self.change(i), value(c)) for i, c in enumerate(self.cycles)]
            for index in sleeps:
                entry = self.sleep_window(index)[0] - SLEEP_SETUP
                if name == "en":
                    points.append((entry, 0))
                elif name != "tm" and self.sleep_pins is not None:
                    points.append((entry, self.sleep_pins))
            sources.append(pwl(name, sorted(points)))
            sources.append(buffer(name))
        return sources + self.clock_sources()

    def sleep_sources(self):
        sleep = [(0.0, 0)]
        for index, cycle in enumerate(self.cycles):
            if cycle.sleep:
                rise, fall = self.sleep_window(index)
                sleep += [(rise, 1), (fall, 0)]
        return [pwl("sleep", sleep), buffer("sleep")]

    def clock_sources(self):
        clock = [(0.0, 0)]
        for index in range(len(self.cycles)):
            clock += [(self.rise(index), 1), (self.rise(index) + self.period / 2, 0)]
        return [pwl("clk", clock), buffer("clk")]

    def netlist(self, initial=None):
        """The macro with its inputs, SLEEP, output loads and any .ic lines, ahead of the analysis."""
        pins = ["clk", *self.signals(), *(f"q{b}" for b in range(BITS)), "vddm", "0", "sleep"]
        data, outputs = pins.index("d0"), pins.index("q0")
        pins = [" ".join(pins[:data]), " ".join(pins[data:outputs]), " ".join(pins[outputs:])]
        lines = [
            f"* {self.title}",
            "* Typed out by benches/make_benches.py; edit that script, not this file.",
            ".include $ROOT/cells/zm_cell.sp",
            ".include $ROOT/cells/zm_array.sp",
            ".include $ROOT/cells/zebmar.sp",
            "",
            "* SUPPLIES",
            "Vdd vdd 0 {vdd}",
            "Vddm vddm 0 {vdd}",
            "",
            "* INPUTS",
            *self.input_sources(),
            *self.sleep_sources(),
            "",
            "* MACRO",
            "XM " + pins[0],
            "+ " + pins[1],
            "+ " + pins[2] + " zebmar",
            "",
            "* LOADS",
        ]
        for bit in range(BITS):
            lines.append(f"XL{bit} q{bit} 0 0 vdd vdd ql{bit} sky130_fd_sc_hd__inv_1")
        return lines + ["", *(initial or [])]

    def deck(self, saves, control, tmax=0.5, options="", initial=None, uic=True):
        lines = self.netlist(initial) + [
            " ".join([".options klu", options]).strip(),
            ".save " + " ".join(saves),
            f".tran 0.02n {self.stop():.3f}n 0 {tmax}n" + (" uic" if initial and uic else ""),
            "",
            ".control",
            "run",
            "let vh = v(vdd)[length(v(vdd)) - 1] / 2",
            *control,
            ".endc",
            ".end",
            "",
        ]
        return "\n".join(lines)

    def read_check(self, also=()):
        """Every read compared bit by bit after CLK has fallen; each vector named in also (a count
        made earlier in the control block) is added to bits_wrong before it is printed."""
        control = ["let bits_wrong = 0"]
        for index, cycle in enumerate(self.cycles):
            if cycle.kind != "r":
                continue
            at = self.rise(index) + self.sample
            for bit in range(BITS):
                expected = cycle.data >> bit & 1
                control.append(f"meas tran s{index}_{bit} find v(q{bit}) at={at:.3f}n")
                control.append(f"let bits_wrong = bits_wrong + ((s{index}_{bit} gt vh) ne {expected})")
                control += [f"if ((s{index}_{bit} gt vh) ne {expected})",
                            f'echo "wrong bit: cycle {index}, address {cycle.address}, bit {bit},'
                            f' expected {expected}, Q at $&s{index}_{bit} V"',
                            "end"]
        control += [f"let bits_wrong = bits_wrong + {name}" for name in also]
        control.append('echo "bits_wrong = $&bits_wrong"')
        return control


def sweep(word_of):
    cycles = [Cycle("w", a, word_of(a)) for a in range(WORDS)]
    cycles += [Cycle("r", a, word_of(a)) for a in range(WORDS)]
    cycles += [Cycle("w", a, ~word_of(a)) for a in range(WORDS)]
    cycles += [Cycle("r", a, ~word_of(a)) for a in range(WORDS)]
    return cycles


def function_bench(assist=0):
    cycles = sweep(checkerboard)
    title = "Zebmar function: checkerboard and inverse over all 16 words"
    for cycle in cycles:
        cycle.assist = assist
    bench = Bench(title + (f", WA high, {ASSIST_PERIOD:g} ns period" if assist else ""), cycles,
                  period=ASSIST_PERIOD if assist else PERIOD)
    return bench.deck(OUTPUT_SAVES, bench.read_check())


def address_bench():
    bench = Bench("Zebmar function: an address-coded word and its complement at every word",
                  sweep(address_code))
    return bench.deck(OUTPUT_SAVES, bench.read_check())


def test_mode_bench(write_period_ns):
    """{w0} {r0 w1} {r1} in test mode, inputs moving just after CLK rises.

    TM is high from the operating point, so the tap starts settled. Test-mode
    writes keep the datasheet's write period, and reads run at the full rate.
    """
    rows = range(4)
    spare = 4
    gap = write_period_ns - PERIOD
    cycles = [Cycle("w", a, 0x0000, 1, gap=gap) for a in (*rows, spare)]
    for a in rows:
        cycles += [Cycle("r", a, 0x0000, 1), Cycle("w", a, MASK, 1, gap=gap)]
    cycles += [Cycle("r", a, MASK, 1) for a in rows]
    cycles += [Cycle("r", spare, 0x0000, 1)]
    cycles[0].gap = 0.0
    bench = Bench("Zebmar test mode: {w0} {r0 w1} {r1} on four words, inputs late", cycles, late_inputs=True)
    # long steps cross the idle write periods, and the edges still set their own
    return bench.deck(OUTPUT_SAVES, bench.read_check(), tmax=10.0)


def access_bench():
    pattern = CHECKERBOARD
    cycles = [
        Cycle("w", 15, pattern), Cycle("w", 0, ~pattern), Cycle("r", 0, ~pattern), Cycle("r", 15, pattern),
        Cycle("w", 15, ~pattern), Cycle("w", 0, pattern), Cycle("r", 0, pattern), Cycle("r", 15, ~pattern),
    ]
    bench = Bench("Zebmar read access: row 15 read with a pattern and its inverse", cycles)
    measured = [3, 7]
    saves = OUTPUT_SAVES + ["v(clk)", "v(xm.sae)", "v(xm.vddp)"]
    saves += [f"v(xm.bl{b})" for b in range(BITS)] + [f"v(xm.blb{b})" for b in range(BITS)]
    # ngspice has no two-argument max or min, so both are spelt out. q_first is the earliest move
    # of any output, 10% of VDD away from the word of the read before, which the March C-
    # controller's capture of Q at the next rising edge relies on; every bit flips in the measured
    # reads, so each bit's old level is known.
    control = ["let t_access = 0", "let split = 10", "let q_first = 1", "let vlo = 0.2 * vh", "let vhi = 1.8 * vh"]
    control += [f"let split{bit} = v(xm.bl{bit}) - v(xm.blb{bit})" for bit in range(BITS)]
    for index in measured:
        rise = bench.rise(index)
        control.append(f"meas tran c{index} when v(clk)=$&vh rise=1 from={rise - 1:.3f}n")
        control.append(f"meas tran e{index} when v(xm.sae)=$&vh rise=1 from={rise:.3f}n")
        for bit in range(BITS):
            edge = "rise" if bench.cycles[index].data >> bit & 1 else "fall"
            control.append(f"meas tran q{index}_{bit} when v(q{bit})=$&vh {edge}=1 from={rise:.3f}n")
            control.append(f"let d = q{index}_{bit} - c{index}")
            control.append("let t_access = (t_access + d + abs(t_access - d)) / 2")
            level = "vlo" if edge == "rise" else "vhi"
            control.append(f"meas tran m{index}_{bit} when v(q{bit})=$&{level} {edge}=1 from={rise - 1:.3f}n")
            control.append(f"let d = m{index}_{bit} - c{index}")
            control.append("let q_first = (q_first + d - abs(q_first - d)) / 2")
            control.append(f"meas tran b{index}_{bit} find split{bit} at=e{index}")
            control.append(f"let d = abs(b{index}_{bit})")
            control.append("let split = (split + d - abs(split - d)) / 2")
    # the header's drop: VDDP at its lowest over each measured read's cycle
    control.append("let header_drop = 0")
    for index in measured:
        rise = bench.rise(index)
        control.append(f"meas tran p{index} min v(xm.vddp) from={rise:.3f}n to={rise + PERIOD:.3f}n")
        control.append(f"let d = v(vdd)[0] - p{index}")
        control.append("let header_drop = (header_drop + d + abs(header_drop - d)) / 2")
    control += [
        "let header_drop_mv = header_drop * 1e3",
        'echo "header_drop_mv = $&header_drop_mv"',
        "let t_access_ns = t_access * 1e9",
        'echo "t_access_ns = $&t_access_ns"',
        'echo "split_v = $&split"',
        "let q_first_ns = q_first * 1e9",
        'echo "q_first_ns = $&q_first_ns"',
    ]
    control += bench.read_check()
    return bench.deck(saves, control, tmax=0.1)


def energy_cycles():
    """The costliest write and read, and their indices. Each moves all four address bits, the
    write moves every D bit and flips every cell of its word, and the read moves every Q with D
    held. A last read checks the measured write."""
    here, there = 0b0101, 0b1010
    word = CHECKERBOARD
    cycles = [Cycle("w", here, word), Cycle("r", here, word), Cycle("w", here, ~word),
              Cycle("w", there, ~word),
              Cycle("w", here, word), Cycle("r", there, ~word, bus=word),
              Cycle("r", here, word)]
    return cycles, 4, 5


def energy_bench(assist=0, step=ENERGY_STEP):
    cycles, write, read = energy_cycles()
    for cycle in cycles:
        cycle.assist = assist
    title = "Zebmar energy: the costliest 16-bit write and 16-bit read"
    if step != ENERGY_STEP:
        title += f", step limit {step:g} ns"
    bench = Bench(title + (f", WA high, {ASSIST_PERIOD:g} ns period" if assist else ""), cycles,
                  period=ASSIST_PERIOD if assist else PERIOD)
    saves = OUTPUT_SAVES + ["i(vddm)"]
    write_from, read_from = bench.change(write), bench.change(read)
    read_to = read_from + bench.period
    control = [
        "let p = -v(vdd) * i(vddm)",
        f"meas tran e_write integ p from={write_from:.3f}n to={read_from:.3f}n",
        f"meas tran e_read integ p from={read_from:.3f}n to={read_to:.3f}n",
        "let e_write_pj = e_write * 1e12",
        "let e_read_pj = e_read * 1e12",
        "let e_avg_pj = (e_write + e_read) / 2 * 1e12",
        'echo "e_write_pj = $&e_write_pj"',
        'echo "e_read_pj = $&e_read_pj"',
        'echo "e_avg_pj = $&e_avg_pj"',
    ]
    control += bench.read_check()
    return bench.deck(saves, control, tmax=step)


def preamble(title, includes):
    """Title, generator line, includes and the supply of a deck typed out here."""
    return [
        f"* {title}",
        "* Typed out by benches/make_benches.py; edit that script, not this file.",
        *(f".include $ROOT/cells/{name}" for name in includes),
        "",
        "* SUPPLIES",
        "Vdd vdd 0 {vdd}",
    ]


def leakage_bench():
    """zm_array alone: every row written at once, then held in standby."""
    lines = preamble("Zebmar array standby leakage, wordlines low, bitlines at VDD", ["zm_cell.sp", "zm_array.sp"])
    lines += [
        "",
        "* WORDLINES, one pulse that writes every row",
        "Vwl wl 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)",
        "",
        "* BITLINES, a column pattern during the pulse, then VDD",
    ]
    currents = ["-i(vdd)"]
    for column in range(BITS):
        low, high = ("bl", "blb") if column % 2 == 0 else ("blb", "bl")
        lines.append(f"V{low}{column} {low}{column} 0 pwl(0 {{vdd}} 0.5n {{vdd}} 0.6n 0 3.5n 0 3.6n {{vdd}})")
        lines.append(f"V{high}{column} {high}{column} 0 {{vdd}}")
        currents += [f"-i(vbl{column})", f"-i(vblb{column})"]
    pins = " ".join(f"bl{c}" for c in range(BITS)) + " " + " ".join(f"blb{c}" for c in range(BITS))
    lines += [
        "",
        "* ARRAY",
        f"XA {pins}",
        "+ " + " ".join("wl" for _ in range(WORDS)) + " vdd 0 zm_array",
        "",
        "* Gear integration, because the trapezoidal rule rings on the supply and bitline currents",
        "* after the write, by far more than the leakage, and the average would keep what is left of it.",
        ".options klu method=gear",
        ".save i(vdd) " + " ".join(f"i(vbl{c}) i(vblb{c})" for c in range(BITS)),
        ".tran 0.05n 30n 0 5n",
        "",
        ".control",
        "run",
        "let total = " + " + ".join(currents[:9]),
    ]
    for start in range(9, len(currents), 8):
        lines.append("let total = total + " + " + ".join(currents[start:start + 8]))
    lines += [
        "meas tran i_standby avg total from=20n to=30n",
        "let i_standby_ua = i_standby * 1e6",
        'echo "i_standby_ua = $&i_standby_ua"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def logic_check(counter, probe, node, at, expected):
    """Measure a node at a time (ns, already formatted) and count it when its logic level is wrong."""
    return [
        f"meas tran {probe} find v({node}) at={at}n",
        f"let {counter} = {counter} + (({probe} gt vh) ne {expected})",
    ]


def row_loads(lines):
    """Each wordline driver sees its wire and the gates of 32 pass gates, as one device."""
    for row in range(WORDS):
        lines.append(f"XG{row} 0 wl{row} 0 0 sky130_fd_pr__nfet_01v8 w={0.84 * 2 * BITS:.2f} l=0.3")
        lines.append(f"CW{row} wl{row} 0 {{c_wl_wire}}")


def decoder_bench():
    """zm_rowdec and the wordline drivers: every address must select its own row alone."""
    period, enable, sample_high, disable = 4.0, 1.0, 2.2, 2.8
    lines = preamble("Zebmar row decoder: one-hot select over all 16 addresses", ["zm_loads.sp"])
    lines += [
        "",
        "* ADDRESSES AND ENABLE, ideal, true and complement",
    ]
    for bit in range(4):
        points = [(0.0, 0)] + [(a * period, a >> bit & 1) for a in range(WORDS)]
        lines.append(pwl(f"a{bit}", points, node=f"a{bit}"))
        inverse = [(t, 1 - v) for t, v in points]
        lines.append(pwl(f"ab{bit}", inverse, node=f"ab{bit}"))
    enable_points = [(0.0, 0)]
    for a in range(WORDS):
        enable_points += [(a * period + enable, 1), (a * period + disable, 0)]
    lines.append(pwl("wlen", enable_points, node="wlen"))
    selects = " ".join(f"selb{r}" for r in range(WORDS))
    lines += [
        "",
        "* DECODER AND WORDLINE DRIVERS",
        "XDEC a0 a1 a2 a3 ab0 ab1 ab2 ab3 wlen " + selects + " vdd 0 zm_rowdec",
    ]
    lines += [f"XWL{r} selb{r} vdd wl{r} vdd 0 zm_wldrv" for r in range(WORDS)]
    lines += ["", "* ROW LOADS"]
    row_loads(lines)
    lines += [
        "",
        ".save " + " ".join(f"v(wl{r})" for r in range(WORDS)) + " v(vdd)",
        f".tran 0.01n {WORDS * period:.1f}n 0 0.05n",
        "",
        ".control",
        "run",
        "let vh = v(vdd)[0] / 2",
        "let decode_errors = 0",
    ]
    # each row is checked high or low with WLEN high, and low before WLEN rises
    for a in range(WORDS):
        for row in range(WORDS):
            for label, at, expected in (("h", sample_high, int(row == a)), ("l", enable - 0.2, 0)):
                probe = f"w{label}{a}_{row}"
                lines += logic_check("decode_errors", probe, f"wl{row}", f"{a * period + at:.2f}", expected)
    lines += ['echo "decode_errors = $&decode_errors"', ".endc", ".end", ""]
    return "\n".join(lines)


def control_slice(bench):
    """zm_ctrl with the decoder, the wordline drivers and the columns without cells, and its latch outputs."""
    columns = range(BITS)
    data = " ".join(f"d{b}" for b in columns)
    latched = " ".join(f"dl{b}" for b in columns)
    selects = " ".join(f"selb{r}" for r in range(WORDS))
    lines = preamble(bench.title, ["zm_loads.sp"])
    lines += [
        "",
        "* INPUTS",
        *bench.input_sources(),
        "",
        "* CONTROL, DECODER AND ROWS",
        "XCTRL clk en we tm wa a0 a1 a2 a3",
        f"+ {data}",
        "+ al0 al1 al2 al3 alb0 alb1 alb2 alb3",
        f"+ {latched}",
        "+ preb wlen wp sae le tml tmw tmf aw vdd 0 zm_ctrl",
        "XDEC al0 al1 al2 al3 alb0 alb1 alb2 alb3 wlen " + selects + " vdd 0 zm_rowdec",
        "XVWL tmf tmw aw wlen vwl vdd 0 zm_vwl",
    ]
    lines += [f"XWL{r} selb{r} vwl wl{r} vdd 0 zm_wldrv" for r in range(WORDS)]
    row_loads(lines)
    lines += ["", "* COLUMNS, without cells"]
    for c in columns:
        lines += [
            f"XPRE{c} bl{c} blb{c} preb vdd zm_pre",
            f"XWD{c} dl{c} wp bl{c} blb{c} vdd 0 zm_wdrv",
            f"XSA{c} bl{c} blb{c} sae so{c} sob{c} vdd 0 zm_sa",
            f"XDO{c} so{c} sob{c} le vdd q{c} vdd 0 zm_dout",
            f"CBL{c} bl{c} 0 {{c_bl_wire}}",
            f"CBLB{c} blb{c} 0 {{c_bl_wire}}",
        ]
    lines += ["", "* CONTROL WIRES"]
    lines += [f"CW{net} {net} 0 {{c_control_wire}}" for net in ("preb", "wp", "sae", "le", "vwl", "wlen")]
    return lines, latch_outputs()


def latch_outputs():
    """zm_ctrl's latched address, data, TM and write assist, each with its level in a cycle."""
    outputs = [(f"al{b}", lambda c, b=b: c.address >> b & 1) for b in range(4)]
    outputs += [(f"alb{b}", lambda c, b=b: 1 - (c.address >> b & 1)) for b in range(4)]
    outputs += [(f"dl{b}", lambda c, b=b: c.bus >> b & 1) for b in range(BITS)]
    outputs += [("tml", lambda c: c.test_mode)]
    outputs += [("aw", lambda c: c.assist * (c.kind == "w") * (1 - c.test_mode))]
    return outputs


def control_bench():
    """zm_ctrl with the decoder and the columns' control loads, inputs moving just after CLK rises.

    The latched address, data and TM must hold what was there at CLK rising for the whole
    CLK-high phase, and follow the inputs again once HOLD has fallen.
    """
    words = [0x0, 0xF, 0x5, 0xA, 0x3, 0xC, 0x9, 0x6]
    cycles = [Cycle("w" if i % 2 else "r", a, address_code(a), test_mode=i % 2) for i, a in enumerate(words)]
    # WA on a plain write, on a test-mode write (TM wins) and on a read, then off again
    cycles += [Cycle("w", 0x7, address_code(0x7), assist=1), Cycle("w", 0xB, address_code(0xB), 1, assist=1),
               Cycle("r", 0x8, address_code(0x8), assist=1), Cycle("w", 0x1, address_code(0x1))]
    bench = Bench("Zebmar control: input latches against inputs that move just after CLK rises", cycles,
                  late_inputs=True)
    lines, outputs = control_slice(bench)
    lines += [
        "",
        ".options klu",
        ".save v(vdd) " + " ".join(f"v({name})" for name, _ in outputs),
        f".tran 0.02n {bench.stop():.3f}n 0 0.5n",
        "",
        ".control",
        "run",
        "let vh = v(vdd)[0] / 2",
        "let latch_errors = 0",
    ]
    # held: late in the CLK-high phase; open: late in the CLK-low phase, after HOLD has fallen
    for index, cycle in enumerate(cycles[:-1]):
        following = cycles[index + 1]
        rise = bench.rise(index)
        for label, at, source in (("h", rise + PERIOD / 2 - 0.3, cycle), ("o", rise + PERIOD - 0.5, following)):
            for name, value in outputs:
                probe = f"{label}{index}_{name}"
                lines += logic_check("latch_errors", probe, name, f"{at:.3f}", value(source))
    lines += ['echo "latch_errors = $&latch_errors"', ".endc", ".end", ""]
    return "\n".join(lines)


class TimingBench(Bench):
    """Two writes whose inputs move at CLK rise minus tsu and back at CLK rise plus th (params, ns)."""

    def __init__(self, old, new, period):
        self.old, self.new = old, new
        super().__init__("Zebmar input timing: setup and hold of the input latches on the whole macro,"
                         " by bisection", [old, new], period=period)

    def input_sources(self):
        rise = self.rise(1)
        sources = []
        for name, value in self.signals().items():
            old, new = ("{vdd}" if value(c) else "0" for c in (self.old, self.new))
            times = [f"{{({rise}-tsu)*1e-9}}", f"{{({rise + EDGE}-tsu)*1e-9}}",
                     f"{{({rise}+th)*1e-9}}", f"{{({rise + EDGE}+th)*1e-9}}"]
            sources.append(f"V{name} {name}_s 0 pwl(0 {old} {times[0]} {old} {times[1]} {new}"
                           f" {times[2]} {new} {times[3]} {old})")
            sources.append(buffer(name))
        return sources + self.clock_sources()


def timing_bench(assist=0):
    """Least setup and hold (ns) of every latched input on the whole macro, the new value judged late
    in the CLK-high phase of the second of two writes.

    Half the address and data bits rise and half fall, and EN and WE stay high. Without the assist
    TM rises and WA stays low; with it (1.2 V, the assisted period) WA rises and TM stays low, since
    TM makes WA ignored. Each transient starts from the operating point, the first write at the first
    CLK rise, and the bisection brackets both ends first, then halves to 16 ps.
    """
    old, new = Cycle("w", 0x5, CHECKERBOARD), Cycle("w", 0xA, INVERSE, test_mode=1 - assist, assist=assist)
    period, low, high, steps = (ASSIST_PERIOD, -2.0, 6.0, 9) if assist else (PERIOD, -1.0, 3.0, 8)
    bench = TimingBench(old, new, period)
    outputs = latch_outputs()
    rise = bench.rise(1)
    at = f"{rise + period / 2 - 0.3:.3f}"
    lines = bench.netlist() + [
        ".param tsu=3 th=3",
        "",
        ".options klu",
        ".save v(vdd) " + " ".join(f"v(xm.{name})" for name, _ in outputs),
        "",
        ".control",
        "* Working vectors are made before the first run, so they live in the const plot.",
        "let vh = 0",
        "let errors = 0",
        "let low_errors = 0",
        "let high_errors = 0",
        "let lo = 0",
        "let hi = 0",
        "let x = 0",
        "let k = 0",
    ]
    for param, other, figure in (("tsu", "th", "setup_ns"), ("th", "tsu", "hold_ns")):
        lines += [
            "",
            f"* {figure.upper()[:-3]}: both ends bracketed first, then {steps} halvings",
            f"alterparam {other}={high}",
            f"let lo = {low}",
            f"let hi = {high}",
            "let k = 0",
            f"while k < {steps + 2}",
            "  let x = (lo + hi)/2",
            "  if k eq 0",
            "    let x = lo",
            "  end",
            "  if k eq 1",
            "    let x = hi",
            "  end",
            f"  alterparam {param}=$&x",
            "  reset",
            f"  tran 0.02n {rise + period / 2:.3f}n 0 0.5n",
            "  let vh = v(vdd)[0]/2",
            "  let errors = 0",
        ]
        for name, value in outputs:
            lines += ["  " + line for line in logic_check("errors", f"p_{name}", f"xm.{name}", at, value(bench.new))]
        lines += [
            "  if k eq 0",
            "    let low_errors = errors",
            "  end",
            "  if k eq 1",
            "    let high_errors = errors",
            "  end",
            "  if k gt 1",
            "    if errors gt 0",
            "      let lo = x",
            "    else",
            "      let hi = x",
            "    end",
            "  end",
            "  let k = k + 1",
            "end",
            "if low_errors gt 0",
            "  if high_errors eq 0",
            f"    let {figure} = hi",
            f'    echo "{figure} = $&{figure}"',
            "  else",
            f'    echo "bracket failed: {param} = {high} ns latched $&high_errors outputs wrong"',
            "  end",
            "else",
            f'  echo "bracket failed: {param} = {low} ns latched every output right"',
            "end",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def array_bench():
    """zm_array alone: a checkerboard and its inverse written and read one row at a time."""
    step = 0.8          # ns a row operation
    pulse = (0.1, 0.5)  # ns, wordline rise and fall within an operation
    sample = 0.45       # ns, split judged while the wordline is still high
    float_at = 0.05     # ns, read: drivers released before the wordline rises
    edge = 0.03         # ns
    split_min = 0.1     # V, the least split that counts as a read

    def stored(row, column, inverse):
        return (row + column + inverse) % 2

    operations = [(kind, row, inverse) for inverse in (0, 1) for kind in ("w", "r") for row in range(WORDS)]
    stop = len(operations) * step

    # wordline, bitline drive and release times
    wordline_points = {row: [] for row in range(WORDS)}
    bitline_points = {f"bl{c}": [] for c in range(BITS)} | {f"blb{c}": [] for c in range(BITS)}
    release = []
    for index, (kind, row, inverse) in enumerate(operations):
        start = index * step
        wordline_points[row].append((start + pulse[0], start + pulse[1]))
        if kind == "w":
            for column in range(BITS):
                value = stored(row, column, inverse)
                low = f"blb{column}" if value else f"bl{column}"
                bitline_points[low].append((start + edge, start + pulse[1] + 0.05))
        else:
            release.append((start + float_at, start + pulse[1] + 0.05))

    def pulses_source(name, pulses, rest, active):
        text = [f"V{name} {name} 0 pwl(0 {rest}"]
        for begin, end in pulses:
            text.append(f"+ {begin:.3f}n {rest} {begin + edge:.3f}n {active} {end:.3f}n {active} {end + edge:.3f}n {rest}")
        text[-1] += ")"
        return "\n".join(text)

    lines = [
        "* Zebmar array read and write: checkerboard and inverse, one row at a time, ideal drivers",
        "* Typed out by benches/make_benches.py; edit that script, not this file.",
        ".include $ROOT/cells/zm_cell.sp",
        ".include $ROOT/cells/zm_array.sp",
        "",
        "* SUPPLIES",
        "Vdd vdd 0 {vdd}",
        "",
        "* WORDLINES",
    ]
    for row in range(WORDS):
        lines.append(pulses_source(f"wl{row}", wordline_points[row], "0", "{vdd}"))
    lines += [
        "",
        "* BITLINE DRIVERS, precharge level or write data, released to float on reads",
        ".model release_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12",
        pulses_source("drive", release, "1", "0"),
    ]
    for name, pulses in bitline_points.items():
        lines.append(pulses_source(f"{name}_s", pulses, "{vdd}", "0"))
        lines.append(f"S{name} {name}_s {name} drive 0 release_switch")
    pins = " ".join(f"bl{c}" for c in range(BITS)) + " " + " ".join(f"blb{c}" for c in range(BITS))
    lines += [
        "",
        "* ARRAY",
        f"XA {pins}",
        "+ " + " ".join(f"wl{r}" for r in range(WORDS)) + " vdd 0 zm_array",
        "",
        ".options klu",
        ".save " + " ".join(f"v(bl{c}) v(blb{c})" for c in range(BITS)),
        f".tran 0.01n {stop:.3f}n 0 0.1n",
        "",
        ".control",
        "run",
        "let bits_wrong = 0",
    ]
    lines += [f"let split{c} = v(bl{c}) - v(blb{c})" for c in range(BITS)]
    for index, (kind, row, inverse) in enumerate(operations):
        if kind != "r":
            continue
        at = index * step + sample
        for column in range(BITS):
            name = f"s{index}_{column}"
            lines.append(f"meas tran {name} find split{column} at={at:.3f}n")
            if stored(row, column, inverse):
                lines.append(f"let bits_wrong = bits_wrong + ({name} lt {split_min})")
            else:
                lines.append(f"let bits_wrong = bits_wrong + ({name} gt {-split_min})")
    lines += [
        'echo "bits_wrong = $&bits_wrong"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


SLEEP_NS = 400.0      # long enough for the discharge to take VDDP below 0.2 V at every corner
# Gear integration for the decks with long quiet stretches: there the trapezoidal rule's step-to-step
# ringing on the stiff supply nodes grows with the 2 ns steps and reached the cells.
SLEEP_OPTIONS = "method=gear"
PINS = ["clk", "en", "we", "tm", "wa"] + [f"a{b}" for b in range(4)] + [f"d{b}" for b in range(BITS)]


def cell_bits(word_of):
    """(instance path, bit) of every cell of the extracted array, row by row, holding word_of(row)."""
    return [(f"xm.xarray.x{row}_{column}", word_of(row) >> column & 1)
            for row in range(WORDS) for column in range(BITS)]


def stored_words(word_of):
    """.ic lines that give every cell of the extracted array its bit of word_of(row)."""
    return [f".ic v({cell}_q)={'{vdd}' if bit else 0} v({cell}_qb)={0 if bit else '{vdd}'}"
            for cell, bit in cell_bits(word_of)]


def held_outputs():
    """.ic lines that give every output latch a defined state (Q high), as a read would."""
    return [f".ic v(xm.xdo{c}.x)=0 v(xm.xdo{c}.xb)={{vdd}}" for c in range(BITS)]


def sleep_current_bench():
    """The macro with EN low, then asleep with every input low, then with every input high.

    Each always-on group has its own supply here, and each pin's buffer reaches the pin through a
    zero-volt source. The transient starts from .ic with uic: an address-coded word in every row
    of the extracted array and a defined output latch, every other node at 0 V, from which the
    periphery powers up with EN low and CLK low. A symmetric operating point would leave cells at
    VDD/2, and finding it took minutes.
    """
    settle, window, phase_length = 19000.0, 1000.0, 20000.0
    groups = list(zebmar.PROBE.values())
    labels = {"VDDA": "array", "VDDO": "dout", "VDDS": "sleep_block", "VDDW": "wells"}
    pins = PINS + ["sleep"]
    # standby levels: EN, WE, TM and CLK low, half the address and data pins high
    standby = {"sleep": 0, "a0": 1, "a2": 1} | {f"d{b}": 1 for b in range(0, BITS, 2)}
    phases = [("standby", lambda pin: standby.get(pin, 0)),
              ("low", lambda pin: int(pin == "sleep")),
              ("high", lambda pin: 1)]
    lines = [
        "* Zebmar standby and sleep current: EN low, then SLEEP high with every input low and high",
        "* Typed out by benches/make_benches.py; edit that script, not this file.",
        ".include $ROOT/cells/zm_cell.sp",
        ".include $ROOT/cells/zm_array.sp",
        ".include $ROOT/cells/zebmar_probe.sp",
        "",
        "* SUPPLIES, one for the bench and one for each always-on group",
        "Vdd vdd 0 {vdd}",
        *(f"V{rail.lower()} {rail.lower()} 0 {{vdd}}" for rail in groups),
        "",
        "* INPUTS, each buffer reaches its pin through a zero-volt source",
    ]
    for name in pins:
        lines.append(pwl(name, [(index * phase_length, level(name)) for index, (_, level) in enumerate(phases)]))
        lines.append(f"XB{name} {name}_s 0 0 vdd vdd {name}_b sky130_fd_sc_hd__buf_2")
        lines.append(f"Vp{name} {name}_b {name} 0")
    lines += [
        "",
        "* MACRO",
        "XM clk en we tm wa a0 a1 a2 a3",
        "+ " + " ".join(f"d{b}" for b in range(BITS)),
        "+ " + " ".join(f"q{b}" for b in range(BITS)) + " " + " ".join(r.lower() for r in groups) + " 0 sleep zebmar_probe",
        "",
        "* LOADS",
        *(f"XL{b} q{b} 0 0 vdd vdd ql{b} sky130_fd_sc_hd__inv_1" for b in range(BITS)),
        "",
        "* STORED DATA AND OUTPUTS",
        *stored_words(address_code),
        *held_outputs(),
        "",
        "* Gear integration: with the long steps of a static deck, the trapezoidal rule rings from",
        "* step to step by tens of uA on each supply, and the nA figure is the small difference.",
        f".options klu {SLEEP_OPTIONS}",
        ".save " + " ".join(f"i(v{r.lower()})" for r in groups) + " "
        + " ".join(f"v({n}) i(vp{n})" for n in pins) + " v(vdd)",
        f".tran 0.1n {len(phases) * phase_length:.0f}n 0 100n uic",
        "",
        ".control",
        "run",
        "let rise_pct = -100",
        "let vsupply = v(vdd)[0]",
    ]
    # Each group's current and the pins' over the later of two windows at the end of each phase.
    # A pin held high adds its whole current and a pin held low only returns current already drawn
    # from VDD, so the pins count as their power over VDD. Leakage into nodes that start at 0 V
    # dies away over microseconds, so a figure is an upper bound while the current still falls.
    for index, (phase, _) in enumerate(phases):
        end = index * phase_length + settle + window
        first, second = (end - 2 * window, end - window), (end - window, end)
        parts = []
        for rail in groups:
            name = f"i_{labels[rail]}_{phase}"
            lines.append(f"meas tran {name} avg i(v{rail.lower()}) from={second[0]:.0f}n to={second[1]:.0f}n")
            lines.append(f"let {name}_ua = -{name} * 1e6")
            lines.append(f'echo "{name}_ua = $&{name}_ua"')
            parts.append(f"{name}_ua")
        lines.append(f"let i_pins_{phase}_ua = 0")
        for pin in pins:
            lines.append(f"let p_{pin} = v({pin}) * i(vp{pin})")
            lines.append(f"meas tran p_{pin}_{phase} avg p_{pin} from={second[0]:.0f}n to={second[1]:.0f}n")
            lines.append(f"let i_pins_{phase}_ua = i_pins_{phase}_ua + p_{pin}_{phase} / vsupply * 1e6")
        lines.append(f'echo "i_pins_{phase}_ua = $&i_pins_{phase}_ua"')
        total = "i_standby_ua" if phase == "standby" else f"i_sleep_{phase}_ua"
        lines.append(f"let {total} = i_pins_{phase}_ua + " + " + ".join(parts))
        lines.append(f'echo "{total} = $&{total}"')
        terms = " + ".join(f"i(v{r.lower()})" for r in groups)
        lines.append(f"let total = -({terms})")
        for label, (begin, stop) in (("w1", first), ("w2", second)):
            lines.append(f"meas tran {label}_{phase} avg total from={begin:.0f}n to={stop:.0f}n")
        lines.append(f"let d = (w2_{phase} - w1_{phase}) / w1_{phase} * 100")
        if phase == "standby":
            lines += ["let i_window1_ua = w1_standby * 1e6", "let i_window2_ua = w2_standby * 1e6",
                      "let window_disagreement_pct = abs(d)",
                      'echo "i_window1_ua = $&i_window1_ua"', 'echo "i_window2_ua = $&i_window2_ua"',
                      'echo "window_disagreement_pct = $&window_disagreement_pct"']
        else:
            lines.append("let rise_pct = (rise_pct + d + abs(rise_pct - d)) / 2")
    lines += ['echo "sleep_rise_pct = $&rise_pct"', ".endc", ".end", ""]
    return "\n".join(lines)


def wake_check(bench, index):
    """t_wake after the sleep before cycle index: VDDP, every bitline and AWAKE back up."""
    fall = bench.sleep_window(index)[1]
    control = [
        f"meas tran vddp_asleep find v(xm.vddp) at={fall - 1:.3f}n",
        'echo "vddp_asleep_v = $&vddp_asleep"',
        f"meas tran s_fall when v(sleep)=$&vh fall=1 from={fall - 1:.3f}n",
        "let last = s_fall",
        f"meas tran up_vddp when v(xm.vddp)=$&vup rise=1 from={fall:.3f}n",
        f"meas tran up_awake when v(xm.awake)=$&vh rise=1 from={fall:.3f}n",
        "let last = (last + up_vddp + abs(last - up_vddp)) / 2",
        "let last = (last + up_awake + abs(last - up_awake)) / 2",
    ]
    for line in [f"bl{b}" for b in range(BITS)] + [f"blb{b}" for b in range(BITS)]:
        control.append(f"meas tran up_{line} when v(xm.{line})=$&vbl rise=1 from={fall:.3f}n")
        control.append(f"let last = (last + up_{line} + abs(last - up_{line})) / 2")
    control += ["let t_wake_ns = (last - s_fall) * 1e9", 'echo "t_wake_ns = $&t_wake_ns"']
    return control


def retention_bench():
    """Every word written, SLEEP with every input high, woken after T_WAKE and read back.

    The transient starts from .ic with uic, each cell holding the complement of the word that
    will be written, so a write that does not take shows, and T_WAKE before the first CLK rise
    for the periphery to power up. Finding the operating point took minutes.
    """
    cycles = [Cycle("w", a, address_code(a)) for a in range(WORDS)]
    cycles[0].gap = T_WAKE
    cycles += [asleep("r", 0, address_code(0), SLEEP_NS)]
    cycles += [Cycle("r", a, address_code(a)) for a in range(1, WORDS)]
    bench = Bench("Zebmar retention: every word through sleep with the inputs high, then read back",
                  cycles, sleep_pins=1)
    saves = OUTPUT_SAVES + ["v(sleep)", "v(xm.vddp)", "v(xm.awake)"]
    saves += [f"v(xm.bl{b})" for b in range(BITS)] + [f"v(xm.blb{b})" for b in range(BITS)]
    control = ["let vup = 0.98 * 2 * vh", "let vbl = 0.95 * 2 * vh"]
    control += wake_check(bench, WORDS)
    control += bench.read_check()
    initial = ["* START", *stored_words(lambda a: ~address_code(a)), *held_outputs(), ""]
    return bench.deck(saves, control, tmax=2.0, options=SLEEP_OPTIONS, initial=initial)


class AbortBench(Bench):
    """SLEEP raised in the middle of the first cycle, a write with CLK high."""

    def sleep_sources(self):
        rise = self.rise(0) + 1.5
        fall = rise + SLEEP_NS
        return [pwl("sleep", [(0.0, 0), (rise, 1), (fall, 0)]), buffer("sleep")]


def sleep_abort_bench():
    """Against the datasheet's rule: the other words keep their data and the macro works after wake.

    The transient starts from .ic with uic, every word holding its address-coded word, and T_WAKE
    before the first CLK rise for the periphery to power up. Word 5's write is cut by SLEEP. The
    first cycle after wake comes T_WAKE after SLEEP falls; word 5 is then written and read again.
    """
    victim = 5
    first_gap = 1.5 + SLEEP_NS + T_WAKE - PERIOD
    cycles = [Cycle("w", victim, ~address_code(victim), gap=T_WAKE)]
    others = [a for a in range(WORDS) if a != victim]
    cycles += [Cycle("r", others[0], address_code(others[0]), gap=first_gap)]
    cycles += [Cycle("r", a, address_code(a)) for a in others[1:]]
    cycles += [Cycle("w", victim, ~address_code(victim)), Cycle("r", victim, ~address_code(victim))]
    bench = AbortBench("Zebmar sleep against the rule: SLEEP raised during a write with CLK high", cycles)
    initial = ["* START", *stored_words(address_code), *held_outputs(), ""]
    return bench.deck(OUTPUT_SAVES, bench.read_check(), tmax=2.0, options=SLEEP_OPTIONS, initial=initial)


# WORDLINE ASSIST
def boost_check(bench, index, row):
    """Lowest rise of the selected wordline above VDD, from the wordline's peak after the kick
    to WLEN falling, which starts the wordline's own fall, on assisted write index; and the kick."""
    start = bench.rise(index)
    tag = f"c{index}"
    return [
        f"meas tran kick_{tag} when v(xm.xvwl.plate)=$&vh rise=1 from={start:.3f}n",
        f"meas tran end_{tag} when v(xm.wlen)=$&vh fall=1 from={start:.3f}n",
        f"meas tran peak_{tag} max_at v(xm.wl{row}) from=$&kick_{tag} to=$&end_{tag}",
        f"meas tran top_{tag} max v(xm.wl{row}) from=$&kick_{tag} to=$&end_{tag}",
        f"meas tran low_{tag} min v(xm.wl{row}) from=$&peak_{tag} to=$&end_{tag}",
        f"let rise_{tag} = low_{tag} - 2 * vh",
        f"let bleed_{tag} = top_{tag} - low_{tag}",
        f"let boost_bleed_v = (boost_bleed_v + bleed_{tag} + abs(boost_bleed_v - bleed_{tag})) / 2",
        f"let wl_boost_v = (wl_boost_v + rise_{tag} - abs(wl_boost_v - rise_{tag})) / 2",
        f"let window_{tag} = (end_{tag} - kick_{tag}) * 1e9",
        f"let boost_window_ns = (boost_window_ns + window_{tag} - abs(boost_window_ns - window_{tag})) / 2",
    ]


def assist_bench():
    """Two assisted writes, rows 0 and 15, read back: the boost on the selected wordline and the VWL peak."""
    cycles = [Cycle("w", 0, CHECKERBOARD, assist=1), Cycle("w", 15, INVERSE, assist=1),
              Cycle("r", 0, CHECKERBOARD, assist=1), Cycle("r", 15, INVERSE, assist=1)]
    bench = Bench(f"Zebmar wordline assist: the boosted wordline on two writes with WA high, {ASSIST_PERIOD:g} ns period",
                  cycles, period=ASSIST_PERIOD)
    saves = OUTPUT_SAVES + ["v(xm.wl0)", "v(xm.wl15)", "v(xm.vwl)", "v(xm.xvwl.plate)", "v(xm.wlen)"]
    control = ["let wl_boost_v = 10", "let boost_window_ns = 1e3", "let boost_bleed_v = 0"]
    control += boost_check(bench, 0, 0) + boost_check(bench, 1, 15)
    control += ['echo "wl_boost_v = $&wl_boost_v"', 'echo "boost_window_ns = $&boost_window_ns"',
                'echo "boost_bleed_v = $&boost_bleed_v"',
                "meas tran vwl_max max v(xm.vwl)", "let vwl_peak_v = vwl_max",
                'echo "vwl_peak_v = $&vwl_peak_v"']
    control += bench.read_check()
    return bench.deck(saves, control)


def start_check(bench, word_of):
    """Every cell's Q 1 ns before the first CLK rise against word_of(row); a cell that has left its
    start counts as a bit read wrong, so a write can never pass on a cell that already held its data."""
    at = bench.rise(0) - 1.0
    control = ["let start_wrong = 0"]
    for cell, bit in cell_bits(word_of):
        tag = "q0_" + cell.removeprefix("xm.xarray.x")
        control += [f"meas tran {tag} find v({cell}_q) at={at:.3f}n",
                    f"let start_wrong = start_wrong + (({tag} gt vh) ne {bit})"]
    return control + ['echo "start_wrong = $&start_wrong"']


def write_mc_bench(assist):
    """Every word written once over its complement, then read, for runs with mismatch.

    The transient starts from .ic with uic, each cell holding the complement of the word that will
    be written, so every cell of the array takes one real write, and T_WAKE before the first CLK
    rise for the periphery to power up. Solving the operating point with those .ic lines took
    about 390 s of each run. Every cell's Q is checked before the first write.
    """
    cycles = [Cycle("w", a, checkerboard(a), assist=assist) for a in range(WORDS)]
    cycles += [Cycle("r", a, checkerboard(a), assist=assist) for a in range(WORDS)]
    cycles[0].gap = T_WAKE
    title = "Zebmar dynamic write: every cell written once through the self-timed write pulse"
    bench = Bench(title + (f", WA high, {ASSIST_PERIOD:g} ns period" if assist else ""), cycles,
                  period=ASSIST_PERIOD if assist else PERIOD)
    start = lambda a: ~checkerboard(a)  # noqa: E731
    initial = ["* START", *stored_words(start), *held_outputs(), ""]
    saves = OUTPUT_SAVES + [f"v({cell}_q)" for cell, _ in cell_bits(start)]
    control = start_check(bench, start) + bench.read_check(also=["start_wrong"])
    return bench.deck(saves, control, initial=initial)


def main(folder):
    decks = {
        "function.sp": function_bench(),
        "function_address.sp": address_bench(),
        "access.sp": access_bench(),
        "energy.sp": energy_bench(),
        "energy_half_step.sp": energy_bench(step=ENERGY_STEP / 2),
        "tm_function.sp": test_mode_bench(write_period_ns=600.0),
        "timing.sp": timing_bench(),
        "timing_assist.sp": timing_bench(assist=1),
        "leakage.sp": leakage_bench(),
        "decoder.sp": decoder_bench(),
        "control.sp": control_bench(),
        "array_rw.sp": array_bench(),
        "sleep.sp": sleep_current_bench(),
        "retention.sp": retention_bench(),
        "sleep_abort.sp": sleep_abort_bench(),
        "assist.sp": assist_bench(),
        "function_assist.sp": function_bench(assist=1),
        "energy_assist.sp": energy_bench(assist=1),
        "write_mc.sp": write_mc_bench(assist=0),
        "write_mc_assist.sp": write_mc_bench(assist=1),
    }
    for name, text in decks.items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent)
