# Link model

The link model estimates the lane's bit-error rate and sampling-phase margin from the transistor
blocks at one corner. It simulates the pulse response and the noise of the front end, the gm stages
and the integrators, and then works out the eye, the noise at the slice and the BER in Python
(`model/`, numpy and scipy). Every figure is an estimate from the model. A transient in ngspice has
silent devices, so no error rate in this document comes from counted bits.

## Pulse response

The pulse bench runs the lane's own instances of `bias`, the front end, the four phase buffers
(`clk_buf`), both `gm_stage`s, both `cmfb`s, `id_array`, both `rst_drv`s, the four `trim_dac`s at
code 0, the four `cml_latch`es and `dc_sense` as the Cherry-Hooper's load. The subcircuit is cut out
of `rx_lane` when the bench runs, so a port added there reaches the bench unchanged. The clocks come
from 50 ohm sources with the lane bench's timing, and the far end is the bench model of the
specification.

The light sits at the lane's zero level (50 uA) with the DAC at code 75, and carries isolated 100 ps
pulses of 50 uA up to the one level. Each pulse has its own delay against the clock grid (skew, the
lead of the light as in the lane bench). Ten skews 10 ps apart cover one UI, four pulses a skew, so
every slice sees every skew. The four pulses of a skew are 13 UI apart, exactly their cursor span, and
each skew's group starts 17 UI after the one before. The quiet windows between the groups and before
and after the train give the no-pulse baseline, which is followed through the run. The run starts from
the operating point of the whole deck, with both CMFB integrators set to 1.35 V near their working
level, and the first pulse comes at bit 40. The pulse run uses KLU and is repeated on the sparse
solver if it fails there.

The end-of-window differential voltage less the baseline gives g_k(delta) for slice k, where delta is
the window end less the pulse edge. Cursor j of slice k at skew s is g_k(100 (j + 1) + s), from j = -3
to +9, on a cubic spline through the 10 ps points. The gm current that flows through the closed reset
switches in the reset UI, and any part of a sample that the reset leaves behind, are both part of
these cursors.

## Eye, noise and BER

The worst eye of a slice is the peak-distortion eye, h_0 less the sum of |h_j| over the other cursors.
Its centre is the slice's mean level, which is where the trims and the DC loop put the threshold.

The noise bench holds the integrating nodes at VCC - 0.35 V through ammeters, so that `.noise` sees
the differential short-circuit current of each gm stage with the front end at 75 uA, with the sparse
solver (KLU breaks `.noise`). That density goes through the window,
|H(f)|^2 = |(1 - exp(-j 2 pi f T)) / (j 2 pi f C)|^2, where T is the measured window (reset line
through VCC - 0.5 V to the steer fall) and C is the slice node capacitance from a 1 GHz probe on a
slice with all its loads. The reset adds 2kT/C, and a spare latch in track mode gives the latch input
noise. The far end is noiseless, so photodiode shot noise and VCSEL intensity noise are not included.

Random jitter of 1 ps rms moves both window edges, which moves a sample by
(i(t_close) - i(t_open)) x 1 ps / C. That is the slope of the worst pattern's sample against the skew,
so it is taken from the spline of each side of the eye. The residual offset after trim is a fixed
offset against the eye, in volts through the slice's DC gain. It is the budget of the plan with the
steps that the bench measures at its corner: half the largest slice trim step, half the DAC step near
the code that cancels the 75 uA light, and 1.25 uA of drift (2.09 uA at `ss_hot`).

The bench measures those steps itself, in one ngspice session of operating points (`model/steps.py`):
`dc_dac` at code 0 and at each bit alone with its output held at the TIA input's level, each slice's
`trim_dac` at code 0 and at each bit of either sign with its outputs at the integrator's level, and the
front end at the dark input and at the bench's light. A trim current is referred to the input through
the window over the node capacitance plus the reset switch's resistance, over the slice's DC gain.

The BER of a slice is half the Gaussian tail of each side, with the offset on the worse side, and the
lane's BER is the mean of its four slices. Amplitudes scale with the OMA (-10 dBm is 50 uApp at
0.5 A/W), and the noise and offset do not.

| Figure | Meaning | Row |
|---|---|---|
| `ber_log10` | log10 BER at the best skew, -9 dBm OMA | `model_ber`, at most -12 |
| `margin_ui` | width of the skews with BER at most 1e-12, -10 dBm OMA | `phase_margin`, at least 0.3 UI |
| `sensitivity_dbm` | OMA at which the best skew reaches 1e-12 | `sensitivity`, stretch -11 dBm |
| `eye_mv` | noiseless worst-slice eye at the best skew, -10 dBm | |
| `best_skew_ps` | skew of the lowest BER at -10 dBm | |
| `noise_ua`, `noise_mv` | rms noise assumed, input-referred and at the slice | |
| `jitter_ps`, `offset_ua` | random jitter and residual offset assumed | |
| `trim_step_ua`, `dac_step_ua` | largest slice trim step and DAC step near the working code, input-referred | |
| `cpu_s` | CPU seconds of the bench and its ngspice runs | |
| `newton_iterations`, `timepoints`, `ngspice_runs`, `uncounted_runs` | ngspice's counts summed over every session, and the sessions that printed none | |

## Running it

Run the bench at one corner through signoff, which also judges its rows:

```
make model CORNER=ss_cold
```

For a hand run with your own folder, use `python3 benches/model_bench.py --dir build/model/ss_cold
--corner ss_cold`. The run folder keeps the decks, the logs, `pulse_response.csv` (every point of
g_k) and `bathtub.csv` (log10 BER and eye against the skew at -10 dBm). `make bathtub` draws
`doc/bathtub.png` from the last runs of every corner.

The lane bench calls `model.lane.prepare(folder, header, netlists, corner, skew_ps)`. It runs four
pulses at the lane's own skew and the noise bench, and returns the noiseless worst-slice eye in mV at
that skew for the `model_agreement` row. It also returns the per-slice DC gain in mV/uA, the per-slice
offset at the average input in uA and the input-referred noise for the logic's word-level model.

## Results

The figures below come from `signoff sim signoff/lane.toml model` at each corner on 2026-12-20, on
the schematics with estimated wire loads, after the `gm_stage` with its dump path and the new `cmfb`
were installed. They are model estimates at -10 dBm OMA unless a row says otherwise.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| `ber_log10` at -9 dBm | -78.8 | -65.1 | -48.3 | -102.2 |
| `margin_ui` | 0.594 | 0.542 | 0.503 | 0.620 |
| `sensitivity_dbm` | -12.72 | -12.29 | -11.77 | -13.21 |
| `eye_mv` at the best skew | 295.0 | 262.7 | 188.1 | 362.1 |
| `best_skew_ps` | 66 | 73 | 79 | 59 |
| eye at the lane's skew of 90 ps, mV | 211.4 | 216.0 | 174.1 | 192.8 |
| log10 BER at 90 ps | -20.2 | -23.4 | -24.2 | -12.3 |
| `noise_ua` | 1.10 | 1.01 | 1.21 | 1.03 |
| `noise_mv` | 9.01 | 8.69 | 7.28 | 9.73 |
| `cpu_s` | 344 | 292 | 390 | 448 |

The input-referred noise is above the plan's 0.8 uA because the dump path removed the reset residue
from the DC gain (8.2 mV/uA at tt), while the noise at the slice stayed near 9 mV. The best skew lies
between 59 and 79 ps at the four corners, so the lane's 90 ps sits 0.11 to 0.31 UI from it, and at
ff_cold that leaves its BER at 1e-12 with no margin. Each run's CPU time was taken while other
simulations shared the machine.

![Model bathtub at -10 dBm OMA](bathtub.png)
