* ----------------------------------------------------------------------------
* cds_memory.sp  Held CDS output of a dark row after a full-scale row
* ----------------------------------------------------------------------------

* Held nodes must keep their charge to a few uV, far below what reltol alone
* holds, so charge and voltage tolerances are tightened here.
.option abstol=1e-14 vntol=1e-7 chgtol=1e-18

.include ../netlist/channel.spice

* ============================================================================
* Supplies
* ============================================================================

vdd  vdd  0  {vdd}
vss  vss  0  0

* ============================================================================
* Amplifier output stand-in
* ============================================================================

* Rows every 5 us: dark, full scale, dark, dark. Inside each reset (0 to
* 1.0 us of the row) the output sits at vref, then at its reset level 50 mV
* above. The full-scale row falls by 1.45 V from the address edge at 1.8 us
* with a 0.15 us time constant (0.1% in 1 us), and returns in the next reset.
vbase base 0 pwl(0 {vref} 1.0u {vref} 1.05u {vref+0.05}
+                5.0u {vref+0.05} 5.05u {vref} 6.0u {vref} 6.05u {vref+0.05}
+                10.0u {vref+0.05} 10.05u {vref} 11.0u {vref} 11.05u {vref+0.05}
+                15.0u {vref+0.05} 15.05u {vref} 16.0u {vref} 16.05u {vref+0.05}
+                20.0u {vref+0.05} 20.05u {vref})
vrow  src  base exp(0 -1.45 6.8u 0.15u 10.0u 0.02u)
rsrc  src  in   3k

* ============================================================================
* Sample clocks
* ============================================================================

* Reset sample 1.2 to 1.7 us, signal sample 1.8 to 3.8 us, 10 ns edges
* through 1 kohm. Both samples are also closed until 0.9 us, so that the held
* nodes have a DC path at the operating point.
vshr  shr_row 0       pulse(0 {vdd} 1.2u 10n 10n 0.49u 5u)
vshr0 shr_src shr_row pwl(0 {vdd} 0.9u {vdd} 0.91u 0)
vshs  shs_row 0       pulse(0 {vdd} 1.8u 10n 10n 1.99u 5u)
vshs0 shs_src shs_row pwl(0 {vdd} 0.9u {vdd} 0.91u 0)
rshr  shr_src shr     1k
rshs  shs_src shs     1k

* ============================================================================
* Cell and its loads
* ============================================================================

xcds in shr shs outr outs vdd vss cds

* Wires to the followers, with their estimated coupling, and the follower
* gates, biased as in buf
xwhold outr outs vss holdwires
xmfr vss outr vr vr sg13_hv_pmos w=200u l=1u ng=5 m=1
xmfs vss outs vs vs sg13_hv_pmos w=200u l=1u ng=5 m=1
ifr  vdd  vr  80u
ifs  vdd  vs  80u

.save v(outr) v(outs)

.control
set num_threads=1
tran 1n 20u 0 2n

* Held CDS output late in the window of the dark row after the full-scale
* row (10 to 15 us) and of the dark row after it
let cds = v(outr) - v(outs)
meas tran cds_after_full find cds at=14.8u
meas tran cds_after_dark find cds at=19.8u
meas tran outs_full find v(outs) at=9.8u

let cds_after_full_mv = 1000*cds_after_full
let cds_after_dark_mv = 1000*cds_after_dark
let outs_full_v       = outs_full
let delta_mv          = 1000*abs(cds_after_full - cds_after_dark)
print cds_after_full_mv cds_after_dark_mv outs_full_v delta_mv
.endc

.end
