* prim_nmos: ten 5 um fingers at 0.13 um inside a p+ guard ring
.subckt prim_nmos d g s vss
XM1 d g s vss sg13_lv_nmos w=50u l=0.13u ng=10 m=1
.ends
