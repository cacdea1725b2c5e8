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

The figures below come from the sign-off run `signoff run signoff/lane.toml` of commit b64de86,
made by `.ci/run` in a clean clone on 2026-12-20. Every block ran as transistors from its schematic
with estimated wire loads. No block is extracted yet. The run ended SIGNOFF OPEN, so it is not a
sign-off, and every row that it did not meet stands in `signoff/pending`.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | State |
|---|---|---|---|---|---|---|
| PRBS7 errors, typical corner (`prbs_errors_typical`) | 0 | 0 | | | | met |
| PRBS7 errors, every corner (`prbs_errors`) | 0 | 0 | 32 | 33 | no result | open |
| bits compared (`prbs_bits`) | at least 508 | 386 | 502 | 515 | no result | open |
| worst slice eye, mV (`id_eye`) | at least 60 | 200.4 | 120.4 | 124.9 | no result | open |
| energy, pJ/bit (`energy`) | at most 18 | 14.79 | | | | met |
| safe-area margin, mV (`safe_operating_area`) | at least 0 | -237.2 | -298.5 | -94.5 | no result | open |
| transimpedance, ohm (`transimpedance`) | at least 2000 | 3338 | 3845 | 3310 | 3079 | met |
| bandwidth, GHz (`bandwidth`) | at least 3.5 | 5.77 | 5.23 | 5.00 | 6.39 | met |
| channel loss at 5 GHz, dB (`channel_loss`) | 2.7 to 3.3 | 3.00 | | | | met |

At tt the lane compared only 386 bits, because the Cherry-Hooper output offset settled within
10 mV only at 29 ns, later than the simulated time allows for. The errors at ss_cold and ss_hot
come with an open eye of 120 mV, so they arise behind the slices. At ff_cold ngspice's transient
operating point fails. Each lane run took 2293 to 2710 CPU seconds. The model, the logic, the
offset and overload benches and the drawn array are not built yet, so their rows were not measured.

## Using it

You need the tools of the `chip` machine: ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff` means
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

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the parents `frontend` and `rx_lane` |
| `behavioural/` | behavioural stand-ins for the blocks, used while the lane was first closed |
| `benches/` | ngspice decks and the lane bench, the far-end bench model |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `tests/` | tests of the lane measurements and of the block files |
| `doc/` | design review table and design notes |
