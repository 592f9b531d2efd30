* ----------------------------------------------------------------------------
* noise.sp  Input-referred noise estimate, high gain
* ----------------------------------------------------------------------------

.include transfer_state.inc

* Capacitance probes
* A copy of a photodiode at the reference level, driven by its own source, so
* that its capacitance at the corner is read from the source current. The
* hold probes inject into the held nodes once both switches are open.
xpd_probe  pd_probe vdet dpantenna w=16.6u l=16.6u
vpd_probe  pd_probe 0 dc {vref} ac 0
ihold_r 0 outr dc 0 ac 0
ihold_s 0 outs dc 0 ac 0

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
  * Feedback, photodiode and follower gain at 20 kHz
  * The feedback is read from the imaginary part of the charge-to-output
  * admittance, which rdc and the loop's finite bandwidth leave unchanged to
  * first order.
  alter @vpd_probe[acmag] = 1
  ac lin 1 20k 20k
  let cf = -imag(1 / v(out)) / (2 * pi * 20k)
  let c_pd = -imag(i(vpd_probe)) / (2 * pi * 20k)
  let fol_gain = real(v(adc_s) / v(outs))
  alter @vpd_probe[acmag] = 0

  * Amplifier output, every device's spectrum kept for the breakdown
  noise v(out) iph0 dec 20 10 1g 1
  setplot noise1
  wrdata onoise.txt onoise_spectrum
  set filetype=binary
  write amplifier.raw
  set filetype=ascii

  * Both holds open, as at the ADC sample
  alter @vshs[dc] = 0
  op
  alter @iph0[acmag] = 0
  alter @ihold_r[acmag] = 1
  ac lin 1 20k 20k
  let c_hold_r = imag(1 / v(outr)) / (2 * pi * 20k)
  alter @ihold_r[acmag] = 0
  alter @ihold_s[acmag] = 1
  ac lin 1 20k 20k
  let c_hold_s = imag(1 / v(outs)) / (2 * pi * 20k)

  echo "cf $&ac1.cf" > capacitances.txt
  echo "c_hold_r $&ac2.c_hold_r" >> capacitances.txt
  echo "c_hold_s $&c_hold_s" >> capacitances.txt
  echo "c_pd $&ac1.c_pd" >> capacitances.txt
  echo "fol_gain $&ac1.fol_gain" >> capacitances.txt

  * Followers, their loads and the ADC model at the ADC inputs
  * Taken across both inputs, where the bias line's noise on the two loads
  * cancels. This is the noise that the ADC capacitors freeze, so the ADC
  * model gets no kT/C term of its own. The post script sums every device
  * inside xbuf, because an extracted buf renumbers its devices.
  noise v(adc_r, adc_s) ihold_s dec 20 10 1g 1
  setplot noise3
  set filetype=binary
  write followers.raw
end
.endc

.end
