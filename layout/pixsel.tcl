# ----------------------------------------------------------------------------
# pixsel.tcl  Pixel address switch, the column's unit cell
# ----------------------------------------------------------------------------

source layout/draw.tcl

load pixsel_build
snap internal

# ============================================================================
# Size from the schematic
# ============================================================================

set devices [netlist_devices pixsel]
set w  [size_of $devices M1 w]
set l  [size_of $devices M1 l]
set ng [size_of $devices M1 ng]
if {$ng != 1} { error "pixsel: the unit cell is drawn for one finger" }

# ============================================================================
# Floor plan
# ============================================================================

# The cell steps in y along the column. col runs through it on metal2, row
# and vss cross it on metal3 and metal1, so that stepped cells join at their
# edges. pd leaves on metal2 at the source stripe.
set half   [expr {$ng * ($l + 0.38) / 2.0 + 0.15}]
set xcol   0.5
set xc     [expr {$xcol + 1.0 + $half - 0.64}]
set right  [expr {$xc + $half + 0.66}]
set ytap   0.3
set yc     [expr {1.8 + $w / 2.0 - 0.5}]
set yrow   [expr {$yc + $w / 2.0 + 1.0}]
set top    [expr {$yrow + 0.6}]

# ============================================================================
# Switch and tap
# ============================================================================

row m [expr {$xc - $half}] $yc 0 [list [list sg13_hv_nmos $w $l $ng col pd row]]
ptap 0.0 [expr {$ytap - 0.3}] $right [expr {$ytap + 0.3}]
rect m1 0.0 [expr {$ytap - 0.2}] $right [expr {$ytap + 0.2}]

# ============================================================================
# Wiring
# ============================================================================

# col: drain stripe jogged left on metal2 to the column line
lassign [lindex $stripes(m,col) 0] xdrain
hwire m2 $yc $xcol $xdrain 0.3
rect m2 [expr {$xcol - 0.15}] 0.0 [expr {$xcol + 0.15}] $top

# row: gate bar up to the row line
gatestrap m row $yrow [list 0.2 [expr {$right - 0.2}]]

# pd: source stripe
lassign [lindex $stripes(m,pd) 0] xpd
vwire m2 $xpd [expr {$yc - 0.2}] [expr {$yc + 0.2}] 0.3

# ============================================================================
# Ports
# ============================================================================

pin pd  m2 $xpd $yc
pin col m2 $xcol [expr {$top - 0.3}]
pin row m3 [expr {$right - 0.3}] $yrow
pin vss m1 [expr {$right - 0.3}] $ytap

# ============================================================================
# Output
# ============================================================================

write_cell pixsel
quit -noprompt
