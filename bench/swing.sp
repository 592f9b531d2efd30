* ----------------------------------------------------------------------------
* swing.sp  OTA open-loop gain against output level
* ----------------------------------------------------------------------------

.include ../netlist/channel.spice

* Supply, reference and bench current
vvdd  vdd 0 {vdd}
vvref vref 0 {vref}
iref  vdd iref 10u

* Drawn core with its bias, in high gain with the reset switch open
vrst  rst 0 0
vbin  bin 0 0
vbin2 bin2 0 0
xbias iref vbn vbnc vbp vdd 0 bias
xwbias vbn vbnc vbp vdd 0 biaswires
xcsa  inm out out vref rst bin bin2 vbn vbnc vbp vdd 0 csa

* Unity feedback with a level shift
* The shift sets the output to the level in millivolts held by vlevel, with
* the inverting input at vref. vac sits inside the loop, so the open-loop gain
* is v(out)/(v(vref)-v(inm)) at 1 Hz.
vac     out   shift1 dc 0 ac 1
eshift  shift1 shift2 level 0 0.001
voffset shift2 inm dc {-vref}
vlevel  level 0 dc 1800

.control
set num_threads=1
set worst = 1000
set all_ok = 1

foreach level 1850 1700 1500 1300 1100 900 700 600 500 450 400
  alter vlevel dc = $level

* Output level, which also catches a failed operating point
  op
  let miss = abs(v(out) - $level/1000)
  set ok = 1
  if miss > 0.02
    set ok = 0
    set all_ok = 0
    echo "note: output misses $level mV"
  end

  ac lin 1 1 1
  let gain = db(v(out)/(v(vref) - v(inm)))
  if $ok = 1
    echo "gain_db_at_$level = $&gain"
    if gain < $worst
      set worst = "$&gain"
    end
  end
end

if $all_ok = 1
  echo "gain_min_db = $worst"
end
.endc

.end
