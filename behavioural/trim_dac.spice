* Slice trim DAC, behavioural
.subckt trim_dac outp outn code5 code4 code3 code2 code1 code0 sign vdd vcc vss ibias

* 5.25 uA a step into one node, the sign picks the node
bcode mag vss v = 32*u(v(code5)-v(vdd)/2) + 16*u(v(code4)-v(vdd)/2) + 8*u(v(code3)-v(vdd)/2)
+ + 4*u(v(code2)-v(vdd)/2) + 2*u(v(code1)-v(vdd)/2) + u(v(code0)-v(vdd)/2)
bsp outp vss i = 5.25e-6*v(mag)*u(v(sign)-v(vdd)/2)*0.5*(1+tanh((v(outp)-v(vss)-0.6)/0.05))
bsn outn vss i = 5.25e-6*v(mag)*(1-u(v(sign)-v(vdd)/2))*0.5*(1+tanh((v(outn)-v(vss)-0.6)/0.05))
.ends trim_dac
