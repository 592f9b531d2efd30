* ----------------------------------------------------------------------------
* startup.sp  Power-up from a 10 us supply ramp
* ----------------------------------------------------------------------------

.include column.inc
.include ../netlist/channel.spice

* Supply ramp and bench levels
vvdd  vdd 0 pwl(0 0 10u {vdd})
vvref vref_src 0 {vref}
rvref vref_src vref 1k

* Bench current
* A poly resistor from the ramping supply, so that the mirror sees its
* current only as the supply rises past the input level, as an on-chip
* reference would give it. It is sized for 10 uA at the corner's supply with
* the input at its typical 2.05 V, and its length follows the sheet corner.
* The input sits 0.1 V higher at the slow corners and 0.12 V lower at the
* fast one, so the current ends between 9.2 and 10.9 uA. The deck prints it.
viref  vdd iref_top 0
xriref iref_top iref 0 rppd w=1u l={({vdd} - 2.05) / 10u * 1.006u / rsh_rppd}

* ADC model
.include adc.inc

* Channel
vprobe bus in 0
xchan in vref iref rst bin bin2 shr shs vr vs vdd 0 channel

* Clocks
* Reset is held on from the start and follows the ramping supply. The
* samples and rows stay off.
rrst vdd rst 1k
rshr 0 shr 1k
rshs 0 shs 1k
rbin 0 bin 1k
vbin2 bin2 0 0
vrowoff rowoff_src 0 {vrowl}
rrow0 rowoff_src row0 1k
rrow1 rowoff_src row1 1k
rrow2 rowoff_src row2 1k
rrow3 rowoff_src row3 1k
iph0 vdet pd0 0
iph1 vdet pd1 0
iph2 vdet pd2 0
iph3 vdet pd3 0

.save i(vvdd) i(viref) v(vdd) v(vref) v(xchan.out) v(xchan.vbn) v(xchan.vbnc) v(xchan.vbp)

.control
* Power-up from every node at 0 V, with no operating point
tran 10n 60u 0 50n uic
let drive_vbp = v(vdd) - v(xchan.vbp)

* Final values over the last microsecond
meas tran supply_end avg i(vvdd) from=59u to=60u
meas tran out_end avg v(xchan.out) from=59u to=60u
meas tran vbn_end avg v(xchan.vbn) from=59u to=60u
meas tran vbnc_end avg v(xchan.vbnc) from=59u to=60u
meas tran vbp_end avg drive_vbp from=59u to=60u

* Last time outside each band
* Supply current within 5%, bias gate drives within 5 mV (about 5% of a
* branch current), amplifier output within 10 mV.
let late_supply = vecmax((abs(i(vvdd) - supply_end) gt 0.05 * abs(supply_end)) * time)
let late_out = vecmax((abs(v(xchan.out) - out_end) gt 10m) * time)
let late_vbn = vecmax((abs(v(xchan.vbn) - vbn_end) gt 5m) * time)
let late_vbnc = vecmax((abs(v(xchan.vbnc) - vbnc_end) gt 5m) * time)
let late_vbp = vecmax((abs(drive_vbp - vbp_end) gt 5m) * time)
let lates = vector(5)
let lates[0] = late_supply
let lates[1] = late_out
let lates[2] = late_vbn
let lates[3] = late_vbnc
let lates[4] = late_vbp
let late = vecmax(lates)
let t_us = late * 1e6

* Started state
* A bias loop stuck at zero current is as still as a settled one, so t_us is
* printed only when the output sits at vref, the mirror gates are above
* threshold and the channel draws its current.
meas tran vref_end avg v(vref) from=59u to=60u
let started = 1
if abs(out_end - vref_end) gt 50m
  let started = 0
end
if vbn_end lt 0.4
  let started = 0
end
if vbp_end lt 0.4
  let started = 0
end
if -supply_end lt 200u
  let started = 0
end
if started eq 1
  print t_us
else
  echo "note: the channel did not start, so t_us is not printed"
end
print late_supply late_out late_vbn late_vbnc late_vbp
let supply_ua = -supply_end * 1e6
meas tran iref_end avg i(viref) from=59u to=60u
let iref_ua = iref_end * 1e6
print supply_ua iref_ua
.endc

.end
