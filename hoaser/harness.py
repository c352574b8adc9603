"""The logic in Icarus against a plant: clocks, register bus, strobes and the host's routines."""
import importlib
from dataclasses import dataclass, field

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

from hoaser.deck import Codes

CLK312_PS = 3200
CLK_CFG_PS = 10000
STROBE_BIT = 34
RESET_CYCLES = 3

# registers
CTRL = 0
STATUS = 1
TAP = 2
DUTY = 3
TRIM0 = 4
TRIM1 = 5
THRESH = 6
PHASE = 7
SCAN_SAMPLES = 8
SCAN_STATE = 9
SCAN_COMPARED = 10
SCAN_ERRORS = 11
OVERRIDE = 1 << 15

PATTERNS = {"host": 0, "prbs7": 1, "prbs31": 2, "alternating": 3}
CAUSES = ["bias", "clock", "trim0", "trim1", "duty_timeout", "duty_range", "scan_lock"]
STATES = ["idle", "bias", "quiet", "trim0", "trim1", "release", "duty_search", "duty_walk",
          "done", "fail"]

# host polling
POLL_NS = 200
SCAN_POLL_NS = 50


def load_plant(spec):
    """A plant class from 'module:Class'."""
    module, _, name = spec.partition(":")
    if not module or not name:
        raise ValueError(f"plant {spec!r} is not of the form module:Class")
    return getattr(importlib.import_module(module), name)


def signed(value, width):
    return value - (1 << width) if value >> (width - 1) else value


def word_bits(load):
    """Serial bits of a word from the ser4 loads, first bit first."""
    return [(load >> (4 * (bit % 8) + bit // 8)) & 1 for bit in range(32)]


@dataclass
class Record:
    strobes: int = 0
    trace: list = field(default_factory=list)
    words: list = field(default_factory=list)


class Lane:
    """Drives the logic's clocks, bus and comparator inputs; each strobe asks the plant.

    A decision reaches the comparator pins on the clk312 fall after rise n + 1 of the word
    launched on rise n, so the logic takes it on rise n + 2 and no earlier.
    """

    def __init__(self, dut, plant, keep_words=0):
        self.dut = dut
        self.plant = plant
        self.record = Record()
        self.keep_words = keep_words
        self.clk312 = None
        self.clk_cfg = None
        self.reset_released_ns = None

    async def start(self, clk312=True, bias_ok=1):
        dut = self.dut
        dut.rst_n.value = 0
        dut.txd.value = 0
        dut.comp0.value = 0
        dut.comp1.value = 0
        dut.bias_ok.value = bias_ok
        dut.cfg_address.value = 0
        dut.cfg_write_data.value = 0
        dut.cfg_write.value = 0
        self.clk_cfg = Clock(dut.clk_cfg, CLK_CFG_PS, unit="ps")
        self.clk_cfg.start()
        if clk312:
            self.clk312 = Clock(dut.clk312, CLK312_PS, unit="ps")
            self.clk312.start()
            cocotb.start_soon(self._strobes())
        else:
            dut.clk312.value = 0
        await Timer(25, unit="ns")
        dut.rst_n.value = 1
        self.reset_released_ns = get_sim_time(unit="ns")

        # the register block leaves reset two clk_cfg rises after rst_n
        await ClockCycles(dut.clk_cfg, RESET_CYCLES)

    def codes(self):
        dut = self.dut
        return Codes(duty=signed(int(dut.duty.value), 7), tap=int(dut.tap.value),
                     idle=int(dut.idle.value), trim0=signed(int(dut.trim0.value), 6),
                     trim1=signed(int(dut.trim1.value), 6), thr1=signed(int(dut.thr1.value), 7),
                     phase=int(dut.phase.value))

    async def _strobes(self):
        # one trigger a cycle: on the clk312 fall the loads of the last rise have settled, and the
        # decision of the word before goes to the pins for the next rise
        dut = self.dut
        pending = None
        last = None
        while True:
            await FallingEdge(dut.clk312)
            if pending is not None:
                dut.comp0.value = int(bool(pending[0]))
                dut.comp1.value = int(bool(pending[1]))
                pending = None
            load = int(dut.load.value)
            if self.keep_words:
                self.record.words.append(load)
                if len(self.record.words) > self.keep_words:
                    del self.record.words[0]
            if (load >> STROBE_BIT) & 1:
                launched = (get_sim_time(unit="ps") - CLK312_PS / 2) * 1e-12
                codes = self.codes()
                pending = self.plant.strobe(launched, codes, word_bits(load))
                self.record.strobes += 1
                state = (codes.trim0, codes.trim1, codes.duty, codes.phase)
                if state != last:
                    self.record.trace.append((launched * 1e6, *state))
                    last = state

    # register bus on clk_cfg
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk_cfg)
        dut.cfg_address.value = address
        dut.cfg_write_data.value = data & 0xFFFF
        dut.cfg_write.value = 1
        await FallingEdge(dut.clk_cfg)
        dut.cfg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_cfg)
        dut.cfg_address.value = address
        await RisingEdge(dut.clk_cfg)
        await ReadOnly()
        return int(dut.cfg_read_data.value)

    async def status(self):
        value = await self.read(STATUS)
        return {"state": STATES[value & 0xF] if (value & 0xF) < len(STATES) else value & 0xF,
                "done": bool(value & 0x10), "fail": bool(value & 0x20),
                "cause": [name for bit, name in enumerate(CAUSES) if value >> (6 + bit) & 1],
                "bias_ok": bool(value & 0x2000)}

    async def bring_up(self, tap, phase=0, pattern="prbs7", limit_us=60.0):
        """Codes, start, and STATUS polled until done or fail; the time counts from reset release."""
        await self.write(TAP, tap)
        await self.write(PHASE, phase)
        await self.write(CTRL, 1 | PATTERNS[pattern] << 1)
        while True:
            await Timer(POLL_NS, unit="ns")
            status = await self.status()
            elapsed_us = (get_sim_time(unit="ns") - self.reset_released_ns) * 1e-3
            if status["done"] or status["fail"]:
                status["bringup_us"] = elapsed_us
                return status
            if elapsed_us > limit_us:
                raise TimeoutError(f"bring-up neither done nor failed after {limit_us} us, "
                                   f"state {status['state']}")

    async def scan(self, samples, pattern="prbs7", limit_us=2000.0, hold_ns=0, on_step=None):
        """Every threshold step as (code, samples compared, errors); lock failure or refusal as a status."""
        await self.write(SCAN_SAMPLES, samples)
        await self.write(CTRL, PATTERNS[pattern] << 1 | 1 << 3)
        steps = []
        started = get_sim_time(unit="ns")
        while True:
            await Timer(SCAN_POLL_NS, unit="ns")
            state = await self.read(SCAN_STATE)
            if state & 1 << 8:
                code = signed(state & 0x7F, 7)
                compared = await self.read(SCAN_COMPARED)
                errors = await self.read(SCAN_ERRORS)
                if hold_ns:
                    await Timer(hold_ns, unit="ns")
                if on_step is not None:
                    await on_step(code, compared, errors)
                steps.append((code, compared, errors))
                await self.write(SCAN_STATE, 1)
                continue
            if state & 1 << 9 and not state & 1 << 10:
                return {"steps": steps, "finished": True, "lock_failed": False, "refused": False}
            if state & 1 << 11 or state & 1 << 12:
                return {"steps": steps, "finished": False, "lock_failed": bool(state & 1 << 11),
                        "refused": bool(state & 1 << 12)}
            if (get_sim_time(unit="ns") - started) * 1e-3 > limit_us:
                raise TimeoutError(f"scan unfinished after {limit_us} us at {len(steps)} steps")
