* Cherry-Hooper gain stage
.subckt cherry_hooper inp inn outp outn vcc vss ibias
* The npn13G2 devices run without self-heating (selft=0), because the model's thermal node
* stalls long transients of the whole lane in ngspice.

* input pair, degenerated between split tails
xq1p k1n inp e1p vss npn13G2 Nx=2 selft=0               ; 0.4 mA, low re
xq1n k1p inn e1n vss npn13G2 Nx=2 selft=0               ; 0.4 mA, low re
xrdeg e1p e1n vss rppd w=1u l=1.0u b=0          ; 330 ohm, sets the gain and the linear range
xt1p e1p ibias et1p vss npn13G2 Nx=1 selft=0 m=4        ; 0.4 mA tail
xt1n e1n ibias et1n vss npn13G2 Nx=1 selft=0 m=4        ; 0.4 mA tail
xrt1p et1p vss vss rppd w=1u l=3.5u b=0 m=4     ; 250 ohm, 0.1 V bias-line law
xrt1n et1n vss vss rppd w=1u l=3.5u b=0 m=4     ; 250 ohm, 0.1 V bias-line law

* input cascodes
* When overload switches the input pair fully, its off side would see nearly VCC. The cascodes
* hold its collectors at two VBE plus 0.5 V, a replica of the TIA output level.
xq1cp c1n cas k1n vss npn13G2 Nx=2 selft=0              ; cascode for xq1p
xq1cn c1p cas k1p vss npn13G2 Nx=2 selft=0              ; cascode for xq1n
xqb ibc ibias eb vss npn13G2 Nx=1 selft=0               ; 100 uA, the bias-line law
xrb eb vss vss rppd w=1u l=3.5u b=0             ; 1 kohm, 0.1 V bias-line law
xrbc pg ibc vss rppd w=1u l=19u b=0             ; 5 kohm, holds xqb VCE under 1.5 V
xmpd pg pg vcc vcc sg13_lv_pmos w=12u l=1u ng=2 as=3.6p ad=3.6p ps=25u pd=25u ; mirror input, wide to keep VSG low
xmpm cas pg vcc vcc sg13_lv_pmos w=12u l=1u ng=2 as=3.6p ad=3.6p ps=25u pd=25u ; 100 uA into the stack
xqd1 cas cas d1 vss npn13G2 Nx=1 selft=0                ; VBE of the stack
xqd2 d1 d1 d2 vss npn13G2 Nx=1 selft=0                  ; VBE of the stack
xrs d2 vss vss rppd w=1u l=19u b=0              ; 5 kohm, 0.5 V at 100 uA
xccas cas vss cap_cmim w=15u l=15u              ; 0.35 pF, AC ground for the cascode bases

* transimpedance pair
* The input pair's current reaches the second stage through the feedback resistors, so the
* second-stage bases sit 0.4 V below its collectors.
xq2p c2n c1p e2 vss npn13G2 Nx=2 selft=0                ; 0.5 mA a side
xq2n c2p c1n e2 vss npn13G2 Nx=2 selft=0                ; 0.5 mA a side
xrc2 e2 ct2 vss rppd w=2u l=2.04u b=0           ; 300 ohm, takes 0.3 V off the tail VCE at overload
xt2 ct2 ibias et2 vss npn13G2 Nx=1 selft=0 m=10         ; 1 mA tail
xrt2 et2 vss vss rppd w=1u l=3.5u b=0 m=10      ; 100 ohm, 0.1 V bias-line law
xrlp vcc c2p vss rppd w=4u l=2.88u b=0          ; 205 ohm, 0.185 V drop sets the output level
xrln vcc c2n vss rppd w=4u l=2.88u b=0          ; 205 ohm, 0.185 V drop sets the output level
xrfp c2p c1n vss rppd w=1u l=3.58u b=0          ; 1 kohm feedback sets the gain
xrfn c2n c1p vss rppd w=1u l=3.58u b=0          ; 1 kohm feedback sets the gain

* output followers
xq3p vcc c2p outp vss npn13G2 Nx=2 selft=0              ; 0.8 mA follower
xq3n vcc c2n outn vss npn13G2 Nx=2 selft=0              ; 0.8 mA follower
xrs3p outp ct3p vss rppd w=2u l=4.3u b=0        ; 600 ohm, takes 0.5 V off the sink VCE at ff
xrs3n outn ct3n vss rppd w=2u l=4.3u b=0        ; 600 ohm, takes 0.5 V off the sink VCE at ff
xt3p ct3p ibias et3p vss npn13G2 Nx=1 selft=0 m=8       ; 0.8 mA sink
xt3n ct3n ibias et3n vss npn13G2 Nx=1 selft=0 m=8       ; 0.8 mA sink
xrt3p et3p vss vss rppd w=1u l=3.5u b=0 m=8     ; 125 ohm, 0.1 V bias-line law
xrt3n et3n vss vss rppd w=1u l=3.5u b=0 m=8     ; 125 ohm, 0.1 V bias-line law

* wiring, outputs run to both transconductors and the DC sense
cw_c1p c1p vss 2f
cw_c1n c1n vss 2f
cw_c2p c2p vss 3f
cw_c2n c2n vss 3f
cw_outp outp vss 10f
cw_outn outn vss 10f
.ends cherry_hooper
