* Clock CML to CMOS converter, behavioural
.subckt clk2cmos inp inn out vcc vdd vss ibias
cinp inp vss 10f
cinn inn vss 10f

* two poles of about 20 ps each, then rail-to-rail on vdd
bdiff raw vss v = tanh((v(inp)-v(inn))/0.03)
r1 raw n1 1k
c1 n1 vss 20f
e2 d2 vss n1 vss 1
r2 d2 n2 1k
c2 n2 vss 20f
bout drive vss v = (v(vdd)-v(vss))*0.5*(1+tanh(3*v(n2))) + v(vss)
rout drive out 50
cout out vss 5f
.ends clk2cmos
