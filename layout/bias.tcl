# ----------------------------------------------------------------------------
# bias.tcl  Bias block layout
# ----------------------------------------------------------------------------

source layout/draw.tcl

# ============================================================================
# Device sizes from the schematic
# ============================================================================

set devices [netlist_devices bias]

# One unit of a device: nf of its fingers at the schematic's finger width.
# PSP models a finger's width, so a device is never drawn narrower than the
# schematic's w/ng (a 2 um finger split in two moves vbn by about 30 mV).
proc unit {name {nf 1}} {
    global devices
    set ng [size_of $devices $name ng]
    set w [expr {[size_of $devices $name w] / double($ng)}]
    lassign [size_of $devices $name nets] drain gate source
    return [list [size_of $devices $name model] $w [size_of $devices $name l] $nf $drain $source $gate]
}

proc fingers {name} {
    global devices
    return [size_of $devices $name ng]
}

# Finger width of a device of the core's OTA, from the core's netlist
proc core_finger {name} {
    set path build/netlist/csa.spice
    if {![file readable $path]} { error "$path is missing: run make netlists first" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {\n\.subckt ota [^\n]*\n(.*?)\n\.ends} $text -> body]} {
        error "$path holds no subcircuit ota"
    }
    foreach line [split $body "\n"] {
        if {[regexp -nocase "^x$name\\s" $line]
                && [regexp {\sw=([0-9.]+)u} $line -> w] && [regexp {\sng=([0-9]+)} $line -> ng]} {
            return [expr {$w / double($ng)}]
        }
    }
    error "$path: no device $name in ota"
}

# A replica drawn at the finger width of the core device that it stands for,
# with its own finger count. LVS against the bias schematic fails when the
# schematic's w/ng has not followed the core.
proc replica {name core} {
    lassign [unit $name [fingers $name]] kind w l nf drain source gate
    set w [core_finger $core]
    set own [expr {[size_of $::devices $name w] / double($nf)}]
    if {abs($own - $w) > 0.001} {
        puts "warning: $name is drawn at the core's $core finger of $w um, its schematic says $own um"
    }
    return [list $kind $w $l $nf $drain $source $gate]
}

# Dummy at the finger width and length of a unit, tied to its rail
proc dummy_of {unit} {
    lassign $unit kind w l
    set rail [expr {$kind eq "sg13_hv_pmos" ? "vdd" : "vss"}]
    return [list $kind $w $l 1 $rail $rail dummy]
}

proc dummy {name} {
    return [dummy_of [unit $name]]
}

load bias_build
snap internal

# ============================================================================
# Rows
# ============================================================================

# From the bottom: the vbn mirror (M2 reference, M3 copy), its cascodes
# above it in the same order, the vbnc replica with its triode device, and
# the PMOS row in one n-well on vdd. M4 stands over M3, M1 over M2.
set ya 7.0
set yb 12.0
set yc 29.5
set yd 44.0
set x0 0.3
set gap 0.6

set xend(a) [row a $x0 $ya $gap [list \
    [dummy M2] [unit M3 [fingers M3]] [unit M2 [fingers M2]] [dummy M2]]]
set xend(b) [row b $x0 $yb $gap [list \
    [dummy M1] [unit M4] [unit M1] [dummy M1]]]

# The replica keeps the finger width, length and orientation of the OTA
# cascode that it stands for, with end dummies as in the core.
set ncasc [replica M7 M8]
set xend(c) [row c $x0 $yc $gap [list \
    [dummy_of $ncasc] $ncasc [dummy_of $ncasc] \
    [unit M8 [fingers M8]]]]
set xend(d) [row d $x0 $yd $gap [list \
    [dummy M5] [unit M5] [unit M6] [dummy M6]]]

set right [expr {max($xend(a), $xend(b), $xend(c), $xend(d)) + 0.5}]

lassign [unit M2] kind wa
lassign [unit M1] kind wb
lassign $ncasc kind wc
lassign [unit M5] kind w5

# ----------------------------------------------------------------------------
# Taps and well
# ----------------------------------------------------------------------------

set ytop(c) [expr {$yc + $wc / 2.0}]
set ytop(d) [expr {$yd + $w5 / 2.0}]
set ywell [expr {$ytop(c) + 1.5}]
set yntap [expr {$ytop(d) + 0.7}]
set ywelltop [expr {$yntap + 1.6}]
set ytap(0) 0.0
set ytap(1) [expr {$yb + 7.6}]
set ytap(2) [expr {$ywelltop + 1.0}]

foreach k {0 1 2} {
    ptap -1.5 $ytap($k) $right [expr {$ytap($k) + 0.6}]
}
rect nwell -3.3 $ywell [expr {$right + 0.5}] $ywelltop
ntap -2.5 $yntap [expr {$right - 0.5}] [expr {$yntap + 0.6}]

# ============================================================================
# Straps
# ============================================================================

# Metal4 columns on the left join the rows. Every strap that leaves its row
# runs to its net's column at a height of its own.
set col(vss)   -1.0
set col(vdd)   -2.0
set col(vbn)   -3.0
set col(casc1) -4.0
set col(iref)  -5.0
set col(vbp)   -6.0
set col(vbnc)  -7.0

proc tocolumn {net y} {
    global col taps
    via $col($net) $y m3
    lappend taps($net) $y
}

proc leave {rowname net y} {
    global col
    strap $rowname $net $y $col($net)
    tocolumn $net $y
}

proc leavegate {rowname net y} {
    global col
    gatestrap $rowname $net $y $col($net)
    tocolumn $net $y
}

# vbn mirror: sources in the fingers, drains below
set below [expr {$ya - $wa / 2.0}]
leave a vss $ya
leavegate a vbn [expr {$below - 0.95}]
leave a vbn [expr {$below - 1.75}]
leave a casc1 [expr {$below - 2.55}]

# Cascodes: dummies in the fingers, the rest above
set above [expr {$yb + $wb / 2.0}]
leave b vss $yb
leavegate b iref [expr {$above + 0.95}]
leave b iref [expr {$above + 1.75}]
leave b vbp [expr {$above + 2.55}]
leave b vbn [expr {$above + 3.35}]
leave b casc1 [expr {$above + 4.15}]

# vbnc replica and triode device, inside the fingers
leavegate c vbnc [expr {$yc - $wc / 2.0 - 0.95}]
leave c vss [expr {$yc - 2.0}]
strap c ncasc $yc
leave c vbnc [expr {$yc + 2.0}]

# PMOS row
leavegate d vbp [expr {$yd - $w5 / 2.0 - 0.95}]
leave d vbnc [expr {$yd - 1.2}]
leave d vdd $yd
leave d vbp [expr {$yd + 1.2}]

# ----------------------------------------------------------------------------
# Rails and metal4 columns
# ----------------------------------------------------------------------------

foreach k {0 1 2} {
    set y [expr {$ytap($k) + 0.3}]
    stack $col(vss) $y m1 m3
    tocolumn vss $y
}
set y [expr {$yntap + 0.3}]
stack $col(vdd) $y m1 m3
tocolumn vdd $y

foreach net [array names col] {
    vwire m4 $col($net) [tcl::mathfunc::min {*}$taps($net)] [tcl::mathfunc::max {*}$taps($net)] 0.5
}

# ============================================================================
# Ports
# ============================================================================

foreach net {iref vbn vbnc vbp vdd vss} {
    pin $net m4 $col($net) [lindex $taps($net) 0]
}

# ============================================================================
# Output
# ============================================================================

write_cell bias
quit -noprompt
