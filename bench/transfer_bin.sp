* ----------------------------------------------------------------------------
* transfer_bin.sp  Full-scale charge transfer, binning
* ----------------------------------------------------------------------------

.include transfer.inc

* Range and rows
* bin is high from the start, inside the first reset, and all four rows are
* read together.
vbin  bin_src   0 {vdd}
rbin  bin_src   bin  1k
vbin2  bin2   0  0
rrow0 rowon_src row0 1k
rrow1 rowon_src row1 1k
rrow2 rowon_src row2 1k
rrow3 rowon_src row3 1k

* Photocurrent
* Every pixel takes the charge of pixel 0, 0.96 pC in all.
fph1 vdet pd1 vsense0 1
fph2 vdet pd2 vsense0 1
fph3 vdet pd3 vsense0 1

.end
