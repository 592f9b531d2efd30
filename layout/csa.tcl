# ----------------------------------------------------------------------------
# csa.tcl  Charge amplifier core layout
# ----------------------------------------------------------------------------

# ============================================================================
# Device sizes, held to the schematics by LVS
# ============================================================================

# Matched devices are split into two units each (ABBA) of ng/2 fingers. The
# tail and the PMOS cascodes are one unit each, so the drawn finger width is
# W/ng as in the schematic. The load capacitor is W by L.
#                    W      L     ng   units
set size(pair)     {300    1.0   24   2}
set size(tail)     {165    4.0   11   1}
set size(source)   {114    2.0   12   2}
set size(pcascode) {30     0.5   4    1}
set size(ncascode) {90     1.0   6    2}
set size(sink)     {90     1.25  6    2}
set size(load)     {82     68}
set size(load2)    {30     30}

# vbpc generator: sink on vbn and rhigh resistor from vref
#                    W      L     fingers
set size(vbsink)   {1.6    4.0   1}
set size(vbres)    {0.5    31}

# Reset switch, bank switches and clock drivers: one unit each. Bank 1
# (B1) and bank 2 (B2) switches are PMOS, with their NMOS halves named n.
#                    W      L     fingers
set size(rst)      {20     0.5   2}
set size(rstdum)   {10     0.5   1}
set size(series2)  {6      0.5   1}
set size(series2n) {2      0.6   1}
set size(park2)    {4      0.5   1}
set size(park2n)   {2      0.6   1}
set size(series1)  {3      0.5   1}
set size(series1n) {1      0.6   1}
set size(park1)    {2      0.5   1}
set size(park1n)   {1      0.6   1}
set size(drvn)     {1      0.6   1}
set size(drvp)     {2      0.5   1}
set size(norn)     {1      0.6   1}
set size(norp)     {4      0.5   1}
set size(unitcap)  {11.49  11.49}
set size(hgcap)    {11.33  11.33}
set size(b1cap)    {11.37  11.37}

source layout/draw.tcl

proc mos {name} {
    global size
    lassign $size($name) w l ng units
    return [list [expr {double($w) / $ng}] $l [expr {$ng / $units}]]
}

proc single {name} {
    global size
    lassign $size($name) w l nf
    return [list [expr {double($w) / $nf}] $l $nf]
}

load csa_build
snap internal

# ============================================================================
# OTA rows
# ============================================================================

# Rows from the bottom: sinks, NMOS cascodes with the tail and the vbpc sink,
# PMOS sources and cascodes, input pair. The pair sits at the top so that its
# summing-node gates face the switches and the feedback bank, two rows away
# from out. The tail has its gate bar on top, clear of the vbnc strap below
# the row. The folding nodes take the inner stripes of the pair and the
# PMOS sources, the smaller junction, because the fold pole sets the reset
# loop's phase margin.
set ys 10.0
set yc 28.5
set yp 44.0
set yi 60.5

lassign [mos sink] w l nf
set xend(s) [row s 0.3 $ys 0.6 [list \
    [list sg13_hv_nmos $w $l 1 vss vss dummy] \
    [list sg13_hv_nmos $w $l $nf sink1 vss mirror] \
    [list sg13_hv_nmos $w $l $nf sink2 vss mirror] \
    [list sg13_hv_nmos $w $l $nf sink2 vss mirror] \
    [list sg13_hv_nmos $w $l $nf sink1 vss mirror] \
    [list sg13_hv_nmos $w $l 1 vss vss dummy]]]
set ws $w

lassign [mos ncascode] w l nf
lassign [mos tail] wt lt nft
set xend(c) [row c 0.3 $yc 0.6 [list \
    [list sg13_hv_nmos $w $l 1 vss vss dummy] \
    [list sg13_hv_nmos $w $l $nf mirror sink1 vbnc] \
    [list sg13_hv_nmos $w $l $nf out sink2 vbnc] \
    [list sg13_hv_nmos $w $l $nf out sink2 vbnc] \
    [list sg13_hv_nmos $w $l $nf mirror sink1 vbnc] \
    [list sg13_hv_nmos $w $l 1 vss vss dummy] \
    [list sg13_hv_nmos $wt $lt $nft tail vss vbn top] \
    [list sg13_hv_nmos $wt $lt 1 vss vss dummy] \
    [concat sg13_hv_nmos [single vbsink] vbpc vss vbn top]]]
set wc [expr {max($w, $wt)}]

# The sources sit in the n-well on vdd. Each cascode has an n-well of its
# own on its source, the folding node, so that the folding nodes carry no
# body effect from vdd. Their drains take the inner stripes, which keeps the
# drain junction between the folding node and out or mirror small.
lassign [mos source] w l nf
lassign [mos pcascode] w2 l2 nf2
set wellgap 3.6
set x [row p 0.3 $yp 0.6 [list \
    [list sg13_hv_pmos $w $l 1 vdd vdd dummy] \
    [list sg13_hv_pmos $w $l $nf vdd fold1 vbp] \
    [list sg13_hv_pmos $w $l $nf vdd fold2 vbp] \
    [list sg13_hv_pmos $w $l $nf vdd fold2 vbp] \
    [list sg13_hv_pmos $w $l $nf vdd fold1 vbp] \
    [list sg13_hv_pmos $w $l 1 vdd vdd dummy]]]
set xwell(vdd) [list 0.3 [expr {$x - 0.6}]]
foreach {net drain} {fold1 mirror fold2 out} {
    set x0 [expr {$x - 0.6 + $wellgap}]
    set x [row p $x0 $yp 0.6 [list [list sg13_hv_pmos $w2 $l2 $nf2 $net $drain vbpc]]]
    set xwell($net) [list $x0 [expr {$x - 0.6}]]
}
set xend(p) [expr {$x - 0.6}]
set wp [expr {max($w, $w2)}]

lassign [mos pair] w l nf
set xend(i) [row i 0.3 $yi 0.6 [list \
    [list sg13_hv_nmos $w $l 1 vss vss dummy] \
    [list sg13_hv_nmos $w $l $nf tail fold1 vref] \
    [list sg13_hv_nmos $w $l $nf tail fold2 in] \
    [list sg13_hv_nmos $w $l $nf tail fold2 in] \
    [list sg13_hv_nmos $w $l $nf tail fold1 vref] \
    [list sg13_hv_nmos $w $l 1 vss vss dummy]]]
set wi $w

set right [expr {max($xend(s), $xend(c), $xend(p), $xend(i)) + 0.5}]
set xres [expr {$right + 2.0}]
set xvrefres [expr {$xres + 1.2}]

# ============================================================================
# Reset switch and bank switches
# ============================================================================

# One row left of the pair: the NMOS halves, then the PMOS devices in an
# n-well on vref. Every in stripe rises to the in strap above the row and
# every fb, inner1 and inner2 stripe drops to its strap below it. Gate bars
# sit below the row only, so that in has no clock and no feedback-side
# strap beside it. Facing stripes of neighbours are on one net. The parks
# and the inner2 stripe of B2's NMOS series switch come first, so that fb,
# inner1 and inner2 rise to the bank left of where the in strap starts.
# Where a switch joins in to the feedback side, both its terminals are bare
# metal1, which cuts the coupling across its channel by about half.

# in runs down one column, which also places the high-gain unit above it.
# The drivers' vss and vdd risers stand left of it, vss nearer.
set xin -2.6
set xvss [expr {$xin - 1.4}]
set xvdd [expr {$xin - 2.9}]
# The bank's pitch is a unit, its bottom plate's 0.6 um margin each side and
# the 0.6 um that metal5 needs beside a line over 10 um wide (M5.f): every
# bottom plate is 12.7 um wide.
set pitch [expr {[lindex $size(unitcap) 0] + 2 * 0.6 + 0.6}]
set xa [expr {$xin - 2 * $pitch}]
set half [expr {[lindex $size(unitcap) 0] / 2.0}]
set xsw [expr {$xa - 2.5}]
set yw 62.3

lassign [single park1n] w1 l1 n1
lassign [single park2n] w2 l2 n2
lassign [single series2n] w3 l3 n3
lassign [single series1n] w4 l4 n4
set x [row w [expr {$xsw + 1.6}] $yw 0.6 [list \
    [list sg13_hv_nmos $w1 $l1 $n1 inner1 fb sel1b bottom] \
    [list sg13_hv_nmos $w2 $l2 $n2 fb inner2 selb bottom] \
    [list sg13_hv_nmos $w3 $l3 $n3 inner2 in sel bottom both] \
    [list sg13_hv_nmos $w4 $l4 $n4 in inner1 sel1 bottom both]]]
set wellleft [expr {$x - 0.6 + 1.5}]

lassign [single park2] w1 l1 n1
lassign [single series2] w2 l2 n2
lassign [single rst] w3 l3 n3
lassign [single rstdum] w4 l4 n4
lassign [single series1] w5 l5 n5
lassign [single park1] w6 l6 n6
set x [row w [expr {$wellleft + 1.0}] $yw 0.6 [list \
    [list sg13_hv_pmos $w1 $l1 $n1 fb inner2 sel bottom] \
    [list sg13_hv_pmos $w2 $l2 $n2 inner2 in selb bottom both] \
    [list sg13_hv_pmos $w3 $l3 $n3 in fb rstb bottom both] \
    [list sg13_hv_pmos $w4 $l4 $n4 in in rstd bottom] \
    [list sg13_hv_pmos $w5 $l5 $n5 in inner1 sel1b bottom both] \
    [list sg13_hv_pmos $w6 $l6 $n6 inner1 fb sel1 bottom]]]
set xvref [expr {$x - 0.6 + 1.4}]
set wellright [expr {$xvref + 1.0}]
if {$wellright > -4.3} { error "switch row reaches the pair's tap: n-well edge at $wellright" }

rect nwell $wellleft [expr {$yw - 5.8}] $wellright [expr {$yw + 5.8}]
ntap [expr {$xvref - 0.3}] [expr {$yw - 4.5}] [expr {$xvref + 0.3}] [expr {$yw + 4.5}]
ptap $xsw [expr {$yw - 4.5}] [expr {$xsw + 0.6}] [expr {$yw + 4.5}]

# Straps of the row, 2 um apart with inner2 between the other two, so that
# each coupling among them lands in one range only. A vss track separates
# the feedback side from the clocks, and the vref strap of the pair stops at
# the n-well tie, right of every clock strap.
set y(in)     [expr {$yi + $wi / 2.0 + 0.95}]
set y(inner1) [expr {$yw - 6.0}]
set y(inner2) [expr {$yw - 8.0}]
set y(fb)     [expr {$yw - 10.0}]
set y(shield) [expr {$yw - 12.0}]
set y(rstb)   [expr {$yw - 13.0}]
set y(rstd)   [expr {$yw - 14.0}]
set y(sel)    [expr {$yw - 15.0}]
set y(selb)   [expr {$yw - 16.0}]
set y(sel1)   [expr {$yw - 17.0}]
set y(sel1b)  [expr {$yw - 18.0}]

# ----------------------------------------------------------------------------
# Taps and wells
# ----------------------------------------------------------------------------

ptap 0.0 0.0 $right 0.6
ptap 0.0 18.7 $right 19.3
ptap -2.8 52.0 $right 52.6
ptap -2.8 52.0 -2.2 66.0
foreach net {vdd fold1 fold2} {
    lassign $xwell($net) x0 x1
    rect nwell [expr {$x0 - 0.8}] 37.5 [expr {$x1 + 0.8}] 51.0
    ntap [expr {$x0 + 0.2}] 49.7 [expr {$x1 - 0.2}] 50.3
}

# ----------------------------------------------------------------------------
# Straps inside the rows and on the gates
# ----------------------------------------------------------------------------

# Metal4 columns joining the rows
set col(vss)    1.0
set col(mirror) 3.0
set col(sink1)  5.0
set col(sink2)  7.0
set col(fold1)  9.0
set col(fold2)  11.0
set col(out)    13.0
set col(vdd)    15.0
set col(tail)   17.0

set y(s,sink1)  [expr {$ys + 4.0}]
set y(s,sink2)  [expr {$ys + 1.0}]
set y(s,vss)    [expr {$ys - 3.0}]
set y(s,gate)   [expr {$ys - $ws / 2.0 - 0.95}]
strap s sink1 $y(s,sink1) $col(sink1)
strap s sink2 $y(s,sink2) $col(sink2)
strap s vss $y(s,vss) $col(vss)
gatestrap s mirror $y(s,gate) $col(mirror)

set y(c,vss)    [expr {$yc + 6.5}]
set y(c,mirror) [expr {$yc + 4.5}]
set y(c,out)    [expr {$yc + 1.5}]
set y(c,sink1)  [expr {$yc - 1.5}]
set y(c,sink2)  [expr {$yc - 4.5}]
set y(c,tail)   $yc
set y(c,gate)   [expr {$yc - $wc / 2.0 - 0.95}]
set y(c,vbn)    [expr {$yc + $wc / 2.0 + 0.95}]
strap c vss $y(c,vss) $col(vss)
strap c mirror $y(c,mirror) $col(mirror)
strap c out $y(c,out) $col(out)
strap c sink1 $y(c,sink1) $col(sink1)
strap c sink2 $y(c,sink2) $col(sink2)
strap c tail $y(c,tail) $col(tail)
gatestrap c vbnc $y(c,gate) [expr {$right + 1.0}]
gatestrap c vbn $y(c,vbn) [expr {$right + 1.0}]

set y(p,vdd)    [expr {$yp + 3.8}]
set y(p,mirror) [expr {$yp + 2.6}]
set y(p,fold2)  [expr {$yp + 1.0}]
set y(p,fold1)  [expr {$yp - 1.0}]
set y(p,out)    [expr {$yp - 2.6}]
set y(p,gate)   [expr {$yp - $wp / 2.0 - 0.95}]
strap p vdd $y(p,vdd) [list [expr {$xin + 2.0}] $col(vdd)]
strap p mirror $y(p,mirror) $col(mirror)
strap p fold2 $y(p,fold2) $col(fold2)
strap p fold1 $y(p,fold1) $col(fold1)
strap p out $y(p,out) $col(out)
gatestrap p vbp $y(p,gate) 0.0
gatestrap p vbpc $y(p,gate) $xres
strap c vbpc $y(p,gate)

# On the sink's short stripes the generator's metal2 stops 0.1 um below the
# stripe top, where each extension starts, so the two are joined.
foreach net {vbpc vss} {
    lassign [lindex $stripes(c,$net) end] xs0 bottom top
    rect m2 [expr {$xs0 - 0.1}] [expr {$top - 0.3}] [expr {$xs0 + 0.1}] $top
}

set y(i,fold2)  [expr {$yi + 3.0}]
set y(i,tail)   [expr {$yi + 0.0}]
set y(i,vss)    [expr {$yi - 1.5}]
set y(i,fold1)  [expr {$yi - 3.0}]
set y(i,gate)   [expr {$yi - $wi / 2.0 - 0.95}]
strap i fold2 $y(i,fold2) $col(fold2)
strap i tail $y(i,tail) $col(tail)
strap i vss $y(i,vss) $col(vss)
strap i fold1 $y(i,fold1) $col(fold1)
gatestrap i vref $y(i,gate) [list [expr {$xin + 2.0}] $xvrefres]
gatestrap i in $y(in) $xin

# ----------------------------------------------------------------------------
# Metal4 columns
# ----------------------------------------------------------------------------

foreach {net ylist} [list \
        mirror [list $y(s,gate) $y(c,mirror) $y(p,mirror)] \
        sink1  [list $y(s,sink1) $y(c,sink1)] \
        sink2  [list $y(s,sink2) $y(c,sink2)] \
        fold1  [list $y(p,fold1) $y(i,fold1)] \
        fold2  [list $y(p,fold2) $y(i,fold2)] \
        out    [list $y(c,out) $y(p,out)] \
        tail   [list $y(c,tail) $y(i,tail)] \
        vdd    [list $y(p,vdd) 50.0] \
        vss    [list 0.3 $y(s,vss) 19.0 $y(c,vss) 52.3 $y(i,vss)]] {
    vwire m4 $col($net) [tcl::mathfunc::min {*}$ylist] [tcl::mathfunc::max {*}$ylist] 0.5
    foreach yv $ylist { via $col($net) $yv m3 }
}
foreach yv {0.3 19.0 52.3} { stack $col(vss) $yv m1 m3 }
stack $col(vdd) 50.0 m1 m3

# Cascode well ties down to their folding-node straps
foreach net {fold1 fold2} {
    lassign $xwell($net) x0 x1
    set xt [expr {($x0 + $x1) / 2.0}]
    stack $xt 50.0 m1 m3
    via $xt 50.0 m3
    vwire m4 $xt $y(p,$net) 50.0 0.4
    via $xt $y(p,$net) m3
}

# ----------------------------------------------------------------------------
# vbpc resistor
# ----------------------------------------------------------------------------

# Upright right of the rows, its lower end on the vbpc strap and its upper
# end reached from the vref strap by a metal4 riser. The generator centres
# the resistor, with each end contact 0.24 um beyond its length.
lassign $size(vbres) rw rl
set p [sg13g2::rhigh_defaults]
foreach {k v} [list w $rw l $rl guard 0 bar 0 doports 0] { dict set p $k $v }
box 0 0 0 0
magic::gencell sg13g2::rhigh scratch {*}$p
set rescell [instance list celldef scratch]
select cell scratch
delete
set yterm [expr {$rl / 2.0 + 0.24}]
set yres [expr {$y(p,gate) + $yterm}]
getcell $rescell child 0 0 parent [ongrid $xres]um [ongrid $yres]um
via $xres $y(p,gate) m2
set ytop [expr {$yres + $yterm}]
via $xres $ytop m2
hwire m3 $ytop $xres $xvrefres
via $xvrefres $ytop m3
vwire m4 $xvrefres $y(i,gate) $ytop 0.4
via $xvrefres $y(i,gate) m3

# ============================================================================
# Switch row straps
# ============================================================================

# Feedback-side risers up to the bank, left of where the in strap starts
set xinl 1e9
foreach s $stripes(w,in) { set xinl [expr {min($xinl, [lindex $s 0])}] }
set xe(inner1) [expr {$xinl - 1.7}]
set xe(inner2) [expr {$xa - $half + 1.2}]
set xe(fb)     [expr {($xe(inner1) + $xe(inner2)) / 2.0}]

# The generator's metal2 starts 0.1 um above the stripe's lower end, so
# each extension down is carried 0.3 um into the stripe. A bare stripe meets
# its extension through one via at its end.
strap w in $y(in) $xin
foreach s $barestripes(w,in) {
    lassign $s xs0 bottom top
    rect m2 [expr {$xs0 - 0.1}] [expr {$top - 0.5}] [expr {$xs0 + 0.1}] $top
    pad via1 $xs0 [expr {$top - 0.35}] 0.1
}
foreach net {inner1 fb inner2} {
    strap w $net $y($net) $xe($net)
    foreach s $stripes(w,$net) {
        lassign $s xs0 bottom top
        rect m2 [expr {$xs0 - 0.1}] $bottom [expr {$xs0 + 0.1}] [expr {$bottom + 0.3}]
    }
    if {![info exists barestripes(w,$net)]} { continue }
    foreach s $barestripes(w,$net) {
        lassign $s xs0 bottom top
        rect m2 [expr {$xs0 - 0.1}] $bottom [expr {$xs0 + 0.1}] [expr {$bottom + 0.5}]
        pad via1 $xs0 [expr {$bottom + 0.35}] 0.1
    }
}

# n-well tie up from the vref strap of the pair
stack $xvref [expr {$yw - 4.0}] m1 m3
vwire m3 $xvref $y(i,gate) [expr {$yw - 4.0}]

# vss track, tied to the row's tap and to the pair's tap
set ytap [expr {$yw - 4.3}]
rect m1 [expr {$xsw + 0.1}] $y(shield) [expr {$xsw + 0.5}] $ytap
stack [expr {$xsw + 0.3}] $y(shield) m1 m3
hwire m3 $y(shield) [expr {$xsw + 0.3}] -2.5
vwire m3 -2.5 $y(shield) 52.3
stack -2.5 52.3 m1 m3

# vss under in where it passes the PMOS rows and the vref and vdd lines,
# which cross it on metal2
set yshield0 30.0
set yshield1 [expr {$y(in) - 1.6}]
rect m3 [expr {$xin - 0.9}] $yshield0 [expr {$xin + 1.3}] $yshield1
foreach {net yc x0} [list vref $y(i,gate) $xvref vdd $y(p,vdd) $xvdd] {
    hwire m3 $yc $x0 [expr {$xin - 1.7}]
    via [expr {$xin - 1.7}] $yc m2
    hwire m2 $yc [expr {$xin - 1.7}] [expr {$xin + 2.0}]
    via [expr {$xin + 2.0}] $yc m2
}

# ============================================================================
# Clock drivers and range decode
# ============================================================================

# One column a stage, NMOS below PMOS. The two NOR columns share nor1
# between their PMOS devices and each drives sel1b from its own NMOS. Pin
# inputs come first, so that their lines cross no other stage's input.
#             input output kind
set drivers {
    {rst   rstb  inv}
    {bin   selb  inv}
    {bin   sel1b nora}
    {bin2  sel1b norb}
    {rstb  rstd  inv}
    {selb  sel   inv}
    {sel1b sel1  inv}
}
set yg(rst)  [expr {$yw - 29.8}]
set yg(bin)  [expr {$yw - 28.8}]
set yg(bin2) [expr {$yw - 27.8}]
set ylink    [expr {$yw - 26.8}]
set ydn      [expr {$yw - 31.3}]
set ydp      [expr {$yw - 23.8}]
set y(dvss)  [expr {$ydn - 1.5}]
set y(dvdd)  [expr {$ydp + 3.1}]
set xpin     [expr {$xa - 5.8}]
set xd0      [expr {$xa - 3.0}]

lassign [single drvn] wn ln nn
lassign [single drvp] wpd lpd npd
lassign [single norn] wnn lnn nnn
lassign [single norp] wnp lnp nnp
set pn [expr {($ln + 0.38) / 2.0}]
set pp [expr {($lpd + 0.38) / 2.0}]
set k 0
foreach d $drivers {
    lassign $d input output kind
    set xk [expr {$xd0 + 3.0 * $k}]
    lappend xdrv $xk
    switch $kind {
        inv {
            set nmos [list sg13_hv_nmos $wn $ln $nn $output vss $input]
            set pmos [list sg13_hv_pmos $wpd $lpd $npd $output vdd $input]
        }
        nora {
            set nmos [list sg13_hv_nmos $wnn $lnn $nnn sel1b vss $input]
            set pmos [list sg13_hv_pmos $wnp $lnp $nnp vdd nor1 $input]
        }
        norb {
            set nmos [list sg13_hv_nmos $wnn $lnn $nnn vss sel1b $input]
            set pmos [list sg13_hv_pmos $wnp $lnp $nnp nor1 sel1b $input]
        }
    }
    row dn [expr {$xk - [lindex $nmos 3] * ([lindex $nmos 2] + 0.38) / 2.0 - 0.15}] $ydn 0 [list $nmos]
    row dp [expr {$xk - [lindex $pmos 3] * ([lindex $pmos 2] + 0.38) / 2.0 - 0.15}] $ydp 0 [list $pmos]
    set wdn($k) [lindex $nmos 1]
    set wdp($k) [lindex $pmos 1]
    incr k
}
set xd1 [lindex $xdrv end]
rect nwell [expr {$xd0 - 2.0}] [expr {$ydp - 3.5}] [expr {$xd1 + 2.0}] [expr {$y(dvdd) + 2.2}]
ntap [expr {$xd0 - 1.0}] [expr {$y(dvdd) + 0.9}] [expr {$xd1 + 1.0}] [expr {$y(dvdd) + 1.5}]
ptap [expr {$xd0 - 1.5}] [expr {$ydn - 3.3}] [expr {$xd1 + 1.5}] [expr {$ydn - 2.7}]

# Supplies: vss up to the row's vss track, vdd up to its line under in
strap dn vss $y(dvss) [list [expr {$xd0 - 1.0}] $xvss]
stack [expr {$xd0 - 1.0}] [expr {$ydn - 3.0}] m1 m3
vwire m3 [expr {$xd0 - 1.0}] [expr {$ydn - 3.0}] $y(dvss)
via $xvss $y(dvss) m3
via $xvss $y(shield) m3
vwire m4 $xvss $y(dvss) $y(shield) 0.4
strap dp vdd $y(dvdd) [list [expr {$xd0 - 0.6}] $xvdd]
stack [expr {$xd0 - 0.6}] [expr {$y(dvdd) + 1.2}] m1 m3
vwire m3 [expr {$xd0 - 0.6}] [expr {$y(dvdd) + 1.2}] $y(dvdd)
via $xvdd $y(dvdd) m3
via $xvdd $y(p,vdd) m3
vwire m4 $xvdd $y(dvdd) $y(p,vdd) 0.4

# nor1 between the PMOS devices of the NOR
set xa2 [lindex $xdrv 2]
set xa3 [lindex $xdrv 3]
hwire m2 $ydp [expr {$xa2 + $pp}] [expr {$xa3 - $pp}] 0.4

set k 0
foreach d $drivers {
    lassign $d input output kind
    set xk [lindex $xdrv $k]
    set hp [expr {$wdp($k) / 2.0}]

    # gates joined
    rect m1 [expr {$xk - 0.15}] [expr {$ydn + $wdn($k) / 2.0 + 0.22}] \
            [expr {$xk + 0.15}] [expr {$ydp - $hp - 0.22}]

    # drains joined on the left stripes, or for the second NOR column on the
    # right ones, and raised on metal4 to the clock strap
    set yo [expr {$ydp + $hp + 0.3}]
    switch $kind {
        inv  { set xo [expr {$xk - $pp}]; set ytop $yo }
        nora { set xo [expr {$xk - $pp}]; set ytop $ylink }
        norb { set xo [expr {$xk + $pp}]; set ytop $yo }
    }
    rect m2 [expr {$xo - 0.2}] [expr {$ydn - $wdn($k) / 2.0 + 0.03}] [expr {$xo + 0.2}] [expr {$ytop + 0.2}]
    stack $xo $ytop m2 m4
    vwire m4 $xo $ytop $y($output) 0.4
    via $xo $y($output) m3
    lappend clockx($output) $xo

    # input stub, on the left where the drain rises on the right
    set xs [expr {$kind eq "norb" ? $xk - 1.0 : $xk + 1.0}]
    if {$input in {rst bin bin2}} {
        set yk $yg($input)
        lappend pinx($input) $xs
    } else {
        set yk $yg(rst)
        via $xs $yk m3
        vwire m4 $xs $yk $y($input) 0.4
        via $xs $y($input) m3
        lappend clockx($input) $xs
    }
    hwire m1 $yk $xk $xs
    stack $xs $yk m1 m3
    incr k
}

# Input lines from the pins at the left edge
foreach net {rst bin bin2} {
    set ends [list [expr {$xpin + 0.6}]]
    if {[info exists pinx($net)]} { lappend ends {*}$pinx($net) }
    hwire m3 $yg($net) $xpin [tcl::mathfunc::max {*}$ends]
}

foreach net {rstb rstd sel selb sel1 sel1b} {
    gatestrap w $net $y($net) $clockx($net)
}

# ============================================================================
# Feedback bank
# ============================================================================

# 4 x 4 units on a pitch of one unit and 1.8 um. The 2 x 2 core sits on a fb
# plate of metal5, with B1 at (1,1), the high-gain unit at (2,1) and the two
# B2 units above them. The ring of dummies has both plates on vss, so that
# its edges add no feedback capacitance. The high-gain unit is drawn smaller
# on the same centre, so that with the wiring left between in and the
# feedback side its feedback is 0.2 pF, and B1 a little smaller, for the
# inner1 wiring that only the middle range carries. It leaves straight down into the in
# column, while B1 and B2 leave over the left dummy column and fb runs under
# it, so that no feedback-side exit crosses the high-gain unit or in.
lassign $size(unitcap) cw cl
set ya 78.5
foreach {name dims} [list unit $size(unitcap) hg $size(hgcap) b1 $size(b1cap)] {
    set p [sg13g2::cap_cmim_defaults]
    foreach {k v} [list w [lindex $dims 0] l [lindex $dims 1] doports 0] { dict set p $k $v }
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim scratch {*}$p
    set capcell($name) [instance list celldef scratch]
    select cell scratch
    delete
}
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 4} {incr c} {
        set cx($c) [expr {$xa + $c * $pitch}]
        set cy($r) [expr {$ya + $r * $pitch}]
        set cell $capcell(unit)
        if {$r == 1 && $c == 1} { set cell $capcell(b1) }
        if {$r == 1 && $c == 2} { set cell $capcell(hg) }
        getcell $cell child 0 0 parent [ongrid $cx($c)]um [ongrid $cy($r)]um
    }
}
if {$xe(inner1) - $xe(inner2) < 6.0 || $xe(inner1) + 1.0 > $cx(0) + $half - 0.2} {
    error "bank exits at $xe(inner2) and $xe(inner1) leave the dummy column at $cx(0)"
}
set top [expr {$cy(3) + $half + 0.6}]
rect m5 [expr {$cx(1) - $half - 0.6}] [expr {$cy(1) - $half - 0.6}] \
        [expr {$cx(2) + $half + 0.6}] [expr {$cy(2) + $half + 0.6}]

# dummy ring joined on metal5 and TopMetal1, plates tied at its top right
set ring {{0 0} {1 0} {2 0} {3 0} {3 1} {3 2} {3 3} {2 3} {1 3} {0 3} {0 2} {0 1} {0 0}}
for {set i 0} {$i < 12} {incr i} {
    lassign [lindex $ring $i] c1 r1
    lassign [lindex $ring [expr {$i + 1}]] c2 r2
    foreach layer {m5 m6} {
        rect $layer [expr {min($cx($c1), $cx($c2)) - 2.0}] [expr {min($cy($r1), $cy($r2)) - 2.0}] \
                    [expr {max($cx($c1), $cx($c2)) + 2.0}] [expr {max($cy($r1), $cy($r2)) + 2.0}]
    }
}
rect m5 $cx(3) [expr {$cy(3) - 1.0}] [expr {$cx(3) + $half + 3.0}] [expr {$cy(3) + 1.0}]
rect m6 $cx(3) [expr {$cy(3) - 0.82}] [expr {$cx(3) + $half + 2.8}] [expr {$cy(3) + 0.82}]
pad via5 [expr {$cx(3) + $half + 1.9}] $cy(3) 0.31

# top plates on TopMetal2
foreach {c r} {1 1 2 1 1 2 2 2} {
    pad m7 $cx($c) $cy($r) 1.0
    pad via6 $cx($c) $cy($r) 0.95
}
set yexit [expr {$cy(0) - $half - 2.6}]
rect m7 [expr {$xe(inner2) - 1.0}] [expr {$cy(2) - 1.0}] [expr {$cx(2) + 1.0}] [expr {$cy(2) + 1.0}]
rect m7 [expr {$xe(inner2) - 1.0}] [expr {$yexit - 1.0}] [expr {$xe(inner2) + 1.0}] $cy(2)
rect m7 [expr {$xe(inner1) - 1.0}] [expr {$cy(1) - 1.0}] [expr {$cx(1) + 1.0}] [expr {$cy(1) + 1.0}]
rect m7 [expr {$xe(inner1) - 1.0}] [expr {$yexit - 1.0}] [expr {$xe(inner1) + 1.0}] $cy(1)
rect m7 [expr {$xin - 1.0}] [expr {$yexit - 1.0}] [expr {$xin + 1.0}] $cy(1)

# exits below the bank, down to metal4
foreach net {inner1 inner2} {
    pad m7 $xe($net) $yexit 1.0
    mimexit $xe($net) $yexit
    vwire m4 $xe($net) $yexit $y($net) 0.4
    via $xe($net) $y($net) m3
}
pad m7 $xin $yexit 1.0
mimexit $xin $yexit

# in runs on from the high-gain exit down to the bottom edge, between the
# drivers' vss riser and the OTA's vss column
set bottom -0.27
vwire m4 $xin $bottom $yexit 0.4
via $xin $y(in) m3

# fb from the plate's lower left corner under the dummies to its strap, and
# from its upper edge to the top edge, where the channel joins it to out
set yfb [expr {$cy(1) - $half - 0.3}]
via [expr {$cx(1) - $half - 0.3}] $yfb m4
hwire m4 $yfb $xe(fb) [expr {$cx(1) - $half - 0.3}] 0.4
vwire m4 $xe(fb) $y(fb) $yfb 0.4
via $xe(fb) $y(fb) m3
set xfbtop [expr {$cx(2) + 3.0}]
via $xfbtop [expr {$cy(2) + $half + 0.3}] m4
vwire m4 $xfbtop [expr {$cy(2) + $half + 0.3}] [expr {$top - 0.2}] 0.4

# ring to the vss column
set yring [expr {$cy(0) - $half - 0.3}]
via $col(vss) $yring m4
vwire m4 $col(vss) $y(i,vss) $yring 0.5

# ============================================================================
# Load capacitor
# ============================================================================

# The first capacitor lies over the OTA rows, 5.5 um right of in, with its
# metal5 bottom plate on vss shielding the rows from out.
lassign $size(load) lw ll
set load [capcell $lw $ll]
set xl [expr {$xin + 5.5 + $lw / 2.0}]
set yl [expr {$ll / 2.0 + 0.6}]
getcell $load child 0 0 parent [ongrid $xl]um [ongrid $yl]um

# top plate (out) through a TopMetal1 tab to an island of metal5 right of it
set xo [expr {max($xl + $lw / 2.0 + 0.6, $right + 1.0) + 1.5}]
rect m6 [expr {$xl + $lw / 2.0 - 1.0}] [expr {$y(c,out) - 0.82}] [expr {$xo + 0.82}] [expr {$y(c,out) + 0.82}]
pad via5 $xo $y(c,out) 0.31
pad m5 $xo $y(c,out) 0.5
stack $xo $y(c,out) m3 m5
hwire m3 $y(c,out) $col(out) $xo

# bottom plate (vss) down to the sink row's vss strap
set xv [expr {$xl - $lw / 2.0 + 2.0}]
stack $xv $y(s,vss) m3 m5

# The second capacitor stands right of the feedback bank, joined to the
# first by its top plate on TopMetal1 and its bottom plate on metal5. Its
# top plate runs up to the top edge, where the CDS stage takes out.
lassign $size(load2) lw2 ll2
set xl2 [expr {$cx(3) + $half + 3.3 + $lw2 / 2.0}]
set yl2 [expr {$ll + 3.4 + $ll2 / 2.0}]
getcell [capcell $lw2 $ll2] child 0 0 parent [ongrid $xl2]um [ongrid $yl2]um
set xout [expr {$xl2 - $lw2 / 2.0 + 4.0}]
rect m6 [expr {$xout - 2.0}] [expr {$ll - 1.0}] [expr {$xout + 2.0}] [expr {$yl2 - $ll2 / 2.0 + 1.0}]
rect m6 [expr {$xout - 1.0}] [expr {$yl2 + $ll2 / 2.0 - 1.0}] [expr {$xout + 1.0}] $top
set xj [expr {$xl2 + $lw2 / 2.0 - 4.0}]
rect m5 [expr {$xj - 2.0}] [expr {$ll}] [expr {$xj + 2.0}] [expr {$yl2 - $ll2 / 2.0}]

# ============================================================================
# Ports
# ============================================================================

pin in     m4 $xin [expr {$bottom + 0.2}]
pin out    m6 $xout [expr {$top - 0.5}]
pin fb     m4 $xfbtop [expr {$top - 0.4}]
pin vref   m3 $xvref $y(i,gate)
pin vbn    m3 [expr {$right + 1.0}] $y(c,vbn)
pin vbnc   m3 [expr {$right + 1.0}] $y(c,gate)
pin vbp    m3 0.0 $y(p,gate)
pin vdd    m4 $col(vdd) [expr {$y(p,vdd) + 0.8}]
pin vss    m4 $col(vss) 10.0
foreach net {rst bin bin2} {
    pin $net m3 [expr {$xpin + 0.2}] $yg($net)
}

# ============================================================================
# Output
# ============================================================================

write_cell csa
quit -noprompt
