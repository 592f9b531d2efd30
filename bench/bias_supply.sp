* ----------------------------------------------------------------------------
* bias_supply.sp  Bias block supply current and output levels
* ----------------------------------------------------------------------------

* Supply ramp and bench current
vvdd   vdd  0 pwl(0 0 5u {vdd})
vsense vdd  vdd_bias 0
iref   vdd  iref 10u

xbias iref vbn vbnc vbp vdd_bias 0 bias

* Loads as in the channel
* The gates that each line drives in the OTA and the followers, with their
* channels tied to the rail, and the 20 fF wire estimate of the channel.
xgn   0 vbn  0 0 sg13_hv_nmos w=165u l=4u ng=11
xgn2  0 vbn  0 0 sg13_hv_nmos w=1.6u l=4u ng=1
xgnc1 0 vbnc 0 0 sg13_hv_nmos w=90u l=1u ng=6
xgnc2 0 vbnc 0 0 sg13_hv_nmos w=90u l=1u ng=6
xgp1  vdd vbp vdd vdd sg13_hv_pmos w=114u l=2u ng=12
xgp2  vdd vbp vdd vdd sg13_hv_pmos w=114u l=2u ng=12
xgp3  vdd vbp vdd vdd sg13_hv_pmos w=72u l=2u ng=2
xgp4  vdd vbp vdd vdd sg13_hv_pmos w=72u l=2u ng=2
xwvbn  vbn  0   cparasitic c=20f
xwvbnc vbnc 0   cparasitic c=20f
xwvbp  vbp  vdd cparasitic c=20f

.save i(vsense) v(vbn) v(vbnc) v(vbp) v(vdd)

.control
set num_threads=1

* Power-up from every node at 0 V, with no operating point
tran 10n 20u 0 50n uic

* Settled values over the last microsecond
meas tran supply_a avg i(vsense) from=19u to=20u
meas tran vbn_v avg v(vbn) from=19u to=20u
meas tran vbnc_v avg v(vbnc) from=19u to=20u
meas tran vbp_v avg v(vbp) from=19u to=20u
let supply_ua = supply_a * 1e6
let vbn_mv = vbn_v * 1000
let vbnc_mv = vbnc_v * 1000
let vbp_mv = vbp_v * 1000
print supply_ua vbn_mv vbnc_mv vbp_mv
.endc

.end
