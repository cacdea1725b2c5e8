* Optical front end
* ports: pad dummy (signal and dummy pads), outp outn (Cherry-Hooper outputs), code7..code0 (DAC code, VDD levels), vcc vdd vss, ibias (bias line for TIAs, DACs and Cherry-Hooper)
.subckt frontend pad dummy outp outn code7 code6 code5 code4 code3 code2 code1 code0 vcc vdd vss ibias

* pads
xpad pad core vcc vss pad_esd
xpaddummy dummy coredummy vcc vss pad_esd

* DC cancellation, the dummy copy held at code 0
xdac core code7 code6 code5 code4 code3 code2 code1 code0 vdd vss ibias dc_dac
xdacdummy coredummy vss vss vss vss vss vss vss vss vdd vss ibias dc_dac

* transimpedance amplifiers
xtia core tiaout vcc vss ibias tia
xtiadummy coredummy tiadummy vcc vss ibias tia

* TIA to Cherry-Hooper wiring
cw_tiaout tiaout vss 5f
cw_tiadummy tiadummy vss 5f

* gain stage, signal on the inverting input because the TIA inverts
xch tiadummy tiaout outp outn vcc vss ibias cherry_hooper
.ends frontend
