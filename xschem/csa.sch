v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {csa  charge amplifier with reset and range switching} -600 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 -280 0 0 {name=p1 lab=in}
C {opin.sym} -600 -260 0 0 {name=p2 lab=out}
C {iopin.sym} -600 -240 0 0 {name=p3 lab=fb}
C {ipin.sym} -600 -220 0 0 {name=p4 lab=vref}
C {ipin.sym} -600 -200 0 0 {name=p5 lab=rst}
C {ipin.sym} -600 -180 0 0 {name=p6 lab=bin}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=bin2}
C {ipin.sym} -600 -140 0 0 {name=p8 lab=vbn}
C {ipin.sym} -600 -120 0 0 {name=p9 lab=vbnc}
C {ipin.sym} -600 -100 0 0 {name=p10 lab=vbp}
C {iopin.sym} -600 -80 0 0 {name=p11 lab=vdd}
C {iopin.sym} -600 -60 0 0 {name=p12 lab=vss}
C {ota.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -100 0 0 {name=l1 lab=vref}
C {lab_pin.sym} -100 -80 0 0 {name=l2 lab=in}
C {lab_pin.sym} -100 -60 0 0 {name=l3 lab=out}
C {lab_pin.sym} -100 -40 0 0 {name=l4 lab=vbn}
C {lab_pin.sym} -100 -20 0 0 {name=l5 lab=vbnc}
C {lab_pin.sym} -100 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} -100 20 0 0 {name=l7 lab=vbpc}
C {lab_pin.sym} -100 40 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} -100 60 0 0 {name=l9 lab=vss}
C {rstsw.sym} 420 0 0 0 {name=x2}
C {lab_pin.sym} 320 -100 0 0 {name=l10 lab=in}
C {lab_pin.sym} 320 -80 0 0 {name=l11 lab=fb}
C {lab_pin.sym} 320 -60 0 0 {name=l12 lab=rstd}
C {lab_pin.sym} 320 -40 0 0 {name=l13 lab=rstb}
C {lab_pin.sym} 320 -20 0 0 {name=l14 lab=vref}
C {fbbank.sym} 840 0 0 0 {name=x3}
C {lab_pin.sym} 740 -100 0 0 {name=l16 lab=in}
C {lab_pin.sym} 740 -80 0 0 {name=l17 lab=fb}
C {lab_pin.sym} 740 -60 0 0 {name=l18 lab=sel}
C {lab_pin.sym} 740 -40 0 0 {name=l19 lab=selb}
C {lab_pin.sym} 740 -20 0 0 {name=l60 lab=sel1}
C {lab_pin.sym} 740 0 0 0 {name=l61 lab=sel1b}
C {lab_pin.sym} 740 20 0 0 {name=l20 lab=vref}
C {lab_pin.sym} 740 40 0 0 {name=l21 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MN1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l22 lab=rstb}
C {lab_pin.sym} -20 260 0 0 {name=l23 lab=rst}
C {lab_pin.sym} 20 290 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l25 lab=vss}
T {Local inverters for the reset and range switches.
L 0.6 and 0.5 um as each gate sees the full supply.} 50 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=MP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 0 {name=l26 lab=rstb}
C {lab_pin.sym} 400 260 0 0 {name=l27 lab=rst}
C {lab_pin.sym} 440 230 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 440 260 0 0 {name=l29 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 260 0 0 {name=MN2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l30 lab=rstd}
C {lab_pin.sym} 820 260 0 0 {name=l31 lab=rstb}
C {lab_pin.sym} 860 290 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 860 260 0 0 {name=l33 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 260 0 0 {name=MP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l34 lab=rstd}
C {lab_pin.sym} 1240 260 0 0 {name=l35 lab=rstb}
C {lab_pin.sym} 1280 230 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 1280 260 0 0 {name=l37 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MN3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l38 lab=selb}
C {lab_pin.sym} -20 520 0 0 {name=l39 lab=bin}
C {lab_pin.sym} 20 550 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l41 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 520 0 0 {name=MP3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 550 0 0 {name=l42 lab=selb}
C {lab_pin.sym} 400 520 0 0 {name=l43 lab=bin}
C {lab_pin.sym} 440 490 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 440 520 0 0 {name=l45 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 520 0 0 {name=MN4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 0 {name=l46 lab=sel}
C {lab_pin.sym} 820 520 0 0 {name=l47 lab=selb}
C {lab_pin.sym} 860 550 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 860 520 0 0 {name=l49 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 520 0 0 {name=MP4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 550 0 0 {name=l50 lab=sel}
C {lab_pin.sym} 1240 520 0 0 {name=l51 lab=selb}
C {lab_pin.sym} 1280 490 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1280 520 0 0 {name=l53 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MN5 l=4u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l54 lab=vbpc}
C {lab_pin.sym} -20 780 0 0 {name=l55 lab=vbn}
C {lab_pin.sym} 20 810 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l57 lab=vss}
T {vbpc sink, a fifth of the 8u/4u vbn diode: 2.0 uA
at every corner, which vref supplies through R1. L 4 um as the
diode, so that the copy tracks it.} 50 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 780 0 0 {name=R1 w=0.5u l=31u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 750 0 0 {name=l58 lab=vref}
C {lab_pin.sym} 420 810 0 0 {name=l59 lab=vbpc}
T {rhigh 0.5u/31u, about 100 kohm at tt: vbpc sits 0.2 V
below vref, so the folding nodes rest near 2.33 V
whatever the supply. The PMOS cascodes' Vsg falls with
temperature and so does rhigh, which holds the folding
nodes within 2.31 to 2.37 V over the corners. Noise on
vbpc reaches in through the pair's gate-drain
capacitance, but it stays far below the pair's own.} 470 710 0 0 0.2 0.2 {}
T {Range decode: sel1b = NOR(bin, bin2), so that B1 is in
for bin or bin2 and B2 for bin alone. Series PMOS twice
the inverters' width, so that the NOR's rise matches
theirs. L 0.6 and 0.5 um as each gate sees the full supply.} 50 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=MP5 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l62 lab=nor1}
C {lab_pin.sym} -20 1040 0 0 {name=l63 lab=bin}
C {lab_pin.sym} 20 1010 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 20 1040 0 0 {name=l65 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1040 0 0 {name=MP6 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1070 0 0 {name=l66 lab=sel1b}
C {lab_pin.sym} 400 1040 0 0 {name=l67 lab=bin2}
C {lab_pin.sym} 440 1010 0 0 {name=l68 lab=nor1}
C {lab_pin.sym} 440 1040 0 0 {name=l69 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1040 0 0 {name=MN6 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 0 {name=l70 lab=sel1b}
C {lab_pin.sym} 820 1040 0 0 {name=l71 lab=bin}
C {lab_pin.sym} 860 1070 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 860 1040 0 0 {name=l73 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1040 0 0 {name=MN7 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 0 {name=l74 lab=sel1b}
C {lab_pin.sym} 1240 1040 0 0 {name=l75 lab=bin2}
C {lab_pin.sym} 1280 1070 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 1280 1040 0 0 {name=l77 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MN8 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l78 lab=sel1}
C {lab_pin.sym} -20 1300 0 0 {name=l79 lab=sel1b}
C {lab_pin.sym} 20 1330 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l81 lab=vss}
T {sel1b -> sel1 inverter, as the other range drivers.} 50 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1300 0 0 {name=MP8 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1330 0 0 {name=l82 lab=sel1}
C {lab_pin.sym} 400 1300 0 0 {name=l83 lab=sel1b}
C {lab_pin.sym} 440 1270 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 440 1300 0 0 {name=l85 lab=vdd}
