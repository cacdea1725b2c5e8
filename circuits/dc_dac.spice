* DC-cancellation DAC
.subckt dc_dac out code7 code6 code5 code4 code3 code2 code1 code0 vdd vss ibias
* The npn13G2 devices run without self-heating (selft=0), because the model's thermal node
* stalls long transients of the whole lane in ngspice.

* reference current from the bias line
xqt pg ibias et vss npn13G2 Nx=1 selft=0                  ; 100 uA, the bias-line law
xrt et vss vss rppd w=1u l=3.5u b=0               ; 1 kohm, 0.1 V bias-line law
xmpd pg pg vdd vdd sg13_lv_pmos w=160u l=1u ng=16 as=48p ad=48p ps=330u pd=330u ; mirror input, wide so the output saturates with 0.2 V
xmpm gate pg vdd vdd sg13_lv_pmos w=160u l=1u ng=16 as=48p ad=48p ps=330u pd=330u ; mirror output, 100 uA into the reference

* sink reference
* Every sink drops 0.34 V on its source resistor, so its noise stays near that resistor's own
* thermal noise. The resistors are rppd because rhigh, 33% high at ss_cold, would lift the gate
* out of the PMOS mirror's headroom under VDD. The short sinks keep Cgs small, so the source
* degeneration still works at 5 GHz.
xmr gate gate sr vss sg13_lv_nmos w=4u l=0.2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; reference at 25 uA/um
xrr sr vss vss rppd w=4u l=52.04u b=0 ; 3.4 kohm, 0.34 V at 100 uA
xcgate gate vss cap_cmim w=50u l=50u              ; 3.7 pF, filters reference noise above 10 MHz

* binary sinks at the reference density, switched at the foot
* Source resistors are trimmed for 1 uA steps at tt (narrow devices run off the square law).
xm7 out gate e7 vss sg13_lv_nmos w=5.12u l=0.2u ng=1 as=1.54p ad=1.54p ps=10.8u pd=10.8u ; 128 uA at the reference density
xr7 e7 s7 vss rppd w=4u l=38.99u b=0 ; 2.55 kohm, 0.34 V drop
xs7 s7 code7 vss vss sg13_lv_nmos w=20.0u l=0.13u ng=4 as=6p ad=6p ps=42.4u pd=42.4u ; switch, Ron near 1% of xr7
xm6 out gate e6 vss sg13_lv_nmos w=2.56u l=0.2u ng=1 as=0.768p ad=0.768p ps=5.72u pd=5.72u ; 64 uA at the reference density
xr6 e6 s6 vss rppd w=4u l=75.05u b=0 ; 4.9 kohm, 0.34 V drop
xs6 s6 code6 vss vss sg13_lv_nmos w=10.0u l=0.13u ng=2 as=3p ad=3p ps=21.2u pd=21.2u ; switch, Ron near 1% of xr6
xm5 out gate e5 vss sg13_lv_nmos w=1.28u l=0.2u ng=1 as=0.384p ad=0.384p ps=3.16u pd=3.16u ; 32 uA at the reference density
xr5 e5 s5 vss rppd w=2u l=72.59u b=0 ; 9.47 kohm, 0.34 V drop
xs5 s5 code5 vss vss sg13_lv_nmos w=5.0u l=0.13u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u ; switch, Ron near 1% of xr5
xm4 out gate e4 vss sg13_lv_nmos w=0.64u l=0.2u ng=1 as=0.192p ad=0.192p ps=1.88u pd=1.88u ; 16 uA at the reference density
xr4 e4 s4 vss rppd w=2u l=141.68u b=0 ; 18.5 kohm, 0.34 V drop
xs4 s4 code4 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u ; switch, Ron near 1% of xr4
xm3 out gate e3 vss sg13_lv_nmos w=0.32u l=0.2u ng=1 as=0.096p ad=0.096p ps=1.24u pd=1.24u ; 8 uA at the reference density
xr3 e3 s3 vss rppd w=1u l=140.88u b=0 ; 36.7 kohm, 0.34 V drop
xs3 s3 code3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u ; switch, Ron near 1% of xr3
xm2 out gate e2 vss sg13_lv_nmos w=0.16u l=0.2u ng=1 as=0.048p ad=0.048p ps=0.92u pd=0.92u ; 4 uA at the reference density
xr2 e2 s2 vss rppd w=0.5u l=154.45u b=0 ; 80.5 kohm, 0.34 V drop
xs2 s2 code2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u ; switch, Ron near 1% of xr2
xm1 out gate e1 vss sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u ; 2 uA, minimum width
xr1 e1 s1 vss rppd w=0.5u l=363.79u b=0 ; 189 kohm, 0.34 V drop
xs1 s1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; switch, Ron near 1% of xr1
xm0 out gate e0 vss sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u ; 1 uA, minimum width
xr0 e0 s0 vss rppd w=0.5u l=813.64u b=0 ; 423 kohm, 0.34 V drop
xs0 s0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; switch, Ron near 1% of xr0

* wiring
cw_out out vss 3f
cw_gate gate vss 5f
.ends dc_dac
