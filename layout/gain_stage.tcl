# ============================================================================
# gain_stage.tcl  the gain stage, drawn from the kit's device generators
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc gain_stage.tcl
# run from build/layout/gain_stage: writes gain_stage.mag and the generated
# device cells there, and gain_stage.gds one folder up.
#
# Plan (um, y = 0 the RF line): in on the left edge, the C1 array, M1 and M2
# side by side with their common node x in metal2 over the upper halves, R2
# and R3 at d, C3, the follower M3, R9..R14 from s to so, the C4 array and
# out on the right edge. M9 sits over M2 and M6 over M3, each with its drain
# strap straight down; M4 and C2 sit under the line, over the vss rail.
# A channel of metal3 tracks above the line (vdd the lowest, vss the
# highest) takes every bias net; the bias, mute and enable row stands above
# it and reaches its tracks through metal2 stubs.

source [file join [file dirname [info script]] kit.tcl]

set PORTS {in out vdd vss ib amp_on en}

# ----------------------------------------------------------------------------
# Drawing helpers (absolute um)
# ----------------------------------------------------------------------------
proc wire {layer x1 y1 x2 y2} {
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}
# a via with its two metals carried 0.06 um past it in y, as the enclosure
# rules want in one direction at least
array set BELOW {via1 metal1 via2 metal2 via3 metal3}
array set ABOVE {via1 metal2 via2 metal3 via3 metal4}
proc cut {layer x1 y1 x2 y2} {
    global BELOW ABOVE
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    foreach m [list $BELOW($layer) $ABOVE($layer)] {
        wire $m $x1 [expr {$y1 - 0.06}] $x2 [expr {$y2 + 0.06}]
    }
    wire $layer $x1 $y1 $x2 $y2
}
# via box of half size h centred on (x, y)
proc via {layer x y {hx 0.16} {hy 0.16}} {
    cut $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}
# metal1 up to metal3 (or metal4) at one spot
proc stack {x y top {h 0.2}} {
    via via1 $x $y [expr {$h - 0.03}] [expr {$h - 0.03}]
    via via2 $x $y $h $h
    if {$top eq "metal4"} { via via3 $x $y $h $h }
}

proc put {def name x y {orient 0}} {
    box position [on_grid $x]um [on_grid $y]um
    getcell $def $orient child 0 0
    identify $name
}
proc port_label {name layer x1 y1 x2 y2} {
    global PORTS
    wire $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch $PORTS $name] + 1}]
}

# ----------------------------------------------------------------------------
# Geometry of the generated devices (device-local um, centred on the origin)
# ----------------------------------------------------------------------------
proc pitch {l} { expr {$l < 0.3 ? 0.48 : $l + 0.29} }
proc ring_half {l nf} {
    if {$nf == 1 && $l < 0.3} { return 0.875 }
    expr {$nf * [pitch $l] / 2.0 + 0.655}
}
proc pad_band {gen w} {
    set h [expr {$w / 2.0}]
    if {[string match *pfet* $gen]} { return [list [expr {$h + 0.205}] [expr {$h + 0.435}]] }
    list [expr {$h + 0.16}] [expr {$h + 0.39}]
}
# guard ring metal1 of viagb (bottom side), y from and to
proc ring_metal {gen w} {
    set h [expr {$w / 2.0}]
    if {[string match *pfet* $gen]} { return [list [expr {-$h - 0.945}] [expr {-$h - 0.715}]] }
    list [expr {-$h - 0.9}] [expr {-$h - 0.67}]
}
proc ring_y {gen w} { expr {$w / 2.0 + ([string match *pfet* $gen] ? 0.915 : 0.87)} }

# ----------------------------------------------------------------------------
# One MOS device: placed, columns taken up to metal2 bands, gates strapped
#   dtop    drain columns (odd) via1 on the upper half, sources on the lower
#           half; 0 the other way round; nf = 1 takes both columns whole
#   side    gate strip left or right of the ring, strip width sw
# Returns a dict of device-local figures moved to absolute x and y.
# ----------------------------------------------------------------------------
proc mos {gen name w l nf x y {dtop 1} {side left} {sw 0.3} {ring {}}} {
    set params [list w $w l $l nf $nf]
    if {$ring ne ""} { lappend params $ring 100 }
    put [devdef $gen $params] $name $x $y
    set p [pitch $l]
    set rh [ring_half $l $nf]
    set hc [expr {$w / 2.0 - 0.06}]
    # source and drain columns
    for {set j 0} {$j <= $nf} {incr j} {
        set xj [expr {$x + ($j - $nf / 2.0) * $p}]
        if {$nf == 1} {
            set y0 [expr {$y - max($hc - 0.03, 0.14)}]
            set y1 [expr {$y + max($hc - 0.03, 0.14)}]
        } elseif {($j % 2 == 1) == ($dtop == 1)} {
            set y0 [expr {$y + 0.25}]
            set y1 [expr {$y + $hc - 0.1}]
        } else {
            set y0 [expr {$y - $hc + 0.1}]
            set y1 [expr {$y - 0.25}]
        }
        cut via1 [expr {$xj - 0.13}] $y0 [expr {$xj + 0.13}] $y1
    }
    # gate pads joined by a bar on each row and a strip outside the ring
    lassign [pad_band $gen $w] b0 b1
    set ph [expr {$l < 0.3 ? 0.145 : 0.155}]
    set xs [expr {$side eq "left" ? -1 : 1}]
    set xin [expr {$xs * ($rh + 0.3)}]
    set xout [expr {$xs * ($rh + 0.3 + $sw)}]
    set kfar [expr {$side eq "left" ? $nf - 1 : 0}]
    foreach row {1 -1} {
        # the farthest pad on this row
        set far $kfar
        if {$l < 0.3 && $nf > 1} {
            set want [expr {$row > 0 ? 1 : 0}]
            while {$far % 2 != $want} { incr far [expr {$side eq "left" ? -1 : 1}] }
        }
        set xf [expr {($far - ($nf - 1) / 2.0) * $p - $xs * $ph}]
        wire metal1 [expr {$x + $xout}] [expr {$y + $row * $b0}] [expr {$x + $xf}] [expr {$y + $row * $b1}]
    }
    wire metal1 [expr {$x + $xout}] [expr {$y - $b1}] [expr {$x + $xin}] [expr {$y + $b1}]
    dict create x $x y $y rh $rh hc $hc b1 $b1 p $p \
        gx0 [expr {$x + min($xin, $xout)}] gx1 [expr {$x + max($xin, $xout)}] \
        c0 [expr {$x - $nf / 2.0 * $p}] c1 [expr {$x + $nf / 2.0 * $p}]
}

# metal2 bands over the device halves, x over the columns
proc bands {d top bottom} {
    set x0 [expr {[dict get $d c0] - 0.15}]
    set x1 [expr {[dict get $d c1] + 0.15}]
    set y [dict get $d y]
    set hc [dict get $d hc]
    if {$top} { wire metal2 $x0 [expr {$y + 0.15}] $x1 [expr {$y + $hc}] }
    if {$bottom} { wire metal2 $x0 [expr {$y - $hc}] $x1 [expr {$y - 0.15}] }
}

# ----------------------------------------------------------------------------
# Resistors and MIM units
# ----------------------------------------------------------------------------
proc res {class name l x y} {
    put [devdef sky130_fd_pr__res_high_po_$class [list l $l]] $name $x $y
    set w [dict get {0p35 0.35 0p69 0.69 1p41 1.41 5p73 5.73} $class]
    dict create x $x y $y w $w hw [expr {max($w / 2.0 - 0.05, 0.15)}] \
        h0 [expr {$l / 2.0 - 0.055}] h1 [expr {$l / 2.0 + 2.05}] \
        rx [expr {$w / 2.0 + 0.65}] ry [expr {$l / 2.0 + 2.73}]
}
# via1 over a whole head, top (1) or bottom (-1); returns the head's y centre
proc head {r side} {
    set x [dict get $r x]
    set hw [dict get $r hw]
    set y [dict get $r y]
    set a [expr {$y + $side * ([dict get $r h0] + 0.15)}]
    set b [expr {$y + $side * ([dict get $r h1] - 0.1)}]
    wire metal1 [expr {$x - $hw}] $a [expr {$x + $hw}] $b
    cut via1 [expr {$x - $hw + 0.02}] $a [expr {$x + $hw - 0.02}] $b
    expr {($a + $b) / 2.0}
}

# MIM unit of side cw placed with its metal3 plate centred on (x, y)
proc mim {name cw x y} {
    put [devdef sky130_fd_pr__cap_mim_m3_1 [list w $cw l $cw]] $name $x $y
}
proc mim_hx {cw} { expr {$cw / 2.0 + 0.93} }
proc mim_hy {cw} { expr {$cw / 2.0 + 0.2} }

# array of nx by ny units from (x0, y0), lower left corner of the metal3;
# bottom plates joined in metal3, top plates in metal4 through a bar down
# each column and a bar in each gap between rows; returns those gaps' y
proc mim_array {names cw nx ny x0 y0} {
    set hx [mim_hx $cw]
    set hy [mim_hy $cw]
    set px [expr {2 * $hx + 1.2}]
    set py [expr {2 * $hy + 1.2}]
    set k 0
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            mim [lindex $names $k] $cw [expr {$x0 + $hx + $i * $px}] [expr {$y0 + $hy + $j * $py}]
            incr k
        }
    }
    set x1 [expr {$x0 + $nx * $px - 1.2}]
    set y1 [expr {$y0 + $ny * $py - 1.2}]
    wire metal3 $x0 $y0 $x1 $y1
    set ytop [expr {$cw / 2.0 - 0.3}]
    for {set i 0} {$i < $nx} {incr i} {
        set xt [expr {$x0 + $hx + $i * $px - 0.73}]
        wire metal4 [expr {$xt - 1.0}] [expr {$y0 + $hy - $ytop}] [expr {$xt + 1.0}] [expr {$y1 - $hy + $ytop}]
    }
    set gaps {}
    for {set j 1} {$j < $ny} {incr j} {
        set yg [expr {$y0 + $j * $py - 0.6}]
        wire metal4 [expr {$x0 + $hx - 0.73}] [expr {$yg - 0.3}] [expr {$x1 - $hx - 0.73}] [expr {$yg + 0.3}]
        lappend gaps $yg
    }
    list $x1 $y1 $gaps
}

# ----------------------------------------------------------------------------
# Channel: metal3 tracks, metal2 stubs with via2 at the track
# ----------------------------------------------------------------------------
set VDD_RAIL {40.0 43.0}
set VSS_TRACK {59.5 61.0}
set TRACKS {}
set y 44.25
foreach net {ib vb xr vm pn pb pg vcas gsk enb amp_b amp_g amp_on en g1} {
    lappend TRACKS $net $y
    set y [expr {$y + 1.0}]
}
array set SPAN {}
set STUBS {}
proc track_y {net} {
    global TRACKS VDD_RAIL VSS_TRACK
    if {$net eq "vdd"} { return [expr {[lindex $VDD_RAIL 0] + 1.5}] }
    if {$net eq "vss"} { return [expr {[lindex $VSS_TRACK 0] + 0.75}] }
    dict get $TRACKS $net
}
# stub from (x, y) to the net's track; hw its half width
proc stub {net x y {hw 0.15}} {
    global SPAN STUBS
    set yt [track_y $net]
    wire metal2 [expr {$x - $hw}] $y [expr {$x + $hw}] $yt
    via via2 $x $yt [expr {max($hw, 0.16)}] 0.16
    lappend SPAN($net) $x
    lappend STUBS [list $net [expr {$x - $hw}] [expr {$x + $hw}] [expr {min($y, $yt) - 0.2}] [expr {max($y, $yt) + 0.2}]]
}

# ----------------------------------------------------------------------------
# Bias, mute and enable row (above the channel): every pin stubs down
# ----------------------------------------------------------------------------
set ROW_Y 64.0
proc row_mos {gen name w l nf x g d s} {
    global ROW_Y
    set vssring [expr {($s eq "vss" && [string match *nfet* $gen]) || [string match *pfet* $gen]}]
    set hy [expr {[ring_y $gen $w] + ([string match *pfet* $gen] ? 0.18 : 0)}]
    set y [expr {$ROW_Y + $hy}]
    set dd [mos $gen $name $w $l $nf $x $y 1 left 0.3 [expr {$vssring ? "viagb" : ""}]]
    set rh [dict get $dd rh]
    set b1 [dict get $dd b1]
    # gate: via1 at the strip's foot
    set xg [expr {([dict get $dd gx0] + [dict get $dd gx1]) / 2.0}]
    via via1 $xg [expr {$y - $b1 + 0.15}] 0.14 0.14
    stub $g $xg [expr {$y - $b1 + 0.15}]
    if {$nf == 1} {
        set p [dict get $dd p]
        set xs [expr {$x - $p / 2.0}]
        stub $s $xs $y
        stub $d [expr {$x + $p / 2.0}] $y
    } else {
        bands $dd 1 1
        stub $s $x [expr {$y - 0.2}]
        set xd [expr {$x + $rh + 0.65}]
        wire metal2 [dict get $dd c1] [expr {$y + 0.15}] [expr {$xd + 0.15}] [expr {$y + [dict get $dd hc]}]
        stub $d $xd [expr {$y + 0.2}]
        set xs $x
    }
    # ring tied where the source stub crosses its metal1 (vss for an nfet,
    # vdd for a pfet, whose source is vdd in this row)
    if {$vssring} {
        lassign [ring_metal $gen $w] r0 r1
        via via1 $xs [expr {$y + ($r0 + $r1) / 2.0}] 0.14 0.14
    }
    expr {$x + $rh + ($nf == 1 ? 0 : 0.8)}
}
proc row_res {class name l x top bottom} {
    global ROW_Y
    set ry [expr {$l / 2.0 + 2.73}]
    set r [res $class $name $l $x [expr {$ROW_Y + $ry}]]
    set yb [head $r -1]
    stub $bottom $x $yb
    set yt [head $r 1]
    set xd [expr {$x + [dict get $r rx] + 0.65}]
    wire metal2 $x [expr {$yt - 0.4}] [expr {$xd + 0.15}] [expr {$yt + 0.4}]
    stub $top $xd $yt
    expr {$x + [dict get $r rx] + 0.8}
}
proc row_mim {name cw x top bottom} {
    global ROW_Y VSS_TRACK
    set hx [mim_hx $cw]
    set hy [mim_hy $cw]
    set y0 [expr {$ROW_Y + 1.5}]
    set xc [expr {$x + $hx}]
    mim $name $cw $xc [expr {$y0 + $hy}]
    # top plate down past the bottom plate to a via stack
    set xt [expr {$xc - 0.73}]
    set yp [expr {$ROW_Y - 1.0}]
    wire metal4 [expr {$xt - 0.5}] [expr {$yp - 0.4}] [expr {$xt + 0.5}] [expr {$y0 + 2.0}]
    wire metal3 [expr {$xt - 0.4}] [expr {$yp - 0.4}] [expr {$xt + 0.4}] [expr {$yp + 0.4}]
    via via3 $xt $yp
    via via2 $xt $yp
    stub $top $xt $yp
    # bottom plate from its right end
    set xb [expr {$xc + $hx - 1.0}]
    if {$bottom eq "vss"} {
        wire metal3 [expr {$xb - 0.8}] [lindex $VSS_TRACK 1] [expr {$xb + 0.8}] [expr {$y0 + 0.5}]
    } else {
        wire metal3 [expr {$xb - 0.4}] [expr {$yp - 0.4}] [expr {$xb + 0.4}] [expr {$y0 + 0.5}]
        via via2 $xb $yp
        stub $bottom $xb $yp
    }
    expr {$x + 2 * $hx}
}

# ============================================================================
# The stage
# ============================================================================
drc euclidean on
load gain_stage -silent

# ---- sizes: the schematic's values ----
set C1_W 23.22
set C2_W 25.40
set C3_W 28
set C4_W 29.91
set C5_W 22.57
set C6_W 28
set C7_W 20
set C8_W 20
set WIDTH 336.0
set VSS_RAIL {-47.0 -44.0}

# ---- rails ----
lassign $VSS_RAIL v0 v1
wire metal1 0 $v0 $WIDTH $v1
wire metal2 0 $v0 $WIDTH $v1
cut via1 0.2 [expr {$v0 + 0.2}] [expr {$WIDTH - 0.2}] [expr {$v1 - 0.2}]
port_label vss metal2 0 $v0 1.0 $v1
lassign $VDD_RAIL d0 d1
wire metal3 0 $d0 $WIDTH $d1
port_label vdd metal3 0 $d0 1.0 $d1
# vss rail up to the channel's vss track at the left edge
wire metal2 1.5 $v0 2.5 [lindex $VSS_TRACK 1]
via via2 2.0 [expr {[lindex $VSS_TRACK 0] + 0.75}] 0.4 0.4

# ---- input: port strip, R1, C1 array ----
set C1_X0 8.0
set C1_Y0 [expr {-(3 * (2 * [mim_hy $C1_W] + 1.2) - 1.2) / 2.0}]
lassign [mim_array {C1a C1b C1c C1d C1e C1f C1g C1h C1i} $C1_W 3 3 $C1_X0 $C1_Y0] c1x1 c1y1 c1gaps
foreach yg $c1gaps { wire metal4 3.5 [expr {$yg - 0.3}] [expr {$C1_X0 + 12.0}] [expr {$yg + 0.3}] }
set r1 [res 1p41 R1 1.2 4.5 -40.0]
set yh [head $r1 1]
wire metal4 3.5 [expr {$yh - 0.4}] 5.5 [lindex $c1gaps end]
wire metal4 0 -1.0 5.5 1.0
port_label in metal4 0 -1.0 1.0 1.0
stack 4.5 $yh metal4 0.2
wire metal3 4.2 [expr {$yh - 0.3}] 4.8 [expr {$yh + 0.3}]
set yh [head $r1 -1]
wire metal1 4.35 $v1 4.65 $yh

# ---- M1 (CS) and M2 (cascode) side by side ----
set m1 [mos sky130_fd_pr__nfet_01v8 M1 5 0.15 68 106.0 0 1 left 1.0 viagb]
set m2 [mos sky130_fd_pr__nfet_01v8 M2 3.31 0.15 68 142.5 0 0 left 1.0]
bands $m1 1 1
bands $m2 1 1
# x: M1 drain and M2 source over the upper halves, and taller across the
# gap, which carries the whole CS current
wire metal2 [dict get $m1 c0] 0.15 [dict get $m2 c1] [dict get $m2 hc]
wire metal2 [expr {[dict get $m1 c0] - 0.15}] 0.15 [expr {[dict get $m2 c0] + 4.0}] 4.6
# M1 source to its ring and down to the vss rail in metal1
lassign [ring_metal sky130_fd_pr__nfet_01v8 5] r0 r1y
wire metal2 [dict get $m1 c0] [expr {$r0 - 0.15}] [dict get $m1 c1] -0.15
cut via1 [expr {[dict get $m1 c0] + 0.2}] [expr {$r0 - 0.09}] [expr {[dict get $m1 c1] - 0.2}] [expr {$r1y - 0.06}]
wire metal1 [expr {[dict get $m1 c0] + 2}] $v0 [expr {[dict get $m1 c0] + 6}] $r1y
wire metal1 [expr {[dict get $m1 c1] - 6}] $v0 [expr {[dict get $m1 c1] - 2}] $r1y
# g1: C1 plate to the M1 gate strip
wire metal3 $c1x1 -2.0 [expr {[dict get $m1 gx1] + 0.1}] 2.0
cut via1 [dict get $m1 gx0] -1.9 [dict get $m1 gx1] 1.9
cut via2 [expr {[dict get $m1 gx0] + 0.1}] -1.8 [expr {[dict get $m1 gx1] - 0.1}] 1.8
# vcas: M2 gate strip, over the x band in metal3, then a stub
set xv [expr {([dict get $m2 gx0] + [dict get $m2 gx1]) / 2.0}]
via via1 $xv -1.4 0.4 0.3
via via2 $xv -1.4 0.3 0.3
wire metal3 [expr {$xv - 0.45}] -1.8 [expr {$xv + 0.45}] 6.0
via via2 $xv 5.6 0.3 0.3
stub vcas $xv 5.6 0.15

# ---- M9 (bleed) over M2: drain strap down to x, source up to vdd ----
set m9 [mos sky130_fd_pr__pfet_01v8 M9 8 0.35 42 142.5 14.0 0 left 0.3 viagt]
bands $m9 1 1
wire metal2 [dict get $m9 c0] 0.15 [dict get $m9 c1] 13.85
lassign [ring_metal sky130_fd_pr__pfet_01v8 8] r0 r1y
wire metal2 [dict get $m9 c0] 14.15 [dict get $m9 c1] [lindex $VDD_RAIL 1]
cut via1 [expr {[dict get $m9 c0] + 0.2}] [expr {14.0 - $r1y + 0.06}] [expr {[dict get $m9 c1] - 0.2}] [expr {14.0 - $r0 + 0.09}]
cut via2 [expr {[dict get $m9 c0] + 0.5}] [expr {[lindex $VDD_RAIL 0] + 0.3}] [expr {[dict get $m9 c1] - 0.5}] [expr {[lindex $VDD_RAIL 1] - 0.3}]
set xg [expr {([dict get $m9 gx0] + [dict get $m9 gx1]) / 2.0}]
via via1 $xg [expr {14.0 + [dict get $m9 b1] - 0.15}] 0.14 0.14
stub pg $xg [expr {14.0 + [dict get $m9 b1] - 0.15}]

# ---- C2 array under M1 and M2 (bottom plates g1, top plates nf) ----
set C2_X0 89.0
set C2_Y1 -7.5
set C2_Y0 [expr {$C2_Y1 - 2 * [mim_hy $C2_W]}]
lassign [mim_array {C2a C2b} $C2_W 2 1 $C2_X0 $C2_Y0] c2x1 c2y1 -
wire metal3 [expr {$c1x1 - 1}] [expr {$C2_Y0 + 1}] [expr {$C2_X0 + 1}] [expr {$C2_Y1 - 1}]
foreach i {0 1} {
    set xt [expr {$C2_X0 + [mim_hx $C2_W] + $i * (2 * [mim_hx $C2_W] + 1.2) - 0.73}]
    wire metal4 [expr {$xt - 1.0}] [expr {$C2_Y1 - 3}] [expr {$xt + 1.0}] -5.0
}
set XR 164.0
wire metal4 [expr {$C2_X0 + 5}] -6.0 [expr {$XR + 1.0}] -5.0

# ---- R2 (d to vdd) and R3 (d to nf) at d ----
set r2 [res 5p73 R2 1.9 $XR 9.0]
set r3 [res 5p73 R3 3.5 $XR -9.0]
# d: M2 drain band out to the resistors and up the C3 feed
wire metal2 [expr {[dict get $m2 c0] - 0.15}] -4.0 [expr {$XR + 4.0}] -0.15
set yh [head $r2 -1]
wire metal2 [expr {$XR - 2.6}] -1.6 [expr {$XR + 2.6}] [expr {$yh + 1.0}]
set yh [head $r3 1]
wire metal2 [expr {$XR - 2.6}] [expr {$yh - 1.0}] [expr {$XR + 2.6}] -0.15
cut via2 [expr {$XR + 1.2}] -1.5 [expr {$XR + 3.8}] -0.2
wire metal3 [expr {$XR + 1.0}] -1.6 [expr {$XR + 4.0}] -0.1
cut via3 [expr {$XR + 1.2}] -1.5 [expr {$XR + 3.8}] -0.2
# vdd from the top of R2
set yh [head $r2 1]
wire metal2 [expr {$XR - 2.6}] [expr {$yh - 1.0}] [expr {$XR + 2.6}] [lindex $VDD_RAIL 1]
cut via2 [expr {$XR - 2.4}] [expr {[lindex $VDD_RAIL 0] + 0.3}] [expr {$XR + 2.4}] [expr {[lindex $VDD_RAIL 1] - 0.3}]
# nf: bottom of R3 up to metal4 and over to the C2 top plates
set yh [head $r3 -1]
wire metal2 [expr {$XR - 2.6}] [expr {$yh - 1.0}] [expr {$XR + 2.6}] [expr {$yh + 1.0}]
cut via2 [expr {$XR - 0.6}] [expr {$yh - 0.6}] [expr {$XR + 0.6}] [expr {$yh + 0.6}]
wire metal3 [expr {$XR - 0.8}] [expr {$yh - 0.8}] [expr {$XR + 0.8}] [expr {$yh + 0.8}]
cut via3 [expr {$XR - 0.6}] [expr {$yh - 0.6}] [expr {$XR + 0.6}] [expr {$yh + 0.6}]
wire metal4 [expr {$XR - 1.0}] [expr {$yh - 0.8}] [expr {$XR + 1.0}] -5.0

# ---- C3 (top d, bottom gsf) ----
set C3_X0 171.0
set xc3 [expr {$C3_X0 + [mim_hx $C3_W]}]
mim C3 $C3_W $xc3 0
wire metal4 [expr {$XR + 1.0}] -1.6 [expr {$C3_X0 + 2.0}] 1.6

# ---- M3 (follower) ----
set m3 [mos sky130_fd_pr__nfet_01v8 M3 5 0.15 20 209.455 0 1 left 1.0]
bands $m3 1 1
# gsf: C3 plate to the M3 gate strip
set c3x1 [expr {$C3_X0 + 2 * [mim_hx $C3_W]}]
wire metal3 [expr {$c3x1 - 1.0}] -2.0 [expr {[dict get $m3 gx1] + 0.1}] 2.0
cut via1 [dict get $m3 gx0] -1.9 [dict get $m3 gx1] 1.9
cut via2 [expr {[dict get $m3 gx0] + 0.1}] -1.8 [expr {[dict get $m3 gx1] - 0.1}] 1.8

# ---- R4 (gsf to vdd) above C3 ----
set r4 [res 0p35 R4 10 191.0 26.0]
set yh [head $r4 -1]
wire metal3 190.0 [expr {[mim_hy $C3_W] - 1.0}] 192.0 [expr {$yh + 0.3}]
stack 191.0 $yh metal3 0.2
set yh [head $r4 1]
via via1 191.0 $yh 0.14 0.14
wire metal2 190.6 $yh 191.4 [lindex $VDD_RAIL 1]
via via2 191.0 [expr {[lindex $VDD_RAIL 0] + 1.5}] 0.3 0.3

# ---- M6 (mute switch) over M3: fd strap down, source up to vdd ----
set m6 [mos sky130_fd_pr__pfet_01v8 M6 5 0.15 60 209.455 26.0 0 left 0.3 viagt]
bands $m6 1 1
wire metal2 [expr {209.455 - 4.5}] 0.15 [expr {209.455 + 4.5}] 25.85
lassign [ring_metal sky130_fd_pr__pfet_01v8 5] r0 r1y
wire metal2 [dict get $m6 c0] 26.15 [dict get $m6 c1] [lindex $VDD_RAIL 1]
cut via1 [expr {[dict get $m6 c0] + 0.2}] [expr {26.0 - $r1y + 0.06}] [expr {[dict get $m6 c1] - 0.2}] [expr {26.0 - $r0 + 0.09}]
cut via2 [expr {[dict get $m6 c0] + 0.5}] [expr {[lindex $VDD_RAIL 0] + 0.3}] [expr {[dict get $m6 c1] - 0.5}] [expr {[lindex $VDD_RAIL 1] - 0.3}]
set xg [expr {([dict get $m6 gx0] + [dict get $m6 gx1]) / 2.0}]
via via1 $xg [expr {26.0 + [dict get $m6 b1] - 0.15}] 0.14 0.14
stub amp_g $xg [expr {26.0 + [dict get $m6 b1] - 0.15}]

# ---- R9..R14 (s to so) ----
# L is 0.51, not 0.5: the generator draws the body 0.16 um shorter than L,
# and Magic's rules want a body of at least 0.35 um (R7 likewise).
set xr0 220.5
set RPITCH 7.3
foreach nm {R9 R10 R11 R12 R13 R14} {
    set r [res 5p73 $nm 0.51 $xr0 0]
    head $r -1
    head $r 1
    set xr0 [expr {$xr0 + $RPITCH}]
}
set xrl [expr {$xr0 - $RPITCH}]
# s: M3 source band, the bottom heads, down to the M4 drain
wire metal2 [dict get $m3 c0] -2.3 [expr {$xrl + 2.8}] -0.35
# so: the top heads, up to metal4 at the right end
wire metal2 217.5 0.35 [expr {$xrl + 2.8}] 2.3
cut via2 [expr {$xrl - 2.5}] 0.6 [expr {$xrl + 2.5}] 2.0
wire metal3 [expr {$xrl - 2.7}] 0.4 [expr {$xrl + 2.7}] 2.2
cut via3 [expr {$xrl - 2.5}] 0.6 [expr {$xrl + 2.5}] 2.0

# ---- M4 (sink) under the follower, gate strip on the right ----
set m4 [mos sky130_fd_pr__nfet_01v8 M4 5 0.5 76 231.0 -20.0 1 right 0.3 viagb]
bands $m4 1 1
foreach xa {205.0 240.0} {
    wire metal2 $xa -19.85 [expr {$xa + 8.0}] -2.3
}
lassign [ring_metal sky130_fd_pr__nfet_01v8 5] r0 r1y
wire metal2 [dict get $m4 c0] [lindex $VSS_RAIL 1] [dict get $m4 c1] -20.15
cut via1 [expr {[dict get $m4 c0] + 0.2}] [expr {-20.0 + $r0 - 0.09}] [expr {[dict get $m4 c1] - 0.2}] [expr {-20.0 + $r1y - 0.06}]
set xg [expr {([dict get $m4 gx0] + [dict get $m4 gx1]) / 2.0}]
via via1 $xg [expr {-20.0 + [dict get $m4 b1] - 0.15}] 0.14 0.14
stub gsk $xg [expr {-20.0 + [dict get $m4 b1] - 0.15}]

# ---- C4 array (top plates so, bottom plates out), R5 and the out port ----
set C4_X0 266.0
set C4_Y0 [expr {-(2 * (2 * [mim_hy $C4_W] + 1.2) - 1.2) / 2.0}]
lassign [mim_array {C4a C4b C4c C4d} $C4_W 2 2 $C4_X0 $C4_Y0] c4x1 c4y1 c4gaps
wire metal4 [expr {$xrl - 2.7}] [expr {[lindex $c4gaps 0] - 0.3}] [expr {$C4_X0 + 17.0}] 2.2
wire metal3 $c4x1 -3.0 $WIDTH 3.0
port_label out metal3 [expr {$WIDTH - 1.0}] -3.0 $WIDTH 3.0
set r5 [res 0p35 R5 1.2 332.0 -38.5]
set yh [head $r5 1]
wire metal3 330.0 [expr {$yh - 0.3}] 333.0 -2.0
stack 332.0 $yh metal3 0.2
set yh [head $r5 -1]
wire metal1 331.85 $v1 332.15 $yh

# ---- g1 to the channel from the top of the C1 plate ----
wire metal3 69.4 [expr {$c1y1 - 0.5}] 70.6 [expr {$c1y1 + 1.6}]
via via2 70.0 [expr {$c1y1 + 1.0}] 0.2 0.2
stub g1 70.0 [expr {$c1y1 + 1.0}]

# ----------------------------------------------------------------------------
# Bias, mute and enable row, left to right
# ----------------------------------------------------------------------------
set N sky130_fd_pr__nfet_01v8
set P sky130_fd_pr__pfet_01v8
set x 6.0
set x [row_res 1p41 R18 4.0 [expr {$x + 1.4}] ib vm]
set x [row_res 1p41 R19 4.0 [expr {$x + 2.4}] ib vm]
set x [row_mos $N M13 8 0.15 4 [expr {$x + 4.0}] ib vb xr]
set x [row_mos $N M5 8 0.15 4 [expr {$x + 4.0}] vb xr vss]
set x [row_res 1p41 R6 2.6 [expr {$x + 2.4}] vm vb]
set x [row_res 1p41 R15 2.6 [expr {$x + 2.4}] vm vb]
set x [row_res 0p69 R7 0.51 [expr {$x + 2.0}] vb g1]
set x [row_mim C5a $C5_W [expr {$x + 2.0}] vb vss]
set x [row_mim C5b $C5_W [expr {$x + 2.0}] vb vss]
set x [row_res 0p35 R8 5 [expr {$x + 2.0}] vb gsk]
set x [row_res 0p35 R16 8 [expr {$x + 2.0}] ib vcas]
set x [row_mim C6 $C6_W [expr {$x + 2.0}] vcas vss]
set x [row_mos $N M7 4 0.15 1 [expr {$x + 3.0}] vb pn vss]
set x [row_mos $N M10 4 0.15 2 [expr {$x + 3.0}] vm pb pn]
set x [row_mos $P M8 8 0.35 1 [expr {$x + 3.5}] pb pb vdd]
set x [row_res 0p35 R17 5 [expr {$x + 3.0}] pb pg]
set x [row_mim C7 $C7_W [expr {$x + 2.0}] pg vdd]
set x [row_mos $P M14 0.84 0.15 1 [expr {$x + 3.5}] en enb vdd]
set x [row_mos $N M15 0.42 0.15 1 [expr {$x + 3.0}] en enb vss]
set x [row_mos $N M16 0.42 4 1 [expr {$x + 4.0}] enb g1 vss]
set x [row_mos $N M17 0.42 4 1 [expr {$x + 4.0}] enb vb vss]
set x [row_mos $N M18 0.42 4 1 [expr {$x + 4.0}] enb vcas vss]
set x [row_mos $N M19 0.42 4 1 [expr {$x + 4.0}] enb gsk vss]
set x [row_mos $P M11 0.84 0.15 1 [expr {$x + 3.5}] amp_on amp_b vdd]
set x [row_mos $N M12 0.42 0.15 1 [expr {$x + 3.0}] amp_on amp_b vss]
set x [row_mos $N M20 5 0.15 8 [expr {$x + 4.0}] amp_b g1 vb]
set x [row_res 0p35 R20 30 [expr {$x + 2.0}] amp_b amp_g]
set x [row_mim C8 $C8_W [expr {$x + 2.0}] amp_g vdd]
set ROW_END $x

# ---- tracks, to the left edge for the ports ----
foreach {net yt} $TRACKS {
    set xs [lsort -real $SPAN($net)]
    set xa [expr {$net in {ib amp_on en} ? 0 : [lindex $xs 0] - 0.4}]
    wire metal3 $xa [expr {$yt - 0.25}] [expr {[lindex $xs end] + 0.4}] [expr {$yt + 0.25}]
    if {$net in {ib amp_on en}} {
        port_label $net metal3 0 [expr {$yt - 0.25}] 1.0 [expr {$yt + 0.25}]
    }
}
wire metal3 0 [lindex $VSS_TRACK 0] $WIDTH [lindex $VSS_TRACK 1]

# ---- stub clearance check: metal2 of different nets ----
set clashes 0
foreach a $STUBS {
    foreach b $STUBS {
        lassign $a na ax0 ax1 ay0 ay1
        lassign $b nb bx0 bx1 by0 by1
        if {$na ne $nb && $ax0 < $bx1 + 0.14 && $bx0 < $ax1 + 0.14 && $ay0 < $by1 && $by0 < $ay1} {
            puts "stub clash: $a / $b"
            incr clashes
        }
    }
}

# ----------------------------------------------------------------------------
set errors [drc_errors]
puts "layout: gain_stage, row ends at [format %.1f $ROW_END] um, stub clashes [expr {$clashes / 2}], Magic DRC errors: $errors"
write_cell gain_stage
finish
