* Cells cut off in the middle of a subcircuit
.subckt gm_stage inp inn cka ckb oap oan obp obn cmfb vcc vss ibias
xq1 col1 inp emit1 vss npn13G2 Nx=1 selft=0
xrdegen emit1 emit2 vss rppd w=4u l=2.8u b=
