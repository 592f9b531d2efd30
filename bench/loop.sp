* ----------------------------------------------------------------------------
* loop.sp  Loop gain of the charge amplifier, reset and every range
* ----------------------------------------------------------------------------

.include fixture.inc
.include column.inc
.include ../netlist/channel.spice

* Channel, opened at the OTA output
* The cells are placed as in the channel, except that out and fb are kept
* apart for the injection.
xcsa  in out fb vref rst bin bin2 vbn vbnc vbp vdd 0 csa
xbias iref vbn vbnc vbp vdd 0 bias
xwbias vbn vbnc vbp vdd 0 biaswires
xcds  fb shr shs outr outs vdd 0 cds
xwhold outr outs 0 holdwires
xbuf  outr outs vr vs vbp vdd 0 buf
xwout  vr vs 0 outwires
vprobe bus in 0

* Injection between the OTA output and everything it drives
vinj out fb dc 0 ac 1
iinj 0 fb dc 0 ac 0

* DC hold
* An integrator has no operating point, so rhold closes a DC path far below the
* crossover (100 Mohm with 0.2 pF is near 8 kHz). ihold drives (vref-vout)/rhold
* through it to set the output level in the transfer state.
rhold fb in 100meg
ihold 0 in dc {(vref - vout_set)/100meg}

* The hold capacitors float while their switches are open, and the operating
* point does not converge with them. rparkr and rparks park them near vref at
* DC and load nothing at the crossover.
rparkr outr vref 1g
rparks outs vref 1g

* Clocks, static in each operating point
.param rst_on=0 bin_on=0 bin2_on=0 shs_on=0 rows_on=0 vout_set={vref}
vrst   rst_d  0 dc {rst_on*vdd}
vbin   bin_d  0 dc {bin_on*vdd}
vbin2  bin2_d 0 dc {bin2_on*vdd}
vshr   shr_d  0 dc 0
vshs   shs_d  0 dc {shs_on*vdd}
vrow0  row0_d 0 dc {rows_on > 0 ? vrowh : vrowl}
vrow1  row1_d 0 dc {rows_on > 1 ? vrowh : vrowl}
vrow2  row2_d 0 dc {rows_on > 2 ? vrowh : vrowl}
vrow3  row3_d 0 dc {rows_on > 2 ? vrowh : vrowl}
rrst   rst_d  rst  1k
rbin   bin_d  bin  1k
rbin2  bin2_d bin2 1k
rshr   shr_d  shr  1k
rshs   shs_d  shs  1k
rrow0  row0_d row0 1k
rrow1  row1_d row1 1k
rrow2  row2_d row2 1k
rrow3  row3_d row3 1k

.control
set num_threads=1
set pm_hg = 999
set pm_mid = 999
set pm_bin = 999
set hg_ok = 1
set mid_ok = 1
set bin_ok = 1

* Operating points
* 1 reset, 2 and 3 high gain at 1.8 V and 0.40 V, 4 and 5 middle range, 6
* and 7 binning. Every point is re-parsed, so that no operating point starts
* from the last one.
foreach k 1 2 3 4 5 6 7
  alterparam rst_on = 0
  alterparam bin_on = 0
  alterparam bin2_on = 0
  alterparam shs_on = 1
  alterparam rows_on = 1
  alterparam vout_set = 1.8
  set name = hg_1800
  set target = 1.8
  if $k = 1
    set name = reset
    alterparam rst_on = 1
    alterparam shs_on = 0
    alterparam rows_on = 0
  end
  if $k = 3
    set name = hg_400
    set target = 0.4
    alterparam vout_set = 0.4
  end
  if $k = 4
    set name = mid_1800
    alterparam bin2_on = 1
    alterparam rows_on = 2
  end
  if $k = 5
    set name = mid_400
    set target = 0.4
    alterparam bin2_on = 1
    alterparam rows_on = 2
    alterparam vout_set = 0.4
  end
  if $k = 6
    set name = bin_1800
    alterparam bin_on = 1
    alterparam rows_on = 4
  end
  if $k = 7
    set name = bin_400
    set target = 0.4
    alterparam bin_on = 1
    alterparam rows_on = 4
    alterparam vout_set = 0.4
  end
  reset

* Output level
* A failed operating point falls back to a transient one, which can leave
* the output at a rail. The level check rejects such a point.
  op
  let level = v(out)
  let miss = abs(level - $target)
  set vout_now = "$&level"
  set bad = 0
  if miss > 0.05
    set bad = 1
  end

* Tian's method, voltage then current injection
  ac dec 40 1k 1g
  set first = $curplot
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 1k 1g
  let vx1 = {$first}.v(fb)
  let ii1 = {$first}.i(vinj)
  let vx2 = v(fb)
  let ii2 = i(vinj)
  let dd  = 2*(ii1*vx2 - vx1*ii2) - vx1 - ii2
  let tl  = -1/(1 - 1/dd)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let tph = tph - 360*floor((tph[0] + 180)/360)
  let f   = real(frequency)

* Crossover and phase margin
  let n  = length(tdb)
  let i  = 0
  let fc = 0
  let pm = 0
  while i < n - 1
    if tdb[i] >= 0
      if tdb[i+1] < 0
        if fc = 0
          let x  = tdb[i]/(tdb[i] - tdb[i+1])
          let fc = f[i]*exp(x*ln(f[i+1]/f[i]))
          let pm = 180 + tph[i] + x*(tph[i+1] - tph[i])
        end
      end
    end
    let i = i + 1
  end

* Gain margin at the first -180 deg crossing above the crossover
  let i = 0
  let gmar = 0
  while i < n - 1
    if f[i] > fc
      if tph[i] > -180
        if tph[i+1] <= -180
          if gmar = 0
            let x = (tph[i] + 180)/(tph[i] - tph[i+1])
            let gmar = -(tdb[i] + x*(tdb[i+1] - tdb[i]))
          end
        end
      end
    end
    let i = i + 1
  end

* Figures
  if $bad = 1
    echo "note: output at $vout_now V, not $target V, for $name"
    let fc = 0
  end
  set valid = 0
  if fc > 0
    set valid = 1
    let fc_mhz = fc/1e6
    echo "fc_{$name}_mhz = $&fc_mhz"
    echo "pm_{$name}_deg = $&pm"
    if gmar > 0
      echo "gmargin_{$name}_db = $&gmar"
    else
      echo "note: no -180 deg crossing below 1 GHz for $name"
    end
  else
    echo "note: no valid crossover for $name"
  end

  if $k > 1
    if $k < 4
      if $valid = 0
        set hg_ok = 0
      end
      if pm < $pm_hg
        set pm_hg = "$&pm"
      end
    end
  end
  if $k > 3
    if $k < 6
      if $valid = 0
        set mid_ok = 0
      end
      if pm < $pm_mid
        set pm_mid = "$&pm"
      end
    end
  end
  if $k > 5
    if $valid = 0
      set bin_ok = 0
    end
    if pm < $pm_bin
      set pm_bin = "$&pm"
    end
  end
end

* Worst of each range, left out when any of its points failed
if $hg_ok = 1
  echo "pm_hg_deg = $pm_hg"
end
if $mid_ok = 1
  echo "pm_mid_deg = $pm_mid"
end
if $bin_ok = 1
  echo "pm_bin_deg = $pm_bin"
end
.endc

.end
