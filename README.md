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

The figures below come from the sign-off run of commit 05424ad, made by `.ci/run` in a clean clone
with an empty HOME on 2026-12-21 (15:13 to 15:56 UTC). `signoff run signoff/id_array.toml` ended
SIGNOFF PASS and `signoff run signoff/lane.toml` ended SIGNOFF OPEN, with the four-lane rows, the two
crosstalk rows and the flow's three rows open. Every bench that holds the ID array (lane, model,
offset and overload) simulates Magic's extraction of the drawn array, with the other blocks as
schematics with estimated wire loads. The front-end, channel and deserialiser benches hold no array.
Every row that the run did not meet, and every part not built yet, stands in `signoff/pending`.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Source | State |
|---|---|---|---|---|---|---|---|
| PRBS7 errors, typical (`prbs_errors_typical`) | 0 | 0 |  |  |  | schematic, extracted array | met |
| PRBS7 errors (`prbs_errors`) | 0 | 0 | 0 | 0 | 0 | schematic, extracted array | met |
| bits compared (`prbs_bits`) | at least 508 | 623 | 614 | 583 | 623 | schematic, extracted array | met |
| worst slice eye, mV (`id_eye`) | at least 60 | 292.2 | 263.5 | 168.7 | 352.5 | schematic, extracted array | met |
| energy, pJ/bit (`energy`) | at most 18 | 16.81 |  |  |  | schematic, extracted array | met |
| safe-area margin, mV (`safe_operating_area`) | at least 0 | 41.1 | 40.3 | 98.9 | 9.2 | schematic, extracted array | met |
| model against transistors, % (`model_agreement`) | at most 20 | 0.16 | 0.02 | 0.09 | 0.18 | model, schematic, extracted array | met |
| overload safe-area margin, mV (`overload_soa`) | at least 0 | 94.4 | 50.3 | 114.8 | 17.6 | schematic, extracted array | met |
| transimpedance, ohm (`transimpedance`) | at least 2000 | 3338 | 3844 | 3308 | 3079 | schematic | met |
| bandwidth, GHz (`bandwidth`) | at least 3.5 | 5.76 | 5.23 | 5.00 | 6.38 | schematic | met |
| channel loss at 5 GHz, dB (`channel_loss`) | 2.7 to 3.3 | 3.00 |  |  |  | bench model | met |
| offset after trim, uA (`offset_trimmed`) | at most 4 |  | 2.17 | 1.88 |  | schematic, extracted array, 8 samples at 20 and 200 uA | met |
| offset before trim, uA (`offset_untrimmed`) | stretch |  | 13.81 | 18.58 |  | schematic, extracted array, 8 samples | reported |
| log10 BER at -9 dBm (`model_ber`) | at most -12 | -76.7 | -69.1 | -48.1 | -99.8 | model of the extracted array | met |
| phase margin, UI (`phase_margin`) | at least 0.3 | 0.593 | 0.574 | 0.508 | 0.624 | model of the extracted array | met |
| sensitivity, dBm (`sensitivity`) | stretch -11 | -12.67 | -12.43 | -11.77 | -13.16 | model of the extracted array | reported |
| logic bench failures and cases (`logic_failures`, `logic_cases`) | 0, at least 8 | 0 of 21 |  |  |  | RTL | met |
| reset unknowns and bits checked (`reset_unknowns`, `reset_coverage`) | 0, at least 64 | 0 of 145 |  |  |  | RTL | met |
| deserialiser errors and bits (project's `deser4_errors`, `deser4_bits`) | 0, at least 64 | 0 of 96 | 0 of 96 | 0 of 96 | 0 of 96 | schematic | met |
| four lanes, crosstalk, flow slack and violations | | | | | | | not built |

The lane ran at each corner on the codes that the calibration logic found on the word-level model
of that corner (slice trims [0, 0] at tt, [1, 8] and [1, 9] at ss_cold, [1, 8] at ss_hot and
[0, 7] at ff_cold, the DAC at 75 and the `dc_sense` trim at [0, 10]). The model assumed 1 ps rms
random jitter and a 2 uA offset at every corner, and front-end noise of 1.10, 1.05, 1.23 and 1.03
uA rms at tt, ss_cold, ss_hot and ff_cold. The overload bench ran with HBT self-heating on, and its
largest junction temperature rise was 8.9 K (ff_cold at 105 C). At ff_cold the overload figure is
the smaller of the 0 C and 105 C runs. The lane compared bits once every common mode and slow node
had settled, at 2.1, 3.0, 6.1 and 2.1 ns. At ss_hot the CMFB integrators set that time, and it
stands in `signoff/pending` against the 5 ns of the plan.

Against the sign-off run of ae4e821, the offset bench continues its confirming ramp in the first
ramp's transient, pauses its ramps only where a slice can have decided, and continues more of its
operating points at ss_hot, and the lane bench's own pulse run starts as the model bench's does (see
the design notes). The figures that moved, and why:
- The lane's transistor figures at every corner and every model, overload and front-end figure are
  the same as in ae4e821. The lane ran on the same calibrated codes at every corner.
- The model's agreement with the transistors at ss_cold, ss_hot and ff_cold went from 0.14, 0.14 and
  0.20% to 0.02, 0.09 and 0.18%, because the lane bench's own pulse run now starts without the front
  end's prelude, which moved its model eye by 0.3 mV at most.
- The worst offset after trim rose from 1.82 to 2.17 uA at ss_cold and fell from 2.18 to 1.88 uA at
  ss_hot. The 32 samples were compared one by one with the bench of ae4e821 run on the same day, which
  gave that run's figures again. Thirty moved by less than a trim step, 20 of them by 0.1 uA or less,
  and `untrimmed_ua` is the same in all 32. The two that moved by more (ss_cold 20 uA sample 8 from
  1.61 to 2.17 uA, ss_hot 200 uA sample 8 from 2.18 to 1.15 uA) both moved toward slow reference ramps
  on the same codes. Four ss_hot samples, the only ones whose first ramp had to start again from lower,
  ended one trim code apart on one slice, because that restart now continues the transient.

CPU seconds of each bench in that run, with eight runs sharing the eight cores (the lane's figure
covers its model pulses, the RTL calibration and the transistor lane):

| Bench | tt | ss_cold | ss_hot | ff_cold | Plan | Sign-off of ae4e821 |
|---|---|---|---|---|---|---|
| lane (`benches/lane_bench.py`) | 1662 | 2003 | 1500 | 1811 | 1500 | 1606 to 1979 |
| model | 335 | 357 | 320 | 328 | 480 | 280 to 317 |
| overload | 104 | 130 | 109 | 216 | 300 | 103 to 218 |
| offset, one sample | | 121 to 202 | 237 to 506 | | 90 | 148 to 231, 305 to 530 |
| logic (no corner) | 230 | | | | | 229 |
| reset (no corner) | 3 | | | | | 3 |

The deck benches (`channel`, `frontend`, `deser4` and the array's `array`) print no `cpu_s`, and
`reset_release` was not run because no locked row uses it. The command benches took 287 CPU
minutes in all (offset 135.6, lane 116.3, model 22.3, overload 9.3, logic and reset 3.9), within the
300 that the plan allows, against 307 in the sign-off of ae4e821, 436 in that of cbb72a9 and 571 in
that of 1e854ce. The lane's transient alone took 1250 to 1712 CPU s a corner. `.ci/run` printed
these step times:

| Step | Wall time |
|---|---|
| Python environment and `pip install` | 5 s and 30 s |
| `make test` (406 tests passed) | 16 s |
| `make gds` | 5 s |
| `signoff run signoff/id_array.toml` (SIGNOFF PASS) | 56 s |
| `signoff run signoff/lane.toml` (SIGNOFF OPEN) | 2449 s |
| whole run | 2561 s |

The whole run took 42.7 minutes, within the plan's 50, against 43.9 for ae4e821, 64.5 for cbb72a9
and 81 for 1e854ce. The lanes ended 27 to 35 minutes after the start, and the last offset sample
set the end at 42 minutes. The offset samples and the lane corners still cost more than their plan
budgets, and the ss_hot settling is still longer than the plan's 5 ns. These stand in
`signoff/pending` with these figures.

The plots in `doc/` are made by the scripts in `doc/plots/` (`make channel-plot`, `make lane-eye`,
`make bathtub`, `make training-trace`, `make id-array-plot`): the channel's loss at tt, the four
slice outputs of the tt lane over one cycle, the model's bathtub curves, the calibration's training
trace and the drawn array.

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
Verilog 13, Verilator, Yosys with `read_slang`, KLayout, Magic, Netgen, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff` means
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
transistors'.

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the parents `frontend` and `rx_lane` |
| `behavioural/` | behavioural stand-ins for the blocks, used while the lane was first closed |
| `benches/` | ngspice decks and command benches, the far-end bench model |
| `layout/` | the `klayout.db` script that draws `id_array` |
| `model/` | the link model (pulse response, peak-distortion eye, noise, BER) and the word-level lane |
| `rtl/` | the calibration logic in SystemVerilog (described in "Calibration logic" in `doc/`) |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `tests/` | tests of the measurements, the model, the logic benches and the block files |
| `doc/` | design review, design notes, crossed corners, link model, lane bench, logic, and the plots with their scripts (`doc/plots/`) |
