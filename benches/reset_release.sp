* Reset release into the integrator reset gates
.include ../circuits/bias.spice
.include ../circuits/clk_buf.spice
.include ../circuits/rst_drv.spice
.include ../circuits/id_array.spice

* supplies and bias reference
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 100u
rref vcc iref 1meg
cref vcc iref 0.2p
xbias iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcc 0 bias

* bench clock P0 / P180 at 2.5 GHz, 25 ps 20-80 % edges, through 50 ohm a side
vp0 src0 0 pulse({vcc-0.7} {vcc+0.1} 100p 42p 42p 158p 400p)
vp180 src180 0 pulse({vcc+0.1} {vcc-0.7} 100p 42p 42p 158p 400p)
rp0 src0 p0 50
rp180 src180 p180 50

* clock buffer, reset driver, integrators (rst2 low while P0 is high, rst0 low while P180 is high)
xclock p0 p180 ck0 ck180 vcc 0 ib0 clk_buf
xdriver ck0 ck180 rst0 rst2 vcc 0 ib1 rst_drv
xarray s0p s0n s1p s1n s2p s2n s3p s3n rst0 vcc rst2 vcc vcc id_array

* The release time constant is (10-90 %)/2.2 of the rising gate edge, averaged over rst0 and rst2.
.tran 0.2p 3n
.control
run
meas tran high0 max v(rst0) from=2n to=3n
meas tran low0 min v(rst0) from=2n to=3n
meas tran high2 max v(rst2) from=2n to=3n
meas tran low2 min v(rst2) from=2n to=3n
let th0 = low0 + 0.1*(high0-low0)
let tn0 = low0 + 0.9*(high0-low0)
let th2 = low2 + 0.1*(high2-low2)
let tn2 = low2 + 0.9*(high2-low2)
meas tran r10a when v(rst0)=th0 rise=last
meas tran r90a when v(rst0)=tn0 rise=last
meas tran r10b when v(rst2)=th2 rise=last
meas tran r90b when v(rst2)=tn2 rise=last
let release_ps = 1e12*((r90a-r10a)+(r90b-r10b))/(2*2.2)
let swing_v = ((high0-low0)+(high2-low2))/2
echo "release_ps = $&release_ps"
echo "swing_v = $&swing_v"
rusage all
.endc
.end
