"""Logic bench cases"""

import json
import math
import os

import cocotb
import numpy as np

from logic_env import (CAUSE, FORCE_CODES, LOOP_ENABLE, PRBS_CLEAR, START, STATE, STATE_NAME,
                       UNIT_BIAS, UNIT_SENSE, WINDOW, Bench, pack_code, unpack_code)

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
    entered = await bench.wait_for(lambda s: s["state"] >= STATE[state], 20000, poll=16)
    begin = bench.cycle
    if state == "dc_acquire":
        bench.lane.light(75.0, 50.0)
    status = await bench.wait_for(lambda s: s["timed_out"] or s["done"], 4 * limit, poll=16)
    waited = bench.cycle - begin
    dut._log.info(f"{state}: entered {describe(entered)}, {describe(status)} after {waited} cycles")
    assert status["timed_out"], f"no time-out in {state}"
    assert waited <= limit + 64, f"time-out came {waited} cycles after entry, limit {limit}"
    if state == "dc_acquire":
        assert status["done"] and not status["fail"], "an acquisition time-out must not fail"
        assert status["state"] == STATE["dc_track"], "tracking did not go on"
        code = int(dut.dac_code.value)
        await bench.cycles(4 * WINDOW)
        assert int(dut.dac_code.value) > code, "the loop stopped after the time-out"
    else:
        unit = {"bias_wait": UNIT_BIAS, "sense_trim": UNIT_SENSE, "slice_trim": 0}[state]
        assert status["fail"] and status["cause"] == CAUSE["timeout"], "time-out is not a failure"
        assert status["unit"] == unit, f"time-out names unit {status['unit']}, not {unit}"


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
    bench.flips.extend(injected * 2)
    await bench.cycles(64)
    errors = await bench.read("prbs_errors")
    expected = 2 * sum(bin(mask).count("1") for mask in injected)
    dut._log.info(f"injected {expected} errors, counted {errors}")
    assert errors == expected, f"counted {errors} errors for {expected} injected"
    assert (await bench.status())["prbs_lock"], "lock lost on sparse errors"

    # Seven errors in 128 bits hold lock, eight drop it
    bench.flips.extend([0x7F, 0, 0, 0] + [0] * 16)
    await bench.cycles(32)
    assert (await bench.status())["prbs_lock"], "lock lost on seven errors in 128 bits"
    bench.flips.extend([0x0F, 0, 0x0F] + [0] * 8)
    dropped = False
    for _ in range(8):
        await bench.edge
        dropped |= not int(dut.prbs_lock.value)
    assert dropped, "lock held through eight errors in 128 bits"
    await bench.cycles(16)
    assert (await bench.status())["prbs_lock"], "no relock on a clean stream"
    before = await bench.read("prbs_errors")
    await bench.write("control", FORCE_CODES | PRBS_CLEAR)
    after = await bench.read("prbs_errors")
    dut._log.info(f"error count {before} cleared to {after}")
    assert after == 0, "the error count did not clear"


@cocotb.test()
async def prbs_dead_stream(dut):
    bench = Bench(dut, {"slice_offset_ua": [0.0] * 4, "sense_offset_ua": 0.0, "noise_seed": 112})
    await bench.start()
    bench.stuck_zero = True
    await bench.cycles(2000)
    assert not int(dut.prbs_lock.value), "locked on a stuck-at-zero stream"
    bench.stuck_zero = False
    await forced_lane(bench, 75)
    assert (await bench.status())["prbs_lock"], "no lock once the stream returned"
    bench.stuck_zero = True
    locked = 0
    await bench.cycles(8)
    for _ in range(2000):
        await bench.edge
        locked += int(dut.prbs_lock.value)
    dut._log.info(f"stuck at zero: locked in {locked} of 2000 cycles")
    assert locked == 0, "lock held or regained on a dead stream"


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
@cocotb.test()
async def registers(dut):
    bench = Bench(dut, {"noise_seed": 114})
    await bench.start()
    resets = {"settle": 32, "bias_wait": 256, "timeout_bias": 4096, "timeout_sense": 4096,
              "timeout_slice": 4096, "timeout_dc": 0x20000, "dead_band": 4, "dac": 0,
              "sense": 0, "trim0": 0, "trim1": 0, "trim2": 0, "trim3": 0, "control": 0}
    for name, value in resets.items():
        read = await bench.read(name)
        assert read == value, f"{name} resets to {read:#x}, not {value:#x}"

    # Write two patterns to every writable register
    widths = {"settle": 8, "bias_wait": 16, "timeout_bias": 24, "timeout_sense": 24,
              "timeout_slice": 24, "timeout_dc": 24, "dead_band": 7}
    for pattern in (0x55555555, 0xAAAAAAAA):
        for name, width in widths.items():
            assert not await bench.write(name, pattern), f"write to {name} refused"
            read = await bench.read(name)
            assert read == pattern & ((1 << width) - 1), f"{name} reads {read:#x}"
    for name, value in resets.items():
        if name in widths:
            await bench.write(name, value)

    # Force the codes and read them back from registers and pins
    bench.lane.light(75.0, 50.0)
    await bench.write("control", FORCE_CODES | LOOP_ENABLE)
    assert await bench.read("control") == FORCE_CODES | LOOP_ENABLE
    codes = {"dac": 0xA5, "sense": pack_code(1, 45), "trim0": pack_code(0, 1),
             "trim1": pack_code(1, 62), "trim2": pack_code(0, 42), "trim3": pack_code(1, 21)}
    for name, value in codes.items():
        await bench.write(name, value)
    await bench.cycles(4 * WINDOW)
    for name, value in codes.items():
        read = await bench.read(name)
        assert read == value, f"forced {name} reads {read:#x}, not {value:#x}"
    dac, trims, sense = bench.codes()
    assert dac == 0xA5 and sense == (1, 45), "forced codes differ at the pins"
    assert trims == [(0, 1), (1, 62), (0, 42), (1, 21)], "forced trims differ at the pins"
    assert (await bench.status())["state"] == STATE["idle"]

    # Start is refused while forced, status is read-only, an unmapped address errs
    await bench.write("control", FORCE_CODES | START)
    await bench.cycles(8)
    assert (await bench.status())["state"] == STATE["idle"], "forced lane left idle"
    assert await bench.write("status", 0xFFFF), "a status write was not refused"
    value, error = await bench.read_with_error(0x40)
    assert error, "an unmapped address answered without an error"
    await bench.write("control", 0)
    assert await bench.read("dac") == 0xA5, "codes moved when force was released"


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
