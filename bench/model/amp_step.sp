* ----------------------------------------------------------------------------
* amp_step.sp  Step response of the charge amplifier on the bus
* ----------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include ../fixture.inc
.include ../../netlist/channel.spice

* Amplifier on the bus, loaded by the hold stage and followers
xcbus_far  col 0 cparasitic c={2p/cap_cpara}
xrbus      col in 0 rppd w=1u l=5.5u
xcbus_near in 0 cparasitic c={2p/cap_cpara}
xcsa  in out out vref rst bin bin2 vbn vbnc vbp vdd 0 csa
xbias iref vbn vbnc vbp vdd 0 bias
xwbias vbn vbnc vbp vdd 0 biaswires
xcds  out shr shs outr outs vdd 0 cds
xwhold outr outs 0 holdwires
xbuf  outr outs vr vs vbp vdd 0 buf
xwout  vr vs 0 outwires

* Clocks
* A high-gain row from 0 us and a binning row from 6 us, each with its
* reset sample and a signal sample that tracks from 1.8 us to the end.
vrst rst_src 0 pwl(0 {vdd} 1.0u {vdd} 1.01u 0 6.0u 0 6.01u {vdd} 7.0u {vdd} 7.01u 0)
vshr shr_src 0 pwl(0 {vdd} 1.7u {vdd} 1.71u 0 7.2u 0 7.21u {vdd} 7.7u {vdd} 7.71u 0)
vshs shs_src 0 pwl(0 {vdd} 0.9u {vdd} 0.91u 0 1.8u 0 1.81u {vdd})
vbin bin_src 0 pwl(0 0 6.2u 0 6.21u {vdd})
rrst rst_src rst 1k
rshr shr_src shr 1k
rshs shs_src shs 1k
rbin bin_src bin 1k
vbin2 bin2 0 0

* Full-scale charge into the far end of the bus in 20 ns, as a pixel gives it
iq col 0 pwl(0 0 1.8u 0 1.81u -12u 1.82u -12u 1.83u 0
+             7.8u 0 7.81u -48u 7.82u -48u 7.83u 0)

.control
set num_threads=1
set wr_singlescale
tran 2n 11u 0 5n
wrdata step.txt v(out)
.endc

.end
