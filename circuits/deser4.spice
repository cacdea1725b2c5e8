* CMOS 1:4 deserialiser
.subckt deser4 d ck ckw q3 q2 q1 q0 vdd vss

* shift clock pair
* ckn comes through a pass gate held on, so that it switches with ckb. A pass-gate latch whose two
* clock phases are skewed floats for the skew and is pushed past the rail by clock injection.
xck1 ck1 ck vdd vss deser4_clock_input
xckb ckb ck1 vdd vss deser4_clock_inverter
xckn ck1 ckn vdd vss deser4_clock_delay
cw_ckn ckn vss 3f
cw_ckb ckb vss 3f

* word clock pair, matched like the shift clock pair
xckw1 ckw1 ckw vdd vss deser4_word_inverter
xckwb ckwb ckw1 vdd vss deser4_word_inverter
xckwn ckw1 ckwn vdd vss deser4_word_delay
cw_ckwn ckwn vss 2f
cw_ckwb ckwb vss 2f

* shift register, masters open while ck is low, newest bit in s0
xm0 d ckn ckb m0 mb0 vdd vss deser4_latch
xs0 m0 ckb ckn s0 sb0 vdd vss deser4_latch
xm1 s0 ckn ckb m1 mb1 vdd vss deser4_latch
xs1 m1 ckb ckn s1 sb1 vdd vss deser4_latch
xm2 s1 ckn ckb m2 mb2 vdd vss deser4_latch
xs2 m2 ckb ckn s2 sb2 vdd vss deser4_latch
xm3 s2 ckn ckb m3 mb3 vdd vss deser4_latch
xs3 m3 ckb ckn s3 sb3 vdd vss deser4_latch

* word flops, masters open while ckw is low
* Latches open while ckw is low would save four latches, but at ss_cold the word then settles 44 ps
* after W and the logic, which takes it on that edge, has no setup time left.
xw0 s3 ckwn ckwb w0 wb0 vdd vss deser4_latch
xq0 w0 ckwb ckwn q0 qb0 vdd vss deser4_word_latch
xw1 s2 ckwn ckwb w1 wb1 vdd vss deser4_latch
xq1 w1 ckwb ckwn q1 qb1 vdd vss deser4_word_latch
xw2 s1 ckwn ckwb w2 wb2 vdd vss deser4_latch
xq2 w2 ckwb ckwn q2 qb2 vdd vss deser4_word_latch
xw3 s0 ckwn ckwb w3 wb3 vdd vss deser4_latch
xq3 w3 ckwb ckwn q3 qb3 vdd vss deser4_word_latch
.ends deser4

* Clock input inverter
.subckt deser4_clock_input y a vdd vss
xmp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; light load on the shared shift clock
xmn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; half the PMOS for equal edges
.ends deser4_clock_input

* Clock inverter
.subckt deser4_clock_inverter y a vdd vss
xmp y a vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u    ; sixteen latch clock gates in about 40 ps
xmn y a vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.26p ad=0.26p ps=2.18u pd=2.18u  ; half the PMOS for equal edges
.ends deser4_clock_inverter

* Clock delay
.subckt deser4_clock_delay a y vdd vss
xmn a vdd y vss sg13_lv_nmos w=0.4u l=0.13u as=0.14p ad=0.14p ps=1.48u pd=1.48u    ; sized so that ckn crosses within 10 ps of ckb
xmp a vss y vdd sg13_lv_pmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u    ; twice the NMOS, same reason
.ends deser4_clock_delay

* Word clock inverter
.subckt deser4_word_inverter y a vdd vss
xmp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u      ; sixteen latch clock gates, W has 1.6 ns to spare
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u      ; half the PMOS for equal edges
.ends deser4_word_inverter

* Word clock delay
.subckt deser4_word_delay a y vdd vss
xmn a vdd y vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u    ; sized so that ckwn crosses within 12 ps of ckwb
xmp a vss y vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u      ; twice the NMOS, same reason
.ends deser4_word_delay

* Static latch, open while en is high
* Every device is the smallest the kit allows. Wider ones give faster edges, and their Miller kick then
* lifts the light nodes beyond the 1.32 V pair limit at ff_cold.
.subckt deser4_latch a en enb y b vdd vss

* input pass gate
xmin a en x vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u    ; least clock injection
xmip a enb x vdd sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u    ; equal to the NMOS, so their injections cancel

* forward inverter
xmfp y x vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u    ; slow rise keeps the next node's kick small
xmfn y x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u    ; minimum

* feedback inverter and its pass gate, on while the input pass gate is off
xmbp b y vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u    ; only holds x
xmbn b y vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u    ; only holds x
xmgn b enb x vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u    ; least clock injection
xmgp b en x vdd sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u     ; equal to the NMOS
.ends deser4_latch

* Word latch, open while en is high, driving the port from y
.subckt deser4_word_latch a en enb y b vdd vss

* input pass gate
xmin a en x vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u    ; least clock injection
xmip a enb x vdd sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u    ; equal to the NMOS

* output inverter
xmfp y x vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u       ; drives the logic input and its wire
xmfn y x vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u    ; half the PMOS

* feedback inverter and its pass gate
xmbp b y vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u    ; only holds x
xmbn b y vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u    ; only holds x
xmgn b enb x vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u    ; least clock injection
xmgp b en x vdd sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u     ; equal to the NMOS
.ends deser4_word_latch
