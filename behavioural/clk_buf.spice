* Clock buffer, behavioural
.subckt clk_buf inp inn outp outn vcc vss ibias
rterm inp inn 100
cinp inp vss 20f
cinn inn vss 20f

* high vcc - 0.15 V, low vcc - 0.55 V
bdiff raw vss v = 0.2*tanh((v(inp)-v(inn))/0.05)
rpole raw pole 1k
cpole pole vss 6f
bp drivep vss v = v(vcc) - 0.35 + v(pole)
bn driven vss v = v(vcc) - 0.35 - v(pole)
rp drivep outp 15
rn driven outn 15
.ends clk_buf
