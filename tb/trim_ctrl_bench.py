import json
import os

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, SimTimeoutError, Timer, with_timeout

from tauringtrim import model

TARGET_HZ = 1.25e9
VC = 0.80
DIVIDE = 32
WINDOW_S = 2048 / 200e6
CLOCK_NS = 5
CODE_DELAY_NS = 20
SEARCH_LIMIT_NS = 150_000
BEYOND = 0.10


def count(freq):
    return int(np.floor(freq / DIVIDE * WINDOW_S))


def build_cases():
    """Frequency tables of every case, from the model parameters as they stand at run time."""
    cases = {}
    for name, corner in model.load_parameters().items():
        freqs = np.array([float(model.frequency(corner, VC, code)) for code in range(32)])
        best = int(np.argmin(np.abs(freqs - TARGET_HZ)))
        cases[name] = dict(corner=name, freqs=freqs, best=best, expect="near", fail=0)
        cases[f"{name}_too_fast"] = dict(corner=name, freqs=freqs * TARGET_HZ / ((1 - BEYOND) * freqs[0]),
                                         best=0, expect="exact", fail=1)
        cases[f"{name}_too_slow"] = dict(corner=name, freqs=freqs * TARGET_HZ / ((1 + BEYOND) * freqs[-1]),
                                         best=31, expect="exact", fail=1)
    cases["stopped"] = dict(corner="none", freqs=None, best=None, expect="known", fail=1)
    return cases


CASES = build_cases()


class Ring:
    """ring/32 that follows the code pins after a short delay."""

    def __init__(self, dut, freqs):
        self.dut = dut
        self.freqs = freqs
        self.code = 0

    async def apply(self, code):
        await Timer(CODE_DELAY_NS, "ns")
        self.code = code

    async def follow(self):
        while True:
            await self.dut.code.value_change
            value = self.dut.code.value
            code = value.to_unsigned() if value.is_resolvable else None
            cocotb.start_soon(self.apply(code))

    async def run(self):
        level = 0
        edge = get_sim_time("ps")
        while True:
            if self.code is None:
                raise AssertionError("code pins unknown while the ring runs")
            edge += 0.5e12 * DIVIDE / self.freqs[self.code]
            await Timer(max(1, round(edge - get_sim_time("ps"))), "ps")
            level ^= 1
            self.dut.ring_div.value = level


def judge(case, picked, fail):
    misses = []
    if picked is None:
        misses.append("code unknown")
    elif case["expect"] == "near" and abs(picked - case["best"]) > 1:
        misses.append(f"code {picked} is more than one code from {case['best']}")
    elif case["expect"] == "exact" and picked != case["best"]:
        misses.append(f"code {picked} instead of {case['best']}")
    if fail != case["fail"]:
        misses.append(f"fail is {fail}, expected {case['fail']}")
    return misses


def record(name, case, picked, fail, misses):
    freqs = case["freqs"]
    line = dict(case=name, corner=case["corner"], best=case["best"], picked=picked, fail=fail, misses=misses,
                best_count=None if freqs is None else count(freqs[case["best"]]),
                picked_count=None if freqs is None or picked is None else count(freqs[picked]))
    path = os.environ.get("LOGIC_RECORDS")
    if path:
        with open(path, "a") as file:
            file.write(json.dumps(line) + "\n")


@cocotb.test()
@cocotb.parametrize(name=[cocotb.Param(value=name, name=name) for name in CASES])
async def search(dut, name):
    case = CASES[name]
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.ring_div.value = 0
    Clock(dut.clk, CLOCK_NS, unit="ns").start()

    # the ring runs from reset at the code the pins hold
    if case["freqs"] is not None:
        ring = Ring(dut, case["freqs"])
        cocotb.start_soon(ring.follow())
        cocotb.start_soon(ring.run())

    await Timer(10 * CLOCK_NS, "ns")
    dut.rst_n.value = 1
    await Timer(5 * CLOCK_NS, "ns")
    dut.start.value = 1

    try:
        await with_timeout(RisingEdge(dut.done), SEARCH_LIMIT_NS, "ns")
        finished = True
    except SimTimeoutError:
        finished = False
    await FallingEdge(dut.clk)
    code, fail = dut.code.value, dut.fail.value
    picked = code.to_unsigned() if code.is_resolvable else None
    fail = int(fail) if fail.is_resolvable else None

    misses = judge(case, picked, fail)
    if not finished:
        misses.insert(0, f"done not asserted within {SEARCH_LIMIT_NS} ns")
    record(name, case, picked, fail, misses)
    assert not misses, "; ".join(misses)
