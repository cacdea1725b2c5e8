* Shunt-feedback TIA
.subckt tia in out vcc vss ibias
* The npn13G2 devices run without self-heating (selft=0), because the model's thermal node
* stalls long transients of the whole lane in ngspice.

* input stage and cascode
xq1 c1 in vss vss npn13G2 Nx=4 selft=0                   ; 1.5 mA, wide for low re and rb, so loop gain and noise hold
xq2 out cas c1 vss npn13G2 Nx=2 selft=0                  ; cascode, keeps the Miller capacitance of xq1 off the input
xrc vcc out vss rppd w=4u l=8.3u b=0             ; 560 ohm, sets 1.5 mA with the output at two VBE

* feedback follower and level shift
* The output is the cascode collector, two VBE up, so the Cherry-Hooper pair keeps its tail
* headroom. The follower shifts it down by one VBE into the feedback resistor, which carries no
* DC current once the DAC cancels the average photocurrent. Its collector diode keeps VCE under
* 1.5 V at ff and overload, where a resistor would not because the follower current moves.
xq3 c3 out fb vss npn13G2 Nx=2 selft=0                   ; follower, 0.5 mA
xqc3 vcc vcc c3 vss npn13G2 Nx=2 selft=0                 ; diode, drops one VBE so xq3 stays below 1.5 V VCE
xq4 fb ibias e4 vss npn13G2 Nx=1 selft=0 m=5             ; 0.5 mA follower sink
xr4 e4 vss vss rppd w=1u l=3.5u b=0 m=5          ; 200 ohm, 0.1 V bias-line law
xrf fb in vss rppd w=1u l=4.5u b=0               ; 1.24 kohm feedback sets Zt

* wiring
cw_c1 c1 vss 2f
cw_fb fb vss 3f

* cascode bias, two VBE plus a small step
xrcb vcc cas vss rppd w=1u l=19u b=0             ; 5 kohm, about 150 uA
xqd1 cas cas d1 vss npn13G2 Nx=1 selft=0                 ; VBE of the stack
xqd2 d1x d1x vss vss npn13G2 Nx=1 selft=0                ; VBE of the stack
xrd d1 d1x vss rppd w=1u l=3.5u b=0              ; 1 kohm, lifts xq1 VCE to about 0.85 V
xccb cas vss cap_cmim w=15u l=15u                ; 0.35 pF, AC ground for the cascode base
.ends tia
