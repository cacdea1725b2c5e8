* Reference deck of the cost table
* Kit devices only, so that the deck stays the same while the lane's blocks change: a chain of eight
* npn13G2 CML buffers on rppd loads and eight sg13g2 inverters, driven by a 2.5 GHz clock for 10 ns.

.subckt reference_cml inp inn outp outn vcc vss
xq1 outn inp emit vss npn13G2 Nx=1 selft=0
xq2 outp inn emit vss npn13G2 Nx=1 selft=0
xrlp vcc outp vss rppd w=2u l=2.82u b=0
xrln vcc outn vss rppd w=2u l=2.82u b=0
xqtail emit bias etail vss npn13G2 Nx=1 selft=0 m=10
xrtail etail vss vss rppd w=10u l=3.5u b=0
cwp outp vss 10f
cwn outn vss 10f
.ends reference_cml

vvcc vcc 0 2.5
vvdd vdd 0 1.2
vbias bias 0 0.9
vinp inp 0 pulse(2.1 2.5 0 40p 40p 160p 400p)
vinn inn 0 pulse(2.5 2.1 0 40p 40p 160p 400p)

* CML chain
x1 inp inn a1p a1n vcc 0 reference_cml
x2 a1p a1n a2p a2n vcc 0 reference_cml
x3 a2p a2n a3p a3n vcc 0 reference_cml
x4 a3p a3n a4p a4n vcc 0 reference_cml
x5 a4p a4n a5p a5n vcc 0 reference_cml
x6 a5p a5n a6p a6n vcc 0 reference_cml
x7 a6p a6n a7p a7n vcc 0 reference_cml
x8 a7p a7n a8p a8n vcc 0 reference_cml

* CMOS chain
vck ck 0 pulse(0 1.2 0 40p 40p 160p 400p)
xi1 b1 ck vdd 0 sg13g2_inv_1
xi2 b2 b1 vdd 0 sg13g2_inv_1
xi3 b3 b2 vdd 0 sg13g2_inv_1
xi4 b4 b3 vdd 0 sg13g2_inv_1
xi5 b5 b4 vdd 0 sg13g2_inv_1
xi6 b6 b5 vdd 0 sg13g2_inv_1
xi7 b7 b6 vdd 0 sg13g2_inv_1
xi8 b8 b7 vdd 0 sg13g2_inv_1

.options reltol=1e-3 abstol=1e-12 vntol=1e-6 method=gear maxord=2
.control
tran 2p 10n
rusage all
.endc
.end
