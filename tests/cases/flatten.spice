* Flattening case: device names stand in for the kit's
.subckt npn13G2 c b e s
rce c e 1k
rbe b e 1k
.ends npn13G2
.subckt sg13_lv_nmos d g s b w=1u l=0.13u
rds d s 1k
rgs g s 1meg
rbs b s 1meg
.ends sg13_lv_nmos
.subckt inner top bottom
xq top mid bottom bottom npn13G2
rmid top mid 1k
xm mid top bottom bottom sg13_lv_nmos w=1u l=0.13u
.ends inner
.subckt outer supply ground
xa supply half inner
xq2 half supply ground ground npn13G2
rhalf half ground 1k
.ends outer
