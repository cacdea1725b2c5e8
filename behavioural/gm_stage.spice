* Steered transconductor, behavioural
.subckt gm_stage inp inn cka ckb ena enb oap oan obp obn cmfb vcc vss ibias

* tail 0.8 mA per volt on the cmfb line
btail tail vss v = 0.8e-3*min(max(v(cmfb)-v(vss), 0), 2)

* 3.5 mS differential, positive input discharges the negative node faster
bsplit split vss v = tanh(3.5e-3*(v(inp)-v(inn))/max(v(tail), 1e-5))
bsteer steer vss v = 0.5*(1+tanh((v(cka)-v(ckb))/0.05))

* slice a takes current only while ena is high too, slice b only while enb is; otherwise it is dumped
bgate gate vss v = 0.5*(1+tanh((v(ena)-v(enb))/0.05))
baps oap vss i = v(tail)*0.5*(1-v(split))*v(steer)*v(gate)*0.5*(1+tanh((v(oap)-v(vss)-0.6)/0.05))
bans oan vss i = v(tail)*0.5*(1+v(split))*v(steer)*v(gate)*0.5*(1+tanh((v(oan)-v(vss)-0.6)/0.05))
bbps obp vss i = v(tail)*0.5*(1-v(split))*(1-v(steer))*(1-v(gate))*0.5*(1+tanh((v(obp)-v(vss)-0.6)/0.05))
bbns obn vss i = v(tail)*0.5*(1+v(split))*(1-v(steer))*(1-v(gate))*0.5*(1+tanh((v(obn)-v(vss)-0.6)/0.05))
.ends gm_stage
