#!/usr/bin/env python3
import sys
from pathlib import Path

import common

CORNER = "fs"
AT = {"vdd": 1.2, "temp": 0}
OUT = "build/plots/assist"
ROW, BIT = 0, 0       # a cell of the first assisted write
BEFORE, AFTER = 1e-9, 2e-9


def main():
    # A finished run folder of the assist bench at this condition may be named instead, as CI leaves it.
    if len(sys.argv) > 1:
        folder = Path(sys.argv[1]).resolve()
        run = {"commit": common.commit(), "commands": [f"the run in {folder}"]}
    else:
        run = {"commit": common.commit(), "commands": [common.sim(["assist"], CORNER, OUT, at=AT)]}
        folder = common.nominal_folder(common.ROOT / OUT, "assist")
    supply, temperature = common.deck_conditions((folder / "run.sp").read_text())
    names = ["bits_wrong", "wl_boost_v", "vwl_peak_v", "boost_bleed_v"]
    printed = common.read_figures(folder / "run.log", names)
    if printed["bits_wrong"] != 0:
        raise common.PlotError(f"the assist run read {printed['bits_wrong']:g} bits wrong")

    # RERUN WITH WAVEFORMS
    cell = f"xm.xarray.x{ROW}_{BIT}"
    nodes = ["v(clk)", "v(xm.wlen)", "v(xm.xvwl.plate)", "v(xm.vwl)", f"v(xm.wl{ROW})",
             f"v({cell}_q)", f"v({cell}_qb)", f"v(xm.bl{BIT})", "v(vdd)"]
    deck = common.plot_deck((folder / "run.sp").read_text(), nodes,
                            "wrdata assist_wave.txt " + " ".join(nodes))
    rerun = common.figures_in(common.rerun(folder, deck, "plot"), names, folder / "plot.log")
    if any(abs(rerun[name] - printed[name]) > 1e-4 for name in names):
        raise common.PlotError("the rerun differs from the signoff run")
    time, (clk, wlen, plate, vwl, wordline, q, qb, bitline, vdd) = common.read_wrdata(
        folder / "assist_wave.txt", len(nodes))

    # EVENTS
    half = vdd[-1] / 2
    rise = common.crossing(time, clk, half, True)
    start = common.crossing(time, wlen, half, True, rise)
    end = common.crossing(time, wlen, half, False, start)
    kick = common.crossing(time, plate, half, True, start)
    window = (time >= start - BEFORE) & (time <= end + AFTER)
    t = time[window] * 1e9

    # FIGURE
    plt = common.pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.2, 5.4), sharex=True, layout="constrained")
    top.plot(t, vwl[window], color="tab:red", label="VWL")
    top.plot(t, wordline[window], color="tab:purple", label=f"WL{ROW}")
    top.plot(t, plate[window], color="tab:gray", label="boost plate")
    top.plot(t, wlen[window], color="tab:blue", linestyle="--", label="WLEN")
    top.axhline(vdd[-1], color="black", linewidth=0.6)
    bottom.plot(t, q[window], color="tab:green", label=f"cell Q (row {ROW}, bit {BIT})")
    bottom.plot(t, qb[window], color="tab:olive", label="cell QB")
    bottom.plot(t, bitline[window], color="tab:cyan", label=f"BL{BIT}")
    bottom.set_xlabel("time (ns)")
    for panel in (top, bottom):
        panel.set_ylabel("V")
        panel.axvline(kick * 1e9, color="black", linestyle=":", linewidth=0.8)
        panel.legend(loc="center right", fontsize="small")
    title = (f"Assisted write, {CORNER}, {supply:g} V, {temperature:g} C, extracted array, no mismatch\n"
             f"wordline {printed['wl_boost_v'] * 1e3:.0f} mV above VDD at its lowest, "
             f"VWL peak {printed['vwl_peak_v']:.3f} V")
    figure.suptitle(title, fontsize="medium")
    common.save(figure, "assist.png")

    common.report("assist.png", title, [
        ", ".join(f"{name} = {printed[name]:.5g}" for name in names) + " (signoff run and rerun)",
        f"WLEN rises at {start * 1e9:.2f} ns, the plate at {kick * 1e9:.2f} ns, WLEN falls at {end * 1e9:.2f} ns",
        f"rerun: ngspice -b plot.sp in {folder.relative_to(common.ROOT)}",
    ], run)
    return 0


if __name__ == "__main__":
    common.run_script(main, "assist.py")
