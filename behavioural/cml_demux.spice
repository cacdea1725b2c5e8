* CML 1:2 demultiplexer, behavioural
.subckt cml_demux dp dn ck ckb q0p q0n q1p q1n vcc vss ibias

* even path captures on the rising edge of ck, odd path on the falling edge; both update on the falling edge
xmaster0 dp dn ckb ck a1p a1n vcc vss cml_demux_latch
xslave0 a1p a1n ck ckb a2p a2n vcc vss cml_demux_latch
xalign0 a2p a2n ckb ck q0p q0n vcc vss cml_demux_latch
xmaster1 dp dn ck ckb b1p b1n vcc vss cml_demux_latch
xslave1 b1p b1n ckb ck q1p q1n vcc vss cml_demux_latch
.ends cml_demux

.subckt cml_demux_latch dp dn ck ckb qp qn vcc vss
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
.ends cml_demux_latch
