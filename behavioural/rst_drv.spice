* Reset driver, behavioural
.subckt rst_drv inp inn outp outn vcc vss ibias
cinp inp vss 20f
cinn inn vss 20f

* high vcc (switch off), low vcc - 1.0 V (switch on)
bdiff raw vss v = 0.5*tanh((v(inp)-v(inn))/0.05)
rpole raw pole 1k
cpole pole vss 6f
bp drivep vss v = v(vcc) - 0.5 + v(pole)
bn driven vss v = v(vcc) - 0.5 - v(pole)
rp drivep outp 10
rn driven outn 10
.ends rst_drv
