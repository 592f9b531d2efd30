* ----------------------------------------------------------------------------
* transfer_mid.sp  Full-scale charge transfer and settling, middle range
* ----------------------------------------------------------------------------

.include transfer.inc

* Range and rows
* bin2 is high from the start, inside the first reset, and rows 0 and 1 are
* read together.
vbin  bin_src    0 0
rbin  bin_src    bin  1k
vbin2 bin2_src   0 {vdd}
rbin2 bin2_src   bin2 1k
rrow0 rowon_src  row0 1k
rrow1 rowon_src  row1 1k
rrow2 rowclr_src row2 1k
rrow3 rowclr_src row3 1k

* Photocurrent
* Pixel 1 takes the charge of pixel 0, 0.48 pC in all.
fph1 vdet pd1 vsense0 1

.end
