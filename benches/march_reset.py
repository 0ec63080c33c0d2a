#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "march_cm.sv"
TESTBENCH = ROOT / "benches" / "march_reset_tb.sv"
RESULT = re.compile(r"^march_reset: samples (\d+) unknown_bits (\d+)$", re.M)


def parse_log(text):
    """(samples, unknown output bits) from the testbench's last line."""
    found = RESULT.findall(text)
    if len(found) != 1:
        raise ValueError("the testbench printed no single result line")
    samples, unknown = (int(v) for v in found[0])
    if samples == 0:
        raise ValueError("the testbench took no sample")
    return samples, unknown


def run(rtl, folder):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise RuntimeError(f"{tool} is not installed")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "march_reset.vvp"
    image.unlink(missing_ok=True)
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(rtl), str(TESTBENCH)],
                                 capture_output=True, text=True)
    (folder / "compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise RuntimeError(f"iverilog failed, see {folder / 'compile.log'}")
    sim = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    log = sim.stdout + sim.stderr
    (folder / "sim.log").write_text(log)
    if sim.returncode != 0:
        raise RuntimeError(f"vvp failed, see {folder / 'sim.log'}")
    return parse_log(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Unknown outputs of the March C- controller after reset")
    parser.add_argument("--rtl", default=str(RTL))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/march_reset"))
    args = parser.parse_args(argv)
    try:
        _, unknown = run(Path(args.rtl).resolve(), Path(args.folder).resolve())
    except (OSError, ValueError, RuntimeError) as error:
        print(f"march_reset: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
