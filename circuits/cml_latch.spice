* CML latch
.subckt cml_latch dp dn ck ckb qp qn vcc vss ibias
* The npn13G2 devices run without self-heating (selft=0), because the model's thermal node
* stalls long transients of the whole lane in ngspice.

* loads
xrlp vcc qp vss rppd w=2u l=3.5u b=0            ; about 490 ohm, 0.29 V swing at 0.6 mA
xrln vcc qn vss rppd w=2u l=3.5u b=0            ; about 490 ohm, 0.29 V swing at 0.6 mA
cw_qp qp vss 4f
cw_qn qn vss 4f

* track pair on the input nodes directly
xqtp qn dp etrack vss npn13G2 Nx=1 selft=0              ; 0.3 mA a side, near peak fT per area
xqtn qp dn etrack vss npn13G2 Nx=1 selft=0              ; 0.3 mA a side, near peak fT per area

* regeneration pair
xqrp qn qp eregen vss npn13G2 Nx=1 selft=0              ; same as track pair, loop gain near 5
xqrn qp qn eregen vss npn13G2 Nx=1 selft=0              ; same as track pair, loop gain near 5

* clock pair, one follower down
xqck etrack ckf etail vss npn13G2 Nx=1 selft=0          ; switches the whole 0.6 mA tail
xqckb eregen ckbf etail vss npn13G2 Nx=1 selft=0        ; switches the whole 0.6 mA tail
cw_etail etail vss 2f

* clock followers
xqfk vcc ck ckf vss npn13G2 Nx=1 selft=0                ; 0.1 mA, low VBE keeps the tail out of saturation
xqfkb vcc ckb ckbf vss npn13G2 Nx=1 selft=0             ; 0.1 mA, low VBE keeps the tail out of saturation
xrdk ckf csk vss rppd w=0.5u l=5.5u b=0         ; 3 kohm, drops 0.3 V to hold the sink's VCE under 1.5 V
xqsk csk ibias esk vss npn13G2 Nx=1 selft=0             ; 0.1 mA follower sink
xrsk esk vss vss rppd w=1u l=3.5u b=0           ; 1 kohm, 0.1 V drop
xrdkb ckbf cskb vss rppd w=0.5u l=5.5u b=0      ; 3 kohm, drops 0.3 V to hold the sink's VCE under 1.5 V
xqskb cskb ibias eskb vss npn13G2 Nx=1 selft=0          ; 0.1 mA follower sink
xrskb eskb vss vss rppd w=1u l=3.5u b=0         ; 1 kohm, 0.1 V drop
cw_ckf ckf vss 3f
cw_ckbf ckbf vss 3f

* tail
xqtail etail ibias etailr vss npn13G2 Nx=1 selft=0 m=6  ; 0.6 mA, six unit tails
xrtail etailr vss vss rppd w=6u l=3.5u b=0      ; about 165 ohm, 0.1 V drop at 0.6 mA
.ends cml_latch
