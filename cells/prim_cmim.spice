* prim_cmim: an 18.2 um square cap_cmim, 0.500 pF nominal at 1.5 fF/um2 and 40 aF/um of perimeter
.subckt prim_cmim top bottom vss
XC1 top bottom cap_cmim w=18.2u l=18.2u m=1
.ends
