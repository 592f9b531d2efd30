* ----------------------------------------------------------------------------
* transfer.inc  Dark and full-scale rows held 12 us, with charge meter
* ----------------------------------------------------------------------------

.include fixture.inc
.include column.inc
.include ../netlist/channel.spice

* Channel
vprobe bus in 0
xchan in vref iref rst bin bin2 shr shs vr vs vdd 0 channel

* Probe charge meter
* The probe current is copied onto 1 pF, so that ngspice integrates it with
* its own method and the charge in a window is 1 pF times the change. The
* meter starts from 0 V, because the operating point would start it near
* 20 kV through the 1e15 ohm, where reltol alone is 2 pC. Charge left on the
* OTA input capacitance passes the probe too and counts as transferred. With
* 75 dB of gain that overstates transfer by about 0.02%.
fmeter 0 qmeter vprobe 1
cmeter qmeter 0 1p
rmeter qmeter 0 1e15
.ic v(qmeter)=0

* Clocks
* A clearing read inside the first reset, then four rows of identical clocks
* on pixel 0: a dark row that gives the next one its history, the dark
* reference row, the full-scale row and a dark row after it. From each
* address edge (3.8, 18.3, 32.8 and 47.3 us) nothing switches for 12 us. The
* deck joins each row line to rowon_src or rowclr_src through 1 kohm.
vrst    rst_src  0 pwl(0 {vdd} 1.0u {vdd} 1.01u 0 2.0u 0 2.01u {vdd} 3.0u {vdd} 3.01u 0
+                      16.5u 0 16.51u {vdd} 17.5u {vdd} 17.51u 0
+                      31.0u 0 31.01u {vdd} 32.0u {vdd} 32.01u 0
+                      45.5u 0 45.51u {vdd} 46.5u {vdd} 46.51u 0)
vshr    shr_src  0 pwl(0 {vdd} 0.9u {vdd} 0.91u 0 3.2u 0 3.21u {vdd} 3.7u {vdd} 3.71u 0
+                      17.7u 0 17.71u {vdd} 18.2u {vdd} 18.21u 0
+                      32.2u 0 32.21u {vdd} 32.7u {vdd} 32.71u 0
+                      46.7u 0 46.71u {vdd} 47.2u {vdd} 47.21u 0)
vshs    shs_src  0 pwl(0 {vdd} 0.9u {vdd} 0.91u 0 3.8u 0 3.81u {vdd} 15.8u {vdd} 15.81u 0
+                      18.3u 0 18.31u {vdd} 30.3u {vdd} 30.31u 0
+                      32.8u 0 32.81u {vdd} 44.8u {vdd} 44.81u 0
+                      47.3u 0 47.31u {vdd} 59.3u {vdd} 59.31u 0)
vrowon  rowon_src  0 pwl(0 {vrowh} 0.8u {vrowh} 0.81u {vrowl}
+                        3.8u {vrowl} 3.81u {vrowh} 15.9u {vrowh} 15.91u {vrowl}
+                        18.3u {vrowl} 18.31u {vrowh} 30.4u {vrowh} 30.41u {vrowl}
+                        32.8u {vrowl} 32.81u {vrowh} 44.9u {vrowh} 44.91u {vrowl}
+                        47.3u {vrowl} 47.31u {vrowh} 59.4u {vrowh} 59.41u {vrowl})
vrowclr rowclr_src 0 pwl(0 {vrowh} 0.8u {vrowh} 0.81u {vrowl})
rrst    rst_src  rst  1k
rshr    shr_src  shr  1k
rshs    shs_src  shs  1k

* Photocurrent
* 0.24 pC into pixel 0 through vsense0 while its row is off, before the
* reset of the full-scale row. In the middle range and in binning the deck
* copies it into the other pixels that it reads.
iph0    vdet ph0 pwl(0 0 30.5u 0 30.51u 0.8u 30.8u 0.8u 30.81u 0)
vsense0 ph0 pd0 0

.save v(xchan.out) v(xchan.outs) v(adc_s) v(qmeter) v(pd0) v(col)

.control
set wr_singlescale
tran 5n 59.3u 0 20n
wrdata transfer.txt v(qmeter) v(xchan.out) v(xchan.outs) v(adc_s)

* Address switch transfer time
* Time for the pixel-to-bus voltage to fall to 1% of its value at the edge.
* The bus itself returns to vref at the amplifier's pace, which this leaves
* out.
let across = v(pd0) - v(col)
meas tran across_start find across at=32.79u
let across_target = 0.01 * across_start
meas tran across_cross when across=$&across_target fall=1 from=32.8u
let t_pixel_ns = (across_cross - 32.8u) * 1e9
print t_pixel_ns
.endc
