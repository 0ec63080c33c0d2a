#!/usr/bin/env python3

import numpy as np

import common

CORNERS = ["tt", "fs", "sf"]
OUT = "build/plots/tm_wordline"
DROP_LIMITS = (0.25, 0.45)  # V below VDD, the specification's
NODES = ["v(vdd)", "v(tm)", "v(clk)", "v(wl0)", "v(vwl)"]
MEASURES = ["tstart", "tend", "ttop", "wl_low", "wl_drop"]
COLOURS = {"tt": "tab:blue", "fs": "tab:orange", "sf": "tab:green"}


def measured_write(folder):
    """Waveforms of a rerun and the figures of the signoff run, checked against each other."""
    printed = common.read_figures(folder / "run.log", MEASURES)

    # tm_level saves only what it measures. The deck that signoff left in the run folder is run
    # again there with TM added to its saves and the nodes written out by wrdata.
    text = (folder / "run.sp").read_text()
    deck = common.plot_deck(text, NODES, "wrdata tm_wave.txt " + " ".join(NODES))
    rerun = common.figures_in(common.rerun(folder, deck, "plot"), ["wl_drop"], folder / "plot.log")
    if abs(rerun["wl_drop"] - printed["wl_drop"]) > 1e-5:
        raise common.PlotError(f"{folder}: the rerun's wl_drop differs from the signoff run's")
    time, waves = common.read_wrdata(folder / "tm_wave.txt", len(NODES))
    waves = dict(zip(NODES, waves))
    # meas interpolates at the start of its window, between points that wrdata does not hold,
    # so the saved points may sit a few mV above wl_low
    plateau = (time >= printed["ttop"]) & (time <= printed["tend"])
    if not plateau.any() or abs(waves["v(wl0)"][plateau].min() - printed["wl_low"]) > 5e-3:
        raise common.PlotError(f"{folder}: the saved wordline does not give wl_low")
    return printed, common.deck_conditions(text), time, waves


def main():
    run = {"commit": common.commit(), "commands": [common.sim(["tm_level"], ",".join(CORNERS), OUT)]}
    results = {corner: measured_write(common.corner_folder(common.ROOT / OUT, "tm_level", corner))
               for corner in CORNERS}

    plt = common.pyplot()
    figure, (whole, write) = plt.subplots(2, 1, figsize=(6.6, 6.2), layout="constrained",
                                          gridspec_kw={"height_ratios": [1, 1.4]})

    # WHOLE RUN AT TT
    printed, (supply, _), time, waves = results["tt"]
    whole.plot(time * 1e6, waves["v(tm)"], color="0.6", linewidth=0.8, label="TM")
    whole.plot(time * 1e6, waves["v(vwl)"], color="tab:purple", linewidth=0.8, label="VWL")
    whole.plot(time * 1e6, waves["v(wl0)"], color="tab:blue", linewidth=0.8, label="WL0")
    whole.axvspan(printed["tstart"] * 1e6, printed["tend"] * 1e6, color="tab:red", alpha=0.2,
                  label="measured write")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("V")
    whole.set_xlim(0, time[-1] * 1e6)
    whole.set_title(f"tt, {supply:g} V: TM rises, 3 us wait, 15 test-mode writes, 1.2 us pause, measured write",
                    fontsize=8)
    whole.legend(loc="center left", fontsize=7)

    # MEASURED WRITE AT THREE CORNERS
    lines = []
    for corner, (printed, (supply, temperature), time, waves) in results.items():
        start = printed["tstart"]
        span = (time >= start - 20e-9) & (time <= printed["tend"] + 30e-9)
        offset = (time[span] - start) * 1e9
        level = waves["v(wl0)"][span] - waves["v(vdd)"][span]
        label = f"{corner}, {supply:g} V, {temperature:g} C: drop {printed['wl_drop']:.3f} V"
        write.plot(offset, level, color=COLOURS[corner], linewidth=1.0, label=label)
        plateau = np.flatnonzero((time >= printed["ttop"]) & (time <= printed["tend"]))
        at = plateau[np.argmin(waves["v(wl0)"][plateau])]
        write.plot((time[at] - start) * 1e9, printed["wl_low"] - waves["v(vdd)"][at], "o",
                   color=COLOURS[corner], markersize=4)
        lines.append(f"{corner}, {supply:g} V, {temperature:g} C: wl_drop = {printed['wl_drop']:.4f} V, "
                     f"window {(printed['ttop'] - start) * 1e9:.1f} to {(printed['tend'] - start) * 1e9:.1f} ns "
                     f"after CLK rises, lowest saved point at {(time[at] - start) * 1e9:.1f} ns")
    for limit in DROP_LIMITS:
        write.axhline(-limit, color="tab:red", linestyle="--", linewidth=0.9)
        write.text(0.98, -limit + 0.008, f"VDD - {limit:.2f} V", transform=write.get_yaxis_transform(),
                   va="bottom", ha="right", fontsize=7, color="tab:red")
    write.set_ylim(-0.55, 0.05)
    write.set_xlabel("time from CLK rising, measured write (ns)")
    write.set_ylabel("WL0 - VDD (V)")
    write.legend(loc="upper center", fontsize=7)

    drops = {corner: results[corner][0]["wl_drop"] for corner in CORNERS}
    conditions = ", ".join(f"{corner} {results[corner][1][0]:g} V {results[corner][1][1]:g} C" for corner in CORNERS)
    title = (f"Test-mode wordline level, tm_level (row slice, no mismatch)\n{conditions}\n"
             f"drop {min(drops.values()):.3f} to {max(drops.values()):.3f} V against limits "
             f"{DROP_LIMITS[0]} to {DROP_LIMITS[1]} V, dots at the measured level")
    figure.suptitle(title, fontsize=9)
    common.save(figure, "tm_wordline.png")
    lines.append(f"rerun: ngspice -b plot.sp in each of {OUT}/spec/tm_level/" + "{" + ",".join(CORNERS) + "}")
    common.report("tm_wordline.png", title.replace("\n", ", "), lines, run)
    return 0


if __name__ == "__main__":
    common.run_script(main, "tm_wordline.py")
