v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias  bias currents and NMOS cascode gate voltage} -600 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 -280 0 0 {name=p1 lab=iref}
C {opin.sym} -600 -260 0 0 {name=p2 lab=vbn}
C {opin.sym} -600 -240 0 0 {name=p3 lab=vbnc}
C {opin.sym} -600 -220 0 0 {name=p4 lab=vbp}
C {iopin.sym} -600 -200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -180 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vbn}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {Bench current into a stacked diode pair. M2 gives
vbn, M1 is the cascode gate of the copies. M1 2u/1u.} 50 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=M2 l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M3 l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=casc1}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vss}
T {M2 and M3 8u/4u: 32 um2 each keeps their flicker,
which every copy on vbn and vbp carries, low. M3 is the
cascode copy that feeds the vbp diode 10 uA at any supply.} 890 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=casc1}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l20 lab=vdd}
T {vbp diode, 4 um by 1 um at 10 uA. Every PMOS
source on vbp with L 1 um carries 10 uA per 4 um.
The OTA's L 2 um sources carry about 9 uA per 8 um.} 50 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 0 {name=l21 lab=vbnc}
C {lab_pin.sym} 400 260 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 440 230 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 440 260 0 0 {name=l24 lab=vdd}
T {10 uA from vbp into the vbnc generator.} 470 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 260 0 0 {name=M7 l=1u w=45u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l25 lab=vbnc}
C {lab_pin.sym} 820 260 0 0 {name=l26 lab=vbnc}
C {lab_pin.sym} 860 290 0 0 {name=l27 lab=ncasc}
C {lab_pin.sym} 860 260 0 0 {name=l28 lab=vss}
T {Replica of the OTA NMOS cascode, three of its
15 um fingers, drawn at the finger width read from
the core's netlist. 0.22 uA/um against the cascode's
0.24 uA/um at ss 105 C.} 890 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 260 0 0 {name=M8 l=2u w=5.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l29 lab=ncasc}
C {lab_pin.sym} 1240 260 0 0 {name=l30 lab=vbnc}
C {lab_pin.sym} 1280 290 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1280 260 0 0 {name=l32 lab=vss}
T {Triode device below the replica. Sets the sink Vds
near 0.19 V at tt and 0.22 V at ss 105 C, tracking
the sink Vdsat over temperature.} 1310 190 0 0 0.2 0.2 {}
