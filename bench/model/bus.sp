* ----------------------------------------------------------------------------
* bus.sp  Column bus and pixels seen from the summing node
* ----------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include ../column.inc

* Summing node held at vref, with a charge meter on its current
* Charge flowing from the bus into the amplifier input counts positive, as
* signal charge does.
vprobe bus sum 0
vsum   sum 0 dc {vref} ac 0
fmeter 0 qmeter vprobe 1
cmeter qmeter 0 1p
rmeter qmeter 0 1e15
.ic v(qmeter)=0

* Row lines
* The DC levels serve the capacitance runs and the waveform the charge run.
* Row 0 is read twice: the first read sets the pixel's history after its
* turn-off charge, and the second, at 3.8 us, is measured.
vrow0 row0_src 0 dc {vrowl} pwl(0 {vrowh} 0.8u {vrowh} 0.81u {vrowl}
+                    3.8u {vrowl} 3.81u {vrowh} 6.0u {vrowh} 6.01u {vrowl})
vrow1 row1_src 0 dc {vrowl}
vrow2 row2_src 0 dc {vrowl}
vrow3 row3_src 0 dc {vrowl}
rrow0 row0_src row0 1k
rrow1 row1_src row1 1k
rrow2 row2_src row2 1k
rrow3 row3_src row3 1k

* Full-scale photocurrent into pixel 0 after its second read, row off
* The share of it that crosses to the bus through the pixel's coupling to the
* column arrives while the amplifier integrates the previous row, and is lost
* to the next reset.
iph0 vdet pd0 pwl(0 0 6.2u 0 6.21u 0.8u 6.5u 0.8u 6.51u 0)

.control
set num_threads=1

* Charge of one address edge, to the end of the signal sample
tran 2n 7.0u 0 10n
meas tran q_before find v(qmeter) at=3.79u
meas tran q_after  find v(qmeter) at=5.8u
let q_row = (q_after - q_before) * 1e-12
echo "q_row = $&q_row"
meas tran q_quiet find v(qmeter) at=6.15u
meas tran q_lit   find v(qmeter) at=7.0u
let pd_share = (q_lit - q_quiet) * 1e-12 / 0.24e-12
echo "pd_share = $&pd_share"
let level = v(row0_src)[0]
set row_high = "$&level"

* Bus alone, then with one, two and four pixels addressed
op
alter vsum acmag = 1
ac lin 1 100k 100k
let c_bus = abs(imag(i(vsum))) / (2 * pi * 100e3)
echo "c_bus = $&c_bus"

alter vrow0 dc = $row_high
ac lin 1 100k 100k
let c_one = abs(imag(i(vsum))) / (2 * pi * 100e3)
echo "c_one = $&c_one"

alter vrow1 dc = $row_high
ac lin 1 100k 100k
let c_two = abs(imag(i(vsum))) / (2 * pi * 100e3)
echo "c_two = $&c_two"

alter vrow2 dc = $row_high
alter vrow3 dc = $row_high
ac lin 1 100k 100k
let c_four = abs(imag(i(vsum))) / (2 * pi * 100e3)
echo "c_four = $&c_four"
.endc

.end
