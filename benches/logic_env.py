"""Logic bench environment"""

import csv
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Put the root ahead of benches/, whose model.py would otherwise hide the model package
if ROOT in sys.path:
    sys.path.remove(ROOT)
sys.path.insert(0, ROOT)

RTL = [
    "rtl/lane_pkg.sv",
    "rtl/reset_sync.sv",
    "rtl/sync2.sv",
    "rtl/gearbox.sv",
    "rtl/offset_cal.sv",
    "rtl/dc_loop.sv",
    "rtl/prbs7_checker.sv",
    "rtl/apb_regs.sv",
    "rtl/sequencer.sv",
    "rtl/lane_logic.sv",
]
TOP = "lane_logic"
CLOCK_PS = 3200
WINDOW = 256

# The model answers a block of words at the codes read before it, so the codes reach it up to
# BLOCK + 1 cycles late. SETTLE must stay above that.
BLOCK = 8

ADDR = {
    "control": 0x00, "status": 0x04, "dac": 0x08, "sense": 0x0C,
    "trim0": 0x10, "trim1": 0x14, "trim2": 0x18, "trim3": 0x1C,
    "prbs_errors": 0x20, "settle": 0x24, "bias_wait": 0x28,
    "timeout_bias": 0x2C, "timeout_sense": 0x30, "timeout_slice": 0x34, "timeout_dc": 0x38,
    "dead_band": 0x3C,
}
STATE = {"idle": 0, "bias_wait": 1, "sense_trim": 2, "slice_trim": 3, "dc_acquire": 4,
         "dc_track": 5, "fail": 6}
STATE_NAME = {v: k for k, v in STATE.items()}
UNIT_SENSE, UNIT_BIAS, UNIT_DC = 4, 5, 6
CAUSE = {"none": 0, "end_stop": 1, "timeout": 2}

START, LOOP_ENABLE, FORCE_CODES, PRBS_CLEAR = 1, 2, 4, 8

# Latencies in W edges. A word or a pin level counts from the edge that samples it, a register
# write from the edge that ends its access phase, a state from the edge that enters it.
LATENCY = {
    "timeout": 2,          # a time-out of limit L fires L + 2 edges after entry, 3 at the least
    "timeout_least": 3,
    "timeout_write": 3,    # a limit written below the elapsed count fires this many edges later
    "bias": 3,             # BIAS_WAIT ends this long after the last of its bias_ready samples
    "prbs_lock": 2,        # lock rises after the first word whose predictions all hold
    "prbs_drop": 7,        # lock falls after the word that completes 8 errors in a block
    "prbs_relock": 4,      # the earliest relock after a drop
}
BLOCK_WORDS = 4
LOSS_LIMIT = 8


def rtl_sources():
    return [os.path.join(ROOT, path) for path in RTL]


def build(build_dir):
    """Compiles the RTL for Icarus through the cocotb runner."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=rtl_sources(), hdl_toplevel=TOP, build_dir=build_dir, always=True,
                 timescale=("1ps", "1ps"))
    return runner


def decode_status(value):
    return {
        "state": value & 0x7,
        "unit": (value >> 4) & 0x7,
        "done": (value >> 8) & 1,
        "fail": (value >> 9) & 1,
        "cause": (value >> 10) & 0x3,
        "timed_out": (value >> 12) & 1,
        "dac_low_stop": (value >> 13) & 1,
        "dac_high_stop": (value >> 14) & 1,
        "prbs_lock": (value >> 15) & 1,
    }


def pack_code(sign, magnitude):
    return (int(sign) << 6) | int(magnitude)


def unpack_code(value):
    return (value >> 6) & 1, value & 0x3F


class Bench:
    """Clock, reset, bus and the lane model around the RTL."""

    def __init__(self, dut, params=None):
        from model.stream import Lane

        self.dut = dut
        self.lane = Lane(params)
        self.cycle = 0
        self.flips = []
        self.stuck_zero = False
        self.constant = None
        self.sent = []
        self.words = []
        self.keep_sent = False
        self.trace = None
        self.trace_every = 32
        self.bus = None
        self.edge = None

    async def start(self):
        import cocotb
        from cocotb.clock import Clock
        from cocotb.triggers import Lock, RisingEdge

        dut = self.dut
        self.edge = RisingEdge(dut.wclk)
        self.bus = Lock()
        Clock(dut.wclk, CLOCK_PS, unit="ps").start()
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.bias_ready.value = 1
        dut.word.value = 0
        dut.dc_sense.value = 0
        dut.rst_n.value = 0
        await self.cycles(2)
        cocotb.start_soon(self.feed())
        await self.cycles(4)
        dut.rst_n.value = 1
        await self.cycles(4)

    async def cycles(self, count):
        for _ in range(count):
            await self.edge

    async def edges_until(self, condition, limit, what="the condition"):
        """Edges until condition() holds just after one of them; fails after limit edges.

        It returns 1 ps after the edge, out of the read-only phase, so the caller can drive pins.
        """
        from cocotb.triggers import ReadOnly, Timer

        for count in range(1, limit + 1):
            await self.edge
            await ReadOnly()
            if condition():
                await Timer(1, unit="ps")
                return count
        raise AssertionError(f"{what} did not come within {limit} edges")

    async def watch(self, probe, count):
        """Values of probe() just after each of the next count edges."""
        from cocotb.triggers import ReadOnly, Timer

        values = []
        for _ in range(count):
            await self.edge
            await ReadOnly()
            values.append(probe())
        await Timer(1, unit="ps")
        return values

    # Lane model
    def codes(self):
        dut = self.dut
        trim_sign = int(dut.trim_sign.value)
        trim_mag = int(dut.trim_mag.value)
        trims = [((trim_sign >> k) & 1, (trim_mag >> (6 * k)) & 0x3F) for k in range(4)]
        sense = (int(dut.sense_sign.value), int(dut.sense_mag.value))
        return int(dut.dac_code.value), trims, sense

    async def feed(self):
        dut = self.dut
        while True:
            dac, trims, sense = self.codes()
            words, senses = self.lane.run(BLOCK, dac, trims, sense)
            for word, bit in zip(words.tolist(), senses.tolist()):
                clean = word
                if self.stuck_zero:
                    word = 0
                if self.constant is not None:
                    word = self.constant
                if self.flips:
                    word ^= self.flips.pop(0)
                if self.keep_sent:
                    self.sent.append(word)
                    self.words.append((self.cycle + 1, clean, word))
                dut.word.value = word
                dut.dc_sense.value = bit
                await self.edge
                self.cycle += 1
                if self.trace is not None and self.cycle % self.trace_every == 0:
                    self.record(dac, trims, sense)

    def record(self, dac, trims, sense):
        row = [f"{self.cycle * CLOCK_PS * 1e-6:.4f}", int(self.dut.u_sequencer.state.value), dac,
               sense[0], sense[1]]
        for sign, magnitude in trims:
            row += [sign, magnitude]
        row.append(f"{self.lane.iavg_ua:.2f}")
        self.trace.append(row)

    def start_trace(self):
        self.trace = []

    def write_trace(self, path):
        header = ["time_us", "state", "dac", "sense_sign", "sense_mag"]
        for k in range(4):
            header += [f"trim{k}_sign", f"trim{k}_mag"]
        header.append("iavg_ua")
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(header)
            writer.writerows(self.trace)

    # APB3 master
    async def write(self, name, value):
        from cocotb.triggers import ReadOnly

        dut = self.dut
        async with self.bus:
            dut.psel.value = 1
            dut.penable.value = 0
            dut.pwrite.value = 1
            dut.paddr.value = ADDR[name] if isinstance(name, str) else name
            dut.pwdata.value = value
            await self.edge
            dut.penable.value = 1
            await ReadOnly()
            error = int(dut.pslverr.value)
            await self.edge
            dut.psel.value = 0
            dut.penable.value = 0
        return error

    async def read_with_error(self, name):
        from cocotb.triggers import ReadOnly

        dut = self.dut
        async with self.bus:
            dut.psel.value = 1
            dut.penable.value = 0
            dut.pwrite.value = 0
            dut.paddr.value = ADDR[name] if isinstance(name, str) else name
            await self.edge
            dut.penable.value = 1
            await ReadOnly()
            value = int(dut.prdata.value)
            error = int(dut.pslverr.value)
            await self.edge
            dut.psel.value = 0
            dut.penable.value = 0
        return value, error

    async def read(self, name):
        value, error = await self.read_with_error(name)
        assert not error, f"read of {name} answered with an error"
        return value

    async def status(self):
        return decode_status(await self.read("status"))

    async def wait_for(self, condition, limit, poll=32):
        """Polls the status until condition(status) holds; fails after limit cycles."""
        begin = self.cycle
        while True:
            status = await self.status()
            if condition(status):
                return status
            if self.cycle - begin > limit:
                raise AssertionError(f"status {status} did not arrive within {limit} cycles")
            await self.cycles(poll)

    # Bring-up
    async def bring_up(self, iavg_ua, oma_uapp, limit=200000):
        """Dark calibration, then light at the given level until the DC loop has acquired."""
        self.lane.light(0.0, 0.0)
        await self.write("control", LOOP_ENABLE | START)
        status = await self.wait_for(lambda s: s["state"] >= STATE["dc_acquire"], limit=20000,
                                     poll=16)
        if status["fail"]:
            return status
        self.lane.light(iavg_ua, oma_uapp)
        status = await self.wait_for(lambda s: s["done"] or s["fail"], limit=limit, poll=128)
        return status

    def residuals(self, trims, sense):
        """Input-referred offsets left after the given codes, in uA, slices then dc_sense."""
        lane = self.lane
        slices = [lane.slice_offset_ua[k] + lane.slice_trim_ua(k, s, m) for k, (s, m) in enumerate(trims)]
        sense_left = lane.sense_offset_ua + lane.sense_trim_ua(*sense)
        return slices, sense_left
