* Common-mode loop, behavioural
.subckt cmfb ap an bp bn out vcc vss ibias

* slice average against its target: a window ending 0.35 V down averages about 0.15 V down
bsense err vss v = (v(ap)+v(an)+v(bp)+v(bn))/4 - (v(vcc) - 0.152)
gint vss state err vss 3.8e-3
cint state vss 1p
rleak state vss 1meg

* the state is held within +-2 V so that it does not wind up from the operating point
bclamp state vss i = 0.01*(max(v(state)-2, 0) + min(v(state)+2, 0))
bout out vss v = 1.0 + tanh(v(state))
.ends cmfb
