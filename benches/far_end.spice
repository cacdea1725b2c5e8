* Far-end model: VCSEL, photodiode and bond wire
.subckt far_end light pad vcc vss
.param tvcsel=20.7p

* VCSEL edge, two real poles on the optical power
gvcsel1 vss opt1 light vss 1
rvcsel1 opt1 vss 1
cvcsel1 opt1 vss {tvcsel}
gvcsel2 vss opt2 opt1 vss 1
rvcsel2 opt2 vss 1
cvcsel2 opt2 vss {tvcsel}

* photodiode, 0.5 A/W with v(light) in mW, cathode at vcc
gpd vcc anode opt2 vss 0.5m
cpd vcc anode 130f
rpd anode w0 10

* bond wire, 1 mm in five sections
xw1 w0 w1 vss wire_section
xw2 w1 w2 vss wire_section
xw3 w2 w3 vss wire_section
xw4 w3 w4 vss wire_section
xw5 w4 pad vss wire_section
.ends far_end

* One 0.2 mm section: loop inductance, DC resistance, a skin-effect branch that adds resistance
* above about 1 GHz, capacitance to the return and a dielectric-loss branch.
.subckt wire_section a b ret
lw a m1 0.2n
rdc m1 m2 0.01
rskin m2 m3 0.06
lskin m2 m3 10p
rm m3 b 0.001
cw b ret 3f
cdiel b d1 0.3f
rdiel d1 ret 100k
.ends wire_section
