v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buf  source followers to the ADC} -200 -460 0 0 0.4 0.4 {}
T {Followers: 300u/1u in seven fingers. The L = 0.5u device of the
same area had twice the offset spread, because the kit's length
mismatch is not area-scaled. Odd finger counts, since even
counts drew about 1.6x the spread in the kit's mismatch model.
The wide device keeps Vsg low, so the load keeps 0.29 V at
ss -40 C, 3.0 V with 1.85 V in. Each n-well is tied to its own
source, so the gain is 0.999 at the bottom of the range and 0.993
at the top at ss -40 C, 3.0 V. More gm speeds the outputs but
leaves their noise at the ADC input near kT/C of its capacitor.} 40 120 0 0 0.25 0.25 {}
T {Loads: one 72u/2u device each on vbp in two fingers, nine
times the W/L of the 4u/1u bias diode. The longer device carries
less current a square, so this gives 79 uA at tt and 77 to 81 uA
over the corners. The 2 um length halves the loads' flicker
noise. Separate instances so that each follower has its own
mismatch draw.} 40 -400 0 0 0.25 0.25 {}
C {ipin.sym} -180 -160 0 0 {name=p1 lab=inr}
C {ipin.sym} -180 -130 0 0 {name=p2 lab=ins}
C {opin.sym} -160 -100 0 0 {name=p3 lab=vr}
C {opin.sym} -160 -70 0 0 {name=p4 lab=vs}
C {ipin.sym} -180 -40 0 0 {name=p5 lab=vbp}
C {iopin.sym} -180 -10 0 0 {name=p6 lab=vdd}
C {iopin.sym} -180 20 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MLR l=2u w=72u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=vr}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MFR l=1u w=300u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=vr}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=inr}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vr}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MLS l=2u w=72u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 320 -170 0 0 {name=l11 lab=vs}
C {lab_pin.sym} 320 -200 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MFS l=1u w=300u ng=7 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=vs}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=ins}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vs}
