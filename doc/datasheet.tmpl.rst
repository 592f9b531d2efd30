.. ----------------------------------------------------------------------------
.. datasheet.tmpl.rst  Prose of the Invicol datasheet
.. ----------------------------------------------------------------------------

.. doc/datasheet.py fills each name in double braces.

================================
Invicol column readout channel
================================

1 Description
=============

Invicol is the readout channel of one column of a passive-pixel X-ray
line-scan sensor for industrial inspection. It is built in IHP SG13G2 from
sg13_hv devices on a 3.3 V supply (3.0 to 3.6 V, -40 to 105 C). An addressed
pixel dumps its charge onto a 4 pF column bus, and a folded-cascode charge
amplifier pulls the bus back to a 1.8 V reference through its feedback
capacitor, so its output falls from the reference by Q/Cf. A correlated
double sampling stage holds the reset level and the signal level on two
capacitors, and two PMOS source followers drive the pseudo-differential input
of the ADC. The signal is the difference of the two outputs. At full scale at
least 99% of the charge on the bus reaches the feedback capacitor.

The ``bin`` and ``bin2`` pins select one of three ranges, as the table
below gives. Every range gives a 1.2 V output step at full scale. With
``bin2`` low, ``bin`` alone selects high gain or binning.

.. list-table::
   :header-rows: 1
   :widths: 10 10 20 20 20 20

   * - ``bin``
     - ``bin2``
     - Range
     - Feedback
     - Rows read together
     - Full scale
   * - 0
     - 0
     - High gain
     - 0.2 pF
     - 1
     - 0.24 pC
   * - 0
     - 1
     - Middle range
     - 0.4 pF
     - 2
     - 0.48 pC
   * - 1
     - 0 or 1
     - Binning
     - 0.8 pF
     - 4
     - 0.96 pC

The 0.6 pF beyond the high-gain capacitor is two T-switched banks, B1 of
0.2 pF, in when ``bin`` or ``bin2`` is high, and B2 of 0.4 pF, in when
``bin`` is high. A bank that is out has its inner plates opened from the
summing node and shorted to the output, so it holds no charge and adds no
input capacitance.

The block diagram below shows the channel with the parts that the testbenches
supply: the photodiodes, the column bus and the ADC input.

::

      pd0..pd3 (bench)      row0..row3
            |                   |
            v                   v
      +---------------------------------+  col   +------------------------+
      | column: 4 x pixsel              |------->| bus (bench)            |
      | sg13_hv_nmos address switches   |        | 2 pF, 1.5 kohm, 2 pF   |
      +---------------------------------+        +------------------------+
                                                             | in
   channel ..................................................|.............
                                                             v
                        vref, rst, bin, bin2 --> +------------------------+
                    vbn, vbnc, vbp               | csa                    |
      iref --> +------+------------------------->| OTA, reset switch,     |
               | bias |                          | feedback bank          |
               +------+                          +------------------------+
                   |                                         | out
                   |                  shr, shs --> +--------------------+
                   |                               | cds                |
                   |                               +--------------------+
                   |                                  | outr     | outs
                   |         vbp                   +--------------------+
                   +------------------------------>| buf                |
                                                   +--------------------+
                                                      | vr       | vs
   ...................................................|..........|........
                                                      v          v
                                          ADC model (bench), 200 ohm and
                                          2 pF on each output

2 Pins
======

The channel (subcircuit ``channel`` in ``netlist/channel.spice``) has the
pins below, in its port order.

{{channel_pins}}

The column (subcircuit ``column`` in ``netlist/column.spice``) holds the four
address switches of one column and has the pins below.

{{column_pins}}

Both levels are hand-written SPICE over five leaf cells, each an xschem
schematic in ``xschem/`` with a symbol whose pins follow the port order of
its subcircuit. The table lists the leaf cells.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Cell
     - Contents
   * - ``pixsel``
     - One sg13_hv_nmos address switch, body on vss
   * - ``csa``
     - Folded-cascode OTA with its PMOS cascode bias taken from vref, reset
       switch, feedback bank of 0.2 pF fixed and two T-switched banks of
       0.2 and 0.4 pF, clock drivers and range decode
   * - ``bias``
     - Cascode mirror from the bench current, with the NMOS cascode gate bias
   * - ``cds``
     - Two 2 pF MIM hold capacitors behind transmission gates, with their
       clock inverters
   * - ``buf``
     - Two PMOS source followers with their n-wells on their sources, and
       PMOS current-source loads

3 Timing
========

A row takes {{row_period_us}} us, and the next row begins with its reset.
The table gives the phases of one row as the testbenches drive them, timed
from the start of the reset. Every clock has {{edge_ns}} ns edges and is
driven through 1 kohm. Row lines swing from vrowl to vrowh, and the other
clocks from 0 to vdd.

{{timing}}

The signal sample tracks from the address edge, so its hold capacitor is
part of the settling load, and it closes {{sample_after_edge_us}} us after
that edge. The row line opens only after the signal is held, so its turn-off
charge is never sampled. That charge stays on the pixel until its next read.
``bin`` and ``bin2`` may change only while ``rst`` is high, when both
plates of every bank sit at vref. The amplifier reset does not reach the
pixels, so after power-up every row must be read once while ``rst`` is high.

The settling row of section 4 comes from a bench that keeps row, reset and
signal sample unchanged for 12 us after the address edge and takes the final
value at 11.8 us. The settling time is read there without the next row, and
the limit on it is the time at which the signal sample closes.

4 Electrical characteristics
============================

Every figure in this section comes from one sign-off run ({{run}}). Each
cell is the worst value at its corner. The Netlist column says what the
bench simulated. A cell named there as extracted was simulated from its
drawn layout, extracted with wire capacitance and no wire resistance, and a
cell named as schematic from its xschem netlist. Wiring between the cells is
an estimate in the hand-written levels until the channel is assembled at
pitch. The Status column is signoff's. A cell reads "n/a" at a corner at
which the row is not held, and "not measured" where the run gave no figure.

{{open_items}}

4.1 Conditions
--------------

The table gives the four sign-off corners, with the bench levels that each
corner sets.

{{corners}}

At cap bcs the MIM capacitors are at their low corner, so the full-scale
step is larger than 1.2 V and the channel rows, which divide the output step
by Q over the nominal Cf, read above 1. The bus stays at 4 pF at every
corner.

The sg13_hv devices are rated for the full 3.6 V supply only at a gate
length of at least 0.6 um (NMOS) or 0.5 um (PMOS). Every device of the leaf
cells is at least that long, and a unit test holds the built netlists to it.
The row lines reach 3.6 V, so the address switch's gate voltages over an
overloaded row are rows of the common table.

4.2 High gain
-------------

The table gives the rows of the high-gain range (``bin`` low, 0.2 pF).

{{high_gain}}

4.3 Middle range
----------------

The table gives the rows of the middle range (``bin`` low and ``bin2``
high, 0.4 pF, two rows at once). These rows are the project's own, with the
limits of the other two ranges.

{{middle}}

4.4 Binning
-----------

The table gives the rows of the binning range (``bin`` high, 0.8 pF, four
rows at once).

{{binning}}

4.5 Common
----------

The table gives the rows that hold for the channel as a whole or for every
range. The offset is the sigma of the fixed-seed mismatch samples at tt.

{{common}}

5 Noise estimate
================

ngspice has no periodic noise analysis, so the input-referred noise is an
estimate and not a simulation of the clocked channel. A .noise run in the
transfer state is weighted by the CDS transfer function at the amplifier
output. The followers and the ADC model's resistors are integrated across
the two ADC inputs with both hold switches open, as at the ADC sample, with
no CDS weighting, because the ADC samples both inputs at once. That is the
noise that the ADC capacitors freeze, so they get no kT/C term of their own.
kT/C terms are added for the two holds and the photodiode. The photodiode's
kT/C is frozen once a read, when the row switch opens, and is counted once.
Its noise while the switch is on is part of the .noise run. All terms are
added in quadrature.

Every capacitance that a term uses is measured by the noise bench at its
corner. The feedback capacitance is read from the charge-to-output
admittance at 20 kHz, each hold node from an injected current with both
switches open, and the photodiode from a copy driven by its own source. The terms at the amplifier output are referred to the
input through the measured feedback, and the terms behind the followers
through the measured follower gain as well. The table below gives these
measurements.

{{noise_measured}}

The next table gives each term at each corner, from the noise bench of the
run ({{run}}), which simulated {{noise_source}}.

{{noise}}

The largest total, {{noise_worst_e}} e- rms at {{noise_worst_corner}}, is the
noise row of section 4.5.

The amplifier-output term is split by device below, at tt and ss_hot, with
flicker noise apart from thermal noise. Shot noise of the junctions and
gate currents is counted with the thermal noise. The vref source is the
bench's 1 kohm, which in an array is common to every column, so its noise
is row noise and is given on its own line. The followers' line is the
follower term of the table above.

{{noise_groups}}

The model bench makes the same estimate from its own block benches, with the
capacitances that it measures at each corner, and the table below gives
it for every range, with the photodiodes of the rows read together. The
model draws that figure once a row.

{{noise_ranges}}

Row model_noise holds the rms of 4,000 dark rows of the model against the
model's own figure, and each term of the model's estimate against the same
term of the noise bench. Both are estimates made by one function, so the row
checks the model's noise injection and the agreement of the two decks, not
the estimate itself. The dynamic range of the model is its full-scale step
over its noise figure carried to the output, so no sampling error of the
draws enters it.

6 Records
=========

Two records are too long for transistor simulation and run on the
real-number model, outside CI, as ``make ptc`` and ``make linearity64``.
Each names the commit it was made on. The design of this datasheet's run
({{run}}) differs from that commit only in the feedback bank's pitch in the
core layout, and the records were not run again on it.

6.1 Photon transfer
-------------------

{{record_ptc}}

6.2 Linearity over 64 rows
--------------------------

{{record_linearity64}}

The INL rows of section 4, on transistors, read higher than this record. The
model carries the gain lost to finite gain against the output level, the
gain error of the hold stage and the curvature of the followers, and no
other nonlinearity.

7 Layout
========

Every leaf cell is drawn by its own Magic script in ``layout/`` that places
the PDK's device generators and wires them. The csa script keeps a table of
sizes that LVS holds to the schematics, and the other scripts read their
sizes from the cell's netlist. The table gives the bounding box of each cell
in the run ({{run}}).

{{areas}}

The picture shows, from the left, the cells in the order of the table.

.. image:: {{layout_picture}}
   :width: 100%

In the core the OTA is a stack of four rows with the input pair at the top,
next to the switches and the feedback bank. Matched devices are split into
units placed ABBA with dummies at the row ends. The PMOS row holds three
n-wells, one on vdd for the current sources and one for each cascode on its
own folding node. vbpc is made in the core from vref, less the drop of an
rhigh resistor that carries 2 uA from an NMOS sink on vbn, so that the
folding nodes do not follow the supply. The load capacitor lies over the
OTA rows with its bottom plate on vss as a shield, and a second one stands
beside the feedback bank. The feedback bank is a 4 x 4 array of 0.2 pF units
with the high-gain unit, B1 and the two B2 units in the centre and dummies
around them, on a pitch that leaves 0.6 um between bottom plates (M5.f).
The switches of both banks and the range decode sit below the array, with
the summing node above the switch row and the feedback-side and clock
straps below it, a vss track between them. in leaves at the bottom
edge of the cell, where the bus joins it, and out at the top edge, where the
CDS stage joins it. The high-gain unit is drawn 11.33 um square and B1
11.37 um, trimmed for the wiring between in and the feedback side (4.9 fF)
and the 4 fF that only B1 carries, as the extraction of the core at commit
af5d2df gives them.

In ``cds`` each hold is its own block of about 0.25 pF units, eight for
2 pF, inside a ring of dummy units with both plates on vss. A vss shield of
TopMetal1 and TopMetal2 stands between the two blocks, and outr and outs
rise to the top edge of the cell, one on each side of the shield, where the
followers join them, and never cross. The unit count follows the hold size
in the schematic. The two sample switches and their clock inverters are
mirrored about the shield's axis, with the clocks and the input below the
switch row.

In ``buf`` each follower is split into two units placed ABBA, the signal
units in the outer wells and the reset units in the centre, each in an
n-well on its own source, with end dummies, and the two loads likewise in
one n-well on vdd above them. inr and ins leave at the bottom edge with a
vss riser between them. Where ins crosses the centre well it runs on
metal5 over a vss plate of metal3.

In ``bias`` each mirror's reference and output devices share a row with end
dummies. The vbnc generator is a replica of the OTA's NMOS cascode, whose
finger width the script reads from the core's netlist. ``pixsel`` is one
address switch with its p-tap, drawn as the column's unit cell, with col,
row and vss running through so that stacked cells join.


8 Power
=======

The channel draws its power from vdd alone, and the power row of section 4.5
is the supply power averaged over a half-scale row at tt. The 10 uA bench
current comes from vdd in every testbench, so it is part of the supply
current. The reference, the row lines and the detector bias are bench
supplies and are not counted. The table gives the supply currents from the
run ({{run}}), which simulated {{power_source}}.

{{power}}

9 Supply rejection
==================

A step on vdd between the reset sample and the signal sample is not removed
by the correlated double sampling, and in an array every column sees the
same supply, so what passes is row noise. The ``supply_step`` bench reads a
dark high-gain row twice, once with a steady supply and once with a 50 mV
step of 10 ns edges at three instants between the samples, and gives the
largest change of the CDS output in the ADC window with the shares of the
amplifier output and of each held level. The clock sources stay at the
corner's supply. The ``psrr`` bench gives the small-signal rejection from
vdd in the transfer state, at the CDS output and at the amplifier output.
The table gives both from the run ({{run}}), which simulated
{{supply_source}}.

{{supply}}
