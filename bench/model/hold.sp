* ----------------------------------------------------------------------------
* hold.sp  Hold stage with its followers, held levels against input
* ----------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include ../adc.inc
.include ../../netlist/channel.spice

* Supply and bias
vvdd  vdd  0 {vdd}
vvref vref 0 {vref}
iref  vdd  iref 10u
xbias iref vbn vbnc vbp vdd 0 bias
xwbias vbn vbnc vbp vdd 0 biaswires

* Amplifier output stand-in
* Row k of 5 us holds its reset-side level up to 1.75 us and its
* signal-side level after it. Row 0 starts with both samples closed, so that
* the hold nodes have a DC path at the operating point.
vcsa csa 0 dc {vref} pwl(0 1.8
+     6.75u 1.8    6.76u 1.8
+     10.0u 1.8   10.01u 1.85  11.75u 1.85  11.76u 1.5
+     15.0u 1.5   15.01u 1.75  16.75u 1.75  16.76u 1.2
+     20.0u 1.2   20.01u 1.9   21.75u 1.9   21.76u 0.9
+     25.0u 0.9   25.01u 1.7   26.75u 1.7   26.76u 0.6
+     30.0u 0.6   30.01u 1.8   31.75u 1.8   31.76u 0.4)
rcsa csa in 1k

* Sample clocks, 10 ns edges through 1 kohm
vshr shr_row 0 dc 0 pulse(0 {vdd} 1.2u 10n 10n 0.49u 5u)
vshr0 shr_src shr_row dc 0 pwl(0 {vdd} 0.9u {vdd} 0.91u 0)
vshs shs_row 0 dc 0 pulse(0 {vdd} 1.8u 10n 10n 1.99u 5u)
vshs0 shs_src shs_row dc 0 pwl(0 {vdd} 0.9u {vdd} 0.91u 0)
rshr shr_src shr 1k
rshs shs_src shs 1k

* Blocks under test
xcds in shr shs outr outs vdd 0 cds
xwhold outr outs 0 holdwires
xbuf outr outs vr vs vbp vdd 0 buf
xwout  vr vs 0 outwires

* Park for the capacitance run with both samples open
rparkr outr vref 1g
rparks outs vref 1g
iholdr 0 outr dc 0 ac 0
iholds 0 outs dc 0 ac 0

.control
set num_threads=1
tran 5n 35u 0 20n
foreach row 1 2 3 4 5 6
  let t_reset = ($row * 5 + 1.7) * 1e-6 - 10e-9
  let t_signal = ($row * 5 + 3.8) * 1e-6 - 10e-9
  let t_read = ($row * 5 + 4.9) * 1e-6
  meas tran in_r_$row find v(in) at=$&t_reset
  meas tran in_s_$row find v(in) at=$&t_signal
  meas tran held_r_$row find v(outr) at=$&t_read
  meas tran held_s_$row find v(outs) at=$&t_read
end

* Hold capacitance, each sample open
op
alter iholdr acmag = 1
ac lin 1 100k 100k
let c_hold = 1 / (2 * pi * 100e3 * abs(imag(v(outr))))
echo "c_hold = $&c_hold"
.endc

.end
