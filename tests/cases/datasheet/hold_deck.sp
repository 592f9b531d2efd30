* Hold stage alone, for the datasheet cases
xcds out shr shs outr outs vdd 0 cds
.end
