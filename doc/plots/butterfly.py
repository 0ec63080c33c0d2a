#!/usr/bin/env python3

from matplotlib.patches import Rectangle

import common

CORNER = "sf"
AT = {"vdd": 1.62, "temp": 70}
SAMPLES = 30
NOMINAL = "build/plots/butterfly_nominal"
MISMATCH = "build/plots/butterfly"
EYES = {0: "Q holding 0", 1: "Q holding 1"}


def main():
    run = {"commit": common.commit(), "commands": []}
    run["commands"].append(common.sim(["cell_mc"], CORNER, NOMINAL, AT, samples=0))
    run["commands"].append(common.sim(["cell_mc"], CORNER, MISMATCH, AT, samples=SAMPLES))
    butterfly = common.bench_module("butterfly")

    # CURVES
    nominal = butterfly.read_sweep(common.nominal_folder(common.ROOT / NOMINAL, "cell_mc") / "butterfly.txt")
    folders = common.sample_folders(common.ROOT / MISMATCH, "cell_mc", SAMPLES)
    sweeps = [butterfly.read_sweep(folder / "butterfly.txt") for folder in folders]
    printed = common.sample_figures(folders, ["snm_q0", "snm_q1"], "post.log")

    # WORST SAMPLE AND RUN STATISTICS
    eyes = [butterfly.eye_sizes(*sweep) for sweep in sweeps]
    for number, (sizes, q0, q1) in enumerate(zip(eyes, printed["snm_q0"], printed["snm_q1"]), 1):
        if abs(sizes[0] - q0) > 1e-5 or abs(sizes[1] - q1) > 1e-5:
            raise common.PlotError(f"sample {number}: eyes differ from the post script's figures")
    worst = min(range(SAMPLES), key=lambda k: min(eyes[k]))
    eye = 0 if eyes[worst][0] <= eyes[worst][1] else 1
    side, corner = common.largest_square(*sweeps[worst], eye)

    values = common.read_values(common.ROOT / MISMATCH)
    margins = {}
    for stored in (0, 1):
        mean = common.value_of(values, f"read_snm_q{stored}_mean_{CORNER}")
        sigma = common.value_of(values, f"read_snm_q{stored}_sigma_{CORNER}")
        if abs(mean - printed[f"snm_q{stored}"].mean()) > 1e-6:
            raise common.PlotError(f"snm_q{stored}: the run's mean differs from the mean of its samples")
        margins[stored] = (mean - 4 * sigma, mean, sigma)
    binding = min(margins, key=lambda stored: margins[stored][0])
    margin = margins[binding][0]

    # FIGURE
    plt = common.pyplot()
    figure, axes = plt.subplots(figsize=(5.6, 5.6), layout="constrained")
    for sweep, q_of_qb, qb_of_q in sweeps:
        axes.plot(q_of_qb, sweep, color="0.75", linewidth=0.6)
        axes.plot(sweep, qb_of_q, color="0.75", linewidth=0.6)
    axes.plot([], [], color="0.75", linewidth=0.6, label=f"{SAMPLES} mismatch samples")
    sweep, q_of_qb, qb_of_q = nominal
    axes.plot(q_of_qb, sweep, color="tab:blue", linewidth=1.6, label="nominal cell")
    axes.plot(sweep, qb_of_q, color="tab:blue", linewidth=1.6)
    sweep, q_of_qb, qb_of_q = sweeps[worst]
    axes.plot(q_of_qb, sweep, color="tab:red", linewidth=1.2, label=f"worst sample ({worst + 1})")
    axes.plot(sweep, qb_of_q, color="tab:red", linewidth=1.2)
    axes.add_patch(Rectangle(corner, side, side, fill=False, edgecolor="tab:red", linewidth=1.4,
                             label=f"largest square, {EYES[eye]}: {side * 1e3:.0f} mV"))
    axes.plot([], [], " ", label=f"run mean - 4 sigma ({EYES[binding]}): {margin * 1e3:.0f} mV")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_xlim(0, AT["vdd"])
    axes.set_ylim(0, AT["vdd"])
    axes.set_aspect("equal")
    axes.legend(loc="upper right")
    title = (f"Read SNM butterfly, {CORNER}, {AT['vdd']} V, {AT['temp']} C, nominal cell and "
             f"{SAMPLES} mismatch samples\nworst sample {side * 1e3:.0f} mV, "
             f"run mean - 4 sigma {margin * 1e3:.0f} mV (cell_mc, schematic)")
    axes.set_title(title)
    common.save(figure, "butterfly.png")

    nominal_eyes = butterfly.eye_sizes(*nominal)
    common.report("butterfly.png", title.replace("\n", ", "), [
        f"nominal snm_q0 = {nominal_eyes[0]:.4f} V, snm_q1 = {nominal_eyes[1]:.4f} V",
        f"worst sample {worst + 1}: snm_q0 = {eyes[worst][0]:.4f} V, snm_q1 = {eyes[worst][1]:.4f} V",
        *(f"snm_q{stored}: mean {margins[stored][1]:.4f} V, sigma {margins[stored][2] * 1e3:.2f} mV, "
          f"mean - 4 sigma {margins[stored][0]:.4f} V" for stored in (0, 1)),
    ], run)
    return 0


if __name__ == "__main__":
    common.run_script(main, "butterfly.py")
