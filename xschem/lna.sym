v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -20 {}
L 4 0 20 0 60 {}
L 4 -40 -40 -40 40 {}
L 4 -40 -40 40 0 {}
L 4 -40 40 40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -35 -5 0 0 0.25 0.25 {}
T {@name} 10 -35 0 0 0.25 0.25 {}
T {in} -55 -12 0 0 0.2 0.2 {layer=7}
T {out} 42 -12 0 0 0.2 0.2 {layer=7}
T {vdd} 4 -55 0 0 0.2 0.2 {layer=7}
T {vss} 4 45 0 0 0.2 0.2 {layer=7}
