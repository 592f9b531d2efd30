* ----------------------------------------------------------------------------
* buf_headroom.sp  Load headroom of the followers at the top of the swing
* ----------------------------------------------------------------------------

.include adc.inc
.include ../netlist/channel.spice

* Supply and bias
* vbp is the bias cell's level at each corner, held by the corner
* parameters, so that this bench judges buf alone.
vvdd vdd 0 {vdd}
vvbp vbp 0 {vbp}

* Both held levels at the top of the swing
vinr inr 0 {vref+0.05}
vins ins 0 {vref+0.05}

xbuf  inr ins vr vs vbp vdd 0 buf
xwout vr vs 0 outwires

.control
set num_threads=1
op
let headroom_r = v(vdd) - v(vr)
let headroom_s = v(vdd) - v(vs)
let headroom_v = min(headroom_r, headroom_s)
echo "headroom_v = $&headroom_v"
.endc

.end
