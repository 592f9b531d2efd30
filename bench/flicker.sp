* ----------------------------------------------------------------------------
* flicker.sp  Flicker corner of the input pair device, NMOS against PMOS
* ----------------------------------------------------------------------------

* Supply, reference and bias
* The bias levels are those of the bias cell at each corner, held by the
* corner parameters, as in csa_gain.
vvdd  vdd  0 {vdd}
vvref vref 0 dc {vref} ac 1
vvbn  vbn  0 {vbn}
vvbnc vbnc 0 {vbnc}
vvbp  vbp  0 {vbp}

* Core as a follower at vref, reset switch open, high gain
vrst rst 0 0
vbin bin 0 0
vbin2 bin2 0 0
xcsa in out out vref rst bin bin2 vbn vbnc vbp vdd 0 csa
vfb  out in 0

* Input device alone
* One half of the pair at its size, gate on vref, source and drain set to the
* core's tail and folding node levels after the operating point, so that it
* carries the pair's current. The PMOS device of the same size carries the
* same current from a source that the 1 F capacitor grounds in the band, with
* its n-well on its source and its drain near the level of a folding node
* above vss.
.param w_pair=300u l_pair=1u ng_pair=24

vsn  sn 0 0.9
vdn  dn_src 0 2.3
vmn  dn_src dn 0
xmn  dn vref sn 0 sg13_hv_nmos w={w_pair} l={l_pair} ng={ng_pair}
hn   outn 0 vmn 1

isp  vdd sp 0
csp  sp 0 1
vdp  dp_src 0 0.6
vmp  dp dp_src 0
xmp  dp vref sp sp sg13_hv_pmos w={w_pair} l={l_pair} ng={ng_pair}
hp   outp 0 vmp 1

.control
set num_threads=1
op
let v_tail = v(xcsa.x1.tail)
let v_fold = v(xcsa.x1.fold1)
alter vsn dc = $&v_tail
alter vdn dc = $&v_fold
op
let id_pair = i(vmn)
set id_pair = "$&id_pair"
alter isp dc = $id_pair
op
let id_ua = $id_pair*1e6
let gm_id_nmos = @n.xmn.nsg13_hv_nmos[gm]/$id_pair
let gm_id_pmos = @n.xmp.nsg13_hv_pmos[gm]/$id_pair
let vsg_pmos = v(sp) - v(vref)
echo "id_pair_ua = $&id_ua"
echo "gm_id_nmos = $&gm_id_nmos"
echo "gm_id_pmos = $&gm_id_pmos"
echo "vsg_pmos_v = $&vsg_pmos"

* Drain current noise, input-referred at the gate
* The corner is where the density is twice its 10 MHz floor, that is where
* flicker equals the white part, which is flat from the corner to 10 MHz.
foreach k 1 2
  if $k = 1
    set type = nmos
    noise v(outn) vvref dec 40 10 10meg
  else
    set type = pmos
    noise v(outp) vvref dec 40 10 10meg
  end
  setplot previous
  let f = real(frequency)
  let s = onoise_spectrum^2
  let gate = inoise_spectrum
  let n = length(f)
  let white = s[n - 1]
  let corner = 0
  let i = n - 1
  while i > 0
    if s[i - 1] >= 2*white
      if corner = 0
        let x = (2*white - s[i])/(s[i - 1] - s[i])
        let corner = f[i]*exp(x*ln(f[i - 1]/f[i]))
      end
    end
    let i = i - 1
  end
  let j = 0
  while f[j] < 1e3
    let j = j + 1
  end
  let corner_khz = corner/1e3
  let gate_1k_nv = gate[j]*1e9
  let gate_white_nv = gate[n - 1]*1e9
  echo "corner_{$type}_khz = $&corner_khz"
  echo "vn_1k_{$type}_nv = $&gate_1k_nv"
  echo "vn_white_{$type}_nv = $&gate_white_nv"
end
.endc

.end
