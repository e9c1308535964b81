# ============================================================================
# gate_drv.tcl  gate driver cell, two inverters from the kit's generators
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc gate_drv.tcl
# run from build/layout/gate_drv: writes gate_drv.mag and its device cells
# there, and gate_drv.gds one folder up.

source [file join [file dirname [info script]] kit.tcl]

# ----------------------------------------------------------------------------
# Sizes, as in the schematic
# ----------------------------------------------------------------------------
set NFET_W  0.42
set PFET_W  0.84
set GATE_L  0.5
set PORTS   {d gh gl vdd vss}

# ----------------------------------------------------------------------------
# Plan (um): nfets centred on y = 0, pfets on PFET_Y, inverters on INV_X
# ----------------------------------------------------------------------------
set PFET_Y  3.6
set INV_X   {0 3.4}
set OUT_X   {1.3 1.7}           ;# output column, right of each inverter
set BAR_Y   {1.45 1.75}         ;# input bars between the rows
set RAIL_H  0.5
set EDGE    1.7

# device geometry as the generators draw these sizes (device-local)
# (one gate contact shifts the device off the cell's centre)
set NRING_Y     0.925           ;# guard ring outer edge, y, mirrored
set PRING_Y     1.16
set SD_X        {0.28 0.51}     ;# source/drain metal1 columns, mirrored in x
set NSD_Y       {-0.365 0.055}
set PSD_Y       {-0.24 0.6}
set NPAD_Y      0.215           ;# lower edge of the nfet's top gate pad
set PPAD_Y      -0.445          ;# upper edge of the pfet's bottom gate pad
set NWELL_X     1.23
set NWELL_Y     1.34

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc wire {layer x1 y1 x2 y2} {
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc put {def name x y} {
    box position [on_grid $x]um [on_grid $y]um
    getcell $def 0 child 0 0
    identify $name
}

proc port_label {name layer x1 y1 x2 y2 index} {
    wire $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
drc euclidean on
load gate_drv -silent

# one gate contact each, on the side facing the other row, to keep the
# source columns clear of the gate pads on their way to the rails
set ndef [devdef sky130_fd_pr__nfet_01v8 [list w $NFET_W l $GATE_L nf 1 topc 1 botc 0]]
set pdef [devdef sky130_fd_pr__pfet_01v8 [list w $PFET_W l $GATE_L nf 1 topc 0 botc 1]]

lassign $SD_X sd0 sd1
lassign $OUT_X out0 out1
lassign $BAR_Y bar0 bar1
lassign $NSD_Y nsd0 nsd1
lassign $PSD_Y psd0 psd1
set left   [expr {[lindex $INV_X 0] - $EDGE}]
set right  [expr {[lindex $INV_X 1] + $EDGE}]
set bottom [expr {-$EDGE}]
set top    [expr {$PFET_Y + $EDGE}]

foreach x $INV_X nn {M2 M4} pn {M1 M3} {
    put $ndef $nn $x 0
    put $pdef $pn $x $PFET_Y

    # sources to the rails
    wire metal1 [expr {$x - $sd1}] $bottom [expr {$x - $sd0}] $nsd1
    wire metal1 [expr {$x - $sd1}] [expr {$PFET_Y + $psd0}] [expr {$x - $sd0}] $top

    # drains out to the output column
    wire metal1 [expr {$x + $sd0}] $nsd0 [expr {$x + $out1}] $nsd1
    wire metal1 [expr {$x + $sd0}] [expr {$PFET_Y + $psd0}] [expr {$x + $out1}] [expr {$PFET_Y + $psd1}]
    wire metal1 [expr {$x + $out0}] $nsd0 [expr {$x + $out1}] [expr {$PFET_Y + $psd1}]

    # common gate between the rows
    wire metal1 [expr {$x - 0.23}] $NPAD_Y [expr {$x + 0.23}] [expr {$PFET_Y + $PPAD_Y}]

    # guard rings to the rails through li
    wire locali [expr {$x - 0.8}] [expr {$bottom + 0.15}] [expr {$x + 0.8}] [expr {-$NRING_Y + 0.17}]
    wire viali  [expr {$x - 0.8}] [expr {$bottom + 0.2}] [expr {$x + 0.8}] [expr {$bottom + 0.45}]
    wire locali [expr {$x - 0.8}] [expr {$PFET_Y + $PRING_Y - 0.17}] [expr {$x + 0.8}] [expr {$top - 0.15}]
    wire viali  [expr {$x - 0.8}] [expr {$top - 0.45}] [expr {$x + 0.8}] [expr {$top - 0.2}]
}

# one well over both pfets
wire nwell [expr {[lindex $INV_X 0] - $NWELL_X}] [expr {$PFET_Y - $NWELL_Y}] \
    [expr {[lindex $INV_X 1] + $NWELL_X}] [expr {$PFET_Y + $NWELL_Y}]

# ----------------------------------------------------------------------------
# Rails, inner net and ports
# ----------------------------------------------------------------------------
set x1 [lindex $INV_X 0]
set x2 [lindex $INV_X 1]
wire metal1 $left $bottom $right [expr {$bottom + $RAIL_H}]
wire metal1 $left [expr {$top - $RAIL_H}] $right $top

# gh: first output column to the second gate, and up to the top edge in metal2
wire metal1 [expr {$x1 + $out0}] $bar0 [expr {$x2 + 0.23}] $bar1
wire via1   [expr {$x1 + $out0 + 0.05}] [expr {$PFET_Y - 0.3}] [expr {$x1 + $out1 - 0.05}] [expr {$PFET_Y + 0.3}]
wire metal2 [expr {$x1 + $out0}] [expr {$PFET_Y - 0.4}] [expr {$x1 + $out1}] $top

wire metal1 $left $bar0 [expr {$x1 + 0.23}] $bar1
port_label d   metal1 $left $bar0 [expr {$left + 0.3}] $bar1 [expr {[lsearch $PORTS d] + 1}]
port_label gh  metal2 [expr {$x1 + $out0}] [expr {$top - 0.3}] [expr {$x1 + $out1}] $top [expr {[lsearch $PORTS gh] + 1}]
port_label gl  metal1 [expr {$x2 + $out0}] $bar0 [expr {$x2 + $out1}] $bar1 [expr {[lsearch $PORTS gl] + 1}]
port_label vdd metal1 $left [expr {$top - $RAIL_H}] [expr {$left + 0.3}] $top [expr {[lsearch $PORTS vdd] + 1}]
port_label vss metal1 $left $bottom [expr {$left + 0.3}] [expr {$bottom + $RAIL_H}] [expr {[lsearch $PORTS vss] + 1}]

# ----------------------------------------------------------------------------
# Checks and output
# ----------------------------------------------------------------------------
set errors [drc_errors]
puts "layout: gate_drv [format %.2f [expr {$right - $left}]] x [format %.2f [expr {$top - $bottom}]] um, Magic DRC errors: $errors"
write_cell gate_drv
finish
