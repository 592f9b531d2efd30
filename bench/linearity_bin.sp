* ----------------------------------------------------------------------------
* linearity_bin.sp  Integral nonlinearity, binning
* ----------------------------------------------------------------------------

.include linearity.inc

* Range and rows
* bin is high from the start, inside the first reset.
vbin bin_src 0 {vdd}
rbin bin_src bin 1k
vbin2 bin2 0 0
rrow0 rowon_src row0 1k
rrow1 rowon_src row1 1k
rrow2 rowon_src row2 1k
rrow3 rowon_src row3 1k

* Photocurrent
* Every pixel takes the charge of pixel 0, so each row is four times it.
fph1 vdet ph1 vsense0 1
fph2 vdet ph2 vsense0 1
fph3 vdet ph3 vsense0 1

.end
