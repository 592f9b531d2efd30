* ----------------------------------------------------------------------------
* offset.sp  CDS output offset of a dark row
* ----------------------------------------------------------------------------

.include rows.inc

* Rows and range
* A clearing read of row 0 inside the first reset, then one dark row.
vrow0 row0_src 0 pwl(0 {vrowh} 0.8u {vrowh} 0.81u {vrowl}
+     6.8u {vrowl} 6.81u {vrowh} 9u {vrowh} 9.01u {vrowl})
vbin bin_src 0 0
rbin  bin_src  bin  1k
vbin2  bin2  0  0
rrow0 row0_src row0 1k
rrow1 rowclr_src row1 1k
rrow2 rowclr_src row2 1k
rrow3 rowclr_src row3 1k

* Photocurrent
iph0 vdet pd0 0
iph1 vdet pd1 0
iph2 vdet pd2 0
iph3 vdet pd3 0

.save v(vr) v(vs)

.control
tran 5n 10u 0 20n
let cds_out = v(vr) - v(vs)
meas tran vos find cds_out at=9.9u
let vos_mv = vos * 1000
print vos_mv
.endc

.end
