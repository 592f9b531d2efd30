# ----------------------------------------------------------------------------
# cds.tcl  Correlated double sampling hold layout
# ----------------------------------------------------------------------------

source layout/draw.tcl

load cds_build
snap internal

# ============================================================================
# Sizes from the schematic
# ============================================================================

set devices [netlist_devices cds]

# Each hold is split into units of about 0.25 pF (1.5 fF/um2), all of one
# square side, so that a change of hold size in the schematic redraws its
# block. The core has at most two columns, which keeps both blocks side by
# side within the 127 um of the channel strip. The side is kept to 10 nm so
# that unit centres stay on the 5 nm grid.
set unitarea 166.7
foreach {side cap} {r CR s CS} {
    set area [expr {[size_of $devices $cap w] * [size_of $devices $cap l]}]
    set count($side) [expr {max(1, round($area / $unitarea))}]
    set unit($side) [expr {round(100.0 * sqrt($area / $count($side))) / 100.0}]
    set cols($side) [expr {min(2, $count($side))}]
    set rows($side) [expr {($count($side) + $cols($side) - 1) / $cols($side)}]
}

# ============================================================================
# Floor plan
# ============================================================================

# Switch row at the bottom with its clocks below it, hold blocks above.
# Units are 1.5 um apart at the MIM edges, which leaves 1.9 um between the
# top plates (TM1.b). The shield gap leaves 1.7 um on each side of its
# TopMetal1 strip.
set gap      1.5
set shield   5.0
set yrow     6.0
set yshr     1.6
set yshrb    2.6
set yin      3.6
set yvdd     8.2
set yrise    9.6
set ymim     14.0
set yexit    [expr {$ymim - 2.6}]

set x0(r)    1.1
set pitch(r) [expr {$unit(r) + $gap}]
set ncol(r)  [expr {$cols(r) + 2}]
set nrow(r)  [expr {$rows(r) + 2}]
set x1(r)    [expr {$x0(r) + ($ncol(r) - 1) * $pitch(r) + $unit(r)}]
set xaxis    [expr {$x1(r) + $shield / 2.0}]
set x0(s)    [expr {$x1(r) + $shield}]
set pitch(s) [expr {$unit(s) + $gap}]
set ncol(s)  [expr {$cols(s) + 2}]
set nrow(s)  [expr {$rows(s) + 2}]
set x1(s)    [expr {$x0(s) + ($ncol(s) - 1) * $pitch(s) + $unit(s)}]
set right    [expr {$x1(s) + 1.1}]

foreach side {r s} {
    for {set c 0} {$c < $ncol($side)} {incr c} {
        set cx($side,$c) [expr {$x0($side) + $unit($side) / 2.0 + $c * $pitch($side)}]
    }
    for {set k 0} {$k < $nrow($side)} {incr k} {
        set cy($side,$k) [expr {$ymim + $unit($side) / 2.0 + $k * $pitch($side)}]
    }
    set y1($side) [expr {$cy($side,[expr {$nrow($side) - 1}]) + $unit($side) / 2.0}]
}
set top [expr {max($y1(r), $y1(s)) + 0.6}]

# Each hold leaves its block from the core column next to the shield, down
# to its switch and up to the top edge, where buf joins it
set xexit(r) $cx(r,$cols(r))
set xexit(s) $cx(s,1)

# ============================================================================
# Sample switches and clock inverters
# ============================================================================

# From the hold exit outwards: NMOS switch, then the PMOS switch and inverter
# in one n-well, then the NMOS inverter. The reset side is left of the axis, the
# signal side is its mirror image. The two hold-side stripes of each switch
# face each other, so the output leaves upwards between them while the input
# and both clocks stay below the row.
proc mirror {side x} {
    global xaxis
    return [expr {$side eq "r" ? $x : 2.0 * $xaxis - $x}]
}

proc halfpitch {l} { return [expr {($l + 0.38) / 2.0}] }

# Device centre, its two stripes outer and inner (towards the axis) and the
# bottom gate bar
proc place {side name x} {
    global devices yrow dev
    set kind [size_of $devices $name model]
    set w [size_of $devices $name w]
    set l [size_of $devices $name l]
    set xc [mirror $side $x]
    getcell [devcell $kind $w $l 1] child 0 0 parent [ongrid $xc]um [ongrid $yrow]um
    set h [halfpitch $l]
    dict set dev $name x $xc
    dict set dev $name outer [mirror $side [expr {$x - $h}]]
    dict set dev $name inner [mirror $side [expr {$x + $h}]]
    dict set dev $name w $w
    dict set dev $name gate [expr {$yrow - $w / 2.0 - 0.22}]

    # A narrow device's stripes are widened away from the gate to the
    # minimum metal1 area (M1.d)
    if {$w < 0.5} {
        set m [expr {$w / 2.0 - 0.045}]
        foreach stripe [list [expr {$xc - $h}] [expr {$xc + $h}]] {
            set out [expr {$stripe < $xc ? -0.35 : 0.35}]
            rect m1 [expr {min($stripe - 0.15, $stripe + $out)}] [expr {$yrow - $m}] \
                    [expr {max($stripe + 0.15, $stripe + $out)}] [expr {$yrow + $m}]
        }
    }
}

proc at {name key} {
    global dev
    return [dict get $dev $name $key]
}

# Gate tab from the bottom bar down to a metal3 line
proc gatedown {name y} {
    set x [at $name x]
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [at $name gate]
    via $x $y m1
    via $x $y m2
}

# Stripe down (or up) on metal2 to a metal3 line
proc stripeto {x y} {
    global yrow
    vwire m2 $x $yrow $y 0.2
    via $x $y m2
}

# Clear space between the facing stripes of neighbours, and from a PMOS stripe
# to the n-well edge. Positions follow each device's length, so that another
# switch size in the schematic redraws the row.
set nwgap  3.07
set pgap   2.12
set nwedge 1.16

foreach {side sw psw pinv ninv clock} {r MNR MPR MPIR MNIR shr s MNS MPS MPIS MNIS shs} {
    foreach name [list $sw $psw $pinv $ninv] {
        set h($name) [halfpitch [size_of $devices $name l]]
    }
    set xn [expr {$xexit(r) + $h($sw)}]
    set xp [expr {$xn - $h($sw) - $nwgap - $h($psw)}]
    set xpi [expr {$xp - $h($psw) - $pgap - $h($pinv)}]
    set xni [expr {$xpi - $h($pinv) - $nwgap - $h($ninv)}]
    place $side $sw $xn
    place $side $psw $xp
    place $side $pinv $xpi
    place $side $ninv $xni

    # n-well on vdd with its tap above the PMOS
    set wl [mirror $side [expr {$xpi - $h($pinv) - $nwedge}]]
    set wr [mirror $side [expr {$xp + $h($psw) + $nwedge}]]
    rect nwell [expr {min($wl, $wr)}] [expr {$yrow - 2.0}] [expr {max($wl, $wr)}] 9.2
    set tl [mirror $side [expr {$xpi - 0.3}]]
    set tr [mirror $side [expr {$xp + 0.3}]]
    ntap [expr {min($tl, $tr)}] [expr {$yvdd - 0.3}] [expr {max($tl, $tr)}] [expr {$yvdd + 0.3}]
    vwire m2 [at $pinv inner] $yrow $yvdd 0.2
    via [at $pinv inner] $yvdd m1
    via [at $pinv inner] $yvdd m2
    set xvdd($side) [at $pinv inner]

    # inverter source to a p-tap column beside it
    set xtap [mirror $side [expr {$xni - $h($ninv) - 2.01}]]
    ptap [expr {$xtap - 0.3}] 0.0 [expr {$xtap + 0.3}] [expr {$yrow + 1.0}]
    hwire m2 $yrow [at $ninv outer] $xtap 0.3
    via $xtap $yrow m1

    # inverter output to the PMOS switch gate
    hwire m2 $yrow [at $ninv inner] [at $pinv outer] 0.3
    stripeto [at $ninv inner] $yshrb
    gatedown $psw $yshrb
    hwire m3 $yshrb [at $ninv inner] [at $psw x]

    # sample clock to the inverter and the NMOS switch
    gatedown $ninv $yshr
    gatedown $pinv $yshr
    gatedown $sw $yshr
    set xpin($side) [mirror $side 1.7]
    hwire m3 $yshr $xpin($side) [at $sw x]
    pin $clock m3 $xpin($side) $yshr

    # input stripes down to the input line
    stripeto [at $psw outer] $yin
    stripeto [at $sw inner] $yin
    set xin($side) [at $psw outer]

    # output stripes joined at the row and raised to the hold exit
    hwire m2 $yrow [at $psw inner] [at $sw outer] 0.3
    vwire m2 [at $sw outer] $yrow $yrise 0.2
    stack [at $sw outer] $yrise m2 m4
    vwire m4 [at $sw outer] $yrise $yexit 0.4
}

hwire m3 $yin $xin(r) $xin(s)
hwire m3 $yvdd $xvdd(r) $xvdd(s)

# substrate taps along the bottom, tied to the hold plates at both ends
ptap 0.3 0.0 [expr {$right - 0.3}] 0.6
foreach x [list 0.8 [expr {$right - 0.8}]] {
    stack $x 0.3 m1 m4
    vwire m4 $x 0.3 [expr {$ymim - 0.3}] 0.4
    via $x [expr {$ymim - 0.3}] m4
}

# ============================================================================
# Hold blocks
# ============================================================================

# Every bottom plate sits on one metal5 sheet on vss. Around each core the
# ring of dummy units has its top plates joined on TopMetal1 and tied to the
# shield between the blocks, so that both its plates are on vss.
rect m5 0.5 [expr {$ymim - 0.6}] [expr {$right - 0.5}] $top

foreach side {r s} {
    set cell [capcell $unit($side) $unit($side)]
    set lastc [expr {$ncol($side) - 1}]
    set lastk [expr {$nrow($side) - 1}]
    for {set c 0} {$c <= $lastc} {incr c} {
        for {set k 0} {$k <= $lastk} {incr k} {
            getcell $cell child 0 0 parent [ongrid $cx($side,$c)]um [ongrid $cy($side,$k)]um
        }
    }

    # dummy ring on TopMetal1
    set ring {}
    for {set c 0} {$c < $lastc} {incr c} { lappend ring [list $c 0] }
    for {set k 0} {$k < $lastk} {incr k} { lappend ring [list $lastc $k] }
    for {set c $lastc} {$c > 0} {incr c -1} { lappend ring [list $c $lastk] }
    for {set k $lastk} {$k > 0} {incr k -1} { lappend ring [list 0 $k] }
    lappend ring [list 0 0]
    for {set i 0} {$i < [llength $ring] - 1} {incr i} {
        lassign [lindex $ring $i] c1 k1
        lassign [lindex $ring [expr {$i + 1}]] c2 k2
        rect m6 [expr {min($cx($side,$c1), $cx($side,$c2)) - 2.0}] \
                [expr {min($cy($side,$k1), $cy($side,$k2)) - 2.0}] \
                [expr {max($cx($side,$c1), $cx($side,$c2)) + 2.0}] \
                [expr {max($cy($side,$k1), $cy($side,$k2)) + 2.0}]
    }

    # ring column next to the shield, joined to it row by row
    set cshield [expr {$side eq "r" ? $lastc : 0}]
    for {set k 0} {$k <= $lastk} {incr k} {
        rect m6 [expr {min($cx($side,$cshield), $xaxis)}] [expr {$cy($side,$k) - 2.0}] \
                [expr {max($cx($side,$cshield), $xaxis)}] [expr {$cy($side,$k) + 2.0}]
    }

    # core top plates joined on TopMetal2
    set used 0
    for {set k 1} {$k <= $rows($side)} {incr k} {
        for {set c 1} {$c <= $cols($side)} {incr c} {
            if {$used < $count($side)} {
                pad m7 $cx($side,$c) $cy($side,$k) 1.0
                pad via6 $cx($side,$c) $cy($side,$k) 0.95
                lappend core($side) [list $c $k]
            }
            incr used
        }
    }
    foreach unitpos $core($side) {
        lassign $unitpos c k
        rect m7 [expr {$cx($side,$c) - 1.0}] [expr {$cy($side,1) - 1.0}] \
                [expr {$cx($side,$c) + 1.0}] [expr {$cy($side,$k) + 1.0}]
        rect m7 [expr {min($cx($side,$c), $xexit($side)) - 1.0}] [expr {$cy($side,1) - 1.0}] \
                [expr {max($cx($side,$c), $xexit($side)) + 1.0}] [expr {$cy($side,1) + 1.0}]
    }

    # exit over the bottom dummies, down to the metal4 riser
    set xe $xexit($side)
    rect m7 [expr {$xe - 1.0}] [expr {$yexit - 1.0}] [expr {$xe + 1.0}] $cy($side,1)
    mimexit $xe $yexit

    # exit over the top dummies to the edge that faces buf
    rect m7 [expr {$xe - 1.0}] $cy($side,1) [expr {$xe + 1.0}] $top
}

# ----------------------------------------------------------------------------
# Shield between the blocks
# ----------------------------------------------------------------------------

# Strips of TopMetal1 and TopMetal2 on vss over the metal5 sheet, the full
# height of the blocks
set ybottom [expr {$ymim - 0.3}]
rect m6 [expr {$xaxis - 1.0}] $ybottom [expr {$xaxis + 1.0}] [expr {$top - 0.3}]
rect m7 [expr {$xaxis - 1.0}] $ybottom [expr {$xaxis + 1.0}] [expr {$top - 0.3}]
for {set k 0} {$k < $nrow(r)} {incr k} {
    pad via6 $xaxis $cy(r,$k) 0.95
    set yv [expr {$cy(r,$k) + $pitch(r) / 2.0}]
    if {$yv < $top - 1.5} { pad via5 $xaxis $yv 0.31 }
}
pad via5 $xaxis [expr {$ybottom + 0.8}] 0.31

# ============================================================================
# Ports
# ============================================================================

pin in   m3 $xaxis $yin
pin outr m7 $xexit(r) [expr {$top - 0.5}]
pin outs m7 $xexit(s) [expr {$top - 0.5}]
pin vdd  m3 $xaxis $yvdd
pin vss  m1 $xaxis 0.3

# ============================================================================
# Output
# ============================================================================

write_cell cds
quit -noprompt
