#!/usr/bin/env python3

import common

CORNER = "tt"
OUT = "build/plots/sleep"
ROW = 0               # the first word read after wake
BIT = 4
BEFORE, AFTER = 20e-9, 30e-9


def main():
    # The retention run holds the extracted array, so make layout and make wire_loads come first.
    run = {"commit": common.commit(), "commands": [common.sim(["retention"], CORNER, OUT)]}
    folder = common.corner_folder(common.ROOT / OUT, "retention", CORNER)
    supply, temperature = common.deck_conditions((folder / "run.sp").read_text())
    printed = common.read_figures(folder / "run.log", ["bits_wrong", "t_wake_ns", "vddp_asleep_v"])
    if printed["bits_wrong"] != 0:
        raise common.PlotError(f"the retention run read {printed['bits_wrong']:g} bits wrong")

    # RERUN WITH WAVEFORMS
    nodes = ["v(sleep)", "v(clk)", "v(xm.vddp)", "v(xm.awake)", f"v(xm.wl{ROW})", f"v(q{BIT})", "v(vdd)"]
    deck = common.plot_deck((folder / "run.sp").read_text(), nodes,
                            "wrdata sleep_wave.txt " + " ".join(nodes))
    rerun = common.figures_in(common.rerun(folder, deck, "plot"), ["bits_wrong", "t_wake_ns"], folder / "plot.log")
    if rerun["bits_wrong"] != 0 or abs(rerun["t_wake_ns"] - printed["t_wake_ns"]) > 1e-3:
        raise common.PlotError("the rerun differs from the signoff run")
    time, (sleep, clk, vddp, awake, wordline, q, vdd) = common.read_wrdata(folder / "sleep_wave.txt", len(nodes))

    # EVENTS
    half = vdd[-1] / 2
    entry = common.crossing(time, sleep, half, True)
    wake = common.crossing(time, sleep, half, False, entry)
    first_read = common.crossing(time, clk, half, True, wake)
    spans = [(entry - BEFORE, entry + AFTER), (wake - BEFORE, first_read + AFTER)]

    # FIGURE
    plt = common.pyplot()
    figure, axes = plt.subplots(3, 2, figsize=(7.2, 6.0), sharey="row", layout="constrained",
                                gridspec_kw={"width_ratios": [1, 2]})
    for column, (start, stop) in enumerate(spans):
        window = (time >= start) & (time <= stop)
        t = time[window] * 1e9
        top, middle, bottom = axes[:, column]
        top.plot(t, sleep[window], label="SLEEP")
        top.plot(t, awake[window], label="AWAKE")
        top.plot(t, clk[window], label="CLK")
        middle.plot(t, vddp[window], color="tab:red", label="VDDP")
        middle.plot(t, wordline[window], color="tab:purple", label=f"WL{ROW}")
        bottom.plot(t, q[window], color="tab:green", label=f"Q{BIT}")
        bottom.set_xlabel("time (ns)")
        for panel in (top, middle, bottom):
            panel.set_ylim(-0.1, vdd[-1] + 0.15)
            if column == 0:
                panel.set_ylabel("V")
            if column == 1:
                panel.legend(loc="center right", fontsize="small")
    axes[0, 0].set_title("entry")
    axes[0, 1].set_title(f"wake, t_wake {printed['t_wake_ns']:.1f} ns, first read of word {ROW}")
    title = (f"Sleep and wake, {CORNER}, {supply:g} V, {temperature:g} C, extracted array, no mismatch; "
             f"VDDP asleep {printed['vddp_asleep_v'] * 1e3:.1f} mV")
    figure.suptitle(title, fontsize="medium")
    common.save(figure, "sleep.png")

    common.report("sleep.png", title, [
        f"t_wake_ns = {printed['t_wake_ns']:.5g}, bits_wrong = {printed['bits_wrong']:g} (signoff run and rerun)",
        f"SLEEP rises at {entry * 1e9:.1f} ns and falls at {wake * 1e9:.1f} ns; first CLK rise at {first_read * 1e9:.1f} ns",
        f"rerun: ngspice -b plot.sp in {folder.relative_to(common.ROOT)}",
    ], run)
    return 0


if __name__ == "__main__":
    common.run_script(main, "sleep.py")
