* ----------------------------------------------------------------------------
* channel.sp  Whole channel gain in the three ranges, reset level
* ----------------------------------------------------------------------------

.include rows.inc

* Rows and range
* Rows of 5 us: a clearing read of every row inside the first reset, then
* dark and half-scale rows in high gain (row 0), in the middle range (rows 0
* and 1), in binning (rows 0 to 3), and in high gain again. bin2 rises in the
* reset at 15 us. At 25 us bin rises before bin2 falls, so that B1 stays in
* while the range passes to binning. bin falls in the reset at 35 us.
vbin  bin_src  0 pwl(0 0 25.2u 0 25.21u {vdd} 35.2u {vdd} 35.21u 0)
vbin2 bin2_src 0 pwl(0 0 15.2u 0 15.21u {vdd} 25.5u {vdd} 25.51u 0)
vrow0 row0_src 0 pwl(0 {vrowh} 0.8u {vrowh} 0.81u {vrowl}
+     6.8u {vrowl} 6.81u {vrowh} 9u {vrowh}
+     9.01u {vrowl} 11.8u {vrowl} 11.81u {vrowh} 14u {vrowh}
+     14.01u {vrowl} 16.8u {vrowl} 16.81u {vrowh} 19u {vrowh}
+     19.01u {vrowl} 21.8u {vrowl} 21.81u {vrowh} 24u {vrowh}
+     24.01u {vrowl} 26.8u {vrowl} 26.81u {vrowh} 29u {vrowh}
+     29.01u {vrowl} 31.8u {vrowl} 31.81u {vrowh} 34u {vrowh}
+     34.01u {vrowl} 36.8u {vrowl} 36.81u {vrowh} 39u {vrowh}
+     39.01u {vrowl} 41.8u {vrowl} 41.81u {vrowh} 44u {vrowh}
+     44.01u {vrowl})
vrow1 row1_src 0 pwl(0 {vrowh} 0.8u {vrowh} 0.81u {vrowl}
+     16.8u {vrowl} 16.81u {vrowh} 19u {vrowh}
+     19.01u {vrowl} 21.8u {vrowl} 21.81u {vrowh} 24u {vrowh}
+     24.01u {vrowl} 26.8u {vrowl} 26.81u {vrowh} 29u {vrowh}
+     29.01u {vrowl} 31.8u {vrowl} 31.81u {vrowh} 34u {vrowh}
+     34.01u {vrowl})
vrow2 row2_src 0 pwl(0 {vrowh} 0.8u {vrowh} 0.81u {vrowl}
+     26.8u {vrowl} 26.81u {vrowh} 29u {vrowh}
+     29.01u {vrowl} 31.8u {vrowl} 31.81u {vrowh} 34u {vrowh}
+     34.01u {vrowl})
vrow3 row3_src 0 pwl(0 {vrowh} 0.8u {vrowh} 0.81u {vrowl}
+     26.8u {vrowl} 26.81u {vrowh} 29u {vrowh}
+     29.01u {vrowl} 31.8u {vrowl} 31.81u {vrowh} 34u {vrowh}
+     34.01u {vrowl})
rbin  bin_src  bin  1k
rbin2 bin2_src bin2 1k
rrow0 row0_src row0 1k
rrow1 row1_src row1 1k
rrow2 row2_src row2 1k
rrow3 row3_src row3 1k

* Photocurrent
* Half scale: 0.12 pC into each pixel that its range reads (pixel 0 in high
* gain, pixels 0 and 1 in the middle range, all four in binning), while the
* rows are off.
iph0 vdet pd0 pwl(0 0 9.2u 0 9.21u 0.4u 9.5u 0.4u
+     9.51u 0 19.2u 0 19.21u 0.4u 19.5u 0.4u
+     19.51u 0 29.2u 0 29.21u 0.4u 29.5u 0.4u
+     29.51u 0 39.2u 0 39.21u 0.4u 39.5u 0.4u
+     39.51u 0)
iph1 vdet pd1 pwl(0 0 19.2u 0 19.21u 0.4u 19.5u 0.4u
+     19.51u 0 29.2u 0 29.21u 0.4u 29.5u 0.4u
+     29.51u 0)
iph2 vdet pd2 pwl(0 0 29.2u 0 29.21u 0.4u 29.5u 0.4u 29.51u 0)
iph3 vdet pd3 pwl(0 0 29.2u 0 29.21u 0.4u 29.5u 0.4u 29.51u 0)

.save v(xchan.out) v(vr) v(vs) v(vref)

.control
tran 5n 45u 0 20n
let cds_out = v(vr) - v(vs)

* CDS output at the end of each row
meas tran dark_hg1 find cds_out at=9.9u
meas tran half_hg1 find cds_out at=14.9u
meas tran dark_mid find cds_out at=19.9u
meas tran half_mid find cds_out at=24.9u
meas tran dark_bin find cds_out at=29.9u
meas tran half_bin find cds_out at=34.9u
meas tran dark_hg2 find cds_out at=39.9u
meas tran half_hg2 find cds_out at=44.9u

* Gain over Q/Cf, 0.6 V in every range
let gain_ratio = (half_hg1 - dark_hg1) / 0.6
print gain_ratio
let gain_ratio = (half_bin - dark_bin) / 0.6
print gain_ratio
let gain_ratio = (half_hg2 - dark_hg2) / 0.6
print gain_ratio
let gain_ratio_mid = (half_mid - dark_mid) / 0.6
print gain_ratio_mid

* Reset level at the end of the reset sample
* Taken as shr opens at 6.7 us, the level that CDS holds. Earlier, the
* clock feedthrough of the opening switch is still settling out of the loop.
meas tran reset_v find v(xchan.out) at=6.69u
meas tran vref_v find v(vref) at=6.69u
let reset_pedestal_mv = (reset_v - vref_v) * 1000
print reset_pedestal_mv
.endc

.end
