* prim_rppd: two 2 um by 1.27 um rppd segments in series, 398 ohm in the kit's typical model at 27 C
.subckt prim_rppd a b vss
XR1 a mid vss rppd w=2u l=1.27u m=1 b=0
XR2 mid b vss rppd w=2u l=1.27u m=1 b=0
.ends
