import json
import os

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

from hoaser import harness, prbs
from hoaser.deck import ROOT
from model.params import Params

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
PARAMS = ROOT / "tests" / "cases" / "params"
BRINGUP_LIMIT_US = 50.0
TAP = 5
OUTPUTS = ["clk_word", "load", "idle", "tap", "duty", "trim0", "trim1", "thr1", "phase", "cfg_read_data"]


def params(name, **changes):
    loaded = Params.load(PARAMS / f"{name}.json")
    for key, value in changes.items():
        setattr(loaded, key, value)
    return loaded


def plant_for(loaded, seed=1):
    return harness.load_plant(os.environ.get("HOASER_PLANT", "model.plant:Plant"))(loaded, seed=seed)


def trip_mv(loaded, code):
    return sum(((code >> bit) & 1) * step for bit, step in enumerate(loaded.trim_bit_mv))


def even_odd_ps(loaded, code):
    return loaded.duty_raw_ps + sum(((code >> bit) & 1) * step for bit, step in enumerate(loaded.duty_bit_ps))


def duty_reach_ps(loaded):
    """Even minus odd that the dac can take away at each end of its range."""
    return even_odd_ps(loaded, 63) - loaded.duty_raw_ps, even_odd_ps(loaded, -64) - loaded.duty_raw_ps


class StuckComp1:
    def __init__(self, plant, level):
        self.plant = plant
        self.level = level
        self.active = False

    def strobe(self, time_s, codes, word):
        comp0, comp1 = self.plant.strobe(time_s, codes, word)
        return comp0, self.level if self.active else comp1


async def lane_up(dut, loaded, **options):
    lane = harness.Lane(dut, plant_for(loaded), **options)
    await lane.start()
    return lane


def check_trained(lane, loaded, status):
    assert status["done"] and not status["fail"], f"bring-up ended {status}"
    assert status["bringup_us"] < BRINGUP_LIMIT_US, f"bring-up took {status['bringup_us']:.2f} us"
    codes = lane.codes()
    step = abs(loaded.trim_bit_mv[0])
    for name, offset in (("trim0", loaded.comp0_offset_mv), ("trim1", loaded.comp1_offset_mv)):
        left = offset - trip_mv(loaded, getattr(codes, name))
        assert abs(left) <= 1.5 * step, f"{name} {getattr(codes, name)} leaves {left:.2f} mV of offset"
    left = even_odd_ps(loaded, codes.duty)
    allowed = abs(loaded.duty_bit_ps[0]) + step / loaded.det_mv_per_ps + 0.5
    assert abs(left) <= allowed, f"duty {codes.duty} leaves {left:.2f} ps of even minus odd (allowed {allowed:.2f})"
    assert codes.tap == TAP and codes.idle == 0


@cocotb.test()
async def reset_leaves_no_unknown(dut):
    """Every output is 0 or 1 while reset is asserted, before any clock, and for 300 cycles after."""
    dut.rst_n.value = 0
    dut.bias_ok.value = 0
    dut.comp0.value = 0
    dut.comp1.value = 0
    dut.txd.value = 0
    dut.cfg_address.value = 0
    dut.cfg_write_data.value = 0
    dut.cfg_write.value = 0
    dut.clk312.value = 0
    dut.clk_cfg.value = 0
    await Timer(1, unit="ns")
    unknown = [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]
    assert not unknown, f"unknown under reset: {unknown}"

    lane = harness.Lane(dut, plant_for(params("tt")))
    await lane.start()
    for cycle in range(300):
        await RisingEdge(dut.clk312)
        await ReadOnly()
        unknown = [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]
        assert not unknown, f"unknown {cycle} cycles after reset: {unknown}"
    for address in range(16):
        value = await lane.read(address)
        assert 0 <= value < 1 << 16


@cocotb.test()
@cocotb.parametrize(corner=CORNERS + [name + "_45" for name in CORNERS])
async def bringup(dut, corner):
    """Reset to done at each corner's parameters, both signs of the 45/55 clock."""
    loaded = params(corner)
    lane = await lane_up(dut, loaded)
    status = await lane.bring_up(TAP)
    dut._log.info(f"{corner}: {status['bringup_us']:.2f} us, {lane.codes()}")
    check_trained(lane, loaded, status)


@cocotb.test()
async def bringup_negative_offsets(dut):
    """Both comparators with offsets of the other sign."""
    base = params("tt")
    loaded = params("tt", comp0_offset_mv=-base.comp0_offset_mv - 10.0, comp1_offset_mv=-base.comp1_offset_mv - 20.0)
    lane = await lane_up(dut, loaded)
    status = await lane.bring_up(TAP)
    check_trained(lane, loaded, status)
    assert lane.codes().trim0 < 0 and lane.codes().trim1 < 0


@cocotb.test()
@cocotb.parametrize(which=["comp0", "comp1"])
async def offset_beyond_trim(dut, which):
    """An offset past the trim's reach ends in a failure with its comparator as the cause."""
    base = params("tt")
    reach = trip_mv(base, 31)
    changes = {"comp0_offset_mv": reach + 12.0} if which == "comp0" else {"comp1_offset_mv": -reach - 14.0}
    lane = await lane_up(dut, params("tt", **changes))
    status = await lane.bring_up(TAP)
    expected = "trim0" if which == "comp0" else "trim1"
    assert status["fail"] and not status["done"], f"bring-up ended {status}"
    assert status["cause"] == [expected], f"cause {status['cause']}, not {expected}"
    assert lane.codes().idle == 1


@cocotb.test()
@cocotb.parametrize(end=["high", "low"])
async def duty_beyond_range(dut, end):
    """A clock error that the duty dac cannot take away fails with cause duty range."""
    base = params("tt")
    high, low = duty_reach_ps(base)
    raw = -high + 15.0 if end == "high" else -low - 15.0
    lane = await lane_up(dut, params("tt", duty_raw_ps=raw))
    status = await lane.bring_up(TAP)
    assert status["fail"] and status["cause"] == ["duty_range"], f"bring-up ended {status}"
    assert lane.codes().duty == (63 if end == "high" else -64)


class Comp0HighAfter:
    """comp0 held high once the driver has been active for a number of strobes."""

    def __init__(self, plant, strobes):
        self.plant = plant
        self.left = strobes

    def strobe(self, time_s, codes, word):
        comp0, comp1 = self.plant.strobe(time_s, codes, word)
        if not codes.idle:
            self.left -= 1
        return (1 if self.left < 0 else comp0), comp1


@cocotb.test()
async def duty_walk_times_out(dut):
    """comp0 stuck high after the duty search: the walk runs out of time before the end of the range."""
    lane = harness.Lane(dut, Comp0HighAfter(plant_for(params("tt")), 7 * 16))
    await lane.start()
    status = await lane.bring_up(TAP)
    assert status["fail"] and status["cause"] == ["duty_timeout"], f"bring-up ended {status}"
    assert status["bringup_us"] < BRINGUP_LIMIT_US
    assert lane.codes().duty < 63


@cocotb.test()
async def bias_never_ok(dut):
    lane = harness.Lane(dut, plant_for(params("tt")))
    await lane.start(bias_ok=0)
    status = await lane.bring_up(TAP)
    assert status["fail"] and status["cause"] == ["bias"], f"bring-up ended {status}"
    assert status["bringup_us"] < BRINGUP_LIMIT_US
    assert not status["bias_ok"]


@cocotb.test()
async def clk312_never_runs(dut):
    lane = harness.Lane(dut, plant_for(params("tt")))
    await lane.start(clk312=False, bias_ok=0)
    await Timer(5, unit="us")
    status = await lane.status()
    assert status["fail"] and "clock" in status["cause"] and "bias" in status["cause"], f"status {status}"


@cocotb.test()
async def clk312_stops(dut):
    """A clock that dies after bring-up is reported as a dead clock."""
    lane = await lane_up(dut, params("tt"))
    status = await lane.bring_up(TAP)
    assert status["done"]
    assert "clock" not in (await lane.status())["cause"]
    lane.clk312.stop()
    await Timer(5, unit="us")
    status = await lane.status()
    assert status["fail"] and status["cause"] == ["clock"], f"status {status}"


@cocotb.test()
@cocotb.parametrize(level=[0, 1])
async def comp1_stuck(dut, level):
    """A stuck comp1 after bring-up gives a lock time-out, never an open eye."""
    loaded = params("tt")
    plant = StuckComp1(plant_for(loaded), level)
    lane = harness.Lane(dut, plant)
    await lane.start()
    assert (await lane.bring_up(TAP))["done"]
    plant.active = True
    scan = await lane.scan(16)
    assert scan["lock_failed"] and not scan["steps"], f"scan {scan}"
    assert "scan_lock" in (await lane.status())["cause"]


def bathtub_checks(loaded, steps):
    codes = [code for code, _, _ in steps]
    assert codes == list(range(-64, 64)), "the scan skipped or repeated codes"
    inside = (loaded.swing_mvppd / 2 - 40.0) / loaded.thr_step_mv
    outside = (loaded.swing_mvppd / 2 + 40.0) / loaded.thr_step_mv
    for code, compared, errors in steps:
        assert errors <= compared
        if abs(code) <= inside:
            assert errors == 0, f"{errors} errors at code {code}, inside the eye"
        if abs(code) >= outside:
            assert errors >= compared // 4, f"only {errors} of {compared} errors at code {code}, outside the eye"


@cocotb.test()
async def scan_freezes_until_acknowledged(dut):
    """Each step holds code, count and errors until the host acknowledges it."""
    loaded = params("tt")
    lane = await lane_up(dut, loaded)
    assert (await lane.bring_up(TAP))["done"]
    samples = 16

    async def held(code, compared, errors):
        if code in (-64, -40, 0, 63):
            await Timer(1, unit="us")
            state = await lane.read(harness.SCAN_STATE)
            again = (harness.signed(state & 0x7F, 7), await lane.read(harness.SCAN_COMPARED),
                     await lane.read(harness.SCAN_ERRORS))
            assert again == (code, compared, errors), f"step {code} moved to {again} before its acknowledge"
            assert state & 1 << 8, "step no longer ready before its acknowledge"
            assert harness.signed(int(dut.thr1.value), 7) == code
        assert compared == samples

    scan = await lane.scan(samples, on_step=held)
    assert scan["finished"], f"scan {scan}"
    bathtub_checks(loaded, scan["steps"])


@cocotb.test()
async def scan_on_prbs31(dut):
    loaded = params("tt")
    lane = await lane_up(dut, loaded)
    assert (await lane.bring_up(TAP, pattern="prbs31"))["done"]
    scan = await lane.scan(8, pattern="prbs31")
    assert scan["finished"], f"scan {scan}"
    bathtub_checks(loaded, scan["steps"])


@cocotb.test()
async def scan_refused_without_prbs(dut):
    lane = await lane_up(dut, params("tt"))
    scan = await lane.scan(16, pattern="prbs7", limit_us=5.0)
    assert scan["refused"], "a scan before bring-up was not refused"
    assert (await lane.bring_up(TAP, pattern="host"))["done"]
    for pattern in ("host", "alternating"):
        scan = await lane.scan(16, pattern=pattern, limit_us=5.0)
        assert scan["refused"] and not scan["steps"], f"a scan on the {pattern} pattern was not refused"


def serial(words):
    return np.array([bit for load in words for bit in harness.word_bits(load)], dtype=np.uint8)


@cocotb.test()
async def patterns_follow_the_lane(dut):
    """PRBS7, PRBS31 and alternating streams against the lane's own generators."""
    lane = harness.Lane(dut, plant_for(params("tt")), keep_words=400)
    await lane.start()
    for name, order, generator in (("prbs7", 7, prbs.prbs7), ("prbs31", 31, prbs.prbs31), ("alternating", 0, None)):
        await lane.write(harness.CTRL, harness.PATTERNS[name] << 1)
        await ClockCycles(dut.clk312, 40)
        lane.record.words.clear()
        await ClockCycles(dut.clk312, 120)
        bits = serial(lane.record.words[:100])
        if generator is None:
            assert np.array_equal(bits, np.tile([1, 0], bits.size // 2)), "alternating pattern is not 1010 from bit 0"
            continue
        seed = int("".join(map(str, bits[:order])), 2)
        expected = generator(bits.size - order, seed=seed)
        wrong = int(np.count_nonzero(bits[order:] != expected))
        assert wrong == 0, f"{name}: {wrong} of {bits.size - order} bits differ from the lane's generator"
        strobes = [(load >> harness.STROBE_BIT) & 1 for load in lane.record.words]
        assert not any(strobes), "strobe_en set while nothing decides"


@cocotb.test()
@cocotb.parametrize(launch_ns=[0.3, 2.9])
async def host_pattern_on_clk_word(dut, launch_ns):
    """Host words launched on clk_word come out low half first, in the lane's serial order."""
    lane = harness.Lane(dut, plant_for(params("tt")), keep_words=200)
    await lane.start()
    await lane.write(harness.CTRL, harness.PATTERNS["host"] << 1)
    random = np.random.default_rng(7)
    sent = [int(value) for value in random.integers(0, 1 << 63, size=60, dtype=np.uint64)]
    sent = [value | (int(random.integers(0, 2)) << 63) for value in sent]

    async def host():
        for value in sent:
            await RisingEdge(dut.clk_word)
            await Timer(launch_ns, unit="ns")
            dut.txd.value = value

    await ClockCycles(dut.clk312, 20)
    lane.record.words.clear()
    await host()
    await ClockCycles(dut.clk312, 8)
    got = [sum(bit << index for index, bit in enumerate(harness.word_bits(load))) for load in lane.record.words]
    halves = [half for value in sent for half in (value & 0xFFFFFFFF, value >> 32)]
    start = got.index(halves[0]) if halves[0] in got else -1
    assert start >= 0, "the first host word never came out"
    assert got[start:start + len(halves)] == halves, "host words out of order, split or late"


@cocotb.test()
async def soft_reset_and_restart(dut):
    loaded = params("tt")
    lane = await lane_up(dut, loaded)
    await lane.write(harness.TAP, TAP)
    await lane.write(harness.CTRL, 1 | 1 << 1)
    await Timer(1500, unit="ns")
    assert (await lane.status())["state"] not in ("idle", "done", "fail")
    await lane.write(harness.CTRL, 1 << 4 | 1 << 1)
    await Timer(200, unit="ns")
    status = await lane.status()
    assert status["state"] == "idle" and not status["done"] and not status["fail"], f"status {status}"
    assert lane.codes().idle == 1
    status = await lane.bring_up(TAP)
    check_trained(lane, loaded, {**status, "bringup_us": 1.0})


@cocotb.test()
async def overrides_reach_the_pins(dut):
    loaded = params("tt")
    lane = await lane_up(dut, loaded)
    assert (await lane.bring_up(TAP))["done"]
    written = {harness.DUTY: (-20, 7), harness.TRIM0: (-5, 6), harness.TRIM1: (9, 6), harness.THRESH: (-33, 7)}
    for address, (code, width) in written.items():
        await lane.write(address, harness.OVERRIDE | code & ((1 << width) - 1))
    await Timer(200, unit="ns")
    codes = lane.codes()
    assert (codes.duty, codes.trim0, codes.trim1, codes.thr1) == (-20, -5, 9, -33), f"pins {codes}"
    for address, (code, width) in written.items():
        value = await lane.read(address)
        assert value & harness.OVERRIDE and harness.signed(value & ((1 << width) - 1), width) == code
