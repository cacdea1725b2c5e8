* CML latch, behavioural
.subckt cml_latch dp dn ck ckb qp qn vcc vss ibias
xcore dp dn ck ckb qp qn vcc vss cml_latch_model
.ends cml_latch

* tracks while ck > ckb, regenerates otherwise; qp high is vcc, low vcc - 0.3 V
.subckt cml_latch_model dp dn ck ckb qp qn vcc vss
btrack track vss v = 0.5*(1+tanh((v(ck)-v(ckb))/0.04))
bstate vss x i = 1e-3*(v(track)*(tanh((v(dp)-v(dn))/0.01) - v(x)) + (1-v(track))*(1.5*tanh(2*v(x)) - v(x)))
cx x vss 8f
rx x vss 1meg
bp drivep vss v = v(vcc) - 0.15 + 0.15*tanh(3*v(x))
bn driven vss v = v(vcc) - 0.15 - 0.15*tanh(3*v(x))
rp drivep qp 20
rn driven qn 20
cqp qp vss 5f
cqn qn vss 5f
.ends cml_latch_model
