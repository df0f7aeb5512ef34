"""cocotb bench of lemclk_ctrl closed around the Python plant; the cases come from lemclk.logic."""

import json
import os
import traceback

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from lemclk import logic
from lemclk.plant import READ_LAG_S, Controls

T_REF_FS = 4_000_000
LAG_FS = round(READ_LAG_S * 1e15)
OUTPUTS = ("band", "trim", "ofs", "icp", "mode", "start", "track_en", "inj_en", "rstb")


class Harness:
    def __init__(self, dut):
        self.dut = dut
        self.outputs = [getattr(dut, name) for name in OUTPUTS]
        self.lock = dut.lock
        self.drive = {"js": dut.js, "div_out": dut.div_out, "samp_q": dut.samp_q}

    async def until(self, time_fs):
        delta = time_fs - get_sim_time("fs")
        if delta > 0:
            await Timer(delta, "fs")

    def read_outputs(self):
        values = []
        unknown = 0
        for handle in self.outputs + [self.lock]:
            value = handle.value
            if value.is_resolvable:
                values.append(int(value))
            else:
                values.append(None)
                unknown += 1
        return values, unknown


async def run_case(dut, harness, case):
    plant = logic.build_plant(case["plant"])
    trace = {name: [] for name in OUTPUTS + ("lock", "unknown", "rst_n")}
    marks, reads = {}, {}
    dut.rst_n.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.js.value = 0
    dut.div_out.value = 0
    dut.samp_q.value = 0
    state = {"rst_n": 0, "write": None, "read": None, "reading": None}
    probes = {}
    for path in case.get("probe", []):
        handle = dut
        for part in path.split("."):
            handle = getattr(handle, part)
        probes[path] = handle
        trace[path] = []
    pending = []
    base = (get_sim_time("fs") // T_REF_FS + 1) * T_REF_FS

    async def cycle():
        k = len(trace["lock"])
        t_read = base + k * T_REF_FS + LAG_FS
        t_next_read = t_read + T_REF_FS

        await harness.until(t_read)
        values, unknown = harness.read_outputs()
        if state["reading"] is not None:
            value = dut.reg_rdata.value
            reads[state["reading"]] = int(value) if value.is_resolvable else None
            state["reading"] = None
        for name, value in zip(OUTPUTS + ("lock",), values):
            trace[name].append(value)
        trace["unknown"].append(unknown)
        trace["rst_n"].append(state["rst_n"])
        for path, handle in probes.items():
            value = handle.value
            if not value.is_resolvable:
                value = None
            trace[path].append(value if value is None else value.to_signed() if hasattr(value, "to_signed") else int(value))

        # reset and register port for the next REF edge
        dut.rst_n.value = state["rst_n"]
        if state["write"] is not None:
            dut.reg_addr.value, dut.reg_wdata.value = state["write"]
            dut.reg_we.value = 1
            state["write"] = None
        else:
            dut.reg_we.value = 0
            if state["read"] is not None:
                dut.reg_addr.value = state["read"][0]
                state["reading"] = state["read"][1]
                state["read"] = None

        controls = Controls() if unknown else Controls(*values[:len(OUTPUTS)])
        pending.extend(plant.step(controls))
        pending.sort(key=lambda event: event[0])

        # drive the ring domain up to the next read
        while pending and round(pending[0][0] * 1e15) + base < t_next_read:
            time_s, signal, value = pending.pop(0)
            await harness.until(base + round(time_s * 1e15))
            harness.drive[signal].value = value
        return values

    for op in case["script"]:
        kind = op["op"]
        if kind == "reset":
            state["rst_n"] = 0
            for _ in range(op.get("cycles", 4)):
                await cycle()
            state["rst_n"] = 1
            marks["reset_release"] = len(trace["lock"])
        elif kind == "run":
            until = op.get("until")
            cycles = 0
            hit = None
            while cycles < op["cycles"]:
                values = await cycle()
                cycles += 1
                if until == "lock" and values[-1] == 1 or until == "unlock" and values[-1] == 0:
                    hit = len(trace["lock"]) - 1
                    break
            if op.get("mark"):
                marks[op["mark"]] = hit if until else len(trace["lock"])
            for _ in range(op.get("then", 0) if hit is not None else 0):
                await cycle()
        elif kind == "write":
            state["write"] = (op["addr"], op["data"])
            await cycle()
            if op.get("mark"):
                marks[op["mark"]] = len(trace["lock"])
        elif kind == "read":
            state["read"] = (op["addr"], op["name"])
            await cycle()
            await cycle()
        elif kind == "plant":
            if "drift" in op:
                plant.drift(op["drift"])
            for n, value in op.get("static_offset", {}).items():
                plant.static_offset[int(n)] = value
            marks[op.get("mark", "plant")] = len(trace["lock"])
        else:
            raise ValueError(f"unknown script op {kind!r}")
    return {"name": case["name"], "trace": trace, "plant": plant.trace, "marks": marks, "reads": reads,
            "error": None}


@cocotb.test()
async def cases(dut):
    job = json.loads(open(os.environ["LEMCLK_LOGIC_JOB"]).read())
    Clock(dut.clk_ref, T_REF_FS, unit="fs").start(start_high=True)
    harness = Harness(dut)
    results = []
    for case in job["cases"]:
        try:
            result = await run_case(dut, harness, case)
        except Exception:
            result = {"name": case["name"], "error": traceback.format_exc()}
        results.append(result)
        with open(job["results"], "w") as handle:
            json.dump({"results": results, "complete": False}, handle)
    with open(job["results"], "w") as handle:
        json.dump({"results": results, "complete": True}, handle)
