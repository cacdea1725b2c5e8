"""Logic bench cases"""

import json
import math
import os

import cocotb
import numpy as np

from cocotb.triggers import ReadOnly, Timer

from logic_env import (ADDR, BLOCK_WORDS, CAUSE, CLOCK_PS, FORCE_CODES, LATENCY, LOOP_ENABLE, LOSS_LIMIT,
                       PRBS_CLEAR, START, STATE, STATE_NAME, UNIT_BIAS, UNIT_SENSE, WINDOW, Bench,
                       decode_status, pack_code, unpack_code)

RUN_DIR = os.environ.get("LOGIC_RUN_DIR", ".")
CALIBRATION_CYCLES = 20000
TRANSFER_DIR = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tests", "cases", "logic")
TRANSFERS = ["dac_transfer_093", "dac_transfer_105_carry"]


def dac_transfer(name):
    """DAC parameters of a typed transfer in tests/cases/logic."""
    with open(os.path.join(TRANSFER_DIR, f"{name}.json")) as handle:
        given = json.load(handle)
    return {key: given[key] for key in ("dac_zero_ua", "dac_bits_ua")}


def mean_photocurrent_ua(lane):
    """PRBS7 carries 64 ones in 127 bits, so its mean sits slightly above the nominal average."""
    ones = np.maximum(lane.iavg_ua + lane.oma_uapp / 2, 0.0)
    zeros = np.maximum(lane.iavg_ua - lane.oma_uapp / 2, 0.0)
    return (64 * ones + 63 * zeros) / 127


def dac_target(bench):
    """Code whose current is nearest the mean photocurrent plus what the dc_sense trim leaves."""
    dac, trims, sense = bench.codes()
    _, sense_left = bench.residuals(trims, sense)
    return bench.lane.nearest_code(mean_photocurrent_ua(bench.lane) + sense_left)


def describe(status):
    return f"{STATE_NAME.get(status['state'], status['state'])} {status}"


async def check_dac_holds(bench, windows, tolerance=2.0):
    """Checks the DAC code against the loop's target at the end of every window."""
    worst = 0
    for _ in range(windows):
        await bench.cycles(WINDOW)
        target = dac_target(bench)
        error = int(bench.dut.dac_code.value) - target
        worst = max(worst, abs(error))
    bench.dut._log.info(f"DAC within {worst} codes of code {target} over {windows} windows")
    assert worst <= tolerance, f"DAC strayed {worst} codes from code {target}"


def window_resolution_ua(noise_ua_rms):
    """Rms error of a 50% point judged on 256 samples, the density's spread over its slope."""
    return noise_ua_rms * math.sqrt(2 * math.pi) * math.sqrt(0.25 / WINDOW)


async def check_trims(bench):
    """Checks every trim against its own offset and the pins against the registers."""
    dac, trims, sense = bench.codes()
    slices, sense_left = bench.residuals(trims, sense)
    lane = bench.lane

    # A trial on 256 noisy samples finds the 50% point only to its window resolution, so the
    # residual may pass one step by up to three times that.
    slice_limits = [lane.slice_trim_step_ua(k) + 3 * window_resolution_ua(lane.p["noise_ua_rms"]) for k in range(4)]
    sense_limit = (lane.p["sense_trim_lsb_ua"]
                   + 3 * window_resolution_ua(lane.p["sense_noise_ua_rms"]))
    bench.dut._log.info("offsets " + " ".join(f"{v:+.2f}" for v in lane.slice_offset_ua)
                        + f" sense {lane.sense_offset_ua:+.2f} uA")
    bench.dut._log.info("residuals " + " ".join(f"{v:+.3f}" for v in slices)
                        + f" sense {sense_left:+.3f} uA, limits {max(slice_limits):.3f} and "
                        + f"{sense_limit:.3f} uA")
    for k in range(4):
        assert unpack_code(await bench.read(f"trim{k}")) == trims[k], f"trim{k} register differs"
        assert abs(slices[k]) <= slice_limits[k], f"slice {k} left {slices[k]:+.3f} uA"
    assert unpack_code(await bench.read("sense")) == sense, "sense register differs"
    assert abs(sense_left) <= sense_limit, f"dc_sense left {sense_left:+.3f} uA"


# Dark calibration
@cocotb.test()
@cocotb.parametrize(seed=[1, 2, 3, 4])
async def dark_calibration(dut, seed):
    bench = Bench(dut, {"offset_seed": seed, "noise_seed": 100 + seed})
    await bench.start()
    bench.lane.light(0.0, 0.0)
    await bench.write("control", START)
    status = await bench.wait_for(lambda s: s["done"] or s["fail"], CALIBRATION_CYCLES)
    dut._log.info(f"seed {seed}: {describe(status)} after {bench.cycle} cycles")
    assert status["done"] and not status["fail"], "calibration did not finish"
    await check_trims(bench)


# Calibration that cannot succeed
@cocotb.test()
@cocotb.parametrize(unit=[2, UNIT_SENSE])
async def offset_beyond_trim_range(dut, unit):
    params = {"offset_seed": 5, "noise_seed": 105}
    if unit == UNIT_SENSE:
        params["sense_offset_ua"] = -20.0
    else:
        params["slice_offset_ua"] = [1.0, -2.0, 40.0, 3.0]
    bench = Bench(dut, params)
    await bench.start()
    bench.lane.light(0.0, 0.0)
    await bench.write("control", LOOP_ENABLE | START)
    status = await bench.wait_for(lambda s: s["done"] or s["fail"], CALIBRATION_CYCLES)
    dut._log.info(f"unit {unit}: {describe(status)}")
    assert status["fail"] and not status["done"], "an impossible trim was not reported"
    assert status["state"] == STATE["fail"]
    assert status["cause"] == CAUSE["end_stop"], "failure cause is not the end stop"
    assert status["unit"] == unit, f"failure names unit {status['unit']}, not {unit}"
    assert int(dut.cal_fail.value) == 1
    register = "sense" if unit == UNIT_SENSE else f"trim{unit}"
    sign, magnitude = unpack_code(await bench.read(register))
    assert magnitude == 63, "the failed trim is not at its end stop"
    # +40 uA needs the lowering sign of a slice, -20 uA the raising sign of dc_sense
    assert sign == 1, "the failed trim pushes the wrong way"


# Time-outs
def timeout_edges(limit):
    return max(limit + LATENCY["timeout"], LATENCY["timeout_least"])


@cocotb.test()
@cocotb.parametrize(state=["bias_wait", "sense_trim", "slice_trim", "dc_acquire"])
async def timeout(dut, state):
    bench = Bench(dut, {"offset_seed": 6, "noise_seed": 106})
    await bench.start()
    bench.lane.light(0.0, 0.0)
    limits = {"bias_wait": ("timeout_bias", 500), "sense_trim": ("timeout_sense", 1000),
              "slice_trim": ("timeout_slice", 300), "dc_acquire": ("timeout_dc", 2000)}
    register, limit = limits[state]
    await bench.write(register, limit)
    if state == "bias_wait":
        dut.bias_ready.value = 0
    await bench.write("control", LOOP_ENABLE | START)

    # The edge that takes start enters BIAS_WAIT, the later states are watched for
    if state != "bias_wait":
        sequencer = dut.u_sequencer
        await bench.edges_until(lambda: int(sequencer.state.value) == STATE[state], 20000, f"entry into {state}")
    if state == "dc_acquire":
        bench.lane.light(75.0, 50.0)

    # Watch the pin that the time-out raises on every edge
    flag = dut.cal_done if state == "dc_acquire" else dut.cal_fail
    waited = await bench.edges_until(lambda: int(flag.value) == 1, 4 * limit, f"the time-out of {state}")
    status = await bench.status()
    dut._log.info(f"{state}: {describe(status)} {waited} edges after entry, limit {limit}")
    assert waited == timeout_edges(limit), \
        f"time-out came {waited} edges after entry, the limit {limit} gives {timeout_edges(limit)}"
    assert status["timed_out"], f"no time-out flag in {state}"
    if state == "dc_acquire":
        assert status["done"] and not status["fail"], "an acquisition time-out must not fail"
        assert status["state"] == STATE["dc_track"], "tracking did not go on"
        code = int(dut.dac_code.value)
        await bench.cycles(4 * WINDOW)
        assert int(dut.dac_code.value) > code, "the loop stopped after the time-out"
    else:
        unit = {"bias_wait": UNIT_BIAS, "sense_trim": UNIT_SENSE, "slice_trim": 0}[state]
        assert status["state"] == STATE["fail"], "a time-out did not end in FAIL"
        assert status["fail"] and status["cause"] == CAUSE["timeout"], "time-out is not a failure"
        assert status["unit"] == unit, f"time-out names unit {status['unit']}, not {unit}"


@cocotb.test()
async def timeout_written_below_elapsed(dut):
    bench = Bench(dut, {"offset_seed": 6, "noise_seed": 106})
    await bench.start()
    bench.lane.light(0.0, 0.0)
    dut.bias_ready.value = 0
    await bench.write("control", START)
    sequencer = dut.u_sequencer
    await bench.edges_until(lambda: int(sequencer.state.value) == STATE["bias_wait"], 16, "entry into bias_wait")
    fails = await bench.watch(lambda: int(dut.cal_fail.value), 300)
    assert not any(fails), "a time-out before its limit"

    # Lower the limit well below the 300 cycles spent
    await bench.write("timeout_bias", 100)
    waited = await bench.edges_until(lambda: int(dut.cal_fail.value) == 1, 5000, "the time-out")
    status = await bench.status()
    dut._log.info(f"limit 100 written after 300 cycles: {describe(status)} {waited} edges after the write")
    assert waited == LATENCY["timeout_write"], \
        f"time-out came {waited} edges after the write, not {LATENCY['timeout_write']}"
    assert status["state"] == STATE["fail"] and status["fail"] and status["timed_out"]
    assert status["cause"] == CAUSE["timeout"] and status["unit"] == UNIT_BIAS


# Bias wait
async def drive_levels(bench, runs, rng):
    """Holds bias_ready at each level for its number of samples, changing it at a random phase."""
    dut = bench.dut
    for level, samples, glitch in runs:
        await bench.edge
        phase = int(rng.integers(100, CLOCK_PS - 500))
        await Timer(phase, unit="ps")
        dut.bias_ready.value = level
        if glitch:
            # A pulse between two edges that no edge samples
            await Timer(150, unit="ps")
            dut.bias_ready.value = 1 - level
            await Timer(150, unit="ps")
            dut.bias_ready.value = level
        await bench.cycles(samples - 1)


@cocotb.test()
async def bias_ready_random_phase(dut):
    bench = Bench(dut, {"offset_seed": 12, "noise_seed": 116})
    await bench.start()
    bench.lane.light(0.0, 0.0)
    wait = 40
    await bench.write("bias_wait", wait)
    dut.bias_ready.value = 0
    await bench.write("control", START)

    # Runs too short for the wait, broken by short lows, then one long enough
    rng = np.random.default_rng(2)
    runs = [(0, 6, False)]
    for _ in range(10):
        runs.append((1, int(rng.integers(1, wait + 1)), bool(rng.integers(0, 2))))
        runs.append((0, int(rng.integers(1, 5)), bool(rng.integers(0, 2))))
    runs.append((1, wait + 40, True))
    cocotb.start_soon(drive_levels(bench, runs, rng))

    # Record the level each edge samples and the state just after it
    samples, states = [], []
    while len(samples) < sum(n for _, n, _ in runs) + 8:
        await bench.edge
        samples.append(int(dut.bias_ready.value))
        await ReadOnly()
        states.append(int(dut.u_sequencer.state.value))
        if states[-1] != STATE["bias_wait"]:
            break
    await Timer(1, unit="ps")
    entered = len(states) - 1
    last = next((i for i in range(wait, len(samples)) if all(samples[i - wait:i + 1])), None)
    assert last is not None, "the schedule never held bias_ready for the wait"
    expected = last + LATENCY["bias"]
    dut._log.info(f"bias wait {wait}: {wait + 1} high samples end at edge {last + 1}, "
                  f"sense trim entered at edge {entered + 1}, expected {expected + 1}")
    assert states[entered] == STATE["sense_trim"], f"bias wait ended in {STATE_NAME.get(states[entered])}"
    assert entered == expected, f"sense trim entered at edge {entered + 1}, the wait gives {expected + 1}"


# DC tracking
@cocotb.test()
@cocotb.parametrize(iavg=[20.0, 75.0, 200.0], transfer=TRANSFERS)
async def dc_tracking(dut, iavg, transfer):
    bench = Bench(dut, {"offset_seed": 7, "noise_seed": 107, **dac_transfer(transfer)})
    await bench.start()
    if iavg == 75.0 and transfer == TRANSFERS[0]:
        bench.start_trace()
    oma = 2.0 * iavg / 3.0
    status = await bench.bring_up(iavg, oma)
    dut._log.info(f"{iavg} uA on {transfer}: {describe(status)} after {bench.cycle} cycles, "
                  f"DAC {int(dut.dac_code.value)}, target {dac_target(bench)}")
    assert status["done"] and not status["fail"] and not status["timed_out"]
    await check_dac_holds(bench, 8)
    if bench.trace is not None:
        path = os.path.join(RUN_DIR, "training_trace.csv")
        bench.write_trace(path)
        dut._log.info(f"wrote {path}")
    await bench.write("prbs_errors", 0)
    await bench.cycles(WINDOW)
    assert (await bench.status())["prbs_lock"], "no PRBS lock after bring-up"
    errors = await bench.read("prbs_errors")
    assert errors == 0, f"{errors} PRBS errors after bring-up"


async def light_and_acquire(bench, iavg, oma, below):
    """Bring-up, then light with the DAC loaded a few codes below the level to save cycles."""
    status = await bench.bring_up(0.0, 0.0)
    assert status["done"] and not status["fail"]
    bench.lane.light(iavg, oma)
    await bench.write("dac", bench.lane.nearest_code(iavg) - below)
    await bench.cycles(8 * WINDOW)


# Power step and slow drift
@cocotb.test()
@cocotb.parametrize(transfer=TRANSFERS)
async def power_step(dut, transfer):
    bench = Bench(dut, {"offset_seed": 8, "noise_seed": 108, **dac_transfer(transfer)})
    await bench.start()
    await light_and_acquire(bench, 100.0, 50.0, 4)
    await check_dac_holds(bench, 4)
    await bench.write("prbs_errors", 0)
    bench.lane.light(90.0, 45.0)
    await bench.cycles(14 * WINDOW)
    await check_dac_holds(bench, 8)
    status = await bench.status()
    errors = await bench.read("prbs_errors")
    dut._log.info(f"after the step: DAC {int(dut.dac_code.value)}, {errors} errors")
    assert status["prbs_lock"] and errors == 0, "errors across the power step"


@cocotb.test()
@cocotb.parametrize(transfer=TRANSFERS)
async def slow_drift(dut, transfer):
    bench = Bench(dut, {"offset_seed": 9, "noise_seed": 109, **dac_transfer(transfer)})
    await bench.start()
    await light_and_acquire(bench, 75.0, 50.0, 3)
    await bench.write("prbs_errors", 0)
    levels = list(np.linspace(75.0, 90.0, 61)) + list(np.linspace(90.0, 75.0, 61))
    worst = 0.0
    for level in levels:
        bench.lane.light(level, 50.0)
        await bench.cycles(WINDOW)
        worst = max(worst, abs(int(dut.dac_code.value) - dac_target(bench)))
    errors = await bench.read("prbs_errors")
    dut._log.info(f"drift of 0.25 uA a window on {transfer}: DAC within {worst} codes, {errors} errors")
    assert worst <= 2, f"the loop lagged the drift by {worst} codes"
    assert errors == 0, "errors during the drift"


@cocotb.test()
async def dac_load_during_acquisition(dut):
    bench = Bench(dut, {"offset_seed": 13, "noise_seed": 117, **dac_transfer(TRANSFERS[0])})
    await bench.start()
    bench.lane.light(0.0, 0.0)
    await bench.write("control", LOOP_ENABLE | START)
    status = await bench.wait_for(lambda s: s["state"] >= STATE["dc_acquire"], CALIBRATION_CYCLES, poll=16)
    assert status["state"] == STATE["dc_acquire"], f"no acquisition: {describe(status)}"
    bench.lane.light(75.0, 50.0)
    await bench.edges_until(lambda: int(dut.dac_code.value) >= 2, 4 * WINDOW, "the first steps up")

    # Load a code above the target, so the loop steps down after stepping up
    loaded = dac_target(bench) + 20
    await bench.write("dac", loaded)
    waited = await bench.edges_until(lambda: int(dut.cal_done.value) == 1, 40 * WINDOW, "the end of acquisition")
    code, target = int(dut.dac_code.value), dac_target(bench)
    status = await bench.status()
    dut._log.info(f"loaded {loaded}: acquisition ended {waited} edges later at code {code}, target {target}")
    assert not status["fail"] and not status["timed_out"], describe(status)
    assert abs(code - target) <= 2, f"acquisition ended at code {code}, {code - target:+d} from the target {target}"


# DAC end stop
@cocotb.test()
@cocotb.parametrize(transfer=TRANSFERS)
async def dac_end_stop(dut, transfer):
    bench = Bench(dut, {"offset_seed": 10, "noise_seed": 110, **dac_transfer(transfer)})
    await bench.start()
    await light_and_acquire(bench, 200.0, 400.0, 5)
    await check_dac_holds(bench, 4)
    status = await bench.status()
    assert not status["dac_high_stop"] and not status["fail"], "200 uA is inside the DAC range"
    # 270 uA lies above the top code of both transfers
    assert bench.lane.dac_current_ua(255) < 270.0
    bench.lane.light(270.0, 400.0)
    await bench.cycles(70 * WINDOW)
    status = await bench.status()
    dut._log.info(f"270 uA on {transfer}: DAC {int(dut.dac_code.value)}, {describe(status)}")
    assert int(dut.dac_code.value) == 255, "the DAC did not reach its end stop"
    assert status["dac_high_stop"], "the end stop is not reported"
    assert status["done"] and not status["fail"], "an end stop must not fail the lane"
    assert status["state"] == STATE["dc_track"], "tracking stopped at the end stop"
    bench.lane.light(200.0, 400.0)
    await bench.cycles(3 * WINDOW)
    status = await bench.status()
    assert not status["dac_high_stop"] and int(dut.dac_code.value) < 255, "end stop flag stuck"


# PRBS7 checker
async def forced_lane(bench, dac):
    """Light at 75 uA with the codes forced, so the checker sees a clean stream at once."""
    bench.lane.light(75.0, 50.0)
    await bench.write("control", FORCE_CODES)
    await bench.write("dac", dac)
    await bench.cycles(2 * WINDOW)


def mismatches(bench):
    """Errors of every word recorded since bench.words was emptied, with the edges that sampled them."""
    return [(edge, bin(clean ^ sent).count("1")) for edge, clean, sent in bench.words]


def predictions_hold(previous, word):
    """The checker's hunting rule: every bit of the word follows from the 7 bits before it, no 7 zeros in a row."""
    for value in (previous, word):
        if not isinstance(value, int) or not 0 <= value < 1 << 32:
            raise ValueError(f"{value!r} is not a 32-bit word")
    history = (word << 7) | (previous >> 25)
    for b in range(32):
        newest = (history >> (b + 7)) & 1
        predicted = ((history >> (b + 1)) ^ (history >> b)) & 1
        if newest != predicted or (history >> (b + 1)) & 0x7F == 0:
            return False
    return True


def drop_edge(counts):
    """Edge on which lock must fall: the word that completes LOSS_LIMIT errors in a block, plus the latency."""
    if any(count < 0 or count > 32 for _, count in counts):
        raise ValueError(f"error counts outside 0 to 32 in {counts}")
    for index, (edge, _) in enumerate(counts):
        block = counts[max(0, index - BLOCK_WORDS + 1):index + 1]
        if sum(count for _, count in block) >= LOSS_LIMIT:
            return edge + LATENCY["prbs_drop"]
    return None


async def expect_drop(bench, flips, what):
    """Injects the flips and checks that lock falls on the exact edge; returns that edge."""
    dut = bench.dut
    bench.words = []
    bench.keep_sent = True
    bench.flips.extend(flips)
    await bench.edges_until(lambda: not int(dut.prbs_lock.value), len(flips) + 16, f"loss of lock on {what}")
    fell = bench.cycle
    expected = drop_edge(mismatches(bench))
    dut._log.info(f"{what}: lock fell on edge {fell}, expected {expected}")
    assert fell == expected, f"{what}: lock fell on edge {fell}, not {expected}"
    return fell


async def expect_hold(bench, flips, what):
    dut = bench.dut
    bench.flips.extend(flips)
    locks = await bench.watch(lambda: int(dut.prbs_lock.value), len(flips) + 16)
    assert all(locks), f"lock lost on {what}"


@cocotb.test()
async def prbs_lock_errors_relock(dut):
    bench = Bench(dut, {"slice_offset_ua": [0.0] * 4, "sense_offset_ua": 0.0, "noise_seed": 111})
    await bench.start()
    await forced_lane(bench, 75)
    status = await bench.status()
    assert status["prbs_lock"], "no lock on a clean stream"
    await bench.write("prbs_errors", 0)
    assert await bench.read("prbs_errors") == 0

    # Inject single errors, one a word, spread out
    injected = [1 << 3, 0, 0, 0, 0, 1 << 31, 0, 0, 0, 0, 1 << 0, 0, 0, 0, 0, (1 << 12) | (1 << 20)]
    await expect_hold(bench, injected * 2, "sparse errors")
    expected = 2 * sum(bin(mask).count("1") for mask in injected)
    errors = await bench.read("prbs_errors")
    dut._log.info(f"injected {expected} errors, counted {errors}")
    assert errors == expected, f"counted {errors} errors for {expected} injected"

    # Seven errors in a block hold lock, eight drop it
    await expect_hold(bench, [0x7F, 0, 0, 0] + [0] * 8, "seven errors in a block")
    expected += 7
    fell = await expect_drop(bench, [0x0F, 0, 0x0F] + [0] * 8, "eight errors in a block")
    expected += 8

    # Relock on the clean stream that follows, with every error counted once
    relock = await bench.edges_until(lambda: int(dut.prbs_lock.value) == 1, 64, "relock")
    dut._log.info(f"relocked {relock} edges after the drop on edge {fell}")
    assert relock == LATENCY["prbs_relock"], f"relocked {relock} edges after the drop, not {LATENCY['prbs_relock']}"
    before = await bench.read("prbs_errors")
    assert before == expected, f"{before} errors counted before relock, {expected} injected"
    locks = await bench.watch(lambda: int(dut.prbs_lock.value), 256)
    assert all(locks), "lock lost on a clean stream after relock"
    after = await bench.read("prbs_errors")
    dut._log.info(f"error count {before} before relock and {after} after")
    assert after == expected, f"{after} errors after relock on a clean stream, {expected} injected"
    await bench.write("control", FORCE_CODES | PRBS_CLEAR)
    cleared = await bench.read("prbs_errors")
    assert cleared == 0, f"the error count reads {cleared} after a clear"


@cocotb.test()
async def prbs_block_boundary(dut):
    bench = Bench(dut, {"slice_offset_ua": [0.0] * 4, "sense_offset_ua": 0.0, "noise_seed": 118})
    await bench.start()
    await forced_lane(bench, 75)
    assert (await bench.status())["prbs_lock"], "no lock on a clean stream"
    await bench.write("prbs_errors", 0)

    # Four errors end one word and four begin the fourth word after it, 104 bits in five words
    await expect_hold(bench, [0xF0000000, 0, 0, 0, 0x0000000F] + [0] * 8, "8 errors over 104 bits in five words")
    assert await bench.read("prbs_errors") == 8, "errors across the blocks were not counted"

    # The same errors within four words drop lock
    await expect_drop(bench, [0xF0000000, 0, 0, 0x0000000F] + [0] * 8, "8 errors over 72 bits in four words")
    await bench.edges_until(lambda: int(dut.prbs_lock.value) == 1, 64, "relock")
    errors = await bench.read("prbs_errors")
    assert errors == 16, f"{errors} errors counted for 16 injected"


@cocotb.test()
async def prbs_dead_stream(dut):
    bench = Bench(dut, {"slice_offset_ua": [0.0] * 4, "sense_offset_ua": 0.0, "noise_seed": 112})
    await bench.start()
    patterns = [0x00000000, 0xFFFFFFFF, 0x55555555, 0x33333333]
    for pattern in patterns:
        bench.constant = pattern
        locks = await bench.watch(lambda: int(dut.prbs_lock.value), 1000)
        dut._log.info(f"stream {pattern:#010x} from reset: locked on {sum(locks)} of 1000 edges")
        assert sum(locks) == 0, f"locked on the dead stream {pattern:#010x}"
    bench.constant = None
    await forced_lane(bench, 75)
    assert (await bench.status())["prbs_lock"], "no lock once the stream returned"

    # A locked checker drops on each dead stream and never locks on it
    for pattern in patterns:
        bench.words = []
        bench.keep_sent = True
        bench.constant = pattern
        await bench.edges_until(lambda: not int(dut.prbs_lock.value), 64, f"loss of lock on {pattern:#010x}")
        fell = bench.cycle
        expected = drop_edge(mismatches(bench))
        locks = await bench.watch(lambda: int(dut.prbs_lock.value), 1000)
        dut._log.info(f"stream {pattern:#010x} after lock: fell on edge {fell}, expected {expected}, "
                      f"locked on {sum(locks)} of the next 1000 edges")
        assert fell == expected, f"lock fell on edge {fell} on {pattern:#010x}, not {expected}"
        assert sum(locks) == 0, f"lock regained on the dead stream {pattern:#010x}"

        # Relock on the first word whose predictions hold once the stream returns
        returned = len(bench.words)
        bench.constant = None
        await bench.edges_until(lambda: int(dut.prbs_lock.value) == 1, 64, "relock on the clean stream")
        words = [sent for _, _, sent in bench.words]
        first = next((j for j in range(returned, len(words)) if predictions_hold(words[j - 1], words[j])), None)
        assert first is not None, "lock rose before any word whose predictions hold"
        expected = bench.words[first][0] + LATENCY["prbs_lock"]
        dut._log.info(f"stream back after {pattern:#010x}: locked on edge {bench.cycle}, expected {expected}")
        assert bench.cycle == expected, f"lock rose on edge {bench.cycle}, not {expected}"
        bench.keep_sent = False


# Gearbox
@cocotb.test()
async def gearbox(dut):
    bench = Bench(dut, {"noise_seed": 113})
    await bench.start()
    bench.sent = []
    bench.keep_sent = True
    bench.stuck_zero = True
    bench.flips.extend(range(0x10000, 0x10000 + 200))
    await bench.cycles(16)
    pairs = 0
    for _ in range(64):
        await bench.edge
        if int(dut.word_valid.value):
            word64 = int(dut.word64.value)
            older, newer = word64 & 0xFFFFFFFF, word64 >> 32
            index = bench.sent.index(older) if older in bench.sent else -1
            assert index >= 0 and bench.sent[index + 1] == newer, "64-bit word out of order"
            pairs += 1
    dut._log.info(f"{pairs} 64-bit words checked")
    assert 30 <= pairs <= 33, f"{pairs} strobes in 64 cycles"


# Registers
PATTERNS = [0xFFFFFFFF, 0x55555555, 0xAAAAAAAA, 0x00000001, 0x80000000, 0x00000000]
WIDTHS = {"settle": 8, "bias_wait": 16, "timeout_bias": 24, "timeout_sense": 24, "timeout_slice": 24,
          "timeout_dc": 24, "dead_band": 7}
CODE_WIDTHS = {"dac": 8, "sense": 7, "trim0": 7, "trim1": 7, "trim2": 7, "trim3": 7}
RESETS = {"settle": 32, "bias_wait": 256, "timeout_bias": 4096, "timeout_sense": 4096,
          "timeout_slice": 4096, "timeout_dc": 0x20000, "dead_band": 4, "dac": 0, "sense": 0,
          "trim0": 0, "trim1": 0, "trim2": 0, "trim3": 0, "control": 0, "prbs_errors": 0, "status": 0}


def pin_codes(bench):
    """Codes at the pins in the layout of the registers."""
    dac, trims, sense = bench.codes()
    values = {"dac": dac, "sense": pack_code(*sense)}
    values.update({f"trim{k}": pack_code(*trims[k]) for k in range(4)})
    return values


async def read_all(bench):
    return {name: await bench.read(name) for name in RESETS}


@cocotb.test()
async def registers(dut):
    bench = Bench(dut, {"noise_seed": 114})
    await bench.start()
    values = await read_all(bench)
    for name, value in RESETS.items():
        assert values[name] == value, f"{name} resets to {values[name]:#x}, not {value:#x}"

    # Write every pattern to every configuration register
    for pattern in PATTERNS:
        for name, width in WIDTHS.items():
            assert not await bench.write(name, pattern), f"write to {name} refused"
            read = await bench.read(name)
            assert read == pattern & ((1 << width) - 1), f"{name} reads {read:#x} after {pattern:#010x}"
    for name in WIDTHS:
        await bench.write(name, RESETS[name])

    # Force the codes and read every pattern back from registers and pins
    bench.lane.light(75.0, 50.0)
    await bench.write("control", FORCE_CODES | LOOP_ENABLE)
    assert await bench.read("control") == FORCE_CODES | LOOP_ENABLE
    for pattern in PATTERNS:
        for name, width in CODE_WIDTHS.items():
            assert not await bench.write(name, pattern), f"write to {name} refused"
        await bench.cycles(2)
        wanted = {name: pattern & ((1 << width) - 1) for name, width in CODE_WIDTHS.items()}
        assert pin_codes(bench) == wanted, f"pins {pin_codes(bench)} after {pattern:#010x}"
        for name, value in wanted.items():
            read = await bench.read(name)
            assert read == value, f"forced {name} reads {read:#x}, not {value:#x}"
    codes = {"dac": 0xA5, "sense": pack_code(1, 45), "trim0": pack_code(0, 1),
             "trim1": pack_code(1, 62), "trim2": pack_code(0, 42), "trim3": pack_code(1, 21)}
    for name, value in codes.items():
        await bench.write(name, value)
    await bench.cycles(4 * WINDOW)
    assert pin_codes(bench) == codes, "forced codes moved while the loop was enabled"
    assert (await bench.status())["state"] == STATE["idle"]

    # Darken the lane so that the status holds still
    bench.lane.light(0.0, 0.0)
    await bench.cycles(64)

    # Start is refused while forced
    await bench.write("control", FORCE_CODES | START)
    await bench.cycles(8)
    assert (await bench.status())["state"] == STATE["idle"], "forced lane left idle"
    assert pin_codes(bench) == codes, "codes moved on a start while forced"

    # STATUS is read-only
    before = await bench.read("status")
    assert await bench.write("status", 0xFFFFFFFF), "a status write was not refused"
    after = await bench.read("status")
    assert after == before, f"status read {before:#x} before the refused write and {after:#x} after"

    # Every unmapped address errs on a read and a write and changes nothing
    values = await read_all(bench)
    mapped = set(ADDR.values())
    unmapped = [address for address in range(256) if address not in mapped]
    for address in unmapped:
        _, error = await bench.read_with_error(address)
        assert error, f"a read of unmapped address {address:#04x} answered without an error"
        assert await bench.write(address, 0xFFFFFFFF), f"a write to unmapped address {address:#04x} was taken"
    dut._log.info(f"{len(unmapped)} unmapped addresses refused")
    assert len(unmapped) == 256 - 16
    assert await read_all(bench) == values, "a write to an unmapped address changed a register"
    assert not (await bench.status())["prbs_lock"], "the dark lane holds lock"

    await bench.write("control", 0)
    assert await bench.read("dac") == 0xA5, "codes moved when force was released"


@cocotb.test()
async def start_with_force(dut):
    bench = Bench(dut, {"noise_seed": 119})
    await bench.start()
    codes = {"dac": 0x5A, "sense": pack_code(0, 33), "trim0": 0x4B, "trim1": pack_code(0, 7),
             "trim2": pack_code(1, 60), "trim3": pack_code(0, 18)}
    for name, value in codes.items():
        await bench.write(name, value)
    await bench.cycles(2)
    assert pin_codes(bench) == codes, f"pins {pin_codes(bench)} after writing {codes}"

    # One write that sets force and start from the unforced state
    await bench.write("control", FORCE_CODES | START)
    seen = await bench.watch(lambda: (pin_codes(bench), int(dut.u_sequencer.state.value),
                                      int(dut.cal_done.value), int(dut.cal_fail.value)), 16)
    for edge, (pins, state, done, fail) in enumerate(seen, 1):
        assert pins == codes, f"edge {edge} after the write: pins {pins}, written {codes}"
        assert state == STATE["idle"] and not done and not fail, f"edge {edge}: state {state}"
    for name, value in codes.items():
        read = await bench.read(name)
        assert read == value, f"{name} reads {read:#x}, written {value:#x}"
    status = await bench.status()
    assert status == decode_status(0), f"status {status} after a forced start"
    assert await bench.read("control") == FORCE_CODES


# Reset during calibration
@cocotb.test()
async def reset_during_calibration(dut):
    bench = Bench(dut, {"offset_seed": 11, "noise_seed": 115})
    await bench.start()
    bench.lane.light(0.0, 0.0)
    await bench.write("settle", 40)
    await bench.write("control", START)
    status = await bench.wait_for(
        lambda s: s["state"] == STATE["slice_trim"] and s["unit"] == 2, CALIBRATION_CYCLES, poll=8)
    await bench.cycles(100)
    dut.rst_n.value = 0
    await bench.cycles(1)
    held = [int(dut.dac_code.value), int(dut.trim_sign.value), int(dut.trim_mag.value),
            int(dut.sense_sign.value), int(dut.sense_mag.value), int(dut.cal_done.value),
            int(dut.cal_fail.value), int(dut.u_sequencer.state.value)]
    await bench.cycles(3)
    dut.rst_n.value = 1
    await bench.cycles(4)
    assert held == [0] * 8, f"codes or state survived the reset: {held}"
    assert await bench.read("settle") == 32, "settle register survived the reset"
    assert (await bench.status())["state"] == STATE["idle"]
    await bench.write("control", START)
    status = await bench.wait_for(lambda s: s["done"] or s["fail"], CALIBRATION_CYCLES)
    assert status["done"] and not status["fail"], "calibration after the reset failed"
    await check_trims(bench)
