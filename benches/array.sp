* ID array integration gain, slice by slice
.include ../circuits/bias.spice
.include ../circuits/clk_buf.spice
.include ../circuits/rst_drv.spice
.include ../circuits/trim_dac.spice
.include ../circuits/cml_latch.spice

* supplies and bias reference
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 100u
rref vcc iref 1meg
cref vcc iref 0.2p
xbias iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcc 0 bias

* bench phases at 2.5 GHz, 25 ps 20-80 % edges, through 50 ohm a side (UI 0 starts at 121 ps)
vp0 src0 0 pulse({vcc-0.7} {vcc+0.1} 100p 42p 42p 158p 400p)
vp180 src180 0 pulse({vcc+0.1} {vcc-0.7} 100p 42p 42p 158p 400p)
vp90 src90 0 pulse({vcc-0.7} {vcc+0.1} 200p 42p 42p 158p 400p)
vp270 src270 0 pulse({vcc+0.1} {vcc-0.7} 200p 42p 42p 158p 400p)
rp0 src0 p0 50
rp180 src180 p180 50
rp90 src90 p90 50
rp270 src270 p270 50

* clock buffers and reset drivers as wired in the lane
xck0 p0 p180 k0p k0n vcc 0 ib4 clk_buf
xck90 p90 p270 k90p k90n vcc 0 ib4 clk_buf
xck180 p180 p0 k180p k180n vcc 0 ib4 clk_buf
xck270 p270 p90 k270p k270n vcc 0 ib4 clk_buf
xrsta k0p k0n rst0 rst2 vcc 0 ib5 rst_drv
xrstb k90p k90n rst1 rst3 vcc 0 ib5 rst_drv

* array under test
xid s0p s0n s1p s1n s2p s2n s3p s3n rst0 rst1 rst2 rst3 vcc id_array

* slice loads as in the lane: trims at code 0, latches with one demux input each (17 fF a side)
xtrim0 s0p s0n 0 0 0 0 0 0 0 vdd vcc 0 ib1 trim_dac
xtrim1 s1p s1n 0 0 0 0 0 0 0 vdd vcc 0 ib1 trim_dac
xtrim2 s2p s2n 0 0 0 0 0 0 0 vdd vcc 0 ib1 trim_dac
xtrim3 s3p s3n 0 0 0 0 0 0 0 vdd vcc 0 ib1 trim_dac
xlatch0 s0p s0n k270p k270n l0p l0n vcc 0 ib2 cml_latch
xlatch1 s1p s1n k0p k0n l1p l1n vcc 0 ib2 cml_latch
xlatch2 s2p s2n k90p k90n l2p l2n vcc 0 ib2 cml_latch
xlatch3 s3p s3n k180p k180n l3p l3n vcc 0 ib2 cml_latch
* Latches 1 and 2 hold at time zero, where P0 and P90 stand low, and their inputs stand balanced, so
* they start at zero. Latches 0 and 3 track and get no state. The states are .ic holds, because gmin
* stepping let node sets go and left both latches at their balance.
.ic v(l1p)={vcc-0.29} v(l1n)={vcc} v(l2p)={vcc-0.29} v(l2n)={vcc}
cl0p l0p 0 17f
cl0n l0n 0 17f
cl1p l1p 0 17f
cl1n l1n 0 17f
cl2p l2p 0 17f
cl2n l2n 0 17f
cl3p l3p 0 17f
cl3n l3n 0 17f

* Steered gm current in each slice's own window, 0.25 mA into p and 0.55 mA into n, 15 ps edges.
* The window of slice k is UI k, from 121 + 100k ps every 400 ps; 20 kohm stands for the collector's
* output resistance.
.param ip=0.25m in=0.55m
i0p s0p 0 pulse(0 {ip} 113.5p 15p 15p 85p 400p)
i0n s0n 0 pulse(0 {in} 113.5p 15p 15p 85p 400p)
i1p s1p 0 pulse(0 {ip} 213.5p 15p 15p 85p 400p)
i1n s1n 0 pulse(0 {in} 213.5p 15p 15p 85p 400p)
i2p s2p 0 pulse(0 {ip} 313.5p 15p 15p 85p 400p)
i2n s2n 0 pulse(0 {in} 313.5p 15p 15p 85p 400p)
i3p s3p 0 pulse(0 {ip} 413.5p 15p 15p 85p 400p)
i3n s3n 0 pulse(0 {in} 413.5p 15p 15p 85p 400p)
ro0p s0p vcc 20k
ro0n s0n vcc 20k
ro1p s1p vcc 20k
ro1n s1n vcc 20k
ro2p s2p vcc 20k
ro2n s2n vcc 20k
ro3p s3p vcc 20k
ro3n s3n vcc 20k

* Each slice is read at the close of its window in the fourth cycle, when the steer phase falls.
.tran 0.5p 1.8n
.control
run
let d0 = v(s0p)-v(s0n)
meas tran v0 find d0 at=1421p
let d1 = v(s1p)-v(s1n)
meas tran v1 find d1 at=1521p
let d2 = v(s2p)-v(s2n)
meas tran v2 find d2 at=1621p
let d3 = v(s3p)-v(s3n)
meas tran v3 find d3 at=1721p
let gains = vector(4)
let gains[0] = v0
let gains[1] = v1
let gains[2] = v2
let gains[3] = v3
let spread = 100*(vecmax(gains)-vecmin(gains))/mean(gains)
let slice0_mv = 1000*v0
let slice1_mv = 1000*v1
let slice2_mv = 1000*v2
let slice3_mv = 1000*v3
echo "slice0_mv = $&slice0_mv"
echo "slice1_mv = $&slice1_mv"
echo "slice2_mv = $&slice2_mv"
echo "slice3_mv = $&slice3_mv"
echo "gain_spread_pct = $&spread"
rusage all
.endc
.end
