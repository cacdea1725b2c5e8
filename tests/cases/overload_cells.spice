* Self-heating case: three npn13G2 lines and one MOS line
.subckt pair a b e vss
xq1 a b e vss npn13G2 Nx=1 selft=0              ; selft off, as in the blocks
xq2 b a e vss npn13G2 Nx=2
+ selft = 0 m=4                                 ; continued line
xq3 a a b vss npn13G2 Nx=4                      ; no selft given
xm1 a b e vss sg13_lv_nmos w=1u l=0.13u
.ends pair
