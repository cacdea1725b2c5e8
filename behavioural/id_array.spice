* Integrator array, behavioural
.subckt id_array s0p s0n s1p s1n s2p s2n s3p s3n rst0 rst1 rst2 rst3 vcc
xs0 s0p s0n rst0 vcc id_slice_model
xs1 s1p s1n rst1 vcc id_slice_model
xs2 s2p s2n rst2 vcc id_slice_model
xs3 s3p s3n rst3 vcc id_slice_model
.ends id_array

.subckt id_slice_model sp sn rst vcc
cp sp vcc 120f
cn sn vcc 120f
bswp vcc sp i = (v(vcc)-v(sp))/75*0.5*(1+tanh((v(vcc)-v(rst)-0.5)/0.08))
bswn vcc sn i = (v(vcc)-v(sn))/75*0.5*(1+tanh((v(vcc)-v(rst)-0.5)/0.08))
rlp sp vcc 1g
rln sn vcc 1g
.ends id_slice_model
