* Integrator array
.subckt id_array s0p s0n s1p s1n s2p s2n s3p s3n rst0 rst1 rst2 rst3 vcc

* slice 0
xc0p s0p vcc cap_cmim w=8.9u l=8.9u              ; 120 fF integrator
xc0n s0n vcc cap_cmim w=8.9u l=8.9u              ; 120 fF integrator
xm0p s0p rst0 vcc vcc sg13_lv_pmos w=22u l=0.13u ng=8 ad=4.18p as=5.005p pd=25.04u ps=31.14u   ; 120 ohm at VSG 1.0 V, Ron x 120 fF = 14.5 ps, drain on the four inner strips
xm0n s0n rst0 vcc vcc sg13_lv_pmos w=22u l=0.13u ng=8 ad=4.18p as=5.005p pd=25.04u ps=31.14u   ; 120 ohm at VSG 1.0 V, Ron x 120 fF = 14.5 ps, drain on the four inner strips

* slice 1
xc1p s1p vcc cap_cmim w=8.9u l=8.9u              ; 120 fF integrator
xc1n s1n vcc cap_cmim w=8.9u l=8.9u              ; 120 fF integrator
xm1p s1p rst1 vcc vcc sg13_lv_pmos w=22u l=0.13u ng=8 ad=4.18p as=5.005p pd=25.04u ps=31.14u   ; 120 ohm at VSG 1.0 V, Ron x 120 fF = 14.5 ps, drain on the four inner strips
xm1n s1n rst1 vcc vcc sg13_lv_pmos w=22u l=0.13u ng=8 ad=4.18p as=5.005p pd=25.04u ps=31.14u   ; 120 ohm at VSG 1.0 V, Ron x 120 fF = 14.5 ps, drain on the four inner strips

* slice 2
xc2p s2p vcc cap_cmim w=8.9u l=8.9u              ; 120 fF integrator
xc2n s2n vcc cap_cmim w=8.9u l=8.9u              ; 120 fF integrator
xm2p s2p rst2 vcc vcc sg13_lv_pmos w=22u l=0.13u ng=8 ad=4.18p as=5.005p pd=25.04u ps=31.14u   ; 120 ohm at VSG 1.0 V, Ron x 120 fF = 14.5 ps, drain on the four inner strips
xm2n s2n rst2 vcc vcc sg13_lv_pmos w=22u l=0.13u ng=8 ad=4.18p as=5.005p pd=25.04u ps=31.14u   ; 120 ohm at VSG 1.0 V, Ron x 120 fF = 14.5 ps, drain on the four inner strips

* slice 3
xc3p s3p vcc cap_cmim w=8.9u l=8.9u              ; 120 fF integrator
xc3n s3n vcc cap_cmim w=8.9u l=8.9u              ; 120 fF integrator
xm3p s3p rst3 vcc vcc sg13_lv_pmos w=22u l=0.13u ng=8 ad=4.18p as=5.005p pd=25.04u ps=31.14u   ; 120 ohm at VSG 1.0 V, Ron x 120 fF = 14.5 ps, drain on the four inner strips
xm3n s3n rst3 vcc vcc sg13_lv_pmos w=22u l=0.13u ng=8 ad=4.18p as=5.005p pd=25.04u ps=31.14u   ; 120 ohm at VSG 1.0 V, Ron x 120 fF = 14.5 ps, drain on the four inner strips

.ends id_array
