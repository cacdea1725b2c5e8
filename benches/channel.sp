* Channel loss: optical modulation to the current into the front end
.include far_end.spice
.include ../circuits/pad_esd.spice
.include ../circuits/tia.spice
.include ../circuits/dc_dac.spice
.include ../circuits/bias.spice

* supplies and bias reference
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref dc 100u
rref vcc iref 1meg
cref vcc iref 0.2p
xbias iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcc 0 bias

* optical power, 1 mW of modulation in the small-signal run
vlight light 0 dc 0 ac 1
xfar light pad vcc 0 far_end

* pad, then the front-end input with its DAC at code 0
* The pad and its clamps belong to the far end as the specification describes it, so the current
* is sensed between pad_esd and the TIA input.
xpad pad core vcc 0 pad_esd
vsense core in 0
xtia in out vcc 0 ib0 tia
xdac in 0 0 0 0 0 0 0 0 vdd 0 ib1 dc_dac

.control
ac dec 50 1e6 20e9
meas ac ilow find i(vsense) at=1e6
let ratio = mag(i(vsense)) / 0.5e-3
meas ac gain_5g find ratio at=5e9
let loss = -20 * log10(gain_5g)
let lowratio = abs(ilow) / 0.5e-3
echo "low_frequency_ratio = $&lowratio"
echo "loss_db = $&loss"
.endc
.end
