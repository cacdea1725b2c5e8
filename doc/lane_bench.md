# Lane bench on calibrated codes

The `lane` bench runs the transistor lane on the codes that the calibration logic finds on the
word-level model of the same corner. `benches/lane_bench.py` runs the link model at the lane's own
phase, maps its figures onto the word-level model, runs the RTL bring-up in Icarus around that
model and then runs `benches/lane.py` with the codes it wrote. Each step has its own place in the
run folder.

| Step | What runs | Kept in the run folder |
|---|---|---|
| model | `model.lane.prepare`: four pulses at the lane's skew (17 UI apart from bit 40, under KLU) and the noise bench, and the CMFB and slice levels at the lane's time zero | `model/`, `model/prepared.json` |
| parameters | the mapping below | `params.json` |
| calibration | `benches/calibrate.py`, the bring-up of `lane_logic` around `model/stream.py` | `codes.json`, `calibrate/cocotb.log` |
| start levels, above 60 C only | `model.runs.trimmed_start`: the model's core on the calibrated codes, the CMFB and slice levels at the lane's time zero | `trimmed/` |
| lane | `benches/lane.py --codes codes.json --skew S --cmfb A B --slices S0 S1 S2 S3` | `lane/` |

The skew is the default of the lane bench's own `--skew` option, read from its argument parser.
It is passed to the lane bench explicitly, so the model and the transistors always see the light
at the same phase. Under signoff the lane bench gets the signoff environment unchanged, with
`SIGNOFF_DIR` pointing at `lane/`, and the start-up file of the run folder is copied into
`model/` and `lane/` because ngspice reads it from its working folder.

## Starting point

The lane starts from a state that its own helper decks find, and no whole-lane operating point is
solved from scratch with its nodes free. Below 60 C the helper decks solve the bias and front end,
the lane without its deserialisers, the deserialisers and 4.8 ns of the slices on the running
clocks, and the whole lane's operating point is then solved with every node outside the bias and
the front end pinned at those values. Above 60 C (`ss_hot`) one deck solves the bias, the front end
with its DAC references, `dc_sense` and the word clock, and the whole lane then finds its operating
point as a transient with the clocks and light frozen at their time-zero levels.

The pins are current sources of 1 kS on each held node, not `.ic`, because ngspice clears the
matrix row of every `.ic` node at each Newton iteration and KLU refuses some of those nodes. Below
60 C they let go at time zero, as `.ic` did. Above 60 C they fade with a 5 ps time constant and are
cut at 200 ps.

| Corner | Pinned nodes | Pins let go | Solver |
|---|---|---|---|
| `tt`, `ss_cold`, `ff_cold` | every node outside the bias and the front end: slices, CMFB integrators, `dc_sense` filter, CMOS back end, DAC references, supply charge nodes | at time zero | KLU |
| `ss_hot` | slices, CMFB integrators, bias line, DAC references, `dc_sense` filter, supply charge nodes | 5 ps fade, cut at 200 ps | KLU |

Above 60 C the CMFB integrators and the slices start at levels found on the lane's own codes. The
model's pulse run has every trim at code 0, and at `ss_hot` the calibrated trims put the
integrators' working level about 110 mV lower. After the calibration, the bench therefore runs the
model's core on the calibrated codes at the average light, with both integrators held first at the
model's lines for 6 ns and then 100 and 200 mV below for 1.2 ns each. Each integrator starts where
a quadratic through the current into its held node passes through zero, and each slice at its common
mode there. The bench fails when that level lies more than 100 mV outside the held levels. The pulse
run and this deck solve their operating points on the whole deck, with starting values only on the
CMFB integrators (pulse run) or the slices (this deck). Started from the front end's own operating
point instead, their gmin stepping took five times as long or more.

The settling allowance ahead of the compared bits is 9 ns at every corner.

## Word-level parameters

The word-level model decides on gain x (light less DAC) + offset + trim + noise, with every term
after the gain in uA. The model's figures are therefore referred to the input through the mean
slice gain. The DAC and the trims are the transfers that the bench measures at its corner
(`model/steps.py`, as in the link model), so that the logic finds on the model the codes that it would
find on the transistors.

| Parameter of `model/stream.py` | Value |
|---|---|
| `iavg_ua` | 75 |
| `oma_uapp` | 50 |
| `slice_gain` | gain of slice k (mV/uA) over the mean gain |
| `slice_offset_ua` | offset of slice k (uA) times its gain over the mean gain |
| `noise_ua_rms` | rms noise at the slice (mV) over the mean gain |
| `dac_ua` | measured current of every DAC code, from code 0 and each bit alone |
| `slice_trims` | measured current of each trim bit of either sign, referred to the input, for slice k, times its gain over the mean gain |

The slice offset is that of the dark input, which the dark calibration sees: the slice voltage at the
average input with every trim at code 0, less the front end's lit-minus-dark output referred to the
input through its own slope. The lit offset also holds the DAC's error at its code (+4.3 uA at
`ss_hot` on code 75), which the DC loop takes out on silicon and the dark calibration cannot see. The
model does not measure the `dc_sense` offset or trim step, so the word-level model keeps its own draw
from its fixed seed (2.72 uA) and a 0.254 uA step, which stands in `signoff/pending`.

## Figures

The six lane figures are printed exactly as the lane bench printed them. The lane bench's own
`cpu_s` is replaced by the bench's total.

| Figure | Meaning | Row |
|---|---|---|
| `errors`, `bits`, `eye_mv`, `energy_pj`, `soa_margin_mv`, `settle_ns` | as printed by `benches/lane.py` | the lane rows |
| `eye_error_pct` | 100 x \|model eye - `eye_mv`\| / `eye_mv`, both the noiseless worst-slice eye at the lane's skew | `model_agreement`, at most 20% |
| `front_offset_ua`, `front_offset_limit_ua` | the lane's Cherry-Hooper offset over the last whole pattern period less the front end's dark offset, input-referred, and its bound: the larger DAC step beside the code (the DC loop dithers across it), one `dc_sense` step and the loop's dead band | printed, not bound |
| `cpu_s` | CPU seconds of the bench and every process it waited for (ngspice, Icarus, the lane bench) | |
| `newton_iterations`, `timepoints`, `ngspice_runs`, `uncounted_runs` | ngspice's counts over every session of the bench and the lane bench, failed starts included | |

The bench exits non-zero, and prints no figure, when any step fails: a model error, a calibration
failure or time-out (exit 1 of `calibrate.py`), a calibration that could not run, a missing or
incomplete codes file, a lane bench without `--codes`, a failed lane run, a lane output line that
is not a figure, or a closed lane eye. It never falls back to fixed codes.

## Running it

Under signoff the `lane` entry of `signoff/lane.toml` runs `python3 benches/lane_bench.py`. For a
hand run with your own folder, use

```
python3 benches/lane_bench.py --dir build/lanebench/tt --corner tt
```

`make lane-codes CORNER=ss_cold` stops after the calibration and leaves the codes in
`build/lanebench/ss_cold/codes.json`, which is the quick check that the model and the logic agree
on a corner before you spend a whole lane on it. `--skew` overrides the lane's phase in hand runs.

## Results

The figures below come from runs of the `lane` bench through `signoff sim` at each locked corner on
2026-12-20, started at 16:04 on the schematics with estimated wire loads, with four corners and two
other simulations sharing the 8-core machine. Those runs compared bits from a 5 ns settling
allowance. The final blocks differ from them in the `dc_sense` set-reset latch (two 20 fF
capacitors and narrower set and reset devices), and the final bench allows 9 ns, so quote the
sign-off run in the README instead.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| DAC code | 75 | 75 | 75 | 75 |
| slice trims, [sign, magnitude] | [0, 0] on all four | [1, 8] on all four | [1, 8] on all four | [0, 7] on all four |
| `dc_sense` trim | [0, 10] | [0, 10] | [0, 10] | [0, 10] |
| `errors` / `bits` | 0 / 559 | 0 / 553 | 0 / 497 | 0 / 559 |
| `eye_mv` | 291.7 | 261.4 | 169.1 | 351.0 |
| `eye_error_pct` | 0.24 | 0.15 | 0.48 | 0.49 |
| `energy_pj` | 16.83 | 14.77 | 15.31 | 18.65 |
| `soa_margin_mv` | 40.1 | 34.4 | 100.5 | -140.3 (the `dc_sense` latch, since repaired) |
| `settle_ns` | 2.06 | 2.70 | 8.30 | 2.06 |
| `cpu_s` | 2087 | 2030 | 2443 | 2396 |

The schematics carry no mismatch, so the four slices show the same systematic offset, and the
calibration trims each of them alike. At ss_hot the CMFB integrators started about 190 mV from
their working level and set `settle_ns`, so only 497 bits were compared in the 5 ns allowance. The
bench now allows 9 ns at every corner and starts the integrators at ss_hot on the calibrated codes.
