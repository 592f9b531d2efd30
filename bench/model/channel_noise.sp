* ----------------------------------------------------------------------------
* channel_noise.sp  Channel noise bench at the model bench's corner
* ----------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include ../noise.sp

.end
