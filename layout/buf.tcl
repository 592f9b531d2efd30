# ----------------------------------------------------------------------------
# buf.tcl  Output source follower layout
# ----------------------------------------------------------------------------

source layout/draw.tcl

load buf_build
snap internal

# ============================================================================
# Sizes from the schematic
# ============================================================================

set devices [netlist_devices buf]

# Each device is split into two units of the schematic's finger count, so the
# drawn finger width is W / (2 ng). LVS adds the units back together.
proc unit {name} {
    global devices
    set w  [size_of $devices $name w]
    set l  [size_of $devices $name l]
    set ng [size_of $devices $name ng]
    return [list [expr {$w / (2.0 * $ng)}] $l $ng]
}

foreach name {MFR MFS MLR MLS} {
    set u($name) [unit $name]
}
if {$u(MFR) ne $u(MFS) || $u(MLR) ne $u(MLS)} {
    error "buf: the two sides must be drawn alike"
}
lassign $u(MFR) fw fl fn
lassign $u(MLR) lw ll ln

# ============================================================================
# Floor plan
# ============================================================================

# Followers in one row at the bottom: A well (vr), B well (vs), A well (vr).
# Loads in their vdd well above, centred on the B well. inr runs below the
# followers and ins above them. Wells on different nets keep 2.0 um of p-well
# between them (NW.b1 asks 1.8 um), every p+ active keeps 0.62 um of well
# around it (NW.c1), and each well has a vertical tie within 20 um of every
# p+ active (LU.a). Wells reach 0.92 um past the diffusion ends to cover the
# generators' own wells, which reach further on the side without a gate bar.
set enclose  0.62
set overhang 0.92
set wellgap  2.0
set tapwidth 0.6
set space    0.6

set yf       [expr {$fw / 2.0 + 2.4}]
set ftop     [expr {$yf + $fw / 2.0}]
set fbottom  [expr {$yf - $fw / 2.0}]
set yl       [expr {$ftop + 2.0 * $overhang + $wellgap + $lw / 2.0}]
set ltop     [expr {$yl + $lw / 2.0}]
set lbottom  [expr {$yl - $lw / 2.0}]

set ysub     [expr {$fbottom - 2.02}]
set y(inr)   [expr {$fbottom - 1.3}]
set y(guard) [expr {$fbottom - 0.55}]
set y(vs)    [expr {$yf - 2.5}]
set y(vr)    [expr {$yf + 2.5}]
set y(vss)   [expr {$yf + 6.5}]
set y(ins)   [expr {$ftop + 0.95}]
set y(l,vs)  [expr {$yl - 3.0}]
set y(l,vdd) [expr {$yl + 0.0}]
set y(l,vr)  [expr {$yl + 3.0}]
set y(vbp)   [expr {$ltop + 0.95}]

# ============================================================================
# Followers
# ============================================================================

# Dummies sit inside the A wells with every terminal on vr, so that they
# need no well of their own and LVS drops them as shorted.
set dummy [list sg13_hv_pmos $fw $fl 1 vr vr dummy both]
set unitr [list sg13_hv_pmos $fw $fl $fn vss vr inr bottom]
set units [list sg13_hv_pmos $fw $fl $fn vss vs ins top]

# first A well
set well(a1) 0.0
set tap(a1)  [expr {$well(a1) + $enclose}]
set x [row a1 [expr {$tap(a1) + $tapwidth + $space}] $yf $space [list $dummy $unitr]]
set wellend(a1) [expr {$x - $space + $enclose}]

# B well, with its tie between the two units
set well(b) [expr {$wellend(a1) + $wellgap}]
set x [row b [expr {$well(b) + $enclose}] $yf $space [list $units]]
set tap(b) $x
set x [row b [expr {$tap(b) + $tapwidth + $space}] $yf $space [list $units]]
set wellend(b) [expr {$x - $space + $enclose}]

# second A well
set well(a2) [expr {$wellend(b) + $wellgap}]
set x [row a2 [expr {$well(a2) + $enclose}] $yf $space [list $unitr $dummy]]
set tap(a2) $x
set wellend(a2) [expr {$tap(a2) + $tapwidth + $enclose}]
set right $wellend(a2)

foreach side {a1 b a2} {
    rect nwell $well($side) [expr {$fbottom - $overhang}] $wellend($side) [expr {$ftop + $overhang}]
    ntap $tap($side) $fbottom [expr {$tap($side) + $tapwidth}] $ftop
    set xt($side) [expr {$tap($side) + $tapwidth / 2.0}]
}

# ============================================================================
# Loads
# ============================================================================

set ldummy [list sg13_hv_pmos $lw $ll 1 vdd vdd dummy both]
set loadr  [list sg13_hv_pmos $lw $ll $ln vr vdd vbp top]
set loads  [list sg13_hv_pmos $lw $ll $ln vs vdd vbp top]

set lunits [list $ldummy $loadr $loads $loads $loadr $ldummy]
set lwidth [expr {2.0 * ($tapwidth + $space)}]
foreach unit $lunits {
    set lwidth [expr {$lwidth + [lindex $unit 3] * ([lindex $unit 2] + 0.38) + 0.3}]
}
set lwidth [expr {$lwidth + ([llength $lunits] - 1) * $space}]
set tap(l1) [expr {$xt(b) - $lwidth / 2.0}]
set x [row l [expr {$tap(l1) + $tapwidth + $space}] $yl $space $lunits]
set tap(l2) $x
rect nwell [expr {$tap(l1) - $enclose}] [expr {$lbottom - $overhang}] \
           [expr {$tap(l2) + $tapwidth + $enclose}] [expr {$ltop + $overhang}]
foreach side {l1 l2} {
    ntap $tap($side) $lbottom [expr {$tap($side) + $tapwidth}] $ltop
    set xt($side) [expr {$tap($side) + $tapwidth / 2.0}]
}

# ============================================================================
# Substrate tie and guard
# ============================================================================

# A p-tap strip under the row, raised to the vss strap on metal2 in the two
# gaps beside the B well. Between them a vss guard on metal2 and metal3
# separates the B units from the inr line below.
ptap 0.0 [expr {$ysub - 0.3}] $right [expr {$ysub + 0.3}]
set xsub {}
foreach {left edge} [list $wellend(a1) $well(b) $wellend(b) $well(a2)] {
    set xg [expr {($left + $edge) / 2.0}]
    via $xg $ysub m1
    vwire m2 $xg $ysub $y(vss)
    via $xg $y(vss) m2
    via $xg $y(guard) m2
    lappend xsub $xg
}
hwire m2 $y(guard) {*}$xsub 0.3
hwire m3 $y(guard) {*}$xsub 0.3

# ============================================================================
# Straps
# ============================================================================

# well ties
stack $xt(a1) $y(vr) m1 m3
stack $xt(a2) $y(vr) m1 m3
stack $xt(b) $y(vs) m1 m3
stack $xt(l1) $y(l,vdd) m1 m3
stack $xt(l2) $y(l,vdd) m1 m3

# follower row
strap a1 vss $y(vss) [lindex $xsub 0]
strap b  vss $y(vss) $xsub
strap a2 vss $y(vss) [lindex $xsub 1]
strap a1 vr  $y(vr)  $xt(a1)
strap a2 vr  $y(vr)  $xt(a2)
strap b  vs  $y(vs)  $xt(b)

# gate lines, inr below the row and ins above it
set gates(a,inr) [concat $gates(a1,inr) $gates(a2,inr)]
gatestrap a inr $y(inr) 0.0
gatestrap b ins $y(ins)

# Outputs rise on metal4 to the load row: vr from the centre of each A unit,
# vs from the B tie. The vs riser ends below the load vr strap.
set xa1 [lindex $gates(a1,inr) 0 0]
set xa2 [lindex $gates(a2,inr) 0 0]
foreach {xr ylow yhigh} [list $xa1 $y(vr) $y(l,vr) $xa2 $y(vr) $y(l,vr) $xt(b) $y(vs) $y(l,vs)] {
    via $xr $ylow m3
    vwire m4 $xr $ylow $yhigh
    via $xr $yhigh m3
}

# load row
strap l vs  $y(l,vs)  $xt(b)
strap l vr  $y(l,vr)  [list $xa1 $xa2]
strap l vdd $y(l,vdd) [list $xt(l1) $xt(l2)]
gatestrap l vbp $y(vbp)

# ============================================================================
# Ports
# ============================================================================

pin inr m3 0.2 $y(inr)
pin ins m3 [expr {$xt(b) + 1.0}] $y(ins)
pin vr  m3 [expr {$xa2 - 1.0}] $y(l,vr)
pin vs  m3 $xt(b) $y(l,vs)
pin vbp m3 [expr {$xt(b) + 1.0}] $y(vbp)
pin vdd m3 [expr {$xt(l2) - 1.0}] $y(l,vdd)
pin vss m3 [expr {[lindex $xsub 0] + 1.0}] $y(vss)

# ============================================================================
# Output
# ============================================================================

write_cell buf
quit -noprompt
