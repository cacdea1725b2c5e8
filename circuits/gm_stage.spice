* Steered transconductor
.subckt gm_stage inp inn cka ckb oap oan obp obn cmfb vcc vss ibias
* The npn13G2 devices run without self-heating (selft=0), because the model's thermal node
* stalls long transients of the whole lane in ngspice.

* input pair, degenerated between split tails
xq1 col1 inp emit1 vss npn13G2 Nx=1 selft=0              ; 0.4 mA, low noise and small input load
xq2 col2 inn emit2 vss npn13G2 Nx=1 selft=0              ; 0.4 mA, low noise and small input load
xrdegen emit1 emit2 vss rppd w=4u l=2.8u b=0      ; 200 ohm, sets the differential gm

* split tails
xqtail1 emit1 ibias etail1 vss npn13G2 Nx=1 selft=0 m=4  ; 0.4 mA at 0.1 mA a device, low density keeps it out of saturation near 0.35 V
xrtail1 etail1 vss vss rppd w=4u l=3.6u b=0      ; 250 ohm, 0.1 V like the bias reference
xqtail2 emit2 ibias etail2 vss npn13G2 Nx=1 selft=0 m=4  ; 0.4 mA at 0.1 mA a device
xrtail2 etail2 vss vss rppd w=4u l=3.6u b=0      ; 250 ohm, 0.1 V like the bias reference

* steering quad
* The inp side feeds the n nodes, so a positive input leaves the p node higher.
xq3 oan cka col1 vss npn13G2 Nx=1 selft=0                ; up to 0.75 mA, VCE 0.3 to 1.0 V
xq4 obn ckb col1 vss npn13G2 Nx=1 selft=0                ; up to 0.75 mA, VCE 0.3 to 1.0 V
xq5 oap cka col2 vss npn13G2 Nx=1 selft=0                ; up to 0.75 mA, VCE 0.3 to 1.0 V
xq6 obp ckb col2 vss npn13G2 Nx=1 selft=0                ; up to 0.75 mA, VCE 0.3 to 1.0 V

* common-mode sinks, set by the CMFB line
xqcm1 col1 cmfb ecm1 vss npn13G2 Nx=1 selft=0 m=2        ; 0.1 to 0.4 mA at low density
xrcm1 ecm1 vss vss rppd w=1u l=13.2u b=0         ; 3.5 kohm, degenerates the sink for low noise
xqcm2 col2 cmfb ecm2 vss npn13G2 Nx=1 selft=0 m=2        ; 0.1 to 0.4 mA at low density
xrcm2 ecm2 vss vss rppd w=1u l=13.2u b=0         ; 3.5 kohm

* wiring
cw_col1 col1 vss 4f
cw_col2 col2 vss 4f
cw_oap oap vss 5f
cw_oan oan vss 5f
cw_obp obp vss 5f
cw_obn obn vss 5f
.ends gm_stage
