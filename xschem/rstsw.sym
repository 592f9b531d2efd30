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
T {rstsw} -20 -130 0 0 0.3 0.3 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=in dir=inout}
T {in} -90 -106 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=fb dir=inout}
T {fb} -90 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=clk dir=in}
T {clk} -90 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=clkb dir=in}
T {clkb} -90 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=nwell dir=inout}
T {nwell} -90 -26 0 0 0.15 0.15 {}
