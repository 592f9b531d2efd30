* ----------------------------------------------------------------------------
* channel.spice  Charge amplifier, bias, CDS and output buffers
* ----------------------------------------------------------------------------

* The amplifier's fb port is joined to out here. They are separate ports of
* csa only so that the loop bench can break the loop at the OTA output.
.subckt channel in vref iref rst bin bin2 shr shs vr vs vdd vss
xcsa   in out out vref rst bin bin2 vbn vbnc vbp vdd vss csa
xbias  iref vbn vbnc vbp vdd vss bias
xcds   out shr shs outr outs vdd vss cds
xbuf   outr outs vr vs vbp vdd vss buf
xwbias vbn vbnc vbp vdd vss biaswires
xwhold outr outs vss holdwires
xwout  vr vs vss outwires
.ends channel

* ============================================================================
* Wiring between the cells
* ============================================================================

* Estimates as kit cparasitic until the channel is assembled at pitch. Benches
* that join the cells themselves place these beside them.

* Bias lines, about 200 um each to the amplifier and the buffers
.subckt biaswires vbn vbnc vbp vdd vss
xvbn  vbn  vss cparasitic c=20f
xvbnc vbnc vss cparasitic c=20f
xvbp  vbp  vdd cparasitic c=20f
.ends biaswires

* Held levels, about 50 um each to the follower gate. The held lines join
* the cells at facing edges, one on each side of a vss shield, as they leave
* cds and enter buf. Their coupling is taken as what Magic extracts between
* the held nets of the two drawn cells: none in cds, whose exits are 47 um
* apart with the shield between them (beyond the extractor's 8 um halo), and
* 3.6 aF from inr to ins in buf.
.subckt holdwires outr outs vss
xoutr  outr vss  cparasitic c=5f
xouts  outs vss  cparasitic c=5f
xcross outr outs cparasitic c=3.6a
.ends holdwires

* Buffered outputs, about 100 um each to the ADC input
.subckt outwires vr vs vss
xvr vr vss cparasitic c=10f
xvs vs vss cparasitic c=10f
.ends outwires
