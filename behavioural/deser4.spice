* 1:4 deserialiser, behavioural
.subckt deser4 d ck ckw q3 q2 q1 q0 vdd vss
rmidh vdd mid 1meg
rmidl mid vss 1meg

* shift register on the rising edge of ck: s3 holds the oldest bit
xs0 d ck s0 mid vss deser4_flop
xs1 s0 ck s1 mid vss deser4_flop
xs2 s1 ck s2 mid vss deser4_flop
xs3 s2 ck s3 mid vss deser4_flop

* word register on the rising edge of ckw: q0 the oldest bit
xw0 s3 ckw q0 mid vss deser4_flop
xw1 s2 ckw q1 mid vss deser4_flop
xw2 s1 ckw q2 mid vss deser4_flop
xw3 s0 ckw q3 mid vss deser4_flop
.ends deser4

* switched-capacitor master-slave flop, levels kept by unity buffers
.subckt deser4_flop d ck q mid vss
smaster d m mid ck deser4_switch
cm m vss 5f
em mb vss m vss 1
sslave mb sl ck mid deser4_switch
cs sl vss 5f
eq q vss sl vss 1
.model deser4_switch sw(vt=0 vh=0.02 ron=1k roff=1e12)
.ends deser4_flop
