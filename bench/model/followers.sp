* ----------------------------------------------------------------------------
* followers.sp  Output followers with the ADC input model
* ----------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include ../adc.inc
.include ../../netlist/channel.spice

* Supply and bias
vvdd  vdd  0 {vdd}
iref  vdd  iref 10u
xbias iref vbn vbnc vbp vdd 0 bias
xwbias vbn vbnc vbp vdd 0 biaswires

* Both held levels from one source
* The gates sit on the hold stage with both switches open, as at the ADC
* sample. rset joins each hold to the source for the sweep and is opened to
* 1 Gohm for the noise run, where the gates float on their holds.
vin in 0 dc {vref}
xcds in 0 0 inr ins vdd 0 cds
xwhold inr ins 0 holdwires
rset_r in inr 1 noisy=0
rset_s in ins 1 noisy=0
ihold_s 0 ins dc 0 ac 0
xbuf inr ins vr vs vbp vdd 0 buf
xwout  vr vs 0 outwires

.control
set num_threads=1
set wr_singlescale

* Transfer
dc vin 0.3 2.1 0.02
wrdata followers_dc.txt v(vr) v(vs)

* Followers, their loads and the ADC model across the ADC inputs
* Taken across both inputs, where the bias line's noise on the two loads
* cancels. The summary argument keeps each device's spectrum, and the whole
* plot is written because an extracted buf renumbers its devices. The model
* bench sums every device inside xbuf.
alter rset_r = 1g
alter rset_s = 1g
op
alter @ihold_s[acmag] = 1
noise v(adc_r, adc_s) ihold_s dec 20 10 1g 1
setplot previous
set filetype=binary
write followers_noise.raw
.endc

.end
