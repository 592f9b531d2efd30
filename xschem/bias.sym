v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -110 60 -110 60 -20 -100 -20 -100 -110 {}
T {bias} -20 -130 0 0 0.3 0.3 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=iref dir=inout}
T {iref} -90 -106 0 0 0.15 0.15 {}
B 5 57.5 -102.5 62.5 -97.5 {name=vbn dir=out}
T {vbn} 50 -106 0 1 0.15 0.15 {}
B 5 57.5 -82.5 62.5 -77.5 {name=vbnc dir=out}
T {vbnc} 50 -86 0 1 0.15 0.15 {}
B 5 57.5 -62.5 62.5 -57.5 {name=vbp dir=out}
T {vbp} 50 -66 0 1 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vdd dir=inout}
T {vdd} -90 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vss dir=inout}
T {vss} -90 -66 0 0 0.15 0.15 {}
