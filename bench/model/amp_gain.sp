* ----------------------------------------------------------------------------
* amp_gain.sp  Open-loop gain of the charge amplifier against output level
* ----------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include ../../netlist/channel.spice

* Supply, reference and bias
vvdd  vdd  0 {vdd}
vvref vref 0 {vref}
iref  vdd  iref 10u
xbias iref vbn vbnc vbp vdd 0 bias
xwbias vbn vbnc vbp vdd 0 biaswires

* Amplifier in high gain with the reset switch open
vrst rst_src 0 0
vbin bin_src 0 0
rrst rst_src rst 1k
rbin bin_src bin 1k
vbin2 bin2 0 0
xcsa inm out out vref rst bin bin2 vbn vbnc vbp vdd 0 csa

* Unity feedback with a level shift
* The shift sets the output to the level in millivolts held by vlevel, with
* the inverting input at vref. vac sits inside the loop, so the open-loop gain
* is v(out)/(v(vref)-v(inm)) at 1 Hz.
vac     out    shift1 dc 0 ac 1
eshift  shift1 shift2 level 0 0.001
voffset shift2 inm dc {-vref}
vlevel  level  0 dc 1800

.control
set num_threads=1

* A level that the output misses is printed as missed and left out of the fit.
foreach level 2600 2500 2400 2300 2200 2100 2000 1900 1800 1700 1600 1500 1400 1300 1200 1100 1000 900 800 700 600 500 400 300 200 100
  alter vlevel dc = $level
  op
  let miss = abs(v(out) - $level/1000)
  if miss > 0.02
    echo "missed_$level = 1"
  else
    ac lin 1 1 1
    let gain = abs(v(out)/(v(vref) - v(inm)))
    echo "gain_$level = $&gain"
  end
end
.endc

.end
