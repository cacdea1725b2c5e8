* DC sense comparator
.subckt dc_sense inp inn ck code5 code4 code3 code2 code1 code0 sign out vcc vdd vss ibias
* The npn13G2 devices run without self-heating (selft=0), because the model's thermal node
* stalls long transients of the whole lane in ngspice.

* 20 ns low-pass
xrfp inp af vss rppd w=0.5u l=38u b=0           ; 20 kohm, also converts the trim current to a voltage
xrfn inn bf vss rppd w=0.5u l=38u b=0           ; 20 kohm, also converts the trim current to a voltage
xcdiff af bf cap_cmim w=16u l=16u               ; 0.4 pF differential, 20 ns with the 20 kohm legs
xcfp af vss cap_cmim w=11.5u l=11.5u            ; 0.2 pF, common-mode filter
xcfn bf vss cap_cmim w=11.5u l=11.5u            ; 0.2 pF, common-mode filter

* HBT preamplifier, no attenuation ahead of the first offset
xqpa cn af epre vss npn13G2 Nx=1 selft=0                ; 50 uA a side, matched pair sets the input-referred offset
xqpb cp bf epre vss npn13G2 Nx=1 selft=0                ; 50 uA a side, matched pair sets the input-referred offset
xqpt epre ibias epret vss npn13G2 Nx=1 selft=0          ; 100 uA tail
xrpt epret vss vss rppd w=1u l=3.5u b=0         ; 1 kohm, 0.1 V drop
xrtop vcc top vss rppd w=0.5u l=11.3u b=0       ; 6 kohm, drops the loads 0.6 V to hold VCE under 1.5 V
xrla top cn vss rppd w=0.5u l=15u b=0           ; 8 kohm, gain near 15
xrlb top cp vss rppd w=0.5u l=15u b=0           ; 8 kohm, gain near 15

* divider to the CMOS common mode
xrdp cp gp vss rppd w=0.5u l=61u b=0            ; 32 kohm, the 0.2 ratio puts the gates near 0.3 V
xrep gp vss vss rppd w=0.5u l=15.2u b=0         ; 8 kohm, same material so the ratio holds
xrdn cn gn vss rppd w=0.5u l=61u b=0            ; 32 kohm
xren gn vss vss rppd w=0.5u l=15.2u b=0         ; 8 kohm

* trim reference
xqref pref ibias eref vss npn13G2 Nx=1 selft=0          ; about 15 uA through 10 kohm
xrref eref vss vss rppd w=0.5u l=19u b=0        ; 10 kohm
xmpr pref pref vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=25 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 25 units carry the reference
xmpm nref pref vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 2 units, about 1.2 uA
xmnr nref nref vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=32 as=0.1p ad=0.1p ps=1.28u pd=1.28u   ; 32 units, so one unit is the 37 nA step

* binary-weighted sinks with code switches
xmu0 u0 nref vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u     ; one step
xmu1 u1 nref vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=2 as=0.1p ad=0.1p ps=1.28u pd=1.28u     ; two steps
xmu2 u2 nref vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=4 as=0.1p ad=0.1p ps=1.28u pd=1.28u     ; four steps
xmu3 u3 nref vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=8 as=0.1p ad=0.1p ps=1.28u pd=1.28u     ; eight steps
xmu4 u4 nref vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=16 as=0.1p ad=0.1p ps=1.28u pd=1.28u    ; 16 steps
xmu5 u5 nref vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=32 as=0.1p ad=0.1p ps=1.28u pd=1.28u    ; 32 steps
xms0 dsum code0 u0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u     ; minimum switch
xms1 dsum code1 u1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u     ; minimum switch
xms2 dsum code2 u2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u     ; minimum switch
xms3 dsum code3 u3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u     ; minimum switch
xms4 dsum code4 u4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u     ; minimum switch
xms5 dsum code5 u5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u     ; minimum switch

* sign steering through HBT cascodes, which keep the low-pass nodes off the NMOS
* Sign high sinks from the inn side and moves the decision toward ones.
xmip signb sign vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u    ; sign inverter
xmin signb sign vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u            ; half the PMOS, drives two switch gates
xmsn kn sign dsum vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u      ; selects the inn cascode
xmsp kp signb dsum vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u     ; selects the inp cascode
xqcn bf ibias kn vss npn13G2 Nx=1 selft=0               ; cascode, VCE near 1.1 V
xqcp af ibias kp vss npn13G2 Nx=1 selft=0               ; cascode, VCE near 1.1 V

* CMOS preamplifier, keeps comparator kickback off the divider
xmpt ptail pref vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=64 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 64 units, about 38 uA
xmpa bn gp ptail vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=0.76p ad=0.76p ps=5.52u pd=5.52u       ; large area, its offset is divided by the HBT gain
xmpb bp gn ptail vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=0.76p ad=0.76p ps=5.52u pd=5.52u       ; large area, its offset is divided by the HBT gain
* The loads are rppd like the reference resistor. With rhigh loads the output common mode rose from
* 0.43 V at tt to 0.54 V at ss_cold and left the StrongARM pair too little gate drive to regenerate.
xrla2 bn vss vss rppd w=0.5u l=38u b=0          ; 20 kohm, output common mode 0.32 to 0.41 V across the corners
xrlb2 bp vss vss rppd w=0.5u l=38u b=0          ; 20 kohm, output common mode 0.32 to 0.41 V across the corners
xcla bn vss cap_cmim w=5u l=5u                  ; 40 fF, absorbs comparator kickback
xclb bp vss cap_cmim w=5u l=5u                  ; 40 fF, absorbs comparator kickback

* clock inverter
xmcp ckb ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u   ; slow edges keep the kick on the comparator nodes small
xmcn ckb ck vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u   ; half the PMOS

* PMOS StrongARM comparator for the low common mode, evaluates while ck is high
* The input and latch PMOS sit in a well of their own on the tail. With their body at VDD the clock
* edge that kicks x1 and x2 below ground put more than 1.32 V across drain and bulk at 1.26 V.
xmt tail ckb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.76p ad=0.76p ps=5.52u pd=5.52u       ; clocked tail
xm1 x1 bp tail tail sg13_lv_pmos w=4u l=0.25u ng=2 as=0.76p ad=0.76p ps=5.52u pd=5.52u        ; 4 um decides within 1.1 ns at ss_hot, body on the tail
xm2 x2 bn tail tail sg13_lv_pmos w=4u l=0.25u ng=2 as=0.76p ad=0.76p ps=5.52u pd=5.52u        ; 4 um decides within 1.1 ns at ss_hot, body on the tail
xm3 o1 o2 x1 tail sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; latch PMOS, body on the tail
xm4 o2 o1 x2 tail sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; latch PMOS, body on the tail
xm5 o1 o2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; latch NMOS
xm6 o2 o1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; latch NMOS
xmeq o1 ckb o2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; equaliser, keeps the low output from being kicked below ground at reset
xmr1 o1 ckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u       ; reset, small to limit the clock kick
xmr2 o2 ckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u       ; reset, small to limit the clock kick
xmr3 x1 ckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u       ; reset, small to limit the clock kick
xmr4 x2 ckb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u       ; reset, small to limit the clock kick

xco1 o1 vss cap_cmim w=2.5u l=2.5u              ; about 9 fF, holds the clock kick yet lets the outputs regenerate at ss_hot
xco2 o2 vss cap_cmim w=2.5u l=2.5u              ; about 9 fF, same for the other side
cw_tail tail vss 10f                            ; n-well of the four PMOS on the tail

* set-reset latch, NMOS pulls with a weak keeper and no stacked nodes to float
* A stacked NOR latch left a floating node that the comparator edges kicked to 1.41 V at ff_cold.
xmss qb o2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; o2 high sets a one, still 16 times the keeper
xmsr qa o1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     ; o1 high resets, half width so the fall is slower
xmka qa qb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u        ; weak keeper
xmkan qa qb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u       ; weak keeper
xmkb qb qa vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u        ; weak keeper
xmkbn qb qa vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u       ; weak keeper
* The fall of one side kicks the other below ground through the keeper's gate capacitance. At ff_cold
* qb went to -0.2 V when qa fell, and the keeper PMOS saw 1.46 V gate to source.
xcqa qa vss cap_cmim w=3.7u l=3.7u              ; about 20 fF, keeps the kick to 45 mV at ff_cold
xcqb qb vss cap_cmim w=3.7u l=3.7u              ; about 20 fF, same for the other side

* output buffer
xmop outb qa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u               ; small, drives only the output wire
xmon outb qa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u             ; small, drives only the output wire
xmop2 out outb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; small, drives only the output wire
xmon2 out outb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u           ; small, drives only the output wire
cw_out out vss 3f
.ends dc_sense
