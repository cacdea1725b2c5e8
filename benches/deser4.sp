* Deserialiser words from the lane's shift clock and data edges
.include ../circuits/bias.spice
.include ../circuits/clk_buf.spice
.include ../circuits/clk2cmos.spice
.include ../circuits/cml2cmos.spice
.include ../circuits/deser4.spice

* supplies and bias reference
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 100u
rref vcc iref 1meg
cref vcc iref 0.2p
xbias iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcc 0 bias

* shift clock rising 360 ps after P0 (P0 rises at 450 ps) and W 400 ps later, 25 ps 20-80 % edges, 50 ohm a side
vshiftp shiftp_src 0 pulse({vcc+0.1} {vcc-0.7} 389.167p 41.667p 41.667p 358.333p 800p)
vshiftn shiftn_src 0 pulse({vcc-0.7} {vcc+0.1} 389.167p 41.667p 41.667p 358.333p 800p)
vwordp wordp_src 0 pulse({vcc-0.7} {vcc+0.1} 1189.167p 41.667p 41.667p 1558.333p 3200p)
vwordn wordn_src 0 pulse({vcc+0.1} {vcc-0.7} 1189.167p 41.667p 41.667p 1558.333p 3200p)
rshiftp shiftp_src shiftp 50
rshiftn shiftn_src shiftn 50
rwordp wordp_src wordp 50
rwordn wordn_src wordn 50

* shift clock and W to CMOS, as in the lane
xckshift shiftp shiftn ksp ksn vcc 0 ib7 clk_buf
xckword wordp wordn kwp kwn vcc 0 ib7 clk_buf
xshift ksp ksn sclk vcc vdd 0 ib6 clk2cmos
xword kwp kwn wclk vcc vdd 0 ib6 clk2cmos
* the dc_sense clock inverter and the logic's clock input
cload_wclk wclk 0 5f

* Demux outputs of slice k change where the lane's do, 22 ps after the fall of its D clock (250 + 100 k ps),
* with 30 ps edges and 0.29 V a side. Data interval j holds PRBS7 bit 32 w + k + 4 h + 8 p of the
* pattern, with w = (j + 3) / 4 and p = (j + 3) mod 4, so every W edge after the first closes one
* 32-bit word of the pattern.
vd00p d00p_src 0 pwl(0 {vcc-0.29} 257p {vcc-0.29} 287p {vcc} 1057p {vcc} 1087p {vcc-0.29} 1857p {vcc-0.29} 1887p {vcc} 2657p {vcc} 2687p {vcc-0.29} 5057p {vcc-0.29} 5087p {vcc} 8257p {vcc} 8287p {vcc-0.29} 9857p {vcc-0.29} 9887p {vcc} 10657p {vcc} 10687p {vcc-0.29} 13057p {vcc-0.29} 13087p {vcc} 13857p {vcc} 13887p {vcc-0.29} 14657p {vcc-0.29} 14687p {vcc})
vd00n d00n_src 0 pwl(0 {vcc} 257p {vcc} 287p {vcc-0.29} 1057p {vcc-0.29} 1087p {vcc} 1857p {vcc} 1887p {vcc-0.29} 2657p {vcc-0.29} 2687p {vcc} 5057p {vcc} 5087p {vcc-0.29} 8257p {vcc-0.29} 8287p {vcc} 9857p {vcc} 9887p {vcc-0.29} 10657p {vcc-0.29} 10687p {vcc} 13057p {vcc} 13087p {vcc-0.29} 13857p {vcc-0.29} 13887p {vcc} 14657p {vcc} 14687p {vcc-0.29})
vd01p d01p_src 0 pwl(0 {vcc} 257p {vcc} 287p {vcc-0.29} 1057p {vcc-0.29} 1087p {vcc} 4257p {vcc} 4287p {vcc-0.29} 5057p {vcc-0.29} 5087p {vcc} 6657p {vcc} 6687p {vcc-0.29} 9057p {vcc-0.29} 9087p {vcc} 10657p {vcc} 10687p {vcc-0.29} 11457p {vcc-0.29} 11487p {vcc} 12257p {vcc} 12287p {vcc-0.29} 13857p {vcc-0.29} 13887p {vcc} 14657p {vcc} 14687p {vcc-0.29} 15457p {vcc-0.29} 15487p {vcc})
vd01n d01n_src 0 pwl(0 {vcc-0.29} 257p {vcc-0.29} 287p {vcc} 1057p {vcc} 1087p {vcc-0.29} 4257p {vcc-0.29} 4287p {vcc} 5057p {vcc} 5087p {vcc-0.29} 6657p {vcc-0.29} 6687p {vcc} 9057p {vcc} 9087p {vcc-0.29} 10657p {vcc-0.29} 10687p {vcc} 11457p {vcc} 11487p {vcc-0.29} 12257p {vcc-0.29} 12287p {vcc} 13857p {vcc} 13887p {vcc-0.29} 14657p {vcc-0.29} 14687p {vcc} 15457p {vcc} 15487p {vcc-0.29})
vd10p d10p_src 0 pwl(0 {vcc-0.29} 357p {vcc-0.29} 387p {vcc} 1157p {vcc} 1187p {vcc-0.29} 1957p {vcc-0.29} 1987p {vcc} 3557p {vcc} 3587p {vcc-0.29} 5157p {vcc-0.29} 5187p {vcc} 7557p {vcc} 7587p {vcc-0.29} 8357p {vcc-0.29} 8387p {vcc} 9157p {vcc} 9187p {vcc-0.29} 9957p {vcc-0.29} 9987p {vcc} 10757p {vcc} 10787p {vcc-0.29} 12357p {vcc-0.29} 12387p {vcc})
vd10n d10n_src 0 pwl(0 {vcc} 357p {vcc} 387p {vcc-0.29} 1157p {vcc-0.29} 1187p {vcc} 1957p {vcc} 1987p {vcc-0.29} 3557p {vcc-0.29} 3587p {vcc} 5157p {vcc} 5187p {vcc-0.29} 7557p {vcc-0.29} 7587p {vcc} 8357p {vcc} 8387p {vcc-0.29} 9157p {vcc-0.29} 9187p {vcc} 9957p {vcc} 9987p {vcc-0.29} 10757p {vcc-0.29} 10787p {vcc} 12357p {vcc} 12387p {vcc-0.29})
vd11p d11p_src 0 pwl(0 {vcc-0.29} 1157p {vcc-0.29} 1187p {vcc} 1957p {vcc} 1987p {vcc-0.29} 2757p {vcc-0.29} 2787p {vcc} 5157p {vcc} 5187p {vcc-0.29} 5957p {vcc-0.29} 5987p {vcc} 8357p {vcc} 8387p {vcc-0.29} 9957p {vcc-0.29} 9987p {vcc} 11557p {vcc} 11587p {vcc-0.29} 13157p {vcc-0.29} 13187p {vcc} 13957p {vcc} 13987p {vcc-0.29} 14757p {vcc-0.29} 14787p {vcc} 15557p {vcc} 15587p {vcc-0.29})
vd11n d11n_src 0 pwl(0 {vcc} 1157p {vcc} 1187p {vcc-0.29} 1957p {vcc-0.29} 1987p {vcc} 2757p {vcc} 2787p {vcc-0.29} 5157p {vcc-0.29} 5187p {vcc} 5957p {vcc} 5987p {vcc-0.29} 8357p {vcc-0.29} 8387p {vcc} 9957p {vcc} 9987p {vcc-0.29} 11557p {vcc-0.29} 11587p {vcc} 13157p {vcc} 13187p {vcc-0.29} 13957p {vcc-0.29} 13987p {vcc} 14757p {vcc} 14787p {vcc-0.29} 15557p {vcc-0.29} 15587p {vcc})
vd20p d20p_src 0 pwl(0 {vcc} 3657p {vcc} 3687p {vcc-0.29} 4457p {vcc-0.29} 4487p {vcc} 5257p {vcc} 5287p {vcc-0.29} 8457p {vcc-0.29} 8487p {vcc} 10857p {vcc} 10887p {vcc-0.29} 13257p {vcc-0.29} 13287p {vcc} 14057p {vcc} 14087p {vcc-0.29} 15657p {vcc-0.29} 15687p {vcc})
vd20n d20n_src 0 pwl(0 {vcc-0.29} 3657p {vcc-0.29} 3687p {vcc} 4457p {vcc} 4487p {vcc-0.29} 5257p {vcc-0.29} 5287p {vcc} 8457p {vcc} 8487p {vcc-0.29} 10857p {vcc-0.29} 10887p {vcc} 13257p {vcc} 13287p {vcc-0.29} 14057p {vcc-0.29} 14087p {vcc} 15657p {vcc} 15687p {vcc-0.29})
vd21p d21p_src 0 pwl(0 {vcc-0.29} 457p {vcc-0.29} 487p {vcc} 1257p {vcc} 1287p {vcc-0.29} 2057p {vcc-0.29} 2087p {vcc} 2857p {vcc} 2887p {vcc-0.29} 3657p {vcc-0.29} 3687p {vcc} 4457p {vcc} 4487p {vcc-0.29} 5257p {vcc-0.29} 5287p {vcc} 10857p {vcc} 10887p {vcc-0.29} 15657p {vcc-0.29} 15687p {vcc})
vd21n d21n_src 0 pwl(0 {vcc} 457p {vcc} 487p {vcc-0.29} 1257p {vcc-0.29} 1287p {vcc} 2057p {vcc} 2087p {vcc-0.29} 2857p {vcc-0.29} 2887p {vcc} 3657p {vcc} 3687p {vcc-0.29} 4457p {vcc-0.29} 4487p {vcc} 5257p {vcc} 5287p {vcc-0.29} 10857p {vcc-0.29} 10887p {vcc} 15657p {vcc} 15687p {vcc-0.29})
vd30p d30p_src 0 pwl(0 {vcc-0.29} 557p {vcc-0.29} 587p {vcc} 1357p {vcc} 1387p {vcc-0.29} 2957p {vcc-0.29} 2987p {vcc} 3757p {vcc} 3787p {vcc-0.29} 5357p {vcc-0.29} 5387p {vcc} 6957p {vcc} 6987p {vcc-0.29} 7757p {vcc-0.29} 7787p {vcc} 9357p {vcc} 9387p {vcc-0.29} 10157p {vcc-0.29} 10187p {vcc} 10957p {vcc} 10987p {vcc-0.29} 11757p {vcc-0.29} 11787p {vcc} 13357p {vcc} 13387p {vcc-0.29} 14157p {vcc-0.29} 14187p {vcc})
vd30n d30n_src 0 pwl(0 {vcc} 557p {vcc} 587p {vcc-0.29} 1357p {vcc-0.29} 1387p {vcc} 2957p {vcc} 2987p {vcc-0.29} 3757p {vcc-0.29} 3787p {vcc} 5357p {vcc} 5387p {vcc-0.29} 6957p {vcc-0.29} 6987p {vcc} 7757p {vcc} 7787p {vcc-0.29} 9357p {vcc-0.29} 9387p {vcc} 10157p {vcc} 10187p {vcc-0.29} 10957p {vcc-0.29} 10987p {vcc} 11757p {vcc} 11787p {vcc-0.29} 13357p {vcc-0.29} 13387p {vcc} 14157p {vcc} 14187p {vcc-0.29})
vd31p d31p_src 0 pwl(0 {vcc-0.29} 2957p {vcc-0.29} 2987p {vcc} 3757p {vcc} 3787p {vcc-0.29} 7757p {vcc-0.29} 7787p {vcc} 9357p {vcc} 9387p {vcc-0.29} 12557p {vcc-0.29} 12587p {vcc} 13357p {vcc} 13387p {vcc-0.29} 14157p {vcc-0.29} 14187p {vcc} 14957p {vcc} 14987p {vcc-0.29})
vd31n d31n_src 0 pwl(0 {vcc} 2957p {vcc} 2987p {vcc-0.29} 3757p {vcc-0.29} 3787p {vcc} 7757p {vcc} 7787p {vcc-0.29} 9357p {vcc-0.29} 9387p {vcc} 12557p {vcc} 12587p {vcc-0.29} 13357p {vcc-0.29} 13387p {vcc} 14157p {vcc} 14187p {vcc-0.29} 14957p {vcc-0.29} 14987p {vcc})
rd00p d00p_src d00p 50
rd00n d00n_src d00n 50
rd01p d01p_src d01p 50
rd01n d01n_src d01n 50
rd10p d10p_src d10p 50
rd10n d10n_src d10n 50
rd11p d11p_src d11p 50
rd11n d11n_src d11n 50
rd20p d20p_src d20p 50
rd20n d20n_src d20n 50
rd21p d21p_src d21p 50
rd21n d21n_src d21n 50
rd30p d30p_src d30p 50
rd30n d30n_src d30n 50
rd31p d31p_src d31p 50
rd31n d31n_src d31n 50

* converters and deserialisers: slice k, demux output h and position p give word bit k + 4h + 8p
xconv00 d00p d00n c00 vcc vdd 0 ib6 cml2cmos
xconv01 d01p d01n c01 vcc vdd 0 ib6 cml2cmos
xconv10 d10p d10n c10 vcc vdd 0 ib6 cml2cmos
xconv11 d11p d11n c11 vcc vdd 0 ib6 cml2cmos
xconv20 d20p d20n c20 vcc vdd 0 ib6 cml2cmos
xconv21 d21p d21n c21 vcc vdd 0 ib6 cml2cmos
xconv30 d30p d30n c30 vcc vdd 0 ib6 cml2cmos
xconv31 d31p d31n c31 vcc vdd 0 ib6 cml2cmos
xdeser00 c00 sclk wclk word24 word16 word8 word0 vdd 0 deser4
xdeser01 c01 sclk wclk word28 word20 word12 word4 vdd 0 deser4
xdeser10 c10 sclk wclk word25 word17 word9 word1 vdd 0 deser4
xdeser11 c11 sclk wclk word29 word21 word13 word5 vdd 0 deser4
xdeser20 c20 sclk wclk word26 word18 word10 word2 vdd 0 deser4
xdeser21 c21 sclk wclk word30 word22 word14 word6 vdd 0 deser4
xdeser30 c30 sclk wclk word27 word19 word11 word3 vdd 0 deser4
xdeser31 c31 sclk wclk word31 word23 word15 word7 vdd 0 deser4

* logic inputs on the word
cload0 word0 0 3f
cload1 word1 0 3f
cload2 word2 0 3f
cload3 word3 0 3f
cload4 word4 0 3f
cload5 word5 0 3f
cload6 word6 0 3f
cload7 word7 0 3f
cload8 word8 0 3f
cload9 word9 0 3f
cload10 word10 0 3f
cload11 word11 0 3f
cload12 word12 0 3f
cload13 word13 0 3f
cload14 word14 0 3f
cload15 word15 0 3f
cload16 word16 0 3f
cload17 word17 0 3f
cload18 word18 0 3f
cload19 word19 0 3f
cload20 word20 0 3f
cload21 word21 0 3f
cload22 word22 0 3f
cload23 word23 0 3f
cload24 word24 0 3f
cload25 word25 0 3f
cload26 word26 0 3f
cload27 word27 0 3f
cload28 word28 0 3f
cload29 word29 0 3f
cload30 word30 0 3f
cload31 word31 0 3f

* ports, converter outputs and every deserialiser node, for the word check and the safe-area check
.save v(vdd) v(shiftp) v(shiftn) v(sclk) v(wclk) v(d00p) v(d00n) v(d01p) v(d01n) v(d10p)
+ v(d10n) v(d11p) v(d11n) v(d20p) v(d20n) v(d21p) v(d21n) v(d30p) v(d30n) v(d31p)
+ v(d31n) v(c00) v(c01) v(c10) v(c11) v(c20) v(c21) v(c30) v(c31) v(word0)
+ v(word1) v(word2) v(word3) v(word4) v(word5) v(word6) v(word7) v(word8) v(word9) v(word10)
+ v(word11) v(word12) v(word13) v(word14) v(word15) v(word16) v(word17) v(word18) v(word19) v(word20)
+ v(word21) v(word22) v(word23) v(word24) v(word25) v(word26) v(word27) v(word28) v(word29) v(word30)
+ v(word31)
.save v(xdeser00.ck1) v(xdeser00.ckb) v(xdeser00.ckn) v(xdeser00.ckw1) v(xdeser00.ckwb) v(xdeser00.ckwn) v(xdeser00.m0) v(xdeser00.m1) v(xdeser00.m2) v(xdeser00.m3)
+ v(xdeser00.mb0) v(xdeser00.mb1) v(xdeser00.mb2) v(xdeser00.mb3) v(xdeser00.s0) v(xdeser00.s1) v(xdeser00.s2) v(xdeser00.s3) v(xdeser00.sb0) v(xdeser00.sb1)
+ v(xdeser00.sb2) v(xdeser00.sb3) v(xdeser00.w0) v(xdeser00.w1) v(xdeser00.w2) v(xdeser00.w3) v(xdeser00.wb0) v(xdeser00.wb1) v(xdeser00.wb2) v(xdeser00.wb3)
+ v(xdeser00.qb0) v(xdeser00.qb1) v(xdeser00.qb2) v(xdeser00.qb3) v(xdeser00.xm0.x) v(xdeser00.xm1.x) v(xdeser00.xm2.x) v(xdeser00.xm3.x) v(xdeser00.xs0.x) v(xdeser00.xs1.x)
+ v(xdeser00.xs2.x) v(xdeser00.xs3.x) v(xdeser00.xw0.x) v(xdeser00.xw1.x) v(xdeser00.xw2.x) v(xdeser00.xw3.x) v(xdeser00.xq0.x) v(xdeser00.xq1.x) v(xdeser00.xq2.x) v(xdeser00.xq3.x)
.save v(xdeser01.ck1) v(xdeser01.ckb) v(xdeser01.ckn) v(xdeser01.ckw1) v(xdeser01.ckwb) v(xdeser01.ckwn) v(xdeser01.m0) v(xdeser01.m1) v(xdeser01.m2) v(xdeser01.m3)
+ v(xdeser01.mb0) v(xdeser01.mb1) v(xdeser01.mb2) v(xdeser01.mb3) v(xdeser01.s0) v(xdeser01.s1) v(xdeser01.s2) v(xdeser01.s3) v(xdeser01.sb0) v(xdeser01.sb1)
+ v(xdeser01.sb2) v(xdeser01.sb3) v(xdeser01.w0) v(xdeser01.w1) v(xdeser01.w2) v(xdeser01.w3) v(xdeser01.wb0) v(xdeser01.wb1) v(xdeser01.wb2) v(xdeser01.wb3)
+ v(xdeser01.qb0) v(xdeser01.qb1) v(xdeser01.qb2) v(xdeser01.qb3) v(xdeser01.xm0.x) v(xdeser01.xm1.x) v(xdeser01.xm2.x) v(xdeser01.xm3.x) v(xdeser01.xs0.x) v(xdeser01.xs1.x)
+ v(xdeser01.xs2.x) v(xdeser01.xs3.x) v(xdeser01.xw0.x) v(xdeser01.xw1.x) v(xdeser01.xw2.x) v(xdeser01.xw3.x) v(xdeser01.xq0.x) v(xdeser01.xq1.x) v(xdeser01.xq2.x) v(xdeser01.xq3.x)
.save v(xdeser10.ck1) v(xdeser10.ckb) v(xdeser10.ckn) v(xdeser10.ckw1) v(xdeser10.ckwb) v(xdeser10.ckwn) v(xdeser10.m0) v(xdeser10.m1) v(xdeser10.m2) v(xdeser10.m3)
+ v(xdeser10.mb0) v(xdeser10.mb1) v(xdeser10.mb2) v(xdeser10.mb3) v(xdeser10.s0) v(xdeser10.s1) v(xdeser10.s2) v(xdeser10.s3) v(xdeser10.sb0) v(xdeser10.sb1)
+ v(xdeser10.sb2) v(xdeser10.sb3) v(xdeser10.w0) v(xdeser10.w1) v(xdeser10.w2) v(xdeser10.w3) v(xdeser10.wb0) v(xdeser10.wb1) v(xdeser10.wb2) v(xdeser10.wb3)
+ v(xdeser10.qb0) v(xdeser10.qb1) v(xdeser10.qb2) v(xdeser10.qb3) v(xdeser10.xm0.x) v(xdeser10.xm1.x) v(xdeser10.xm2.x) v(xdeser10.xm3.x) v(xdeser10.xs0.x) v(xdeser10.xs1.x)
+ v(xdeser10.xs2.x) v(xdeser10.xs3.x) v(xdeser10.xw0.x) v(xdeser10.xw1.x) v(xdeser10.xw2.x) v(xdeser10.xw3.x) v(xdeser10.xq0.x) v(xdeser10.xq1.x) v(xdeser10.xq2.x) v(xdeser10.xq3.x)
.save v(xdeser11.ck1) v(xdeser11.ckb) v(xdeser11.ckn) v(xdeser11.ckw1) v(xdeser11.ckwb) v(xdeser11.ckwn) v(xdeser11.m0) v(xdeser11.m1) v(xdeser11.m2) v(xdeser11.m3)
+ v(xdeser11.mb0) v(xdeser11.mb1) v(xdeser11.mb2) v(xdeser11.mb3) v(xdeser11.s0) v(xdeser11.s1) v(xdeser11.s2) v(xdeser11.s3) v(xdeser11.sb0) v(xdeser11.sb1)
+ v(xdeser11.sb2) v(xdeser11.sb3) v(xdeser11.w0) v(xdeser11.w1) v(xdeser11.w2) v(xdeser11.w3) v(xdeser11.wb0) v(xdeser11.wb1) v(xdeser11.wb2) v(xdeser11.wb3)
+ v(xdeser11.qb0) v(xdeser11.qb1) v(xdeser11.qb2) v(xdeser11.qb3) v(xdeser11.xm0.x) v(xdeser11.xm1.x) v(xdeser11.xm2.x) v(xdeser11.xm3.x) v(xdeser11.xs0.x) v(xdeser11.xs1.x)
+ v(xdeser11.xs2.x) v(xdeser11.xs3.x) v(xdeser11.xw0.x) v(xdeser11.xw1.x) v(xdeser11.xw2.x) v(xdeser11.xw3.x) v(xdeser11.xq0.x) v(xdeser11.xq1.x) v(xdeser11.xq2.x) v(xdeser11.xq3.x)
.save v(xdeser20.ck1) v(xdeser20.ckb) v(xdeser20.ckn) v(xdeser20.ckw1) v(xdeser20.ckwb) v(xdeser20.ckwn) v(xdeser20.m0) v(xdeser20.m1) v(xdeser20.m2) v(xdeser20.m3)
+ v(xdeser20.mb0) v(xdeser20.mb1) v(xdeser20.mb2) v(xdeser20.mb3) v(xdeser20.s0) v(xdeser20.s1) v(xdeser20.s2) v(xdeser20.s3) v(xdeser20.sb0) v(xdeser20.sb1)
+ v(xdeser20.sb2) v(xdeser20.sb3) v(xdeser20.w0) v(xdeser20.w1) v(xdeser20.w2) v(xdeser20.w3) v(xdeser20.wb0) v(xdeser20.wb1) v(xdeser20.wb2) v(xdeser20.wb3)
+ v(xdeser20.qb0) v(xdeser20.qb1) v(xdeser20.qb2) v(xdeser20.qb3) v(xdeser20.xm0.x) v(xdeser20.xm1.x) v(xdeser20.xm2.x) v(xdeser20.xm3.x) v(xdeser20.xs0.x) v(xdeser20.xs1.x)
+ v(xdeser20.xs2.x) v(xdeser20.xs3.x) v(xdeser20.xw0.x) v(xdeser20.xw1.x) v(xdeser20.xw2.x) v(xdeser20.xw3.x) v(xdeser20.xq0.x) v(xdeser20.xq1.x) v(xdeser20.xq2.x) v(xdeser20.xq3.x)
.save v(xdeser21.ck1) v(xdeser21.ckb) v(xdeser21.ckn) v(xdeser21.ckw1) v(xdeser21.ckwb) v(xdeser21.ckwn) v(xdeser21.m0) v(xdeser21.m1) v(xdeser21.m2) v(xdeser21.m3)
+ v(xdeser21.mb0) v(xdeser21.mb1) v(xdeser21.mb2) v(xdeser21.mb3) v(xdeser21.s0) v(xdeser21.s1) v(xdeser21.s2) v(xdeser21.s3) v(xdeser21.sb0) v(xdeser21.sb1)
+ v(xdeser21.sb2) v(xdeser21.sb3) v(xdeser21.w0) v(xdeser21.w1) v(xdeser21.w2) v(xdeser21.w3) v(xdeser21.wb0) v(xdeser21.wb1) v(xdeser21.wb2) v(xdeser21.wb3)
+ v(xdeser21.qb0) v(xdeser21.qb1) v(xdeser21.qb2) v(xdeser21.qb3) v(xdeser21.xm0.x) v(xdeser21.xm1.x) v(xdeser21.xm2.x) v(xdeser21.xm3.x) v(xdeser21.xs0.x) v(xdeser21.xs1.x)
+ v(xdeser21.xs2.x) v(xdeser21.xs3.x) v(xdeser21.xw0.x) v(xdeser21.xw1.x) v(xdeser21.xw2.x) v(xdeser21.xw3.x) v(xdeser21.xq0.x) v(xdeser21.xq1.x) v(xdeser21.xq2.x) v(xdeser21.xq3.x)
.save v(xdeser30.ck1) v(xdeser30.ckb) v(xdeser30.ckn) v(xdeser30.ckw1) v(xdeser30.ckwb) v(xdeser30.ckwn) v(xdeser30.m0) v(xdeser30.m1) v(xdeser30.m2) v(xdeser30.m3)
+ v(xdeser30.mb0) v(xdeser30.mb1) v(xdeser30.mb2) v(xdeser30.mb3) v(xdeser30.s0) v(xdeser30.s1) v(xdeser30.s2) v(xdeser30.s3) v(xdeser30.sb0) v(xdeser30.sb1)
+ v(xdeser30.sb2) v(xdeser30.sb3) v(xdeser30.w0) v(xdeser30.w1) v(xdeser30.w2) v(xdeser30.w3) v(xdeser30.wb0) v(xdeser30.wb1) v(xdeser30.wb2) v(xdeser30.wb3)
+ v(xdeser30.qb0) v(xdeser30.qb1) v(xdeser30.qb2) v(xdeser30.qb3) v(xdeser30.xm0.x) v(xdeser30.xm1.x) v(xdeser30.xm2.x) v(xdeser30.xm3.x) v(xdeser30.xs0.x) v(xdeser30.xs1.x)
+ v(xdeser30.xs2.x) v(xdeser30.xs3.x) v(xdeser30.xw0.x) v(xdeser30.xw1.x) v(xdeser30.xw2.x) v(xdeser30.xw3.x) v(xdeser30.xq0.x) v(xdeser30.xq1.x) v(xdeser30.xq2.x) v(xdeser30.xq3.x)
.save v(xdeser31.ck1) v(xdeser31.ckb) v(xdeser31.ckn) v(xdeser31.ckw1) v(xdeser31.ckwb) v(xdeser31.ckwn) v(xdeser31.m0) v(xdeser31.m1) v(xdeser31.m2) v(xdeser31.m3)
+ v(xdeser31.mb0) v(xdeser31.mb1) v(xdeser31.mb2) v(xdeser31.mb3) v(xdeser31.s0) v(xdeser31.s1) v(xdeser31.s2) v(xdeser31.s3) v(xdeser31.sb0) v(xdeser31.sb1)
+ v(xdeser31.sb2) v(xdeser31.sb3) v(xdeser31.w0) v(xdeser31.w1) v(xdeser31.w2) v(xdeser31.w3) v(xdeser31.wb0) v(xdeser31.wb1) v(xdeser31.wb2) v(xdeser31.wb3)
+ v(xdeser31.qb0) v(xdeser31.qb1) v(xdeser31.qb2) v(xdeser31.qb3) v(xdeser31.xm0.x) v(xdeser31.xm1.x) v(xdeser31.xm2.x) v(xdeser31.xm3.x) v(xdeser31.xs0.x) v(xdeser31.xs1.x)
+ v(xdeser31.xs2.x) v(xdeser31.xs3.x) v(xdeser31.xw0.x) v(xdeser31.xw1.x) v(xdeser31.xw2.x) v(xdeser31.xw3.x) v(xdeser31.xq0.x) v(xdeser31.xq1.x) v(xdeser31.xq2.x) v(xdeser31.xq3.x)

* Holding cells in their states at time zero, where the shift clock is high and W low. The masters and
* word latches hold, and each takes the level that its converter's first data level gives.
.nodeset v(c00)=0 v(c01)={vdd} v(c10)=0 v(c11)=0 v(c20)={vdd} v(c21)=0
.nodeset v(c30)=0 v(c31)=0 v(sclk)={vdd} v(wclk)=0 v(word0)=0 v(word1)=0
.nodeset v(word10)={vdd} v(word11)=0 v(word12)={vdd} v(word13)=0 v(word14)=0 v(word15)=0
.nodeset v(word16)=0 v(word17)=0 v(word18)={vdd} v(word19)=0 v(word2)={vdd} v(word20)={vdd}
.nodeset v(word21)=0 v(word22)=0 v(word23)=0 v(word24)=0 v(word25)=0 v(word26)={vdd}
.nodeset v(word27)=0 v(word28)={vdd} v(word29)=0 v(word3)=0 v(word30)=0 v(word31)=0
.nodeset v(word4)={vdd} v(word5)=0 v(word6)=0 v(word7)=0 v(word8)=0 v(word9)=0
.nodeset v(xconv00.amp)=0 v(xconv00.ampb)={vdd} v(xconv01.amp)={vdd} v(xconv01.ampb)=0 v(xconv10.amp)=0 v(xconv10.ampb)={vdd}
.nodeset v(xconv11.amp)=0 v(xconv11.ampb)={vdd} v(xconv20.amp)={vdd} v(xconv20.ampb)=0 v(xconv21.amp)=0 v(xconv21.ampb)={vdd}
.nodeset v(xconv30.amp)=0 v(xconv30.ampb)={vdd} v(xconv31.amp)=0 v(xconv31.ampb)={vdd} v(xdeser00.m0)={vdd} v(xdeser00.m1)={vdd}
.nodeset v(xdeser00.m2)={vdd} v(xdeser00.m3)={vdd} v(xdeser00.mb0)=0 v(xdeser00.mb1)=0 v(xdeser00.mb2)=0 v(xdeser00.mb3)=0
.nodeset v(xdeser00.qb0)={vdd} v(xdeser00.qb1)={vdd} v(xdeser00.qb2)={vdd} v(xdeser00.qb3)={vdd} v(xdeser00.xm0.x)=0 v(xdeser00.xm1.x)=0
.nodeset v(xdeser00.xm2.x)=0 v(xdeser00.xm3.x)=0 v(xdeser00.xq0.x)={vdd} v(xdeser00.xq1.x)={vdd} v(xdeser00.xq2.x)={vdd} v(xdeser00.xq3.x)={vdd}
.nodeset v(xdeser01.m0)=0 v(xdeser01.m1)=0 v(xdeser01.m2)=0 v(xdeser01.m3)=0 v(xdeser01.mb0)={vdd} v(xdeser01.mb1)={vdd}
.nodeset v(xdeser01.mb2)={vdd} v(xdeser01.mb3)={vdd} v(xdeser01.qb0)=0 v(xdeser01.qb1)=0 v(xdeser01.qb2)=0 v(xdeser01.qb3)=0
.nodeset v(xdeser01.xm0.x)={vdd} v(xdeser01.xm1.x)={vdd} v(xdeser01.xm2.x)={vdd} v(xdeser01.xm3.x)={vdd} v(xdeser01.xq0.x)=0 v(xdeser01.xq1.x)=0
.nodeset v(xdeser01.xq2.x)=0 v(xdeser01.xq3.x)=0 v(xdeser10.m0)={vdd} v(xdeser10.m1)={vdd} v(xdeser10.m2)={vdd} v(xdeser10.m3)={vdd}
.nodeset v(xdeser10.mb0)=0 v(xdeser10.mb1)=0 v(xdeser10.mb2)=0 v(xdeser10.mb3)=0 v(xdeser10.qb0)={vdd} v(xdeser10.qb1)={vdd}
.nodeset v(xdeser10.qb2)={vdd} v(xdeser10.qb3)={vdd} v(xdeser10.xm0.x)=0 v(xdeser10.xm1.x)=0 v(xdeser10.xm2.x)=0 v(xdeser10.xm3.x)=0
.nodeset v(xdeser10.xq0.x)={vdd} v(xdeser10.xq1.x)={vdd} v(xdeser10.xq2.x)={vdd} v(xdeser10.xq3.x)={vdd} v(xdeser11.m0)={vdd} v(xdeser11.m1)={vdd}
.nodeset v(xdeser11.m2)={vdd} v(xdeser11.m3)={vdd} v(xdeser11.mb0)=0 v(xdeser11.mb1)=0 v(xdeser11.mb2)=0 v(xdeser11.mb3)=0
.nodeset v(xdeser11.qb0)={vdd} v(xdeser11.qb1)={vdd} v(xdeser11.qb2)={vdd} v(xdeser11.qb3)={vdd} v(xdeser11.xm0.x)=0 v(xdeser11.xm1.x)=0
.nodeset v(xdeser11.xm2.x)=0 v(xdeser11.xm3.x)=0 v(xdeser11.xq0.x)={vdd} v(xdeser11.xq1.x)={vdd} v(xdeser11.xq2.x)={vdd} v(xdeser11.xq3.x)={vdd}
.nodeset v(xdeser20.m0)=0 v(xdeser20.m1)=0 v(xdeser20.m2)=0 v(xdeser20.m3)=0 v(xdeser20.mb0)={vdd} v(xdeser20.mb1)={vdd}
.nodeset v(xdeser20.mb2)={vdd} v(xdeser20.mb3)={vdd} v(xdeser20.qb0)=0 v(xdeser20.qb1)=0 v(xdeser20.qb2)=0 v(xdeser20.qb3)=0
.nodeset v(xdeser20.xm0.x)={vdd} v(xdeser20.xm1.x)={vdd} v(xdeser20.xm2.x)={vdd} v(xdeser20.xm3.x)={vdd} v(xdeser20.xq0.x)=0 v(xdeser20.xq1.x)=0
.nodeset v(xdeser20.xq2.x)=0 v(xdeser20.xq3.x)=0 v(xdeser21.m0)={vdd} v(xdeser21.m1)={vdd} v(xdeser21.m2)={vdd} v(xdeser21.m3)={vdd}
.nodeset v(xdeser21.mb0)=0 v(xdeser21.mb1)=0 v(xdeser21.mb2)=0 v(xdeser21.mb3)=0 v(xdeser21.qb0)={vdd} v(xdeser21.qb1)={vdd}
.nodeset v(xdeser21.qb2)={vdd} v(xdeser21.qb3)={vdd} v(xdeser21.xm0.x)=0 v(xdeser21.xm1.x)=0 v(xdeser21.xm2.x)=0 v(xdeser21.xm3.x)=0
.nodeset v(xdeser21.xq0.x)={vdd} v(xdeser21.xq1.x)={vdd} v(xdeser21.xq2.x)={vdd} v(xdeser21.xq3.x)={vdd} v(xdeser30.m0)={vdd} v(xdeser30.m1)={vdd}
.nodeset v(xdeser30.m2)={vdd} v(xdeser30.m3)={vdd} v(xdeser30.mb0)=0 v(xdeser30.mb1)=0 v(xdeser30.mb2)=0 v(xdeser30.mb3)=0
.nodeset v(xdeser30.qb0)={vdd} v(xdeser30.qb1)={vdd} v(xdeser30.qb2)={vdd} v(xdeser30.qb3)={vdd} v(xdeser30.xm0.x)=0 v(xdeser30.xm1.x)=0
.nodeset v(xdeser30.xm2.x)=0 v(xdeser30.xm3.x)=0 v(xdeser30.xq0.x)={vdd} v(xdeser30.xq1.x)={vdd} v(xdeser30.xq2.x)={vdd} v(xdeser30.xq3.x)={vdd}
.nodeset v(xdeser31.m0)={vdd} v(xdeser31.m1)={vdd} v(xdeser31.m2)={vdd} v(xdeser31.m3)={vdd} v(xdeser31.mb0)=0 v(xdeser31.mb1)=0
.nodeset v(xdeser31.mb2)=0 v(xdeser31.mb3)=0 v(xdeser31.qb0)={vdd} v(xdeser31.qb1)={vdd} v(xdeser31.qb2)={vdd} v(xdeser31.qb3)={vdd}
.nodeset v(xdeser31.xm0.x)=0 v(xdeser31.xm1.x)=0 v(xdeser31.xm2.x)=0 v(xdeser31.xm3.x)=0 v(xdeser31.xq0.x)={vdd} v(xdeser31.xq1.x)={vdd}
.nodeset v(xdeser31.xq2.x)={vdd} v(xdeser31.xq3.x)={vdd} v(xshift.amp)={vdd} v(xshift.ampb)=0 v(xword.amp)=0 v(xword.ampb)={vdd}

* Words close at the W edges of 4.4, 7.6 and 10.8 ns and are read 1.6 ns later, as the lane reads them.
* Skip gmin stepping: it fails on the latch loops and took two thirds of the operating point's time.
.options gminsteps=0
.tran 10p 12.9n
.control
run
write deser4.raw
rusage all
.endc
.end
