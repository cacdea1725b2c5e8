* Reset line driver
.subckt rst_drv inp inn outp outn vcc vss ibias
* The npn13G2 devices run without self-heating (selft=0), because the model's thermal node
* stalls long transients of the whole lane in ngspice.

* input followers, one VBE down
xrfollow vcc fcol vss rppd w=4u l=2.05u b=0      ; 150 ohm, keeps the follower VCE under 1.5 V at ss_cold
xqfollow1 fcol inp basep vss npn13G2 Nx=1 selft=0        ; 0.5 mA, drives the pair base
xqfollow2 fcol inn basen vss npn13G2 Nx=1 selft=0        ; 0.5 mA, drives the pair base
xrfdrop1 basep fsink1 vss rppd w=1u l=1.02u b=0  ; 300 ohm, keeps the sink VCE under 1.5 V and leaves the tail 0.3 V at ss_cold
xrfdrop2 basen fsink2 vss rppd w=1u l=1.02u b=0  ; 300 ohm
xqfsink1 fsink1 ibias fe1 vss npn13G2 Nx=1 selft=0 m=5   ; 0.5 mA from the bias line
xrfsink1 fe1 vss vss rppd w=5u l=3.5u b=0        ; 200 ohm, 0.1 V like the bias reference
xqfsink2 fsink2 ibias fe2 vss npn13G2 Nx=1 selft=0 m=5   ; 0.5 mA from the bias line
xrfsink2 fe2 vss vss rppd w=5u l=3.5u b=0        ; 200 ohm

* switching pair with cascodes
* The inn side pulls outp down, so outp follows inp.
xqpair1 kp basen emit vss npn13G2 Nx=1 selft=0 m=4       ; 9.5 mA, 2.4 mA a unit emitter, few devices keep the line capacitance low
xqpair2 kn basep emit vss npn13G2 Nx=1 selft=0 m=4       ; 9.5 mA
xqcasc1 outp cbase kp vss npn13G2 Nx=1 selft=0 m=4       ; splits the 1 V swing from the pair to hold VCE under 1.5 V
xqcasc2 outn cbase kn vss npn13G2 Nx=1 selft=0 m=4       ; splits the 1 V swing from the pair

* cascode base at VCC - 0.55 V
xrcb1 vcc cbase vss rppd w=1u l=10.3u b=0        ; 2.75 kohm
xrcb2 cbase vss vss rppd w=1u l=37.4u b=0        ; 9.8 kohm
xccb cbase vss cap_cmim w=20u l=20u              ; 0.6 pF, holds the cascode base against the output edges

* tail current, mirrored from the bias line into an NMOS tail
xqbias pbias_r ibias ebias vss npn13G2 Nx=1 selft=0      ; 100 uA from the bias line
xrbias ebias vss vss rppd w=1u l=3.5u b=0        ; 1 kohm
xrbdrop pgate pbias_r vss rppd w=1u l=23u b=0    ; 6 kohm, keeps the VCE under 1.5 V
xmpb1 pgate pgate vcc vcc sg13_lv_pmos w=8u l=0.3u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u   ; diode
xmpb2 ndrop pgate vcc vcc sg13_lv_pmos w=8u l=0.3u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u   ; 100 uA copy
xrndrop ndrop ngate vss rppd w=1u l=40.1u b=0    ; 10.5 kohm, keeps the PMOS VDS under 1.32 V at ff_cold
xmnb ngate ngate vss vss sg13_lv_nmos w=6u l=0.3u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u   ; diode, 100 uA
xmtail emit ngate vss vss sg13_lv_nmos w=6u l=0.3u ng=1 m=86 ad=2.04p as=2.04p pd=12.68u ps=12.68u   ; 9.5 mA, 0.3 V VDS at ss_cold

* loads
xrload1 vcc outp vss rppd w=10u l=4.0u b=0       ; 110 ohm, 1.05 V at 9.5 mA
xrload2 vcc outn vss rppd w=10u l=4.0u b=0       ; 110 ohm

* wiring
cw_basep basep vss 5f
cw_basen basen vss 5f
cw_outp outp vss 8f
cw_outn outn vss 8f
.ends rst_drv
