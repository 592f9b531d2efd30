* ----------------------------------------------------------------------------
* rows.inc  Channel on the pixel column with 5 us row clocks
* ----------------------------------------------------------------------------

.include fixture.inc
.include column.inc
.include ../netlist/channel.spice

* Channel
vprobe bus in 0
xchan in vref iref rst bin bin2 shr shs vr vs vdd 0 channel

* Row clocks
* Reset 0 to 1.0 us, reset sample 1.2 to 1.7 us, signal sample from the
* address edge at 1.8 us to 3.8 us, every 5 us. Both samples are also closed
* inside the first reset, and rowclr_src reads its rows only there, so that
* no hold or pixel node starts without a DC path. The deck adds bin and the
* rows that it reads.
vrst    rst_src  0 pulse({vdd} 0 1.0u 10n 10n 3.99u 5u)
vshr    shr_row  0 pulse(0 {vdd} 1.2u 10n 10n 0.49u 5u)
vshr0   shr_src  shr_row pwl(0 {vdd} 0.9u {vdd} 0.91u 0)
vshs    shs_row  0 pulse(0 {vdd} 1.8u 10n 10n 1.99u 5u)
vshs0   shs_src  shs_row pwl(0 {vdd} 0.9u {vdd} 0.91u 0)
vrowclr rowclr_src 0 pwl(0 {vrowh} 0.8u {vrowh} 0.81u {vrowl})
rrst    rst_src  rst 1k
rshr    shr_src  shr 1k
rshs    shs_src  shs 1k
