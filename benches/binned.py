#!/usr/bin/env python3
"""Reruns the decks of a signoff sim folder under the kit's binned model set."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

KIT_LIB = "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice"
MODEL_PARAM = re.compile(r"\.param (MC_MM_SWITCH|MC_PR_SWITCH|corner_factor|process_mc_factor|mismatch_factor)=")
MODEL_INCLUDE = re.compile(r"\.include \S*/libs\.tech/combined/")
PROCESS = re.compile(r"/parameters_fet_(\w+)\.spice$")
CORNER = re.compile(r"/corners/(\w+)\.spice$")
FIGURE = re.compile(r"^(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)\s*$", re.M | re.I)
ERROR = re.compile(r"^\s*error", re.M | re.I)


def swap_library(deck, kit_lib=KIT_LIB):
    """The deck with signoff's continuous-set lines replaced by the binned set's .lib call, and its process."""
    lines = deck.split("\n")
    block = [i for i, line in enumerate(lines) if MODEL_INCLUDE.match(line)]
    if not block:
        raise ValueError("no model lines of the continuous set found")
    if block != list(range(block[0], block[-1] + 1)):
        raise ValueError("the model lines are not one block")
    # the switches just above the includes belong to the call; signoff repeats them after .endc,
    # where they set what the binned sections set anyway
    while block[0] > 0 and MODEL_PARAM.match(lines[block[0] - 1]):
        block.insert(0, block[0] - 1)
    if any(line.lstrip().lower().startswith(".lib") for line in lines):
        raise ValueError("the deck already has a .lib call")
    processes = {m.group(1) for i in block for m in [PROCESS.search(lines[i])] if m}
    corners = {m.group(1) for i in block for m in [CORNER.search(lines[i])] if m}
    if len(processes) != 1 or processes != corners:
        raise ValueError(f"process not clear from the model lines: parameters {sorted(processes)}, corners {sorted(corners)}")
    process = processes.pop()
    library = f".lib {kit_lib.replace('$PDK_ROOT', os.environ.get('PDK_ROOT', '/opt/pdk'))} {process}"
    return "\n".join(lines[:block[0]] + [library] + lines[block[-1] + 1:]), process


def figures(log):
    """Every "name = number" line of an ngspice log, as a dict."""
    return {name: float(value) for name, value in FIGURE.findall(log)}


def checked(log, where):
    """The figures of an ngspice log, which must print some and no error."""
    printed = figures(log)
    if ERROR.search(log) or not printed:
        raise RuntimeError(f"{where}: {len(printed)} figures or an error, see its run.log")
    return printed


def rerun(run_dir, out_dir, init_dir):
    """Copy one run folder, swap its library and simulate it; the process and the figures printed."""
    shutil.copytree(run_dir, out_dir)
    deck, process = swap_library((run_dir / "run.sp").read_text())
    (out_dir / "run.sp").write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init_dir))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out_dir, env=env, capture_output=True, text=True)
    (out_dir / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{out_dir}: ngspice exit {result.returncode}, see its run.log")
    return process, checked(result.stdout + result.stderr, out_dir)


def main(sim_dir, out_dir):
    runs = sorted(path.parent for path in Path(sim_dir).glob("spec/*/*/run.sp"))
    if not runs:
        sys.exit(f"binned: no run.sp under {sim_dir}/spec")
    for run_dir in runs:
        name = f"{run_dir.parent.name} {run_dir.name}"
        try:
            continuous = checked((run_dir / "run.log").read_text(), run_dir)
            process, printed = rerun(run_dir, Path(out_dir) / run_dir.parent.name / run_dir.name,
                                     Path(sim_dir).resolve() / "spice")
        except (OSError, ValueError, RuntimeError) as error:
            sys.exit(f"binned: {name}: {error}")
        for label, values in (("continuous", continuous), (f"binned .lib {process}", printed)):
            print(f"{name} {label}: " + ", ".join(f"{key}={value:.5g}" for key, value in values.items()))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: binned.py SIGNOFF_SIM_FOLDER OUT_FOLDER")
    main(sys.argv[1], sys.argv[2])
