v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -110 60 -110 60 100 -100 100 -100 -110 {}
T {csa} -20 -130 0 0 0.3 0.3 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=in dir=inout}
T {in} -90 -106 0 0 0.15 0.15 {}
B 5 57.5 -102.5 62.5 -97.5 {name=out dir=out}
T {out} 50 -106 0 1 0.15 0.15 {}
B 5 57.5 -82.5 62.5 -77.5 {name=fb dir=inout}
T {fb} 50 -86 0 1 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vref dir=in}
T {vref} -90 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=rst dir=in}
T {rst} -90 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=bin dir=in}
T {bin} -90 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=bin2 dir=in}
T {bin2} -90 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbn dir=in}
T {vbn} -90 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vbnc dir=in}
T {vbnc} -90 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vbp dir=in}
T {vbp} -90 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vdd dir=inout}
T {vdd} -90 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vss dir=inout}
T {vss} -90 74 0 0 0.15 0.15 {}
