* ----------------------------------------------------------------------------
* transfer_state.inc  Channel held in the transfer state for small-signal runs
* ----------------------------------------------------------------------------

.include fixture.inc
.include column.inc
.include ../netlist/channel.spice

* Channel blocks
* The blocks are placed as in the channel so that a bench-only DC path can
* hold the integrator's operating point. rdc is noiseless and 100 Mohm, so
* that junction leakage of up to 1 nA moves the output by under 0.1 V. Its
* corner with 0.2 pF is 8 kHz, where the CDS weighting is about 0.01.
vprobe bus in 0
xcsa  in out out vref rst bin bin2 vbn vbnc vbp vdd 0 csa
xbias iref vbn vbnc vbp vdd 0 bias
xwbias vbn vbnc vbp vdd 0 biaswires
xcds  out shr shs outr outs vdd 0 cds
xwhold outr outs 0 holdwires
xbuf  outr outs vr vs vbp vdd 0 buf
xwout  vr vs 0 outwires
rdc   out in 100meg noisy=0

* An open hold capacitor has no DC path, and the operating point fails
* with it. rpark holds each near vref and loads nothing in the band.
rpark_r outr vref 1g noisy=0
rpark_s outs vref 1g noisy=0

* Transfer state
* Row 0 on, reset off, signal sample tracking, high gain.
vrst rst_src 0 0
vshr shr_src 0 0
vshs shs_src 0 {vdd}
vbin bin_src 0 0
vrowon  rowon_src  0 {vrowh}
vrowoff rowoff_src 0 {vrowl}
rrst  rst_src    rst  1k
rshr  shr_src    shr  1k
rshs  shs_src    shs  1k
rbin  bin_src    bin  1k
vbin2  bin2    0  0
rrow0 rowon_src  row0 1k
rrow1 rowoff_src row1 1k
rrow2 rowoff_src row2 1k
rrow3 rowoff_src row3 1k

* Photocurrent
iph0 vdet pd0 dc 0 ac 1
iph1 vdet pd1 0
iph2 vdet pd2 0
iph3 vdet pd3 0
