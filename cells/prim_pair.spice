* prim_pair: two matched devices of eight 5 um fingers at 0.13 um, common-centroid on one diffusion inside a p+ guard ring
.subckt prim_pair da db ga gb s vss
XMA da ga s vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XMB db gb s vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1
.ends
