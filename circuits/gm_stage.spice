* Steered transconductor
.subckt gm_stage inp inn cka ckb ena enb oap oan obp obn cmfb vcc vss ibias
* The npn13G2 devices run without self-heating (selft=0), because the model's thermal node
* stalls long transients of the whole lane in ngspice.

* input pair, degenerated between split tails
xq1 col1 inp emit1 vss npn13G2 Nx=1 selft=0              ; 0.4 mA, low noise and small input load
xq2 col2 inn emit2 vss npn13G2 Nx=1 selft=0              ; 0.4 mA, low noise and small input load
xrdegen emit1 emit2 vss rppd w=4u l=2.1u b=0      ; 150 ohm, sets the differential gm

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

* dump pair
* Its base sits at VCC outside the two integration UIs, 0.15 V above the high steer phase, so the current
* of a slice's reset UI goes to VCC and never through the closed reset switches.
xqd1 vcc dump col1 vss npn13G2 Nx=1 selft=0              ; up to 0.75 mA, VCE one VBE
xqd2 vcc dump col2 vss npn13G2 Nx=1 selft=0              ; up to 0.75 mA, VCE one VBE

* dump gates
* Gate a pulls the dump base down while cka and ena are both high, gate b while ckb and enb are.
xqga1 vcc ckb ega vss npn13G2 Nx=1 selft=0               ; 0.6 mA while ckb is high
xqga2 vcc enb ega vss npn13G2 Nx=1 selft=0               ; 0.6 mA while enb is high
xqgar dump mid ega vss npn13G2 Nx=1 selft=0              ; takes the tail while ckb and enb are low
xrgad ega gta vss rppd w=1u l=1.7u b=0           ; 500 ohm, keeps the tail VCE under 1.5 V at ff_cold
xqgat gta ibias egat vss npn13G2 Nx=1 selft=0 m=6        ; 0.6 mA from the bias line
xrgat egat vss vss rppd w=6u l=3.5u b=0          ; 167 ohm, 0.1 V like the bias reference
xqgb1 vcc cka egb vss npn13G2 Nx=1 selft=0               ; 0.6 mA while cka is high
xqgb2 vcc ena egb vss npn13G2 Nx=1 selft=0               ; 0.6 mA while ena is high
xqgbr dump mid egb vss npn13G2 Nx=1 selft=0              ; takes the tail while cka and ena are low
xrgbd egb gtb vss rppd w=1u l=1.7u b=0           ; 500 ohm, keeps the tail VCE under 1.5 V at ff_cold
xqgbt gtb ibias egbt vss npn13G2 Nx=1 selft=0 m=6        ; 0.6 mA from the bias line
xrgbt egbt vss vss rppd w=6u l=3.5u b=0          ; 167 ohm, 0.1 V like the bias reference
xrdump vcc dump vss rppd w=2u l=4.08u b=0        ; 583 ohm, 0.35 V below VCC while a slice integrates

* gate threshold at the clock common mode
xrmida cka mid vss rppd w=0.5u l=36u b=0         ; 20 kohm, averages the steer phases
xrmidb ckb mid vss rppd w=0.5u l=36u b=0         ; 20 kohm
xcmid mid vcc cap_cmim w=12u l=12u               ; 0.22 pF, filters the edges out of the threshold

* common-mode sinks, set by the CMFB line
xqcm1 col1 cmfb ecm1 vss npn13G2 Nx=1 selft=0 m=2        ; 0.2 to 0.6 mA at low density
xrcm1 ecm1 vss vss rppd w=1u l=4.5u b=0          ; 1.2 kohm, degenerates the sink
xqcm2 col2 cmfb ecm2 vss npn13G2 Nx=1 selft=0 m=2        ; 0.2 to 0.6 mA at low density
xrcm2 ecm2 vss vss rppd w=1u l=4.5u b=0          ; 1.2 kohm

* wiring
cw_col1 col1 vss 6f
cw_col2 col2 vss 6f
cw_oap oap vss 5f
cw_oan oan vss 5f
cw_obp obp vss 5f
cw_obn obn vss 5f
cw_dump dump vss 8f
cw_ega ega vss 3f
cw_egb egb vss 3f
.ends gm_stage
