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
* cancels. The summary argument keeps each device's spectrum.
alter vin acmag = 1
noise v(adc_r, adc_s) vin dec 20 10 1g 1
setplot previous
let follower_r = onoise_n.xbuf.xmfr.nsg13_hv_pmos
let load_r = onoise_n.xbuf.xmlr.nsg13_hv_pmos
let follower_s = onoise_n.xbuf.xmfs.nsg13_hv_pmos
let load_s = onoise_n.xbuf.xmls.nsg13_hv_pmos
let followers = sqrt(follower_r^2 + load_r^2 + follower_s^2 + load_s^2)
wrdata followers_noise.txt followers
.endc

.end
