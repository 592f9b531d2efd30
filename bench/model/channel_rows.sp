* ----------------------------------------------------------------------------
* channel_rows.sp  Transistor channel on the model's rows
* ----------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include ../rows.inc

* Row lines, range and photocurrents
* rows_stimulus.inc is written into the run folder by the model bench from
* the rows that the model reads: row lines row0_src to row3_src, bin_src,
* bin2_src and one photocurrent into each pixel before its address edge. The
* run holds the clearing row and eighteen rows of 5 us.
.include rows_stimulus.inc
rbin  bin_src  bin  1k
rbin2 bin2_src bin2 1k
rrow0 row0_src row0 1k
rrow1 row1_src row1 1k
rrow2 row2_src row2 1k
rrow3 row3_src row3 1k

* Probe charge meter, as in the transfer benches
fmeter 0 qmeter vprobe 1
cmeter qmeter 0 1p
rmeter qmeter 0 1e15
.ic v(qmeter)=0

.save v(vr) v(vs) v(xchan.out) v(qmeter)

.control
set num_threads=1
set wr_singlescale
tran 5n 95u 0 20n
let cds_out = v(vr) - v(vs)
wrdata channel_rows.txt cds_out v(xchan.out) v(qmeter)
.endc

.end
