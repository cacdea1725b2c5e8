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
* The loop holds the average over the whole cycle, not the hold level. The ratio is set from a slice-pair
* simulation at tt so that the windows end at VCC - 0.35 V, and the end level moves with the reset waveform at
* other corners.
xrref1 vcc ref vss rhigh w=0.5u l=13.69u b=0      ; 44.6 kohm, ref at 0.554 VCC
xrref2 ref tap vss rhigh w=0.5u l=2.47u b=0       ; 8.3 kohm
xrref3 tap vss vss rhigh w=0.5u l=14.45u b=0      ; 47.1 kohm, tap at 0.85 of ref for the clamp

* error amplifier
xqsense sensecol sum emit vss npn13G2 Nx=1 selft=0       ; 50 uA
xrsensecol mirror sensecol vss rppd w=0.5u l=7.56u b=0   ; 4 kohm, keeps the VCE under 1.5 V at ff_cold
xqref out ref emit vss npn13G2 Nx=1 selft=0              ; 50 uA
xqtail emit ibias etail vss npn13G2 Nx=1 selft=0         ; 100 uA from the bias line
xrtail etail vss vss rppd w=1u l=3.5u b=0        ; 1 kohm, 0.1 V like the bias reference
xmload1 mirror mirror vcc vcc sg13_lv_pmos w=8u l=0.3u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u   ; diode, VSG about 0.6 V
xmload2 loaddrain mirror vcc vcc sg13_lv_pmos w=8u l=0.3u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u   ; mirror into the integrating node
xrloaddrain loaddrain out vss rppd w=0.5u l=7.56u b=0   ; 4 kohm, keeps the VDS under 1.32 V with the line low at ss_cold

* clamp the integrator
* While the slices sit at VCC before start-up the integrator would rail and saturate the sinks, and the first
* windows would then pull the nodes far below VCC - 0.35 V. The clamp holds it about 0.2 V above its working level.
xmclamp emit tap out out sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u   ; conducts from about tap + 0.5 V

* loop integrator
xcint out vss cap_cmim w=10.9u l=10.9u           ; 180 fF, sets the loop bandwidth near 85 MHz

* wiring
cw_sum sum vss 4f
cw_out out vss 10f
.ends cmfb
