v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fbbank  feedback capacitors with two T-switched binning banks} -600 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 -280 0 0 {name=p1 lab=in}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=fb}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=sel}
C {ipin.sym} -600 -220 0 0 {name=p4 lab=selb}
C {ipin.sym} -600 -200 0 0 {name=p5 lab=sel1}
C {ipin.sym} -600 -180 0 0 {name=p6 lab=sel1b}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=nwell}
C {iopin.sym} -600 -140 0 0 {name=p8 lab=vss}
T {B1 (one unit) is in when sel1 is high, in the middle
range and in binning. B2 (two units) is in when sel is
high, in binning only. Each bank is T-switched: in
high gain its inner plates are shorted to fb, so it
holds no charge and adds no input capacitance.} -600 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=11.33u l=11.33u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=fb}
T {PMOS n-wells on vref, as in the reset switch, so that
no well junction leaks into the summing node.} 1730 -200 0 0 0.2 0.2 {}
T {11.33 um square, 0.1944 pF at cap typ. The drawn
core adds about 5.5 fF between in and the feedback side
(switch stripes and the unit's own plate edges), so
high-gain feedback totals 0.2 pF. Bottom plate on fb.} 50 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=C2 model=cap_cmim w=11.37u l=11.37u m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l3 lab=inner1}
C {lab_pin.sym} 420 30 0 0 {name=l4 lab=fb}
T {B1: one unit, 11.37 um square. About 4 fF of inner1
wiring to in and fb lands in the middle range alone, so B1
is drawn 0.12 um under the B2 units, which puts the middle
range at twice the high-gain feedback and binning at four
times. Its bottom plate stays on fb in every range.} 470 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C3 model=cap_cmim w=11.49u l=11.49u m=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l5 lab=inner2}
C {lab_pin.sym} 840 30 0 0 {name=l6 lab=fb}
T {B2: two 11.49 um units, 0.4 pF at cap typ.
Separate instances for a common-centroid layout.} 890 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=C4 model=cap_cmim w=11.49u l=11.49u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l7 lab=inner2}
C {lab_pin.sym} 1260 30 0 0 {name=l8 lab=fb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M1 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=in}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=sel1b}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=inner1}
C {lab_pin.sym} 20 260 0 0 {name=l12 lab=nwell}
T {B1 series switch, half of B2's: the same RC
with half the capacitance, pole above 100 MHz.} 50 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 260 0 0 {name=M2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l13 lab=in}
C {lab_pin.sym} 400 260 0 0 {name=l14 lab=sel1}
C {lab_pin.sym} 440 290 0 0 {name=l15 lab=inner1}
C {lab_pin.sym} 440 260 0 0 {name=l16 lab=vss}
T {B1 series NMOS half, half of B2's for half
the capacitance.} 470 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 260 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 0 {name=l17 lab=fb}
C {lab_pin.sym} 820 260 0 0 {name=l18 lab=sel1}
C {lab_pin.sym} 860 230 0 0 {name=l19 lab=inner1}
C {lab_pin.sym} 860 260 0 0 {name=l20 lab=nwell}
T {B1 park switch, half of B2's. Full gate
as fb spans 0.4 to 1.85 V.} 890 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 260 0 0 {name=M4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l21 lab=fb}
C {lab_pin.sym} 1240 260 0 0 {name=l22 lab=sel1b}
C {lab_pin.sym} 1280 290 0 0 {name=l23 lab=inner1}
C {lab_pin.sym} 1280 260 0 0 {name=l24 lab=vss}
T {B1 park NMOS half, half of B2's.} 1310 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=M5 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l25 lab=in}
C {lab_pin.sym} -20 520 0 0 {name=l26 lab=selb}
C {lab_pin.sym} 20 490 0 0 {name=l27 lab=inner2}
C {lab_pin.sym} 20 520 0 0 {name=l28 lab=nwell}
T {B2 series switch, closed in binning. Ron 1.4 kohm
at ss -40 C, pole with the 0.4 pF above 250 MHz.} 50 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 520 0 0 {name=M6 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 0 {name=l29 lab=in}
C {lab_pin.sym} 400 520 0 0 {name=l30 lab=sel}
C {lab_pin.sym} 440 550 0 0 {name=l31 lab=inner2}
C {lab_pin.sym} 440 520 0 0 {name=l32 lab=vss}
T {B2 series NMOS half: its channel charge
opposes the PMOS's, and with its gate at vdd
it conducts at vref at every corner.} 470 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 520 0 0 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 550 0 0 {name=l33 lab=fb}
C {lab_pin.sym} 820 520 0 0 {name=l34 lab=sel}
C {lab_pin.sym} 860 490 0 0 {name=l35 lab=inner2}
C {lab_pin.sym} 860 520 0 0 {name=l36 lab=nwell}
T {B2 park switch, closed in high gain and in the
middle range. Shorts the inner plates to fb.} 890 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 520 0 0 {name=M8 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l37 lab=fb}
C {lab_pin.sym} 1240 520 0 0 {name=l38 lab=selb}
C {lab_pin.sym} 1280 550 0 0 {name=l39 lab=inner2}
C {lab_pin.sym} 1280 520 0 0 {name=l40 lab=vss}
T {B2 park NMOS half: it carries fb near the
bottom of the swing, where the PMOS turns off.} 1310 570 0 0 0.2 0.2 {}
