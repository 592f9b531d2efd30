* ----------------------------------------------------------------------------
* column.spice  Four pixel address switches on one column line
* ----------------------------------------------------------------------------

.subckt column pd0 pd1 pd2 pd3 row0 row1 row2 row3 col vss
xpix0 pd0 col row0 vss pixsel
xpix1 pd1 col row1 vss pixsel
xpix2 pd2 col row2 vss pixsel
xpix3 pd3 col row3 vss pixsel

* Photodiode to switch wiring
* Estimate of about 20 um of metal on each pixel node, as kit cparasitic,
* until the pixel is drawn at pitch
xwpd0 pd0 vss cparasitic c=2f
xwpd1 pd1 vss cparasitic c=2f
xwpd2 pd2 vss cparasitic c=2f
xwpd3 pd3 vss cparasitic c=2f
.ends column
