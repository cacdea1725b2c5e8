* TIA, behavioural
.subckt tia in out vcc vss ibias

* input held one VBE up, 40 ohm seen from the pad
rin in sense 40
vsense sense vbe 0
vvbe vbe vss 0.85

* 1.2 kohm transimpedance, inverting, 9 GHz pole
btrans raw vss v = 1.7 - 1200*i(vsense)
rpole raw pole 1k
cpole pole vss 17.7f
eout drive vss pole vss 1
rout drive out 20
.ends tia
