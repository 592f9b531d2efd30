* ----------------------------------------------------------------------------
* transfer.inc  Dark and full-scale rows held 12 us, with charge meter
* ----------------------------------------------------------------------------

.include fixture.inc
.include column.inc
.include ../netlist/channel.spice

* Channel
vprobe bus in 0
xchan in vref iref rst bin shr shs vr vs vdd 0 channel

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
* A clearing read inside the first reset, then a dark read and a full-scale
* read with identical clocks. From each address edge (3.8 us and 18.3 us)
* nothing switches for 12 us. The deck joins each row line to rowon_src or
* rowclr_src through 1 kohm.
vrst    rst_src  0 pwl(0 {vdd} 1.0u {vdd} 1.01u 0 2.0u 0 2.01u {vdd} 3.0u {vdd} 3.01u 0
+                      16.5u 0 16.51u {vdd} 17.5u {vdd} 17.51u 0)
vshr    shr_src  0 pwl(0 {vdd} 0.9u {vdd} 0.91u 0 3.2u 0 3.21u {vdd} 3.7u {vdd} 3.71u 0
+                      17.7u 0 17.71u {vdd} 18.2u {vdd} 18.21u 0)
vshs    shs_src  0 pwl(0 {vdd} 0.9u {vdd} 0.91u 0 3.8u 0 3.81u {vdd} 15.8u {vdd} 15.81u 0
+                      18.3u 0 18.31u {vdd} 30.3u {vdd} 30.31u 0)
vrowon  rowon_src  0 pwl(0 {vrowh} 0.8u {vrowh} 0.81u {vrowl}
+                        3.8u {vrowl} 3.81u {vrowh} 15.9u {vrowh} 15.91u {vrowl}
+                        18.3u {vrowl} 18.31u {vrowh} 30.4u {vrowh} 30.41u {vrowl})
vrowclr rowclr_src 0 pwl(0 {vrowh} 0.8u {vrowh} 0.81u {vrowl})
rrst    rst_src  rst  1k
rshr    shr_src  shr  1k
rshs    shs_src  shs  1k

* Photocurrent
* 0.24 pC into pixel 0 through vsense0 while its row is off, before the
* second reset. In binning the deck copies it into the other pixels.
iph0    vdet ph0 pwl(0 0 16.0u 0 16.01u 0.8u 16.3u 0.8u 16.31u 0)
vsense0 ph0 pd0 0

.save v(xchan.out) v(qmeter) v(pd0) v(col)

.control
set wr_singlescale
tran 5n 30.3u 0 20n
wrdata transfer.txt v(xchan.out) v(qmeter)

* Address switch transfer time
* Time for the pixel-to-bus voltage to fall to 1% of its value at the edge.
* The bus itself returns to vref at the amplifier's pace, which this leaves
* out.
let across = v(pd0) - v(col)
meas tran across_start find across at=18.29u
let across_target = 0.01 * across_start
meas tran across_cross when across=$&across_target fall=1 from=18.3u
let t_pixel_ns = (across_cross - 18.3u) * 1e9
print t_pixel_ns
.endc
