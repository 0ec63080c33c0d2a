import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc" / "plots"))

import common  # noqa: E402

BUTTERFLY = common.bench_module("butterfly")


def plot_script(name):
    spec = importlib.util.spec_from_file_location(f"plot_{name}", ROOT / "doc" / "plots" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# RUNS
def test_the_run_command():
    command = common.sim_command(["cell_mc"], "sf", "build/plots/butterfly", {"vdd": 1.62, "temp": 70}, 30)
    assert " ".join(command) == ("signoff sim signoff/zebmar.toml cell_mc --corner sf --at vdd=1.62 "
                                 "--at temp=70 --samples 30 -j 2 --out build/plots/butterfly")


# PRINTED FIGURES
LOG = """Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
No. of Data Rows : 5200
tstart              =  1.325012e-05
ttop                =  1.325233e-05
wl_low              =  1.431210e+00 at=  1.325233e-05
wl_drop = 0.36879
"""


def test_figures_are_read_with_and_without_trailing_fields():
    figures = common.figures_in(LOG, ["tstart", "ttop", "wl_low", "wl_drop"])
    assert figures == {"tstart": 1.325012e-05, "ttop": 1.325233e-05, "wl_low": 1.43121, "wl_drop": 0.36879}


def test_a_missing_figure_fails():
    with pytest.raises(common.PlotError, match="tend"):
        common.figures_in(LOG, ["tstart", "tend"])


@pytest.mark.parametrize("line", ["wl_drop = 0.3x8", "wl_drop = failed", "wl_drop = "])
def test_a_garbled_figure_fails(line):
    with pytest.raises(common.PlotError, match="wl_drop"):
        common.figures_in(f"tstart = 1e-5\n{line}\n", ["tstart", "wl_drop"])


def test_a_figure_printed_twice_with_two_values_fails():
    with pytest.raises(common.PlotError, match="twice"):
        common.figures_in("wl_drop = 0.36\nwl_drop = 0.37\n", ["wl_drop"])


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(common.PlotError, match="missing"):
        common.read_figures(tmp_path / "run.log", ["wl_drop"])


# RUN FOLDERS
def sample_tree(root, values):
    for number, (snm_q0, snm_q1) in enumerate(values, 1):
        folder = root / "spec" / "cell_mc" / f"sf_temp_70.0_vdd_1.62_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"snm_q0 = {snm_q0}\nsnm_q1 = {snm_q1}\n")
    (root / "spec" / "cell_mc" / "sf_temp_70.0_vdd_1.62").mkdir()


def test_samples_are_read_in_sample_order(tmp_path):
    values = [(0.25 + 0.01 * k, 0.30 - 0.01 * k) for k in range(12)]
    sample_tree(tmp_path, values)
    folders = common.sample_folders(tmp_path, "cell_mc", 12)
    assert [folder.name[-9:] for folder in folders[:2]] == ["_sample_1", "_sample_2"]
    figures = common.sample_figures(folders, ["snm_q0", "snm_q1"], "post.log")
    assert figures["snm_q0"] == pytest.approx([v[0] for v in values])
    assert figures["snm_q1"][11] == pytest.approx(0.19)
    assert common.nominal_folder(tmp_path, "cell_mc").name == "sf_temp_70.0_vdd_1.62"


def test_a_missing_sample_fails(tmp_path):
    sample_tree(tmp_path, [(0.25, 0.26)] * 3)
    with pytest.raises(common.PlotError, match="samples 1 to 4"):
        common.sample_folders(tmp_path, "cell_mc", 4)


def test_a_sample_without_its_log_fails(tmp_path):
    sample_tree(tmp_path, [(0.25, 0.26)] * 3)
    (tmp_path / "spec" / "cell_mc" / "sf_temp_70.0_vdd_1.62_sample_2" / "post.log").unlink()
    folders = common.sample_folders(tmp_path, "cell_mc", 3)
    with pytest.raises(common.PlotError, match="missing"):
        common.sample_figures(folders, ["snm_q0"], "post.log")


def test_a_run_without_its_bench_fails(tmp_path):
    with pytest.raises(common.PlotError, match="no run folders"):
        common.sample_folders(tmp_path, "cell_mc", 1)


VALUES = """row,where,value,unit,netlist
read_snm_q1_mean_sf,"sf temp=70.0 vdd=1.62, mean of 3 samples",0.27834,V,schematic
read_snm_q1_sigma_sf,"sf temp=70.0 vdd=1.62, sigma of 3 samples",0.016827,V,schematic
"""


def test_values_are_read_by_row(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(VALUES)
    values = common.read_values(tmp_path)
    assert common.value_of(values, "read_snm_q1_mean_sf") == 0.27834
    assert common.value_of(values, "read_snm_q1_sigma_sf") == 0.016827
    with pytest.raises(common.PlotError, match="no row"):
        common.value_of(values, "read_snm_q0_mean_sf")


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(common.PlotError, match="missing"):
        common.read_values(tmp_path)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(VALUES.replace("0.27834", "met"))
    with pytest.raises(common.PlotError, match="no number"):
        common.read_values(tmp_path)


HEADER = """* run at ss, 1.62 V, 0 C, res high, cap high
.option seed=1
.temp 0
.param vdd=1.62
.include cells.spice
.param vdd=1.62
"""


def test_supply_and_temperature_of_a_deck():
    assert common.deck_conditions(HEADER) == (1.62, 0.0)


@pytest.mark.parametrize("text", [HEADER.replace(".temp 0\n", ""), HEADER + ".param vdd=1.98\n"])
def test_a_deck_without_one_supply_and_temperature_fails(text):
    with pytest.raises(common.PlotError):
        common.deck_conditions(text)


# WAVEFORMS
def wrdata(path, time, vectors):
    np.savetxt(path, np.column_stack([column for vector in vectors for column in (time, vector)]))


def test_wrdata_gives_time_and_each_vector(tmp_path):
    time = np.linspace(0, 1e-8, 21)
    wrdata(tmp_path / "wave.txt", time, [1.8 * time / 1e-8, 1.8 - 1.8 * time / 1e-8])
    read, (rising, falling) = common.read_wrdata(tmp_path / "wave.txt", 2)
    assert read == pytest.approx(time)
    assert rising[-1] == pytest.approx(1.8)
    assert falling[-1] == pytest.approx(0.0)
    assert common.crossing(read, rising, 0.9, True) == pytest.approx(5e-9)
    assert common.crossing(read, falling, 0.45, False) == pytest.approx(7.5e-9)


def test_garbled_wrdata_fails(tmp_path):
    time = np.linspace(0, 1e-8, 21)
    path = tmp_path / "wave.txt"
    wrdata(path, time, [time, time])
    with pytest.raises(common.PlotError, match="columns"):
        common.read_wrdata(path, 3)
    np.savetxt(path, np.column_stack([time, time, time[::-1], time]))
    with pytest.raises(common.PlotError, match="time columns"):
        common.read_wrdata(path, 2)
    path.write_text(path.read_text().replace("0.000000000000000000e+00", "nan", 1))
    with pytest.raises(common.PlotError):
        common.read_wrdata(path, 2)
    path.write_text("0 1 0 x\n" * 20)
    with pytest.raises(common.PlotError):
        common.read_wrdata(path, 2)
    with pytest.raises(common.PlotError, match="missing"):
        common.read_wrdata(tmp_path / "none.txt", 2)


def test_a_crossing_that_never_happens_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(common.PlotError, match="rising"):
        common.crossing(time, time, 2.0, True)


# DECK FOR THE RERUN
DECK = """* title
.save v(clk) v(q0)
.control
run
echo "t = 1"
.endc
.param vdd=1.62
.end
"""


def test_the_plot_deck_saves_new_nodes_and_writes_them():
    text = common.plot_deck(DECK, ["v(clk)", "v(xm.wl15)"], "wrdata wave.txt v(clk) v(xm.wl15)")
    lines = text.splitlines()
    assert lines[1] == ".save v(clk) v(q0) v(xm.wl15)"
    assert lines[lines.index(".endc") - 1] == "wrdata wave.txt v(clk) v(xm.wl15)"
    assert lines[lines.index(".endc") - 2] == 'echo "t = 1"'


@pytest.mark.parametrize("text", [DECK.replace(".save", "*.save"), DECK.replace(".endc", "")])
def test_a_deck_without_save_or_endc_fails(text):
    with pytest.raises(common.PlotError):
        common.plot_deck(text, ["v(clk)"], "wrdata wave.txt v(clk)")


# BUTTERFLY
VDD = 1.6
SWEEP = np.linspace(0.0, VDD, 801)


def inverter(threshold, low=0.0, edge=0.004):
    return low + (VDD - low) / (1.0 + np.exp((SWEEP - threshold) / edge))


def test_the_square_matches_the_bench_and_sits_in_its_eye():
    # eye with Q low: Q from 0 to 0.6, QB from 0.9 to 1.6; eye with Q high: Q 0.6 to 1.6, QB 0 to 0.9
    curves = (SWEEP, inverter(0.9), inverter(0.6))
    sizes = BUTTERFLY.eye_sizes(*curves)
    side, (q, qb) = common.largest_square(*curves, 0)
    assert side == pytest.approx(sizes[0], abs=1e-9)
    assert side == pytest.approx(0.6, abs=0.015)
    assert q >= -0.01 and q + side <= 0.61 and qb >= 0.89 and qb + side <= 1.61
    side, (q, qb) = common.largest_square(*curves, 1)
    assert side == pytest.approx(sizes[1], abs=1e-9)
    assert side == pytest.approx(0.9, abs=0.015)
    assert q >= 0.59 and q + side <= 1.61 and qb >= -0.01 and qb + side <= 0.91


def test_a_read_disturb_lifts_the_square():
    # a 0.3 V low level on QB puts the floor of the eye with Q high at 0.3 V
    side, (q, qb) = common.largest_square(SWEEP, inverter(0.8), inverter(0.8, low=0.3), 1)
    assert side == pytest.approx(0.5, abs=0.015)
    assert qb == pytest.approx(0.3, abs=0.01)


def test_curves_that_are_not_transfer_curves_fail():
    with pytest.raises(common.PlotError):
        common.largest_square(SWEEP, SWEEP, inverter(0.8), 0)


# HISTOGRAM AND ACCESS
def test_normal_density_peak_and_area():
    x = np.linspace(-0.1, 0.1, 20001)
    density = common.normal_density(x, 0.0, 0.01)
    assert density.max() == pytest.approx(1 / (0.01 * np.sqrt(2 * np.pi)), rel=1e-6)
    assert np.trapezoid(density, x) == pytest.approx(1.0, rel=1e-4)


def test_the_slowest_bit_is_found():
    access = plot_script("access")
    figures = {"c3": 41e-9, "c7": 89e-9}
    figures |= {f"q3_{bit}": 44e-9 for bit in range(16)} | {f"q7_{bit}": 91e-9 for bit in range(16)}
    figures["q3_5"] = 44.3e-9
    figures["q7_9"] = 92.5e-9
    cycle, bit, delay = access.worst_bit(figures)
    assert (cycle, bit) == (7, 9)
    assert delay == pytest.approx(3.5e-9)
