* Deserialiser stand-in for the device list
.subckt deser4 d ck ckw q3 q2 q1 q0 vdd vss
xinv q0 d vdd vss deser4_inverter
xmn q1 ck vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends deser4

.subckt deser4_inverter y a vdd vss
xmp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends deser4_inverter
