# ----------------------------------------------------------------------------
# draw.tcl  Drawing procedures shared by the cell layout scripts
# ----------------------------------------------------------------------------

# ============================================================================
# Drawing helpers (microns, snapped to the 5 nm grid)
# ============================================================================

proc ongrid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via between two adjacent metals, with 0.1 um of metal around the cut
set viaup {m1 via1 m2 m2 via2 m3 m3 via3 m4 m4 via4 m5}
proc via {x y from} {
    global viaup
    set i [lsearch $viaup $from]
    pad [lindex $viaup $i] $x $y 0.2
    pad [lindex $viaup [expr {$i + 1}]] $x $y 0.1
    pad [lindex $viaup [expr {$i + 2}]] $x $y 0.2
}

proc stack {x y from to} {
    set metals {m1 m2 m3 m4 m5}
    for {set i [lsearch $metals $from]} {$i < [lsearch $metals $to]} {incr i} {
        via $x $y [lindex $metals $i]
    }
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc pin {name layer x y} {
    box [ongrid [expr {$x - 0.1}]]um [ongrid [expr {$y - 0.1}]]um [ongrid [expr {$x + 0.1}]]um [ongrid [expr {$y + 0.1}]]um
    label $name c $layer
}

# ============================================================================
# Device cells and rows
# ============================================================================

# One generator cell for each size, placed by its centre. The gate gets a
# poly contact bar on metal1 at both ends, or on one side only (top or
# bottom), so that a gate line on the other side passes with nothing of this
# gate beside it. Stripes of a bare terminal (drain, source or both) are
# drawn in metal1 alone, without the generator's metal2. No labels.
proc devcell {kind w l nf {side both} {bare {}}} {
    global cells
    set key "$kind $w $l $nf"
    if {$side ne "both"} { append key " $side" }
    if {$bare ne ""} { append key " bare $bare" }
    if {![info exists cells($key)]} {
        set p [sg13g2::${kind}_defaults]
        foreach {k v} [list w $w l $l nf $nf conn_gates 1 viagate 0 doports 0] {
            dict set p $k $v
        }
        if {$side ne "both"} {
            dict set p topc [expr {$side eq "top"}]
            dict set p botc [expr {$side eq "bottom"}]
        }
        if {$bare in {drain both}} { dict set p viadrn 0 }
        if {$bare in {source both}} { dict set p viasrc 0 }
        box 0 0 0 0
        magic::gencell sg13g2::$kind scratch {*}$p
        set cells($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $cells($key)
}

# A unit is {kind w l nf drain source gate ?side? ?bare?}; gate "dummy"
# shorts every terminal of the unit together in metal1 and has bars at both
# ends. Units are packed left to right from x with their centres on y.
# Stripe and gate positions are kept per row and net for the straps, and
# bare stripes once more apart.
proc row {name x y gap units} {
    global stripes gates barestripes
    foreach unit $units {
        lassign $unit kind w l nf drain source gate side bare
        if {$side eq "" || $gate eq "dummy"} { set side both }
        set pitch [expr {$l + 0.38}]
        set half [expr {$nf * $pitch / 2.0 + 0.15}]
        set xc [expr {$x + $half}]
        getcell [devcell $kind $w $l $nf $side $bare] child 0 0 parent [ongrid $xc]um [ongrid $y]um
        set top [expr {$y + $w / 2.0 - 0.03}]
        set bottom [expr {$y - $w / 2.0 + 0.03}]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $source : $drain}]
            set stripe [list [expr {$xc - $nf * $pitch / 2.0 + $k * $pitch}] $bottom $top]
            lappend stripes($name,$net) $stripe
            if {$bare in [list both [expr {$k % 2 ? "source" : "drain"}]]} {
                lappend barestripes($name,$net) $stripe
            }
        }
        if {$gate eq "dummy"} {
            rect m1 [expr {$xc - $half}] [expr {$y - $w / 2.0 - 0.3}] \
                    [expr {$xc + $half}] [expr {$y + $w / 2.0 + 0.3}]
        } else {
            # a bar on one side only sits 0.1 um closer to the diffusion
            set reach [expr {$side eq "both" ? 0.22 : 0.12}]
            lappend gates($name,$gate) [list $xc [expr {$y - $w / 2.0 - $reach}] [expr {$y + $w / 2.0 + $reach}]]
        }
        set x [expr {$xc + $half + $gap}]
    }
    return $x
}

# Metal3 strap at y joining every drain or source stripe of a net, through
# a metal2 extension where y lies beyond the stripe
proc strap {name net y {extend {}}} {
    global stripes
    set xs $extend
    foreach s $stripes($name,$net) {
        lassign $s xs0 bottom top
        if {$y > $top - 0.2} {
            rect m2 [expr {$xs0 - 0.1}] $top [expr {$xs0 + 0.1}] $y
        } elseif {$y < $bottom + 0.2} {
            rect m2 [expr {$xs0 - 0.1}] $y [expr {$xs0 + 0.1}] $bottom
        }
        via $xs0 $y m2
        lappend xs $xs0
    }
    hwire m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Metal3 strap at y joining the gate bars of a net through metal1 tabs
proc gatestrap {name net y {extend {}}} {
    global gates
    set xs $extend
    foreach g $gates($name,$net) {
        lassign $g xg bottom top
        if {$y < $bottom} {
            rect m1 [expr {$xg - 0.2}] [expr {$y - 0.2}] [expr {$xg + 0.2}] $bottom
        } else {
            rect m1 [expr {$xg - 0.2}] $top [expr {$xg + 0.2}] [expr {$y + 0.2}]
        }
        via $xg $y m1
        via $xg $y m2
        lappend xs $xg
    }
    hwire m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

proc ptap {x1 y1 x2 y2} {
    rect hvpsd $x1 $y1 $x2 $y2
    rect hvpsc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc ntap {x1 y1 x2 y2} {
    rect hvnsd $x1 $y1 $x2 $y2
    rect hvnsc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}


# Stack from a TopMetal2 exit of a MIM array down to a metal4 pad at x y
proc mimexit {x y} {
    pad via6 $x $y 0.95
    pad m6 $x $y 0.95
    pad via5 $x $y 0.31
    pad m5 $x $y 0.5
    pad via4 $x $y 0.1
    pad m4 $x $y 0.3
}

# cap_cmim generator cell of w by l, placed by its centre like devcell
proc capcell {w l} {
    global cells
    set key "cap_cmim $w $l"
    if {![info exists cells($key)]} {
        set p [sg13g2::cap_cmim_defaults]
        foreach {k v} [list w $w l $l wmax 0 lmax 0 doports 0] { dict set p $k $v }
        box 0 0 0 0
        magic::gencell sg13g2::cap_cmim scratch {*}$p
        set cells($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $cells($key)
}

# ============================================================================
# Sizes from the cell's netlist
# ============================================================================

# Devices of build/netlist/CELL.spice as a dict from instance name (without
# its X) to a dict of model, w and l in um, ng and the terminal nets, so that
# a layout script draws what the schematic holds and a changed size redraws.
proc netlist_devices {cell} {
    set path build/netlist/$cell.spice
    if {![file readable $path]} { error "$path is missing: run make netlists first" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set devices [dict create]
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^x(\S+)\s+(.*)$} $line -> name rest]} { continue }
        set nets {}
        set device [dict create ng 1]
        foreach word $rest {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                if {[regexp {^([0-9.eE+-]+)u$} $value -> number]} { set value $number }
                dict set device [string tolower $key] $value
            } else {
                lappend nets $word
            }
        }
        if {[llength $nets] < 3} { error "$path: $name: unreadable line" }
        dict set device model [lindex $nets end]
        dict set device nets [lrange $nets 0 end-1]
        dict set devices $name $device
    }
    if {[dict size $devices] == 0} { error "$path holds no devices" }
    return $devices
}

# One size of a device read by netlist_devices
proc size_of {devices name key} {
    if {![dict exists $devices $name $key]} { error "device $name has no $key" }
    return [dict get $devices $name $key]
}

# ============================================================================
# Output
# ============================================================================

# The flat copy lets the GDS writer merge wells, implants and thick oxide
# across the device cells.
proc write_cell {cell} {
    select top cell
    flatten $cell
    load $cell
    file mkdir build/layout
    gds write build/layout/$cell.gds
}
