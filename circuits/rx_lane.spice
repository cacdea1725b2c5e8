* Receive lane
.subckt rx_lane pad dummy
+ p0p p0n p90p p90n p180p p180n p270p p270n
+ d90p d90n d135p d135n d180p d180n d225p d225n shiftp shiftn wordp wordn iref
+ dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim0_5 trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim0_sign
+ trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 trim1_sign
+ trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim2_sign
+ trim3_5 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 trim3_sign
+ sense5 sense4 sense3 sense2 sense1 sense0 sense_sign
+ word31 word30 word29 word28 word27 word26 word25 word24 word23 word22 word21 word20 word19 word18 word17 word16
+ word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0
+ wclk dcout vcc vdd vss

* bias lines: 0 front end, 1 gm, cmfb and trims, 2 slice latches, 3 demuxes,
* 4 phase buffers, 5 reset drivers, 6 converters, 7 dc_sense and the other clock buffers
xbias iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcc vss bias

* front end
xfront pad dummy chp chn dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vcc vdd vss ib0 frontend

* phase buffers
xck0 p0p p0n k0p k0n vcc vss ib4 clk_buf
xck90 p90p p90n k90p k90n vcc vss ib4 clk_buf
xck180 p180p p180n k180p k180n vcc vss ib4 clk_buf
xck270 p270p p270n k270p k270n vcc vss ib4 clk_buf

* steered transconductors: A feeds slices 0 and 2, B slices 1 and 3
xgma chp chn k270p k270n k0p k0n s0p s0n s2p s2n cmfba vcc vss ib1 gm_stage
xgmb chp chn k180n k180p k90p k90n s1p s1n s3p s3n cmfbb vcc vss ib1 gm_stage
xcmfba s0p s0n s2p s2n cmfba vcc vss ib1 cmfb
xcmfbb s1p s1n s3p s3n cmfbb vcc vss ib1 cmfb

* integrators, reset drivers and trims
xid s0p s0n s1p s1n s2p s2n s3p s3n rst0 rst1 rst2 rst3 vcc id_array
xrsta k0p k0n rst0 rst2 vcc vss ib5 rst_drv
xrstb k90p k90n rst1 rst3 vcc vss ib5 rst_drv
xtrim0 s0p s0n trim0_5 trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim0_sign vdd vcc vss ib1 trim_dac
xtrim1 s1p s1n trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 trim1_sign vdd vcc vss ib1 trim_dac
xtrim2 s2p s2n trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim2_sign vdd vcc vss ib1 trim_dac
xtrim3 s3p s3n trim3_5 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 trim3_sign vdd vcc vss ib1 trim_dac

* slice latches, each tracking on its own steer phase
xlatch0 s0p s0n k270p k270n l0p l0n vcc vss ib2 cml_latch
xlatch1 s1p s1n k0p k0n l1p l1n vcc vss ib2 cml_latch
xlatch2 s2p s2n k90p k90n l2p l2n vcc vss ib2 cml_latch
xlatch3 s3p s3n k180p k180n l3p l3n vcc vss ib2 cml_latch

* demultiplexers on D90, D135, D180 and D225
xckd0 d90p d90n e0p e0n vcc vss ib7 clk_buf
xckd1 d135p d135n e1p e1n vcc vss ib7 clk_buf
xckd2 d180p d180n e2p e2n vcc vss ib7 clk_buf
xckd3 d225p d225n e3p e3n vcc vss ib7 clk_buf
xdemux0 l0p l0n e0p e0n m00p m00n m01p m01n vcc vss ib3 cml_demux
xdemux1 l1p l1n e1p e1n m10p m10n m11p m11n vcc vss ib3 cml_demux
xdemux2 l2p l2n e2p e2n m20p m20n m21p m21n vcc vss ib3 cml_demux
xdemux3 l3p l3n e3p e3n m30p m30n m31p m31n vcc vss ib3 cml_demux

* shift clock and word clock to CMOS
xckshift shiftp shiftn ksp ksn vcc vss ib7 clk_buf
xckword wordp wordn kwp kwn vcc vss ib7 clk_buf
xshift ksp ksn sclk vcc vdd vss ib6 clk2cmos
xword kwp kwn wclk vcc vdd vss ib6 clk2cmos

* converters and deserialisers: slice k, demux output h and position p give word bit k + 4h + 8p
xconv00 m00p m00n c00 vcc vdd vss ib6 cml2cmos
xconv01 m01p m01n c01 vcc vdd vss ib6 cml2cmos
xconv10 m10p m10n c10 vcc vdd vss ib6 cml2cmos
xconv11 m11p m11n c11 vcc vdd vss ib6 cml2cmos
xconv20 m20p m20n c20 vcc vdd vss ib6 cml2cmos
xconv21 m21p m21n c21 vcc vdd vss ib6 cml2cmos
xconv30 m30p m30n c30 vcc vdd vss ib6 cml2cmos
xconv31 m31p m31n c31 vcc vdd vss ib6 cml2cmos
xdeser00 c00 sclk wclk word24 word16 word8 word0 vdd vss deser4
xdeser01 c01 sclk wclk word28 word20 word12 word4 vdd vss deser4
xdeser10 c10 sclk wclk word25 word17 word9 word1 vdd vss deser4
xdeser11 c11 sclk wclk word29 word21 word13 word5 vdd vss deser4
xdeser20 c20 sclk wclk word26 word18 word10 word2 vdd vss deser4
xdeser21 c21 sclk wclk word30 word22 word14 word6 vdd vss deser4
xdeser30 c30 sclk wclk word27 word19 word11 word3 vdd vss deser4
xdeser31 c31 sclk wclk word31 word23 word15 word7 vdd vss deser4

* DC sense on the Cherry-Hooper outputs
xsense chp chn wclk sense5 sense4 sense3 sense2 sense1 sense0 sense_sign dcout vcc vdd vss ib7 dc_sense
.ends rx_lane
