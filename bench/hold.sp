* ----------------------------------------------------------------------------
* hold.sp  cds and buf alone, pedestals, droop and settling
* ----------------------------------------------------------------------------

.include ../netlist/channel.spice

* ============================================================================
* Supplies and follower bias
* ============================================================================

vdd   vdd   0  {vdd}
vss   vss   0  0
vddb  vddb  0  {vdd}

* Same device as the bias block's vbp diode, on its own supply so that i(vdd)
* counts cds and buf alone
ibias vbp   0  10u
xmref vbp vbp vddb vddb sg13_hv_pmos w=4u l=1u ng=1 m=1

* ============================================================================
* CSA output stand-in
* ============================================================================

* Track test: flat 1.2 V, then a 0.75 V/us ramp from 1.95 V to 0.30 V.
* Rows at 5, 10 and 65 us: dark (1.80 V both samples), full scale
* (1.85 V to 0.40 V) held 50 us, and full scale reversed held 50 us.
vcsa  csa   0  pwl(0 1.2 1.0u 1.2 1.01u 1.95 1.1u 1.95 3.3u 0.30
+                4.0u 0.30 4.01u 1.80
+                10.0u 1.80 10.01u 1.85 11.8u 1.85 11.81u 0.40
+                66.8u 0.40 66.81u 1.85)
rcsa  csa   in 3k

* ============================================================================
* Sample clocks
* ============================================================================

* Both samples start closed, because an open hold node has no DC path and
* the operating point then fails over to a transient one
vshr  shrd  0  pwl(0 {vdd} 3.5u {vdd} 3.51u 0
+                6.2u 0 6.21u {vdd} 6.7u {vdd} 6.71u 0
+                11.2u 0 11.21u {vdd} 11.7u {vdd} 11.71u 0
+                66.2u 0 66.21u {vdd} 66.7u {vdd} 66.71u 0)
rshr  shrd  shr 1k

vshs  shsd  0  pwl(0 {vdd} 3.5u {vdd} 3.51u 0
+                6.8u 0 6.81u {vdd} 8.8u {vdd} 8.81u 0
+                11.8u 0 11.81u {vdd} 13.8u {vdd} 13.81u 0
+                66.8u 0 66.81u {vdd} 68.8u {vdd} 68.81u 0)
rshs  shsd  shs 1k

* ============================================================================
* Blocks under test
* ============================================================================

xcds  in shr shs outr outs vdd vss  cds
xwhold outr outs vss holdwires
xbuf  outr outs vr vs vbp vdd vss   buf
xwout  vr vs vss outwires

* ADC input model
xradr vr  adcr vss rppd w=2u l=1.28u b=0 m=1
xcadr adcr vss     cap_cmim w=36.5u l=36.5u m=1
xrads vs  adcs vss rppd w=2u l=1.28u b=0 m=1
xcads adcs vss     cap_cmim w=36.5u l=36.5u m=1

.save v(in) v(outr) v(outs) v(vr) v(vs) i(vdd)

.control
set num_threads=1
tran 2n 119u 0 5n

* Follower gain and offset while tracking
* Secant over the top and bottom 100 mV of the range, because a point
* derivative divides by zero wherever a step leaves outr flat
meas tran vr_top_a find v(vr) when v(outr)=1.85 fall=1
meas tran vr_top_b find v(vr) when v(outr)=1.75 fall=1
meas tran vr_bot_a find v(vr) when v(outr)=0.50 fall=1
meas tran vr_bot_b find v(vr) when v(outr)=0.40 fall=1
let gain_top = (vr_top_a - vr_top_b)/0.1
let gain_bot = (vr_bot_a - vr_bot_b)/0.1
let vdiff = v(vr) - v(vs)
meas tran vos_track find vdiff at=0.9u
meas tran vos_track_top find vdiff when v(outr)=1.85 fall=1
meas tran vos_track_bot find vdiff when v(outr)=0.40 fall=1

* Dark row at 1.80 V
let ped_r = v(outr) - v(in)
let ped_s = v(outs) - v(in)
meas tran ped_r_dark find ped_r at=9.5u
meas tran ped_s_dark find ped_s at=9.5u
meas tran vos_cds find vdiff at=9.5u
meas tran isup avg i(vdd) from=5u to=10u

* Reset sample onto a 1.5 V step
meas tran vr_old find v(vr) at=6.15u
meas tran vr_new find v(vr) at=6.65u
let vr_10 = vr_old + 0.1*(vr_new - vr_old)
let vr_90 = vr_old + 0.9*(vr_new - vr_old)
meas tran t_vr trig v(vr) val=$&vr_10 td=6.1u rise=1 targ v(vr) val=$&vr_90 td=6.1u rise=1

* Full-scale row and its hold
meas tran ped_r_hi find ped_r at=11.78u
meas tran ped_s_lo find ped_s at=14.0u
meas tran outr_a find v(outr) at=14u
meas tran outr_b find v(outr) at=64u
meas tran outs_a find v(outs) at=14u
meas tran outs_b find v(outs) at=64u
let droop_r_hi = outr_b - outr_a
let droop_s_lo = outs_b - outs_a

* Reversed row and its hold
meas tran ped_r_lo find ped_r at=66.78u
meas tran ped_s_hi find ped_s at=69.0u
meas tran outr_c find v(outr) at=69u
meas tran outr_d find v(outr) at=119u
meas tran outs_c find v(outs) at=69u
meas tran outs_d find v(outs) at=119u
let droop_r_lo = outr_d - outr_c
let droop_s_hi = outs_d - outs_c

* Figures
let vos_track_mv     = 1000*vos_track
let vos_track_top_mv = 1000*vos_track_top
let vos_track_bot_mv = 1000*vos_track_bot
let vos_cds_mv       = 1000*vos_cds
let ped_r_dark_mv    = 1000*ped_r_dark
let ped_s_dark_mv    = 1000*ped_s_dark
let ped_diff_mv      = 1000*(ped_r_dark - ped_s_dark)
let ped_r_hi_mv      = 1000*ped_r_hi
let ped_s_lo_mv      = 1000*ped_s_lo
let ped_r_lo_mv      = 1000*ped_r_lo
let ped_s_hi_mv      = 1000*ped_s_hi
let droop_r_hi_mv    = 1000*droop_r_hi
let droop_s_lo_mv    = 1000*droop_s_lo
let droop_r_lo_mv    = 1000*droop_r_lo
let droop_s_hi_mv    = 1000*droop_s_hi
let i_supply_ua      = -1e6*isup
let t_vr_ns          = 1e9*t_vr
print gain_top gain_bot vos_track_mv vos_track_top_mv vos_track_bot_mv vos_cds_mv
print ped_r_dark_mv ped_s_dark_mv ped_diff_mv ped_r_hi_mv ped_s_lo_mv ped_r_lo_mv ped_s_hi_mv
print droop_r_hi_mv droop_s_lo_mv droop_r_lo_mv droop_s_hi_mv i_supply_ua t_vr_ns

* Worst droop of the four held levels
let droops = vector(4)
let droops[0] = abs(droop_r_hi_mv)
let droops[1] = abs(droop_s_lo_mv)
let droops[2] = abs(droop_r_lo_mv)
let droops[3] = abs(droop_s_hi_mv)
let droop_max_mv = vecmax(droops)
print droop_max_mv
.endc

.end
