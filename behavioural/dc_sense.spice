* DC sense comparator, behavioural
.subckt dc_sense inp inn ck code5 code4 code3 code2 code1 code0 sign out vcc vdd vss ibias
rmidh vdd mid 1meg
rmidl mid vss 1meg

* 20 ns low-pass of the difference
ediff raw vss inp inn 1
rlp raw avg 20k
clp avg vss 1p

* decision with a trim of 0.75 mV a step, the sign lowering the threshold
bdec dec vss v = (v(vdd)-v(vss))*u(v(avg) + 0.75e-3*(32*u(v(code5)-v(mid)) + 16*u(v(code4)-v(mid))
+ + 8*u(v(code3)-v(mid)) + 4*u(v(code2)-v(mid)) + 2*u(v(code1)-v(mid)) + u(v(code0)-v(mid)))
+ * (1-2*u(v(sign)-v(mid)))) + v(vss)

* master-slave flop, taken on the rising edge of ck
smaster dec m mid ck dc_sense_switch
cm m vss 5f
em mb vss m vss 1
sslave mb sl ck mid dc_sense_switch
cs sl vss 5f
eout out vss sl vss 1
.model dc_sense_switch sw(vt=0 vh=0.02 ron=1k roff=1e12)
.ends dc_sense
