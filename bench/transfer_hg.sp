* ----------------------------------------------------------------------------
* transfer_hg.sp  Full-scale charge transfer and settling, high gain
* ----------------------------------------------------------------------------

.include transfer.inc

* Range and rows
vbin  bin_src    0 0
rbin  bin_src    bin  1k
vbin2  bin2    0  0
rrow0 rowon_src  row0 1k
rrow1 rowclr_src row1 1k
rrow2 rowclr_src row2 1k
rrow3 rowclr_src row3 1k

.end
