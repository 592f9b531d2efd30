v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -110 60 -110 60 -40 -100 -40 -100 -110 {}
T {pixsel} -30 -130 0 0 0.3 0.3 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=pd dir=inout}
T {pd} -90 -106 0 0 0.15 0.15 {}
B 5 57.5 -102.5 62.5 -97.5 {name=col dir=inout}
T {col} 50 -106 0 1 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=row dir=in}
T {row} -90 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vss dir=inout}
T {vss} -90 -66 0 0 0.15 0.15 {}
