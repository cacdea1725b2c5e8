* DC DAC, behavioural
.subckt dc_dac out code7 code6 code5 code4 code3 code2 code1 code0 vdd vss ibias
bsink out vss i = 1e-6*(128*u(v(code7)-v(vdd)/2) + 64*u(v(code6)-v(vdd)/2) + 32*u(v(code5)-v(vdd)/2)
+ + 16*u(v(code4)-v(vdd)/2) + 8*u(v(code3)-v(vdd)/2) + 4*u(v(code2)-v(vdd)/2) + 2*u(v(code1)-v(vdd)/2)
+ + u(v(code0)-v(vdd)/2)) * 0.5*(1+tanh((v(out)-v(vss)-0.3)/0.05))
cout out vss 20f
.ends dc_dac
