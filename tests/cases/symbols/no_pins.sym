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
