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

These failures were met in the sign-off run of commit b64de86 and are not mended yet:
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
