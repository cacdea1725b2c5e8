* CMOS 1:4 deserialiser
* Position p sits on q<p>, and q0 holds the oldest of the four bits.
* The flops are true single-phase clocked (TSPC) cells drawn from sg13_lv devices, not kit
* flip-flops: 64 kit flops cost two thirds of the lane's simulation time, and a TSPC flop has a
* third of their devices. Their dynamic nodes hold for at most 1.6 ns, far short of leakage at 105 C.
.subckt deser4 d ck ckw q3 q2 q1 q0 vdd vss

* clock buffers
xck1 ckn ck vdd vss deser4_inverter
xck2 ckb ckn vdd vss deser4_inverter
xword1 ckwn ckw vdd vss deser4_inverter
xword2 ckwb ckwn vdd vss deser4_inverter
cw_ckb ckb vss 4f
cw_ckwb ckwb vss 4f

* shift register, newest bit in s0
xs0 d ckb s0 vdd vss deser4_flop
xs1 s0 ckb s1 vdd vss deser4_flop
xs2 s1 ckb s2 vdd vss deser4_flop
xs3 s2 ckb s3 vdd vss deser4_flop

* word register
xq0 s3 ckwb q0 vdd vss deser4_flop
xq1 s2 ckwb q1 vdd vss deser4_flop
xq2 s1 ckwb q2 vdd vss deser4_flop
xq3 s0 ckwb q3 vdd vss deser4_flop
.ends deser4

* Clock inverter
.subckt deser4_inverter y a vdd vss
xmp y a vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u     ; drives four flop clocks under 30 ps
xmn y a vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u  ; half the PMOS for equal edges
.ends deser4_inverter

* TSPC positive-edge flop
.subckt deser4_flop d ck q vdd vss

* input stage, transparent while ck is low
xm1 a d vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; stacked pull-up, twice the NMOS
xm2 x ck a vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; stacked pull-up, twice the NMOS
xm3 x d vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; minimum practical width

* precharged middle stage
xm4 y ck vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; precharge while ck is low
xm5 y x b vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; evaluate stack
xm6 b ck vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; evaluate stack

* output stage, holds while ck is low
xm7 qb y vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; single pull-up
xm8 qb ck c vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; stacked pull-down
xm9 c y vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; stacked pull-down

* output inverter
xm10 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; restores polarity and drives the next flop
xm11 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; half the PMOS
.ends deser4_flop
