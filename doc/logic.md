# Calibration logic

The logic runs in one clock domain on W (`wclk`, 312.5 MHz from `clk2cmos`). It registers the
lane's 32-bit word on every W edge, trims `dc_sense` and the four slices with the light off, then
holds the DC-cancellation DAC at 50% `dc_sense` ones while the link runs. It also checks PRBS7 on
the words and widens them to 64 bits. The top module is `lane_logic` in `rtl/`, with one module a
file and the constants in `lane_pkg`. Every register has an asynchronous reset, released on the
second W edge after `rst_n` rises, and no clock is derived from a register.

Each wide sum and compare is spread over two or more cycles, so that every path fits in one W
cycle (3.2 ns) on the kit's cells at the slow corner. The calibration and the DC loop act once
in 256 samples, so the few cycles of added latency cost them nothing. The latencies that a
testbench can see are given below in W edges. A word or a pin level counts from the edge that
samples it, a register write from the edge that ends its access phase, and a state from the
edge that enters it.

| Module | Function |
|---|---|
| `lane_logic` | top, input registers, status packing |
| `reset_sync` | asserts the internal reset at once and releases it on W |
| `sync2` | two-flop synchroniser for `bias_ready` and `dc_sense` |
| `sequencer` | bring-up states, time-outs, the trim codes, failure status |
| `offset_cal` | successive approximation of one trim on 256-sample windows |
| `dc_loop` | DAC code, one LSB a 256-cycle window toward 50% `dc_sense` ones |
| `prbs7_checker` | self-synchronising lock, error count, loss of lock |
| `gearbox` | 32 to 64 bits with a `word_valid` strobe |
| `apb_regs` | APB3 slave, configuration registers and read-back |

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| `wclk` | in | 1 | W clock |
| `rst_n` | in | 1 | reset, low active, asynchronous assertion |
| `word` | in | 32 | lane word, bit 0 the oldest, bit b from slice b mod 4 |
| `dc_sense` | in | 1 | `dc_sense` decision, clocked by W and synchronised |
| `bias_ready` | in | 1 | high once the bias lines are up, asynchronous (tie high where the lane has no such flag) |
| `psel`, `penable`, `pwrite` | in | 1 each | APB3 control |
| `paddr` | in | 8 | APB3 byte address |
| `pwdata` | in | 32 | APB3 write data |
| `prdata` | out | 32 | APB3 read data |
| `pready` | out | 1 | always high, no wait states |
| `pslverr` | out | 1 | unmapped address, or a write to `STATUS` |
| `dac_code` | out | 8 | DC DAC code |
| `sense_sign`, `sense_mag` | out | 1, 6 | `dc_sense` trim |
| `trim_sign` | out | 4 | slice trim signs, bit k for slice k |
| `trim_mag` | out | 24 | slice trim magnitudes, bits 6k+5 to 6k for slice k |
| `word64` | out | 64 | two consecutive words, the older in bits 31:0 |
| `word_valid` | out | 1 | high for one cycle on every second W edge when `word64` is new |
| `prbs_lock` | out | 1 | PRBS7 checker locked |
| `cal_done` | out | 1 | bring-up finished, DC loop running |
| `cal_fail` | out | 1 | bring-up failed, cause in `STATUS` |

## Inputs from the analog side

`bias_ready` and the `dc_sense` decision each pass a two-flop synchroniser (`sync2`) before they
steer any other flop, so each reaches the logic two edges after the edge that samples it.
`bias_ready` is asynchronous. The `dc_sense` comparator is clocked by W itself and evaluates
while W is high, so its decision can change close to the edge that samples it. Such a late
decision is most likely at the comparator's threshold, which is exactly where the DC loop holds
it, so the synchroniser is needed there too.

## Codes

The codes are static CMOS levels into the lane. Their directions come from the circuits and are
stated once in `lane_pkg`.

| Code | LSB, input-referred | Sign high |
|---|---|---|
| slice trim k | 0.5 uA, +-31.5 uA | sinks from the slice's p node and lowers its ones density |
| `dc_sense` trim | about 0.254 uA at tt | sinks from the inn side and raises the `dc_sense` ones density |
| DAC | 1 uA, 0 to 255 uA | (no sign) a higher code sinks more photocurrent and lowers the `dc_sense` ones density |

`dc_sense` decides one while the photocurrent less the DAC current lies above its threshold.

## Bring-up

Writing `CONTROL` with `start` set clears every code, including the DAC, and starts the sequence.
The edge that ends the write enters `BIAS_WAIT`.

1. `BIAS_WAIT` waits until `bias_ready` has been sampled high on `BIAS_WAIT` + 1 edges in a row,
   counting from the edge before the one that takes `start`. `SENSE_TRIM` begins on the third
   edge after the last of those samples.
2. `SENSE_TRIM` trims `dc_sense` with the light off and the DAC at code 0.
3. `SLICE_TRIM` trims slices 0 to 3 in turn under the same conditions.
4. `DC_ACQUIRE` runs the DC loop with the light on until it lands inside its dead band, reverses,
   or holds at an end stop. `cal_done` then rises.
5. `DC_TRACK` keeps the loop running while `loop_enable` is set.

With the default settings the bias wait and the trims take about 4,200 W cycles (13.5 us). The
DAC then climbs one code a window of 256 cycles, so acquisition takes about 19,200 cycles to
75 uA and 51,200 cycles (164 us) to 200 uA, both inside the default DC time-out of 131,072
cycles.

Each trim is a successive approximation on windows of exactly 256 samples. A slice contributes
its eight bits of every word (b mod 4 = k), so its window lasts 32 cycles. `dc_sense` gives one
decision a cycle, so its window lasts 256 cycles. The first sample of a window is taken `SETTLE`
edges after the edge that changes the trim pins (`SETTLE` - 1 edges for `dc_sense`, whose
synchroniser adds a stage). The pins take the next trial code five edges after the edge that
samples the window's last word (six for `dc_sense`).
The rule is the following, and the offset bench replays it.

1. At magnitude 0, a count above 128 selects the sign that lowers the density, and a count of
   128 or less selects the other sign.
2. The six magnitude bits are tried MSB first. A bit is kept when its count lies on the same
   side of 128 as the count at magnitude 0.
3. A trim that ends at magnitude 63 is at its end stop. The bring-up fails and names the unit.

The trim truncates, so the offset left lies on the starting side and within one LSB, apart from
the window's own noise. With 0.8 uA rms of slice noise, a 256-sample window places the 50%
point to about 0.063 uA rms.

The DC loop counts the `dc_sense` ones in every window of 256 cycles. Above 128 plus the dead
band it raises the DAC code by one, below 128 less the dead band it lowers it, and inside the
band it holds. The code steps four edges after the edge that samples the window's last
decision, while the next window is already counting. A DAC that would step past code 0 or 255 stays there and sets its
end-stop flag in `STATUS`, which is a report and never a failure.

Acquisition ends when a window lands inside the dead band, when the loop reverses (a step
against the one before it), or at an end stop. A write to `DAC` loads the code, starts a new
window and clears the loop's last step, so the first step after a load is never taken for a
reversal.

## PRBS7 checker

The checker predicts every bit from the stream itself (b[n] = b[n-6] xor b[n-7]) and locks on a
word whose 32 predictions all hold, the first seven using the end of the word before. A run of
seven zeros satisfies that recursion but never occurs in PRBS7, so it counts as a fault and a
dead stream (all zeros, all ones, or a short period such as 0101 or 0011) never locks. Once
locked, the checker compares the words with its own generator, so every wrong bit is counted
once. `PRBS_ERRORS` saturates at 65535.

The checker drops lock when one block of four consecutive words (128 bits) holds 8 errors or
more, and hunts again. The block moves a whole word at a time, so 8 errors that fall into five
words can keep lock. For example, 4 errors at the end of one word and 4 at the start of the
fourth word after it (104 bits) keep lock, while the same errors one word closer (72 bits, four
words) drop it.

| Event | Latency |
|---|---|
| lock rises | 2 edges after the first word whose predictions hold |
| a word's errors reach `PRBS_ERRORS` | 5 edges after the word |
| lock falls | 7 edges after the word that completes 8 errors in a block |
| lock rises again | 4 edges after it fell at the earliest, once the words compared before it fell are counted |

The words sampled until lock falls are still compared and counted.

## Registers

Addresses are byte addresses of 32-bit registers. Every other address of the 8-bit space,
unaligned ones included, answers with `pslverr` and changes nothing. Writes to the codes are
taken at any time but are overwritten by a running calibration or DC loop unless `force_codes`
is set.

| Address | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0x00 | `CONTROL` | read, write | 0 | 0 `start` (pulse, reads 0, ignored in a write that sets `force_codes`), 1 `loop_enable`, 2 `force_codes`, 3 clear the PRBS count (pulse, reads 0) |
| 0x04 | `STATUS` | read | 0 | see below |
| 0x08 | `DAC` | read, write | 0 | 7:0 DAC code |
| 0x0C | `SENSE_TRIM` | read, write | 0 | 6 sign, 5:0 magnitude |
| 0x10 to 0x1C | `TRIM0` to `TRIM3` | read, write | 0 | 6 sign, 5:0 magnitude |
| 0x20 | `PRBS_ERRORS` | read, a write clears | 0 | 15:0 errors counted in lock |
| 0x24 | `SETTLE` | read, write | 32 | 7:0 settling cycles before every trim window |
| 0x28 | `BIAS_WAIT` | read, write | 256 | 15:0 cycles of `bias_ready` before the trims |
| 0x2C | `TIMEOUT_BIAS` | read, write | 4096 | 23:0 cycles allowed in `BIAS_WAIT` |
| 0x30 | `TIMEOUT_SENSE` | read, write | 4096 | 23:0 cycles allowed for the `dc_sense` trim |
| 0x34 | `TIMEOUT_SLICE` | read, write | 4096 | 23:0 cycles allowed for each slice trim |
| 0x38 | `TIMEOUT_DC` | read, write | 131072 | 23:0 cycles allowed in `DC_ACQUIRE` |
| 0x3C | `DEAD_BAND` | read, write | 4 | 6:0 counts either side of 128 |

| `STATUS` bits | Field | Meaning |
|---|---|---|
| 2:0 | `state` | 0 `IDLE`, 1 `BIAS_WAIT`, 2 `SENSE_TRIM`, 3 `SLICE_TRIM`, 4 `DC_ACQUIRE`, 5 `DC_TRACK`, 6 `FAIL` |
| 6:4 | `unit` | the unit in work or the one that failed (0 to 3 slice, 4 `dc_sense`, 5 bias wait, 6 DC loop) |
| 8 | `done` | bring-up finished |
| 9 | `fail` | bring-up failed |
| 11:10 | `cause` | 0 none, 1 trim at its end stop, 2 time-out |
| 12 | `timed_out` | a waiting state reached its time-out |
| 13 | `dac_low_stop` | the DC loop wants a code below 0 |
| 14 | `dac_high_stop` | the DC loop wants a code above 255 |
| 15 | `prbs_lock` | PRBS7 checker locked |

## Time-outs and special cases

Every waiting state has a timer that starts at 0 on entry. Its time-out fires once the timer
reaches or passes the state's limit register, compared a cycle behind the timer. A limit L fires
on the (L + 2)th edge after entry (the third at the least), and a limit written below the count
already reached fires on the third edge after the write.

A time-out in `BIAS_WAIT`, `SENSE_TRIM` or `SLICE_TRIM` fails the bring-up with cause 2 and names
the unit. A time-out in `DC_ACQUIRE` only sets `timed_out`, and the loop goes on tracking. A
failure holds until the next `start`. Setting `force_codes` sends the sequencer to `IDLE` and
stops the DC loop, so the codes change only by register writes. `start` is ignored in every
write made while `force_codes` is set, the one that clears it included, and in the write that
sets it, because `force_codes` changes only on the edge that ends a write. Asserting `rst_n` at
any time returns every code and register to its reset value at once.

## Benches

| Make target | What it runs |
|---|---|
| `make logic` | the cocotb bench (`benches/logic.py`) in Icarus around the word-level model `model/stream.py` |
| `make reset` | the reset test (`benches/reset.py`) in plain Icarus |
| `make lint` | Verilator `--lint-only -Wall` and Yosys `read_slang` on the RTL |
| `make flow` | the stock OpenROAD flow from synthesis to a routed, filled layout (`benches/flow.py`, settings in `flow/`) |
| `make training-trace` | draws `doc/training_trace.png` from the trace of the last logic run |

The model turns PRBS7 at a given average and OMA into slice decisions with per-slice offsets
drawn from a fixed seed, gains, trim currents and 0.8 uA rms of Gaussian noise. It turns the same
current, less the DAC, into `dc_sense` decisions through a 20 ns low-pass, with its own offset,
trim and noise. The offset spreads (5 uA rms for a slice, 3 uA rms for `dc_sense`) and the
`dc_sense` noise (0.1 uA rms) are assumed until the offset bench measures them. The model answers
a block of 8 words at the codes read before it, so `SETTLE` must stay above 10 cycles in the
bench.

The lane bench gets its codes from `benches/calibrate.py --params FILE.json --out codes.json`,
which runs the same bring-up with the corner's model parameters and writes `dac`, `trim` and
`sense`. It exits with 1 on a calibration failure or time-out and with 2 when it cannot run.

The DC cases run on two typed DAC transfers in `tests/cases/logic`, because the transistor DAC's step
is not 1 uA (about 0.94 uA at the slow corners and 1.08 uA at `ff_cold`): `dac_transfer_093` steps
0.93 uA a code, and `dac_transfer_105_carry` steps 1.05 uA a code with its top bit 1 uA short of the sum
of the lower bits, so that code 128 sinks 1 uA less than code 127. Each case finds its expected code by
inverting the transfer.

The logic bench runs these cases, each checking itself.

| Case | Checks |
|---|---|
| `dark_calibration`, seeds 1 to 4 | every residual within one LSB plus three window resolutions (0.69 uA for a slice, 0.28 uA for `dc_sense`), pins equal to registers |
| `offset_beyond_trim_range`, slice 2 at +40 uA and `dc_sense` at -20 uA | failure with cause end stop naming the unit, trim at 63 with the right sign |
| `timeout`, one a waiting state | the time-out on exactly the (L + 2)th edge after entry, watched on `cal_fail` (or `cal_done` in `DC_ACQUIRE`), failure naming the unit, or tracking going on after `DC_ACQUIRE` |
| `timeout_written_below_elapsed` | no time-out for 300 cycles in `BIAS_WAIT`, then `TIMEOUT_BIAS` = 100 fires on exactly the third edge after the write, failure naming the bias wait |
| `bias_ready_random_phase` | `bias_ready` changing at random phases (fixed seed), with runs shorter than the wait and pulses between edges: `SENSE_TRIM` begins on exactly the third edge after `BIAS_WAIT` + 1 high samples in a row |
| `dc_tracking` at 20, 75 and 200 uA (OMA two thirds of the average), on each DAC transfer | whole bring-up, DAC within 2 codes of the loop's target (the code whose current is nearest the mean photocurrent plus the `dc_sense` residual) for 8 windows, PRBS lock with no error |
| `power_step`, on each DAC transfer | 100 uA and 50 uApp down by 10%, the DAC follows within 14 windows, no PRBS error |
| `slow_drift`, on each DAC transfer | 75 to 90 uA and back at 0.25 uA a window, DAC within 2.5 codes, no PRBS error |
| `dac_load_during_acquisition` | a `DAC` write 20 codes above the target after the loop stepped up: acquisition goes on and ends within 2 codes of the target |
| `dac_end_stop`, on each DAC transfer | 200 uA and 400 uApp held, then 270 uA: the DAC stops at 255 with its flag and no failure, and the flag clears on return |
| `prbs_lock_errors_relock` | 10 injected errors counted as 10, 7 errors in a block hold lock on every edge, 8 drop it on exactly the seventh edge, relock on exactly the fourth edge after the drop, the count exactly 25 before and after relock, then cleared |
| `prbs_block_boundary` | 8 errors over 104 bits in five words hold lock on every edge and count 8, the same errors within four words drop it on exactly the seventh edge, 16 counted |
| `prbs_dead_stream` | no lock in 1000 edges on all zeros, all ones, 0101 and 0011 from reset; from lock, each drops on exactly the edge its errors give, stays unlocked for 1000 edges, and the returning stream locks on exactly the second edge after its first clean word |
| `gearbox` | `word64` pairs consecutive words, the older in bits 31:0, one strobe every two cycles |
| `registers` | reset values, six patterns (all ones, all zeros, 0x55, 0xAA, bit 0, bit 31) in every configuration and code register, the forced codes at the pins, `start` ignored while forced, `STATUS` refused and read back unchanged, every one of the 240 unmapped addresses refused on a read and a write with no register changed |
| `start_with_force` | one `CONTROL` write with `force_codes` and `start` from the unforced state: every code at the pins unchanged on each of 16 edges and in its register, state `IDLE`, status clear |
| `reset_during_calibration` | reset in the slice 2 trim clears every code and register, then a new bring-up passes |

The lint (`make lint`) also checks on the elaborated design that `bias_ready` and `dc_sense` each
drive exactly one flop's D pin through no logic, and that this flop drives exactly one more.

## Layout flow

`benches/flow.py` takes the RTL files of the logic bench through the stock OpenROAD-flow-scripts
flow in `$FLOW_HOME` on the `ihp-sg13g2` platform, one `make` step at a time (synthesis with the
slang front end, floorplan, placement, clock tree, routing, finish), with its work folder under the
run folder. Every OpenROAD step loads the slow and the fast Liberty corners together
(`CORNERS = slow fast`), so repair sees setup at the slow corner and hold at the fast one. Timing
repair after the clock tree runs from a hook that reads the constraints again with the tree built.
The tracks are placed on the cells' grid, the global router derates every layer by 30%, and the
fill (without decap cells) is placed before detailed routing.

The constraints (`flow/constraint.sdc`) clock W at 3.2 ns with 50 ps of uncertainty and derate every
delay by 5% either way. They carry these port delays against W at its port.

| Ports | Delay, ns | Reason |
|---|---|---|
| `word` | 0.15 to 0.40 in | the deserialisers' word changes 161 to 377 ps after W at this port, plus 20 ps of wire |
| `dc_sense` | 0.15 to 1.0 in | the comparator evaluates on W and holds its decision in a set-reset latch |
| APB inputs | 0.10 to 0.96 in | a host on W |
| `bias_ready`, `rst_n` | false path | asynchronous, through `sync2` and `reset_sync`; the synchronised reset is timed for recovery and removal |
| code outputs | 0 to 0.5 out, 40 fF | static levels across the lane to the DACs |
| other outputs | 0 to 1.0 out, 10 fF | logic on W |

The word's range is the earliest and the latest change of any word bit after a W edge
(`word_hold_ps` and `word_delay_max_ps`) in the deserialiser bench, taken at the `ckw` pin of the
deserialisers, which is the `wclk` net out of `clk2cmos` that also clocks the logic. The bench ran at
the four corners on 2026-12-22 (`signoff sim signoff/lane.toml deser4`) with 3 fF on each word bit
and 5 fF more on W, and gave 161.0 to 175.2 ps at ff_cold, 224.4 to 248.4 ps at tt, 318.1 to
363.2 ps at ss_cold and 322.2 to 376.7 ps at ss_hot. Other loads on either net move these figures.

The bench prints the worst setup slack over both corners and the worst hold slack (`setup_slack_ns`,
`hold_slack_ns`), taken from a report of each corner that a hook writes after the final report and
checked against the flow's own worst slack. It prints the detailed router's violations and the
antenna violations as `violations`, the standard cells (fill excluded) as `cells` and `area_um2`,
and `cpu_s`. A missing report, a missing section or a line that cannot be read fails the bench.
The flow's `make lvs` is not used, because it fails as installed.

## Results

| Run | Figures |
|---|---|
| `logic` in the sign-off run of d599ba6, 2026-12-22 | failures = 0, cases = 32, cpu_s = 245.3 |
| `reset` in the same run | unknown_bits = 0, checked_bits = 145, cpu_s = 2.6 |
| `flow` in the same run | setup_slack_ns = 0.102 (slow corner), hold_slack_ns = 0.062 (fast corner), violations = 0, cells = 4040, area_um2 = 72015.4, cpu_s = 1653.5 |

The bring-up trace of the 75 uA case on the 0.93 uA transfer, from the same run, is drawn below. The
trims settle within the first 13 us in the dark, and the DAC then climbs to the photocurrent once the
light arrives.

![Training trace](training_trace.png)
