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

# Followers in one row at the bottom: A well (vs), B well (vr), A well (vs).
# Loads in their vdd well above, centred on the B well. inr runs below the
# followers and leaves at the bottom edge under the B well, while ins runs
# above them and drops to the bottom edge beyond the second A well, so that
# both held lines meet cds at the same edge without crossing, a vss riser
# between them. Wells on different nets keep 2.0 um of p-well between them
# (NW.b1 asks 1.8 um), every p+ active keeps 0.62 um of well around it
# (NW.c1), and each well has a vertical tie within 20 um of every p+ active
# (LU.a). Wells reach 0.92 um past the diffusion ends to cover the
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
set yedge    -0.3
set y(inr)   [expr {$fbottom - 1.3}]
set y(vr)    [expr {$yf - 2.5}]
set y(vs)    [expr {$yf + 2.5}]
set y(vss)   [expr {$yf + 6.5}]
set y(ins)   [expr {$ftop + 0.95}]
set y(l,vr)  [expr {$yl - 3.0}]
set y(l,vdd) [expr {$yl + 0.0}]
set y(l,vs)  [expr {$yl + 3.0}]
set y(vbp)   [expr {$ltop + 0.95}]

# ============================================================================
# Followers
# ============================================================================

# Dummies sit inside the A wells with every terminal on vs, so that they
# need no well of their own and LVS drops them as shorted.
set dummy [list sg13_hv_pmos $fw $fl 1 vs vs dummy both]
set unitr [list sg13_hv_pmos $fw $fl $fn vss vr inr bottom]
set units [list sg13_hv_pmos $fw $fl $fn vss vs ins top]

# first A well
set well(a1) 0.0
set tap(a1)  [expr {$well(a1) + $enclose}]
set x [row a1 [expr {$tap(a1) + $tapwidth + $space}] $yf $space [list $dummy $units]]
set wellend(a1) [expr {$x - $space + $enclose}]

# B well, with its tie between the two units
set well(b) [expr {$wellend(a1) + $wellgap}]
set x [row b [expr {$well(b) + $enclose}] $yf $space [list $unitr]]
set tap(b) $x
set x [row b [expr {$tap(b) + $tapwidth + $space}] $yf $space [list $unitr]]
set wellend(b) [expr {$x - $space + $enclose}]

# second A well
set well(a2) [expr {$wellend(b) + $wellgap}]
set x [row a2 [expr {$well(a2) + $enclose}] $yf $space [list $units $dummy]]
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

set lunits [list $ldummy $loads $loadr $loadr $loads $ldummy]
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
# Substrate tie
# ============================================================================

# A p-tap strip under the row, raised to the vss strap on metal2 in the two
# gaps beside the B well. The riser on the right stands between the inr
# exit and the ins drop.
ptap 0.0 [expr {$ysub - 0.3}] $right [expr {$ysub + 0.3}]
set xsub {}
foreach {left edge} [list $wellend(a1) $well(b) $wellend(b) $well(a2)] {
    set xg [expr {($left + $edge) / 2.0}]
    via $xg $ysub m1
    vwire m2 $xg $ysub $y(vss)
    via $xg $y(vss) m2
    lappend xsub $xg
}

# ============================================================================
# Straps
# ============================================================================

# well ties
stack $xt(a1) $y(vs) m1 m3
stack $xt(a2) $y(vs) m1 m3
stack $xt(b) $y(vr) m1 m3
stack $xt(l1) $y(l,vdd) m1 m3
stack $xt(l2) $y(l,vdd) m1 m3

# follower row
strap a1 vss $y(vss) [lindex $xsub 0]
strap b  vss $y(vss) $xsub
strap a2 vss $y(vss) [lindex $xsub 1]
strap a1 vs  $y(vs)  $xt(a1)
strap a2 vs  $y(vs)  $xt(a2)
strap b  vr  $y(vr)  $xt(b)

# inr below the row, out of the bottom edge under the first B unit
set xinr [lindex $gates(b,inr) 0 0]
gatestrap b inr $y(inr)
vwire m3 $xinr $yedge $y(inr)

# ins above the row, past the second A well and down to the bottom edge. It
# crosses the B well on metal5 over a vss plate of metal3, which screens the
# poly of the inr gates from the crossing.
set xins [expr {$right + 1.0}]
set xa1 [lindex $gates(a1,ins) 0 0]
set xa2 [lindex $gates(a2,ins) 0 0]
gatestrap a1 ins $y(ins) [expr {$xa1 + 2.0}]
gatestrap a2 ins $y(ins) [list [expr {$xa2 - 2.0}] $xins]
stack [expr {$xa1 + 2.0}] $y(ins) m3 m5
stack [expr {$xa2 - 2.0}] $y(ins) m3 m5
hwire m5 $y(ins) [expr {$xa1 + 2.0}] [expr {$xa2 - 2.0}]
vwire m3 $xins $yedge $y(ins)
rect m3 [expr {[lindex $xsub 0] - 0.2}] [expr {$y(vr) + 0.85}] \
        [expr {[lindex $xsub 1] + 0.2}] [expr {$ftop + 1.5}]

# Outputs rise on metal4 to the load row: vs from the centre of each A unit,
# vr from the B tie. The vr riser ends below the load vs strap.
foreach {xr ylow yhigh} [list $xa1 $y(vs) $y(l,vs) $xa2 $y(vs) $y(l,vs) $xt(b) $y(vr) $y(l,vr)] {
    via $xr $ylow m3
    vwire m4 $xr $ylow $yhigh
    via $xr $yhigh m3
}

# load row
strap l vr  $y(l,vr)  $xt(b)
strap l vs  $y(l,vs)  [list $xa1 $xa2]
strap l vdd $y(l,vdd) [list $xt(l1) $xt(l2)]
gatestrap l vbp $y(vbp)

# ============================================================================
# Ports
# ============================================================================

pin inr m3 $xinr [expr {$yedge + 0.2}]
pin ins m3 $xins [expr {$yedge + 0.2}]
pin vr  m3 $xt(b) $y(l,vr)
pin vs  m3 [expr {$xa2 - 1.0}] $y(l,vs)
pin vbp m3 [expr {$xt(b) + 1.0}] $y(vbp)
pin vdd m3 [expr {$xt(l2) - 1.0}] $y(l,vdd)
pin vss m3 [expr {[lindex $xsub 0] + 1.0}] $y(vss)

# ============================================================================
# Output
# ============================================================================

write_cell buf
quit -noprompt
