import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import LogicArray
from cocotb.utils import get_sim_time

import march
import march_sim
import macro
import macro_cells

UNKNOWN_Q = LogicArray("X" * macro.BITS)
STATUS_HOLD_CYCLES = 4


def level(signal):
    value = signal.value
    if not value.is_resolvable:
        return None
    return int(value) if len(signal) == 1 else value.to_unsigned()


def now():
    return get_sim_time(unit="ns")


# PIN MODEL
async def macro_edges(dut, model):
    while True:
        await RisingEdge(dut.clk)
        model.rise(now(), level(dut.mem_en), level(dut.mem_we), level(dut.mem_tm),
                   level(dut.mem_a), level(dut.mem_d))
        if model.q is None:
            await Timer(macro.Q_HOLD, unit="ns")
            dut.mem_q.value = UNKNOWN_Q
        await FallingEdge(dut.clk)
        model.fall(now())
        dut.mem_q.value = UNKNOWN_Q if model.q is None else model.q


async def macro_input(dut, model, pin):
    while True:
        await pin.value_change
        model.inputs_changed(now(), level(dut.mem_tm))


# ONE CASE
async def run_case(dut, case, linear, limit):
    model = march_sim.build_macro(case, linear)
    status = []

    await FallingEdge(dut.clk)
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.test_mode.value = int(case["test_mode"])
    dut.checkerboard.value = int(case["checkerboard"])
    dut.mem_q.value = UNKNOWN_Q
    tasks = [cocotb.start_soon(macro_edges(dut, model))]
    tasks += [cocotb.start_soon(macro_input(dut, model, pin))
              for pin in (dut.mem_en, dut.mem_we, dut.mem_tm, dut.mem_a, dut.mem_d)]
    for _ in range(3):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    for _ in range(3):
        await FallingEdge(dut.clk)
    dut.start.value = 1

    await RisingEdge(dut.clk)
    await ReadOnly()
    if (level(dut.busy), level(dut.done), level(dut.fail)) != (1, 0, 0):
        status.append("busy, done and fail were not 1, 0 and 0 after start")
    await FallingEdge(dut.clk)
    dut.start.value = 0

    cycles = 0
    while cycles < limit:
        await RisingEdge(dut.clk)
        await ReadOnly()
        cycles += 1
        if level(dut.done) == 1:
            break
    outcome = {"fail": level(dut.fail) == 1, "address": level(dut.fail_addr),
               "bit": level(dut.fail_bit), "cycles": cycles, "timeout": level(dut.done) != 1}
    if level(dut.busy) != 0:
        status.append("busy still high with done")

    held = (level(dut.done), level(dut.fail), level(dut.fail_addr), level(dut.fail_bit))
    for _ in range(STATUS_HOLD_CYCLES):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if (level(dut.done), level(dut.fail), level(dut.fail_addr), level(dut.fail_bit)) != held:
            status.append("done and fail did not hold after the March")
            break

    # cancel the model's tasks while they wait, not in the step that wakes them
    await FallingEdge(dut.clk)
    await Timer(1, unit="ns")
    for task in tasks:
        task.cancel()
    outcome["violations"] = model.violations
    outcome["status"] = status
    return outcome


@cocotb.test()
async def march_cases(dut):
    names = os.environ["MARCH_NAMES"].split(",")
    cases = {case["name"]: case for case in march_sim.load_cases(os.environ["MARCH_CASES"])}
    linear = macro_cells.load(os.environ["MARCH_LINEAR_MODEL"])
    period = float(os.environ["MARCH_PERIOD_NS"])
    settle, gap = march.wait_cycles(period)
    # a test-mode March takes about settle + 80 gaps; twice that ends a controller that hangs
    limit = 2 * (settle + 80 * gap + 200)

    Clock(dut.clk, period, unit="ns").start()
    results = {}
    for name in names:
        results[name] = await run_case(dut, cases[name], linear, limit)
        dut._log.info("%s: %s", name, results[name])
    Path(os.environ["MARCH_RESULTS"]).write_text(json.dumps(results, indent=1) + "\n")
