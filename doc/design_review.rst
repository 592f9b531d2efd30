.. ----------------------------------------------------------------------------
.. design_review.rst  Review findings of the Invicol plan
.. ----------------------------------------------------------------------------

=======================
Invicol design review
=======================

1 Scope
=======

Before design work the plan was reviewed against the specification by
working concrete cases through it at the worst corners with real loads.
Findings R1 to R13 came from that review, and a second reading of the plan
added R14. A review of the benches and measurement code after the corners
were first run added R15 to R19, and the noise margin added R20. The review
of the extension and of the built specification added R21 to R32, and the
review of the drawn channel R33 to R40. The drawn channel answers R23, R25,
R26 and R28 to R32, and the work on the noise floor and supply rejection
answers R21, R22, R27, R33 (for ``cds`` and ``buf``) and R36 to R38. The
third range and the redrawn core answer R24, R33 (for ``csa``), R34, R35,
R39 and R40. Each
finding below gives its failing case, its severity, the fix now in the
design, and the bench or test that covers it in CI with its result. The
results are those of the runs named in section 3.

2 Findings
==========

The table lists each finding with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - The settling band was centred on the output 10 us after the address
       edge, but the row switch opened at 4.0 us and the next reset came at
       5.0 us, so the settling time could never read under 2.2 us.
     - Serious
     - ``transfer_hg`` holds row, reset and signal sample unchanged from the
       address edge for 12 us and centres the band on the value at 11.8 us.
     - Row settle_hg in ``transfer_hg`` at every corner: met, 0.63 to 0.78 us against 2 us.
   * - R2
     - The signal sample closed 1.0 us after the address edge onto 1 pF still
       holding the last row, so the output came back into the band 2.07 us
       after the edge at ss 105 C and kept part of the last row.
     - Serious
     - The signal sample tracks from the address edge, so its capacitor is
       part of the settling load and starts from the reset level.
     - Rows settle_hg and channel at every corner: settle_hg met as above, and the channel gain over Q/Cf is 0.9989 to 0.9991 at tt in both ranges.
   * - R3
     - The address switch had no overdrive at ss -40 C and 3.0 V with its
       gate at vdd and 1.8 V of back-bias, so the pixel took microseconds to
       empty.
     - Serious
     - Row lines swing from vrowl = 1.0 V to vrowh = 3.6 V. The switch is
       1 um by 0.6 um.
     - Rows transfer_hg and transfer_bin at ss_cold, and the project's row
       pixel_transfer (pixel-to-bus voltage down to 1%, at most 100 ns):
       transfer_hg 99.73% and transfer_bin 99.90% at ss_cold, and the pixel empties in 12 to 18 ns over the corners.
   * - R4
     - At cap bcs full scale is a 1.333 V step, so the output reaches about
       0.40 V, below the swing budget, while the hot corner had been given
       the high MIM corner.
     - Serious
     - Swing budget 1.85 V to 0.40 V, at least 70 dB there at ss 105 C and
       ss -40 C, sink and cascode Vdsat at most 0.15 V, and the ss_hot corner
       takes cap bcs.
     - Rows transfer_hg, transfer_bin, inl_hg and inl_bin at ss_hot and
       ss_cold, and the project's row swing_gain from the ``swing`` bench:
       transfer and INL met at ss_hot and ss_cold (99.73% least, INL 0.011% FS most), and the least open-loop gain down to 0.40 V is 74.0 dB at ss_hot and 72.3 dB at ss_cold.
   * - R5
     - The address switch's clock charge crossed the probe with the sign of
       the signal, so a channel with 98.5% true transfer printed above 99%.
     - Serious
     - Every bench that measures charge or gain runs a dark row with
       identical clocks first and subtracts it.
     - Rows transfer_hg, transfer_bin and channel, and the pytest cases of
       ``measure.transfer`` (dark pedestal of known size, swapped rows and
       reversed probe): the dark rows carry 2.0 to 2.5 fC in high gain (about 1% of full scale) and 8 to 10 fC in binning, all subtracted, and transfer is 99.73% at least. The pytest cases pass.
   * - R6
     - A bench bus of kit cparasitic shrank with the MIM corner, so at cap
       bcs the loss ratio did not move and a failing channel passed.
     - Serious
     - The bus capacitors are written as c = 2p/cap_cpara, so the bus is
       4 pF at every corner.
     - Rows transfer_hg and transfer_bin at ss_hot and ss_cold, with cap bcs:
       met, 99.73% least at ss_cold with a 4 pF bus and 0.18 pF feedback.
   * - R7
     - A photodiode sized at the wrong bias with a 5 V n-well put 3.56 V on
       the address switch at full scale and about 5.5 V in overload.
     - Serious
     - The n-well is at vdet = 3.6 V, the junction is 0.15 pF at its 1.8 V
       reset bias (16.6 um square) and the row low level is 1.0 V.
     - The project's rows overload_gate_pixel and overload_gate_column (at
       most 3.6 V) and the printed pixel peak, from the ``overload`` bench:
       met, the gate is at most 3.24 V from the pixel and 1.8 V from the column, and the pixel peaks at 4.24 V.
   * - R8
     - The first read of a pixel dumped whatever charge the operating point
       had left on it.
     - Minor
     - Every bench reads each of its rows inside the first reset.
     - Every bench. The first reset also gives each node a DC path: no bench falls back to a transient operating point.
   * - R9
     - Parking the inner plate of the 0.6 pF on vref fed the output into
       vref and cost about 12 degrees through 1 kohm.
     - Minor
     - In high gain the inner plate is shorted to the output (T-switched
       bank).
     - Rows pm_hg, pm_bin and pm_reset in ``loop``, which drives vref
       through 1 kohm: met, 89.7 to 90.4 degrees in both ranges and 74.3 to 78.5 degrees in reset.
   * - R10
     - The reset switch's NMOS half has no overdrive at ss -40 C, so the
       pedestal rests on the PMOS and its dummy.
     - Minor
     - The PMOS alone is sized for Ron, with a half-size dummy. Its n-well
       is on vref, which also removes its body effect.
     - The project's row reset_pedestal (within 30 mV) from ``channel``:
       met, -0.02 to 2.44 mV.
   * - R11
     - Gates on the full supply exceed the kit's rating at 3.6 V below
       L = 0.6 um (NMOS) or 0.5 um (PMOS).
     - Minor
     - Every sg13_hv device of the leaf cells is at least that long.
     - The pytest case ``test_leaf_cell_gate_lengths`` on the built
       netlists: passes for all five leaf cells.
   * - R12
     - At twice full scale in high gain the bus and pixel end above vref, so
       the pixel's next read is off by a few percent.
     - Minor
     - The vdet clamp limits the overload. The remaining lag is printed.
     - The printed row overload_lag of the ``overload`` bench: the next half-scale row reads 3.1 to 4.3% high, printed and not judged.
   * - R13
     - The noise budget left out the ADC model's capacitors and the pixel's
       second sampling, and the CI time was counted low.
     - Minor
     - The noise estimate adds both, and CI time is measured.
     - Row noise_hg of the ``noise`` bench, and the CI time in the README:
       met, 874 e- rms at ss_hot (the .noise term 824 e-, above its 560 e- budget line), and the CI run took 53 s.
   * - R14
     - In the drawn core the OTA output, the feedback bank and the reset
       switch share the net out, so an injection source outside the csa
       ports opens no loop, and the extracted core's phase margin cannot be
       measured.
     - Serious
     - csa has a port fb for the output side of the bank and the reset
       switch, apart from the OTA output out. The channel joins them, and
       ``loop`` injects between them, which will work on an extracted csa
       too.
     - Rows pm_hg, pm_bin and pm_reset at every corner: met at every corner, as R9.
   * - R15
     - ``transfer_hg`` timed only the CSA output, and the signal hold node
       only moved down from the reset level, where the NMOS half of its
       switch is strong. A signal-sample switch of NMOS 0.15u/12u and PMOS
       0.3u/12u (W/L cut 133 and 24 times) passed settle_hg, transfer_hg,
       inl_hg and channel_tt, while a dark row after a half-scale row read
       10 to 12 mV high.
     - Serious
     - ``transfer_hg`` reads a dark row after the full-scale row. The
       settling time is the worst of the CSA output, the held signal and
       the signal ADC input over both rows, each in a band of 0.1% of that
       node's full-scale step. The weak switch is kept as the planted fault
       ``weak_signal_sample``, which must fail settle_hg.
     - Row settle_hg at every corner: met, 0.91 to 1.13 us against 2 us
       (worst at ss_hot). The planted fault fails the row in the fault
       check. Single runs of the patched schematic core (``signoff sim``,
       tree of commit 46ed2fe) read 3.75 us at tt, 6.24 us at ss_hot,
       5.75 us at ss_cold and 1.95 us at ff_cold, each set by the return
       to dark. The pytest cases of ``measure.transfer`` for the worst of
       three nodes over both rows pass.
   * - R16
     - The ideal 10 uA bench current biased the mirror 23 ns into the
       supply ramp, the channel settled inside the ramp, and the start-up
       figure was clamped to 0 us at every corner, so a slow start could
       not show.
     - Minor
     - The bench current comes through an rppd resistor from the ramping
       supply, sized for 10 uA at the corner's supply, and ``startup``
       prints the time from the start of the ramp to the channel settled
       in reset. A channel that does not start still prints no figure.
     - Row startup at every corner: met, 9.93 to 9.95 us against 20 us.
       In single runs on the tree of commit 46ed2fe the bench current
       settled at 9.2 to 10.9 uA, and with the resistor made a thousand
       times longer the channel did not start, no figure was printed and
       the row was not measured.
   * - R17
     - The dark reference row followed only the four-row clearing read,
       which leaves the pixel about 0.5 mV lower than a normal read, so
       every later high-gain row read about 0.05% of full scale high
       against it.
     - Minor
     - ``transfer_hg`` and ``transfer_bin`` read a dark row with identical
       clocks before the dark reference row, so that the reference row and
       the full-scale row both follow a normal dark read.
     - Rows transfer_hg and transfer_bin at every corner: met,
       transfer_hg 99.70 to 99.84% and transfer_bin 99.92 to 99.95%. In
       single runs on the tree of commit 46ed2fe transfer_hg read 0.035 to
       0.056% below the figures against the old reference, and at tt the
       dark reference carried 2.31 fC, against 2.19 fC after the clearing
       read.
   * - R18
     - The noise estimate left out the source followers and their
       current-source loads, about 95 e- rms for both sides in quadrature.
     - Minor
     - ``noise`` adds a .noise run across the two ADC inputs and integrates
       the spectra of the four devices of ``buf``, with no CDS weighting,
       since the ADC samples both inputs at once. The bias line's noise on
       the two loads cancels across the inputs. The post script prints
       every term of the estimate.
     - Row noise_hg at every corner: met, 606.5 to 755.2 e- rms. The
       follower term is 91 to 122 e-. The pytest cases of
       ``measure.noise`` for the follower term pass.
   * - R19
     - ``measure.transfer`` accepted a transfer of up to 105%, so a bench
       error of a few percent could hide a real loss as large.
     - Minor
     - The accepted range is 0 to 100.2%. Charge left on the amplifier's
       input capacitance (under 0.6 pF, which moves by at most 0.42 mV
       with 70 dB of gain) can overstate transfer by 0.11%, and the
       meter's tolerance by 0.01%.
     - The pytest cases of ``measure.transfer``: 100.2% is accepted, and
       100.25%, 101%, 103% and 105% fail.
   * - R20
     - noise_hg had the thinnest margin of every row, 874 e- rms at ss_hot
       against 1,000 e-, with its amplifier and bus term at 824 e- against
       the 560 e- line of the noise budget. The drawn core adds
       summing-node capacitance.
     - Minor
     - The amplifier's load capacitor grew from 2.4 to 4 pF, which narrows
       the loop's noise bandwidth. Settling had about 2.5 times margin, and
       nothing else was eased. The aim is at most 800 e- at every corner on
       the extracted core.
     - Row noise_hg at every corner, on the extracted core: 606.5 to
       755.2 e- rms, with the follower term of R18 now in it. At ss_hot the
       terms are 686 e- (amplifier and bus), 122 e- (followers), 128 e-
       (hold), 90 e- (ADC) and 175 e- for each photodiode sample. Row
       settle_hg: 0.91 to 1.13 us.
   * - R21
     - The noise estimate counted the photodiode twice, once at reset and
       once at the signal sample, although its kT/C is frozen once a read,
       when the row switch opens, and its noise while the switch is on is
       inside the .noise run. Every term at the amplifier output was
       referred through 0.2 pF, where the feedback at cap bcs is about
       0.182 pF, so those terms read about 10% high there.
     - Minor
     - The photodiode is counted once, as kT/C of its capacitance measured
       at the reference level, and every term is referred through the
       feedback capacitance that the noise bench measures at its corner.
     - Row noise_hg at every corner. On the design of the CI run of commit
       3573eab the figure was 624.0, 753.5, 621.2 and 605.3 e- rms at tt,
       ss_hot, ss_cold and ff_cold, and the corrected estimate on the same
       design (single runs on the tree of commit d1cec96) reads 606.0,
       673.1, 555.1 and 540.2 e-. In the CI run of commit 9e2f4f9 it reads 417.6, 465.3, 379.4 and 369.1 e-.
   * - R22
     - The amplifier line of the budget held the bench's 1 kohm vref source
       and the bus resistor beside the OTA's own devices, and no figure
       split it, so no lever could be aimed.
     - Serious
     - The noise bench keeps every device's spectrum at the amplifier
       output and prints the CDS-weighted term of each group (OTA, bias,
       bus resistor, vref source, pixels, holds, followers, ADC model,
       clock sources), flicker and thermal apart, with the vref source on
       its own line. Before the resize, at ss_hot, the OTA gave 551 e-
       (301 flicker, 461 thermal), the vref source 232, the bus resistor
       143 and the bias 94 e-. A flicker bench of the pair device kept the
       NMOS pair: a PMOS device of the same size and current has its
       corner at 34 kHz against 165 kHz, but twice the white noise and no
       headroom for its tail at 3.0 V. The pair went to 300u/1u at 106 uA
       (gm/Id 14.5), the sources to 114u/2u and the sinks to 90u/1.25u,
       for a low gm/Id, and the vbn mirror to L = 4 um. The holds went to
       2 pF and the followers to 300u/1u on 72u/2u loads.
     - Rows noise_floor (at most 550 e-), settle_margin (at most 1.8 us)
       and power_budget (at most 1.6 mW) in the CI run of commit 9e2f4f9: noise 417.6, 465.3, 379.4 and 369.1 e-, of
       which the OTA 324.3 e- at ss_hot, settling 1.29 to 1.65 us, power
       1.455 mW at tt. The follower term, 98.2 e- at ss_hot, stays
       above its 80 e- line: its band grows with the follower's gm, so more
       gm does not lower it (failure note 7.2).
   * - R23
     - Holds interleaved in one common-centroid array would couple the held
       reset level to the moving signal level: at 3 fF a dark row after a
       full-scale row reads about 3.6 mV off (about 4,500 e-).
     - Serious
     - ``cds`` draws each hold as its own block in its own dummy ring, with
       a vss shield between the blocks, and outr and outs routed apart with
       no crossing. ``signoff/cds.toml`` holds a row on the extracted cell
       alone, and the layout fault ``cds_outputs_alongside`` runs the two
       outputs side by side for about 36 um.
     - Row cds_memory of ``signoff/cds.toml``: met at every corner, at most 0.0012 mV at ff_cold against
       0.1 mV on the extracted cell. With the planted fault it reads 8.9
       to 9.9 mV and fails.
   * - R24
     - Splitting the binning capacitor undoes the high-gain trim. The
       high-gain unit was drawn 11.14 um for 11.4 fF of wiring from in to
       the fb-side nets, and a second inner net, switch pair and exit add
       coupling that lands on the high-gain feedback alone, with about
       2.6 fF of margin on range_ratio at ss_cold.
     - Serious
     - The core is redrawn. The 2 x 2 core of the feedback array holds the
       high-gain unit, B1 and the two B2 units inside one dummy ring. B1 and
       B2 leave over the left dummy column and fb runs under it, so that no
       feedback-side exit crosses the high-gain unit or in, and the
       high-gain unit drops straight into the in column. From the new
       extraction the high-gain unit is retrimmed to 11.33 um and B1, whose
       inner1 wiring (about 4 fF) lands in the middle range alone, to
       11.37 um. Row hg_trim holds the high-gain feedback at tt to 0.2 pF
       within 1%.
     - Rows range_ratio, range_ratio_mid and hg_trim in the CI run of commit
       af5d2df: range_ratio 3.997 to 4.005, range_ratio_mid 1.998 to 1.999
       over the four corners, hg_trim 199.8 fF. The fault
       ``hg_unit_stale_trim`` (unit left at 11.14 um) reads 4.097 to 4.105
       on range_ratio and fails it. The fault ``hg_unit_at_binning_size``
       (unit at 11.49 um) moves range_ratio by less than its window now
       that the wiring is 5 fF, and fails hg_trim at 205.3 fF.
   * - R25
     - model_gain could not see charge loss or settling: a gain law of 1e12
       gave 0.069% at tt, better than the fitted model's 0.118%, and three
       times the settling time constant also passed.
     - Serious
     - The model bench also compares the model with the transistor channel
       on charge transfer at full scale, on settling to 0.1% and on the
       noise estimate, each a row at every corner (model_transfer at most
       0.05 points, model_settle and model_noise at most 15%). The gain law
       broken to a constant 1e12 is the planted fault
       ``model_gain_law_ideal``.
     - Rows model_transfer, model_settle and model_noise at every corner:
       met, model_transfer 0.005 to 0.011 points, model_settle 2.3 to
       3.1% and model_noise 0.9 to 9.6% (the noise bench refers its terms
       through the nominal 0.2 pF, which is 10% above the feedback at cap
       bcs). With the planted fault model_transfer reads 0.16 to 0.28
       points and fails.
   * - R26
     - The planted fault of the untrimmed high-gain unit changed the layout
       alone, so LVS of the core failed on it.
     - Minor
     - The fault ``hg_unit_at_binning_size`` copies the binning unit's
       11.49 um into the high-gain unit in the schematic and in the layout
       alike, so DRC and LVS pass and only the model's range ratio moves.
     - Row range_ratio in the fault check: 3.82 to 3.84 with the fault, against 3.976
       to 3.998 on the design, so the row fails. ``signoff/csa.toml`` is
       not rerun on the fault, but the patch changes the schematic and the
       layout alike. In the redrawn core the fault is caught by hg_trim
       instead (R24).
   * - R27
     - A 50 mV step on vdd between the reset sample and the signal sample
       moved the CDS output of a dark row by 7.5 mV at tt and 8.4 mV at
       ss_hot (0.62 to 0.70% of full scale). Broken apart path by path,
       4.6 mV came from the folding nodes following vdd through vbpc and
       1.8 mV through the cascodes' body effect, coupled onto the summing
       node by the pair's gate-drain capacitance, 0.9 mV from switch gates
       on vdd beside the summing node and at most 0.3 mV from the holds,
       while the OTA's own offset-type rejection gave 0.06 mV. After the
       pair was resized for noise the step grew to 1.67 to 1.85%.
     - Serious
     - The reset switch's NMOS half and dummy were removed and every switch
       gate bar is drawn below the switch row. vbpc is made inside the core
       from vref less the drop of an rhigh resistor carrying 2 uA, and each
       PMOS cascode sits in an n-well on its own source, so the folding
       nodes stay at 2.31 to 2.37 V whatever vdd does.
     - Row supply_step (at most 0.1% of full scale) at every corner in
       the CI run of commit 9e2f4f9: 0.056 to 0.072%. The ``psrr`` bench gives the rejection at the CDS
       output, 35.0 to 37.4 dB at 10 kHz and 36.3 to 38.7 dB at 1 MHz over the four corners.
   * - R28
     - The model's dynamic range came from 400 seeded draws, whose rms was
       0.955 of the model's noise figure, so it read 0.4 dB high at ss_hot.
     - Minor
     - The dynamic range is the model's full-scale step over its noise
       figure carried to the output through its conversion gain, with no
       draw.
     - pytest cases of ``fitting.dynamic_range_from_noise_db``: 1.2 V over
       600 e- at 0.8 uV/e- gives 67.96 dB, twice the noise loses 6.02 dB,
       and a zero or negative input fails. Row dr_hg_stretch: 67.62 dB at tt and 66.71 dB at ss_hot.
   * - R29
     - The photon-transfer full well sits at 130% of full scale, where the
       gain law is extrapolated and no transistor run checks the model, and
       the datasheet gave it to seven digits.
     - Minor
     - The datasheet calls it an extrapolation and gives it to two digits.
     - pytest cases of the datasheet's rounding (1,970,347 e- reads 2.0e6)
       and the datasheet's photon-transfer table.
   * - R30
     - The closing sentence of this review rested on a run before the core
       was drawn.
     - Minor
     - Section 3 gives the figures of the latest CI run and names it.
     - Reading section 3.
   * - R31
     - A missing figure, an ngspice error line and a garbled figure line in
       the fit's deck runner, and a one-row shift in its row reader and in
       the dark row it picks, passed every test.
     - Minor
     - A figure line whose value is no finite number now fails.
     - pytest cases of ``fit.decks`` on small decks in ``tests/cases/decks``
       (a missing figure, an error line with exit 0, a garbled value and a
       missing file each fail) and of ``fit.bench`` (each row read in its
       own window, the second dark row of each range as reference, the
       full-scale rows and the transfer and settling of known waveforms).
   * - R32
     - The layout script of the core kept its own size table while the
       Makefile said that it drew at the schematic's sizes, and the README
       gave 11.3 fF where the rest said 11.4 fF.
     - Minor
     - The core's script keeps its table, which LVS holds to the
       schematics, and the Makefile says so. The scripts of the other four
       cells read their sizes from the cell's netlist. The README gives
       11.4 fF.
     - LVS of every drawn cell in its own configuration: a match for each of the five cells.
   * - R33
     - The pins of ``cds`` and ``buf`` sat inside the cells, so the joins
       between them would take the risky routes, and ``holdwires`` carried
       no coupling between the held lines.
     - Minor
     - ``cds`` brings outr and outs to its top edge, one on each side of the
       vss shield, and ``buf`` brings inr and ins to its bottom edge without
       crossing. ``holdwires`` carries the coupling between the held lines
       from the extracted cells: none found in ``cds`` (the exits are 47 um
       apart with the shield between) and 3.6 aF in ``buf``.
       The redrawn ``csa`` brings in to its bottom edge, where the bus joins
       it, and out to its top edge, where the CDS stage joins it; in runs
       between vss lines, beside no clock.
     - Row cds_memory of ``signoff/cds.toml`` on the extracted cell with
       ``holdwires``: at most 0.0025 mV against 0.1 mV, and the planted
       ``cds_outputs_alongside`` still fails it. For ``csa``, LVS and its
       row csa_gain in ``signoff/csa.toml`` in the CI run of commit af5d2df
       (76.58 dB at ss_hot), with the pins on the edges.
   * - R34
     - The vref strap ran one track from the reset and range clocks on
       metal3 (extracted 1.49 fF to rstb, 0.61 to rstd, 0.75 to sel, 0.62
       to selb) and beside fb (1.11 fF). In an array vref is one net for
       every column, and a kick between the two samples reaches the output
       times the noise gain of about 23.
     - Minor
     - A vss track separates the feedback-side straps from the six clock
       straps, and the vref strap stops at the n-well tie of the switch row,
       right of every clock strap. What is left (1.10 fF to rstb, 0.58 to
       rstd, 0.49 to sel, 0.52 to selb, 0.60 to sel1, 0.48 to sel1b, 0.53
       to fb) is through the switches' own n-well on vref under their
       gates, which the schematic keeps on vref; with that well left out of
       the extraction every vref-to-clock term is at most 0.09 fF.
     - Magic extraction of the core before (commit e76eb68) and after
       (commit af5d2df), the figures above. Rows reset_pedestal (10.3 to
       15.2 mV) and supply_step (at most 0.081% at ss_cold) in the CI run of
       commit af5d2df. The shared-reference budget is the array's.
   * - R35
     - The high-gain feedback held 11.3 fF of metal3 side-wall between in
       and the fb-side straps, 5.7% of the 0.2 pF, following neither the
       MIM corner nor any drawn size.
     - Minor
     - Every in stripe of the switch row rises to the in strap above the
       row and every fb, inner1 and inner2 stripe drops to its strap below
       it, so in runs beside no feedback-side strap. in runs in one column
       between vss lines to the bottom edge, over a vss strip where vref
       and vdd cross it on metal2.
     - Magic extraction of the core: in to fb 5.18 fF and to inner 5.35 fF
       before (10.53 fF, commit e76eb68), in to fb 2.50, to inner1 1.12 and
       to inner2 1.24 fF after (4.86 fF, commit af5d2df), nearly all of it
       across the channels of the reset and series switches and along the
       high-gain unit's own plate edges. range_ratio at every corner as in
       R24.
   * - R36
     - The core's script drew every OTA device as twice its unit fingers,
       where the schematic gave another finger count, and the bias
       replicas matched the drawn core only by hand.
     - Minor
     - Every schematic's ng is the drawn finger count, and ``layout/bias.tcl``
       reads the replica finger widths from the OTA subcircuit of the
       core's netlist, which the Makefile makes a dependency, so a resized
       OTA redraws its replicas.
     - LVS of ``csa`` and ``bias`` in their own configurations in the CI run of commit 9e2f4f9: a
       match for both.
   * - R37
     - model_noise compared the estimate with itself: both sides came from
       one function, two errors cancelled at tt, and the 15% limit had
       been set to admit the nominal-0.2 pF referral.
     - Minor
     - The row compares the model's noise injection (the rms of 4,000 dark
       rows against the model's own figure) and each term of the model's
       block-deck estimate against the same term of the channel noise
       bench, every side with the capacitances measured at its corner. The
       model's follower deck now floats the follower gates on the hold
       stage with both switches open, as the channel bench does. The limit
       is 3%, about three standard errors of the draws' own scatter (1.1%
       at 4,000 rows), and the row's description says what it compares.
     - Row model_noise at every corner in the CI run of commit 9e2f4f9: 1.56 to 1.71%.
   * - R38
     - The estimate took a constant 1 pF for each hold, so a halved or a
       2 pF hold left the hold term at 113.64 e-, and the followers were
       taken with the signal hold closed, one gate on the amplifier.
     - Serious
     - The noise bench measures at its corner the feedback capacitance
       (from the charge-to-output admittance at 20 kHz), each hold node
       with both switches open, the photodiode at the reference level and
       the follower gain, passes them to the estimate and prints them. The
       followers' run has both holds open. It also showed that the ADC
       model's kT/C term counted again the follower noise that the ADC
       capacitors freeze, so the ADC term is now the ADC model's resistors
       across the inputs in that run.
     - pytest cases of ``measure.noise``: halving one hold moves the hold
       term from 113.644 to 139.185 e- at 27 C, halving both to 160.716 e-,
       and 2 pF holds give 80.358 e-. On the design of the CI run of commit
       3573eab at ss_hot, the nominal capacitances (with the photodiode
       once) give 733.4 e- and the measured ones (Cf 182.0 fF, holds 962.1
       and 958.9 fF, photodiode 154.4 fF) 673.1 e-. With the 2 pF holds the
       measured holds are 1891.3 and 1893.3 fF at ss_hot in the CI run of commit 9e2f4f9.
   * - R39
     - The model's binning settling was never compared: model_settle read
       only the high-gain row, and the transistors had no binning settling
       figure, so three times the binning time constant moved no row.
     - Minor
     - model_settle takes the worst of the three ranges, each read from its
       full-scale row alike on the transistor waveform and on the model.
       ``transfer_bin`` and ``transfer_mid`` print their settling, held by
       the rows settle_bin and settle_mid. The model's step deck now
       addresses the rows that each range reads, because without the
       photodiodes in the feedback factor the model settled up to 14% early
       in binning (failure note 8.2).
     - Row model_settle in the CI run of commit af5d2df: 1.37 to 7.28%
       (worst range binning, at ff_cold), against 15%. On the schematic
       core a model with three times the binning time constant read 94.8 to
       121.6% and failed it. Rows settle_bin 0.57 to 0.66 us and
       settle_mid 0.80 to 0.97 us.
   * - R40
     - The model's crossed-charge output, which model_transfer reads, had
       no test, and the noise raw-file cases used a synthetic file without
       the repeated flicker names of a real one.
     - Minor
     - pytest cases of known answer for the crossed charge in every range:
       an ideal amplifier gives q (1 - PD_SHARE), a finite constant gain
       leaves (Cbus + n Cpd) s / A on the bus and the addressed pixels, and
       each address edge adds the switch charge of the rows read. Charges
       are compared with no absolute tolerance (failure note 8.3). The
       trimmed real raw file is in ``tests/cases``.
     - pytest in the CI run of commit af5d2df (435 cases passed). Four
       deliberate breaks of the crossed-charge line tried on a scratch copy
       (sign, capacitance, photodiode count, loss) each failed a case.

3 Results
=========

The results of R1 to R14 in the table are those of the CI run of commit
03f6519 and those of R15 to R20 of the CI run of commit 0720e14, the runs
that closed them, before the core was drawn. The results of R23 and R25 to
R32 were those of the CI run of commit 3573eab, and those of R21, R22, R27,
R33 (for ``cds`` and ``buf``) and R36 to R38 of the CI run of commit
9e2f4f9. The results of R24, R33 (for ``csa``), R34, R35, R39 and R40, and
the figures below, are those of the latest CI run, of commit af5d2df
(2026-12-25, ``.ci/run`` on a clean clone, SIGNOFF PASS on all six
configurations), read from its sign-off reports and its bench logs, with
the extraction figures of R34 and R35 from the core's own configuration
at that commit. In it every bench simulated each leaf cell that it uses
from its drawn and extracted layout. Every row of the specification is met
at every locked corner: transfer_hg 99.76 to 99.81%, transfer_bin 99.90%,
settle_hg 1.29 to 1.65 us, phase margins of at least 62.32 degrees (the
reset loop at ff_cold), noise_hg 369 to 466 e- rms (an estimate), offset
0.46 mV sigma, power 1.455 mW and start-up within 10.0 us. The project's
rows are met as well, the middle range's among them: transfer_mid 99.86 to
99.87%, settle_mid at most 0.97 us, inl_mid at most 0.011% FS, pm_mid at
least 89.1 degrees, channel_mid 0.998 at tt and 1.104 to 1.105 at cap bcs,
and range_ratio_mid 1.998 to 1.999. The six planted faults of the channel
and the layout fault of ``cds`` were caught by the run's fault checks, the
range-decode fault ``b1_on_bin_alone`` by transfer_mid at 74.7 to 80.6%.
The follower term of the noise estimate, 98 e- at ss_hot, is still above
its 80 e- line in the noise budget, while the total stays under 550 e- at
every corner.
