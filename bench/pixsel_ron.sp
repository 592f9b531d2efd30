* ----------------------------------------------------------------------------
* pixsel_ron.sp  Address switch on-resistance at the bus level
* ----------------------------------------------------------------------------

* Switch on at vrowh, with drain and source 5 mV either side of vref and the
* body at ground, as on the last percent of a charge transfer
vrow row 0 {vrowh}
vcol col 0 {vref + 0.005}
vpd  pd  0 {vref - 0.005}

xpix pd col row 0 pixsel

.control
set num_threads=1
op
let ron_kohm = 0.01 / abs(i(vcol)) / 1000
echo "ron_kohm = $&ron_kohm"
.endc

.end
