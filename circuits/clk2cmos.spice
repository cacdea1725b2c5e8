* Clock CML to CMOS converter
.subckt clk2cmos inp inn out vcc vdd vss ibias
* The npn13G2 devices run without self-heating (selft=0), because the model's thermal node
* stalls long transients of the whole lane in ngspice.

* followers, diode shift and divider
xqfp vcc inp ep vss npn13G2 Nx=1 selft=0                ; about 60 uA set by the divider
xqfn vcc inn en vss npn13G2 Nx=1 selft=0                ; about 60 uA set by the divider
xqdp ep ep sp vss npn13G2 Nx=1 selft=0                  ; second VBE of shift
xqdn en en sn vss npn13G2 Nx=1 selft=0                  ; second VBE of shift
xrtp sp gp vss rhigh w=0.5u l=2.4u b=0          ; upper leg, 0.4 ratio puts the gates near 0.3 V
xrbp gp vss vss rhigh w=0.5u l=1.4u b=0         ; lower leg, same material so the ratio holds
xrtn sn gn vss rhigh w=0.5u l=2.4u b=0          ; upper leg, 0.4 ratio puts the gates near 0.3 V
xrbn gn vss vss rhigh w=0.5u l=1.4u b=0         ; lower leg, same material so the ratio holds
xcup sp gp cap_cmim w=5u l=5u                   ; about 40 fF, passes edges at near full swing past the divider
xcun sn gn cap_cmim w=5u l=5u                   ; about 40 fF, passes edges at near full swing past the divider
cw_gp gp vss 2f
cw_gn gn vss 2f

* bias from the line
xqref pbias ibias eref vss npn13G2 Nx=1 selft=0         ; about 35 uA through the 4 kohm emitter resistor
xrref eref vss vss rppd w=0.5u l=7.5u b=0       ; about 4 kohm
xmpb pbias pbias vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; reference diode
xmpt src pbias vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; tail, twice the reference

* PMOS pair with diode loads
xmpp dl gn src vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; small, keeps the divider's load light
xmpn dr gp src vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; small, keeps the divider's load light
xmndl dl dl vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; diode load, low gain and low Miller
xmndr dr dr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; diode load, low gain and low Miller

* mirrors to a push-pull output
xmnl pu dl vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; twice the left branch
xmpu pu pu vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; pull-up mirror diode
xmpo amp pu vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; pull-up
xmno amp dr vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; pull-down, twice the right branch
cw_amp amp vss 1f

* inverters
xmp1 ampb amp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; ratio sets equal rise and fall delay, so the duty cycle stays near 50%
xmn1 ampb amp vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.26p ad=0.26p ps=2.18u pd=2.18u  ; pull-down of the same ratio
xmp2 out ampb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.76p ad=0.76p ps=5.52u pd=5.52u     ; drives eight clock buffer inputs and the clock wire
xmn2 out ampb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.38p ad=0.38p ps=3.52u pd=3.52u     ; half the PMOS for equal edges
cw_out out vss 20f
.ends clk2cmos
