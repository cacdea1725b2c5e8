* Common-mode feedback
.subckt cmfb ap an bp bn out vcc vss ibias
* The npn13G2 devices run without self-heating (selft=0), because the model's thermal node
* stalls long transients of the whole lane in ngspice.

* sense the four nodes, scaled to 0.6 of their average
xrsense1 ap sum vss rhigh w=0.5u l=49u b=0        ; 160 kohm, draws about 6 uA from each node
xrsense2 an sum vss rhigh w=0.5u l=49u b=0        ; 160 kohm
xrsense3 bp sum vss rhigh w=0.5u l=49u b=0        ; 160 kohm
xrsense4 bn sum vss rhigh w=0.5u l=49u b=0        ; 160 kohm
xrsense5 sum vss vss rhigh w=0.5u l=18.4u b=0     ; 60 kohm, sets the 0.6 ratio

* reference
* The loop holds the average over the whole cycle, not the hold level. The ratio is set from a slice
* simulation at tt so that the windows end near VCC - 0.35 V, and the end level moves with the corner.
* Keep the divider near 8 kohm at ref. At 25 kohm the base current and collector-base capacitance of
* the reference device moved ref along with the sensed level and left the pair a few millivolts of error,
* which slowed the loop to 20 to 45 MHz in the lane.
xrref1a vcc cbase vss rhigh w=1.5u l=6.7u b=0     ; 7.3 kohm, cascode base at 0.78 VCC
xrref1b cbase ref vss rhigh w=1.5u l=6.74u b=0    ; 7.4 kohm, ref at 0.559 VCC
xrref2 ref tap vss rhigh w=1.5u l=2.5u b=0        ; 2.8 kohm
xrref3 tap vss vss rhigh w=1.5u l=14.59u b=0      ; 15.8 kohm, tap at 0.85 of ref for the clamp

* error amplifier
xqsense scasc sum emit vss npn13G2 Nx=1 selft=0          ; 50 uA
xqscasc sensecol cbase scasc vss npn13G2 Nx=1 selft=0    ; cascode, holds the sense VCE near 0.5 V when the line is low
xrsensecol mirror sensecol vss rppd w=0.5u l=7.56u b=0   ; 4 kohm, keeps the VCE under 1.5 V at ff_cold
xqref out ref emit vss npn13G2 Nx=1 selft=0              ; 50 uA
xqtail emit ibias etail vss npn13G2 Nx=1 selft=0         ; 100 uA from the bias line
xrtail etail vss vss rppd w=1u l=3.5u b=0        ; 1 kohm, 0.1 V like the bias reference
xmload1 mirror mirror vcc vcc sg13_lv_pmos w=8u l=0.3u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u   ; diode, VSG about 0.6 V
* The cascode splits the mirror's drop, so each device stays under 1.32 V with the line anywhere from
* 0.15 V to the clamp. Its body is tied to its source in its own well, because a body on VCC would see
* the whole drop to the line.
xmload2 csrc mirror vcc vcc sg13_lv_pmos w=8u l=0.3u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u   ; mirror into the integrating node
xmcasc loaddrain tap csrc csrc sg13_lv_pmos w=8u l=0.3u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u   ; cascode, holds the mirror drain near tap + 0.6 V
xrloaddrain loaddrain out vss rppd w=0.5u l=7.56u b=0   ; 4 kohm, takes part of the drop at full current

* clamp the integrator
* While the slices sit at VCC before start-up the integrator would rail and saturate the sinks, and the first
* windows would then pull the nodes far below VCC - 0.35 V. The clamp holds it about 0.2 V above its working level.
xmclamp emit tap out out sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u   ; conducts from about tap + 0.5 V

* loop integrator
xcint out vss cap_cmim w=14u l=14u               ; 300 fF, loop near 50 MHz at ss_hot and 100 MHz at ff_cold

* wiring
cw_sum sum vss 4f
cw_cbase cbase vss 2f
cw_out out vss 10f
.ends cmfb
