* ----------------------------------------------------------------------------
* power.sp  Mean supply power over a row
* ----------------------------------------------------------------------------

.include rows.inc

* Rows and range
* A clearing read of row 0 inside the first reset, a dark row, then a
* half-scale row over which the supply current is averaged.
vrow0 row0_src 0 pwl(0 {vrowh} 0.8u {vrowh} 0.81u {vrowl}
+     6.8u {vrowl} 6.81u {vrowh} 9u {vrowh}
+     9.01u {vrowl} 11.8u {vrowl} 11.81u {vrowh} 14u {vrowh} 14.01u {vrowl})
vbin bin_src 0 0
rbin  bin_src  bin  1k
vbin2  bin2  0  0
rrow0 row0_src row0 1k
rrow1 rowclr_src row1 1k
rrow2 rowclr_src row2 1k
rrow3 rowclr_src row3 1k

* Photocurrent
iph0 vdet pd0 pwl(0 0 9.2u 0 9.21u 0.4u 9.5u 0.4u 9.51u 0)
iph1 vdet pd1 0
iph2 vdet pd2 0
iph3 vdet pd3 0

.save i(vvdd) v(vdd)

.control
tran 5n 15u 0 20n
meas tran supply_a avg i(vvdd) from=10u to=15u
meas tran supply_v avg v(vdd) from=10u to=15u
let p_mw = -supply_a * supply_v * 1000
print p_mw
.endc

.end
