* ----------------------------------------------------------------------------
* channel.spice  Charge amplifier, bias, CDS and output buffers
* ----------------------------------------------------------------------------

* The amplifier's fb port is joined to out here. They are separate ports of
* csa only so that the loop bench can break the loop at the OTA output.
.subckt channel in vref iref rst bin shr shs vr vs vdd vss
xcsa  in out out vref rst bin vbn vbnc vbp vbpc vdd vss csa
xbias iref vbn vbnc vbp vbpc vdd vss bias
xcds  out shr shs outr outs vdd vss cds
xbuf  outr outs vr vs vbp vdd vss buf
.ends channel
