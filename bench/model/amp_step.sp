* ----------------------------------------------------------------------------
* amp_step.sp  Step response of the charge amplifier on the bus
* ----------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include ../fixture.inc
.include ../column.inc
.include ../../netlist/channel.spice

* Amplifier on the bus, loaded by the hold stage and followers
vprobe bus in 0
xcsa  in out out vref rst bin bin2 vbn vbnc vbp vdd 0 csa
xbias iref vbn vbnc vbp vdd 0 bias
xwbias vbn vbnc vbp vdd 0 biaswires
xcds  out shr shs outr outs vdd 0 cds
xwhold outr outs 0 holdwires
xbuf  outr outs vr vs vbp vdd 0 buf
xwout  vr vs 0 outwires

* Clocks
* A high-gain row from 0 us, a middle-range row from 6 us and a binning row
* from 12 us, each with its reset sample and a signal sample that tracks from
* 1.8 us to the end. Both range pins change inside the reset.
vrst rst_src 0 pwl(0 {vdd} 1.0u {vdd} 1.01u 0 6.0u 0 6.01u {vdd} 7.0u {vdd} 7.01u 0
+                  12.0u 0 12.01u {vdd} 13.0u {vdd} 13.01u 0)
vshr shr_src 0 pwl(0 {vdd} 1.7u {vdd} 1.71u 0 7.2u 0 7.21u {vdd} 7.7u {vdd} 7.71u 0
+                  13.2u 0 13.21u {vdd} 13.7u {vdd} 13.71u 0)
vshs shs_src 0 pwl(0 {vdd} 0.9u {vdd} 0.91u 0 1.8u 0 1.81u {vdd})
vbin  bin_src  0 pwl(0 0 12.2u 0 12.21u {vdd})
vbin2 bin2_src 0 pwl(0 0 6.2u 0 6.21u {vdd} 12.2u {vdd} 12.21u 0)
rrst  rst_src  rst  1k
rshr  shr_src  shr  1k
rshs  shs_src  shs  1k
rbin  bin_src  bin  1k
rbin2 bin2_src bin2 1k

* Row lines
* Every row that a range reads is addressed from its reset on, so that its
* photodiode loads the summing node as in a transfer and lowers the feedback
* factor (one photodiode in high gain, two in the middle range, four in
* binning). Rows 1 to 3 are read once inside the first reset, so that no
* pixel starts from its operating point.
vrow0 row0_src 0 {vrowh}
vrow1 row1_src 0 pwl(0 {vrowh} 0.8u {vrowh} 0.81u {vrowl} 6.3u {vrowl} 6.31u {vrowh})
vrow2 row2_src 0 pwl(0 {vrowh} 0.8u {vrowh} 0.81u {vrowl} 12.3u {vrowl} 12.31u {vrowh})
vrow3 row3_src 0 pwl(0 {vrowh} 0.8u {vrowh} 0.81u {vrowl} 12.3u {vrowl} 12.31u {vrowh})
rrow0 row0_src row0 1k
rrow1 row1_src row1 1k
rrow2 row2_src row2 1k
rrow3 row3_src row3 1k

* Full-scale charge into the far end of the bus in 20 ns, as a pixel gives it
iq col 0 pwl(0 0 1.8u 0 1.81u -12u 1.82u -12u 1.83u 0
+             7.8u 0 7.81u -24u 7.82u -24u 7.83u 0
+             13.8u 0 13.81u -48u 13.82u -48u 13.83u 0)

.control
set num_threads=1
set wr_singlescale
tran 2n 17u 0 5n
wrdata step.txt v(out)
.endc

.end
