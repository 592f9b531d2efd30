v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fbbank  feedback capacitors with T-switched binning bank} -600 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 -280 0 0 {name=p1 lab=in}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=fb}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=sel}
C {ipin.sym} -600 -220 0 0 {name=p4 lab=selb}
C {iopin.sym} -600 -200 0 0 {name=p5 lab=nwell}
C {iopin.sym} -600 -180 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=11.14u l=11.14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=fb}
T {PMOS n-wells on vref, as in the reset switch, so that
no well junction leaks into the summing node.} 890 -200 0 0 0.2 0.2 {}
T {11.14 um square, 0.1879 pF at cap typ. The drawn
core adds about 12 fF of wiring from in to fb and inner,
so high-gain feedback totals 0.2 pF. Bottom plate on fb.} 50 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=C2 model=cap_cmim w=11.49u l=11.49u m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l3 lab=inner}
C {lab_pin.sym} 420 30 0 0 {name=l4 lab=fb}
T {Three 11.49 um units, 0.2 pF each at cap typ,
make the 0.6 pF binning capacitor.
Their bottom plates stay on fb in both ranges.
Separate instances for a common-centroid layout.} 470 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C3 model=cap_cmim w=11.49u l=11.49u m=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l5 lab=inner}
C {lab_pin.sym} 840 30 0 0 {name=l6 lab=fb}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=C4 model=cap_cmim w=11.49u l=11.49u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l7 lab=inner}
C {lab_pin.sym} 1260 30 0 0 {name=l8 lab=fb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M1 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=in}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=selb}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=inner}
C {lab_pin.sym} 20 260 0 0 {name=l12 lab=nwell}
T {Closed in binning. Ron 1.4 kohm at ss -40 C, so
its pole with the 0.6 pF stays above 100 MHz.} 50 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 260 0 0 {name=M2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l13 lab=in}
C {lab_pin.sym} 400 260 0 0 {name=l14 lab=sel}
C {lab_pin.sym} 440 290 0 0 {name=l15 lab=inner}
C {lab_pin.sym} 440 260 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 260 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 0 {name=l17 lab=fb}
C {lab_pin.sym} 820 260 0 0 {name=l18 lab=sel}
C {lab_pin.sym} 860 230 0 0 {name=l19 lab=inner}
C {lab_pin.sym} 860 260 0 0 {name=l20 lab=nwell}
T {Closed in high gain. Shorts the inner plates
to fb, so the bank holds no charge and adds no
input capacitance. Full gate as fb spans 0.4 to 1.85 V.} 890 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 260 0 0 {name=M4 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l21 lab=fb}
C {lab_pin.sym} 1240 260 0 0 {name=l22 lab=selb}
C {lab_pin.sym} 1280 290 0 0 {name=l23 lab=inner}
C {lab_pin.sym} 1280 260 0 0 {name=l24 lab=vss}
