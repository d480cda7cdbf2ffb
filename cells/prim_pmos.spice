* prim_pmos: ten 5 um fingers at 0.13 um inside an n-well guard ring
.subckt prim_pmos d g s vdd
XM1 d g s vdd sg13_lv_pmos w=50u l=0.13u ng=10 m=1
.ends
