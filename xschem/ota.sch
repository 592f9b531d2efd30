v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota  folded-cascode OTA with NMOS input pair} -600 -400 0 0 0.4 0.4 {}
C {ipin.sym} -600 -280 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -260 0 0 {name=p2 lab=inm}
C {opin.sym} -600 -240 0 0 {name=p3 lab=out}
C {ipin.sym} -600 -220 0 0 {name=p4 lab=vbn}
C {ipin.sym} -600 -200 0 0 {name=p5 lab=vbnc}
C {ipin.sym} -600 -180 0 0 {name=p6 lab=vbp}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=vbpc}
C {iopin.sym} -600 -140 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -120 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=300u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=fold1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {W 300 um, L 1 um: gm 1.54 mS at 106 uA (gm/Id 14.5)
at ss 105 C. 300 um2 of gate keeps flicker under the white
part; a wider pair raises the noise gain and lowers the
fold pole, which costs reset phase margin. NMOS, as a
PMOS of this size and current has 30% less flicker
power but twice the white noise (bench flicker).} 50 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=M2 l=1u w=300u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=fold2}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=inm}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M3 l=4u w=165u ng=11 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vss}
T {W 165 um, L 4 um: 20.6 times the 8u/4u vbn diode,
213 uA. L 4 um as the diode, so the copy holds over the
corners and the vbn line carries little flicker.} 890 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=M4 l=2u w=114u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l13 lab=fold1}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=vdd}
T {W 114 um, L 2 um: 128 uA at the vbp of the 4u/1u diode,
22 uA left for each branch. gm/Id 4 is set by vbp, which
the followers share; L 2 um quarters the flicker.} 1310 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M5 l=2u w=114u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l17 lab=fold2}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=M6 l=0.5u w=30u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 0 {name=l21 lab=mirror}
C {lab_pin.sym} 400 260 0 0 {name=l22 lab=vbpc}
C {lab_pin.sym} 440 230 0 0 {name=l23 lab=fold1}
C {lab_pin.sym} 440 260 0 0 {name=l24 lab=fold1}
T {L 0.5 um, W 30 um: gm 0.21 mS at 22 uA puts the fold
pole well above the reset crossover. Vdsat 0.19 V
leaves the output 1.85 V at vdd 3.0 V. n-well on its
own source: on vdd, body effect pulled the fold node
along with a supply step, and the pair's gate-drain
capacitance carried that into the summing node.} 470 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 260 0 0 {name=M7 l=0.5u w=30u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 0 {name=l25 lab=out}
C {lab_pin.sym} 820 260 0 0 {name=l26 lab=vbpc}
C {lab_pin.sym} 860 230 0 0 {name=l27 lab=fold2}
C {lab_pin.sym} 860 260 0 0 {name=l28 lab=fold2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 260 0 0 {name=M8 l=1u w=90u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l29 lab=mirror}
C {lab_pin.sym} 1240 260 0 0 {name=l30 lab=vbnc}
C {lab_pin.sym} 1280 290 0 0 {name=l31 lab=sink1}
C {lab_pin.sym} 1280 260 0 0 {name=l32 lab=vss}
T {W 90 um: 0.24 uA/um, near the 0.22 uA/um of the
vbnc replica, so the sinks sit near 0.22 V at ss 105 C.} 1310 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M9 l=1u w=90u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l33 lab=out}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=vbnc}
C {lab_pin.sym} 20 550 0 0 {name=l35 lab=sink2}
C {lab_pin.sym} 20 520 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 520 0 0 {name=M10 l=1.25u w=90u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 0 {name=l37 lab=sink1}
C {lab_pin.sym} 400 520 0 0 {name=l38 lab=mirror}
C {lab_pin.sym} 440 550 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 440 520 0 0 {name=l40 lab=vss}
T {W 90 um, L 1.25 um: Vdsat 0.155 V at ss 105 C and
22 uA, so the stack stays saturated at 0.40 V out.
gm is a fifth of the pair's.} 470 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 520 0 0 {name=M11 l=1.25u w=90u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 0 {name=l41 lab=sink2}
C {lab_pin.sym} 820 520 0 0 {name=l42 lab=mirror}
C {lab_pin.sym} 860 550 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 860 520 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 520 0 0 {name=C1 model=cap_cmim w=82u l=68u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 490 0 0 {name=l45 lab=out}
C {lab_pin.sym} 1260 550 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 520 0 0 {name=C2 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 490 0 0 {name=l47 lab=out}
C {lab_pin.sym} 1680 550 0 0 {name=l48 lab=vss}
T {8.4 pF over the OTA rows with C2 beside the
bank, 9.7 pF in all: sets the loop bandwidth,
0.81 MHz at ss 105 C, which bounds the noise
band; settling 1.56 us with 2 pF holds.} 1310 450 0 0 0.2 0.2 {}
T {Matched to M1.} 470 -30 0 0 0.2 0.2 {}
T {Matched to M4.} 50 230 0 0 0.2 0.2 {}
T {Matched to M6.} 890 230 0 0 0.2 0.2 {}
T {Matched to M8.} 50 490 0 0 0.2 0.2 {}
T {Matched to M10.} 890 490 0 0 0.2 0.2 {}
T {1.35 pF, the part of the load that the
space over the rows cannot hold.} 1730 450 0 0 0.2 0.2 {}
