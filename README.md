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

RESULTS_TABLE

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
