#!/usr/bin/env python3

import numpy as np

import common

CORNER = "ss"
OUT = "build/plots/access"
ROW = 15              # the row that the access bench reads
READS = (3, 7)        # its measured read cycles
BITS = 16
BEFORE, AFTER = 1.0e-9, 8.0e-9


def worst_bit(figures):
    """Read cycle, bit and CLK-to-Q delay of the slowest output in the access bench's measures."""
    delays = {(cycle, bit): figures[f"q{cycle}_{bit}"] - figures[f"c{cycle}"]
              for cycle in READS for bit in range(BITS)}
    cycle, bit = max(delays, key=delays.get)
    return cycle, bit, delays[(cycle, bit)]


def measure_names():
    names = [f"c{cycle}" for cycle in READS] + [f"e{cycle}" for cycle in READS]
    names += [f"q{cycle}_{bit}" for cycle in READS for bit in range(BITS)]
    return names + ["t_access_ns", "split_v"]


def main():
    # The access run holds the extracted array, so make layout and make wire_loads must come
    # first (make plots does both).
    run = {"commit": common.commit(), "commands": [common.sim(["access"], CORNER, OUT)]}
    folder = common.corner_folder(common.ROOT / OUT, "access", CORNER)
    supply, temperature = common.deck_conditions((folder / "run.sp").read_text())
    printed = common.read_figures(folder / "run.log", measure_names())
    cycle, bit, delay = worst_bit(printed)
    if abs(delay * 1e9 - printed["t_access_ns"]) > 1e-4:
        raise common.PlotError(f"the slowest measured bit ({delay * 1e9:.5f} ns) is not t_access_ns")

    # RERUN WITH WAVEFORMS
    # The access deck saves only the nodes it measures. The deck that signoff left in the run
    # folder is run again there with the nodes below saved and written out by wrdata.
    nodes = ["v(clk)", f"v(xm.wl{ROW})", "v(xm.sae)", f"v(xm.bl{bit})", f"v(xm.blb{bit})", f"v(q{bit})", "v(vdd)"]
    deck = common.plot_deck((folder / "run.sp").read_text(), nodes,
                            "wrdata access_wave.txt " + " ".join(nodes))
    rerun = common.figures_in(common.rerun(folder, deck, "plot"), ["t_access_ns"], folder / "plot.log")
    if abs(rerun["t_access_ns"] - printed["t_access_ns"]) > 1e-4:
        raise common.PlotError("the rerun's access time differs from the signoff run's")
    time, (clk, wordline, sae, bitline, bitline_bar, q, vdd) = common.read_wrdata(folder / "access_wave.txt", len(nodes))

    # EVENTS
    half = vdd[-1] / 2
    clock = printed[f"c{cycle}"]
    sense = printed[f"e{cycle}"]
    output = clock + delay
    window = (time >= clock - BEFORE) & (time <= clock + AFTER)
    if common.crossing(time, wordline, half, True, clock) > sense:
        raise common.PlotError(f"wordline {ROW} does not rise before SAE")
    split = np.interp(sense, time, bitline - bitline_bar)
    t = (time[window] - clock) * 1e9

    # FIGURE
    plt = common.pyplot()
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True, layout="constrained")
    top, middle, bottom = axes
    top.plot(t, clk[window], label="CLK")
    top.plot(t, wordline[window], label=f"WL{ROW}")
    top.plot(t, sae[window], label="SAE")
    middle.plot(t, bitline[window], label=f"BL{bit}")
    middle.plot(t, bitline_bar[window], label=f"BLB{bit}")
    bottom.plot(t, q[window], color="tab:green", label=f"Q{bit}")
    for panel in axes:
        panel.axvline(0, color="0.4", linestyle="--", linewidth=0.8)
        panel.axvline((sense - clock) * 1e9, color="tab:green", linestyle=":", linewidth=0.8)
        panel.set_ylabel("V")
        panel.set_ylim(-0.1, vdd[-1] + 0.15)
        panel.legend(loc="center right")
    middle.annotate(f"split at SAE {abs(split):.2f} V", ((sense - clock) * 1e9, vdd[-1] / 2),
                    xytext=(6, 0), textcoords="offset points", va="center")
    bottom.axhline(half, color="0.6", linewidth=0.6)
    bottom.annotate("", (delay * 1e9, half), (0, half), arrowprops={"arrowstyle": "<->"})
    bottom.text(delay * 1e9 / 2, half + 0.12, f"t_access {delay * 1e9:.2f} ns", ha="center")
    bottom.set_xlabel("time from CLK rising (ns)")
    title = (f"Read access, {CORNER}, {supply:g} V, {temperature:g} C, extracted array, no mismatch\n"
             f"row {ROW}, cycle {cycle + 1} of the bench, slowest output Q{bit}: CLK to Q {delay * 1e9:.2f} ns")
    top.set_title(title)
    common.save(figure, "access.png")

    common.report("access.png", title.replace("\n", ", "), [
        f"t_access_ns = {printed['t_access_ns']:.5g} (signoff run), {rerun['t_access_ns']:.5g} (rerun)",
        f"slowest output Q{bit}, read cycle {cycle + 1}, CLK rising at {clock * 1e9:.3f} ns, Q at {output * 1e9:.3f} ns",
        f"BL{bit} - BLB{bit} at SAE rising: {split:.3f} V; split_v (smallest of 32) = {printed['split_v']:.4g} V",
        f"rerun: ngspice -b plot.sp in {folder.relative_to(common.ROOT)}",
    ], run)
    return 0


if __name__ == "__main__":
    common.run_script(main, "access.py")
