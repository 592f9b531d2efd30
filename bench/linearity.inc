* ----------------------------------------------------------------------------
* linearity.inc  Nine-level linearity record shared by the three ranges
* ----------------------------------------------------------------------------

.include rows.inc

* Rows and range
* Rows of 5 us: a clearing read inside the first reset, a dark row, then
* nine rows from 10 to 90% of full scale. The deck joins each row line to
* rowon_src or rowclr_src through 1 kohm.
vrowon rowon_src 0 pwl(0 {vrowh} 0.8u {vrowh} 0.81u {vrowl}
+     6.8u {vrowl} 6.81u {vrowh} 9u {vrowh}
+     9.01u {vrowl} 11.8u {vrowl} 11.81u {vrowh} 14u {vrowh}
+     14.01u {vrowl} 16.8u {vrowl} 16.81u {vrowh} 19u {vrowh}
+     19.01u {vrowl} 21.8u {vrowl} 21.81u {vrowh} 24u {vrowh}
+     24.01u {vrowl} 26.8u {vrowl} 26.81u {vrowh} 29u {vrowh}
+     29.01u {vrowl} 31.8u {vrowl} 31.81u {vrowh} 34u {vrowh}
+     34.01u {vrowl} 36.8u {vrowl} 36.81u {vrowh} 39u {vrowh}
+     39.01u {vrowl} 41.8u {vrowl} 41.81u {vrowh} 44u {vrowh}
+     44.01u {vrowl} 46.8u {vrowl} 46.81u {vrowh} 49u {vrowh}
+     49.01u {vrowl} 51.8u {vrowl} 51.81u {vrowh} 54u {vrowh}
+     54.01u {vrowl})

* Photocurrent
* 0.024 pC more each row into pixel 0, through vsense0. The deck feeds
* pixels 1 to 3 through vsense1 to vsense3.
iph0 vdet ph0 pwl(0 0 9.2u 0 9.21u 0.08u 9.5u 0.08u
+     9.51u 0 14.2u 0 14.21u 0.16u 14.5u 0.16u
+     14.51u 0 19.2u 0 19.21u 0.24u 19.5u 0.24u
+     19.51u 0 24.2u 0 24.21u 0.32u 24.5u 0.32u
+     24.51u 0 29.2u 0 29.21u 0.40u 29.5u 0.40u
+     29.51u 0 34.2u 0 34.21u 0.48u 34.5u 0.48u
+     34.51u 0 39.2u 0 39.21u 0.56u 39.5u 0.56u
+     39.51u 0 44.2u 0 44.21u 0.64u 44.5u 0.64u
+     44.51u 0 49.2u 0 49.21u 0.72u 49.5u 0.72u
+     49.51u 0)
vsense0 ph0 pd0 0
vsense1 ph1 pd1 0
vsense2 ph2 pd2 0
vsense3 ph3 pd3 0

.save v(vr) v(vs) i(vsense0) i(vsense1) i(vsense2) i(vsense3)

.control
tran 5n 55u 0 20n
let cds_out = v(vr) - v(vs)
let photo = i(vsense0) + i(vsense1) + i(vsense2) + i(vsense3)
meas tran dark find cds_out at=9.9u
echo "# charge_C step_V" > steps.txt

* Step of each row over the dark row, against the charge put in before it
let row = 2
repeat 9
  let t_row = 5u * row
  let t_read = t_row + 4.9u
  let t_fill = t_row - 1u
  meas tran level find cds_out at=$&t_read
  meas tran charge integ photo from=$&t_fill to=$&t_row
  let step = level - dark
  echo "$&charge $&step" >> steps.txt
  let row = row + 1
end
.endc
