* Slice trim DAC
.subckt trim_dac outp outn code5 code4 code3 code2 code1 code0 sign vdd vcc vss ibias
* The npn13G2 devices run without self-heating (selft=0), because the model's thermal node
* stalls long transients of the whole lane in ngspice.

* bias the cascodes near VCC - 0.6 V
xrcb1 vcc cbase vss rhigh w=0.5u l=18.4u b=0       ; 60 kohm
xrcb2 cbase vss vss rhigh w=0.5u l=58.5u b=0       ; 190 kohm, a 10 uA divider that tracks VCC
xccb cbase vcc cap_cmim w=8u l=8u                  ; 0.1 pF, holds the base against node edges

* cascode onto the slice nodes
xqcascp outp cbase collp vss npn13G2 Nx=1 selft=0          ; up to 0.48 mA, holds the cells' VCE near 1 V
xqcascn outn cbase colln vss npn13G2 Nx=1 selft=0          ; up to 0.48 mA

* sink from outp when sign is high
xqp0 collp ibias ep0 vss npn13G2 Nx=1 selft=0              ; 7.6 uA, 1 LSB
xrp0 ep0 sp0 vss rppd w=0.5u l=42.21u b=0          ; 22.09 kohm, set by simulation against the line
xmp0 sp0 code0 spn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.30p as=0.30p pd=2.6u ps=2.6u ; scaled with the bit, drop under 5 mV
xqp1 collp ibias ep1 vss npn13G2 Nx=1 selft=0              ; 15.2 uA, 2 LSB
xrp1 ep1 sp1 vss rppd w=1.0u l=37.06u b=0          ; 9.70 kohm, set by simulation against the line
xmp1 sp1 code1 spn vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.60p as=0.60p pd=4.6u ps=4.6u ; scaled with the bit, drop under 5 mV
xqp2 collp ibias ep2 vss npn13G2 Nx=1 selft=0              ; 30.4 uA, 4 LSB
xrp2 ep2 sp2 vss rppd w=1.0u l=16.04u b=0          ; 4.24 kohm, set by simulation against the line
xmp2 sp2 code2 spn vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.20p as=1.20p pd=8.6u ps=8.6u ; scaled with the bit, drop under 5 mV
xqp3 collp ibias ep3 vss npn13G2 Nx=1 selft=0              ; 60.8 uA, 8 LSB
xrp3 ep3 sp3 vss rppd w=1.0u l=6.65u b=0           ; 1.80 kohm, set by simulation against the line
xmp3 sp3 code3 spn vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.40p as=2.40p pd=17.2u ps=17.2u ; scaled with the bit, drop under 5 mV
xqp4 collp ibias ep4 vss npn13G2 Nx=1 selft=0              ; 121.6 uA, 16 LSB
xrp4 ep4 sp4 vss rppd w=2.0u l=5.33u b=0           ; 0.73 kohm, set by simulation against the line
xmp4 sp4 code4 spn vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=4.80p as=4.80p pd=34.4u ps=34.4u ; scaled with the bit, drop under 5 mV
xqp5 collp ibias ep5 vss npn13G2 Nx=1 selft=0 m=2          ; 243.2 uA, 32 LSB
xrp5 ep5 sp5 vss rppd w=4.0u l=5.25u b=0           ; 0.36 kohm, set by simulation against the line
xmp5 sp5 code5 spn vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=9.60p as=9.60p pd=68.8u ps=68.8u ; scaled with the bit, drop under 5 mV
xmpsign spn sign vss vss sg13_lv_nmos w=64u l=0.13u ng=16 ad=19.2p as=19.2p pd=138u ps=138u ; drop under 5 mV at full scale

* sink from outn when sign is low
xqn0 colln ibias en0 vss npn13G2 Nx=1 selft=0              ; 7.6 uA, 1 LSB
xrn0 en0 sn0 vss rppd w=0.5u l=42.21u b=0          ; 22.09 kohm, set by simulation against the line
xmn0 sn0 code0 snn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.30p as=0.30p pd=2.6u ps=2.6u ; scaled with the bit, drop under 5 mV
xqn1 colln ibias en1 vss npn13G2 Nx=1 selft=0              ; 15.2 uA, 2 LSB
xrn1 en1 sn1 vss rppd w=1.0u l=37.06u b=0          ; 9.70 kohm, set by simulation against the line
xmn1 sn1 code1 snn vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.60p as=0.60p pd=4.6u ps=4.6u ; scaled with the bit, drop under 5 mV
xqn2 colln ibias en2 vss npn13G2 Nx=1 selft=0              ; 30.4 uA, 4 LSB
xrn2 en2 sn2 vss rppd w=1.0u l=16.04u b=0          ; 4.24 kohm, set by simulation against the line
xmn2 sn2 code2 snn vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.20p as=1.20p pd=8.6u ps=8.6u ; scaled with the bit, drop under 5 mV
xqn3 colln ibias en3 vss npn13G2 Nx=1 selft=0              ; 60.8 uA, 8 LSB
xrn3 en3 sn3 vss rppd w=1.0u l=6.65u b=0           ; 1.80 kohm, set by simulation against the line
xmn3 sn3 code3 snn vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.40p as=2.40p pd=17.2u ps=17.2u ; scaled with the bit, drop under 5 mV
xqn4 colln ibias en4 vss npn13G2 Nx=1 selft=0              ; 121.6 uA, 16 LSB
xrn4 en4 sn4 vss rppd w=2.0u l=5.33u b=0           ; 0.73 kohm, set by simulation against the line
xmn4 sn4 code4 snn vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=4.80p as=4.80p pd=34.4u ps=34.4u ; scaled with the bit, drop under 5 mV
xqn5 colln ibias en5 vss npn13G2 Nx=1 selft=0 m=2          ; 243.2 uA, 32 LSB
xrn5 en5 sn5 vss rppd w=4.0u l=5.25u b=0           ; 0.36 kohm, set by simulation against the line
xmn5 sn5 code5 snn vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=9.60p as=9.60p pd=68.8u ps=68.8u ; scaled with the bit, drop under 5 mV
xmnsign snn signb vss vss sg13_lv_nmos w=64u l=0.13u ng=16 ad=19.2p as=19.2p pd=138u ps=138u ; drop under 5 mV at full scale

* invert the sign
xminvp signb sign vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; static, minimum drive
xminvn signb sign vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; static, minimum drive

* wiring
cw_outp outp vss 3f
cw_outn outn vss 3f
.ends trim_dac
