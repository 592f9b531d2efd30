.. ----------------------------------------------------------------------------
.. failures.rst  Design failures met while building Invicol
.. ----------------------------------------------------------------------------

=========================
Invicol design failures
=========================

Each entry is a failure seen in simulation while the first cut was built,
with its cause and the fix now in the design. The bench and corner that
showed it are named.

1 Sample-and-hold and buffers
=============================

1.1 Hold nodes with no operating point
--------------------------------------

The ``hold`` bench reported a droop of -0.27 mV at tt, with the hold nodes
floating at the start. Both sample clocks started low, so the hold nodes had
no DC path and the operating point left them anywhere. The bench now starts
with both samples closed.

1.2 Follower offset above budget
--------------------------------

With 120u/0.5u followers in six fingers, the ``hold`` bench gave 2.07 mV
sigma over 30 samples at tt against the 1.2 mV budget. The kit's length
mismatch term does not scale with area, so it dominates at L = 0.5 um, and
even finger counts gave about 1.6 times the spread of odd ones in the kit's
mismatch model for reasons not found. The followers are now 200u/1u in five
fingers, giving 0.93 mV sigma.

1.3 Hold droop from the PMOS switch
-----------------------------------

At ff, 105 C and 3.6 V a 2 um PMOS hold switch drooped 1.0 mV in 50 us at the
0.40 V level. Gate-induced drain leakage put about 19 pA into the hold node
and scales with width. The PMOS half of each transmission gate is now 0.3 um,
the kit's narrowest, giving 0.15 mV. It only has to carry the top of the
range, where it is 25 kohm at ss 105 C.

1.4 Follower load in triode
---------------------------

A 30u/1u follower needed so much source-gate voltage at 3.0 V that its
current-source load fell into triode, and the follower gain at the top of the
range was 0.80 at tt. The wider 200u/1u device works at a lower overdrive,
leaving 0.29 V across the load at ss -40 C with 1.85 V in.

2 Charge amplifier and bias
===========================

2.1 Open-loop gain short at every level
---------------------------------------

The first OTA peaked at 70 dB on the ``swing`` bench at tt, with no margin
left for the bottom of the swing. The input pair and sinks were short and
each output branch carried 55 uA. The pair is now 1 um long, the sinks
longer, and the branches carry 30 uA, for 82 dB at tt.

2.2 PMOS cascode bias short of headroom
---------------------------------------

At ss 105 C the vbpc generator left the top PMOS sources 1.07 V, and the gain
at a 1.85 V output fell by 30 dB on the ``swing`` bench. The triode device of
the vbpc generator was resized to 1.5u/2u.

2.3 Gain lost at the bottom of the swing
----------------------------------------

The gain at 0.40 V of output was 52 to 66 dB over the corners, because vbnc
set the sink drains at 0.27 to 0.30 V and the cascodes left saturation. The
triode device under the vbnc replica was widened to 5.5 um, which sets the
sink drains at 0.19 V at tt and 0.23 V at ss 105 C. The least gain at 0.40 V
is now 72 dB, at ss -40 C.

2.4 Reset loop phase margin
---------------------------

The reset configuration had 57 degrees on the ``loop`` bench. The 160u/2u
sinks put a low pole on the mirror node, and the reset switch resistance
formed a second pole with the load. The sinks are now 120u/1.25u and the
reset PMOS 20 um wide.

2.5 Summing-node leakage at 105 C
---------------------------------

``transfer_hg`` at ss_hot gave a settling time of 4.85 us. The output was
settled within 1 us but then drifted by 0.19 mV/us, so the value 11.8 us
after the address edge lay outside the band around the early values. The
PMOS junctions of the reset switch, its dummy and the binning switch put
29 pA into the summing node, with their n-wells at vdd and their p+ at
1.8 V. Their n-wells are now on vref, so that the junctions on the summing
node sit at zero bias. The leakage fell to 0.1 pA, the settling time to
0.78 us, and the reset switch resistance at ss -40 C from 0.90 to 0.50 kohm,
since the PMOS has no body effect.

2.6 Amplifier noise above its budget line
-----------------------------------------

With a 2.4 pF load the amplifier and bus term of the noise estimate was
824 e- rms at ss_hot against its 560 e- line, and the total 874 e- against
1,000 e-, the thinnest margin of any row. The term is set by the loop's
noise bandwidth, and its variance falls as the load grows, whatever the
input pair's gm. The load is now 4 pF. In single-bench runs on the
schematic (``signoff sim``, tree of commit 46ed2fe) the term fell to 698 e-
and the total to 756 e- at ss_hot, while the settling time rose from 0.78 to
1.13 us and the phase margins stayed near 90 degrees. The amplifier term
is still above its budget line, which the total absorbs.

3 Benches and measurement
=========================

3.1 Probe charge integrated from written points
-----------------------------------------------

The first ``transfer_hg`` took the probe charge as a trapezoid over the
written time points of the probe current. Against the charge on the feedback
capacitor it read 0.5% low, half the margin of the transfer row, because
the current spikes at the address edge on a few points. The bench now copies
the probe current onto a 1 pF meter capacitor, which ngspice integrates with
its own method, and the post script takes charge from the meter's voltage.

3.2 Charge meter far from zero
------------------------------

The meter's 1e15 ohm DC path let the operating point start it near 20 kV,
from a few pA of leakage, where the relative tolerance alone is 2 pC. The
meter now starts from 0 V with ``.ic``.

3.3 Operating points that fell back to a transient one
------------------------------------------------------

Every bench built on 5 us row clocks converged only through ngspice's
transient fallback. The reset clock was a pulse whose first value is low, so
at the operating point the amplifier was an integrator with no DC path, and
the open hold capacitors and unread pixels floated too. The reset clock now
starts high, both samples are closed and every row is read inside the first
reset. The power-up bench starts from every node at 0 V with no operating
point.

3.4 Loop and noise operating points at a rail
---------------------------------------------

The ``loop`` bench first converged with the output at a rail, since the open
hold capacitors float and the integrator has no DC path. It now parks the
hold capacitors through 1 Gohm, holds the output through 100 Mohm with a
bench current that sets its level, and rejects any point whose output is
more than 50 mV from its target. The ``noise`` bench first held the
integrator through 100 Gohm, where pA of junction leakage put the output at
3.3 V. It now uses a noiseless 100 Mohm and writes no spectrum when the
output is more than 0.1 V from vref, so that its post script fails.

3.5 A control variable named gmin
---------------------------------

A ``.control`` variable named ``gmin`` in an early ``loop`` bench set the
simulator's own gmin to 1000 S and collapsed the operating point. It was
renamed.

3.6 Follower gain measured as a point derivative
------------------------------------------------

A mismatch sample of the ``hold`` bench failed on a division by zero where
the input sat flat. The gain is now a secant over 100 mV.

3.7 Settling timed on the amplifier output alone
------------------------------------------------

A signal-sample switch of NMOS 0.15u/12u and PMOS 0.3u/12u (W/L cut 133
and 24 times) passed every row, because ``transfer_hg`` timed only the CSA
output and its signal hold node only moved down from the reset level, where
the NMOS half of the switch is strong. With the bench now reading a dark row
after the full-scale row and timing the held signal and the ADC input too,
the same switch gives 3.75 us at tt (single run of the patched schematic
core, tree of commit 46ed2fe), set by the held signal's return to dark. The
weak switch is kept as a planted fault.

3.8 Dark reference with another history
---------------------------------------

The dark reference row of ``transfer_hg`` followed only the clearing read of
all four rows, which leaves the pixel lower than a normal read does. At tt
the reference carried 2.19 fC of clock charge against 2.31 fC after a normal
dark read, so the full-scale row read 0.05% high (single runs on the tree of
commit 46ed2fe). Both benches of charge
transfer now read a dark row before the reference row.

3.9 Start-up figure clamped to zero
-----------------------------------

``startup`` printed 0 us at every corner. The ideal bench current biased the
mirror 23 ns into the supply ramp, so the channel settled before the ramp
ended and the negative time was clamped. The bench current now comes
through a resistor from the ramping supply, and the figure is taken from the
start of the ramp (9.93 to 9.95 us over the corners in the CI run of
commit 0720e14).

3.10 Follower noise left out
----------------------------

The noise estimate had no term for the source followers and their loads.
A .noise run across the two ADC inputs gives 99 e- rms at tt and 122 e- at
ss_hot for those four devices (CI run of commit 0720e14), against 40 e- in
the budget. The term is now
part of the estimate.

3.11 Reset pedestal read inside the feedthrough transient
---------------------------------------------------------

``channel`` read the reset pedestal 150 ns after the reset switch opened.
With the 4 pF load the loop had not yet settled out the switch's clock
feedthrough there, and the figure at tt rose from 2.4 mV (CI run of commit
03f6519) to 10.6 mV (single run on the tree of commit 46ed2fe), more than the
level that the reset sample holds. The pedestal is now read at 6.69 us, as
the reset sample opens, which is the level that CDS subtracts. On the tree
of commit d559388 this gives 3.9 to 7.0 mV over the four corners, and 55 to
68 mV with the planted summing-node spur. Read at 6.15 us, the spur had
given 42.9 mV at tt on the working tree of the layout before commit 1d53f18.


4 Layout of the core
====================

Each entry below was found by ``signoff run signoff/csa.toml`` (DRC in the
kit's KLayout deck, LVS by netgen) or by ``signoff extract`` on the drawn
``csa``, in runs on the working tree of the layout before commit 1d53f18.
The figures after each fix are from those runs, except where an entry names
another.

4.1 Tail drawn over the tap row
-------------------------------

The first layout gave DRC errors on gate poly over the p-tap of the pair row
and an LVS error, vbn shorted to vss through the substrate. The tail was
read from the size table as one finger per schematic finger, so it was drawn
16 um tall and reached the tap. It is now drawn as one unit of four 8 um
fingers, inside the height of the pair.

4.2 Metal1 of the gate tabs against the drains
----------------------------------------------

KLayout found 66 places where metal1 lay 0.01 um from the source and drain
metal1 (M1.b). The gate tabs ran to the inner edge of the poly contact bar
and the wire's half-width carried them past it. Each tab now ends at the
centre of the bar.

4.3 Driver wells off vdd
------------------------

LVS found the four PMOS of the clock drivers and their n-well on a net of
their own. The vdd strap of the drivers stopped short of the metal4 riser to
the OTA's vdd strap. The strap now reaches the riser.

4.4 N-well ties too near the well edge
--------------------------------------

The n-well ties of the OTA and the drivers sat 0.5 um inside their wells,
under the 0.62 um that the deck asks of thick-oxide ties (NW.e1). Both wells
now enclose their ties by 1.0 um.

4.5 Feedback capacitance from the dummy ring
--------------------------------------------

In the first cut the dummy units had both plates on the fb plate of
metal5. Extraction gave 9.0 fF from in to fb and 5.9 fF from in to the
binning plates, which act as feedback capacitance in high gain, and the
``channel`` bench at tt read a gain ratio of 0.930 on the extracted core
against 0.999 on the schematic. The ring is now on vss on both plates, with a
metal5 plate of its own. in to fb fell to 5.5 fF and the gain ratio rose to
0.945. The rest (5.8 fF to the binning plates, 5.6 fF to fb) comes from the
high-gain unit's own edge to the fb plate and its two binning neighbours,
and stays because the core is a compact 2 x 2. The high-gain unit is now
drawn 11.16 um square (0.1886 pF), so that with these 11.4 fF its feedback
is 0.2 pF, and the three binning units stay at 11.49 um. In the CI run of
commit 0720e14 the ``channel`` bench on the extracted core at tt reads
0.998 to 0.999.

5 Real-number model
===================

The entries below were seen while the model and its fit were built, in the
model's pytest cases and in single runs of the model bench at the four
corners on the tree of the commit that added the model.

5.1 Dark-row noise lost at the reset level
------------------------------------------

The first model held the output fall of a row at zero or more, as for a
signal charge. The noise draw of a dark row is negative half of the time, so
that half was lost and 3,000 dark rows read 383 e- rms for a 650 e- estimate
in the noise case of the model's tests. The fall may now lift the output up
to the top of the swing, and the same case reads 650 e- within 5%.

5.2 Open-loop gain fitted with its knees only
---------------------------------------------

A gain law with a flat top and an exponential knee at each end fitted the
``amp_gain`` block bench with 13.6% rms error at tt and 17.6% at ff_cold. The
drawn amplifier loses gain gradually away from 1.4 V of output long before
either cascode leaves saturation. A term in the square of the distance from
the best level was added to 1/A, which brings the error to 5.9% at tt. The
conversion gain of the model moved by under 0.01%, because the charge lost to
finite gain is only 0.2% at full scale.

6 Leaf cell layouts
===================

The entries below were seen while ``pixsel``, ``bias``, ``cds`` and ``buf``
were drawn, in ``signoff run`` of each cell's own configuration and in single
channel benches (``signoff sim``) with the cell extracted, on the trees of
the commits that added each cell.

6.1 Hold block n-well short of its tap
--------------------------------------

The first ``cds`` layout failed NW.e1: the n-well of the PMOS switches and
inverters enclosed its tap by 0.5 um, against 0.62 um. The well now reaches
9.2 um, above the tap strip.

6.2 Metal1 of the narrow PMOS switches below its area
-----------------------------------------------------

The 0.3 um PMOS halves of the sample switches left metal1 stripes of
0.063 um2, against the 0.09 um2 of M1.d. Each stripe of a device under
0.5 um wide is now widened away from the gate.

6.3 Hold unit side off the grid
-------------------------------

A trial of the ``cds`` script with 2 pF holds took a unit side of 12.905 um,
which put the unit centres off the 5 nm grid and left a metal2 sliver (M2.a).
The side is now rounded to 10 nm, and the trial then passed DRC and LVS.

6.4 Memory figure read as lacking its prefix
--------------------------------------------

With the holds apart, ``cds_memory`` printed 0.0012 mV at ff_cold, which
signoff judged a figure that seemed to lack its unit's prefix. The bench
lists ``delta_mv`` as printed as it is, with the reason beside it.

6.5 Replica currents off by finger width
----------------------------------------

The first ``bias`` resize built the vbpc copy from one 3 um finger for 15 uA
into a 15 um replica. It gave 14.0 uA, because the model's current does not
scale exactly with finger width, and vbpc moved by +25 mV at tt and +42 mV at
ss -40 C. The copies are now built from fingers identical to the reference
devices, two of M2 and M1, which gives exactly 20 uA. Splitting M1 and M2
into two 1 um fingers for interdigitation likewise moved vbn by -30 mV at tt
and -48 mV at ff -40 C, so the single-finger mirror devices M1 to M6 stay at
their schematic widths, side by side between end dummies.

6.6 Weak signal-sample fault could not be extracted
---------------------------------------------------

With ``cds`` drawn, the planted ``weak_signal_sample`` fault lengthened the
signal switch to 12 um in the netlist, and the layout script placed it at
the fixed offsets of the 0.5 and 0.6 um devices. The devices overlapped,
extraction found in, shs, outs and vdd shorted, and the fault check failed
with no figure (``signoff run --only faults``). The switch row is now placed
from each device's length, the normal layout is unchanged (no shape differs
in an XOR of the two GDS files), and the patched copy extracts.

6.7 Buffer substrate tie left open
----------------------------------

The p-tap riser of the first ``buf`` layout ended on the vss strap without a
metal2 to metal3 via, and the extraction showed an untied substrate node.
LVS could not see it, because no device of the cell uses the substrate as a
terminal. The via was added.

6.8 Held levels coupled through the buffer
------------------------------------------

The first ``buf`` layout ran inr under the signal-side units and the vr and
vs straps across the other side's units, which gave 0.78 fF from inr to ins
and vs. A copy of the ``cds_memory`` bench with this buffer as the load read
a dark row after a full-scale row 1.07 mV off, against 0.00004 mV with the
buffer's schematic. The follower units now have their gate bar on one side
only, a vss guard on metal2 and metal3 separates the signal units from inr,
the output straps stay local and the loads sit above on metal4 risers. The
coupling is now 0.039 fF and the same bench reads 0.053 mV. No row of CI
holds this case yet, and it stays listed here.

6.9 One-sided gate bars closer to the diffusion
-----------------------------------------------

A gate bar drawn on one side only sits 0.1 um closer to the diffusion than
a bar at both ends, so the gate tabs of the follower units missed their bars
by 15 nm. LVS found the gates open and DRC reported M1.b. The generator's
well also reaches further on the side without a bar, which left an NW.b
notch. The tabs now follow the bar's position, and the wells reach 0.92 um
past the diffusion.

6.10 Output label beside its strap
----------------------------------

The vs label of the first ``buf`` layout sat off its strap, so the port was
an isolated node and LVS failed. The label was moved onto the strap.

6.11 Follower noise read by device name
---------------------------------------

With ``buf`` extracted, the ``noise`` bench could not run, because it read
the follower spectra as onoise_n.xbuf.xmfr and the like, and the extraction
numbers the devices of the cell. The bench and the model's follower bench
now write the whole noise plot, and the post script sums the spectrum of
every device inside xbuf. On the schematic this gives the same follower
term as before (99.02 e- at tt), and with every cell extracted 96.47 e-.

6.12 Model short of the pixel's coupling to the column
------------------------------------------------------

With ``pixsel`` extracted, the transistor channel's charge transfer fell by
0.06 points in high gain and 0.06 in binning, and model_transfer read 0.058
against its 0.05 at tt. About 0.09 fF couples the pixel node to the column
in the drawn switch, so part of a pixel's charge crosses to the bus while
its row is off, while the amplifier integrates the row before, and the next
reset clears it. The model now carries that share (PD_SHARE), measured by
the ``bus`` block bench from a full-scale photocurrent into a pixel whose row
is off.

7 Noise floor and supply rejection
==================================

The entries below were seen while the noise estimate was corrected and the
holds, followers, switches and amplifier were resized for the noise floor
and the supply step. They come from single channel benches (``signoff
sim``) with every cell extracted, on scratch copies of the decks where a
path was broken apart, and from ``signoff run`` of the cells' own
configurations.

7.1 ADC term counted twice
--------------------------

The estimate added the followers' noise integrated across the ADC inputs
and a kT/C term of the ADC capacitors, but the followers' noise is part of
what those capacitors freeze. At ss_hot a standalone deck integrated 117.5 e-
in all across the ADC inputs, where the estimate carried about 112 e- and
95 e- for the same node. The ADC term is now the ADC model's resistors as
they appear across the inputs in the followers' run (33 e- at ss_hot with
the followers of 7.2).

7.2 Follower noise unmoved by the follower's gm
-----------------------------------------------

With 2 pF holds the followers' term (both holds open, referred through
0.2 pF) was 110.3 e- at ss_hot. Followers of 300u/1u on 72u/2u loads at
79 uA brought it only to 107.9 e-, and in a standalone deck current from 58
to 82 uA and width from 200 to 400 um moved it by 2% at most. The term is
the follower's and load's noise integrated into the 2 pF ADC capacitor, and
since 1/gm (about 1.3 kohm) is far above the 200 ohm ADC resistor, its band
grows with gm, so it stays near its kT/C share whatever gm is. The longer
load halved the loads' flicker noise (16.8 to 7.3 e-). A capacitor at each
follower output (2 pF, about 2,700 um2 each) gave 82.6 e- on a scratch copy
and was not taken. The term stays above its 80 e- budget line.

7.3 Signal line coupled to the reset line in the redrawn buffer
---------------------------------------------------------------

In the first redraw of ``buf`` with both held inputs at its bottom edge,
ins crossed the centre well on metal3 and picked up 0.157 fF to inr, about
0.11 mV on a dark row after a full-scale row by hand estimate. A metal2
strip under the line did not help, and raising the line by 1.55 um left
0.106 fF. The crossing is now on metal5 over a vss plate of metal3, which
gives 3.6 aF, the figure that ``holdwires`` carries.

7.4 Trial shield shorted to the output
--------------------------------------

A metal2 vss strip drawn 0.2 um below the top of the follower row overlapped
the generators' metal2 on the stripes, and extraction merged vss with vr.
The strip was dropped.

7.5 vss plate too close to the output strap
-------------------------------------------

The vss plate under the ins crossing (wider than 5 um, over 10 um of
parallel run) sat 0.45 um from the vr strap, against 0.6 um (M3.f). It now
sits 0.65 um away.

7.6 Switch gates on vdd beside the summing node
-----------------------------------------------

The reset switch's NMOS dummy, whose gate sits at vdd on ``in`` while the
amplifier integrates, and the upper gate bars of rstb and selb put 0.94 mV
of a 50 mV supply step on the CDS output at tt. The dummy was removed and
every switch gate bar is drawn below the switch row, which cut the in-rstb
wiring from 0.86 to 0.59 fF and in-selb from 0.29 to 0.24 fF, and the share
to 0.55 mV.

7.7 Reset pedestal without the NMOS dummy
-----------------------------------------

With the NMOS dummy gone, the NMOS half's channel charge was no longer taken
back, and the reset pedestal rose to 14.2 mV at tt and 19.0 mV at ff_cold.
The NMOS half was removed too, since it is 19 to 29 kohm at 1.8 V at the ss
corners. The PMOS alone gives 0.52 kohm at ss -40 C and 0.68 kohm at
ss 105 C, and the pedestal is 4.8 to 6.5 mV.

7.8 Input port short of its switch row
--------------------------------------

After the switch row was shortened, LVS of ``csa`` found port in without six
source and drain terminals, because the in strap no longer reached the input
pair's gate strap. The strap now extends to x = -8.0 um.

7.9 Supply-rejection deck off its operating point
-------------------------------------------------

With the summing node's bench DC path at 10 Gohm, about 5 pA of junction
leakage left the output 54 mV from vref in ``psrr``. The deck uses 2 Gohm,
whose corner with the feedback is 400 Hz, well below 10 kHz.

7.10 Bias noise rose with the larger input pair
-----------------------------------------------

With the input pair at 300u/1u, the bias cell's share of the amplifier
noise went from 103 to 179 e- at ss_hot on the schematic. Flicker noise of
the 2u/1u vbn mirror devices reaches the summing node as common-mode
current through the tail node and the folding nodes. 1.3 pF on vbn and vbp
did nothing, because those nodes sit at 19 to 25 kohm and the poles were at
MHz. The vbn family is now drawn at L = 4 um (diode 8u/4u, tail 165u/4u),
which gives about 100 e-.

7.11 Folding branch current cut too far
---------------------------------------

With the folding branches at 9 uA, settling at ss_hot went from 1.45 to
1.66 us and pm_reset fell to 58.9 degrees on the schematic, because the
cascode cuts off during the step and the folding pole drops. The branches
are kept at 20 to 22 uA.

7.12 Long current sources short of their mirror ratio
-----------------------------------------------------

The PMOS sources at L = 2 um carried about 8% less current per W/L than the
L = 1 um vbp diode predicts. They are drawn 114 um wide instead of 108 um.

7.13 Reset-loop phase margin of the first redrawn core
------------------------------------------------------

The first layout of the resized OTA gave pm_reset 60.7 degrees at ff_cold,
the folding pole against a 23 MHz reset crossover. The folding nodes moved
to the inner stripes, the PMOS cascodes and their replica went to
L = 0.5 um, and a second load capacitor was added, which gave at least
64.6 degrees. With the cascodes later moved into wells on their own sources
(7.15) it is 62.4 degrees at ff_cold.

7.14 Load capacitor too close to the input pad
----------------------------------------------

The load capacitor's TopMetal1 sat 0.6 um from the in exit pad, against
1.64 um (TM1.b). The capacitor moved 1.2 um to the right.

7.15 Folding nodes following the supply
---------------------------------------

vbpc was made from vdd and the PMOS cascodes' n-wells sat on vdd, so the
folding nodes followed a supply step one to one. About 88 fF of gate-drain
and wiring capacitance of the 300 um input pair carried that onto the
summing node, 20 to 22 mV at the amplifier output for a 50 mV step, 1.67 to
1.85% of full scale. This is a charge path, so the noise gain does not
multiply it, and the OTA's own offset-type rejection was only 0.06 mV of it.
vbpc is now vref less the drop of an rhigh resistor that carries 2 uA from
an NMOS sink on vbn inside the core, and each cascode sits in an n-well on
its own source, so the folding nodes stay at 2.31 to 2.37 V at every locked
corner. The step is 0.65 to 0.76 mV at the amplifier output, 0.056 to
0.072% of full scale.

7.16 rhigh missing from LVS
---------------------------

Magic writes the rhigh resistor without its nSD and EXTBlock layers, so LVS
of ``csa`` found no resistor. ``layout/resmarks.py`` adds both layers with
KLayout after Magic writes ``csa.gds``, in its own Makefile rule. The
resistor's contact bar is drawn without the metal1 bar, which had too
little enclosure (CntB.h1).

7.17 Open stripes of a short sink
---------------------------------

On the 1.6 um vbpc sink, the generator's metal2 stops 0.1 um below the
stripe top, where the strap extension starts. That gave M2.b notches and
left the sink's drain and source open in LVS. A metal2 joint is drawn on
each stripe.

8 The middle range and the redrawn core
=======================================

The entries below were seen while the binning capacitor was split, the
middle range got its benches and the model its third range. They come from
single benches (``signoff sim``), first with the core simulated from its
schematic and then with every cell extracted.

8.1 Channel gain rows high on the schematic core
------------------------------------------------

The high-gain unit is sized for the wiring of the drawn core, from ``in`` to
the nets that sit on fb in high gain, which the schematic lacks. With the
core simulated from its schematic the high-gain feedback was about 188 fF
at tt, so channel_tt read 1.060 and channel 1.174 to 1.177 at the three
extreme corners, and channel_mid, which holds the same unit, 1.14 against
1.15. range_ratio read 4.18 and range_ratio_mid 2.06. The schematic runs
only showed that the benches and their row lines were right. Every channel
and ratio row is judged on the drawn and retrimmed core.

8.2 Step deck without the photodiodes in the feedback factor
------------------------------------------------------------

``bench/model/amp_step.sp`` stepped the amplifier on the bus alone. In a
transfer the photodiodes that are read (about 0.157 pF each) also load the
summing node, which lowers the feedback factor and slows the settling tail.
Once model_settle compared every range, the model settled early by 3% in
high gain, 9% in the middle range and 14.1% in binning at ff_cold, against
a 15% limit. The deck now addresses, from its reset on, the rows that each
range reads (one, two or four), and the worst error fell to 8.3% at
ff_cold on the schematic core.

8.3 Charge tests that passed anything
-------------------------------------

``pytest.approx`` has a default absolute tolerance of 1e-12, larger than
any charge in the channel, so the first cases of the model's crossed
charge passed with its sign flipped or with a wrong capacitance, and older
cases of stimulus charges and deck capacitances were as loose. Every
comparison of charges and capacitances now gives ``abs=0``, and the four
deliberate breaks of the crossed-charge line tried on a scratch copy (sign,
capacitance, photodiode count, loss) each fail a case.

8.4 Stripes open below bottom-contact switches
----------------------------------------------

In the redrawn switch row the fb, inner1 and inner2 stripes drop to straps
below the row. The generator's metal2 starts about 0.1 um above a stripe's
lower end, so the straps' extensions never met it, and LVS found those nets
open, with an M2 notch beside. Each extension is now carried 0.3 um into
the stripe.

8.5 Bare stripes open
---------------------

Stripes drawn without the generator's metal2 got a single via1 at their
end, drawn 0.19 um square, which never reached the GDS. The vias are
0.2 um.

8.6 Driver n-well and tap floating
----------------------------------

The vdd and vss straps of the clock drivers and range decode stopped short
of their tap stacks, and LVS found seven PMOS bodies off vdd. The tap
stacks are now inside the strap ends.

8.7 Supply step raised by the first redraw
------------------------------------------

The first redraw put the drivers' vdd riser 2 um from the in column, and vdd
and vref crossed in on metal3, so in to vdd rose from 0.07 to 0.40 fF and
supply_step from 0.056 to 0.071% at tt. A vss riser now stands between them,
a vss strip lies under in, and the vdd and vref crossings moved to metal2.
supply_step reads 0.064% at tt and 0.081% at ss_cold in the CI run of
e920958. Almost all of the remaining rise is the new B1 series PMOS, whose
gate sits at vdd in high gain: with the core simulated from its schematic,
adding that switch alone moved the step at tt from 0.105 to 0.113%.

8.8 Feedback-side straps too close
----------------------------------

The first redraw had the fb, inner1 and inner2 straps 1 um apart and the
TopMetal2 exits 2.5 um apart, which gave 4.3 fF from fb to inner1 and 2.6 fF
from inner1 to inner2, inside the middle range's feedback. The straps are
2 um apart with inner2 in the middle, and the exits are spread (2.94 and
2.33 fF).

8.9 Middle range high by its own wiring
---------------------------------------

With B1 drawn as the 11.49 um binning unit, the middle range's feedback was
2.019 to 2.020 times the high-gain feedback at every corner, because about
4 fF of inner1 wiring to in and fb is in that range alone. B1 is drawn
11.37 um square, and range_ratio_mid reads 1.997 to 1.998 and range_ratio
3.993 to 4.001 in the CI run of e920958.

8.10 Untrimmed high-gain unit no longer fails range_ratio
---------------------------------------------------------

With the wiring inside the high-gain feedback down to 5 fF, the planted
fault that copies the 11.49 um binning unit into the high-gain unit moved
range_ratio only to 3.933 at ss_cold, inside its 3.92 to 4.08 window, so the
fault was no longer caught. The fault stays. Row hg_trim, which holds the
high-gain feedback at tt to 0.2 pF within 1%, came with the retrim and
catches it at 205.4 fF, and a second fault, the unit left at the former
11.14 um trim, fails range_ratio at 4.09 to 4.10.

8.11 Stale layout fault that still applied
------------------------------------------

The summing-node spur patch still applied to the redrawn core script, but
at coordinates that no longer meant anything, so ``git apply --check``
alone did not show that it had gone stale. The spur is redrawn with its
position taken from the script's own variables, down the driver column
beside the rstd riser, and it fails reset_pedestal at 38.0 to 48.6 mV.

9 Layout rules that signoff's deck did not show
===============================================

The entry below was seen in a KLayout check of the drawn core, not in
simulation.

9.1 Feedback bank plates 0.3 um apart
-------------------------------------

The metal5 bottom plates of the feedback bank, each 12.7 um wide, stood 0.3
um apart on a pitch of a unit and 1.5 um, so the fb plate of the 2 x 2 core
broke rule M5.f (0.6 um beside a line over 10 um wide, over a run of more
than 10 um) against the dummy ring on all eight of its edges. The kit's
KLayout deck printed no M5.f marker for them (run_drc.py with the main and
extra rules in deep mode, and with its metal table in flat mode), and the
csa configuration's drc passed. The pitch is now a unit and 1.8 um, which
leaves 0.6 um between plates; a KLayout space check of the wide-line rules
of every metal (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) on the five cells gives no
marker.
