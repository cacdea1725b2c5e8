# Crossed corners

The lane is signed off at its four locked corners (`tt`, `ss_cold`, `ss_hot`, `ff_cold`), where
the slow process always comes with the low supplies and the fast process with the high supplies and
0 C. The specification allows any supply within 5% and any temperature from 0 to 105 C, and the
kit's resistor, capacitor and HBT corners move independently of the MOS corner. The crossed cases
below combine them the other way round. They were run once by hand on 2026-12-20, outside CI, with
the blocks in the work tree between 11:26 and 12:00, and they judge nothing in sign-off. Every run
used the `cmfb` with the 130 fF loop capacitor, before the 300 fF version. The `backend` rows were
run again between 15:12 and 15:16 on the same day, with the repaired `dc_sense` and the other blocks
as they were in the work tree then.

## Cases

| Case | MOS | Resistors, capacitors, HBTs | Temperature | VDD | VCC | Why |
|---|---|---|---|---|---|---|
| `ss_cold_high` | ss | wcs | 0 C | 1.26 V | 2.625 V | slow process cold at the high supplies |
| `ff_hot_low` | ff | bcs | 105 C | 1.14 V | 2.375 V | fast process hot at the low supplies |
| `ss_bcs_hot_low` | ss | bcs | 105 C | 1.14 V | 2.375 V | slow MOS against fast passives and HBTs, hot and low, where MOS headroom and speed are least |
| `ff_wcs_cold_high` | ff | wcs | 0 C | 1.26 V | 2.625 V | fast MOS against slow passives and HBTs, cold and high, where the device voltages are largest |

## Running them

`benches/crossed_corners.py` writes its own model header for each case (the kit's corner libraries,
`.temp` and the two supplies) and runs these benches in `build/crossed/CASE/BENCH/`:

| Bench | What it runs | Judged against |
|---|---|---|
| `frontend` | the sign-off deck `benches/frontend.sp` | transimpedance at least 2 kohm, bandwidth at least 3.5 GHz |
| `reset_release` | the sign-off deck `benches/reset_release.sp` | release time constant at most 15 ps |
| `deser4` | `benches/deser4.sp` and its word check | no wrong bit, device rules |
| `dacs` | `.op` of `dc_dac` into 0.9 V at codes 1, 128, 200 and 255, and of `trim_dac` into VCC - 0.35 V at codes +1, +63 and -63 | 1 uA DAC step, device rules |
| `backend` | 10.4 ns transient of a `cml_demux` clocked by `clk_buf` from a 50 ohm D90 source, fed with latch-level data, into two `cml2cmos`, and two `dc_sense` with their inputs 2 mV apart in either sign at VCC - 1.02 V, clocked like W | every demux bit right at the converter outputs, `dc_sense` deciding with the sign of its input, device rules |
| `overload` | `benches/overload.py` with the case header | `overload_soa` (at least 0 mV) |

`channel` is a nominal bench and was not run. The lane itself was not run at the crossed cases,
because one lane corner costs about 30 CPU minutes. `make crossed_corners` runs everything again
(about 40 CPU minutes), and `--cases` and `--benches` pick a part of it.

## Results

Margins are the least device margin after the first nanosecond (npn13G2 VCE 1.5 V and reverse VBE
1.0 V, sg13_lv terminal pairs 1.32 V). A `dc_sense` result of 1/0 means that the comparator fed with
+1 mV decided one and the one fed with -1 mV decided zero, as it does at tt.

| Case | Bench | Figures | Result |
|---|---|---|---|
| `ss_cold_high` | frontend | 3890 ohm, 5.84 GHz | pass |
| | reset_release | 13.47 ps, 1.10 V swing | pass |
| | dacs | 0.990 uA a step (252.4 uA at 255), trim 7.15 uA a step, margin 60 mV | pass |
| | backend | no demux error in 22 bits, `dc_sense` 1/0, margin 12.1 mV at a `cml2cmos` NMOS (xconv0.xmn1, drain to source) | pass |
| | deser4 | no wrong bit in 96, margin -36.0 mV at a `deser4` PMOS (drain to gate) | fail: device rule |
| | overload | DAC code 203, margin 4.8 mV at a `rst_drv` pair cascode (VCE), largest rise 7.41 K, 234 CPU s | pass, with little margin |
| `ff_hot_low` | frontend | 2578 ohm, 5.58 GHz | pass |
| | reset_release | 12.31 ps, 0.99 V swing | pass |
| | dacs | 1.048 uA a step (267.2 uA at 255), trim 8.53 uA a step, margin 180 mV | pass |
| | backend | no demux error in 22 bits, `dc_sense` 1/0, margin 146.9 mV | pass |
| | deser4 | no wrong bit in 96, margin 128.3 mV | pass |
| | overload | DAC code 196, margin 180 mV at a `trim_dac` sign inverter PMOS (gate to source), largest rise 7.32 K, 272 CPU s | pass |
| `ss_bcs_hot_low` | frontend | 2580 ohm, 5.59 GHz | pass |
| | reset_release | 11.64 ps, 0.93 V swing | pass |
| | dacs | 0.995 uA a step (253.8 uA at 255), trim 8.49 uA a step, margin 180 mV | pass |
| | backend | no demux error in 22 bits, `dc_sense` 1/0, margin 139.1 mV | pass |
| | deser4 | no wrong bit in 96, margin 106.4 mV | pass |
| | overload | DAC code 205, margin 180 mV at a `trim_dac` sign inverter PMOS (gate to source), largest rise 7.32 K, 307 CPU s | pass |
| `ff_wcs_cold_high` | frontend | 3887 ohm, 5.83 GHz | pass |
| | reset_release | 14.19 ps, 1.16 V swing | pass |
| | dacs | 1.037 uA a step (264.4 uA at 255), trim 7.16 uA a step, margin 60 mV | pass |
| | backend | no demux error in 22 bits, `dc_sense` 1/0, margin 27.5 mV at a `dc_sense` keeper PMOS (gate to source) | pass |
| | deser4 | no wrong bit in 96, margin 1.5 mV at a `deser4` device (xw0.xmgn, drain to gate) | pass, with no margin left |
| | overload | DAC code 195, margin -1.7 mV at a `rst_drv` pair cascode (VCE), largest rise 7.38 K, 228 CPU s | fail: `overload_soa` and device rule |

At tt the same script gives 3338 ohm and 5.76 GHz, 12.61 ps, 1.014 uA a DAC step, a `dc_sense`
result of 1/0 and no demux or word error. The backend deck was also run at the locked corners,
because its `dc_sense` result at `ss_cold_high` called for it. Before the repair (11:26 to 12:00) it
gave 0/1 at `ss_cold`, 0/0 at `ss_hot` and a margin of -3.4 mV at `ff_cold`. With the repaired block
(15:12 to 15:16) every case decides with the sign of its input:

| Case | Demux bits | `dc_sense` | Decided after | Least margin in the deck | Least margin in `dc_sense` |
|---|---|---|---|---|---|
| `tt` | no error in 22 | 1/0 | 621 ps | 82.9 mV | 82.9 mV (clock inverter NMOS, drain to source) |
| `ss_cold` | no error in 22 | 1/0 | 1013 ps | 39.7 mV (`cml_demux` clock follower, VCE) | 135.1 mV (clock inverter NMOS, drain to source) |
| `ss_hot` | no error in 22 | 1/0 | 1061 ps | 139.2 mV | 139.2 mV (clock inverter NMOS, drain to source) |
| `ff_cold` | no error in 22 | 1/0 | 407 ps | 25.1 mV | 25.1 mV (set-reset keeper PMOS, gate to source) |
| `ss_cold_high` | no error in 22 | 1/0 | 699 ps | 12.1 mV (`cml2cmos` NMOS, drain to source) | 16.2 mV (clock inverter NMOS, drain to source) |
| `ff_hot_low` | no error in 22 | 1/0 | 563 ps | 146.9 mV | 146.9 mV (set-reset keeper PMOS, gate to source) |
| `ss_bcs_hot_low` | no error in 22 | 1/0 | 939 ps | 139.1 mV | 139.1 mV (clock inverter NMOS, drain to source) |
| `ff_wcs_cold_high` | no error in 22 | 1/0 | 433 ps | 27.5 mV | 27.5 mV (set-reset keeper PMOS, gate to source) |

The decision time is the longest, over the three evaluation phases and both comparators, from the
clock's rising midpoint until the StrongARM outputs are VDD/2 apart. The phase lasts about 1.6 ns.
The clock inverter and keeper margins come from the clock's and the latch's overshoot above VDD.

The lane at ff_cold then showed the set-reset latch kicking one side below ground when the other
fell (note "DC sense latch kick at ff_cold" of the design notes). After that repair (20 fF on each
latch node, set and reset NMOS at 0.5 um) the backend deck was run again at 17:10 on the same day.
Every case decided 1/0 with no demux error, and the least margins in the deck were 82.9 mV (tt),
39.7 mV (ss_cold), 139.2 mV (ss_hot), 29.0 mV (ff_cold, the reset NMOS drain to gate), 12.1 mV
(ss_cold_high), 151.9 mV (ff_hot_low), 139.1 mV (ss_bcs_hot_low) and 29.5 mV (ff_wcs_cold_high).

## Failures and their causes

**`dc_sense` at the slow process with the slow resistors (repaired).** Before the repair, at
`ss_cold_high` neither comparator decided, and the backend deck run at the locked `ss_cold` corner
gave 0/1, the wrong way round.
At `ss_bcs_hot_low`, with the fast resistors, it decided correctly. The waveforms showed the stage
where it went wrong. The preamplifier's outputs (`bp`, `bn`) sat at 0.55 to 0.59 V, against 0.47 V
at tt, mostly because its rhigh loads were at their high corner. The StrongARM's PMOS input pair,
whose tail sits at VDD, was then left with about 0.6 V of gate drive, near its threshold at ss.
During the 1.6 ns evaluation phase its outputs `o1` and `o2` rose only to 0.19 and 0.25 V at
`ss_cold` (0.45 and 0.66 V at `ss_cold_high`) and never regenerated, so the set-reset latch kept the
state it started with. At tt the outputs split to 0 and 1.06 V within the phase. The same deck gave
no decision at the locked `ss_hot` corner either (outputs at 0.47 and 0.54 V). The DC loop at these
corners would therefore have followed the latch's starting state, not the photocurrent. The
preamplifier now has rppd loads, like its reference resistor, and its common mode sits at 0.32 to
0.41 V over all eight cases, measured during reset. Lower caps on `o1` and `o2` (about 9 fF instead
of 20 fF) and a 4 um input pair let the outputs regenerate within 1.06 ns at `ss_hot`, the slowest
case. With rppd loads alone, and the 20 fF caps, the outputs at `ss_cold` reached only 0.38 and
0.68 V within the phase.

**`dc_sense` input PMOS at 1.26 V (repaired).** At `ss_cold_high` the drain of the StrongARM's
input PMOS was kicked about 60 mV below ground by the clock edge while its body sat at VDD, 1.26 V,
so the pair saw 1.322 V. The locked `ff_cold` corner, with the same 1.26 V, failed the same way
(-3.4 mV), and `ff_wcs_cold_high` kept 0.9 mV. The input and latch PMOS now have their body on the
tail, in a well of their own, and an NMOS joins `o1` and `o2` during reset, so the falling output
no longer kicks the low one below ground through the smaller caps. The least `dc_sense` margin at
1.26 V is now 16.2 mV (`ss_cold_high`).

**`rst_drv` pair cascode at 0 C and 2.625 V.** In the overload run at `ff_wcs_cold_high` the cascode
xqcasc2 of the second reset driver reaches 1.502 V VCE (margin -1.7 mV), and at `ss_cold_high` it
keeps 4.8 mV. The peak comes on the edge where the pair turns on: the cascode's emitter drops to
1.09 V as its current rises to 2.4 mA a unit emitter (VBE 0.90 V from a base at 1.988 V), while the
reset line, held by its gate load, is still at 2.59 V. The base divider gives 0.757 VCC, so the
high supply raises the line's high level by more than the emitter, and the slow HBT corner at 0 C
adds to the VBE. The locked corners never combine the high supply with the slow HBTs, and at
`ff_cold`, with the fast HBTs, every device keeps at least 60 mV at 0 C.

**`deser4` at the slow process, 0 C and 1.26 V.** A flop's input PMOS sees 1.356 V from drain to gate
(margin -36.0 mV). The deserialiser's own notes already name this case as open.

## Not run

The lane, `channel`, the offset bench and the model were not run at the crossed cases. `cml_latch`,
`clk_buf`, `rst_drv`, `id_array`, `cmfb`, `gm_stage`, `tia`, `cherry_hooper` and `bias` were run only
inside the benches above. The `dc_sense` check uses one input step (2 mV at the Cherry-Hooper
outputs, about 0.6 uA at the input) and trim code 0. A slow ramp of that input through zero, with
the two comparators alone and the repaired block, flips both within 0.15 mV of zero at the filter
nodes in either direction at `tt`, `ss_cold`, `ss_hot` and `ff_cold`, and within 0.36 mV at the
four crossed cases (the widest at `ff_hot_low`, where the flips fall at -0.10 and +0.28 mV, a
hysteresis of about 0.4 mV).
