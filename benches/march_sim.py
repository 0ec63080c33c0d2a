#!/usr/bin/env python3
import argparse
import dataclasses
import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import macro  # noqa: E402
import macro_cells  # noqa: E402
import march  # noqa: E402

CASES = ROOT / "tests" / "cases" / "march_cases.toml"
RTL = ROOT / "rtl" / "march_cm.sv"
PERIOD_NS = 20.0
VDD = 1.62
TEMP = 27.0
CASE_KEYS = {"name", "seed", "test_mode", "checkerboard", "period_ns", "fail", "fail_addr",
             "fail_bit", "weak", "stuck", "transition", "coupling", "alias", "cells"}


# CASES
def load_cases(path):
    """The cases of a TOML file, checked so that a garbled case stops the bench."""
    try:
        cases = tomllib.loads(Path(path).read_text())["case"]
        names = set()
        for case in cases:
            check_case(case)
            if case["name"] in names:
                raise ValueError(f"case {case['name']} is given twice")
            names.add(case["name"])
    except (KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: not a list of cases ({error})") from error
    if not cases:
        raise ValueError(f"{path}: no case")
    return cases


def check_case(case):
    name = case.get("name", "?")
    unknown = set(case) - CASE_KEYS
    if unknown:
        raise ValueError(f"case {name}: unknown keys {sorted(unknown)}")
    for key in ("name", "seed", "test_mode", "checkerboard", "fail"):
        if key not in case:
            raise ValueError(f"case {name} has no {key}")
    if not isinstance(case["seed"], int) or not all(
            isinstance(case[key], bool) for key in ("test_mode", "checkerboard", "fail")):
        raise ValueError(f"case {name}: seed is a whole number, test_mode, checkerboard and fail true or false")
    if case["fail"]:
        for key in ("fail_addr", "fail_bit"):
            if not isinstance(case.get(key), int) or not 0 <= case[key] < 16:
                raise ValueError(f"case {name}: a failing case gives {key} from 0 to 15")
    elif "fail_addr" in case or "fail_bit" in case:
        raise ValueError(f"case {name}: a passing case gives no failing address or bit")
    if case.get("period_ns", PERIOD_NS) < macro.MIN_PERIOD:
        raise ValueError(f"case {name}: period below the datasheet's {macro.MIN_PERIOD} ns")


def period_of(case):
    return float(case.get("period_ns", PERIOD_NS))


def build_macro(case, linear):
    """A pin model with the case's cells and planted faults."""
    weak = [tuple(cell) for cell in case.get("weak", [])]
    cells = macro_cells.draw_macro(linear, case["seed"], weak=weak)
    for change in case.get("cells", []):
        metrics = {k: float(v) for k, v in change.items() if k not in ("address", "bit")}
        cell = cells[change["address"]][change["bit"]]
        cells[change["address"]][change["bit"]] = dataclasses.replace(cell, **metrics)
    stuck = {(s["address"], s["bit"]): s["value"] for s in case.get("stuck", [])}
    transition = {(t["address"], t["bit"]): t["blocked"] for t in case.get("transition", [])}
    coupling = [macro.Coupling(tuple(c["aggressor"]), tuple(c["victim"]), c["rising"], c.get("force"))
                for c in case.get("coupling", [])]
    alias = case.get("alias")
    if alias is not None:
        alias = (alias["bit"], alias.get("source"))
    return macro.Macro(cells, seed=case["seed"], stuck=stuck, transition=transition,
                       coupling=coupling, alias=alias)


def describe(fail, address, bit):
    return f"fail at address {address}, bit {bit}" if fail else "pass"


def judge(case, result, reference):
    """What in one case differs from its definition; empty when the case is met.

    result is the controller's run as march_cosim writes it, reference the Outcome of
    model/march.py on an equal macro, with its timing violations.
    """
    want = (True, case["fail_addr"], case["fail_bit"]) if case["fail"] else (False, None, None)
    problems = []
    if result["timeout"]:
        return [f"done did not rise within {result['cycles']} cycles"]
    got = (True, result["address"], result["bit"]) if result["fail"] else (False, None, None)
    if got != want:
        problems.append(f"controller gave {describe(*got)}, expected {describe(*want)}")
    outcome, reference_violations = reference
    if tuple(outcome[:3]) != want:
        problems.append(f"model/march.py gave {describe(*outcome[:3])}")
    if result["cycles"] != outcome.cycles:
        problems.append(f"controller took {result['cycles']} cycles, model/march.py {outcome.cycles}")
    for who, violations in (("controller", result["violations"]), ("model/march.py", reference_violations)):
        if violations:
            time, kind = violations[0]
            problems.append(f"{len(violations)} timing violations with the {who}, first {kind} at {time:g} ns")
    problems += result["status"]
    return problems


# RUNS
def linear_model(args, folder):
    """The sensitivity model's linear model at tt, 1.62 V, 27 C, or the file given."""
    if args.linear_model:
        return Path(args.linear_model)
    if not args.header or not args.netlist:
        raise RuntimeError("a header and a netlist are needed (or SIGNOFF_HEADER and SIGNOFF_NETLIST)")
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    if process != "tt":
        raise RuntimeError(f"the cases are drawn at tt, not {process}")
    path = folder / "linear_model.json"
    command = [sys.executable, str(ROOT / "model" / "sensitivity.py"), "--header", args.header,
               "--netlist", args.netlist, "--folder", str(folder / "sensitivity"),
               "--vdd", str(VDD), "--temp", str(TEMP), "--json", str(path)]
    with open(folder / "sensitivity.log", "w") as log:
        run = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0 or not path.exists():
        raise RuntimeError(f"the sensitivity model failed, see {folder / 'sensitivity.log'}")
    return path


def simulate(cases, cases_path, linear_path, folder):
    """Every case on rtl/march_cm.sv in co-simulation with the pin model; results by name."""
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise RuntimeError("iverilog and vvp are needed")
    from cocotb_tools.runner import get_results, get_runner

    results = {}
    for period in sorted({period_of(case) for case in cases}):
        names = [case["name"] for case in cases if period_of(case) == period]
        settle, gap = march.wait_cycles(period)
        build = folder / "sim_build" / f"period_{period:g}ns"
        output = build / "results.json"
        output.unlink(missing_ok=True)
        runner = get_runner("icarus")
        try:
            runner.build(sources=[RTL], hdl_toplevel="march_cm", build_dir=build, build_args=["-g2012"],
                         parameters={"SETTLE_CYCLES": settle, "WRITE_GAP_CYCLES": gap}, always=True,
                         log_file=build / "build.log")
            xml = runner.test(test_module="march_cosim", hdl_toplevel="march_cm", build_dir=build,
                              test_dir=build, seed=1, log_file=build / "test.log",
                              extra_env={"MARCH_CASES": str(cases_path), "MARCH_NAMES": ",".join(names),
                                         "MARCH_LINEAR_MODEL": str(linear_path),
                                         "MARCH_PERIOD_NS": str(period), "MARCH_RESULTS": str(output),
                                         "PYTHONDONTWRITEBYTECODE": "1"})
            tests, failed = get_results(xml)
        # the runner ends a failed compile or simulation with SystemExit
        except (Exception, SystemExit) as error:
            raise RuntimeError(f"the {period:g} ns simulation failed ({error}), see {build}") from error
        if tests != 1 or failed:
            raise RuntimeError(f"the cocotb test of the {period:g} ns run failed, see {build / 'test.log'}")
        found = json.loads(output.read_text())
        missing = [name for name in names if name not in found]
        if missing:
            raise RuntimeError(f"no result for {', '.join(missing)}")
        results.update(found)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="March C- controller against the macro's pin model")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist holding subcircuit zm_half")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/march_sim"))
    parser.add_argument("--cases", default=str(CASES))
    parser.add_argument("--linear-model", help="linear_model.json to use in place of a sensitivity run")
    args = parser.parse_args(argv)

    folder = Path(args.folder).resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        cases_path = Path(args.cases).resolve()
        cases = load_cases(cases_path)
        linear_path = linear_model(args, folder).resolve()
        linear = macro_cells.load(linear_path)
        references = {}
        for case in cases:
            model = build_macro(case, linear)
            references[case["name"]] = (march.run_march(model, case["test_mode"], case["checkerboard"],
                                                         period_of(case)), model.violations)
        results = simulate(cases, cases_path, linear_path, folder)
    except (OSError, KeyError, TypeError, ValueError, RuntimeError) as error:
        print(f"march_sim: {error}", file=sys.stderr)
        return 1

    misses = []
    for case in cases:
        name = case["name"]
        result = results[name]
        problems = judge(case, result, references[name])
        if problems:
            misses.append(name)
            print(f"MISS {name}: " + "; ".join(problems))
        else:
            print(f"met  {name}: {describe(result['fail'], result['address'], result['bit'])}, "
                  f"{result['cycles']} cycles, no timing violation")
    if misses:
        print("missed cases: " + ", ".join(misses))
    print(f"failures = {len(misses)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
