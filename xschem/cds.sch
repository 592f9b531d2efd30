v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cds  correlated double sampling hold} -200 -460 0 0 0.4 0.4 {}
T {Clock inverters: N 1u/0.6u, P 2u/0.5u. Each drives one
small PMOS switch gate. Every gate here swings to the full
supply, hence the rated lengths.} -20 -400 0 0 0.25 0.25 {}
T {Switches: N 1u/0.6u carries most of the range (2 to 6 kohm).
P 0.3u/0.5u, the kit's narrowest, only has to carry the top, where
the NMOS has little overdrive at ss, 3.0 V (25 kohm at 1.85 V, 105 C,
so 56 ns with 2 pF and the source, 0.5 us of reset sample is nine of
them). Its width is set by GIDL into a 0.40 V held level, about 3 pA
at ff 105 C, 3.6 V (0.08 mV in 50 us on 2 pF).
Reset and signal paths are identical device for device so that the
clock charge cancels in outr - outs.} 380 -400 0 0 0.25 0.25 {}
T {Hold: cap_cmim 36.5u x 36.5u = 2.00 pF, for a kT/C of
51 uV rms at 105 C. Larger holds load the amplifier while the
signal hold tracks, which the settling margin allows.} 780 120 0 0 0.25 0.25 {}
C {ipin.sym} -180 -160 0 0 {name=p1 lab=in}
C {ipin.sym} -180 -130 0 0 {name=p2 lab=shr}
C {ipin.sym} -180 -100 0 0 {name=p3 lab=shs}
C {opin.sym} -160 -70 0 0 {name=p4 lab=outr}
C {opin.sym} -160 -40 0 0 {name=p5 lab=outs}
C {iopin.sym} -180 -10 0 0 {name=p6 lab=vdd}
C {iopin.sym} -180 20 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPIR l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=shr}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=shrb}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNIR l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=shrb}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=shr}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MPIS l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=shs}
C {lab_pin.sym} 220 -170 0 0 {name=l11 lab=shsb}
C {lab_pin.sym} 220 -200 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MNIS l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=shsb}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=shs}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MPR l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l17 lab=in}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=shrb}
C {lab_pin.sym} 420 -170 0 0 {name=l19 lab=outr}
C {lab_pin.sym} 420 -200 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MNR l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l21 lab=in}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=shr}
C {lab_pin.sym} 420 30 0 0 {name=l23 lab=outr}
C {lab_pin.sym} 420 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MPS l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l25 lab=in}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=shsb}
C {lab_pin.sym} 620 -170 0 0 {name=l27 lab=outs}
C {lab_pin.sym} 620 -200 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MNS l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l29 lab=in}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=shs}
C {lab_pin.sym} 620 30 0 0 {name=l31 lab=outs}
C {lab_pin.sym} 620 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CR model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l33 lab=outr}
C {lab_pin.sym} 800 30 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CS model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l35 lab=outs}
C {lab_pin.sym} 1000 30 0 0 {name=l36 lab=vss}
