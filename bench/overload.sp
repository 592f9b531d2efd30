* ----------------------------------------------------------------------------
* overload.sp  Twice full scale, then the next row's error
* ----------------------------------------------------------------------------

.include rows.inc

* Rows and range
* Rows of 5 us on pixel 0, high gain: clearing read, dark row, half-scale
* reference row, twice full scale, then half scale again.
vbin bin_src 0 0
vrow0 row0_src 0 pwl(0 {vrowh} 0.8u {vrowh} 0.81u {vrowl}
+     6.8u {vrowl} 6.81u {vrowh} 9u {vrowh}
+     9.01u {vrowl} 11.8u {vrowl} 11.81u {vrowh} 14u {vrowh}
+     14.01u {vrowl} 16.8u {vrowl} 16.81u {vrowh} 19u {vrowh}
+     19.01u {vrowl} 21.8u {vrowl} 21.81u {vrowh} 24u {vrowh}
+     24.01u {vrowl})
rbin  bin_src  bin  1k
vbin2  bin2  0  0
rrow0 row0_src   row0 1k
rrow1 rowclr_src row1 1k
rrow2 rowclr_src row2 1k
rrow3 rowclr_src row3 1k

* Photocurrent
* 0.12 pC, 0.48 pC and 0.12 pC while row 0 is off.
iph0 vdet pd0 pwl(0 0 9.2u 0 9.21u 0.4u 9.5u 0.4u
+     9.51u 0 14.2u 0 14.21u 1.6u 14.5u 1.6u
+     14.51u 0 19.2u 0 19.21u 0.4u 19.5u 0.4u 19.51u 0)
iph1 vdet pd1 0
iph2 vdet pd2 0
iph3 vdet pd3 0

.save v(vr) v(vs) v(pd0) v(row0) v(col) v(xchan.out)

.control
tran 5n 25u 0 20n
let cds_out = v(vr) - v(vs)

* Pixel node and address switch gate
let pd_peak_v = vecmax(v(pd0))
let gate_pd_max_v = vecmax(abs(v(row0) - v(pd0)))
let gate_col_max_v = vecmax(abs(v(row0) - v(col)))
let out_min_v = vecmin(v(xchan.out))
print pd_peak_v gate_pd_max_v gate_col_max_v out_min_v

* Next row after the overload against the reference row
meas tran dark find cds_out at=9.9u
meas tran reference find cds_out at=14.9u
meas tran overload find cds_out at=19.9u
meas tran after find cds_out at=24.9u
let lag_pct = (after - reference) / (reference - dark) * 100
let overload_step_v = overload - dark
print lag_pct overload_step_v
.endc

.end
