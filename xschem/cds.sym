v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -110 60 -110 60 0 -100 0 -100 -110 {}
T {cds} -20 -130 0 0 0.3 0.3 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=in dir=in}
T {in} -90 -106 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=shr dir=in}
T {shr} -90 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=shs dir=in}
T {shs} -90 -66 0 0 0.15 0.15 {}
B 5 57.5 -102.5 62.5 -97.5 {name=outr dir=out}
T {outr} 50 -106 0 1 0.15 0.15 {}
B 5 57.5 -82.5 62.5 -77.5 {name=outs dir=out}
T {outs} 50 -86 0 1 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vdd dir=inout}
T {vdd} -90 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vss dir=inout}
T {vss} -90 -26 0 0 0.15 0.15 {}
