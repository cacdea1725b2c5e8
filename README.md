# picket-dump

picket-dump is a 10 Gb/s NRZ optical receive lane on IHP SG13G2. It takes the photocurrent of an
850 nm VCSEL link over a few metres of multimode fibre and returns 32-bit words at 312.5 MHz. The
receiver is a quarter-rate integrate-and-dump design. A pseudo-differential HBT front end, with a
dark dummy photodiode on its second input, feeds two HBT transconductance stages, which steer their
current into four integrate-and-dump slices on MIM capacitors. Each slice is reset to the 2.5 V
rail by PMOS switches, resolves in an HBT CML latch, and is demultiplexed by CML 1:2 stages and
CMOS 1:4 deserialisers.

```
 VCSEL model -> PD 130 fF -> wire -> pad_esd -> tia ---+                 +-> gm_stage A -> id_array slices 0,2 -> cml_latch -> cml_demux
                                  dc_dac (sink) -^     +-> cherry_hooper +-> gm_stage B -> id_array slices 1,3 -> cml_latch -> cml_demux
 dark PD     -> wire -> pad_esd -> tia (dummy) -------+        |          cmfb A, cmfb B, trim_dac x4            cml2cmos x8 -> deser4 x8 -> word[31:0]
                                                             dc_sense -> logic                       clk_buf, rst_drv, clk2cmos, bias
```

The signal path runs on npn13G2 HBTs at 2.5 V (VCC). The 1.2 V sg13_lv CMOS (VDD) carries the DAC
switches, the CMOS converters and the deserialisers.

## Results

The figures below come from the sign-off run of commit d599ba6, made by `.ci/run` in a clean clone
with an empty HOME on 2026-12-22 (02:32 to 03:27 UTC). `signoff run signoff/id_array.toml` ended
SIGNOFF PASS and `signoff run signoff/lane.toml` ended SIGNOFF OPEN, with the four-lane rows and the
two crosstalk rows open, and both circuit faults and the logic fault caught. Every bench that holds
the ID array (lane, model, offset, overload and start) simulates Magic's extraction of the drawn array,
with the other blocks as schematics with estimated wire loads. The front-end, channel and deserialiser
benches hold no array. Every row that the run did not meet, and every part not built yet, stands in
`signoff/pending`.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Source | State |
|---|---|---|---|---|---|---|---|
| PRBS7 errors, typical (`prbs_errors_typical`) | 0 | 0 |  |  |  | schematic, extracted array | met |
| PRBS7 errors (`prbs_errors`) | 0 | 0 | 0 | 0 | 0 | schematic, extracted array | met |
| bits compared (`prbs_bits`) | at least 508 | 623 | 600 | 577 | 623 | schematic, extracted array | met |
| worst slice eye, mV (`id_eye`) | at least 60 | 292.2 | 264.4 | 168.3 | 353.3 | schematic, extracted array | met |
| energy, pJ/bit (`energy`) | at most 18 | 16.81 |  |  |  | schematic, extracted array | met |
| safe-area margin, mV (`safe_operating_area`) | at least 0 | 41.1 | 40.3 | 98.9 | 9.2 | schematic, extracted array | met |
| model against transistors, % (`model_agreement`) | at most 20 | 0.16 | 0.36 | 0.15 | 0.04 | model, schematic, extracted array | met |
| overload safe-area margin, mV (`overload_soa`) | at least 0 | 94.4 | 50.3 | 114.8 | 17.6 | schematic, extracted array | met |
| transimpedance, ohm (`transimpedance`) | at least 2000 | 3338 | 3844 | 3308 | 3079 | schematic | met |
| bandwidth, GHz (`bandwidth`) | at least 3.5 | 5.76 | 5.23 | 5.00 | 6.38 | schematic | met |
| channel loss at 5 GHz, dB (`channel_loss`) | 2.7 to 3.3 | 3.00 |  |  |  | bench model | met |
| offset after trim, uA (`offset_trimmed`) | at most 4 |  | 2.17 | 1.88 |  | schematic, extracted array, 8 samples at 20 and 200 uA | met |
| offset before trim, uA (`offset_untrimmed`) | stretch |  | 13.81 | 18.58 |  | schematic, extracted array, 8 samples | reported |
| log10 BER at -9 dBm (`model_ber`) | at most -12 | -76.3 | -68.9 | -47.6 | -99.2 | model of the extracted array | met |
| phase margin, UI (`phase_margin`) | at least 0.3 | 0.591 | 0.573 | 0.503 | 0.621 | model of the extracted array | met |
| sensitivity, dBm (`sensitivity`) | stretch -11 | -12.64 | -12.42 | -11.73 | -13.13 | model of the extracted array | reported |
| logic bench failures and cases (`logic_failures`, `logic_cases`) | 0, at least 8 | 0 of 32 |  |  |  | RTL | met |
| reset unknowns and bits checked (`reset_unknowns`, `reset_coverage`) | 0, at least 64 | 0 of 145 |  |  |  | RTL | met |
| operating points that failed, and points tried (project's `start_failures`, `start_points`) | 0, at least 24 | 0 of 27 | 0 of 31 | 0 of 28 | 0 of 27 | schematic, extracted array | met |
| deserialiser errors and bits (project's `deser4_errors`, `deser4_bits`) | 0, at least 64 | 0 of 96 | 0 of 96 | 0 of 96 | 0 of 96 | schematic | met |
| logic's worst setup slack, ns (`flow_setup_slack`) | at least 0 | 0.102 |  |  |  | routed layout, slow and fast Liberty, 5% derate | met |
| logic's worst hold slack, ns (`flow_hold_slack`) | at least 0 | 0.062 |  |  |  | routed layout, slow and fast Liberty, 5% derate | met |
| routing and antenna violations (`flow_violations`) | 0 | 0 |  |  |  | routed layout | met |
| four lanes, crosstalk | | | | | | | not built |

The lane ran at each corner on the codes that the calibration logic found on the word-level model of
that corner. That model now carries the DAC transfer, each slice's trim step and the slice offsets of
the dark input, which the lane bench measures itself at its corner (`model/steps.py`), so the codes
moved from the DAC at 75 and trims of up to magnitude 9 at every corner to those below. The `dc_sense`
trim stayed at sign 0, magnitude 10, because the model does not yet measure the `dc_sense` offset
(`signoff/pending`, `model_sense_offset`).

| Lane bench, measured and found | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| DAC code, and its current, uA | 75, 75.18 | 80, 75.22 | 79, 74.20 | 72, 75.16 |
| DAC step near the code, uA | 1.004 | 0.944 | 0.944 | 1.076 |
| slice trim step, uA a code | 0.602 to 0.603 | 0.595 to 0.596 | 0.751 to 0.755 | 0.548 to 0.549 |
| slice offsets lit, uA | -0.33 to -0.19 | +4.29 to +4.54 | +4.19 to +4.40 | -3.68 to -3.59 |
| slice offsets dark, uA | -0.15 to -0.01 | -0.39 to -0.14 | -0.26 to -0.05 | -0.12 to -0.02 |
| slice trims (sign, magnitude) | 1 0, 0 0, 0 0, 0 0 | 0 0 on all four | 0 0 on all four | 1 0, 0 0, 0 0, 0 0 |
| Cherry-Hooper offset against dark, uA (`front_offset_ua`) | +0.08 | +0.06 | +1.27 | +0.07 |
| its bound, uA (`front_offset_limit_ua`) | 1.29 | 1.60 | 1.40 | 1.41 |
| settling of every common mode and slow node, ns | 2.1 | 4.4 | 6.7 | 2.1 |

The bound is the larger DAC step beside the code, one `dc_sense` step (0.254 uA) and the DC loop's
dead band (0.016 uA), because the loop ends on either code around its null. At ss_hot the loop on the
model dithers between codes 79 and 80, across a carry step of 1.13 uA. The lit offsets of the pulse
run are what the word-level model took before, which at ss_cold, ss_hot and ff_cold the calibration
trimmed away although they are the DAC's error at code 75. The model assumed 1 ps rms random jitter
and a residual offset of half the largest trim step, half the DAC step and 1.25 uA of drift (2.05,
2.02, 2.10 and 2.06 uA at tt, ss_cold, ss_hot and ff_cold, against a fixed 2 uA before), with front-end
noise of 1.10, 1.05, 1.22 and 1.03 uA rms. The overload bench ran with HBT self-heating on, and its
largest junction temperature rise was 8.9 K (ff_cold at 105 C). At ff_cold the overload figure is the
smaller of the 0 C and 105 C runs. At ss_hot the CMFB integrators set the settling time, and it stands in
`signoff/pending` against the 5 ns of the plan.

Against the sign-off run of d1b8fe7, every transistor and model figure is the same to the digit. The
logic was pipelined and its analog inputs synchronised (`doc/design_review.rst`, G1 to G7), which
moved the calibration's samples by a few cycles. The DAC codes and every trim magnitude stayed the
same, and only the signs of some trims at magnitude 0, where a trim carries no current, changed. The
logic bench runs 32 cases instead of 27.

### Logic flow

The `flow` bench takes the logic through the stock OpenROAD flow to a routed, filled layout
(`doc/logic.md`, "Layout flow"). It placed 4040 standard cells in 72,015 um2 (fill excluded) with no
routing or antenna violation, and closed setup with 0.102 ns to spare at the slow corner and hold with 0.062 ns at the fast
corner. The reset's recovery and removal paths kept 1.02 and 0.21 ns.

### Start bench

The `start` bench solves, each from scratch, the operating points that the benches take: the lane's
front deck (of the start above 60 C at ss_hot, of the start below it elsewhere) at 75 uA over the 17
codes within 8 of the code that cancels the light, at a neighbour lane's light standing at its one and
zero levels, and at the overload light; the model's pulse deck at the lane's code and the overload
light; the offset and overload benches' own points; and at ss_hot the whole lane's start. It finds the
codes from the DAC transfer that it measures itself. Every point solved at every corner. Each deck gives
its holding latches, flops and converters the state that its clock levels at time zero give
(`doc/design_notes.md`, "Helper decks with bistable paths").

### Faults

`signoff/lane.toml` holds two circuit faults and a logic fault, each a patch in `tests/faults/` that
signoff applies to a copy. All three were caught in this run.

| Fault | Slip | Caught by |
|---|---|---|
| `tia_single_emitter` | the TIA input device with one emitter in place of four | `phase_margin`: 0 UI at ss_hot, 2 of 4 corners below 0.3 UI |
| `cherry_hooper_long_degeneration` | the Cherry-Hooper degeneration resistor drawn 10 um long in place of 1.0 um | `transimpedance`: 552 to 656 ohm at all four corners |
| `timeout_compare_strict` | the lower half of the sequencer's time-out compare tests for a count above the limit in place of one that reaches it | `logic_failures`: 4, the `timeout` case of each waiting state one edge late |

The layout fault (`id_array_short_capacitor`) stays in `signoff/id_array.toml`, and it was caught too.

### Cost

CPU seconds move about three times from one machine to another, so each bench's cost is given as a
multiple of one fixed reference deck (`benches/reference.sp`, kit devices only, 18,953 Newton iterations
and 5,305 time points on every run), which each `start` run times on its own machine. In this run it
took 5.6 to 6.6 CPU s, 6.0 on average. CPU seconds are with eight runs sharing the eight cores, and the
counts are ngspice's Newton iterations and time points summed over every session of the bench, failed
starts included. No session of any bench went uncounted.

| Bench | CPU s | Over the reference | Newton iterations | Time points | Plan |
|---|---|---|---|---|---|
| lane (tt, ss_cold, ss_hot, ff_cold) | 1666, 1860, 1458, 1842 | 277, 309, 242, 306 | 90,336 to 108,447 | 17,096 to 17,731 | 1500 |
| model | 311, 357, 370, 360 | 52, 59, 61, 60 | 62,246 to 75,206 | 12,415 to 12,459 | 480 |
| overload | 100, 145, 117, 208 | 17, 24, 19, 35 | 23,991 to 50,471 | 6,044 to 13,502 | 300 |
| offset, one sample (ss_cold, ss_hot) | 124 to 218, 260 to 419 | 21 to 36, 43 to 70 | 19,448 to 27,650, 36,584 to 62,958 | 3,408 to 4,152, 3,450 to 5,929 | 90 |
| start | 120, 120, 240, 124 | 20, 20, 40, 21 | 26,479 to 92,040 | 1,491 to 2,170 | 180 |
| logic (no corner) | 245 | 41 | | | |
| reset (no corner) | 3 | 0.4 | | | |
| flow (no corner) | 1654 | 275 | | | about 600 |

The plan gives the logic, reset and flow benches 15 CPU minutes together. The flow took 1654 CPU s,
1507 of them in routing, and stands in `signoff/pending` with its attempts. The deck benches
(`channel`, `frontend`, `deser4` and the array's `array`) print no `cpu_s`, and `reset_release` was
not run because no locked row uses it. The command benches took 317 CPU minutes in all (offset 128.2,
lane 113.8, flow 27.6, model 23.3, start 10.1, overload 9.5, logic and reset 4.1), against 272 in the
sign-off of d1b8fe7. The faults' reruns took 659 s after the main run, two waves of the model fault's
four corners on its two cores. `.ci/run` printed these step times:

| Step | Wall time |
|---|---|
| Python environment and `pip install` | 6 s and 26 s |
| `make test` (560 tests passed) | 19 s |
| `make gds` | 5 s |
| `signoff run signoff/id_array.toml` (SIGNOFF PASS) | 58 s |
| `signoff run signoff/lane.toml` (SIGNOFF OPEN), of which the faults | 3183 s, 659 s |
| whole run | 3298 s |

The two sign-off runs took 54.0 minutes (3241 s) and the whole of `.ci/run` 55.0 (3298 s), against
the 55 minutes that the sign-off is allowed with its faults, so the margin is one minute, and the 43.5
minutes of d1b8fe7, which had neither the flow nor the logic fault. The flow ran beside the other benches from the start,
so the main run still ended on the offset samples' tail, 5 minutes later than before because the flow
held one core for 28 minutes. The offset samples and the lane corners still cost more than their plan
budgets, the start bench costs more than its 3 CPU minutes at ss_hot, and the ss_hot settling is still
longer than the plan's 5 ns. These stand in `signoff/pending` with these figures.

The plots in `doc/` are made by the scripts in `doc/plots/` (`make channel-plot`, `make lane-eye`,
`make bathtub`, `make training-trace`, `make id-array-plot`): the channel's loss at tt, the four
slice outputs of the tt lane over one cycle, the model's bathtub curves, the calibration's training
trace and the drawn array. The training trace comes from this run's logic bench, the others from runs
before it.

## Drawn ID array

The four slices' integrators and reset switches (`id_array`) are drawn by `layout/id_array.py`
(`make gds`) with the kit's `cmim`, `pmos` and `ntap1` PCells, as one row of ten 8.9 um MIM plates
on a 10.6 um pitch with a dummy plate on VCC at each end. The halves of the slices are mirrored in
pairs, so that the two nodes of a slice lie side by side around its own reset line.
`signoff run signoff/id_array.toml` (kind analog) of the sign-off run of 3172dad above passed DRC
with no violation and matched the layout to `circuits/id_array.spice` (16 devices, 13 ports). Its
`array` bench drives a known differential current into each slice through one window, with the reset
driven by the lane's own clock buffers and reset drivers and each slice loaded by its trim DAC and
latch, and reads the integrated voltage at the window's close.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| gain spread over the four slices, % (`gain_spread`, at most 3) | 0.19 | 0.51 | 0.35 | 0.09 |

After the sign-off run of d1b8fe7 the array bench's two holding latches got `.ic` holds through its
operating point, and `signoff run signoff/id_array.toml` on a clean clone of f643848 (2026-12-21) ended
SIGNOFF PASS with the same spread to two decimals at every corner.

The layout figures come from the Magic extraction that `signoff extract signoff/id_array.toml` wrote
on 2026-12-20, the same netlist that the sign-off run of 3172dad simulated.

| Layout figure | Value |
|---|---|
| area | 106.0 x 16.76 um, 1777 um2 |
| extracted wiring on each integrator node | 7.84 fF (7.88 fF on s0p and s3p, next to the dummies) |
| extracted wiring on each reset line | 4.70 fF |
| coupling between facing nodes of neighbouring slices | 0.89 fF |
| coupling between the two nodes of a slice | 0.68 fF |
| extracted wiring in all | 99.4 fF |

On the schematic the same bench gave a spread of 0.02% at ss_cold (`signoff sim` with `--schematic`
on 2026-12-20), so the drawn wiring adds the rest. The lane configuration gives `id_array` its
layout, so every bench that holds the array simulates Magic's extraction of it, with the other
blocks as schematics. The picture `doc/id_array_layout.png` is made from the GDS by
`make id-array-plot`.

## Using it

You need the tools of the `chip` machine: ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus
Verilog 13, Verilator, Yosys with `read_slang`, OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, Magic, Netgen, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff` means
signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

Install the Python packages once, then run the tests and the typical-corner lane:

```
pip install -r requirements.txt
make test
make lane
```

`make lane` runs the transistor lane at the typical corner through `signoff sim` and prints its
figures. The whole sign-off is `make gds`, then `signoff run signoff/id_array.toml` and
`signoff run signoff/lane.toml`, which `.ci/run` calls after the tests.

A bare `make` lists one target a bench (`make lane CORNER=ss_cold`, `make model`, `make logic` and so
on). The lane bench first runs a few pulses at its own light phase and `.noise` for the link model,
then the calibration logic in Icarus around the model's word-level lane (`benches/calibrate.py`), and
then the transistor lane on the codes that the logic found, and prints the model's eye against the
transistors'. `make start CORNER=ss_hot` solves every deck's operating point over lights and codes and
times the reference deck, which is the quick check after a change to a block or a deck's start.

### Inputs

The lane bench (`benches/lane.py`) drives the lane's inputs as in the table below, and its rows
above were measured at these inputs alone. The times are those of the rising edge of each clock's
positive side, after the first rising edge of P0.

| Input | As driven in the lane bench |
|---|---|
| clock pairs | DC-coupled, each side switching between VCC + 0.1 V and VCC - 0.7 V behind 50 ohm, with 25 ps edges (20 to 80%) |
| P0, P90, P180, P270 | 2.5 GHz, rising at 0, 100, 200 and 300 ps |
| D90, D135, D180, D225 | 1.25 GHz, rising at 200, 300, 400 and 500 ps |
| shift clock | 1.25 GHz, rising at 360 ps |
| W | 312.5 MHz, rising at 760 ps |
| light | 75 uA average and 50 uApp of photocurrent (0.1 and 0.2 mW at 0.5 A/W), with its bit edges 65 ps ahead of the 100 ps grid of P0's rising edges |
| reference current | 100 uA pushed from VCC into `iref`, with 1 Mohm and 0.2 pF across the source |

The 100 ohm termination of `clk_buf` lies between `inp` and `inn` and sets no common mode. An
AC-coupled clock therefore leaves the input pair without bias, and a common mode far below VCC starves
its tail. Every tail current of the lane follows the reference current.

The shift clock has little room. In the deserialiser bench at tt, its edge leaves 242 ps of setup and
193 ps of hold at the flops (`signoff sim signoff/lane.toml deser4` on 2026-12-22), a window of about
435 ps in its 800 ps period, so an edge placed elsewhere, at P0's rising edge for example, falls
outside it.

The lane has no clock recovery, so you set the phase of the light against the clocks. The link
model's best phase lies 59 to 79 ps ahead of the grid over the four corners (Link model, "Results").
The phases at which the model's BER stays at or below 1e-12 span only 0.503 UI (about 50 ps) at
ss_hot in the sign-off run of d599ba6.

ngspice 45 connects a node that has the name of a `.param` to nothing, without an error, on an
instance line of 100 nodes or more, and `rx_lane` has 103 ports. When you instantiate `rx_lane` in
ngspice, name the top-level supply nodes unlike any `.param` (the lane bench uses `vcc_supply` and
`vdd_supply` beside `.param vdd=... vcc=...`).

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the parents `frontend` and `rx_lane` |
| `behavioural/` | behavioural stand-ins for the blocks, used while the lane was first closed |
| `benches/` | ngspice decks and command benches, the far-end bench model and the reference deck of the cost table |
| `layout/` | the `klayout.db` script that draws `id_array` |
| `model/` | the link model (pulse response, peak-distortion eye, noise, BER) and the word-level lane |
| `rtl/` | the calibration logic in SystemVerilog (described in "Calibration logic" in `doc/`) |
| `flow/` | the OpenROAD-flow-scripts configuration, constraints and Tcl hooks that take the logic to a routed layout (`benches/flow.py`, `make flow`) |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `tests/` | tests of the measurements, the model, the logic benches and the block files, the logic's typed DAC transfers (`tests/cases/logic`), report excerpts for the flow bench (`tests/cases/flow`) and the circuit, layout and logic faults (`tests/faults`) |
| `doc/` | design review, design notes, crossed corners, link model, lane bench, logic, and the plots with their scripts (`doc/plots/`) |
