* ----------------------------------------------------------------------------
* fixture.inc  Supply, reference, bench current and ADC model
* ----------------------------------------------------------------------------

* Supply and reference
vvdd  vdd 0 {vdd}
vvref vref_src 0 {vref}
rvref vref_src vref 1k

* Bench current
iref vdd iref 10u

* ADC model
.include adc.inc
