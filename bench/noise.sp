* ----------------------------------------------------------------------------
* noise.sp  Input-referred noise estimate, high gain
* ----------------------------------------------------------------------------

.include transfer_state.inc

.control
set wr_singlescale
op
let out_op_v = v(out)
print out_op_v

* Transfer state check
* A failed operating point falls back to a transient one and can leave the
* output at a rail. No spectrum is written then, so the post script fails.
let out_error = abs(v(out) - v(vref))
if out_error gt 0.1
  echo "note: output at $&out_op_v V, away from vref, so no spectrum is written"
else
  noise v(out) iph0 dec 20 10 1g
  setplot noise1
  wrdata onoise.txt onoise_spectrum

  * Followers and their loads at the ADC inputs
  * Taken across both inputs, where the bias line's noise on the two loads
  * cancels. The summary argument keeps each device's spectrum, and the
  * whole plot is written because an extracted buf renumbers its devices.
  * The post script sums every device inside xbuf.
  noise v(adc_r, adc_s) iph0 dec 20 10 1g 1
  setplot noise3
  set filetype=binary
  write followers.raw
end
.endc

.end
