* CML 1:2 demultiplexer
.subckt cml_demux dp dn ck ckb q0p q0n q1p q1n vcc vss ibias

* even path, master-slave-slave: captures on the rising edge of ck
xmaster0 dp dn ckb ck a1p a1n vcc vss ibias cml_latch   ; tracks while ck is low, holds the rising-edge bit
xslave0 a1p a1n ck ckb a2p a2n vcc vss ibias cml_latch  ; passes it while ck is high
xalign0 a2p a2n ckb ck q0p q0n vcc vss ibias cml_latch  ; delays it half a period to the falling edge

* odd path, master-slave: captures on the falling edge of ck
xmaster1 dp dn ck ckb b1p b1n vcc vss ibias cml_latch   ; tracks while ck is high, holds the falling-edge bit
xslave1 b1p b1n ckb ck q1p q1n vcc vss ibias cml_latch  ; passes it at the falling edge

* internal wires
cw_a1p a1p vss 3f
cw_a1n a1n vss 3f
cw_a2p a2p vss 3f
cw_a2n a2n vss 3f
cw_b1p b1p vss 3f
cw_b1n b1n vss 3f
.ends cml_demux
