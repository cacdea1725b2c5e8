# Design notes

Each entry is a design failure met while the lane was built, with its cause and its fix.

## Bias reference above BVCEO

The lane's safe-area measurement found the beta helper of `bias` at 1.61 V VCE, with its collector
on VCC and its emitter on the 0.89 V line, and the reference device at 1.59 V. Both exceed the 1.5 V
limit for npn13G2. A diode-connected npn now drops one VBE off the helper's collector, and a cascode
whose base sits at about two thirds of VCC splits the reference's drop. Every VCE in the block now
lies between 0.46 and 1.12 V at tt, ss_cold, ss_hot, ff_cold and the fast process at 105 C, and the
line is unchanged (0.888 V at tt).

## TIA bandwidth

The first TIA used a unit npn13G2 at its input. Its 28.5 ohm emitter resistance held the loop gain
to 8.8, and the TIA reached only 5.6 GHz with 300 fF at its input. Four emitter units (Nx=4) raise
the loop gain, and the TIA now reaches 13 GHz at tt and 9.6 GHz at ss_hot.

## Cherry-Hooper headroom behind the TIA

With the average photocurrent cancelled, no DC current flows in the feedback resistor, so a
follower output sits at one VBE. The Cherry-Hooper pair behind it would have had its emitters near
0 V and no room for a tail. The TIA's output is now its cascode collector, two VBE up, and the
follower sits inside the feedback path as a one-VBE shift into the 1.24 kohm resistor. The pair's
emitters sit at 0.84 V at tt and 0.79 V at ss_hot.

## DAC without a VCC port

The DAC has only the 1.2 V supply, and HBT sinks under it could not get enough emitter degeneration
for the noise budget. The sinks are NMOS with 0.34 V of rppd source degeneration, fed by a PMOS
mirror from VDD. rhigh is 33% high at ss_cold, which pushed the mirror out of headroom, so the
resistors are rppd. Long-channel sinks lost their degeneration above 200 MHz through their gate
capacitance, so they use L = 0.2 um. The noise at 200 uA is 2.78 pA/rtHz at 1 GHz but 3.30 pA/rtHz
at 5 GHz at tt, above the 3 pA/rtHz budget at high frequency.

## Cherry-Hooper feedback polarity

The feedback resistors of the Cherry-Hooper were first cross-wired. The loop was positive and the
stage showed a 133 mV offset. Swapping them restored the intended response.

## Front-end breakdown margins

Several devices in the front end sat close to or over the 1.5 V VCE limit:
- the Cherry-Hooper follower sinks at 1.39 V at tt, now behind a 600 ohm series resistor;
- the second stage at 1.36 V with a 1.38 kohm feedback resistor, now 1 kohm with 330 ohm degeneration;
- the off side of the input pair at overload, 1.59 V at tt and 1.75 V at the fast process at 105 C,
  now cascoded from a replica stack at two VBE plus 0.5 V;
- the TIA follower at overload, where 200 uA through the feedback resistor collapsed the drop of
  its collector resistor and left 1.56 to 1.64 V, now with a diode-connected npn in its collector;
- the second-stage tail at the fast corner under overload, 1.48 to 1.54 V, now with a 300 ohm
  collector resistor.
A DC sweep of 0 to 400 uA photocurrent with 200 uA cancelled now gives at most 1.34 V at tt, ss_cold,
ss_hot, ff_cold and the fast process at 105 C and 2.625 V.

## Reset release

The first `rst_drv` released its lines in 20 ps against the 15 ps budget. Cross-coupled PMOS
pull-ups made it worse, because they fight the falling line and add capacitance. The driver now has
four pair and cascode devices instead of eight and a 140 ohm load at 7 mA, and the reset switches
shrank from 24 to 22 um. The release is 14.5 ps at tt (bench `reset_release`), 15.3 ps at ss_cold
and 16.8 ps at ss_hot in hand runs, so the slow corners still miss the budget by up to 1.8 ps.

## Slice start-up

The first slice transient failed at its first time point. At DC the integrating slice has no path
to VCC and the holding slice floats, so the CMFB integrator railed and saturated the common-mode
sinks. The slice benches start the integrator nodes at VCC, and a PMOS clamp now limits the CMFB
output. A single common-mode sink shared through 1 kohm resistors also saturated and shunted the gm,
so each side has its own degenerated sink.

## End-of-integration common mode

With a guessed reference the common mode ended 247 mV below VCC, not 350 mV, because the loop senses
the average over the whole slice cycle and not the level at the end of the window. The reference
(0.554 VCC) was set from the tt run. The average-based sense still leaves the end of integration
69 mV short at ss_cold and 40 mV long at ff_cold, outside the 50 mV tolerance. A sense that samples
the hold phase would remove the error but needs a clock at the `cmfb` block.

## Integrated signal

At 3.5 mS the slices gave only +-122 mV, because the window is about 85 ps long and each node carries
about 165 fF with the latch and the reset switches. The degeneration was lowered to 200 ohm, which
gives 5.05 mS and about +-200 mV at tt.

## ID core breakdown margins

At ff_cold and ss_cold the `rst_drv` mirror PMOS reached 1.31 V and the CMFB sense device 1.46 V.
The CMFB mirror reached 1.316 V with a low line and its clamp 1.36 V at start-up. Each got a series
resistor or a moved clamp tap and width.

## Trim DAC steps

Bits 4 and 5 of the trim DAC came out 6 to 8% short of their binary weights. Their emitter
resistors were retuned from simulation, and the bits are now 7.57, 15.1, 30.2, 60.2, 119.7 and
239 uA at tt.

## Lane simulation time

The first whole transistor lane took about 50 CPU seconds a simulated nanosecond, three times the
CPU budget of the lane bench. Timing the deck with each group left out showed that the 64 kit
flip-flops of the eight deserialisers, 2144 PSP transistors, took about two thirds of it. The
deserialiser now uses true single-phase clocked flops built from 11 sg13_lv devices, a third of the
kit flop, and a 2 ns stretch of the lane costs 73 s instead of 138 s in the same deck. Its bit order
and ports are unchanged, and the new cell captures a known pattern correctly at tt, ss at 0 C and
105 C, and ff at 0 C in a hand-run bench.

## Transient stalls on HBT self-heating

The whole lane stopped at 1.77 ns with "timestep too small" on a sign cascode of `dc_sense`, just
after the comparator's first decision, with "the temperature limiting function received NaN" in the
log. A shunt to every node (`rshunt`) did not help, nor did keepers that held a current in the
cascode emitters, which float while the code switches are open. With the self-heating of that
block's HBTs turned off (`selft=0`) the lane ran on, but stopped at 7.77 ns on an HBT of a
`cml2cmos`. A 2.5 ns stretch with self-heating off in every block ran cleanly and 15% faster, so
every npn13G2 of the lane now runs without self-heating, and each block file says so. The devices
carry at most a few mA at VCE under 1.5 V, and the thermal shift of VBE that this leaves out is
not part of any figure yet.

## Open failures of the first whole lane

These failures were met in the sign-off run of commit b64de86. The later sections on the static
deserialiser, the reset residue, the CMFB mirror drop, the lane start and the lane at the corners
say how each was mended, and which are still open:
- At tt the Cherry-Hooper output offset settled within 10 mV only at 29 ns, so only 386 bits were
  compared after settling against 508 wanted, with no error among them. The slow part is the DC
  path of the DAC and its dummy, which the bench starts from an operating point of the front end.
  The run must either last longer or the DAC reference must settle faster.
- At ss_cold and ss_hot the slice eyes were open (120 and 125 mV) but the words held 32 and 33
  errors, so the decisions are lost behind the slices, in the latches, demultiplexers, converters
  or deserialisers.
- At ff_cold ngspice's transient operating point fails with "timestep too small" before the run
  starts.
- The safe-area margin is negative at every corner that ran: -237 mV at tt at a CMFB load device,
  and -94 mV at ss_hot on a drain-gate pair of a deserialiser flop, where a dynamic node is pushed
  past its rail by clock coupling.
- A lane run costs 2293 to 2710 CPU seconds, against the 15 CPU minutes that the plan budgets.

## Back-end first cuts

These were met in hand-run benches of the latch, demultiplexer, converter and deserialiser chain:
- The latch's clock-follower sinks reached 1.58 V VCE at ff_cold. A 3 kohm collector resistor
  brings them to 1.36 V.
- The first `cml2cmos` had a resistor-tail NMOS pair with no headroom at ss_cold. A PMOS mirror
  amplifier behind the divider then gave too little gain at +-50 mV, and a large PMOS pair made
  200 ps edges through its Miller capacitance. The converter now has a small PMOS pair with diode
  loads, a mirrored push-pull output, and 40 fF across the upper divider leg.
- An NMOS StrongARM placed directly on the 20 kohm filter nodes of `dc_sense` kicked them by about
  25 mV, so its decisions were not monotonic. A 0.2 divider ahead of the CMOS stages then
  multiplied their offsets by five (about 7 uA input-referred). An HBT preamplifier now sits ahead
  of the divider, and the trim current enters the filter nodes through HBT cascodes. The trim step
  is 0.254 uA input-referred at tt.
- A stacked NOR latch in `dc_sense` let a floating node rise to 1.41 V at ff_cold. A keeper-type
  set-reset latch replaced it.
- The four demultiplexers draw 15.8 mA against the 7 mA budget, because they use the slice latch
  and its current. A lower-current bias line for them is not built yet.
- In the chain bench at ss_hot, with the flop deserialiser, a shift clock on D135 left too little
  hold time (2 wrong bits in 128), while D90 passed at tt, ss_hot and ff_cold. The lane's shift
  clock rises at 360 ps after P0 and shows 159 to 189 ps of hold at the deserialiser inputs. So the
  errors of the lane at ss_cold and ss_hot are not yet explained.

## Register writes a cycle late

In the logic bench the PRBS error count still read 25 right after a write that should have
cleared it. The register block registered its command and code strobes, so a clear or a code
write landed one W edge after the APB access phase, on the same edge that loaded the next read.
The strobes now come straight from the access phase, so every write takes effect on the edge that
ends it, and a read that follows returns the new value.

## Trim residual and window noise

The first logic bench runs left slice residuals of 0.59 and 0.55 uA after trim against a 0.5 uA
step. The trim judges each trial on 256 samples, and with 0.8 uA rms of slice noise that window
places the 50% point only to about 0.063 uA rms, so the last kept bit can be one too many. The
successive approximation is left as it is, because the offset bench replays it. The bench now
allows one step plus three window resolutions (0.69 uA for a slice). The trim truncates toward
the starting side, so its residual reaches a whole step (0.5 uA) plus this noise, twice the
0.25 uA trim step in the offset budget of the receive lane architecture (section "Budgets at
-10 dBm OMA").

## Link model bench start

The first pulse bench started like the lane, from the front end's own operating point and `optran`.
The CMFB lines left the transient operating point at 0.48 V against a working level of 1.36 V at
tt, and the slice baseline still moved 4 mV a nanosecond 14 ns into the run. The pulse bench holds no
flip-flop, so a full operating point converges with gmin stepping at all four corners, and it starts
the DAC reference, the bias line and the `dc_sense` filter at their working values. Only the CMFB lines
settle after that, within about 6 ns, so the first pulse comes at 6 ns and the baseline is
interpolated through the quiet windows between pulses. The baseline then moved at most 2 mV over a
whole run at the four corners.

At tt the train stopped three times with "timestep too small" on an input HBT of a phase buffer, each time
where a corner of the light's PWL fell 0.83 ps from the corner of a clock ramp (skew 90 ps). It stopped
again with the light corner moved onto the clock corner, and ran with it 3 ps away. The model bench
scans skews of 35 to 125 ps, whose light corners stay at least 4 ps from any clock corner, and the
lane's own skew gets its light corners moved 3 ps from a clock corner where they fall closer, which
shifts that edge by at most 1.5 ps. The cause inside ngspice was not traced further.

## Reset that leaves part of the sample at ss_cold

The model bench at ss_cold first stopped on its isolation check, with 8.2 mV left at the start of
a pulse response spaced 9 UI from the last. The pulse response showed a second hump four UI after the
first, 26 mV high against a 422 mV peak. In the transient, a slice starts the window after its own
pulse 24 mV above a quiet cycle, so its reset leaves about 6% of its last sample. The reset lines swing
only from 1.47 to 2.375 V at ss_cold (0.9 V), and the same cursor is 4 mV at ss_hot and under 1 mV at
tt. The pulses are now 17 UI apart with cursors up to +9. The reset itself is not changed here.

## Phase margin at ss_cold

The model bench at ss_cold, run on the `gm_stage` without a dump path, gave a phase margin of 0 UI
against at least 0.3 UI. At the best skew (98 ps) and -10 dBm the worst-slice PRBS7 eye was 136 mV,
and 117 and 111 mV with the window 0.15 UI early and late. The budget needed
2 x (7.03 x 7.74 mV + 28.2 mV) = 165 mV before any jitter. The noise was within its budget (7.74 mV
rms at the slice, 0.55 uA input-referred, of which kT/C 0.21 mV and latch 0.42 mV), so the eye was
short. The offset cost more than planned, because 2 uA was 28.2 mV through a DC gain of 14.1 mV/uA,
which the residue below raised.

| Cursor j at the best skew, slice 0 | -1 | 0 | +1 | +3 | +4 | +5 |
|---|---|---|---|---|---|---|
| without dump path (98 ps), mV | 92.0 | 419.3 | 149.0 | 6.5 | 24.8 | 10.0 |
| with dump path (73 ps), mV | 30.5 | 345.3 | 37.8 | 0.8 | 10.8 | 1.1 |

The waveforms placed the loss in the ID core. A slice whose reset UI carried a pulse started its next
window 141 mV above a quiet cycle (skew 95 ps), so nearly all of h1 was the gm current through the
closed reset switches (L8). The incomplete reset above added h4 and h5 (35 mV). The precursor h-1 is
the front end's response spilling into the previous window, and a later skew trades it against h1.

The `gm_stage` with a dump path, which sends each slice's reset-UI current to VCC, fixes it. The
same bench then gives 0.54 UI at ss_cold, with a 263 mV eye at the best skew and 233 and 226 mV at
0.15 UI early and late, against 157 mV needed. The reset still leaves h4 at 10.8 mV (3% of h0).

## Offset bench: trim currents in the running slice

The offset bench replays the calibration on operating points and confirms each slice's threshold with
one ramp of light. Its first replay weighted a trim current like the gm current, and with the
`gm_stage` dump path in place the ramp at ss_cold sample 1 then put slice 0 2.3 uA above the replay's
prediction and slice 1 beyond the ramp's reach. A ramp with every trim at zero agreed with the
operating points within 0.4 uA at the same sample, so the static figures of the front end, the gm
stages and the latches held, and the error lay in the trims. A trim current flows all the time. It
leaves a drop across the closed reset switch, which the gm current no longer does, and it keeps
integrating after the steer phase falls until the latch has decided. The bench now weights a trim
current by the window, the reset switch and a 20 ps lag. The lag that fits was about 30 ps at ss_cold
and none at ss_hot, so a replay on static figures can still miss by up to a third of the trim current,
and each run prints how far its ramp lands from the replay. The figure is taken from the ramp.
In two of eight samples at ss_cold a ramp of 4 uA either side then missed a slice, because the latch
sampled with another offset than it shows while tracking (slice 1 of sample 6 tracks at +10.2 mV and
decided between +13.4 and +18.4 mV in the ramp). The ramp now reaches 5 uA either side over 3.6 ns
legs, 8.2 ns in all.

## Offset bench: operating points at ss_hot

Every operating point of the offset deck fails plain Newton iteration, even from a converged solution
one light step away, and needs stepping. Source stepping costs about 1 CPU second an operating point
at ss_cold, but at ss_hot it fails on the bias reference (`xbias.xqref`, "timestep too small" in the
transient operating point that follows), with or without node sets on the bias line. Gmin stepping
converges at ss_hot but takes 6 to 9 CPU seconds an operating point, so the bench uses it above 60 C
only, and an ss_hot sample costs 300 to 380 CPU seconds against the 90 that the plan allows.

## Reset residue from the steering

The first lane's reset residue (L8) was reproduced in a hand-run slice bench on 2026-12-20. The bench
holds both gm stages, the four phase buffers and both reset drivers on the bench's 2.5 GHz phases through
50 ohm, `id_array`, both `cmfb`, the four `trim_dac` at code 0 and the four slice latches. A one-pole
source with the front end's Zt and bandwidth at the corner (from its own `.op` and `.ac`) drives the gm
inputs through 40 ohm with 50 uApp, in a pattern with isolated ones and zeros after runs of six. The
waveforms of slice 0 at tt show where the residue comes from. In UI 3 the steer phase sends gm A's current
into slice 0 while its reset switches are closed, and the differential settles at 57 mV (the previous
bit's current times Ron). The window then starts from there, so the previous bit moved the next sample by
45 to 62 mV.

`gm_stage` now has a dump pair from its two collector nodes to VCC. Two emitter-coupled gates pull the dump
base from VCC down to VCC - 0.35 V only while a slice integrates, so a slice takes current only while its
steer phase and its enable phase are both high, and the current of its reset UI goes to VCC. The enable
phases are two new ports (`ena`, `enb`), fed with P0 for gm A and P90 for gm B. The gate threshold is the
average of the steer phases. The table gives the worst slice of each corner. The residue is the largest
differential voltage when the reset gate passes VCC - 0.35 V, and the eye is the least one less the
greatest zero at the end of the window.

| Corner | Eye before | Residue before | Eye after | Residue after | Left by earlier bits, after |
|---|---|---|---|---|---|
| tt | 236 mV | 89 mV | 230 mV | 13.7 mV | 3.1 mV |
| ss_cold | 115 mV | 171 mV | 208 mV | 14.5 mV | 7.1 mV |
| ss_hot | 145 mV | 93 mV | 149 mV | 19.1 mV | 5.8 mV |
| ff_cold | 304 mV | 73 mV | 287 mV | 12.7 mV | 2.1 mV |

At ss_hot the dump lets go about 12 ps before the reset gate reaches VCC - 0.35 V, so 13.6 mV of the
19.1 mV at that moment is the current bit's own signal. A fit of the release voltage on the current bit,
the previous bit and the bit held four UI earlier leaves at most the figure in the last column. Releasing
the dump later would meet a tenth of the eye on the raw figure but costs 8 mV of eye at ss_hot.

## Integration window after the dump

The first dump gates ran at 0.5 mA into 700 ohm and let go of the dump only as the reset released. The eye
at tt fell from 236 to 205 mV, because the node no longer started the window at the current bit's
current times Ron. The gates now run at 0.6 mA into 583 ohm, so the window opens with the enable phase's
edge, and the degeneration went from 200 to 150 ohm for about 18% more gm. The cost is 2.4 mA on VCC for
the four gates.

## CMFB line at its clamp after the dump

With the dump, a slice gets its common-mode current in one UI of four instead of two, and its reset UI no
longer sits at the current times Ron below VCC. The CMFB line rose to its clamp (1.71 V at tt), the windows
ended only 0.26 V below VCC, and the loop gain halved. The common-mode sinks now have 1.2 kohm of
degeneration instead of 3.5 kohm, which leaves their noise far below the front end's. The reference moved
from 0.554 to 0.559 VCC and the loop capacitor from 180 to 130 fF. A 20 uA common-mode step on slices 0
and 2 recovered to 1/e in 2.8 ns at tt and 3.2 ns at ss_cold, about 57 and 50 MHz. With 110 fF the
recovery did not get shorter at either corner, so the sink bases and the sense node set the loop as much
as the capacitor does, and ss_cold sits at the lower edge of the 50 to 100 MHz range. The windows now end
0.36 V below VCC at tt, 0.30 to 0.32 V at ss_cold and ss_hot and 0.41 V at ff_cold (mean of the last 2 ns
of each run), so ff_cold is 10 mV outside VCC - 0.35 +- 0.05 V, as L9 allows while the lane meets its rows
there.

## CMFB mirror drop

The sweep of the four slice nodes from VCC to VCC - 0.8 V, with a gm stage's sinks as load, drives the
line from 0.16 to 1.78 V. With the line low the old mirror output device saw up to 2.13 V from drain to
source at ff_cold (margin -806 mV), and the sense device 1.64 V VCE (-138 mV). A PMOS cascode with its gate
on the clamp tap and its body on its own source now splits the mirror's drop, and an npn cascode, based
from a new divider tap at 0.78 VCC, holds the sense device's VCE. Over the same sweep the least margin in
`cmfb` is 128 mV (the clamp at ss_cold), the cascode keeps 150 mV and the mirror device 272 mV at every
corner. In the slice bench the mirror device sees at most 0.84 V (ff_cold) and the cascode 0.48 V
(ss_cold), also with eight times the 50 uApp signal.

## Reset that leaves part of the held bit at ss_cold

With the dump in place the residue at ss_cold was still 22.6 mV against a 193 mV eye. The waveforms show
the bit held in the previous cycle decaying from -220 mV to -15 mV over the two reset UIs. The difference
hardly moves while the reset switches are still saturated, because the reset lines swing only 0.91 V at
ss_cold. The reset driver now swings 1.05 V at tt (0.97 V at ss_cold) from a 9.5 mA tail into 110 ohm,
with 300 ohm instead of 600 ohm under its followers. The residue at ss_cold fell to 14.5 mV, and the lower
load brought the release at ss_hot from 16.8 to 14.6 ps. The pair and cascode devices now carry 2.4 mA a
unit emitter (ICMAX 3.5 mA), and the two drivers draw 5 mA more.

## Static deserialiser

The TSPC flops of `deser4` were replaced by static master-slave flops built from pass-gate latches
with a pass-gate feedback path, one shared clock pair for the shift register and one for the word
register. The block now has 140 sg13_lv devices against 96 for the TSPC cell. Each candidate was
tried in the `deser4` bench (eight converters and deserialisers, the lane's shift clock, W and data
edges, PRBS7 words) and the better ones in a 2 ns stretch of the tt lane deck (transient operating
point plus 2 ns, written by `benches/lane.py --deck-only` and run by hand with the candidate in place
of the include). These failures were met on the way.

- A latch held by a weak keeper (0.15/0.5 um) lost 23 of 96 bits at tt. At the master of the third
  stage the pass gate and the keeper settled at 0.52 V, so a one was never written. A 1.5 um keeper
  wrote correctly, but the weakly held node rose 164 mV above VDD when its pass gate switched off
  (safe-area margin -44 mV at tt).
- A clocked-inverter feedback left the node between its two NMOS floating. Gate coupling pushed it
  to -0.17 V, where it stayed, and the device between it and a high storage node saw 1.41 V
  (margin -95 mV at tt).
- With pass-gate feedback and two inverters for the clock pair, ckb followed ckn by 20 to 30 ps.
  Between the two edges one polarity of the storage node has no driver, and clock injection lifted it
  107 mV above VDD at tt (margin -46 mV at ff_cold). ckn now comes from the first inverter through a
  pass gate held on, so it crosses within 10 ps of ckb. The input inverter and every wide device were
  then removed, because the Miller kick of a fast edge into a lightly loaded node was the next
  limit. An attempt with 0.26 um channels in the forward inverters made it worse (-27 mV at ff_cold).
- Word latches open while W is low, which save four latches, captured every word, but at ss_cold the
  word settled 44 ps after W rose (49 ps at ss_hot). The logic takes the word on that edge, so the
  word register is made of flops again. The word now changes 161 to 377 ps after W at the `ckw` pin
  and holds for the rest of the period.
- The bench's operating point went through a failed gmin stepping on the latch loops before source
  stepping succeeded, which took two thirds of its time. The bench skips gmin stepping.

| Candidate | Devices | Bench result | Lane stretch, CPU s |
|---|---|---|---|
| TSPC flops (reference) | 96 | 5 wrong bits at ss_cold | 113 and 120 |
| keeper latches, word latches | 82 | 23 wrong bits | |
| clocked-inverter feedback, word latches | 106 | margin -95 mV | |
| pass-gate feedback, matched clocks, word latches | 108 | word settles 44 ps after W at ss_cold | 114 |
| pass-gate feedback, matched clocks, word flops | 140 | no error at seven corners | 134 and 147 |

The stretch figures come from two back-to-back series on 2026-12-20 on a shared machine, so compare
ratios. The installed cell costs 19 to 23% more than the TSPC cell, and the word flops account for
all of it. The same TSPC stretch took 75 s earlier that day on a quiet machine. The TSPC cell, run in
the same bench at ss_cold, read 5 of 96 bits wrong, every one a zero read as a one on a slice-0 bit,
which is the lane's failure. Slice 0's data changes 158 ps after the shift edge at the flop pins, the
least hold time of the four slices.

The bench results of the installed cell are below, from `signoff sim` at the four named corners and
from hand runs of the same deck at the crossed ones, all on 2026-12-20. Setup and hold are taken at the flop pins
against the shift clock, the word change against W at the flop pins, and the safe-area margin over
every device of the eight deserialisers.

| Corner | Errors | Bits | Setup, ps | Hold, ps | Word change after W, ps | Safe-area margin, mV | CPU, s |
|---|---|---|---|---|---|---|---|
| tt | 0 | 96 | 242 | 193 | 224 | 40.5 | 86 |
| ss_cold | 0 | 96 | 272 | 164 | 318 | 84.4 | 84 |
| ss_hot | 0 | 96 | 250 | 178 | 327 | 105.4 | 100 |
| ff_cold | 0 | 96 | 227 | 207 | 161 | 3.1 | 95 |
| ff, 105 C, 1.14 V | 0 | 96 | 229 | 194 | 200 | 128.3 | 93 |
| ff, 105 C, 1.26 V | 0 | 96 | 212 | 205 | 170 | 4.9 | 72 |
| ss, 0 C, 1.26 V | 0 | 96 | 249 | 187 | 248 | -36.0 | 109 |

The slow process at 0 C with the high supply is still open. There the higher thresholds let every
fast edge kick its neighbours longer before the driver takes over: the converter output swings from
-48 mV to 1.304 V, ckb overshoots by 55 mV and the feedback node of the first master by 83 mV. The
worst pair is the first master's input PMOS, between the converter output and ckb. The bench's
margins at ff_cold and at ff 105 C with 1.26 V are only 3 to 5 mV.

## Lane start

The first lane started from ngspice's transient operating point (`optran`) with the clocks held at
their time-zero levels. That run takes the `.ic` values only as its first point, starts every other
node and every device's internal nodes from zero, and then lets the circuit move for 8 ns. In a deck
of the bias and the front end alone, started at their own operating point, the `dc_dac` reference
gate rose from 0.918 V to 1.05 V during those 8 ns. Its 3.7 pF sits behind a 100 uA mirror, so the
gate needed about 20 ns to come back, and the Cherry-Hooper offset with it. With the clocks held the
integrating slice also ran down until its steering pair saturated, and at ff_cold the transient
operating point itself stopped with "timestep too small".

A plain operating point of the lane is no better start. It leaves slice 3 at 1.08 V with its
steering pair saturated, and no transient would leave that point. A test deck of the bias, the four
phase buffers and one slice pair stopped at its first time point on the phase buffer that drives the
steering pair, and ran once the slices were held at their reset, window and hold levels while the
operating point was solved.

The lane bench now finds the state of the running lane at time zero in four short runs before the
lane itself:
1. the operating point of the bias and the front end alone;
2. the operating point of the lane without its deserialisers, started from the first, with the slices
   held at the levels that the clocks give them at time zero (0 and 1 in reset, 3 half way through its
   window, 2 holding);
3. the eight deserialisers alone, driven at the converters' and the shift and word clocks' levels,
   through a 3 ns transient operating point;
4. 4.8 ns of the bias, phase buffers, transconductors, CMFB, slices, trims and slice latches on the
   running clocks, with the Cherry-Hooper outputs held, which brings the CMFB integrators to their
   working values and ends on a whole number of P periods.
The lane's transient then holds every node at these values while its operating point is solved, so
only the devices' internal nodes are found there. Newton iterations from internal nodes at zero ran
out of iterations on the whole lane, so the operating point goes straight to gmin stepping, which
converged at every corner that was run. The settling print gives each slow node's value at time zero
beside its working value.

At ss_hot the second step did not converge from the front end's operating point, neither by gmin
stepping nor by source stepping nor as a transient operating point. With the bias and front end held
at their own operating point it converged, but the 1 ps transient that follows, which is only there
to hold the slices, stopped at its first point on the DAC reference device. The operating point that
it wrote is used, and the bench notes the first attempt's failure in its log.

| Slow node | tt, at time zero | tt, working | ss_cold, at time zero | ss_cold, working |
|---|---|---|---|---|
| `dc_dac` reference gate | 0.917 V | 0.917 V | 0.986 V | 0.986 V |
| bias line | 0.889 V | 0.889 V | 0.932 V | 0.932 V |
| CMFB A integrator | 1.434 V | 1.403 V | 1.219 V | 1.426 V |
| CMFB B integrator | 1.516 V | 1.403 V | 1.568 V | 1.425 V |
| `dc_sense` filter, p and n | 1.475 and 1.476 V | 1.476 and 1.475 V | 1.310 and 1.293 V | 1.310 and 1.293 V |

These come from the lane bench runs of 20 December at tt (through `signoff sim`) and ss_cold (run
folder of its own), with the blocks installed at 10:38. The DAC reference, the bias line and the
`dc_sense` filter start within 1 mV of their working values. The CMFB integrators do not, because the
slices' run lasts only 4.8 ns and the CMFB loops settle more slowly than planned: at ss_cold the
error of integrator B fell with a time constant near 7.6 ns and that of A near 3.5 ns, so B came
within 10 mV only at 16.4 ns. The slices' common modes follow them, and they set `settle_ns` (9.0 ns
at tt, 16.4 ns at ss_cold). The Cherry-Hooper offset, averaged over one PRBS7 period, can show its
settling no earlier than 6.3 ns, half that period. The run therefore allows 18 ns for settling
ahead of its 508 compared bits. A longer run of the slices would start the integrators closer, at 50
CPU s for every 4.8 ns at tt and several times that at ff_cold.

## Where the lane's time goes

The lane deck was timed at tt over its held operating point and a 2 ns stretch of transient, once as
it stands and once with each group of instances left out of `rx_lane` (and its starting values
dropped). These runs were made on the blocks installed before the new `gm_stage`, `cmfb`, `rst_drv`
and static `deser4`, with the TSPC deserialiser, while other runs shared the machine, so take the
ratios rather than the seconds. The rows for `dc_sense` and the trims were run after the new `cmfb`
was installed, against starting values found for the old one, so they are not comparable.

| Left out | Operating point, CPU s | 2 ns of transient, CPU s | Time points | Newton iterations |
|---|---|---|---|---|
| nothing | 31.7 | 40.3 | 649 | 2440 |
| deserialisers | 18.1 | 17.8 | 649 | 2431 |
| front end | 28.6 | 40.2 | 646 | 2421 |
| transconductors, CMFB, slices, reset drivers | 30.9 | 43.8 | 635 | 2837 |
| slice latches | 28.6 | 37.8 | 651 | 2721 |
| demultiplexers and their clock buffers | 16.8 | 30.6 | 652 | 2401 |
| converters (`cml2cmos`) | 27.5 | 32.9 | 660 | 2763 |

The number of time points hardly moves, because the clock and data edges of the blocks that stay set
the step. The time goes into evaluating the devices at each point, and the deserialisers' PSP
transistors take more than half of it, the twenty demultiplexer latches a quarter and the eight
converters a sixth. The bipolar front end and slices cost little. Three option changes were timed on
the same stretch and none was kept:

| Change | Effect on the 2 ns stretch |
|---|---|
| largest step 10 ps instead of 5 ps | 15% fewer time points, 5% more iterations, no saving |
| `abstol=1e-9 vntol=1e-5` | 11% more iterations |
| `.options klu` | refused, because KLU cannot hold a node given by `.ic` that has no entry of its own in the matrix |
| `.options klu` with a 1e15 ohm resistor to ground on every node given by `.ic` or `.nodeset` (run of 2026-12-20 at tt) | accepted, but the held operating point was still in gmin stepping after 11 CPU minutes, against 3.4 for the operating point and the 2 ns stretch without KLU, so it was stopped |

The start costs about 30 CPU s for the held operating point (gmin stepping) and 1 to 7 CPU minutes for
the three helper decks, most of it in the slices' run, which is why that run was cut from 9.6 to
4.8 ns. With its 18 ns settling allowance a run is 754 bits long, against 898 bits with the former
30 ns allowance.

## Overload bench start

The overload bench runs the front end and the slices at 200 uA average and 400 uApp with HBT
self-heating on. Its first runs failed in four ways:
- With self-heating on, ngspice's transient operating point failed at ss_cold and ss_hot with "the
  temperature limiting function received NaN". The bench now runs its first 0.8 ns without
  self-heating and starts every thermal node at zero after it.
- With steps of up to 5 ps, a run with self-heating stopped at 66 ps on the tail of a slice latch
  with the same message. Steps of up to 2 ps run through, and the bench tries 1 and 0.5 ps before it
  gives up.
- After the transient operating point the DAC reference sat at 1.049 V instead of 0.917 V (tt). The
  bench takes the front end from its own operating point after the first 0.8 ns.
- Runs restarted from the node voltages where the run before had stopped did not take up where it
  ended. With the CMFB lines near their working value, the lines then swung by 0.5 V and more, which a
  single continuous run does not show. The lines now settle in the same transient that carries the
  measured bits.

With the dump pair in `gm_stage` and the cascoded mirror in `cmfb`, the CMFB lines take long to settle
at overload. At tt they rise from 0.84 V, overshoot to 1.65 V, fall to 0.48 V and reach 1.40 V only
after about 16 ns, with and without self-heating. During the overshoot the integrator nodes fall to
1.20 V, 1.3 V below VCC against the 0.7 V limit, and at ss_cold the lines drop to 0.22 V before they
recover. After settling the least node sits 0.50 V below VCC at tt. The bench therefore lets the lines
settle for 24 ns, until they move less than 2 mV a cycle, which costs about 220 CPU seconds a run
instead of the 2 minutes planned. The overshoot comes from the start, where the lines sit far below
their working value. With the 300 fF loop capacitor that followed, the tt run still overshoots (1.45 V,
then 0.74 V, with the nodes again 1.3 V below VCC) and settles at about 14 ns. The large-signal
recovery of the `cmfb` loop has not been looked at yet.

## HBT self-heating at overload

Every block file keeps `selft=0` on its npn13G2 devices, because long lane transients stall with the
thermal nodes in place (see "Transient stalls on HBT self-heating"). The lane, the block benches and
the first 0.8 ns of the overload bench run without self-heating. The overload bench turns it on in
its own copy of the netlist and reads each HBT's thermal node over the 32 measured bits. Where a node
has not yet reached its working value, the mean that its first-order network settles to is taken.
The runs below are `signoff sim signoff/lane.toml overload` on 2026-12-20 with the blocks in the work
tree at 10:58 (130 fF `cmfb` loop capacitor). Runs at tt and ss_cold with the 300 fF version
gave the same margins and rises.

| Corner | Largest rise, K | Hottest HBT | Least margin, mV | Device and limit |
|---|---|---|---|---|
| tt | 7.22 | `rst_drv` cascode (xrstb.xqcasc1) | 86.8 | `rst_drv` cascode xqcasc2, VCE |
| ss_cold | 6.89 | `rst_drv` cascode | 50.5 | `cml_latch` clock follower xqfkb (slice 2), VCE |
| ss_hot | 6.69 | `rst_drv` cascode | 106.8 | `rst_drv` cascode xqcasc2, VCE |
| ff_cold | 8.65 | dummy TIA cascode (xtiadummy.xq2) | 60.0 | `trim_dac` sign inverter PMOS, gate to source |
| ff, 105 C, ff_cold supplies | 8.91 | dummy TIA cascode | 18.0 | `rst_drv` follower sink xqfsink2, VCE |

A rise of 9 K lowers VBE by about 15 mV at constant current, which the lane's figures leave out. It
is largest in the TIA cascodes (1.5 mA at about 0.85 V in an Nx=2 device) and the `rst_drv` pair
cascodes (2.4 mA a unit emitter). With self-heating on, every device keeps its margin at overload
at the four locked corners and at the fast process at 105 C. The thinnest is the `rst_drv` follower
sink at ff and 105 C.

## DC sense at the slow corners

A short transient of two `dc_sense` comparators with their inputs 2 mV apart in either sign (about
0.6 uA at the input), clocked like W, decides correctly at tt, at ff_cold, at the fast crossings and
at ss with the fast resistor corner, but not at ss with the slow one. At ss_cold the decisions come
out the wrong way round, and at ss_hot and at ss, 0 C and the high supplies neither comparator
decides. The stage that fails is the StrongARM. The preamplifier's rhigh loads are at their high
corner there, and its outputs sit at 0.49 to 0.59 V against 0.47 V at tt, so the PMOS input pair,
whose tail sits near VDD, keeps only about 0.6 V of gate drive near its threshold. Its outputs reach
0.19 and 0.25 V at ss_cold and 0.47 and 0.54 V at ss_hot by the end of the 1.6 ns evaluation phase
and never regenerate, so the set-reset latch keeps the state it started with. This is not mended
yet. A lower preamplifier common mode or more current in the comparator would restore the gate drive.
In the same deck at 1.26 V (ff_cold, and ss at 0 C with the high supplies) the clock edge kicks the
drain of that input PMOS about 60 mV below ground while its body sits at VDD, which breaks the 1.32 V
rule by 2 to 3 mV.

## Lane start-up at the 65 ps skew

`benches/lane_bench.py --corner tt` at the lane bench's 65 ps skew, with the calibrated codes (DAC
75, slice trims 0, `dc_sense` trim [0, 10]), stopped before the transient in two runs on 2026-12-20.
Both operating-point decks of the lane bench's starting point failed gmin and source stepping and
then the transient operating point, with "timestep too small" at the initial time point on the
bias block's reference HBT (`xlane.xbias.xqref`). The same failure came with the default codes and
with the earlier `cmfb`, so neither the codes nor that block caused it. The two decks held the bias
lines at the values of the front end's own operating point, where the bias carries none of the
lane's mirrors. A third attempt now holds only the front end and leaves the bias free. In a hand
run of that deck at tt the transient operating point converged with no error, and the bias line
came to 0.8884 V against 0.8890 V in the front end's operating point. The start then went on
through the deserialiser and slice decks, but in the sign-off run of 1b1aa3e the whole lane's
transient stopped at its initial time point on the same reference device, with every node held at
the start's values, and at ss_cold (where the held start still converged) on a TIA input device.
The hand runs that passed at tt, ss_cold and ff_cold earlier the same day held the bias at the
front end's values with the earlier version of the start. Which change of the start made the
transient's first point fail is not found yet, and the lane rows at tt and ss_cold stand in
`signoff/pending`. A hand run of that tt deck with the bias nodes left out of the held values
stopped at the same initial time point on the same device, so the held bias values are not the
cause either. The cause was found later (note "Lane start: the front end solved in place").

## Reset driver cascode at 0 C and the high supply

The overload bench at ff MOS with the slow resistor and HBT corners, 0 C and the high supplies (a
crossed corner outside sign-off) found the pair cascode of a `rst_drv` at 1.502 V VCE. The peak sits
on the edge where the pair turns on. The cascode's emitter drops to 1.09 V as its current rises to
2.4 mA a unit emitter, while the reset line, held up by its gate load, is still at 2.59 V. The base
divider sets 0.757 VCC (1.988 V), so the high supply lifts the line more than the emitter, and the
slow HBTs at 0 C add VBE. The same device keeps 4.8 mV at ss, 0 C and the high supplies, and 86.8 mV
at tt. This is not mended yet.

## CMFB loop slow in the lane

In the lane runs of 2026-12-20 (`ss_cold` and `tt`) the CMFB lines settled with time constants of 3.5 to
7.6 ns, 20 to 45 MHz. The waveforms of the error amplifier show why. Over the settling at `ss_cold` the
sense node of loop A moved 28 mV and its reference node 20 mV, and in loop B both moved 19 mV together,
so the pair saw only a few millivolts of error. The reference node was fed from a divider of about
25 kohm. The base current of the reference device, and its collector-base capacitance to the line,
moved that node in the direction that cancels the error, which cut the amplifier's effective
transconductance and added a large apparent capacitance to the integrator. Loop B started with its
reference node 19 mV off along with its sense node, so it settled at the pace of the divider, which is
why it was slower than A.

A short bench in `build/cmfb` (both gm stages with their dump path, the ID array, reset drivers, clock
buffers, trims and slice latches, bias block, 50 ohm clock sources, data on the gm bases through 50 ohm)
confirmed the cause at `tt`. After a 150 mV step on the line the reference node first dropped 6 mV and
then crept back over 10 ns. Making the divider three times wider, so that the reference node sees
about 8 kohm, removed the slow tail and brought the recovery to 1/e down to 1.2 ns, too fast, so the
loop capacitor went from 130 to 300 fF. The divider now draws about 75 uA instead of 25 uA.

Step of 150 mV on both lines (A up, B down), recovery to within 10 mV of the settled level:

| Corner | Settling A, B (ns) | Recovery to 1/e | Overshoot | Window end below VCC |
|---|---|---|---|---|
| `tt` | 4.4, 4.4 | 2.16 ns (74 MHz) | 1.3% | 391 mV |
| `ss_cold` | 5.6, 5.2 | 2.52 ns (63 MHz) | 0.3% | 335 mV |
| `ss_hot` | 8.4, 7.6 | 3.18 to 3.22 ns (49 to 50 MHz) | 0% | 324 mV |
| `ff_cold` | 2.8, 2.4 | 1.56 to 1.64 ns (97 to 102 MHz) | 3.7% | 445 mV |

The window end is the lowest slice common mode of each cycle, averaged over 20 to 28 ns of the same
bench, so it is not the lane's figure. The old circuit gave 395 mV at `tt` in this bench. The line range
sweep (slice nodes from VCC to VCC - 0.8 V with the sinks as load) leaves a least margin of 114 mV
(the PMOS cascode at `ss_cold`). The spread from `ss_hot` to `ff_cold` is a factor of two, so the
capacitor alone cannot give margin at both ends of the 50 to 100 MHz range. A 500 ohm degeneration
of the pair with 160 fF gave 51 to 52 MHz at `ss_hot`, hardly better, and was not kept.

## Lane at the corners with the repaired blocks

The lane bench was run on 20 December with the blocks installed by 10:38 (the `gm_stage` with its
dump path, the cascoded `cmfb`, the 9.5 mA `rst_drv` and the static-flop `deser4`), at tt through
`signoff sim` and at ss_cold and ff_cold in run folders of their own. The runs at tt and ss_cold
allowed 7 ns for settling and the one at ff_cold 18 ns.

| Corner | Errors | Bits | Worst eye, mV | Energy, pJ/bit | Least SOA margin, mV | Settled, ns | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 0 | 522 | 294.3 | 16.81 | 41.0 (`deser4` first latch, input PMOS, drain to gate) | 9.0 | 1775 |
| ss_cold | 0 | 448 | 263.5 | 14.79 | 41.9 (demux latch clock follower, VCE) | 16.4 | 1895 |
| ff_cold | 0 | 645 | 353.6 | 18.61 | 2.7 (`dc_sense` comparator input PMOS, drain to bulk) | 6.3 | 2600 |

Every stage was also read at its own clock (slices at the end of the window, latches 150 ps later,
demux outputs 100 ps before and converters at the shift clock's rising edge), and no stage held an
error at any of these corners. The static deserialiser removed the slow-corner errors of the first
lane. At ss_cold only 448 bits were compared after settling, because the CMFB B integrator started
143 mV off and settled at 16.4 ns, and the run then allowed only 7 ns. The bench now allows 18 ns.

At ss_hot the held start stopped at its first time point on a Cherry-Hooper input device
(`xch.xq1n`), after the held operating point had converged by gmin stepping. The same deck started
from the transient operating point of the first lane instead ran to 3.495 ns and then stopped with
"timestep too small" on an input device of the P0 phase buffer (`xck0.xq2`), exactly at a corner of
the light's PWL ramp, which lies 4.2 ps from the nearest clock corner at the 65 ps skew. The cause
was not found, and ss_hot has no lane result with these blocks.

At the fast process at 105 C with 1.14 V and 2.375 V (`--corner ff_hot`, outside sign-off) the start
converged and the lane ran through its first nanosecond, which was as far as it was run. Its slices'
run needed the transient operating point as a fall-back. The slow process at 0 C is ss_cold above.

Every run cost 1775 to 2600 CPU s, above the 15 CPU minutes that the plan budgets and the 25 minutes
that it allows at most. The deserialisers, demultiplexers and converters take most of it (see the
section on where the lane's time goes).

## Lane and model at ss_hot

At ss_hot the transistor lane and the model's pulse transient both stop with "timestep too small"
on an input device of the Cherry-Hooper (`xch.xq1n` at the lane's first time point, `xch.xq1p` at
26.8 ns in the model's phase scan and at 6.4 ns in its pulses at the lane's 65 ps skew). Each stop
falls at the end of a 20 ps ramp of the light's PWL source, where ngspice takes a breakpoint. Before
the CMFB loop was made faster the model's phase scan ran through at ss_hot (margin 0.503 UI), so the
stop depends on where the ramp corners fall against the internal state, not on a stage that
loses bits. The lane and model rows at ss_hot have no result, and their pending rows say so. A
smoother light source in the benches is the next attempt. The sources without breakpoints (note
"Breakpoints of the bench sources") removed these stops.


## DC sense regeneration and clock kick

The waveforms of the crossed-corner backend deck (two `dc_sense` with inputs 2 mV apart in either
sign, clocked like W) show where the slow-corner decisions were lost. The preamplifier's rhigh loads
set its output common mode at 0.43 V at tt but 0.54 V at ss_cold, measured during reset. The
StrongARM pair was left with too little gate drive, and its outputs reached only 0.18 and 0.24 V by
the end of the evaluation phase. With rppd loads alone the outputs rose to 0.38 and 0.68 V at
ss_cold and still did not regenerate, because the 20 fF caps on `o1` and `o2` held both latch pairs
near threshold at 1.14 V for most of the phase.

The block now has these changes:
- The preamplifier loads are 20 kohm rppd, the material of the reference resistor, so the common
  mode moves with the rppd corner (about 10%) instead of the rhigh corner (about 25%). It sits at
  0.32 to 0.41 V across the locked and crossed corners.
- The output caps are about 9 fF and the input pair is 4 um wide, which brings the decision to
  1.06 ns after the clock edge at ss_hot, the slowest case, inside the 1.6 ns phase.
- An NMOS between `o1` and `o2`, on while ck is low, lifts the low output while the high one falls.
  Without it the reset edge kicked the low output 110 mV below ground once the caps were smaller.
- The input and latch PMOS have their body on the tail, in a well of their own. With the body at
  VDD the clock edge that starts evaluation kicks `x1` and `x2` 60 to 70 mV below ground, which put
  more than 1.32 V across drain and bulk at 1.26 V (-8 mV with the final sizes at ff_cold). On the
  tail the kick is 23 to 32 mV and those pairs keep more than 16 mV. The well is loaded by a 10 fF
  estimate (`cw_tail`).

The backend deck, run on 2026-12-20 between 15:12 and 15:16 with this block, decides 1/0 at tt,
ss_cold, ss_hot, ff_cold and the four crossed cases. The least `dc_sense` margin is 16.2 mV at ss, 0 C
and the high supplies (the clock inverter NMOS, drain to source, from the clock overshoot above VDD,
which was there before). A slow ramp of the input through zero at tt, ss_cold, ss_hot and ff_cold
flips both comparators within 0.15 mV of zero at the filter nodes in either direction. One
`dc_sense` at tt, in a run of the two comparators alone, draws 77 uA from VDD and 153 uA from VCC,
against 81 uA and 153 uA before.

## Breakpoints of the bench sources

The lane's twenty clock sources and its light were PULSE and PWL sources, and ngspice puts a
breakpoint at every corner of such a waveform. At each breakpoint the time step is cut to a tenth
and the integration order drops to one, and with four phases, four D clocks, the shift and word
clocks and the light, a corner falls every few picoseconds. A 2 ns stretch of the tt lane deck
(run by hand on 2026-12-20, same start, same options) took 646 time points and 57 CPU s of transient
with those sources, and 409 time points and 32 CPU s with behavioural sources `v=pwl(time, ...)`
through the same points, which set no breakpoints. The slice, latch and converter waveforms of the
two runs differ by at most 20 mV, on edges only, and the Cherry-Hooper outputs by under 1 mV. The
stops at ss_hot ("timestep too small" on a Cherry-Hooper device at a light corner) came at such
breakpoints. The lane bench and the model's pulse decks now take their sources from
`model/sources.py`.

## pwl() past its last point

The first model runs with behavioural sources failed their baseline check at every corner (slice
0 moved by 46 to 96 mV). The Cherry-Hooper output after the last light pulse settled 23 mV below its
level before the first pulse. The light had gone on falling, because ngspice extrapolates `pwl()` in a
behavioural source along its last segment, where a PWL source holds its last value. Every source now
ends with a point far beyond the run at its last level.

## Offset bench: where an ss_hot sample spends its CPU

An ss_hot sample of the offset bench (sample 8 at 20 uA, run by hand on 2026-12-20 with each
analysis timed from the ngspice process) took 327.5 CPU s: 35 operating points 249 s (6 to 13 s
each, all by gmin stepping), three AC analyses 17.5 s and the ramp 57.7 s, of which about 12 s is
its own operating point and the rest 8.2 ns of transient at the 3 ps maximum step. The plan allows
90 s, and the bench still does not meet it at ss_hot. The following was tried on that sample and
kept out of the bench.

| Tried | Result at ss_hot, sample 8 |
|---|---|
| DC sweep of the light from a converged point, 21 steps of 0.1 uA | no new stepping, so continuation holds for light |
| DC sweep of the clock levels from one UI to the next in 20 steps | falls back to gmin stepping again and again, because the latches that stop tracking meet a fork |
| One DC sweep through every point a sample needs (36 points, 150 steps with lead-in steps, each UI change made with every held pair unbalanced by 100 mV) | 190.7 CPU s with 12 fallbacks to gmin stepping, against about 180 s for the same points one by one |
| Source stepping with 20 fixed steps, or spice3 gmin stepping with 10 steps | both fail on the bias reference (`xbias.xqref`), and so does the transient operating point that follows |
| Clock sources without breakpoints in the ramp | 2753 time points and 49.4 CPU s against 3218 and 47.2 s, because the 3 ps maximum step sets the time points |
| Ramp with a 6 ps or 10 ps maximum step | 41.6 CPU s at 6 ps, and 10 ps stops with "timestep too small" on `xbias.xqref` at 2.16 ns |

At ss_cold the same kind of sweeps fell back to source stepping three or four times in every sweep
of 7 to 21 steps, even for light steps of 0.1 uA, while one operating point costs 0.6 to 1.1 CPU s
there. The operating points at ss_hot can only get cheaper with a start that the bias reference
accepts without gmin stepping, and the ramps only with fewer time points. With one ramp an ss_cold
sample cost 65 to 109 CPU s (16 runs on 2026-12-20). The second ramp of the search on the running
slice (see the next note) adds about 80 s at ss_cold and 45 to 90 s at ss_hot.

## Offset bench: ss_hot samples 6 and 8

Sample 6 at 20 uA failed its ramp because the ramp did not reach slice 1. Its latch tracks with an
offset of +12.7 mV, but in the ramp it still decided zero at +18.5 mV of node difference and decided
one at +23.8 mV, about 25 uA of light against the 20.6 uA that the replay predicted. Every latch
decides at another node difference than its tracking offset (sample 8: -1.6, +9.6, +16.2 and -5.1
mV against -5.6, +1.0, +10.5 and -5.0 mV). The first ramp now reaches 9 uA either side of the
prediction, and where the tracking offset lies outside the node differences between which both
legs' decisions change, each crossing is placed in the middle of that range instead. On a synthetic
ramp in the tests this puts the threshold 0.03 and 0.17 uA from the true crossing, against 0.30
and 0.50 uA before.

Sample 8 at 20 uA missed because of slice 3, whose latch decides at its tracking offset, so the
error lies before the latch. A ramp of the same sample with every trim at zero (run by hand) put
slices 0 to 2 between 0.6 and 1.3 uA above the operating-point prediction and slice 3 4.5 uA below
it (-14.8 against -10.3 uA). In that ramp slice 3 starts its windows no further from zero than the
other slices, and the error builds up during the window: the difference integrated over one window
of slice 3 passes zero at 6.8 uA of light, against 12.4 and 12.6 uA for slices 0 and 1. The steered
current of `gm_stage` b into slice 3 thus carries a differential charge that an operating point with
the clocks held cannot show.

The calibration in the lane decides on the running slice and trims such an offset out, but the
bench replayed the search on the operating points alone, so its codes were off by up to 5 steps.
The bench now takes the shift of each slice from the first ramp, replays the slice searches once
more on the operating-point steps moved by that shift, and runs a second ramp (5 uA either side)
whenever a code moves. The figure comes from the last ramp. Hand runs at ss_hot, 20 uA, on
2026-12-20:

| Sample | Codes moved | First ramp, worst | Second ramp, worst | Expected against found | CPU |
|---|---|---|---|---|---|
| 6 | slices 0 to 3 (4 to 7, 2 to 8, 3 to 1, sign of 0) | 6.32 uA, slice 1 | 1.57 uA | within 0.63 uA | 652 s |
| 8 | slices 0 to 3 (12 to 11, 10 to 8, 10 to 8, 11 to 16) | 3.84 uA, slice 3 | 1.79 uA | within 1.41 uA | 346 s |

The second ramp costs 45 to 90 CPU s at ss_hot. At ss_cold (8 samples at 20 and at 200 uA, run on
2026-12-20) the worst figure went from 3.98 and 4.09 uA with one ramp to 2.36 and 2.60 uA, both
times from sample 6. The first ramp places a threshold only to about 1 uA, because its decisions lie
2 uA apart and the latch does not decide at the same node difference in both ramps, so where the
shift is small a moved code can also land further off (sample 1 at 20 uA: 1.35 uA with one ramp,
1.89 uA after the second search). In 7 of the 16 runs the figure grew, by 0.08 to 0.53 uA.

## DC sense latch kick at ff_cold

The first lane run at ff_cold with the repaired `dc_sense` (lane bench through `signoff sim`,
2026-12-20, 16:04) gave a safe-area margin of -140.3 mV on the set-reset latch's keeper PMOS
(`xsense.xmka`, gate to source). The latch started the run holding a one and flipped at its first
decision, 1.7 ns in. The waveform of `qb` shows the stage. As `xmsr` pulled `qa` down, `qb`, held
low by its keeper inverter, was kicked to -0.20 V through that inverter's gate capacitance, so the
keeper PMOS with its gate on `qb` saw 1.46 V. In the DC loop the latch flips whenever the error
changes sign, so this is a working event and not an artefact of the start. Rerunning the first 3 ns
of the same deck, a 9 fF capacitor on each latch node left -0.10 V, a 20 fF capacitor -0.06 V, and
20 fF with the set and reset NMOS halved to 0.5 um -0.045 V, which the block now uses (15 mV of
margin at 1.26 V). The backend deck of the crossed-corner runs decides correctly with it at every
locked and crossed case.

## Offset bench: an operating point of the DAC search at ss_cold

In the sign-off run of 4d829e3 one of the 32 offset samples (ss_cold, 20 uA, sample 8) stopped
at DAC code 22 of its `dc_sense` search. Source stepping failed there, and so did ngspice's
transient operating point that follows it. Every other operating point of that sample and of the
other samples converged, and the same sample had converged with the earlier `dc_sense` latch. The
bench now retries a failed operating point once with gmin stepping at the corners that use source
stepping. A hand run of that sample on 2026-12-20 took the retry at DAC code 22 and gave 2.36 uA
after trim, at 382 CPU s.

## ID array layout

The drawn `id_array` is one row of ten `cap_cmim` plates (8.9 x 8.9 um) on a 10.6 um pitch: the
eight integrators and a dummy at each end, whose top plate is tied to VCC so that LVS drops it.
Each integrator sits in a half slice with its reset PMOS below it, and every half slice is the same
cell (`id_half`). The halves are mirrored in pairs so that the two nodes of a slice lie side by side
around the slice's reset line, and slice 1 and slice 3 are mirror images of slices 0 and 2. From
left to right the plates are dummy, s0p, s0n, s1n, s1p, s2p, s2n, s3n, s3p and dummy.

| Net | Drawn as |
|---|---|
| sNp, sNn | Metal2 drain bar across the PMOS, a Metal2 to Metal4 column, a Metal5 island and a TopVia1 into a TopMetal1 tab on the top plate |
| rstN | poly strap over the eight gates, Metal1 to the slice centre, then a 1 um Metal3 line to the bottom edge |
| vcc | Metal5 sheet under every plate, a Metal5 column at each half slice's outer edge, and a 1.5 um Metal1 rail over the ntap1 strip, which ties the PMOS sources and wells |

You draw it with `make gds`, which writes `build/gds/id_array.gds`, and `make id-array-plot` renders
`doc/id_array_layout.png`. The PMOS has its drain on the four inner diffusion strips and its source
on the five outer ones, so the integrator node carries the smaller junction. The schematic gives
the drawn junctions (ad = 4.18 um2, as = 5.005 um2, pd = 25.04 um, ps = 31.14 um), which are also
the kit's defaults for eight fingers. The perimeters it held before (14.04 and 17.46 um) left out
the gate edges that Magic and the kit model count. LVS did not report them, because junction values
are not compared.

`signoff run signoff/id_array.toml --only drc,lvs,pex` on 2026-12-20 gave no DRC violation, an LVS
match of 16 devices and 13 ports, and an area of 106.0 x 16.76 um (1776.6 um2). `signoff extract`
of the same layout gave this wiring capacitance on each port.

| Slice | sNp (fF) | sNn (fF) | rstN (fF) | sN to the next slice (fF) |
|---|---|---|---|---|
| 0 | 7.88 | 7.84 | 4.70 | 0.89 (s0n to s1n) |
| 1 | 7.84 | 7.84 | 4.70 | 0.89 (s1p to s2p) |
| 2 | 7.84 | 7.84 | 4.70 | 0.89 (s2n to s3n) |
| 3 | 7.88 | 7.84 | 4.70 | none |

Of each node's total, 0.68 fF couples to the other node of its slice and 0.43 fF to its reset line.
The end plates s0p and s3p face a dummy, so their 0.89 fF goes to VCC instead of to the next slice,
which is why they read 0.04 fF higher. The coupling to the next slice is about 0.7% of a node's
128 fF. A VCC TopMetal1 shield between the plates would remove it, at about 3.1 um of width for each
slice boundary.

### TopMetal1 tab open on a plate that is not a whole number of via pitches

The first layout fault drew one plate 8.6 um long, and LVS reported an open top plate on s2n rather
than the size. The `cmim` PCell draws its TopMetal1 only over its Vmim array, which fills 8.9 um to
within 0.04 um of the edge but leaves 0.52 um clear on an 8.6 um side. The tab overlapped the plate
by 0.46 um and so missed it. The tab now runs 1.5 um into the plate, and the same fault is reported
as a size mismatch (area 76.54 against 79.21 um2 on `xc2n`).

## Start of the lane on the extracted array

With the extracted `id_array` in place, the slices' start run of the lane at ss_hot stopped at its
transient operating point ("timestep too small" on a `gm_stage` steering HBT), and the lane fell
back to held slice levels. Magic's netlist ties its substrate node to ground through 1 mohm, and
the start run had taken that node's voltage from the operating-point deck as one more `.ic`. The
`.ic` fought the tie. Without it the same deck, run by hand on 2026-12-20, came through in 207 CPU
s. The lane and overload benches now leave such nodes out of their `.ic` and `.nodeset` lines.

## Offset ramp: a window at the threshold

With the extracted array the fixed-seed mismatch draws changed, because the array now holds 64
single-finger reset transistors instead of eight. In the sign-off run of 66756d9, ss_hot sample 1 at
200 uA failed its confirming ramp: on the falling leg, slice 2's latch output was only 22 mV when
its decision was read 100 ps after the window closed. That window's node difference was -2.33 mV,
between a window at +10.26 mV that decided one and a window at -15.67 mV that decided zero, so the
latch had sampled almost exactly at its threshold and was still regenerating. The bench now leaves
such a window out of the threshold fit and says so in its log, but only where its two neighbours on
the same leg decided opposite ways. A small latch output anywhere else still fails the sample.

## Array bench without its loads

The first `array` bench drove the integrators alone, with the reset from the lane's clock buffers and
reset drivers. `signoff run signoff/id_array.toml` refused it, because the deck never used `{vdd}`
while the corners set it, and the locked row gives no reason for a deck without that supply. The
bench now loads each slice as the lane does, with its trim DAC at code 0 (whose code switches run on
VDD) and its latch with one demultiplexer input on each output. The loads lowered the integrated
voltage at tt from 196 to 179 mV on the extracted array, and the spread stayed under 0.6% at every
corner.

## Offset bench: why plain Newton fails at ss_hot

Newton from ngspice's default start (junctions at their critical voltage, every other node at zero)
fails at 105 C on the npn13G2 devices of the mismatch library. A single diode-connected npn13G2 of
`hbt_wcs_mismatch` at 105 C, fed by an ideal 100 uA, gave NaN after the first iteration at seed 1,
stopped at -0.62 V at seed 3, which is no point of the device's curve, and converged to 0.725 V at
seed 2. The device without mismatch converged at every area tried, and the mismatch device converged
at 0, 27 and 80 C. A DC sweep of its voltage is monotonic, so the NaN and the false convergence come
from the Newton iterates, not from the curve. On the whole deck ngspice names `xbias.xqref` only
because it is the first npn13G2 that it checks. A reference from a voltage source through 10 kohm or
100 kohm (the same 100.8 uA at the solved node) did not let source stepping converge at ss_hot either
(NaN on the CMFB mirrors), so the bench keeps its reference. An `itl1` of 30 or 50 left gmin stepping
at the same 2035 iterations, and spice3 gmin stepping with 20 or 40 steps failed. These runs were made
by hand on 2026-12-21 (ss_hot, sample 1, schematic array).

Every `op`, `ac`, `tran` and the first point of every `dc` command solves from scratch, and a point of
the offset deck costs 2000 to 4500 Newton iterations by gmin stepping at ss_hot (about 6 ms each, 4461
equations), against 2 to 8 for a later point of a DC sweep. So the bench now needs fewer analyses.

## Offset bench: points reached by DC sweeps

At the gmin-stepping corners (above 60 C) the points that share a UI are reached by one DC sweep, whose
later points ngspice solves by continuation. Lines in the deck follow a table of the swept voltage, so
one sweep moves several sources: the light and the held p nodes (dark, then lit with the latch probe),
the held nodes of the reset switches 1 mV apart in UI 1 and UI 3, the 14 codes of the trim steps, the
DAC codes of the search (first guess and 12 codes either side), the light of each `dc_sense` pass, and
the first two CMFB line levels of each pair. The reset switches' conductance now comes from those held
nodes instead of two AC analyses at 1 MHz (at ss_cold sample 1 the two agree within 1e-5, 162.2367
against 162.2371 ohm on slice 0). The node capacitance still comes from one AC analysis at 1 GHz.

Hand runs on 2026-12-21 (schematic array, machine shared with other runs, old bench at 1e854ce):

| Corner, iavg, sample | `trimmed_ua` old, new | `untrimmed_ua` old, new | CPU s old, new | Newton iterations old, new |
|---|---|---|---|---|
| ss_hot, 20 uA, 1 | 1.416, 1.416 | 10, 10 | 718, 356 (side by side) | 130151, 59477 |
| ss_hot, 20 uA, 6 | 1.565, 1.565 | 3.638, 3.637 | 765, 509 | not counted, 90257 |
| ss_hot, 200 uA, 1 | 1.929, 1.929 | 10, 10 | 806, 396 | not counted, 61015 |
| ss_cold, 20 uA, 1 | 1.093, 1.093 | 8.321, 8.321 | 287, 272 | not counted, 42219 |
| ss_cold, 200 uA, 2 | 2.563, 2.563 | 3.359, 3.358 | 298, 291 | 43300, 43257 |

At ss_hot sample 1 the operating points went from 38 analyses (103261 iterations, 515 CPU s) to 13
(32808 iterations, 191 CPU s). At ss_cold a DC sweep falls back to source stepping at almost every
point, even for 0.5 uA of light (also with `itl2=500`, `rshunt=1e8`, `gmin=1e-10`, gmin stepping or
KLU), so there every point is still its own operating point (288 to 1148 iterations, 1.6 to 9 CPU s)
and nothing got cheaper. The two ramps (8.2 ns each at a 3 ps maximum step, about 13400 iterations with
their own operating point) now take half of an ss_hot sample and 60% of an ss_cold one, so the plan's
1.5 CPU minutes a sample is not reached.

Tried on ss_hot sample 1 and not kept:

| Tried | Result |
|---|---|
| One long-step transient (1 ms steps), stopped, sources altered, resumed | equal to `op` within 1e-11 A and 1e-9 V, 28 to 37 iterations a point, for light, held-node and CMFB-line changes |
| The same for a code line from 0.1 to 1.14 V, light from 0 to 250 uA, or a UI change | "timestep too small" down to 1.25e-15 s, also with a 100 ns ramp, 1 kohm and 1 pF on the code lines, `itl4=300` or `gmin=1e-9` |
| A DC sweep of a dummy source stopped after each point and resumed | 3 iterations a point, but 0.55 CPU s a point, because ngspice repeats every device's temperature set-up on each resume |
| KLU for the ramp (ss_cold sample 1) | the same values, 69.1 against 70.3 CPU s, because device loading takes three quarters of the time |
| Ramps at a 5 ps maximum step instead of 3 ps (the five samples above) | 9 to 15% less CPU a sample, but `trimmed_ua` moved by up to 0.72 uA (ss_hot sample 1 at 200 uA, 1.929 to 1.206 uA; ss_cold sample 1 at 20 uA, 1.093 to 1.657 uA) |

At ss_cold even a DC sweep of identical points (light steps of 2 pA) fell back to source stepping at
half of its points (hand runs of the offset deck, sample 1, 2026-12-21). Without the two `cmfb` blocks
such a sweep needed no fallback. With the light stepped by 0.25 uA, every variant of `cmfb` that was
tried still fell back at 2 to 4 of 16 points (as drawn, its sense cascode shorted, or 100 kohm or 10
Mohm from that cascode's emitter to VSS). With the line held, the sense device of the error amplifier
carries only 0.9 to 3 uA at ss_cold, but no variant showed that this is the cause, which is not found.

## Overload bench: held start in one session

The overload bench cost 383 to 446 CPU s a corner, and 1060 at ff_cold with its 105 C repeat (hand
runs of 1e854ce on 2026-12-21). Ten DAC-code operating points from scratch took 7 to 28 s, the start
and heat runs 37 to 168 s (at ff_cold the start's transient operating point failed at both
temperatures and gmin stepping from scratch followed), and the 24 ns settling with the measured bits
300 to 390 s, with the time step at its 2 ps limit at 97% of the points.

Each temperature now runs in one ngspice session whose transient is stopped, altered and resumed:
1. The DAC code search reaches each code by continuation in a long-step transient. Each code bit
   reaches its gates through 1 kohm and 1 nF, because with bits switched at once the step to code 192
   stopped with "timestep too small" at tt and ss_hot however short the step.
2. The bench deck (KLU, which halved its gmin-stepped operating point) holds both CMFB lines at 1.35 V
   and all 214 HBT thermal nodes through 1 ohm switches for the operating point and three cycles.
3. After the lines are released, each thermal hold is moved by rth times the mean power of its device
   over the warm-up light's two-cycle period, read from 50 ps after each move, until no node would
   move more than 0.1 K, and then released. A one-cycle mean left the data-dependent devices 1.9 K off,
   and a read straight after a move saw the hold's charging current as 197 K.
4. The lines settle until each has moved less than 2 mV in each of two consecutive cycles (at most 60
   cycles), and a time shift of the light source then brings the lead and the 32 measured bits.

When a stopped transient meets its stop time, ngspice 45 can still print "doAnalyses: Too many
iterations without convergence" for a Newton failure that a shorter step recovered from. The bench
leaves such lines alone only after a met stop (never "timestep too small") and checks instead that
every stop time was reached.

| Corner | CPU s before, after | `soa_margin_mv` before, after | `heating_k` before, after |
|---|---|---|---|
| tt | 446, 128 | 93.5, 93.3 | 7.13, 7.47 |
| ss_cold | 383, 139 | 50.4, 50.3 | 6.81, 7.15 |
| ss_hot | 424, 106 | 113.7, 114.0 | 6.61, 6.86 |
| ff_cold, 0 C and 105 C | 1060, 240 | 17.7, 17.6 | 8.91, 8.91 |

These are hand runs on the schematic array on 2026-12-21. Through `signoff sim` on the extracted array
the bench gave 114.8 mV in 132 CPU s at ss_hot and 17.56 mV in 254 CPU s at ff_cold. The margins hit
the same devices, and the DAC codes are unchanged. The rise is 0.25 to 0.35 K higher at the `rst_drv`
cascodes, because the old bench started its settling with the thermal nodes 3 to 4 K short of their
working values and they had not reached them by the measured bits. A 3 ps step limit cut the ff_cold run
from 252 to 197 CPU s but moved its margin to 17.2 mV, so the limit stays at 2 ps.

## Lane start at ss_hot without a held operating point

The held operating point of the lane cost far more than the 30 CPU s noted earlier. At tt (run of
2026-12-21, schematic array) its 93 gmin-stepping iterations took 3.4 CPU s each, almost all in device
loading, because ngspice holds an `.ic` node by clearing its matrix row and searches the row of every
held node (about 2600 of them) at every iteration. The start cost 674 CPU s in all at tt: 2.5 s for the
front-end deck, 214.5 s for the deck without the deserialisers, 16.3 s for the deserialisers, 113 s for
the 4.8 ns slices' run and 327 s for the held operating point. At ss_hot the deck without the
deserialisers failed after 647 CPU s, and the held operating point costs about 10 CPU minutes in CI.

Above 60 C the lane now starts from one helper deck (bias, front end with its DAC references,
`dc_sense` and the word clock that `dc_sense` runs on) and then runs the whole lane's transient
operating point (`optran`, 100 ps steps over 20 ns, else 40 ps over 8 ns) with the clocks and light at
their time-zero levels. The slices, the CMFB integrators, `iref`, the DAC reference gates and the
`dc_sense` filter are pinned by current sources of 1 kS that fade with a 5 ps time constant and are cut
at 200 ps, so they carry no current once the run has started. The slices and integrators are pinned at
the levels of the model's pulse run at the same corner, which `lane_bench.py` passes on. Pins instead of
`.ic` leave the matrix to KLU, which the hot start uses (18% less on the operating point and 25% less on
300 ps of transient at tt). 10 ps steps over 2 ns also converged, but left the reset drivers' tail
mirror unsettled, so the reset lines started 0.7 V high and the slices fell to VCC - 1.1 V before their
first reset.

The same start was tried below 60 C and not kept. At tt the DAC references started 19.4 mV low,
because the bias line with the clocks frozen sits 6.5 mV below its running level, and only 446 bits
were compared. At ff_cold the open bit-7 switch node of `dc_dac` started at 1.97 V instead of 0.72 V,
which gave -651.3 mV of safe-area margin over the whole run. Pinning those nodes made the operating
point stop with "timestep too small". A supply ramp in a long-step transient stopped in `clk2cmos` at
29% and 58% of the supplies.

| ss_hot | Before (1e854ce) | After (`signoff sim signoff/lane.toml lane --corner ss_hot`, 2026-12-21) |
|---|---|---|
| start, CPU s | about 600 in CI | 57 (helper deck 7.3, operating point 41.2 in 1486 iterations) |
| `lane.py`, CPU s | 3233 run alone | 1678 with seven other runs on the machine |
| bench `cpu_s` | 61 minutes in CI | 2063 |
| errors, bits compared | 0, 560 | 0, 584 |
| eye, SOA margin, eye error | 169.2 mV, 100.6 mV, 0.43% at most | 167.0 mV, 98.8 mV, 0.88% |
| CMFB integrators settled | 8.4 ns | 12.4 ns |

Every stage sampled at its own clock held no error in that run (slices and latches 0 of 146 each,
demultiplexers and converters 0 of 73 each). The CMFB integrators settle later than before, so review
row D4 is still open. The model's pulse run finds their level with the trims at code 0 (1.329 and 1.341
V), while the calibrated trims of 8 steps put the working level at 1.225 V, and the integrators also dip
to 1.17 V in the first 4 ns while the reset drivers' low level settles. The hot corners therefore allow
18 ns of settling (754 bits run). Starting the integrators at their working level needs that level with
the calibrated trims, for example from a short pulse run on the lane's codes after the calibration.

## Lane start at tt and ss_cold with pins instead of .ic

At tt and ss_cold the lane keeps its helper decks and their values, but every node that the held start
set by `.ic` (slices, CMFB integrators, `dc_sense` filter, CMOS back end, DAC references and the supply
charge nodes) is now held by the same fading current-source pins as the hot start, in the `operating`
helper deck and in the whole lane's held operating point, which then runs with KLU. The bias and front
end stay free with their `.nodeset` values. With pins the held operating point needs about 1600
gmin-stepping iterations instead of 93, but each takes 30 ms instead of 2.2 to 3.4 s.

| Corner, run of 2026-12-21 (extracted array, calibrated codes) | Before | After |
|---|---|---|
| tt, `operating` deck, CPU s | 214.5 | 34.2 |
| tt, held operating point, CPU s | 206.5 in 93 iterations | 52.5 in 1562 iterations |
| tt, whole start, CPU s | 550 to 670 | 208 |
| ss_cold, held operating point, CPU s | 263.2 in 98 iterations | 50.3 in 1598 iterations |
| tt: errors, bits, eye, energy, SOA margin, settled | 0, 623, 292.2 mV, 16.81 pJ/bit, 41.1 mV, 2.1 ns | 0, 605, 292.2 mV, 16.81 pJ/bit, 39.5 mV, 3.9 ns |
| ss_cold: errors, bits, eye, SOA margin, settled | 0, 616, 262.7 mV, 34.4 mV, 2.8 ns | 0, 605, 264.1 mV, 40.0 mV, 3.9 ns |

"Before" for the whole figures is the sign-off of 3172dad. The whole runs took 2158 and 2306 CPU s in
`lane.py` with three lanes and other runs on the machine, so the 440 CPU s that the start saves at tt
hardly show against the load. The 5 ps fade still holds the slices for about 60 ps after time zero,
where `.ic` releases them at once. At 20 ps the slices differed from the `.ic` start by up to 125 mV,
demultiplexer 1 started in its other state, and CMFB B settled within 10 mV at 3.9 ns instead of 2.1
ns, which left 605 bits compared. Pins cut at time zero reproduced the `.ic` start within 0.74 mV at
every saved node over the first 300 ps at tt, but no whole run was made with them.

ff_cold keeps the `.ic` start. In a whole run with pins its SOA margin over the compared window fell
from 9.1 to 4.5 mV, at the deserialiser's first latch (`xlane.xdeser00.xq0.xmbn`, drain to source),
with every other row met. No whole ff_cold run of the `.ic` start was made on today's netlists, so it
is not shown that the pins caused the drop. Its `slices` helper deck takes 369 CPU s, four times the
time points of tt, and is now the largest part of that corner's start.

## Model bench run time

The model bench cost 570 to 644 CPU s a corner in the sign-off of cbb72a9, against 480 s (8 CPU minutes)
in the plan. A hand run of the unchanged bench at tt (`signoff sim`, 2026-12-21 08:54, two to six other
runs on the machine) took 575.9 CPU s, with the same figures as the sign-off. Of these, the pulse run
took 516 s, the noise run 67 s, the front-end prelude 1 s and the Python model 5.5 s.

Inside the pulse run, the transient's operating point took 66 s. It went through dynamic gmin stepping,
which failed, and then true gmin stepping. The transient took 450 s for 76 ns. A 12 ns stretch of the same
deck, timed with `rusage all`, showed why. The step stays at its 5 ps maximum (2410 time points in
12 ns, one rejected), each point needs 4.1 Newton iterations, and device loading takes 80% of the
time (the factor and solve take the rest). In the noise run, the `op` and each of the three `.noise` and
the `.ac` analysis solve their own operating point from scratch by the same stepping, about 1960
iterations and 13 s each at tt.

The bench now runs as follows:
- The four pulses of a skew follow each other by their cursor span (13 UI), and each skew's group starts
  17 UI after the last one, which leaves one quiet window a slice between groups for the baseline. The
  pulse train is 55.6 ns long instead of 67.6 ns, and the run 62.0 ns instead of 76.0 ns.
- The pulse run solves its operating point on the whole deck, without the front-end prelude and its `.ic`
  lines. The prelude's values held the bias and the front end away from their loaded solution while the
  rest was solved, and the stepping took three times as long that way (63 s against 20 s at tt on KLU,
  each run beside another). The two starting points differ by at most 5.5 mV, on a CMFB line. The lane
  bench's own pulse run (`model/lane.py`) keeps the prelude, KLU off and its 17 UI spacing.
- Both CMFB integrators start at 1.35 V, near their working level of 1.33 to 1.39 V at the four
  corners. The operating point with the clocks standing still had left them at 0.95 and 1.74 V (tt) and
  0.69 and 1.68 V (ss_hot), and at ss_hot they took about 20 ns to settle. The first pulse now comes at bit
  40 instead of 60, and the baseline drifts less (at most 0.8 mV over the run at ss_hot, against 1.6 mV).
- The pulse run uses KLU. On the 12 ns stretch this made no change to the time points or iterations and
  cut the transient by 9% and the operating point by a quarter. A run that fails under KLU is repeated
  on SPARSE 1.3, and the failed log is kept as `pulse_klu.log`. The noise deck stays on SPARSE 1.3,
  because KLU breaks `.noise`.
- The noise deck no longer runs a separate `op`, whose `operating.txt` nothing read.
- The model's BER search finds each slice's worst PRBS7 levels once a skew at 50 uA and scales them with
  the current, which gives the same levels. This took the Python model from 5.5 to about 1 CPU s.
- The bench prints the CPU seconds of its pulse run and noise run, and the pulse deck prints ngspice's
  iteration and time-point counts (`acct`).

| Corner | CPU s, sign-off of cbb72a9 | CPU s, now | Pulse run, now | Noise run, now |
|---|---|---|---|---|
| tt | 572.4 | 401.1 | 346 | 54 |
| ss_cold | 569.6 | 435.8 | 379 | 56 |
| ss_hot | 643.9 | 399.5 | 339 | 60 |
| ff_cold | 622.8 | 420.0 | 376 | 43 |

In these runs the pulse deck's operating point took 1190 to 2800 Newton iterations (10 to 24 s of
ngspice's time) and its transient 12415 to 12459 time points at 4.0 to 4.7 iterations each.

The runs "now" are `signoff sim signoff/lane.toml model --corner C` on the tree of 8784e72 with these
changes, made on 2026-12-21 between 09:46 and 10:05 UTC while seven to eight other runs shared the 8
cores (load average 7 to 8), so they are comparable to the sign-off's eight runs on eight cores.

| Figure | tt before / now | ss_cold before / now | ss_hot before / now | ff_cold before / now |
|---|---|---|---|---|
| ber_log10 | -76.67 / -76.69 | -68.92 / -69.08 | -48.13 / -48.13 | -99.77 / -99.75 |
| margin_ui | 0.5935 / 0.5934 | 0.5738 / 0.5739 | 0.5085 / 0.5085 | 0.6229 / 0.6237 |
| sensitivity_dbm | -12.67 / -12.67 | -12.43 / -12.43 | -11.77 / -11.77 | -13.16 / -13.16 |
| eye_mv | 293.0 / 293.0 | 270.5 / 270.8 | 187.6 / 187.6 | 360.3 / 360.2 |
| best_skew_ps | 66 / 66 | 72 / 72 | 79 / 79 | 59 / 59 |
| noise_ua | 1.105 / 1.105 | 1.050 / 1.049 | 1.225 / 1.224 | 1.030 / 1.029 |
| noise_mv | 9.062 / 9.062 | 8.750 / 8.750 | 7.283 / 7.283 | 9.796 / 9.796 |

The 520 points of each pulse response (4 slices, 130 delays) agree with the sign-off's within
0.6 mV, 0.03 to 0.07 mV rms. The largest changes are 0.3 mV on the main cursors at ss_cold (of about
340 mV) and 0.5 mV at the 105 to 125 ps skews at ff_cold (of 316 mV), well inside the 5 ps step's own
error below. At ss_cold this moves the eye by 0.3 mV and ber_log10 by 0.16. The printed cursors at
the best skew agree within 0.3 mV at every corner, and the DC gains within 0.01 mV/uA.

### Time step of the pulse run

The pulse run's step is held at 5 ps by the `.tran 5p` step, which ngspice also takes as the maximum
step. The window-end samples are sensitive to it. On the 12 ns stretch at tt, a 2.5 ps maximum step moved
the main cursor at the 35 ps skew by 5.9 mV (2% of 288 mV) and the other cursors by under 1 mV, and
shifted every window's level by 2.5 mV, which the baseline takes out. On the steep side of the pulse
response, 5.9 mV is about 1 ps of skew. The bench keeps the 5 ps step, so its figures stay as they were
signed off, and every later change to the step must be judged against this error.

### What did not help

These were tried at tt on the pulse and noise decks by hand (2026-12-21), and kept out of the bench:
- A 10 ps maximum step: 269 of 1724 steps were rejected, and the 12 ns stretch took 27% more Newton
  iterations (12609 against 9903). A 2.5 ps step took 4807 points at 3.5 iterations each, 68% more.
- Looser `vntol` (1e-5) and `abstol` (1e-11): 2% fewer iterations, and the samples moved by 1 uV.
- Plain Newton on the noise deck: `iref` went to NaN, and ngspice fell back to its transient operating
  point, which took 258 s. True gmin stepping alone (`gminsteps=10`) and source stepping failed.
  `noopiter`, `gminfactor` of 3 or 30 and nodesets on the bias and front end from the prelude all still
  ended in true gmin stepping, with 1870 to 2060 iterations.
- Nodesets instead of `.ic` for the prelude's values in the pulse deck: 43 s for the operating point,
  against 63 s with `.ic`. The bench now uses neither (20 s).
- `noopiter` on the pulse deck's operating point: no saving.
- `rshunt` of 1e12 or 1e10 ohm on the noise deck: gmin stepping still ran, with 1860 to 2770 iterations.
- `bypass=1` on the pulse deck: the transient stopped with "timestep too small" at 65 ps on an HBT of
  the TIA.
- A `.ac` or `.noise` analysis cannot reuse an earlier operating point in ngspice (`noopac` applies to
  linear circuits only), so the noise deck keeps one gmin-stepping solution for each of its four
  analyses, 43 to 60 CPU s a corner.

## Offset bench: why a DC sweep steps again at ss_cold

The runs named below are hand runs of 2026-12-21 under `build/offops/` on the schematic array (`n*`,
`old_*` for the bench before this change, `e*` for small decks), or `signoff sim signoff/lane.toml offset
-j 1 --corner C --at iavg=20e-6 --samples 2` on the extracted array (`sim2_*`), with six to eight
other runs on the machine. "Before" is the sign-off of cbb72a9.

ngspice's DC sweep starts its second point, and every point up to the integration order plus one,
from a state vector that no point has written yet. The sweep rotates `maxord + 2` state vectors and
copies the first point's state into only one of them, and the state vectors are allocated afresh for
every analysis, so the same points suffer in every `dc` command. Through the npn13G2 (VBIC) devices,
Newton from such a state needs many iterations, and at 0 C on the offset deck it does not converge, so
ngspice solves the point from scratch by source stepping. The later points continue in about 3
iterations. So the cause lies in ngspice and the VBIC devices, not in the identity of the points, the
`cmfb` blocks or the line hold. No circuit fault was found.

The evidence comes from DC sweeps of a dummy source whose points are all identical, in fresh ngspice
runs at ss_cold sample 1 (`build/offops/e1`, `build/offops/e2`, 2026-12-21):

| Deck | Newton iterations at sweep points 1, 2, 3, 4, 5 |
|---|---|
| offset deck, maxord 2 | points 1 to 3 from scratch by source stepping, then about 3 a point |
| bias block alone, maxord 1 / 2 / 3 | 4, 321 (from scratch), 2, 2 / 4, 321, 66, 2 / 4, 321, 66, 25, 2 |
| two plain VBIC devices (`level=9 is=1e-17 bf=300`) as a beta-helper reference, maxord 2 | 4, 11, 11, 2, 2 |
| the same with Gummel-Poon devices | 9, 2, 2, 2, 2 |
| one VBIC emitter follower, base at 1.8 V / at 0.9 V | 3, 9, 9, 2 / 6, 2, 2, 2 |

The number of slow points follows `maxord`, a point is slow whatever the step (1e-10 to 1 V on the
dummy source), and the effect needs a VBIC device whose terminals sit well above ground. It stayed with
`itl2=400` (the slow points then used all 400 iterations), `bypass=0`, `gmin=1e-10`, `reltol=1e-4`,
`vntol=1e-5`, `abstol=1e-10`, `sw_nqs=1` on the devices, and a resistor or a voltage source in place of
the line hold `bholdcm*`. Without the `cmfb` blocks, or with their tail fed from an ideal bias line, the
slow points still occur but converge within the iteration limit, which is why a sweep seemed to continue
there. At 105 C they converge in 2 to 8 iterations, which is why the hot sweeps continued.

## Offset bench: operating points by a paused DC sweep

A DC sweep can be stopped (`stop after N`), its sources altered, and resumed (`resume`), and the resumed
point starts from the last solution with the state vectors it already has. The bench therefore reaches
the operating points after the AC analysis as points of a DC sweep of a dummy source (`vcount`). The
sweep runs at `maxord=1`, which leaves one slow point at its start, and the deck's `maxord=2` is set
again before the ramps. The sequence lines (slice sequence, trim sequence, DAC codes) are B-sources of
the sweep's point count, `v = base + way * count * gain`, so that one resume runs a whole sequence in
substeps, up or down. A parked line runs downward from 0 V, where its table stands at its first entry.
Lines parked at -1e6 V made the AC analysis at ss_hot fail after 40178 iterations (`n1_hot_s1_20`).
Each resume costs about 0.65 CPU s, because ngspice repeats the devices' temperature set-up.

At ss_cold one sweep carries every point. A change of UI and a change of more than a few code lines
still take a solve from scratch there (600 to 900 iterations, the failed continuation and then source
stepping), so the bench takes the slices in the order 1, 2, 3, 0, and the trim sequence then follows in
UI 0 without a change of UI. A change of at most three code lines moves linearly over four points, and
a larger DAC change (the CMFB points after the DAC search) runs back through the codes on the DAC
sequence. At ss_hot a failed continuation costs as much as a new sweep, and the trim sequence failed
two to four times when continued from the slices, so each sequence and each step starts a new sweep
there, as before, and only the second point of each step and the CMFB secant point continue. That saves
the two CMFB operating points that were solved from scratch.

The reset switches now come from the slice sequences at both corners, as they did at ss_hot, so an
ss_cold sample runs one AC analysis instead of three (the two agree within 1e-5). The AC analysis runs
first, because an AC analysis ends the paused sweep.

| Run (2026-12-21) | Solves from scratch in the operating points | Newton iterations | CPU s |
|---|---|---|---|
| ss_cold sample 1, schematic, HEAD (`old_cold_s1_20`) | 38 | 17050 | 127.9 |
| ss_cold sample 1, schematic, new (`n3_cold_s1_20`) | 11 | 8033 | 80.1 |
| ss_cold sample 1, extracted, cbb72a9 sign-off | 38 | 11880 | 94.7 |
| ss_cold sample 1, extracted, new (`sim2_cold`) | 12 | 7252 | 78.8 |
| ss_cold sample 2, extracted, cbb72a9 sign-off | 38 | 13359 | 102.7 |
| ss_cold sample 2, extracted, new (`sim2_cold`) | 9 | 5381 | 51.8 |
| ss_hot sample 1, extracted, cbb72a9 sign-off | 15 | 49891 | 268.5 |
| ss_hot sample 1, extracted, new (`sim2_hot`) | 13 | 28569 | 223.0 |
| ss_hot sample 2, extracted, cbb72a9 sign-off | 13 | 37350 | 203.5 |
| ss_hot sample 2, extracted, new (`sim2_hot`) | 11 | 26337 | 216.4 |

A solve from scratch is counted where ngspice starts source or gmin stepping, up to the first ramp, the
AC analysis included. At ss_cold the solves from scratch are nearly all of the cost, and the continued
points (3 to 50 iterations) hardly count. In the runs through signoff the ramps took 8.0 to 10.9 ms an
iteration against 7.3 to 8.5 ms in the sign-off, so the seconds of the new runs are 10 to 25% high
against those of the sign-off, and hot sample 2, with 29% fewer iterations, shows 6% more seconds.

## Offset bench: figures of the paused sweep

| Corner, sample (extracted array) | `trimmed_ua` before, after | `untrimmed_ua` before, after | `sense_step_ua` before, after | `cpu_s` before, after |
|---|---|---|---|---|
| ss_cold, 1 | 1.866, 1.866 | 8.379, 8.379 | 0.2192, 0.2192 | 285.1, 283.3 |
| ss_cold, 2 | 1.402, 1.402 | 3.807, 3.807 | 0.1948, 0.1948 | 295.1, 256.5 |
| ss_hot, 1 | 2.095, 2.095 | 10.19, 10.19 | 0.3045, 0.3045 | 509, 507.7 |
| ss_hot, 2 | 1.047, 1.047 | 4.736, 4.736 | 0.2704, 0.2704 | 407, 463.1 |

The per-slice trim codes, the dc_sense code, the DAC code and the CMFB lines printed in the logs are
the same in every run, and the printed residuals and thresholds differ by at most 0.002 uA. On the
schematic array at ss_cold sample 1, 20 uA, the bench gave 1.092, 8.32 and 0.2111 against 1.093, 8.321
and 0.2111 at HEAD (`n3_cold_s1_20`, `old_cold_s1_20`).

## Offset bench: paused sweep, tried and not kept

| Tried | Result |
|---|---|
| One continued sweep for every point at ss_hot as well | 12 solves from scratch against 14, but 38440 iterations and 319 CPU s against 33168 and 231 for HEAD beside it (`n4_hot_s1_20`, `old_hot_s1_20`, schematic, sample 1), because the trim sequence stepped again four times |
| One step more at the end of the trim sequence, back to code 0 | the first dc_sense point still stepped from scratch at ss_cold, and the hot trim sequence stepped again twice more |
| Long-step transient continuation at ss_cold (`tran 2u`, stop, alter, resume) | the clock sources run their pulses in a transient, so the deck's clock and hold-gate sources would need other waveforms for it, and the first segment did not finish in 8 CPU minutes |
| Linear move of every changed code line over four points for any code change | the first dc_sense point after the trim sequence (12 lines) and the DAC change from code 32 to 21 (4 lines) still stepped from scratch at the first of the four points |
| Sequence lines parked at -1e6 V | the AC analysis at ss_hot failed after 40178 iterations |

## Offset bench: paused sweep, still open

- A change of UI takes a solve from scratch at both corners, four or five a sample.
- The first dc_sense point after the trim sequence and the first DAC point still step from scratch in
  most samples.
- Gmin stepping from scratch at ss_hot took anywhere from 2387 to 5840 iterations on the same sample
  for small deck changes (the DC sources of the sequence lines as V sources, E-sources or B-sources),
  so single hot runs compare solves rather than seconds.

## Offset ramp: a ramp in parts

Every run of this note is a hand run of 2026-12-21 on the schematic array under `build/offramp/`
(`python3 benches/offset.py --dir ... --corner C --seed S --iavg I`), `base_*` for the old ramps and
`t4_*`, `t5_*` for the new, with six to eight other runs on the machine, so Newton iterations stand
beside the CPU seconds.

Each ramp is one transient that ngspice pauses every 200 ps (`stop when time = ...`, then
`resume`), and at each pause the bench reads the latch decisions so far. The light rises at 3 uA/ns
from 4.5 uA below the lowest prediction (2.5 uA for the confirming ramp). Once every slice's
decision has changed and one more window has decided the same way, the light turns, and it falls at
the same rate until every slice has changed back and one more window has decided. The legs
therefore cover the thresholds and little more, and the reach of 9 uA above the predictions (5 uA
when confirming) costs nothing until a slice needs it. Where a slice already decides one at the
first window counted, the ramp starts again from 9 uA (5 uA) below, so the reach below is that of
the old ramp. None of the runs below started again.

Both ramps move 1.2 uA from one window of a slice to the next. The old first ramp moved 2 uA, and
the old confirming ramp 1.16 uA. The warm-up is 0.5 ns instead of 1 ns, because with the light held
the node difference at the window close settled to 0.3 mV within the second window (0.56 ns).

The pauses fall on the 100 ps grid, between the clock edges. A pause at 950 ps, inside a clock edge,
came back with "doAnalyses: Too many iterations without convergence" as its reason. ngspice names
the last Newton failure, which it would retry with a shorter step, as the reason of a pause, so the
bench accepts such a reason only together with "condition met". A part of 200 ps takes about 305
Newton iterations, as in one piece, but 3.0 to 4.4 CPU s instead of about 2.2 s, so each pause with
its `write` and `resume` costs 1 to 1.5 CPU s (ngspice prints "Doing analysis at TEMP" on every
`resume`). The falling leg is therefore not paused before its light is below the lowest light at
which a slice decided one on the rising leg, because no slice can decide zero again above it. That
left out 8 of the 31 pauses at ss_cold sample 1 (20 uA) and 9 of the 35 at ss_hot sample 1 (200 uA),
with the same turns and stops and the same thresholds within 0.001 uA (`t5_cold_s1_20`,
`t5_hot_s1_200` against `t4_*`).

The turn is placed so that the falling leg's windows fall a quarter of a window from the mirror
images of the rising leg's. Windows close 60 ps past every 100 ps (slices 3, 0, 1 and 2 in turn),
and the light reaches the slice nodes about 155 ps late (half the distance of the crossings over the
rate, 136 to 170 ps at ss_cold and ss_hot). The old turn at 4.6 ns gave slices 0 and 2 the same node
differences on both legs.

The range of each latch's sampling offset that the first ramp found is carried into the confirming
ramp and intersected with the confirming ramp's own where the two overlap. Where the trim code moved,
the range is first widened by the code's current step times `TRIM_LAG` over C, the part of the step
that acts after the window closes. In a trial run that left such ranges out, slice 1 at codes 13 and
10 gave ranges that missed each other by 0.33 mV, as that shift would.

The confirming ramp starts its CMFB lines where the first ramp left them (1.46 and 1.14 V at ss_cold
sample 1, against 1.62 and 1.23 V from `cmfb_lines`). Replays of the old confirming ramp of
`base_cold_s1_20` from both starts gave thresholds within 0.06 uA, so the 0.3 V drift of the lines
during a ramp does not move the figure.

## Offset ramp: accuracy against a slow ramp

A ramp of the new bench at 1 uA/ns (0.4 uA from window to window, sampling-offset ranges of 0.1 to
3.4 mV) gives each slice's threshold at a fixed set of codes to about 0.2 uA. It was run on the
recorded codes of four ramps (`build/offramp/fine.py`, folders `ref_*`).

| Codes of | Slow ramp, uA from iavg, slices 0 to 3 | Old bench minus slow ramp | New bench minus slow ramp |
|---|---|---|---|
| ss_cold 200 uA sample 1, first ramp | +0.339 -0.061 -0.257 -0.662 | -0.49 -0.61 -0.62 +0.15 | -0.09 +0.32 -0.09 +0.18 |
| ss_cold 200 uA sample 2, first ramp | -0.606 -0.606 +0.193 -0.449 | -0.22 -0.31 +0.90 +0.02 | -0.19 -0.09 -0.50 +0.01 |
| ss_hot 200 uA sample 1, first ramp | -1.033 -1.432 -1.426 -2.236 | +0.01 +0.41 +0.41 +0.20 | +0.31 -0.22 +0.11 +0.32 |
| ss_cold 200 uA sample 2, old final codes | -0.462 -0.658 -2.260 -0.858 | -0.36 +0.22 -0.30 -0.14 | |
| ss_cold 200 uA sample 2, new final codes | -0.491 -1.288 -0.290 -1.002 | | -0.09 +0.11 -0.65 +0.01 |
| ss_hot 200 uA sample 1, old final codes | -1.063 -1.466 -1.470 -0.469 | -0.24 +0.14 -0.46 -0.27 | |
| ss_hot 200 uA sample 1, new final codes | -1.131 -0.532 -0.527 -1.337 | | +0.26 -0.32 +0.11 +0.32 |

The first ramp, which chooses the codes on the running slice, now misses by 0.24 uA RMS against 0.45
uA, and the old first ramp's worst miss (+0.90 uA) moved slice 2 of ss_cold sample 2 from code 4 to
code 0. The confirming ramps of both benches miss by about 0.3 uA RMS (up to 0.46 uA old and 0.65 uA
new). Both place a crossing at the latch's tracking offset wherever it lies in the range of the
sampling offset, and the slow ramps of the first ramps' codes found the sampling offset 1.5 to 5.9 mV
above the tracking offset at 9 of the 12 slices, equal at one and 1.1 and 6.1 mV below at two. The ranges themselves are narrower than
before in every run (mean over the slices: first ramp 5.4 to 7.3 mV against 6.6 to 15.1 mV,
confirming ramp 2.3 to 5.3 mV against 3.9 to 7.6 mV).

Each confirming ramp now lands within 0.57 uA of the replay's expectation at every slice, and within
0.25 uA at 26 of the 32 slices. The old bench's confirming ramps landed up to 1.35 uA from it, also
at slices whose code had not moved (slice 2 of ss_hot sample 1, 0.92 uA).

## Offset bench: ramps in the running figures

The CPU seconds of this table were taken at load averages of 5 to 8 (the new runs mostly at the
higher load), so the iterations compare the benches better.

| Corner, iavg, sample | `trimmed_ua` old, new | `untrimmed_ua` old, new | Ramp iterations old, new | Ramp CPU s old, new | `cpu_s` old, new |
|---|---|---|---|---|---|
| ss_cold, 20 uA, 1 | 1.093, 1.252 | 8.321, 8.321 | 25169, 12723 | 177.0, 137.4 | 281.1, 265.5 |
| ss_cold, 20 uA, 2 | 2.104, 0.728 | 3.358, 3.358 | 25487, 14495 | 194.4, 140.2 | 321.9, 267.2 |
| ss_cold, 200 uA, 1 | 1.553, 0.743 | 8.321, 8.321 | 25346, 12809 | 199.2, 129.8 | 333.2, 255.6 |
| ss_cold, 200 uA, 2 | 2.563, 1.179 | 3.358, 3.358 | 25443, 14352 | 206.1, 136.4 | 329.9, 263.6 |
| ss_hot, 20 uA, 1 | 1.416, 1.087 | 10, 10 | 26669, 16696 | 215.3, 164.6 | 441.4, 394.6 |
| ss_hot, 20 uA, 2 | 0.852, 1.340 | 4, 4 | 26535, 17097 | 211.7, 172.8 | 548.8, 481.9 |
| ss_hot, 200 uA, 1 | 1.929, 1.021 | 10, 10 | 26831, 16965 | 208.6, 179.4 | 410.7, 420.6 |
| ss_hot, 200 uA, 2 | 0.752, 1.243 | 4, 4 | 26876, 16979 | 245.7, 171.1 | 528.1, 436.8 |

Runs started together, so that both benches saw the same load, gave the same figures as the runs
above and these CPU seconds:

| Runs (old, new) | Load average | Ramps, CPU s old, new | Ramps, iterations old, new | `cpu_s` old, new |
|---|---|---|---|---|
| `sbs_base_cold_s1_20`, `sbs_t4_cold_s1_20` | 6 | 182.8, 131.7 | 25169, 12723 | 299.1, 247.9 |
| `sbs_base_hot_s2_20`, `sbs_t4_hot_s2_20` | 5 | 213.8, 163.7 | 26535, 17097 | 538.8, 482.6 |
| `sbs2_base_cold_s1_20`, `sbs2_t5_cold_s1_20` | 2 to 3 | 177.9, 114.5 | 25169, 12659 | 289.6, 233.4 |
| `sbs2_base_hot_s1_200`, `sbs2_t5_hot_s1_200` | 2 to 3 | 202.3, 147.5 | 26831, 16436 | 431.6, 378.0 |

The ramps now take 7.8 to 9.0 ns of transient in all (two operating points and 23 to 28 parts)
against 16.4 ns, and 51 to 57% of the old ramps' Newton iterations at ss_cold and 63 to 64% at
ss_hot, where each ramp's own operating point by gmin stepping (about 3000 iterations) is left. The
plan's 90 CPU s a sample is still not met (see "Still open").

`trimmed_ua` moved by more than a trim step (0.5 uA at ss_cold, 0.8 uA at ss_hot) in four runs:
ss_cold 20 uA sample 2 and 200 uA samples 1 and 2, and ss_hot 200 uA sample 1. In each of them the
old bench's own confirming ramp landed 0.74 to 1.35 uA from its replay. Where slow ramps were run
on the final codes, they put the old figure 0.30 and 0.46 uA above the worst threshold at the old
codes and the new figure 0.11 and 0.32 uA below it at the new codes. At ss_cold sample 2 the old first
ramp chose code 0 for slice 2, where the slow ramp gives 2.26 uA, against 1.29 uA at the codes the
new bench chose (1.179 measured). At ss_hot 200 uA sample 1 the slow ramps give 1.47 uA at the old
codes and 1.34 uA at the new ones, measured as 1.929 and 1.021. The samples at 20 uA and 200 uA of
one seed behave alike, because the DAC takes up the average light, so these are two seeds at each
corner, not four.

## Offset ramp: tried and not kept

| Tried | Result |
|---|---|
| Legs of 2.4 ns over the old span, 3.3 uA from window to window in the first ramp (`t1_cold_s1_20`) | ramps 115.4 CPU s against 177, but slice 1 of ss_cold sample 1 read +0.54 uA instead of about -1.2 uA, its code moved by 3, and `trimmed_ua` became 3.087 against 1.093 |
| Parts at 5 uA/ns in the first ramp (`t2_cold_s1_20`) | 13346 iterations, but the first ramp moved slices 0 and 2 by 2 and 1 codes, and `trimmed_ua` became 2.535 |
| Two decided windows after each change instead of one (replay of the confirming ramp of `base_cold_s1_20` at 3 uA/ns) | 5.75 ns and 78 CPU s against 3.6 to 4 ns |
| A 5 ps maximum step (replay of the same ramp with 2.4 ns legs) | 20% less CPU, but the node difference at every window close 0.7 to 1.6 mV lower than at 3 ps (0.1 to 0.18 uA), growing with the light |
| The old check of at least six windows a slice | failed a confirming ramp with 5 windows (`t3_cold_s1_20`), so a ramp now needs two windows a leg, which the turn and the stop give |

## Offset ramp: still open

- The crossing is placed at the tracking offset wherever that lies in the range of the sampling
  offset, and that choice, not the ramp's resolution, now sets the error of a threshold (0.3 uA RMS,
  0.65 uA at most in the runs above). The middle of the range, now 2 to 7 mV wide, would be the
  next thing to try.
- The 23 to 28 pauses of a sample still cost about 30 CPU s. Pausing every 400 ps would halve them
  but move each turn and stop by up to 200 ps, and a `resume` without the temperature set-up would
  remove most of the cost.
- Each ramp still solves its own operating point, by gmin stepping at ss_hot (about 3000
  iterations, 15 to 20 CPU s with the machine loaded). A pause, `alter` of the light's corners and
  `resume` worked on the offset deck, so the confirming ramp could continue the first ramp's
  transient with the new codes set at a pause. A code step at a pause was not tried.

## Lane start below 60 C with pins released at time zero

Below 60 C the whole lane's held operating point now pins every node outside the bias and the front
end with current sources of 1 kS that let go at the first time point after zero
(`i=(time <= 0) ? (v - L) * 1000 : 0`), with `.options klu`. This replaces the `.ic` holds at ff_cold
and the 5 ps fade at tt and ss_cold, so `PINNED_HELD` is gone and every corner below 60 C starts the
same way. The `operating` helper deck keeps its fading pins, because its 1 ps transient after the
operating point must still see the slices held. The hot start keeps the 5 ps fade.

At ff_cold the held operating point then took 18.6 s in 417 iterations of dynamic gmin stepping,
against 755.4 s in 307 iterations with `.ic`. From 8.5 ns to 10.4 ns every saved node of the new run
agreed with the sign-off run of the `.ic` start within 3.1 mV, and over the rest of the run within
29 mV, the largest on single edges (reset line 1 at 53.6 ns). Before 8.5 ns the converters and the
deserialiser words differ, because the helper decks' values differ (see the next section) and the
back end starts in other states. Those bits fall before the compared window. The word-latch peaks
that set the SOA margin came out within 0.6 mV of the sign-off run (`xdeser00.qb0` 1.3064 against
1.3070 V at 14.3 ns).

The 4.5 mV SOA margin of the fading-pin trial at ff_cold (`build/lanecold/full_ff_cold`) was not a
change of state. Around the word clock edges its waveforms matched the `.ic` run within about 1 mV
except on the peaks of the word-latch feedback nodes (`xdeser*.xq*.b`), which ring 45 to 55 mV above VDD for a few picoseconds
at each word clock edge. Those peaks came out 5 to 9 mV higher in that run at every edge over the
whole 67 ns, which is the time-step placement on a feature a few picoseconds wide. With the release at
time zero the margin is 9.2 mV again (`xdeser10.xw1.xmgn`, d-g, as in the sign-off), so treat about
5 mV of this row at ff_cold as numerical.

## Lane start: slices deck without the far ends

The `slices` helper deck has no front end, yet it carried the light source and both far ends. Their
photodiode current charged the open bond wire through gmin: the pad sat at -4.4e8 V at tt and -2.1e9 V
at ff_cold, and the wire's 200 GHz ringing held the run to steps of 1 ps at tt and 0.23 ps at ff_cold
(4835 and 20,333 time points for 4.8 ns). The deck now leaves the light and the far ends out
(`stimulus(..., light=False)`).

| Slices deck, 4.8 ns, extracted array, 2026-12-21 | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| time points (accepted, rejected) | 4835, 2520 | 1007, 15 | 20,333, 11,605 | 1071, 40 |
| ngspice analysis time, s | 112 | 34 | 426 | 47 |
| CMFB A, B at its end, V | 1.3446, 1.3957 | 1.3498, 1.4044 | 1.2425, 1.2359 | 1.2491, 1.2429 |
| working level in the lane, V | 1.363, 1.364 | | 1.262, 1.263 | |

Runs `build/lanestart/sl_tt`, `sl_tt_nf`, `sl_ff_cold` and `sl_ff_nf` (the sign-off decks of cbb72a9 with
and without the far ends). Every other node agreed within 1 mV (median 0.001 mV) except the reset
line caught on an edge at 4.8 ns. The deck now runs at the 5 ps largest step throughout, as the lane
does, and its integrators end 5 to 9 mV nearer their working level. A shorter run does not give the
same values: at ff_cold the integrators still moved 15 mV between 3.2 and 4.8 ns, so `PILOT_PS` stays
4800.

## Lane start at ss_hot: bias line pinned and integrators started on the lane's codes

The CMFB integrators dipped to 1.17 V in the first 4 ns at ss_hot because the hot start pinned `iref`
at the level of its front-end deck (1.5784 V), while the whole lane's bias needs 1.5993 V. The bias
line therefore started 18 mV low (0.812 against 0.830 V), the reset drivers' tail mirror (`ngate`)
14 mV low and the reset lines' low level 96 mV high, and `ngate` took about 8 ns to recover. The hot
start now pins the bias line at the front-end deck's value (0.8306 V, 0.6 mV from its running value)
instead of `iref`. In a 13 ns trial on the schematic array (`build/lanestart/hot_b` against `hot_a`,
both with the integrators started at 1.225 V) the reset lines' low level then started at 1.343 V
against 1.340 V working, and the integrators stayed within 30 mV of their working level instead of
falling 85 mV.

The integrators' own working level depends on the trims, which the model's pulse run leaves at code 0.
After the calibration, `lane_bench.py` now runs the model's core on the calibrated codes above 60 C
(`model.runs.trimmed_start`, folder `trimmed/`). The light is steady at its average, and both
integrators are held by voltage sources at the model's lines for 6 ns, then 100 and 200 mV below for
1.2 ns each. The current into each held node is averaged over the last two P periods of each level,
and the integrator starts where a quadratic through the three currents passes through zero. Each slice
starts at its common mode interpolated to that level. The first level lasts 6 ns because the gm
stages' dump threshold (`mid`, which starts up to 10 mV off) moved the held current of integrator B
from +36 to -6 uA in the first 2 ns, and a 2 ns first level left B 25 mV above A.

On the calibrated codes of ss_hot the deck gives 1.202 and 1.204 V (1.202 and 1.202 V with an
alternating light pattern instead of the steady light). The lane's own working level was 1.224 and
1.225 V, so the core runs 22 mV low. It is not the slices: at its second level (1.229 V) the core's
slices sat within 1 mV of the lane's common mode. Nor is it mainly the bias: the core's bias line runs
0.4 mV above the lane's (0.8304 against 0.8300 V), which through the gm stages' tail currents is
worth about 2 mV of integrator level by estimate. The CMFB
amplifier balances differently, though: in the core its summing node sits at its reference (1.3251
against 1.3253 V) with 3 uA still flowing into the integrator, while the lane's summing node sits
1.9 mV above its reference (1.3278 against 1.3259 V) with none (`build/lanestart/trim_diag` against
`hot1`). Why was not found.

The settling allowance is now 9 ns at every corner (`HOT_SETTLE_BUDGET_NS` removed), so the ss_hot
run is 664 bits (67.2 ns) instead of 754 (76.2 ns).

| ss_hot | Sign-off of cbb72a9 (CI) | `signoff sim signoff/lane.toml lane --corner ss_hot --out build/lanestart/hot1`, 2026-12-21 |
|---|---|---|
| errors, bits compared | 0, 584 | 0, 583 |
| eye, energy | 167.0 mV, 15.3 pJ/bit | 168.7 mV, 15.3 pJ/bit |
| SOA margin, eye error | 98.8 mV, 0.88% | 98.9 mV, 0.14% |
| settled (CMFB A, B) | 12.4 ns (12.4, 11.4) | 6.1 ns (6.1, 4.5) |
| stages at their own clocks | 0 errors | 0 errors (slices and latches 0 of 146, demultiplexers and converters 0 of 73) |
| CMFB A, B at time zero | 1.329, 1.341 V | 1.202, 1.204 V (working 1.225 V) |
| bias line at time zero | 0.812 V (working 0.831) | 0.831 V |
| start in `lane.py` | front 7.8 s, operating point 43.4 s in 1486 iterations | front 7.7 s, operating point 51.9 s in 1500 iterations |
| `trimmed` deck | none | 153.6 s (ngspice analysis time, about 80 s of it gmin stepping) |
| transient | 76.2 ns, 63,787 iterations, 15,258 time points, 1554 s | 67.2 ns, 56,274 iterations, 13,458 time points, 1824 s |
| `lane.py` cpu_s, bench cpu_s | 1609, 1956 | 1641, 2134 |

D4 is not met yet: the integrators settle at 6.1 ns against the 5 ns of the row. The run was made with
five to seven other simulations on the machine, so its seconds per iteration were a third higher than
in CI. At CI's rate the 12% fewer transient iterations save about 180 CPU s, and the `trimmed` deck costs
about 100 to 150 CPU s, so the corner's CPU is roughly unchanged.

## Lane start at ff_cold: figures

| ff_cold | Sign-off of cbb72a9 (CI, `.ic` start) | `signoff sim signoff/lane.toml lane --corner ff_cold --out build/lanestart/ffc1`, 2026-12-21 |
|---|---|---|
| errors, bits compared | 0, 623 | 0, 623 |
| eye, energy | 352.6 mV, 18.63 pJ/bit | 352.5 mV, 18.63 pJ/bit |
| SOA margin | 9.1 mV (`xdeser20.xw1.xmgn`, d-g) | 9.2 mV (`xdeser10.xw1.xmgn`, d-g) |
| settled, eye error | 2.06 ns, 0.17% | 2.06 ns, 0.20% |
| stages at their own clocks | 0 errors | 0 errors (slices and latches 0 of 155 or 156, demultiplexers and converters 0 of 77 or 78) |
| helper decks: front, operating, deserialisers, slices, CPU s | 2.1, 228.8, 12.1, 373.3 | 2.1, 32.7, 14.5, 49.3 |
| held operating point | 755.4 s in 307 iterations | 18.6 s in 417 iterations |
| start | 1372 s | 117 s |
| transient | 2069 s, 64,373 iterations, 13,503 time points | 2466 s, 63,419 iterations, 13,459 time points |
| `lane.py` cpu_s, bench cpu_s | 3436, 3715 | 2101, 2378 |

The transient's seconds are ngspice's own and grew with the machine's load; `cpu_s` is the bench's
own rusage.

## Lane start at tt and ss_cold: release at time zero

| Corner | Run | Errors | Bits | Eye, mV | Energy, pJ/bit | SOA margin, mV | Settled, ns | Eye error, % |
|---|---|---|---|---|---|---|---|---|
| tt | sign-off of 3172dad, `.ic` | 0 | 623 | 292.2 | 16.81 | 41.1 | 2.1 | |
| tt | sign-off of cbb72a9, 5 ps fade | 0 | 605 | 292.2 | 16.81 | 39.5 | 3.9 | 0.16 |
| tt | `build/lanestart/tt1`, release at time zero | 0 | 623 | 292.2 | 16.81 | 41.1 | 2.06 | 0.16 |
| ss_cold | sign-off of 3172dad, `.ic` | 0 | 616 | 262.7 | | 34.4 | 2.8 | |
| ss_cold | sign-off of cbb72a9, 5 ps fade | 0 | 605 | 264.1 | 14.76 | 40.0 | 3.9 | 0.37 |
| ss_cold | `build/lanestart/sc1`, release at time zero | 0 | 614 | 263.5 | 14.76 | 40.3 | 3.0 | 0.14 |

Both runs are `signoff sim signoff/lane.toml lane --corner <corner> --out build/lanestart/<run>` of
2026-12-21 on the same calibrated codes as the sign-off, with every stage at its own clock free of
errors. At ss_cold the CMFB B integrator still starts 104 mV from its working level, because the slices
deck ends before it settles, and it set `settled` at 3.0 ns.

| Start CPU s | tt, cbb72a9 | tt, `tt1` | ss_cold, cbb72a9 | ss_cold, `sc1` |
|---|---|---|---|---|
| front, operating, deserialisers, slices | 3.1, 36.0, 15.1, 116.9 | 2.6, 38.4, 15.5, 34.7 | 0.4, 76.5, 15.3, 132.3 | 0.7, 83.4, 16.0, 62.7 |
| held operating point | 49.3 in 1562 iterations | 8.6 in 256 iterations | 47.0 in 1598 iterations | 18.7 in 530 iterations |
| start in all | 220 | 100 | 272 | 182 |
| transient iterations, time points | 66,066, 13,723 | 57,970, 13,459 | 69,296, 13,469 | 66,527, 13,481 |
| `lane.py` cpu_s, bench cpu_s | 2030, 2278 | 1930, 2183 | 2163, 2375 | 2257, 2472 |

The whole-corner seconds depend on the machine's load more than on the start. The transient
iterations fell by 12% at tt and 4% at ss_cold, with the same bits run.

## Lane start: tried and not kept

- A transient operating point (`optran 0 0 0 100p 20n 0`) in the `trimmed` deck, to replace its 80 s of
  gmin stepping. Without pins the held current of integrator A averaged -67 uA over its first level
  against -14 uA from the gmin-stepped point, and the deck gave 1.171 and 1.203 V
  (`build/lanestart/trim_opt`, 2 ns first level). With the bias line pinned the current started at
  -101 uA and took 6 ns to come back to -14 uA, and the deck cost 108 s against 105 s and gave 1.200 and
  1.216 V (`trim_opt2`).
- A first level of 2 ns in the `trimmed` deck (`trim_hot`): integrator B's held current had not settled
  (see above).
- KLU in the `trimmed` deck changed nothing in its figures (identical to 0.1 nV) and cut the 4.4 ns
  deck from 174 to 105 CPU s, so it is kept (`trim_hot` against `trim_klu`).

## Lane start: still open

- D4 at ss_hot: 6.1 ns against 5 ns. The model's core puts the trimmed CMFB level 22 mV below the lane's,
  and its CMFB summing node balances 1.9 mV lower against its reference than the lane's. Finding why
  would let the integrators start within a few millivolts. With both started at 1.225 V (`hot_b`, 13 ns
  on the schematic array, too short for the bench's own settling figure) A stayed within 12 mV and B
  within 30 mV of the working level.
- The `trimmed` deck's operating point (about 80 s of gmin stepping with 240 `.ic` holds from the
  prelude) might become cheaper with current-source pins in place of those holds, as in the lane. Not
  tried.

## Offset bench in the sign-off of ae4e821

With the paused sweep and the ramps in parts together, the 32 samples of the sign-off run of ae4e821
cost 148 to 231 CPU s at ss_cold and 305 to 530 CPU s at ss_hot (243 to 322 and 407 to 598 in that of
cbb72a9), 154.5 CPU minutes in all. The worst offsets after trim are 1.82 uA at ss_cold and 2.18 uA at
ss_hot, against 2.04 and 2.27 uA before. Eight samples can be compared one by one with cbb72a9 (20 and
200 uA, samples 1 and 2 at each corner). Six moved by less than a trim step, and two by more: ss_cold
20 uA sample 1 from 1.87 to 0.94 uA and ss_hot 200 uA sample 1 from 1.92 to 1.09 uA. In both the old
first ramp had chosen codes that slow reference ramps put further from the running threshold. The
confirming ramp of either bench misses the reference by about 0.3 uA rms, because a crossing is placed
at the latch's tracking offset wherever that lies in the range of its sampling offset, while the
reference ramps found the sampling offset 1.5 to 5.9 mV above it at 9 of 12 slices. So the figure
after trim can read up to about 0.7 uA low. It stays 1.8 uA under its limit at the worst sample. The
middle of the range would be the next thing to try.

## Offset bench: the cost of a job start

Every job start of ngspice costs the offset deck about 0.6 CPU s on an idle machine and 0.8 to 1 s under
load, and a `resume` of a paused `tran` or `dc` counts as one. The kit's HBT mismatch cards give `tf` as
an expression of `temper`, so each of the deck's 220 per-instance HBT models stands in ngspice's list of
temperature expressions. ngspice evaluates that list again at every job start, with an `altermod` for
each model, and each runs the whole circuit's temperature set-up. It shows as 220 repeats of the note
"dc value used for op instead of transient time=0 value" after every `resume` once a clock source's DC
value has been altered. On the ss_cold deck, 20 resumes of 3 ps each cost 13 CPU s more than one run over
the same span (hand runs in `/tmp/rt/cold`, 2026-12-21). The kit's files stay as they are, so the bench
starts fewer jobs.

## Offset ramp: one transient a sample

The confirming ramp continues the first ramp's transient. At the first ramp's stop the bench alters the
trim code sources that moved, gives the light a program that starts at the present time, and resumes.
The first `tran` runs 12 ns past its own reach (`RAMP_SPARE`), which costs nothing until it is used, and a
new transient is started as before where the room runs out. A ramp that starts again from lower, because
a slice decided one at its first window, continues in the same way.

The light moves from where the first ramp left it to the confirming ramp's start over at least
`RAMP_SETTLE` (0.5 ns), lengthened to a whole number of clock periods after the first ramp's rise, so that
every window of the continued ramp meets the light that it would meet in a fresh ramp. With the light
held after a code step, the node difference at the window close came within 0.73 mV of its final value
after 0.66 ns and within 0.38 mV after 1.06 ns (ss_hot sample 1 at 200 uA, slice 3 from trim 10 to 12,
`build/offramp3/dev_hot_s1`). The first window that counts closes at least 0.75 ns after the change, and
no threshold is expected before 1.3 ns, because the ramp starts 2.5 uA below the lowest one expected.

Continued and fresh confirming ramps on the same codes differ by 0.00 to 0.15 uA at the window closes
(the mean over a slice's windows, five samples). The difference does not shrink when the light is held
for 2.5 ns before the ramp, so it is not the code step. It comes from the CMFB lines. A fresh ramp holds
them at the first ramp's end values through its operating point, and once let go they rise 0.02 to
0.06 V and stay 0.05 to 0.11 V above the lines of the continued ramp, which keep falling toward the level
where the loop settles, as in the first ramp. The continued ramp is therefore the more faithful one.

## Offset ramp: pauses where a leg can complete

A pause is placed only where every slice could have completed its leg from what was read so far. A slice
whose decision has changed needs `RAMP_AFTER` more windows, a slice still on its starting side at least
two, and a slice's windows close 400 ps apart, so the pauses come 300 to 800 ps apart instead of every
200 ps. On the falling leg a slice cannot decide zero again at a window whose light is above the lowest
light at which it decided one on the rising leg, less 0.72 uA (the light's delay to the slice nodes, at
least 120 ps on each leg). The turn is still placed where a pause every 200 ps would have placed it. A
first version turned at the pause that found the legs complete, 100 ps earlier in two samples, and
`trimmed_ua` of ss_cold sample 1 at 20 uA went from 0.9405 to 1.479 uA with six of eight codes moved,
because the turn sets the light that each window of the falling leg meets. The two ramps of a sample now
take 9 to 12 job starts instead of 23 to 28.

## Offset bench: steps continued at ss_hot

At ss_hot each step of two points (the dc_sense passes and the CMFB lines) started a new sweep, so
each took gmin stepping from scratch (about 2000 Newton iterations, 16 CPU s). Now only a step in
another UI, or with more code lines moved than an approach takes, starts a new sweep there. The others
are reached from the last point as at ss_cold, a DAC change through the DAC codes and a change of up to
three code lines over four points. The sequences still start a new sweep each. On ss_hot samples 1 and 2
at 20 uA, the second and third dc_sense passes and CMFB line a now continue, and the solves from scratch
fell from 12 and 10 to 10 and 8 (`signoff sim`, `build/lead/offsel_hot` against
`build/offramp3/base_hot`, 2026-12-21). The operating points took 24649 and 22193 Newton iterations
instead of 28569 and 26337, and 178 and 141 CPU s instead of 200 and 190. The codes, the printed figures
and the three results are the same to the last digit.

## Offset bench: ramps and steps, figures

Side-by-side runs of 2026-12-21 (`signoff sim signoff/lane.toml offset --corner C --at iavg=I --samples
2 -j 2`, the bench before these changes from a clone, started together, four ngspice runs and four to
six other simulations on the machine, `build/offramp3/`). The 200 uA run is a hand run of sample 1. Job
starts count `resume`, `dc`, `ac` and `tran` commands in `offset.log`. These runs have the continued
ramp and the new pauses, not yet the continued steps at ss_hot.

| Corner, iavg, sample | `trimmed_ua` before, after | `untrimmed_ua` | `cpu_s` before, after | Job starts before, after | Newton iterations before, after |
|---|---|---|---|---|---|
| ss_cold, 20 uA, 1 | 0.9405, 0.9747 | 8.379 | 187.9, 173.2 | 45, 28 | 21549, 21422 |
| ss_cold, 20 uA, 2 | 1.209, 1.213 | 3.807 | 188.8, 173.9 | 49, 32 | 20253, 19448 |
| ss_hot, 20 uA, 1 | 1.739, 1.738 | 10.19 | 351.1, 322.4 | 42, 28 | 46755, 43904 |
| ss_hot, 20 uA, 2 | 1.043, 1.051 | 4.736 | 327.7, 282.2 | 44, 28 | 43118, 40728 |
| ss_hot, 200 uA, 1 | 1.021, 1.078 | 10 | 314.4, 270.8 | 43, 26 | 54927, 52423 |

`untrimmed_ua`, `sense_step_ua` and the final codes are the same in every pair, and the first ramps'
thresholds agree within 0.002 uA. The final thresholds agree within 0.075 uA at 18 of the 20 slices. At
the other two (0.21 and 0.46 uA) one window sat at the latch's sampling offset, where a tenth of a
millivolt or a slowly resolving latch decides it: at ss_cold sample 2 slice 3 a window at 4.64 mV
(before) and 4.78 mV (after) decided zero and one. Over four repeats of these pairs a sample saved 19 to
52 CPU s at ss_hot (about 40 s on average) and 6 to 17 s at ss_cold (about 12 s), with the seconds of one
iteration varying by 15% with the load.

## Offset bench: ramps and steps, tried and not kept

| Tried | Result |
|---|---|
| Turn at the pause that found the rising legs complete | turn 100 ps earlier in both ss_cold samples, `trimmed_ua` 1.479 against 0.9405 uA at sample 1, six of eight codes moved |
| Continued ramp rising 0.5 ns after the pause whatever the clock phase | thresholds within 0.11 uA of a fresh ramp, but every window met light 0.6 uA away from a fresh ramp's, so the two could not be compared window by window |
| Pauses placed from the operating-point predictions | no gain over the window rule, and a prediction 3 uA off would move the turn |

## Lane bench: the model part

The lane bench's own pulse run at the lane's 65 ps skew now starts as the model bench's does: without
the front-end prelude and its `.ic` lines, under KLU (repeated on SPARSE 1.3 if it fails, with the
failed log kept as `lane_pulse_klu.log`), with both CMFB integrators at 1.35 V and the first pulse at bit
40. The pulses stay 17 UI apart. The bench prints the CPU seconds of its pulse run and noise run. Every
calibrated code came out as before at the four corners (DAC 75 and `dc_sense` trim [0, 10] everywhere,
slice trims [0, 0] at tt, [1, 8] [1, 9] [1, 8] [1, 9] at ss_cold, [1, 8] at ss_hot and [0, 7] at
ff_cold), so the transistor lane below 60 C runs on the same inputs as before.

| Corner | Pulse run, CPU s before, after | Noise run | Up to the codes, before, after |
|---|---|---|---|
| tt | 143.0, 75.8 | 41.1, 48.2 | 224.9, 162.9 |
| ss_cold | 104.9, 80.2 | 39.7, 44.2 | 180.7, 161.5 |
| ss_hot | 215.0, 69.9 | 49.4, 45.5 | 303.6, 151.0 |
| ff_cold | 173.7, 79.4 | 39.5, 39.0 | 246.7, 157.2 |

The runs are the bench's own steps up to the codes in the setting that `signoff sim` gives them, with the
sign-off runs' netlist of the extracted array (`build/lanepulse/base_<corner>` and `vb_<corner>`,
2026-12-21, three at a time). The pulse deck's operating point fell from 63, 17, 131 and 78 s to 12, 16,
11 and 7 s. The noise deck did not change, so its spread is the machine's load. The model eye moved by
0.3 mV at most and the cursors by 0.9 mV at most (ss_hot).

Two codes sit near a trim step of the calibration, so a change of the pulse run must be checked at all
four corners. The model bench's 13 UI spacing moved slice 3's offset at ss_cold from 4.4831 to 4.4783
uA and its trim from 9 to 8, for a saving of 2 CPU s, and the first pulse at bit 60 with the other
settings moved slice 1's offset at ss_hot from 4.3275 to 4.4154 uA and its trim from 8 to 9. Both were
left out.

## Lane start at ss_hot: the trimmed deck without the prelude

The `trimmed` deck that finds the integrators' start on the lane's codes at ss_hot now solves its
operating point on the whole deck with only the slices' `.ic` values. With the prelude's 242 held values
gmin stepping took 55.4 s in 2084 iterations, without them 11.4 s in 1750, and the deck 50.9 CPU s
instead of 98.4 (`build/lanepulse/trim_a`, `trim_b`). With no starting values at all, every stepping
failed and the transient operating point stopped on `xbias.xqref`. The start of both integrators moved
1.3 to 1.4 mV lower (1.2009 and 1.2024 V), because the whole-deck point leaves the gm stages' dump
threshold 3.5 mV higher than the prelude did, and it decays with about 2.7 ns.

| ss_hot lane (`signoff sim`, 2026-12-21) | before (`build/lanestart/hot1`) | after (`build/lanepulse/hot`) |
|---|---|---|
| errors, bits compared | 0, 583 | 0, 583 |
| eye, energy | 168.7 mV, 15.3 pJ/bit | 168.7 mV, 15.3 pJ/bit |
| SOA margin, eye error | 98.86 mV, 0.14% | 98.86 mV, 0.09% |
| settled (CMFB A, B) | 6.1 ns (6.10, 4.50) | 6.1 ns (6.10, 4.40) |
| bench outside `lane.py`, CPU s | 492.6 | 219.7 |

Every stage read at its own clock held no error. The before run shared the machine with more
simulations, so its seconds are about a quarter high. D4 is still 6.1 ns.

## Offset bench in the sign-off of 05424ad

The 32 samples of the sign-off run of 05424ad cost 121 to 202 CPU s at ss_cold and 237 to 506 CPU s at
ss_hot, 135.6 CPU minutes in all. To compare them one by one, the bench of 38cb7cb (the ramps and steps
as in ae4e821) was run on the same 32 samples on the same day (`signoff sim signoff/lane.toml offset
--corner C --at iavg=20e-6,200e-6 --samples 8`, `build/lead/old32_cold` and `old32_hot`, eight runs at
a time). It gave the worst figures of the sign-off of ae4e821 again (1.819 and 2.178 uA) and took 172.9
CPU minutes, against 154.5 in that sign-off, so its seconds are about 12% high against a sign-off's.
`untrimmed_ua` and `sense_step_ua` are the same in all 32 runs, and 28 of them end on the same codes.

| Corner | iavg, uA | Sample | `trimmed_ua` before | after | change | `cpu_s` before (`old32`) | after (sign-off) |
|---|---|---|---|---|---|---|---|
| ss_cold | 20 | 1 | 0.9405 | 0.9747 | +0.034 | 194 | 142 |
| ss_cold | 20 | 2 | 1.209 | 1.213 | +0.004 | 193 | 152 |
| ss_cold | 20 | 3 | 0.9001 | 0.9331 | +0.033 | 234 | 174 |
| ss_cold | 20 | 4 | 1.358 | 1.349 | -0.009 | 216 | 135 |
| ss_cold | 20 | 5 | 1.212 | 1.34 | +0.128 | 218 | 144 |
| ss_cold | 20 | 6 | 1.442 | 1.445 | +0.003 | 209 | 121 |
| ss_cold | 20 | 7 | 0.7986 | 0.7993 | +0.001 | 207 | 125 |
| ss_cold | 20 | 8 | 1.606 | 2.174 | +0.568 | 263 | 171 |
| ss_cold | 200 | 1 | 1.06 | 1.089 | +0.029 | 220 | 152 |
| ss_cold | 200 | 2 | 1.325 | 1.115 | -0.210 | 220 | 141 |
| ss_cold | 200 | 3 | 0.8075 | 0.8413 | +0.034 | 254 | 191 |
| ss_cold | 200 | 4 | 1.819 | 1.807 | -0.012 | 230 | 166 |
| ss_cold | 200 | 5 | 1.207 | 1.333 | +0.126 | 208 | 149 |
| ss_cold | 200 | 6 | 1.332 | 1.553 | +0.221 | 207 | 150 |
| ss_cold | 200 | 7 | 1.015 | 1.056 | +0.041 | 205 | 156 |
| ss_cold | 200 | 8 | 1.556 | 1.804 | +0.248 | 249 | 202 |
| ss_hot | 20 | 1 | 1.739 | 1.738 | -0.001 | 407 | 279 |
| ss_hot | 20 | 2 | 1.043 | 1.051 | +0.008 | 360 | 237 |
| ss_hot | 20 | 3 | 1.627 | 1.585 | -0.042 | 424 | 287 |
| ss_hot | 20 | 4 | 1.41 | 1.372 | -0.038 | 405 | 298 |
| ss_hot | 20 | 5 | 1.305 | 1.879 | +0.574 | 539 | 391 |
| ss_hot | 20 | 6 | 1.414 | 1.415 | +0.001 | 412 | 303 |
| ss_hot | 20 | 7 | 1.134 | 1.104 | -0.030 | 401 | 297 |
| ss_hot | 20 | 8 | 1.83 | 1.047 | -0.783 | 562 | 506 |
| ss_hot | 200 | 1 | 1.09 | 1.527 | +0.437 | 406 | 298 |
| ss_hot | 200 | 2 | 0.9474 | 0.9572 | +0.010 | 389 | 328 |
| ss_hot | 200 | 3 | 1.758 | 1.761 | +0.003 | 465 | 426 |
| ss_hot | 200 | 4 | 1.343 | 1.343 | +0.000 | 399 | 352 |
| ss_hot | 200 | 5 | 1.214 | 1.799 | +0.585 | 490 | 471 |
| ss_hot | 200 | 6 | 1.528 | 1.225 | -0.303 | 368 | 356 |
| ss_hot | 200 | 7 | 1.832 | 1.832 | +0.000 | 388 | 352 |
| ss_hot | 200 | 8 | 2.178 | 1.148 | -1.030 | 434 | 486 |

Thirty runs moved by less than a trim step (0.5 uA at ss_cold, 0.8 uA at ss_hot), 20 of them by 0.1 uA or
less. Two moved by more. Slow reference ramps at 1 uA/ns on fixed codes (`build/lead/reframp.py`, hand
runs in the sign-off's own run folders) show that both moved toward the slice's true threshold:
- ss_cold 20 uA sample 8, the same codes in both: the reference puts slice 2 at -2.434 uA, the new bench
  at -2.174 and the old at -1.606. The old confirming ramp had placed the crossing in a sampling-offset
  range 8 mV wide (+3.92 to +11.92 mV), the new one in a range of 2.25 mV (+2.84 to +5.09 mV), and the
  reference finds +1.17 to +4.50 mV.
- ss_hot 200 uA sample 8: slice 3 ended on code 16 instead of 17. The reference gives -0.053 uA at code
  16 and +0.957 uA at code 17, and the benches measured -0.076 and +0.954 uA on their own codes, so
  the new code is the better one and each bench measured its own code to 0.02 uA.

The four runs whose codes moved (ss_hot samples 5 and 8 at both lights) are the only runs whose first
ramp started again from lower, because a slice decided one at its first window. That restart now
continues the transient instead of starting a new one, and the first ramp's threshold of slice 3
moved by 0.14 uA (sample 5) and 1.05 uA (sample 8). At sample 5 the 0.14 uA was enough to move the
replayed code from 9 to 8 across a code boundary, and the figure rose from 1.305 to 1.879 uA at 20 uA
and from 1.214 to 1.799 uA at 200 uA. The restart path had been checked by a unit test only, and these
are its first runs. The worst figure of the run, 2.174 uA, stays 1.8 uA under its limit.

## Helper decks with bistable paths

At ss_hot the lane bench's front deck (bias, front end, `dc_sense` and the word clock) solved its
operating point at DAC codes 4, 8, 75 and 77 and failed by every method at 0, 1, 2, 16, 32, 64, 74, 76
and 128. It also failed with the code matched to every average light other than 75 uA. The word clock
is low at time zero, which leaves its `clk2cmos` converter and the set-reset latch of `dc_sense` with more
than one DC solution, and gmin and source stepping wandered between them. Every deck of the lane and the
model now gives each holding latch, flop and converter the state that its own clock levels at time zero
and its last input give, as `.nodeset` lines worked out through the `rx_lane`, `cml_demux` and `deser4`
hierarchy (`model.decks`). Tracking latches and followers get none. At code 64 the front deck failed
before (51 CPU s, "simulation(s) aborted") and solved after in 6.3 CPU s, and the nine failing codes and
three matched lights above all solved (hand runs of 2026-12-21). The cold start's
`operating` deck has no Newton step, so it takes only the CMOS states, because a CML latch there has no
tail current at first. The states left the model's pulse run at tt unchanged to the last digit of every
window sample, with 15302 Newton iterations against 15812, and `deser4.sp` at tt unchanged but for
`word_setup_ps` (2951.6 against 2952.6 ps).

A `.nodeset` guides the operating point but does not hold a state through gmin stepping. At code 64 a
node set of the set-reset latch alone gave a solution with the other output high, a node set of that
output alone failed with `iref` going to NaN, and at code 0 the latch came out balanced (0.466 V on both
sides). Only the converter and the latch set together solved every case tried.

## Start bench

The `start` bench solves, from scratch, the operating point of each deck whose solution depends on the
light and the codes, at the bench's light over every DAC code within 8 of the code that cancels it, at a
neighbour lane's lights and at the overload light, and the whole lane's start at ss_hot. The code comes
from the DAC transfer that the bench measures itself, because benches share no results. A pulse deck cut to
`.tran 5p 5p` failed at its first time point ("timestep too small" on a Cherry-Hooper HBT) after a good
operating point, with and without states (tt), so the bench runs it to 100 ps. At tt and code 83 true
gmin stepping failed under KLU on a singular matrix (`xcore.xsense.x2`, `xtrim3.sp2`) and source stepping
after it, and the repeat on SPARSE 1.3 solved in 1631 iterations. The model bench takes the same fallback.

An `rusage all` inside the lane deck's `.control` block runs before its `.tran`, so it printed zeros and
gave the log two "Total analysis time" lines, which the lane's statistics rightly refuse. The lane deck
keeps `.options acct` for its counts.

## Overload bench: holding latches at their balance

At ss_hot the overload bench's operating point left latches 1 and 2 (phases 0 and 90 low at time zero,
so both hold) at their unstable balance, with both outputs at 2.2155 V until about 50 ps. Node sets did
not change it, because gmin stepping lets them go after its first step. The deck now holds the two
latches' outputs by `.ic` through the operating point, in the state that their balanced inputs give
(zero). That costs about 400 more Newton iterations at ss_hot (909 against 507). From 200 ps on the run is
the same, and `soa_margin_mv` and `heating_k` are unchanged at ss_hot (114.8 mV, 6.815 K) and ff_cold
(17.56 mV, 8.914 K) (runs of 2026-12-21).

## Offset bench: node sets on bistable paths, tried and not kept

The same states were tried on the offset deck at ss_hot, whose solves from scratch take about 2000
Newton iterations each, to see whether they were what those solves lacked. They were not (sample 1 and
2 at 20 and 200 uA, 2026-12-21):
- A solve from scratch in UI 1, dark, took 2037 iterations with no states (CML latch 0 ended at one and
  latch 3 at zero, set by the mismatch, and the `dc_sense` set-reset latch at its balance, 0.460 and
  0.458 V), 2576 with a node set on the set-reset latch, and about 2980 with the CML latches held. Every
  case failed dynamic gmin stepping and converged by true gmin stepping.
- Node sets on the CML latches opposite to the mismatch state ended exactly where no node set ends.
- Node sets changed from point to point need `alterparam` and `reset`, which cost 10 to 27% more
  Newton iterations on four samples with the same figures to the last digit, and `reset` zeroes
  ngspice's counts.
- At ss_cold source stepping left the set-reset latch at its balance even with its node set.
No figure of the offset bench depends on these states, so its deck keeps none, and the cost of its solves
stays open.

## Cherry-Hooper offset against the dark offset

On the logic's codes the lane's Cherry-Hooper output should sit within one DAC step, one `dc_sense` step
and the DC loop's dead band of its dark offset, because the loop ends on either code around its null.
At ss_hot (lane bench by hand on the schematic array, 2026-12-21) it sat 1.27 uA from the dark offset,
outside the 1.21 uA that the mean DAC step near the code (0.944 uA) gave. The loop had ended on code
79, whose measured current lies 1.0 uA below the pattern's mean, and on the word-level model it dithers
between 79 and 80 (ones densities of 100% and 48%). The step from 79 to 80 is a carry of four bits and
measures 1.13 uA, so the bound now takes the larger of the two steps beside the code, 1.40 uA there.
The lane's figure was first averaged over a window that ran 0.55 ns past the light's last bit, where the
light holds its last level, which read -1.0 mV at tt against +0.19 mV over whole pattern periods. The
average now ends with the pattern.

## Lit offsets trimmed away on the model

At ss_hot the word-level model took the slice offsets of the lit pulse run (+4.3 uA on every slice), and
the calibration on the model set trims of sign 1, magnitude 8 on all four slices with the DAC on code 75.
The offset was the front end's alone: `dc_dac` sinks 70.56 uA on code 75 at ss_hot, so the Cherry-Hooper
output sat at +14.76 mV at 3.314 mV/uA. The dark calibration on silicon cannot see that offset, and the
DC loop takes it out at another code. The model benches now measure the DAC transfer (code 0 and each
bit), each slice's trim step and the front end's lit and dark outputs (`model.steps`), and the word-level
model takes the dark offsets (-0.11 to -0.17 uA at ss_hot) with the measured transfer. The calibration then
gives trims at code 0 and the DAC on code 79 (`lane_bench.py --codes-only`, 2026-12-21).

## Step session

One `op` after each `alter` in the step session started gmin stepping again at every point at ss_hot
(41,602 Newton iterations, 102 CPU s) and reported a singular matrix. The points became steps of one `.dc`
sweep of a sequence variable, with every pin a `pwl(v(seq))` source, which took 22,867 iterations. The
open bit switches of the trim DACs and `dc_dac` leave floating emitter and switch nodes, and the trims
alone took 19,300 of them. A 10 Gohm shunt on every node (`rshunt`) brought the session to 8,758
iterations and 17 CPU s, and moved no measured current by more than 5 nA.

## Trim step referred to the input

A trim current integrated over the window into the node capacitance alone gave 0.61 uA a code at ss_hot,
against about 0.8 uA from the offset bench. The trim current also flows through the reset switch while
the slice is reset, which shifts the level that the window starts from. With the switch's resistance
(141 ohm at the reset lines' low level of 1.34 V) added to the window over the capacitance, the step is
0.74 uA a code at ss_hot (hand runs of 2026-12-21). The offset bench's 20 ps latch lag is left out,
because the model samples at the window's close.

## Offset bench: operating points at tt and ff_cold

The offset deck's first operating point (dark, DAC code 0, UI 0, no mismatch) failed at tt and ff_cold,
where the bench stepped sources as at every corner up to 60 C. Source stepping gave up after 35653 Newton
iterations (140 CPU s at ff_cold), and the transient operating point that ngspice tries last stopped on
`xbias.xqref`, which is where it gave up, not the cause. Node sets on the holding latches `xlatch2` and
`xlatch3` and on the `dc_sense` set-reset latch left the tt run at the same 35653 iterations, so the
bistable paths were not the cause. The retry by gmin stepping in the same session failed too, while gmin
stepping on a fresh start solved tt in 2204 iterations (9.3 CPU s), ff_cold in 873, ss_cold in 793 and
ss_hot in 2724. The bench now steps sources at ss_cold alone, where it solves in 339 to 564 iterations, and
steps gmin at every other corner. The start points at ss_cold and ss_hot kept their iteration counts
exactly, and the start bench gave no failure at tt and ff_cold (hand runs of 2026-12-21). Why source
stepping fails at 27 C and at ff_cold, and what a failed source stepping leaves for the retry in the same
session, was not found.

## Array bench: holding latches at their balance

The array bench loads each slice with its latch. At time zero P0 and P90 stand low, so latches 1 and 2
hold, with their inputs balanced on the reset slices. With node sets on their outputs, gmin stepping let
them go and both latches started at their balance (outputs equal within 30 pV at ff_cold). The deck now
holds them at zero by `.ic` through the operating point. The gain spread moved by 0.0001 percentage
points at most (0.19145, 0.50653, 0.3501 and 0.09379% at tt, ss_cold, ss_hot and ff_cold, `signoff sim`
on the extracted array, 2026-12-21).

## Logic timing at the slow corner

The logic as first written missed 3.2 ns by 3.0 ns when synthesised onto the kit's cells and timed
unplaced at `slow_1p08V_125C` with a 5% derate. The worst path ran from the word register through the
PRBS7 checker's 32-bit error popcount into its accumulator, and the offset calibration's code update, the
sequencer's timer and the DC loop's step missed as well. Each had a 32-bit popcount feeding an accumulator
or a compare, or a ripple counter of 16 or 24 bits under the state multiplexers, in one cycle. Every wide
sum and compare now spans two or more W cycles, and the counters run in two halves with the carry
registered a cycle ahead. The unplaced worst path came to 2.25 ns, and the routed flow gives +0.102 ns of
setup slack on an APB input path (`signoff sim signoff/lane.toml flow`, 2026-12-22).

## Logic inputs from the analog side

`bias_ready` steered about 30 sequencer flops directly, and the `dc_sense` decision passed one flop before
several loads. The DC loop holds `dc_sense` at its threshold, where the comparator can resolve late, so
both inputs now pass a two-flop synchroniser (`sync2`). A Yosys test of the elaborated design checks that
each of these ports drives one flop, which drives one more, and failed on the RTL before the repair.

## Time-out written below the count

A time-out compared the timer with its limit for equality, so a limit written below the count already
reached never fired (no time-out within 5000 edges). It now fires once the count reaches or passes the
limit, 3 edges after such a write.

## Start with force in one write

`force_codes` changes on the edge that ends the write, so a write of `CONTROL` with force and start set
ran start for one cycle and cleared every code. A write that sets force now drops its start.

## DAC write during acquisition

A DAC write kept the DC loop's last direction, so its first step after the write looked like a reversal,
and acquisition ended 19 codes from the target (code 100 against 81). A load or a clear now empties the
loop's history and its judging pipeline, and acquisition ends on the target.

## Flow: slack of each corner

The flow's metrics give the worst slack over both corners only, and OpenSTA's `report_worst_slack` takes
no corner here (STA-0562). A report step after the final report writes the slack of each path group at
each corner, and the bench checks its worst against the flow's own metric within 1.5 ps.

## Flow: antenna count

`check_antennas` writes only the violating nets into its report file, which is empty on a clean run, and
its summary goes to the routing log. The bench takes the count from the last summary line in that log and
still requires the report file.
