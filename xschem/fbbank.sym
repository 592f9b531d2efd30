v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -110 60 -110 60 60 -100 60 -100 -110 {}
T {fbbank} -20 -130 0 0 0.3 0.3 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=in dir=inout}
T {in} -90 -106 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=fb dir=inout}
T {fb} -90 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=sel dir=in}
T {sel} -90 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=selb dir=in}
T {selb} -90 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=sel1 dir=in}
T {sel1} -90 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=sel1b dir=in}
T {sel1b} -90 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=nwell dir=inout}
T {nwell} -90 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vss dir=inout}
T {vss} -90 34 0 0 0.15 0.15 {}
