* Input pad with ESD
.subckt pad_esd pad core vcc vss

* ESD clamps
xdvdd vcc pad vss diodevdd_2kv                  ; 2 kV HBM, about 20 fF at the input bias
xdvss vcc pad vss diodevss_2kv                  ; 2 kV HBM, about 26 fF at the input bias

* pad metal
* The kit's bondpad model is an empty placeholder, so the pad metal is given here as a plain
* capacitor. It brings the pad to 150 fF in all with the two clamps at the input bias (0.9 V).
cpad pad vss 104f

* pad to core strap
xrstrap pad core vss rppd w=20u l=0.5u b=0         ; about 8 ohm of wide strap, adds no noise worth noting
.ends pad_esd
