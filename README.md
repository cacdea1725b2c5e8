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

The figures below come from the sign-off run `signoff run signoff/lane.toml` of commit 1b1aa3e,
made by `.ci/run` in a clean clone with an empty HOME on 2026-12-20. Every figure comes from the
schematics with estimated wire loads, or from the link model where the row says so. No block is
extracted yet. The run ended SIGNOFF FAIL, because two rows judged at tt alone that had been met
in earlier runs (`prbs_errors_typical` and `energy`) gave no result and were not on the pending
list. They stand in `signoff/pending` now, with every other row that the run did not meet. The
commit that lists them changes no circuit, bench or code, and the whole sign-off was not run again
on it.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Source | State |
|---|---|---|---|---|---|---|---|
| PRBS7 errors, typical (`prbs_errors_typical`) | 0 | no result | | | | schematic | open, regressed |
| PRBS7 errors (`prbs_errors`) | 0 | no result | no result | no result | 0 | schematic | open |
| bits compared (`prbs_bits`) | at least 508 | no result | no result | no result | 645 | schematic | open |
| worst slice eye, mV (`id_eye`) | at least 60 | no result | no result | no result | 354.6 | schematic | open |
| energy, pJ/bit (`energy`) | at most 18 | no result | | | | schematic | open |
| safe-area margin, mV (`safe_operating_area`) | at least 0 | no result | no result | no result | 1.8 | schematic | open |
| model against transistors, % (`model_agreement`) | at most 20 | no result | no result | no result | 0.05 | model and schematic | open |
| overload safe-area margin, mV (`overload_soa`) | at least 0 | 86.8 | 50.5 | 106.8 | 18.0 | schematic | met |
| transimpedance, ohm (`transimpedance`) | at least 2000 | 3338 | 3844 | 3308 | 3079 | schematic | met |
| bandwidth, GHz (`bandwidth`) | at least 3.5 | 5.76 | 5.23 | 5.00 | 6.38 | schematic | met |
| channel loss at 5 GHz, dB (`channel_loss`) | 2.7 to 3.3 | 3.00 | | | | bench model | met |
| offset after trim, uA (`offset_trimmed`) | at most 4 | | 3.50 | 4.59, and sample 6 failed | | schematic, 8 samples at 20 and 200 uA | open |
| offset before trim, uA (`offset_untrimmed`) | stretch | | 13.45 | 17.97 | | schematic, 8 samples | reported |
| log10 BER at -9 dBm (`model_ber`) | at most -12 | -79.1 | -71.2 | no result | -102.2 | model | open |
| phase margin, UI (`phase_margin`) | at least 0.3 | 0.595 | 0.577 | no result | 0.620 | model | open |
| sensitivity, dBm (`sensitivity`) | stretch -11 | -12.73 | -12.49 | no result | -13.21 | model | reported |
| logic bench failures and cases (`logic_failures`, `logic_cases`) | 0, at least 8 | 0 of 21 | | | | RTL | met |
| reset unknowns and bits checked (`reset_unknowns`, `reset_coverage`) | 0, at least 64 | 0 of 145 | | | | RTL | met |
| deserialiser errors and bits (project's `deser4_errors`, `deser4_bits`) | 0, at least 64 | 0 of 96 | 0 of 96 | 0 of 96 | 0 of 96 | schematic | met |
| flow slack and violations | | | | | | | not built |

The model assumed 1 ps rms random jitter and a 2 uA offset at every corner, and front-end noise of
1.10, 1.04 and 1.03 uA rms at tt, ss_cold and ff_cold. The overload bench ran with HBT
self-heating on, and its largest junction temperature rise was 8.9 K (ff_cold at 105 C). At ff_cold
the overload figure is the smaller of the 0 C and 105 C runs.

In this run the lane gave no result at tt, ss_cold and ss_hot. At tt and ss_cold the transistor
lane stopped at its initial time point (on the bias reference and on a TIA input device), after a
start whose operating point left the bias free. At ss_hot the model's pulses at the lane's phase
stopped at a light-ramp corner in the Cherry-Hooper, and the model bench's phase scan stopped the
same way. At ff_cold the lane ran through, with its least safe-area margin of 1.8 mV at the
`dc_sense` input PMOS and 18.65 pJ/bit, on codes from the logic (slice trims of magnitude 7). Hand
runs earlier the same day, with the previous start and the previous CMFB, gave 0
errors over 522, 448 and 645 bits at tt, ss_cold and ff_cold (eyes 294, 264 and 354 mV, 16.81
pJ/bit at tt), and are recorded in `doc/design_notes.md`.

CPU seconds of each bench in that run (the lane's figure covers its model pulses, the RTL
calibration and the transistor lane):

| Bench | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| lane (`benches/lane_bench.py`) | stopped, 61 | stopped, 56 | stopped, 87 | 2328 |
| model | 302 | 263 | stopped, 299 | 272 |
| overload | 225 | 257 | 243 | 538 (0 C and 105 C) |
| offset, one sample | | 71 to 107 | 298 to 465 | |
| logic (no corner) | 100 | | | |
| reset (no corner) | 2 | | | |

The deck benches (`channel`, `frontend`, `deser4`) print no `cpu_s`, and `reset_release` was not
run because no locked row uses it. A stopped lane's figure is the CPU that it spent before it
stopped.

The command benches took 189 CPU minutes in all, and the whole sign-off 39 minutes on 8 cores. A lane corner that runs
through costs more than the 25 CPU minutes that the plan allows, and an offset sample at ss_hot
about four times its 1.5-minute budget, so the sign-off does not fit CI on 2 cores yet.

## Using it

You need the tools of the `chip` machine: ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus
Verilog 13, Verilator, Yosys with `read_slang`, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff` means
signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

Install the Python packages once, then run the tests and the typical-corner lane:

```
pip install -r requirements.txt
make test
make lane
```

`make lane` runs the transistor lane at the typical corner through `signoff sim` and prints its
figures. The whole sign-off is `signoff run signoff/lane.toml`, which `.ci/run` calls after the
tests.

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
| `model/` | the link model (pulse response, peak-distortion eye, noise, BER) and the word-level lane |
| `rtl/` | the calibration logic in SystemVerilog (`doc/logic.md`) |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `tests/` | tests of the measurements, the model, the logic benches and the block files |
| `doc/` | design review, design notes, crossed corners, link model, logic and plots |
