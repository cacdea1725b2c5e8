* Cherry-Hooper amplifier, behavioural
.subckt cherry_hooper inp inn outp outn vcc vss ibias

* gain 2.5, 6 GHz pole
bdiff raw vss v = 0.45*tanh(2.5*(v(inp)-v(inn))/0.45)
rpole raw pole 1k
cpole pole vss 26.5f

* followers, 1.4 V common mode
bp drivep vss v = 1.4 + 0.5*v(pole)
bn driven vss v = 1.4 - 0.5*v(pole)
rp drivep outp 20
rn driven outn 20
.ends cherry_hooper
