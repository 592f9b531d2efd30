* ----------------------------------------------------------------------------
* amp_noise.sp  Output noise of the charge amplifier on the bus
* ----------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include ../fixture.inc
.include ../column.inc
.include ../../netlist/channel.spice

* Amplifier on the bus, loaded by the hold stage and followers
* rdc is noiseless and 100 Mohm, a bench-only DC path for the operating
* point, whose corner with 0.2 pF is 8 kHz, where the CDS weighting is
* about 0.01.
vprobe bus in 0
xcsa  in out out vref rst bin bin2 vbn vbnc vbp vdd 0 csa
xbias iref vbn vbnc vbp vdd 0 bias
xwbias vbn vbnc vbp vdd 0 biaswires
xcds  out shr shs outr outs vdd 0 cds
xwhold outr outs 0 holdwires
xbuf  outr outs vr vs vbp vdd 0 buf
xwout  vr vs 0 outwires
rdc   out in 100meg noisy=0
rpark outr vref 1g noisy=0

* Transfer state: row on, reset off, signal sample tracking
vrst rst_src 0 0
vshr shr_src 0 0
vshs shs_src 0 {vdd}
vbin bin_src 0 0
vbin2 bin2_src 0 0
vrow0 row0_src 0 {vrowh}
vrow1 row1_src 0 {vrowl}
vrow2 row2_src 0 {vrowl}
vrow3 row3_src 0 {vrowl}
rrst  rst_src  rst  1k
rshr  shr_src  shr  1k
rshs  shs_src  shs  1k
rbin  bin_src  bin  1k
rbin2 bin2_src bin2 1k
rrow0 row0_src row0 1k
rrow1 row1_src row1 1k
rrow2 row2_src row2 1k
rrow3 row3_src row3 1k

* Photocurrent into pixel 0
iph0 vdet pd0 dc 0 ac 1
iph1 vdet pd1 0
iph2 vdet pd2 0
iph3 vdet pd3 0

.control
set num_threads=1
set wr_singlescale
op
let supply = v(vdd)
set supply = "$&supply"
let row_high = v(row0_src)
set row_high = "$&row_high"

* High gain
* A failed operating point can leave the output at a rail, and then no
* spectrum is written, so the fit fails.
op
let out_error = abs(v(out) - v(vref))
if out_error gt 0.1
  echo "out_away_hg = 1"
else
  noise v(out) iph0 dec 20 10 1g
  setplot previous
  wrdata noise_hg.txt onoise_spectrum
end

* Middle range, rows 0 and 1 addressed
alter vbin2 dc = $supply
alter vrow1 dc = $row_high
op
let out_error = abs(v(out) - v(vref))
if out_error gt 0.1
  echo "out_away_mid = 1"
else
  noise v(out) iph0 dec 20 10 1g
  setplot previous
  wrdata noise_mid.txt onoise_spectrum
end

* Binning, four rows addressed and bin2 low
alter vbin2 dc = 0
alter vbin dc = $supply
alter vrow2 dc = $row_high
alter vrow3 dc = $row_high
op
let out_error = abs(v(out) - v(vref))
if out_error gt 0.1
  echo "out_away_bin = 1"
else
  noise v(out) iph0 dec 20 10 1g
  setplot previous
  wrdata noise_bin.txt onoise_spectrum
end
.endc

.end
