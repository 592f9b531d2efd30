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
xbias iref vbn vbnc vbp vbpc vdd 0 bias
xwbias vbn vbnc vbp vbpc vdd 0 biaswires

* Both held levels from one source
vin inr 0 dc {vref} ac 0
vins ins inr 0
xbuf inr ins vr vs vbp vdd 0 buf
xwout  vr vs 0 outwires

.control
set num_threads=1
set wr_singlescale

* Transfer
dc vin 0.3 2.1 0.02
wrdata followers_dc.txt v(vr) v(vs)

* ADC input capacitance
op
let c_adc = @c.xcadc_r.c1[capacitance]
echo "c_adc = $&c_adc"

* Followers and their loads across the ADC inputs
* Taken across both inputs, where the bias line's noise on the two loads
* cancels. The summary argument keeps each device's spectrum, and the whole
* plot is written because an extracted buf renumbers its devices. The model
* bench sums every device inside xbuf.
alter vin acmag = 1
noise v(adc_r, adc_s) vin dec 20 10 1g 1
setplot previous
set filetype=binary
write followers_noise.raw
.endc

.end
