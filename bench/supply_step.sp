* ----------------------------------------------------------------------------
* supply_step.sp  Dark row under a 50 mV supply step
* ----------------------------------------------------------------------------

* The held levels are compared between runs to a few uV, far below what reltol
* alone holds, so the tolerances are tightened as in cds_memory.
.option abstol=1e-14 vntol=1e-7 chgtol=1e-18

.include column.inc
.include adc.inc
.include ../netlist/channel.spice

* ============================================================================
* Supply and bench levels
* ============================================================================

* The supply steps by step_v with a 10 ns edge at step_us. The first run has
* no step, and later runs put it at several instants between the samples.
.param step_v=0 step_us=7.3
vvdd  vdd 0 pwl(0 {vdd} {step_us*1u} {vdd} {step_us*1u + 10n} {vdd + step_v})
vvref vref_src 0 {vref}
rvref vref_src vref 1k
iref  vdd iref 10u

* ============================================================================
* Channel and clocks
* ============================================================================

vprobe bus in 0
xchan in vref iref rst bin bin2 shr shs vr vs vdd 0 channel

* Clock sources stay at the corner's supply, as a driver on a separate rail
* would give them. Only the cells' own supply steps.
vrst    rst_src  0 pulse({vdd} 0 1.0u 10n 10n 3.99u 5u)
vshr    shr_row  0 pulse(0 {vdd} 1.2u 10n 10n 0.49u 5u)
vshr0   shr_src  shr_row pwl(0 {vdd} 0.9u {vdd} 0.91u 0)
vshs    shs_row  0 pulse(0 {vdd} 1.8u 10n 10n 1.99u 5u)
vshs0   shs_src  shs_row pwl(0 {vdd} 0.9u {vdd} 0.91u 0)
vbin    bin_src  0 0
vrowclr rowclr_src 0 pwl(0 {vrowh} 0.8u {vrowh} 0.81u {vrowl})
vrow0   row0_src 0 pwl(0 {vrowh} 0.8u {vrowh} 0.81u {vrowl}
+                      6.8u {vrowl} 6.81u {vrowh} 9u {vrowh} 9.01u {vrowl})
rrst    rst_src    rst  1k
rshr    shr_src    shr  1k
rshs    shs_src    shs  1k
rbin    bin_src    bin  1k
vbin2    bin2    0  0
rrow0   row0_src   row0 1k
rrow1   rowclr_src row1 1k
rrow2   rowclr_src row2 1k
rrow3   rowclr_src row3 1k

* Dark pixels
iph0 vdet pd0 0
iph1 vdet pd1 0
iph2 vdet pd2 0
iph3 vdet pd3 0

.save v(xchan.out) v(xchan.outr) v(xchan.outs) v(adc_r) v(adc_s)

* ============================================================================
* Runs
* ============================================================================

* A clearing read of every row inside the first reset, then a dark row on
* row 0 from 5 us: reset sample 6.2 to 6.7 us, address edge 6.8 us, signal
* sample to 8.8 us, ADC window 8.8 to 11.2 us.
.control
set num_threads=1
set worst_pct = -1

tran 5n 11.2u 0 20n
set steady = $curplot
let cds = v(adc_r) - v(adc_s)
meas tran out_end  find v(xchan.out)  at=8.78u
meas tran outr_adc find v(xchan.outr) at=9.0u
meas tran outs_adc find v(xchan.outs) at=9.0u
meas tran cds_early find cds at=8.9u
meas tran cds_mid   find cds at=10.0u
meas tran cds_late  find cds at=11.1u

* Step just after the reset sample, mid-row and 0.1 us before the signal
* sample closes
foreach at 6.75 7.8 8.7
  alterparam step_v = 0.05
  alterparam step_us = $at
  reset
  tran 5n 11.2u 0 20n
  let cds = v(adc_r) - v(adc_s)
  meas tran out_end  find v(xchan.out)  at=8.78u
  meas tran outr_adc find v(xchan.outr) at=9.0u
  meas tran outs_adc find v(xchan.outs) at=9.0u
  meas tran cds_early find cds at=8.9u
  meas tran cds_mid   find cds at=10.0u
  meas tran cds_late  find cds at=11.1u

* Change in the ADC window, largest of three instants
  let moves = vector(3)
  let moves[0] = abs(cds_early - {$steady}.cds_early)
  let moves[1] = abs(cds_mid - {$steady}.cds_mid)
  let moves[2] = abs(cds_late - {$steady}.cds_late)
  let pct = 100 * vecmax(moves) / 1.2
  let out_mv  = 1000 * (out_end - {$steady}.out_end)
  let outr_mv = 1000 * (outr_adc - {$steady}.outr_adc)
  let outs_mv = 1000 * (outs_adc - {$steady}.outs_adc)
  echo "note: step at $at us, $&pct % of full scale, out $&out_mv mV, outr $&outr_mv mV, outs $&outs_mv mV"
  if pct > $worst_pct
    set worst_pct = "$&pct"
    set worst_at = $at
    set worst_out = "$&out_mv"
    set worst_outr = "$&outr_mv"
    set worst_outs = "$&outs_mv"
  end
end

echo "note: worst step at $worst_at us"
echo "step_pct = $worst_pct"
echo "step_out_mv = $worst_out"
echo "step_outr_mv = $worst_outr"
echo "step_outs_mv = $worst_outs"
.endc

.end
