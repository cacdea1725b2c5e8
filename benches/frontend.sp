* Front end: transimpedance, bandwidth and noise from the light input to the Cherry-Hooper output
.include far_end.spice
.include ../circuits/pad_esd.spice
.include ../circuits/tia.spice
.include ../circuits/dc_dac.spice
.include ../circuits/cherry_hooper.spice
.include ../circuits/gm_stage.spice
.include ../circuits/bias.spice
.include ../circuits/frontend.spice

* supplies and bias reference
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref dc 100u
rref vcc iref 1meg
cref vcc iref 0.2p
xbias iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcc 0 bias

* light: 0.15 mW gives 75 uA, 1 mW of small-signal modulation gives 0.5 mA
vlight light 0 dc 0.15 ac 1
xfar light pad vcc 0 far_end
xfardummy 0 dummy vcc 0 far_end

* DAC at code 75 cancels the average photocurrent
vcode7 code7 0 0
vcode6 code6 0 {vdd}
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 {vdd}
vcode2 code2 0 0
vcode1 code1 0 {vdd}
vcode0 code0 0 {vdd}
xfe pad dummy outp outn code7 code6 code5 code4 code3 code2 code1 code0 vcc vdd 0 ib0 frontend

* load: both transconductors with their steering held, integrator nodes at the rail
vcka cka 0 {vcc-0.15}
vckb ckb 0 {vcc-0.55}
vcmfb cmfb 0 0.95
xgma outp outn cka ckb cka ckb vcc vcc vcc vcc cmfb vcc 0 ib1 gm_stage
xgmb outp outn ckb cka ckb cka vcc vcc vcc vcc cmfb vcc 0 ib1 gm_stage

* dc_sense input, estimated until its schematic exists
cw_senseloadp outp 0 5f
cw_senseloadn outn 0 5f

.control
op
let vcm = (v(outp) + v(outn)) / 2
let vdiff_mv = (v(outp) - v(outn)) * 1000
echo "out_cm_v = $&vcm"
echo "out_offset_mv = $&vdiff_mv"

* transimpedance from photocurrent (0.5 mA per mW) to the differential output
ac dec 50 1e6 30e9
let zt = mag(v(outp) - v(outn)) / 0.5e-3
meas ac zt_low find zt at=1e7
let zt3 = zt_low / sqrt(2)
meas ac bw_hz when zt=zt3 fall=1
meas ac zt_max max zt
meas ac zt_5g find zt at=5e9
let zt_ohm = zt_low
let bw_ghz = bw_hz / 1e9
let zt_peak_db = 20 * log10(zt_max / zt_low)
let zt_5ghz_db = 20 * log10(zt_5g / zt_low)
echo "zt_ohm = $&zt_ohm"
set ztv = "$&zt_ohm"
echo "bw_ghz = $&bw_ghz"
echo "zt_peak_db = $&zt_peak_db"
echo "zt_5ghz_db = $&zt_5ghz_db"

* input-referred noise: output noise through the integrate-and-dump window (100 ps), over the low-frequency Zt
noise v(outp,outn) vlight lin 1500 1e6 30e9
setplot noise1
let f = frequency
let x = pi * f * 100e-12
let window = (sin(x) / x) ^ 2
let s2 = onoise_spectrum ^ 2
let band = f le 5e9
let noise_id = sqrt(mean(s2 * window) * (30e9 - 1e6)) / $ztv
let noise_5g = sqrt(mean(s2 * band) * (30e9 - 1e6)) / $ztv
let noise_ua = noise_id * 1e6
let noise_5g_ua = noise_5g * 1e6
echo "noise_ua = $&noise_ua"
echo "noise_5g_ua = $&noise_5g_ua"
rusage all
.endc
.end
