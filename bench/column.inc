* ----------------------------------------------------------------------------
* column.inc  Photodiodes, address switches and column bus
* ----------------------------------------------------------------------------

.include ../netlist/column.spice

* Photodiodes
* A 16.6 um square dpantenna is 0.15 pF at its 1.8 V reset bias. The bench
* adds each photocurrent into the anode (Iph0..Iph3 from vdet to pd0..pd3).
xpd0 pd0 vdet dpantenna w=16.6u l=16.6u
xpd1 pd1 vdet dpantenna w=16.6u l=16.6u
xpd2 pd2 vdet dpantenna w=16.6u l=16.6u
xpd3 pd3 vdet dpantenna w=16.6u l=16.6u

* Address switches
xcolumn pd0 pd1 pd2 pd3 row0 row1 row2 row3 col 0 column

* Column bus
* The bus capacitors stand for wires and unselected pixels, which do not
* follow the MIM corner, so their value is divided by the cap corner's factor.
xcbus_far  col 0 cparasitic c={2p/cap_cpara}
xrbus      col bus 0 rppd w=1u l=5.5u
xcbus_near bus 0 cparasitic c={2p/cap_cpara}

* Detector bias
vvdet vdet 0 {vdet}
