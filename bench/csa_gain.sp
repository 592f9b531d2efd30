* ----------------------------------------------------------------------------
* csa_gain.sp  Open-loop gain of the drawn core at the bottom of the swing
* ----------------------------------------------------------------------------

* Supply, reference and bias
* The bias levels are those of the bias cell at each corner, held by the
* corner parameters, so that this bench judges csa alone.
vvdd  vdd  0 {vdd}
vvref vref 0 {vref}
vvbn  vbn  0 {vbn}
vvbnc vbnc 0 {vbnc}
vvbp  vbp  0 {vbp}

* Core in high gain with the reset switch open, fb joined to out as in the
* channel
vrst rst 0 0
vbin bin 0 0
vbin2 bin2 0 0
xcsa in out out vref rst bin bin2 vbn vbnc vbp vdd 0 csa

* Unity feedback with a level shift
* The shift holds the output at 400 mV with the summing node near vref. vac
* sits inside the loop, so the open-loop gain is v(out)/(v(vref)-v(in)).
vac     out    shift1 dc 0 ac 1
eshift  shift1 shift2 level 0 0.001
voffset shift2 in dc {-vref}
vlevel  level  0 dc 400

.control
set num_threads=1
op
let miss = abs(v(out) - 0.4)
if miss > 0.02
  echo "note: output misses 400 mV"
else
  ac lin 1 1 1
  let gain = db(v(out)/(v(vref) - v(in)))
  echo "gain_db = $&gain"
end
.endc

.end
