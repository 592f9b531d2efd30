v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pixsel  pixel address switch} -160 -180 0 0 0.4 0.4 {}
T {W 1 um: moves 0.24 pC in under 100 ns at ss -40 C with
0.6 V of overdrive, and keeps the address edge pedestal small.
L 0.6 um: the gate swings to vrowh = 3.6 V, the kit's
limit for sg13_hv_nmos at full supply.} 60 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=col}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=row}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=pd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {iopin.sym} -160 -120 0 0 {name=p1 lab=pd}
C {iopin.sym} -160 -100 0 0 {name=p2 lab=col}
C {ipin.sym} -160 -80 0 0 {name=p3 lab=row}
C {iopin.sym} -160 -60 0 0 {name=p4 lab=vss}
