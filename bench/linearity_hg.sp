* ----------------------------------------------------------------------------
* linearity_hg.sp  Integral nonlinearity, high gain
* ----------------------------------------------------------------------------

.include linearity.inc

* Range and rows
vbin bin_src 0 0
rbin bin_src bin 1k
vbin2 bin2 0 0
rrow0 rowon_src  row0 1k
rrow1 rowclr_src row1 1k
rrow2 rowclr_src row2 1k
rrow3 rowclr_src row3 1k

* Photocurrent of the idle pixels
iph1 vdet ph1 0
iph2 vdet ph2 0
iph3 vdet ph3 0

.end
