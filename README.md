# Invicol

Invicol is the column readout channel of a passive-pixel X-ray line-scan
sensor in IHP SG13G2, built from sg13_hv devices on a 3.3 V supply (3.0 to
3.6 V, -40 to 105 C). A selected pixel dumps its charge onto a 4 pF column
bus, and a folded-cascode charge amplifier pulls the bus back to a 1.8 V
reference through its feedback capacitor, so its output falls by Q/Cf. A
correlated double sampling stage holds the reset and signal levels, and two
PMOS source followers drive the pseudo-differential ADC input. The main
figure is 99% charge transfer from the 4 pF bus.

The BIN pin selects the range. High gain reads one row into 0.2 pF (0.24 pC
full scale). Binning reads four rows at once into 0.8 pF (0.96 pC). Both give
a 1.2 V step at full scale. The 0.6 pF binning capacitor is T-switched: in
high gain its inner plate is opened from the summing node and shorted to the
output, so it carries no charge and adds no input capacitance.

## 1 Block diagram

```
 pixels (bench)      column: 4 x pixsel     bus (bench)           channel
 Iph || dpantenna -- row0..3 --+-- 2 pF -- 1.5 kohm -- 2 pF --+-- in  csa  out --+-- cds --+-- outr -- buf -- vr --> ADC model
   n-well at vdet              |                              |  vref rst bin    |  shr    +-- outs -- buf -- vs --> ADC model
                                                         vref-+                  +  shs
                     iref (bench) -> bias -> vbn vbnc vbp vbpc to csa and buf
```

## 2 Results

RESULTS

## 3 Pins

The channel subcircuit (`netlist/channel.spice`) has the pins below.

| Pin | Direction | Function |
|---|---|---|
| in | inout | Summing node, joined to the column bus |
| vref | input | 1.8 V reference, the bus level |
| iref | input | 10 uA bench current into the bias mirror |
| rst | input | Reset, high closes the feedback reset switch |
| bin | input | Range, high selects binning (0.8 pF); change only while rst is high |
| shr | input | Reset sample, high tracks |
| shs | input | Signal sample, high tracks |
| vr | output | Reset level, buffered |
| vs | output | Signal level, buffered |
| vdd | supply | 3.0 to 3.6 V |
| vss | supply | Ground |

The column (`netlist/column.spice`) has pins pd0 to pd3, row0 to row3, col
and vss. Row lines swing from 1.0 V to 3.6 V.

## 4 Building and testing

The main job builds the netlists from the xschem schematics and runs the
whole channel at the typical corner, printing its figures:

    make

The tests are run with:

    make check

`make check` runs the pytest cases of the measurement code, then
`signoff run signoff/invicol.toml`. `make test` runs `.ci/run`, which installs
the pinned Python packages into `.venv`, then calls `make check` and prints
the open items. One bench at one corner runs with
`make sim BENCH=transfer_hg CORNER=ss_hot`.

CITIME

## 5 Sign-off

The project needs `signoff`, the sign-off command installed on the machine.
It runs every bench at the corners and mismatch samples of the locked limits
in `signoff/invicol.limits.toml` and holds each figure to the specification.
Its last line is the verdict, and only SIGNOFF PASS means signed off. SIGNOFF
OPEN means that everything that failed is on the list of open items in
`signoff/pending`, which CI prints.
