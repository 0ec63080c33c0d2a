import csv
import importlib.util
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/zebmar.toml"
MAX_PNG_BYTES = 150_000

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# ngspice adds at=, from= and to= after some measures
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})((?:\s+\w+=\s*{NUMBER})*)\s*$")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.I | re.M)


class PlotError(Exception):
    pass


# BENCH MODULES
def bench_module(name):
    """A script of benches/ under its own module name, so it cannot clash with a plot script."""
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# RUNS
def commit():
    """Short hash of HEAD, marked when files other than the PNGs differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    changes = subprocess.run(["git", "status", "--porcelain", "--", ".", ":(exclude)doc/*.png"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.strip()
    return f"{head} with local changes" if changes else head


def sim_command(benches, corner, out, at=None, samples=None, jobs=2):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner]
    for name, value in (at or {}).items():
        command += ["--at", f"{name}={value}"]
    if samples is not None:
        command += ["--samples", str(samples)]
    return command + ["-j", str(jobs), "--out", str(out)]


def sim(benches, corner, out, at=None, samples=None, jobs=2):
    """Runs signoff sim from the project's root and returns the command as typed."""
    command = sim_command(benches, corner, out, at, samples, jobs)
    typed = shlex.join(command)
    print(f"running {typed}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder = ROOT / out
    if folder.is_dir():
        (folder / "printed.txt").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise PlotError(f"{typed} exited {done.returncode}:\n{(done.stdout + done.stderr)[-2000:]}")
    return typed


def bench_folders(out, bench):
    folder = Path(out) / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"{folder}: no run folders")
    return sorted(path for path in folder.iterdir() if path.is_dir())


def nominal_folder(out, bench):
    folders = [path for path in bench_folders(out, bench) if "_sample_" not in path.name]
    if len(folders) != 1:
        raise PlotError(f"{out}: expected one nominal run of {bench}, found {len(folders)}")
    return folders[0]


def sample_folders(out, bench, count):
    """Sample folders of one bench in sample order, exactly 1 to count."""
    numbered = {}
    for path in bench_folders(out, bench):
        match = re.search(r"_sample_(\d+)$", path.name)
        if match:
            numbered[int(match.group(1))] = path
    if sorted(numbered) != list(range(1, count + 1)):
        raise PlotError(f"{out}: expected samples 1 to {count} of {bench}, found {len(numbered)}")
    return [numbered[number] for number in range(1, count + 1)]


def corner_folder(out, bench, corner):
    path = Path(out) / "spec" / bench / corner
    if not path.is_dir():
        raise PlotError(f"{path}: no run folder")
    return path


# PRINTED FIGURES
def figures_in(text, names, source="log"):
    """The figures NAME = NUMBER among the lines of a log; every name must be there, once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name, value = match.group(1).lower(), float(match.group(2))
        if name in found and found[name] != value:
            raise PlotError(f"{source}: {name} printed twice with different values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{source}: no figure {', '.join(missing)}")
    if not all(np.isfinite(list(found.values()))):
        raise PlotError(f"{source}: a figure that is not finite")
    return found


def read_figures(path, names):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    return figures_in(path.read_text(errors="replace"), [name.lower() for name in names], path)


def sample_figures(folders, names, log):
    """One array a figure over the sample folders, from the named log of each."""
    rows = [read_figures(folder / log, names) for folder in folders]
    return {name: np.array([row[name] for row in rows]) for name in names}


def read_values(out):
    """Row name to value from the spec/values.csv that signoff sim leaves."""
    path = Path(out) / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: no row and value columns")
        for record in reader:
            try:
                values[record["row"]] = float(record["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}: row {record['row']} has no number") from None
    return values


def value_of(values, row):
    if row not in values:
        raise PlotError(f"values.csv has no row {row}")
    return values[row]


def deck_conditions(text):
    """Supply and temperature that signoff set in the header of a deck it ran."""
    supplies = set(re.findall(rf"(?im)^\.param\s+vdd\s*=\s*({NUMBER})\s*$", text))
    temperatures = set(re.findall(rf"(?im)^\.temp\s+({NUMBER})\s*$", text))
    if len(supplies) != 1 or len(temperatures) != 1:
        raise PlotError("the deck does not set one supply and one temperature")
    return float(supplies.pop()), float(temperatures.pop())


# WAVEFORMS
def read_wrdata(path, count):
    """Time and COUNT vectors from an ngspice wrdata file (time and value for each vector)."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < 10:
        raise PlotError(f"{path}: expected {2 * count} columns and at least 10 rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: values that are not finite")
    time = data[:, 0]
    if any(not np.array_equal(time, data[:, 2 * k]) for k in range(count)) or np.any(np.diff(time) < 0):
        raise PlotError(f"{path}: time columns differ or run backwards")
    return time, [data[:, 2 * k + 1] for k in range(count)]


def crossing(time, signal, level, rising, start=0.0):
    """Interpolated time of the first crossing of level at or after start."""
    keep = time >= start
    time, signal = time[keep], signal[keep]
    if rising:
        index = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    else:
        index = np.nonzero((signal[:-1] > level) & (signal[1:] <= level))[0]
    if not index.size:
        raise PlotError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} after {start:.4g}")
    i = index[0]
    fraction = (level - signal[i]) / (signal[i + 1] - signal[i])
    return float(time[i] + fraction * (time[i + 1] - time[i]))


# BUTTERFLY
def largest_square(sweep, q_of_qb, qb_of_q, eye, grid=8001):
    """Side and lower left corner (Q, QB) of the largest square in the eye with Q low (0) or high (1).

    The construction is that of benches/butterfly.py, which also gives the bench's read SNM.
    """
    try:
        c, x_left, x_right, split = bench_module("butterfly").eye_gap(sweep, q_of_qb, qb_of_q, grid)
    except ValueError as error:
        raise PlotError(str(error)) from error
    gap = x_right - x_left
    if eye == 0:
        index = np.nonzero(c <= split)[0]
        i = index[np.argmax(gap[index])]
    else:
        index = np.nonzero(c >= split)[0]
        i = index[np.argmax(-gap[index])]
    side = gap[i] if eye == 0 else -gap[i]
    corner = min(x_left[i], x_right[i])
    return float(side), (float(corner), float(corner - c[i]))


# RERUN OF A DECK
def plot_deck(text, nodes, wrdata):
    """The deck with NODES added to its .save card and a wrdata line ahead of its last .endc."""
    lines = text.splitlines()
    saves = [i for i, line in enumerate(lines) if line.lower().startswith(".save ")]
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(saves) != 1 or not ends:
        raise PlotError("the deck needs one .save card and a .endc")
    saved = lines[saves[0]].split()[1:]
    lines[saves[0]] += "".join(f" {node}" for node in nodes if node not in saved)
    lines.insert(ends[-1], wrdata)
    return "\n".join(lines) + "\n"


def rerun(folder, text, name):
    """Runs a deck with ngspice in a signoff run folder, with that run's start-up file."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    # signoff's .spiceinit sits in the run's spice folder, which ngspice finds through this variable
    init = folder.parents[2] / "spice"
    if not (init / ".spiceinit").is_file():
        raise PlotError(f"{init}: no .spiceinit")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    print(f"running ngspice -b {deck.name} in {folder}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR_LINE.search(log):
        raise PlotError(f"ngspice failed on {deck}, see {folder / (name + '.log')}")
    return log


# FIGURES
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 9, "legend.fontsize": 8,
                         "axes.grid": True, "grid.alpha": 0.3, "savefig.dpi": 110})
    return plt


def save(figure, name):
    path = ROOT / "doc" / name
    figure.savefig(path)
    size = path.stat().st_size
    if size > MAX_PNG_BYTES:
        raise PlotError(f"{path}: {size} bytes, over {MAX_PNG_BYTES}")
    print(f"wrote doc/{name} ({size // 1000} kB)")
    return path


def normal_density(x, mean, sigma):
    return np.exp(-0.5 * ((x - mean) / sigma) ** 2) / (sigma * np.sqrt(2 * np.pi))


def mismatch_histograms(png, quantity, corner, at, samples, panels):
    """Histograms of one cell_mc figure for each stored value against the model's normal curve.

    panels holds (cell_mc figure, log it is printed in, values.csv row with {} for mean or sigma, panel label).
    """
    out = f"build/plots/{Path(png).stem}"
    run = {"commit": commit(), "commands": []}
    run["commands"].append(sim(["cell_mc"], corner, out, at, samples=samples))
    run["commands"].append(sim(["model"], corner, f"{out}_model", at, samples=0))

    names = [figure for figure, _, _, _ in panels]
    model_log = nominal_folder(ROOT / f"{out}_model", "model") / "command.log"
    model = read_figures(model_log, [f"{name}_{kind}" for name in names for kind in ("mean", "sigma")])
    values = read_values(ROOT / out)
    folders = sample_folders(ROOT / out, "cell_mc", samples)

    plt = pyplot()
    figure, axes = plt.subplots(1, len(panels), figsize=(8.0, 3.6), layout="constrained")
    lines, margins, peaks = [], [], []
    for panel, (name, log, row, label) in zip(axes, panels):
        data = sample_figures(folders, [name], log)[name]
        mean, sigma = data.mean(), data.std(ddof=1)
        if (abs(mean - value_of(values, row.format("mean"))) > 1e-6
                or abs(sigma - value_of(values, row.format("sigma"))) > 1e-6):
            raise PlotError(f"{name}: the samples read differ from the run's mean and sigma")
        model_mean, model_sigma = model[f"{name}_mean"], model[f"{name}_sigma"]
        margins.append((mean - 4 * sigma, model_mean - 4 * model_sigma))

        # plotted in mV
        milli = 1e3 * data
        edges = np.histogram_bin_edges(milli, bins=20)
        counts, _, _ = panel.hist(milli, bins=edges, color="tab:blue", alpha=0.6,
                                  label=f"Monte Carlo, mean {mean * 1e3:.1f} mV, sigma {sigma * 1e3:.1f} mV")
        low = 1e3 * min(data.min(), mean - 4.3 * sigma, model_mean - 4.3 * model_sigma)
        high = 1e3 * max(data.max(), model_mean + 4.3 * model_sigma)
        x = np.linspace(low, high, 300)
        curve = samples * (edges[1] - edges[0]) * normal_density(x, model_mean * 1e3, model_sigma * 1e3)
        panel.plot(x, curve, color="tab:red",
                   label=f"model, mean {model_mean * 1e3:.1f} mV, sigma {model_sigma * 1e3:.1f} mV")
        panel.axvline((mean - 4 * sigma) * 1e3, color="tab:blue", linestyle="--", linewidth=1,
                      label=f"Monte Carlo mean - 4 sigma, {(mean - 4 * sigma) * 1e3:.0f} mV")
        panel.set_xlim(low, high)
        panel.set_xlabel(f"{quantity} (mV)")
        panel.set_title(label)
        panel.legend(loc="upper left", fontsize=7)
        peaks.append(max(counts.max(), curve.max()))
        lines.append(f"{name} ({label}): Monte Carlo mean {mean:.4f} V, sigma {sigma * 1e3:.2f} mV, "
                     f"mean - 4 sigma {mean - 4 * sigma:.4f} V; model mean {model_mean:.4f} V, "
                     f"sigma {model_sigma * 1e3:.2f} mV, mean - 4 sigma {model_mean - 4 * model_sigma:.4f} V, "
                     f"sigma error {model_sigma / sigma - 1:+.1%}")
    for panel in axes:
        panel.set_ylim(0, 1.45 * max(peaks))
    axes[0].set_ylabel("samples per bin")
    carlo, model_worst = (min(pair[k] for pair in margins) for k in (0, 1))
    title = (f"{quantity[0].upper() + quantity[1:]}, {corner}, {at['vdd']} V, {at['temp']} C, {samples} mismatch "
             f"samples (cell_mc, schematic) against the model\nworse mean - 4 sigma {carlo * 1e3:.0f} mV "
             f"(Monte Carlo), {model_worst * 1e3:.0f} mV (model)")
    figure.suptitle(title, fontsize=9)
    save(figure, png)
    report(png, title.replace("\n", ", "), lines, run)


def report(name, facts, figures, run):
    """The caption facts and figures of a plot, as printed for doc/plots.md."""
    print(f"{name}: {facts}")
    for line in figures:
        print(f"  {line}")
    print(f"  run: commit {run['commit']}")
    for command in run["commands"]:
        print(f"  {command}")


def run_script(main, script):
    """Runs a plot script's main. A failed run, a missing file or an unread figure ends the script
    with one line that names it, and exit status 1."""
    try:
        status = main()
    except (PlotError, OSError, ValueError) as error:
        print(f"{script}: {error}", file=sys.stderr)
        sys.exit(1)
    sys.exit(status or 0)
