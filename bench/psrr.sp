* ----------------------------------------------------------------------------
* psrr.sp  Supply rejection at the CDS output, transfer state
* ----------------------------------------------------------------------------

.include transfer_state.inc

* The bench's DC path on the summing node is raised to 2 Gohm, so that its
* corner with the feedback capacitor (400 Hz) sits well below 10 kHz. rdc of
* the transfer state would take about 2 dB off the gain there.
.control
set num_threads=1
alter rdc = 2g
op
let out_op_v = v(out)
print out_op_v

* Transfer state check
* A failed operating point falls back to a transient one, which can leave the
* output at a rail, so no figure is printed then.
let out_error = abs(v(out) - v(vref))
if out_error gt 0.1
  echo "note: output at $&out_op_v V, away from vref, so no figure is printed"
else
  alter @iph0[acmag] = 0
  alter @vvdd[acmag] = 1
  ac dec 20 1k 10meg

* Rejection at the ADC inputs, and the amplifier output's share
  let cds_db = -db(v(adc_r) - v(adc_s))
  let out_db = -db(v(out))
  meas ac psrr_10k_db find cds_db at=10k
  meas ac psrr_1m_db find cds_db at=1meg
  meas ac psrr_out_10k_db find out_db at=10k
  meas ac psrr_out_1m_db find out_db at=1meg
end
.endc

.end
