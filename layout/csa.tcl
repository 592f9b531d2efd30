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

# Reset switch, feedback bank and clock drivers: one unit each
#                    W      L     fingers
set size(rst)      {20     0.5   2}
set size(rstdum)   {10     0.5   1}
set size(binp)     {6      0.5   1}
set size(binn)     {2      0.6   1}
set size(parkp)    {4      0.5   1}
set size(parkn)    {2      0.6   1}
set size(drvn)     {1      0.6   1}
set size(drvp)     {2      0.5   1}
set size(unitcap)  {11.49  11.49}
set size(hgcap)    {11.14  11.14}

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
strap p vdd $y(p,vdd) [list -1.0 $col(vdd)]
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
set y(in)       [expr {$yi + $wi / 2.0 + 0.95}]
strap i fold2 $y(i,fold2) $col(fold2)
strap i tail $y(i,tail) $col(tail)
strap i vss $y(i,vss) $col(vss)
strap i fold1 $y(i,fold1) $col(fold1)
gatestrap i vref $y(i,gate) [list -23.0 $xvrefres]
gatestrap i in $y(in) -8.0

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
# Reset switch and feedback bank switches
# ============================================================================

# PMOS devices in an n-well on vref, the bank's NMOS halves beside them.
# Drains and sources rise to fb, inner and in above the row. Gates drop to
# the clock straps below, so clocks and the summing node leave on opposite
# sides. Every gate bar is drawn below the row only, because a bar above
# would put rstb and selb, which sit at vdd while the amplifier integrates,
# beside the risers of in.
set yw 60.0
lassign [single parkp] w1 l1 n1
lassign [single binp] w2 l2 n2
lassign [single rstdum] w3 l3 n3
lassign [single rst] w4 l4 n4
set xsw -21.6
set xw [row w $xsw $yw 0.8 [list \
    [list sg13_hv_pmos $w1 $l1 $n1 fb inner sel bottom] \
    [list sg13_hv_pmos $w2 $l2 $n2 in inner selb bottom] \
    [list sg13_hv_pmos $w3 $l3 $n3 in in rstd bottom] \
    [list sg13_hv_pmos $w4 $l4 $n4 fb in rstb bottom]]]
set wellright [expr {$xw + 0.2}]
lassign [single binn] w3 l3 n3
lassign [single parkn] w4 l4 n4
row w [expr {$wellright + 1.5}] $yw 0.8 [list \
    [list sg13_hv_nmos $w3 $l3 $n3 in inner sel bottom] \
    [list sg13_hv_nmos $w4 $l4 $n4 fb inner selb bottom]]

set xvref [expr {$xsw - 1.4}]
rect nwell [expr {$xsw - 2.4}] 54.2 $wellright 65.8
ntap [expr {$xvref - 0.3}] 55.5 [expr {$xvref + 0.3}] 64.5
stack $xvref 56.0 m1 m3
vwire m3 $xvref $y(i,gate) 56.0

set y(fb)     [expr {$y(in) - 2.0}]
set y(inner)  [expr {$y(in) - 1.0}]
set y(rstb)   [expr {$y(i,gate) - 1.0}]
set y(rstd)   [expr {$y(i,gate) - 2.0}]
set y(sel)    [expr {$y(i,gate) - 3.0}]
set y(selb)   [expr {$y(i,gate) - 4.0}]
strap w fb $y(fb) -20.0
strap w inner $y(inner) -8.0
strap w in $y(in) -8.0

# ============================================================================
# Clock drivers
# ============================================================================

# rst -> rstb -> rstd and bin -> selb -> sel, NMOS below PMOS in each column
set ydn 24.0
set ydp 31.0
lassign [single drvn] wn ln nn
lassign [single drvp] wpd lpd npd
set drivers {{rst rstb} {rstb rstd} {bin selb} {selb sel}}
set xd -19.0
foreach d $drivers {
    lappend xdrv $xd
    set xd [expr {$xd + 3.0}]
}
set k 0
foreach d $drivers {
    lassign $d input output
    set xk [lindex $xdrv $k]
    row dn [expr {$xk - $nn * ($ln + 0.38) / 2.0 - 0.15}] $ydn 0 [list [list sg13_hv_nmos $wn $ln $nn $output vss $input]]
    row dp [expr {$xk - $npd * ($lpd + 0.38) / 2.0 - 0.15}] $ydp 0 [list [list sg13_hv_pmos $wpd $lpd $npd $output vdd $input]]
    incr k
}
rect nwell -21.0 29.0 -8.0 35.5
ntap -20.0 34.2 -9.0 34.8
ptap -20.5 20.7 -8.5 21.3

set y(dvss) 22.3
set y(dvdd) 33.3
strap dn vss $y(dvss) $col(vss)
via $col(vss) $y(dvss) m3
stack -20.0 21.0 m1 m3
vwire m3 -20.0 21.0 $y(dvss)
strap dp vdd $y(dvdd) [list -19.6 -1.0]
stack -19.6 34.5 m1 m3
vwire m3 -19.6 34.5 $y(dvdd)
vwire m4 -1.0 $y(dvdd) $y(p,vdd) 0.5
via -1.0 $y(dvdd) m3
via -1.0 $y(p,vdd) m3

set k 0
foreach d $drivers {
    lassign $d input output
    set xk [lindex $xdrv $k]
    set pn [expr {($ln + 0.38) / 2.0}]
    set pp [expr {($lpd + 0.38) / 2.0}]

    # gates joined, output drains joined
    rect m1 [expr {$xk - 0.15}] [expr {$ydn + $wn / 2.0 + 0.22}] \
            [expr {$xk + 0.15}] [expr {$ydp - $wpd / 2.0 - 0.22}]
    set yo [expr {$ydp + $wpd / 2.0 + 0.3}]
    rect m2 [expr {$xk - $pp - 0.2}] [expr {$ydn - $wn / 2.0 + 0.03}] \
            [expr {$xk - $pp + 0.2}] [expr {$yo + 0.2}]

    # output rises on metal4 to its clock strap
    stack [expr {$xk - $pp}] $yo m2 m4
    vwire m4 [expr {$xk - $pp}] $yo $y($output) 0.4
    via [expr {$xk - $pp}] $y($output) m3
    lappend clockx($output) [expr {$xk - $pp}]

    # input stub
    set yg [expr {26.0 + $k * 1.0}]
    hwire m1 $yg $xk [expr {$xk + 1.0}]
    stack [expr {$xk + 1.0}] $yg m1 m3
    if {$input in {rst bin}} {
        hwire m3 $yg -22.0 [expr {$xk + 1.0}]
        pin $input m3 -21.8 $yg
    } else {
        via [expr {$xk + 1.0}] $yg m3
        vwire m4 [expr {$xk + 1.0}] $yg $y($input) 0.4
        via [expr {$xk + 1.0}] $y($input) m3
        lappend clockx($input) [expr {$xk + 1.0}]
    }
    incr k
}

foreach net {rstb rstd sel selb} {
    gatestrap w $net $y($net) $clockx($net)
}

# ============================================================================
# Feedback bank
# ============================================================================

# 4 x 4 units. The high-gain unit and the three binning units form the
# 2 x 2 core on a fb plate of metal5. The ring of dummies has both plates
# on vss, so that its edges add no feedback capacitance. With one unit
# against three no exact common centroid exists on the grid, so the core is
# kept as compact as possible. The high-gain unit is drawn smaller on the
# same centre, so that with the 12 fF that the summing-node wiring adds
# to fb and inner its feedback is 0.2 pF.
lassign $size(unitcap) cw cl
set pitch [expr {$cw + 1.5}]
set xa -21.0
set ya 78.5
foreach {name dims} [list unit $size(unitcap) hg $size(hgcap)] {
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
        set cell [expr {$c == 2 && $r == 1 ? $capcell(hg) : $capcell(unit)}]
        getcell $cell child 0 0 parent [ongrid $cx($c)]um [ongrid $cy($r)]um
    }
}
set half [expr {$cw / 2.0}]
rect m5 [expr {$cx(1) - $half - 0.6}] [expr {$cy(1) - $half - 0.6}] \
        [expr {$cx(2) + $half + 0.6}] [expr {$cy(2) + $half + 0.6}]

# dummy ring joined on metal5 and TopMetal1, plates tied at its left side
set ring {{0 0} {1 0} {2 0} {3 0} {3 1} {3 2} {3 3} {2 3} {1 3} {0 3} {0 2} {0 1} {0 0}}
for {set i 0} {$i < 12} {incr i} {
    lassign [lindex $ring $i] c1 r1
    lassign [lindex $ring [expr {$i + 1}]] c2 r2
    foreach layer {m5 m6} {
        rect $layer [expr {min($cx($c1), $cx($c2)) - 2.0}] [expr {min($cy($r1), $cy($r2)) - 2.0}] \
                    [expr {max($cx($c1), $cx($c2)) + 2.0}] [expr {max($cy($r1), $cy($r2)) + 2.0}]
    }
}
rect m5 [expr {$cx(0) - $half - 3.0}] [expr {$cy(1) - 1.0}] $cx(0) [expr {$cy(1) + 1.0}]
rect m6 [expr {$cx(0) - $half - 2.8}] [expr {$cy(1) - 0.82}] $cx(0) [expr {$cy(1) + 0.82}]
pad via5 [expr {$cx(0) - $half - 1.9}] $cy(1) 0.31

# binning units (1,1) (1,2) (2,2) joined on TopMetal2, high gain at (2,1)
foreach {c r} {1 1 1 2 2 2 2 1} {
    pad m7 $cx($c) $cy($r) 1.0
    pad via6 $cx($c) $cy($r) 0.95
}
rect m7 [expr {$cx(1) - 1.0}] [expr {$cy(1) - 1.0}] [expr {$cx(1) + 1.0}] [expr {$cy(2) + 1.0}]
rect m7 [expr {$cx(1) - 1.0}] [expr {$cy(2) - 1.0}] [expr {$cx(2) + 1.0}] [expr {$cy(2) + 1.0}]

# exits over the bottom dummies, down to metal3
set yexit [expr {$cy(0) - $half - 2.6}]
foreach {c net} {1 inner 2 in} {
    set xe $cx($c)
    rect m7 [expr {$xe - 1.0}] [expr {$yexit - 1.0}] [expr {$xe + 1.0}] $cy(1)
    pad m7 $xe $yexit 1.0
    mimexit $xe $yexit
    vwire m4 $xe $yexit $y($net) 0.4
    via $xe $y($net) m3
}

# fb from the core plate down to its strap, ring to the vss column
set xfb [expr {$cx(1) - 3.5}]
set yfb [expr {$cy(1) - $half - 0.3}]
via $xfb $yfb m4
vwire m4 $xfb $y(fb) $yfb 0.4
via $xfb $y(fb) m3
set yring [expr {$cy(0) - $half - 0.3}]
via $col(vss) $yring m4
vwire m4 $col(vss) $y(i,vss) $yring 0.5

# ============================================================================
# Load capacitor
# ============================================================================

# The first capacitor lies over the OTA rows, its left edge clear of the in exit,
# with its metal5 bottom plate on vss shielding the rows from out.
lassign $size(load) lw ll
set load [capcell $lw $ll]
set xl [expr {$cx(2) + 2.3 + $lw / 2.0 + 0.6}]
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
# first by its top plate on TopMetal1 and its bottom plate on metal5.
lassign $size(load2) lw2 ll2
set xl2 [expr {$cx(3) + $half + 3.3 + $lw2 / 2.0}]
set yl2 [expr {$ll + 3.4 + $ll2 / 2.0}]
getcell [capcell $lw2 $ll2] child 0 0 parent [ongrid $xl2]um [ongrid $yl2]um
set xj [expr {$xl2 - $lw2 / 2.0 + 4.0}]
rect m6 [expr {$xj - 2.0}] [expr {$ll - 1.0}] [expr {$xj + 2.0}] [expr {$yl2 - $ll2 / 2.0 + 1.0}]
set xj [expr {$xl2 + $lw2 / 2.0 - 4.0}]
rect m5 [expr {$xj - 2.0}] [expr {$ll}] [expr {$xj + 2.0}] [expr {$yl2 - $ll2 / 2.0}]

# ============================================================================
# Ports
# ============================================================================

pin in     m3 [expr {$cx(2) - 0.5}] $y(in)
pin out    m3 [expr {$xo - 1.0}] $y(c,out)
pin fb     m4 $xfb [expr {$yfb - 4.0}]
pin vref   m3 $xvref [expr {$y(i,gate) + 1.0}]
pin vbn    m3 [expr {$right + 1.0}] $y(c,vbn)
pin vbnc   m3 [expr {$right + 1.0}] $y(c,gate)
pin vbp    m3 0.0 $y(p,gate)
pin vdd    m4 $col(vdd) [expr {$y(p,vdd) + 0.8}]
pin vss    m4 $col(vss) 10.0

# ============================================================================
# Output
# ============================================================================

write_cell csa
quit -noprompt
