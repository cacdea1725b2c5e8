* Clock buffer
.subckt clk_buf inp inn outp outn vcc vss ibias
* The npn13G2 devices run without self-heating (selft=0), because the model's thermal node
* stalls long transients of the whole lane in ngspice.

* input termination
xrterm inp inn vss rppd w=10u l=3.5u b=0          ; 100 ohm differential, matches the 50 ohm bench sides

* switching pair
xq1 outn inp emit vss npn13G2 Nx=1 selft=0                ; 1 mA peak, near peak fT at 0.4 V VCE
xq2 outp inn emit vss npn13G2 Nx=1 selft=0                ; 1 mA peak, near peak fT at 0.4 V VCE

* loads
xrtop vcc top vss rppd w=4u l=2.05u b=0           ; 150 ohm, drops the high level to VCC - 0.15 V
xrlp top outp vss rppd w=2u l=2.82u b=0           ; 400 ohm, 0.4 V swing at 1 mA
xrln top outn vss rppd w=2u l=2.82u b=0           ; 400 ohm, 0.4 V swing at 1 mA

* tail
xrdrop emit tail vss rppd w=1u l=2.05u b=0        ; 600 ohm, keeps the tail VCE under 1.5 V at ff_cold
xqtail tail ibias etail vss npn13G2 Nx=1 selft=0 m=10     ; 1 mA from the bias line
xrtail etail vss vss rppd w=10u l=3.5u b=0        ; 100 ohm, 0.1 V like the bias reference

* wiring
cw_outp outp vss 6f
cw_outn outn vss 6f
.ends clk_buf
