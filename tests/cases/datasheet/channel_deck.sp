* Channel on a bench, for the datasheet cases
xchan in vref iref rst bin shr shs vr vs vdd 0 channel
.end
