v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rstsw  reset switch with charge dummy} -600 -400 0 0 0.4 0.4 {}
C {iopin.sym} -600 -280 0 0 {name=p1 lab=in}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=fb}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=clk}
C {ipin.sym} -600 -220 0 0 {name=p4 lab=clkb}
C {iopin.sym} -600 -200 0 0 {name=p5 lab=nwell}
T {n-wells on vref, not vdd. Their junctions on in then
sit at zero bias, where with vdd they put 25 pA into
the summing node at ss 105 C and the output drifted
1.9 mV in 10 us. No body effect also lowers Ron.} 50 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=fb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clkb}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=nwell}
T {PMOS 20 um: Ron 0.52 kohm at ss -40 C and 0.68 kohm
at ss 105 C. L 0.5 um because the gate swings the
full supply.} 50 -70 0 0 0.2 0.2 {}
T {PMOS only, with no NMOS half. An NMOS half has no
overdrive at 1.8 V at ss -40 C, and its charge dummy
would sit at vdd on the summing node while the amplifier
integrates, where it carried 4% of a supply step into
the output.} 470 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=M3 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=in}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 860 -30 0 0 {name=l11 lab=in}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=nwell}
T {Half-size dummy on in, clocked opposite and one
inverter later. It takes back the summing node share
of the PMOS channel charge.} 890 -70 0 0 0.2 0.2 {}
