* ----------------------------------------------------------------------------
* amp_cap.sp  Feedback and input capacitance of the charge amplifier
* ----------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include ../../netlist/channel.spice

* Supply, reference and bias
vvdd  vdd  0 {vdd}
vvref vref_src 0 {vref}
rvref vref_src vref 1k
iref  vdd  iref 10u
xbias iref vbn vbnc vbp vdd 0 bias
xwbias vbn vbnc vbp vdd 0 biaswires

* Amplifier with its output joined to the feedback bank, as in the channel
* Both ends of the feedback are held by sources, at the middle of the swing,
* so each reads the charge that the other end moves.
vrst rst_src 0 0
vbin bin_src 0 0
vbin2 bin2_src 0 0
rrst rst_src rst 1k
rbin bin_src bin 1k
rbin2 bin2_src bin2 1k
xcsa in out out vref rst bin bin2 vbn vbnc vbp vdd 0 csa
vin  in  0 dc {vref} ac 0
vout out 0 dc 1.2 ac 0

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

* High gain
* Feedback: output driven, charge into the held summing node
alter vout acmag = 1
alter vin acmag = 0
ac lin 1 100k 100k
let cf = abs(imag(i(vin))) / (2 * pi * 100e3)
set cf = "$&cf"
echo "cf_hg = $cf"

* Summing node driven, output held
alter vout acmag = 0
alter vin acmag = 1
ac lin 1 100k 100k
let cin = abs(imag(i(vin))) / (2 * pi * 100e3) - $cf
echo "cin_hg = $&cin"

* Middle range
alter vbin2 dc = $supply
* Feedback: output driven, charge into the held summing node
alter vout acmag = 1
alter vin acmag = 0
ac lin 1 100k 100k
let cf = abs(imag(i(vin))) / (2 * pi * 100e3)
set cf = "$&cf"
echo "cf_mid = $cf"

* Summing node driven, output held
alter vout acmag = 0
alter vin acmag = 1
ac lin 1 100k 100k
let cin = abs(imag(i(vin))) / (2 * pi * 100e3) - $cf
echo "cin_mid = $&cin"

* Binning, with bin2 low as the specification's ranges have it
alter vbin2 dc = 0
alter vbin dc = $supply
* Feedback: output driven, charge into the held summing node
alter vout acmag = 1
alter vin acmag = 0
ac lin 1 100k 100k
let cf = abs(imag(i(vin))) / (2 * pi * 100e3)
set cf = "$&cf"
echo "cf_bin = $cf"

* Summing node driven, output held
alter vout acmag = 0
alter vin acmag = 1
ac lin 1 100k 100k
let cin = abs(imag(i(vin))) / (2 * pi * 100e3) - $cf
echo "cin_bin = $&cin"
.endc

.end
