# ============================================================================
# bias_gen.tcl  bias generator drawn from the kit's device generators
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc bias_gen.tcl
# run from build/layout/bias_gen: writes bias_gen.mag and the generated device
# cells there, and bias_gen.gds one folder up.
#
# Rows from the bottom: start-up and enable nfets, their pfets, the beta
# multiplier pair with R1, the cascode pair with R2, then the pfet block of
# five rows (M5, M5, M3/M4, M5, M5). Every device keeps its generated guard
# ring, and the rings of a row are joined in li and tied once at its left end.
# Drains and gates leave upwards in metal2, sources downwards, to metal3
# tracks in the channel between rows; every track runs right to a metal4
# spine of its net.

source [file join [file dirname [info script]] kit.tcl]

# ----------------------------------------------------------------------------
# Rows: device, generator, parameters, column nets from the left, gate net
# ----------------------------------------------------------------------------
# A resistor lists its top head, then its bottom head. M3 and M4 share one
# row of 48 fingers, drains in the order ABBA so both have one centroid.
proc m34_nets {} {
    set nets {}
    for {set k 0} {$k <= 48} {incr k} {
        if {$k % 2 == 0} {
            lappend nets vdd
        } else {
            lappend nets [expr {(($k / 2) % 4) in {0 3} ? "p1" : "n2"}]
        }
    }
    return $nets
}
proc m5_nets {} {
    set nets {}
    for {set k 0} {$k <= 48} {incr k} { lappend nets [expr {$k % 2 ? "ib" : "vdd"}] }
    return $nets
}
set N sky130_fd_pr__nfet_01v8
set P sky130_fd_pr__pfet_01v8
set PFET_ROW [list $P {w 5 l 1 nf 48}]
set ROWS [list \
    [list vss [list \
        [list M7  $N {w 0.42 l 0.15 nf 1} {vss n1}  enb] \
        [list M9  $N {w 0.42 l 0.15 nf 1} {vss enb} en] \
        [list M11 $N {w 2 l 0.15 nf 1}    {vss s}   n1] \
        [list M12 $N {w 1 l 0.15 nf 1}    {vss n2}  s] \
        [list M13 $N {w 0.42 l 0.15 nf 1} {vss s}   enb] \
        [list M16 $N {w 1 l 0.15 nf 1}    {vss ib}  enb]]] \
    [list vdd [list \
        [list M6  $P {w 0.42 l 0.15 nf 1} {vdd n2}  en] \
        [list M8  $P {w 0.84 l 0.15 nf 1} {vdd enb} en] \
        [list M10 $P {w 0.42 l 2 nf 1}    {vdd s}   enb]]] \
    [list vss [list \
        [list R1  sky130_fd_pr__res_high_po_1p41 {l 5}   {vss ns} {}] \
        [list M2a $N {w 4 l 0.15 nf 2}    {ns x2 ns} n1] \
        [list M1  $N {w 4 l 0.15 nf 1}    {vss x1}   n1] \
        [list M2b $N {w 4 l 0.15 nf 2}    {ns x2 ns} n1]]] \
    [list vss [list \
        [list R2  sky130_fd_pr__res_high_po_0p35 {l 4.5} {p1 n1} {}] \
        [list M15a $N {w 2 l 0.15 nf 2}   {x2 n2 x2} p1] \
        [list M14 $N {w 2 l 0.15 nf 1}    {x1 n1}    p1] \
        [list M15b $N {w 2 l 0.15 nf 2}   {x2 n2 x2} p1]]] \
    [list vdd [list [concat M5a $PFET_ROW [list [m5_nets] n2]]]] \
    [list vdd [list [concat M5b $PFET_ROW [list [m5_nets] n2]]]] \
    [list vdd [list [concat M3_M4 $PFET_ROW [list [m34_nets] n2]]]] \
    [list vdd [list [concat M5c $PFET_ROW [list [m5_nets] n2]]]] \
    [list vdd [list [concat M5d $PFET_ROW [list [m5_nets] n2]]]] \
]
# rows 3 and 4 share their slot widths, so M15 stands over M2 and M14 over M1
set SHARED_SLOTS {2 3}
set PORTS {vdd vss en ib}
set SPINES {vdd vss en ib n1 n2 p1 x1 x2 ns s enb}

set GAP        2.0      ;# ring to ring in a row
set TRACK      1.0      ;# metal3 track pitch in a channel
set MARGIN     0.8      ;# row edge to the first track
set SPINE      1.2      ;# metal4 spine pitch

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc wire {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}
proc rect {layer x y hx hy} { wire $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}] }

proc put {def name x y} {
    box position [on_grid $x]um [on_grid $y]um
    getcell $def 0 child 0 0
    identify $name
}

# ----------------------------------------------------------------------------
# Geometry of a generated device (device-local um), as the generators draw it
# ----------------------------------------------------------------------------
# returns: ring half width, ring half height, list of {x y net direction}
# terminals, gate bar rows (or none)
proc shape {gen params nets gate} {
    if {[string match *res_high_po* $gen]} {
        set l [dict get $params l]
        set w [expr {[string match *1p41 $gen] ? 1.41 : 0.35}]
        set head [expr {$l / 2.0 + 1.0}]
        set terms [list [list 0 $head [lindex $nets 0] up] [list 0 -$head [lindex $nets 1] down]]
        return [list [expr {$w / 2.0 + 0.65}] [expr {$l / 2.0 + 2.73}] $terms {}]
    }
    set w  [dict get $params w]
    set l  [dict get $params l]
    set nf [dict get $params nf]
    set pfet [string match *pfet* $gen]
    set pitch [expr {($pfet || $nf == 1) ? $l + 0.29 : $l + 0.33}]
    set terms {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {($k - $nf / 2.0) * $pitch}]
        lappend terms [list $x 0 [lindex $nets $k] [expr {$k % 2 ? "up" : "down"}]]
    }
    set last [expr {$nf / 2.0 * $pitch}]
    set rx [expr {$last + 0.655}]
    set ry [expr {$w / 2.0 + ($pfet ? 0.915 : 0.87)}]
    lassign [expr {$pfet ? {0.205 0.435 0.165} : {0.16 0.39 0.095}}] p0 p1 inset
    set bars [list [expr {$w / 2.0 + $p0}] [expr {$w / 2.0 + $p1}] [expr {$last - $inset}]]
    # gate strip left of the ring, leaving upwards
    lappend terms [list [expr {-$rx - 0.5}] 0 $gate up]
    return [list $rx $ry $terms $bars]
}

# ----------------------------------------------------------------------------
# Plan: shapes, slot positions, row heights
# ----------------------------------------------------------------------------
drc euclidean on
load bias_gen -silent

set nrows [llength $ROWS]
for {set r 0} {$r < $nrows} {incr r} {
    lassign [lindex $ROWS $r] supply devices
    set half($r) 0
    set slots($r) {}
    foreach dev $devices {
        lassign $dev name gen params nets gate
        set sh [shape $gen $params $nets $gate]
        set shapes($r,$name) $sh
        lappend slots($r) [lindex $sh 0]
        set extra [expr {$supply eq "vdd" ? 0.18 : 0.0}]
        set half($r) [expr {max($half($r), [lindex $sh 1] + $extra)}]
    }
}
foreach r $SHARED_SLOTS {
    set other [expr {$r == [lindex $SHARED_SLOTS 0] ? [lindex $SHARED_SLOTS 1] : [lindex $SHARED_SLOTS 0]}]
    set merged {}
    foreach a $slots($r) b $slots($other) { lappend merged [expr {max($a, $b)}] }
    set wide($r) $merged
}

# terminals in absolute x (y still device-local), by row
set x0 3.0
set right 0
for {set r 0} {$r < $nrows} {incr r} {
    lassign [lindex $ROWS $r] supply devices
    set widths [expr {[info exists wide($r)] ? $wide($r) : $slots($r)}]
    set pfet_block [expr {[llength $devices] == 1}]
    set x [expr {$pfet_block ? $x0 + 8.0 : $x0}]
    set place($r) {}
    foreach dev $devices hw $widths {
        set name [lindex $dev 0]
        set x [expr {$x + $hw}]
        lappend place($r) [list $name $x]
        set x [expr {$x + $hw + $GAP}]
    }
    set right [expr {max($right, $x)}]
}

# channel c lies above row c - 1 and below row c; lower tracks take the
# upward terminals of the row below, upper tracks the downward ones above
proc term_nets {r dir} {
    global ROWS shapes
    set nets {}
    lassign [lindex $ROWS $r] supply devices
    if {$dir eq "down"} { lappend nets $supply }
    foreach dev $devices {
        foreach t [lindex $shapes($r,[lindex $dev 0]) 2] {
            if {[lindex $t 3] eq $dir && [lindex $t 2] ni $nets} { lappend nets [lindex $t 2] }
        }
    }
    return $nets
}
set y 0.0
for {set c 0} {$c <= $nrows} {incr c} {
    set lower [expr {$c > 0 ? [term_nets [expr {$c - 1}] up] : {}}]
    set upper [expr {$c < $nrows ? [term_nets $c down] : {}}]
    set y [expr {$y + $MARGIN}]
    foreach net $lower { set track($c,up,$net) $y; set y [expr {$y + $TRACK}] }
    foreach net $upper { set track($c,down,$net) $y; set y [expr {$y + $TRACK}] }
    set y [expr {$y - $TRACK + $MARGIN}]
    if {$c < $nrows} {
        set rowy($c) [expr {$y + $half($c)}]
        set y [expr {$y + 2 * $half($c)}]
    }
}
set height $y
set spinex0 [expr {$right + 1.5}]
set i 0
foreach net $SPINES { set spinex($net) [expr {$spinex0 + $i * $SPINE}]; incr i }
set width [expr {$spinex0 + [llength $SPINES] * $SPINE + 0.9}]

# ----------------------------------------------------------------------------
# Devices, gate bars, ring bridges and ties
# ----------------------------------------------------------------------------
proc escape {x y ty} {
    rect metal1 $x $y 0.13 0.16
    rect via1 $x $y 0.13 0.13
    rect metal2 $x $y 0.13 0.16
    wire metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
    rect metal2 $x $ty 0.2 0.25
    rect via2 $x $ty 0.2 0.2
}
array set span {}
proc reach {c net x} {
    global span
    if {![info exists span($c,$net)]} { set span($c,$net) [list $x $x] }
    lassign $span($c,$net) a b
    set span($c,$net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}

for {set r 0} {$r < $nrows} {incr r} {
    lassign [lindex $ROWS $r] supply devices
    set yc $rowy($r)
    set prev {}
    foreach dev $devices at $place($r) {
        lassign $dev name gen params nets gate
        set xc [lindex $at 1]
        lassign $shapes($r,$name) rx ry terms bars
        put [devdef $gen $params] $name $xc $yc
        # gate pads joined by a bar above and below, and a strip left of the ring
        if {$bars ne {}} {
            lassign $bars b0 b1 bx
            set xl [expr {$xc - $rx - 0.65}]
            wire metal1 $xl [expr {$yc + $b0}] [expr {$xc + $bx}] [expr {$yc + $b1}]
            wire metal1 $xl [expr {$yc - $b1}] [expr {$xc + $bx}] [expr {$yc - $b0}]
            wire metal1 $xl [expr {$yc - $b1}] [expr {$xl + 0.3}] [expr {$yc + $b1}]
        }
        foreach t $terms {
            lassign $t tx ty net dir
            set x [expr {$xc + $tx}]
            set c [expr {$dir eq "up" ? $r + 1 : $r}]
            escape $x [expr {$yc + $ty}] $track($c,$dir,$net)
            reach $c,$dir $net $x
        }
        # rings joined in li across the gap
        if {$prev ne {}} {
            wire locali [expr {$prev - 0.1}] [expr {$yc - 0.15}] [expr {$xc - $rx + 0.1}] [expr {$yc + 0.15}]
        } else {
            # tie of the row's rings to its supply
            set xt [expr {$xc - $rx - 1.4}]
            wire locali $xt [expr {$yc - 0.15}] [expr {$xc - $rx + 0.1}] [expr {$yc + 0.15}]
            rect locali $xt $yc 0.2 0.2
            rect viali $xt $yc 0.1 0.1
            escape $xt $yc $track($r,down,$supply)
            reach $r,down $supply $xt
        }
        set prev [expr {$xc + $rx}]
    }
    if {$supply eq "vdd"} {
        set first [lindex $place($r) 0 1]
        set fx [lindex $shapes($r,[lindex $devices 0 0]) 0]
        wire nwell [expr {$first - $fx - 2.0}] [expr {$yc - $half($r)}] [expr {$prev + 0.18}] [expr {$yc + $half($r)}]
    }
}

# ----------------------------------------------------------------------------
# Tracks and spines
# ----------------------------------------------------------------------------
foreach key [lsort [array names track]] {
    lassign [split $key ,] c dir net
    set ty $track($key)
    lassign $span($c,$dir,$net) a b
    set sx $spinex($net)
    wire metal3 [expr {$a - 0.3}] [expr {$ty - 0.3}] [expr {$sx + 0.3}] [expr {$ty + 0.3}]
    rect via3 $sx $ty 0.2 0.2
    lappend spiny($net) $ty
}
foreach net $SPINES {
    set ys [lsort -real $spiny($net)]
    set top [expr {[lindex $ys end] + 0.3}]
    if {$net in $PORTS} { set top [expr {$height - 0.2}] }
    wire metal4 [expr {$spinex($net) - 0.3}] [expr {[lindex $ys 0] - 0.3}] [expr {$spinex($net) + 0.3}] $top
}

# ----------------------------------------------------------------------------
# Ports on the spines, at the top edge
# ----------------------------------------------------------------------------
set index 1
foreach net $PORTS {
    wire metal4 [expr {$spinex($net) - 0.3}] [expr {$height - 1.2}] [expr {$spinex($net) + 0.3}] [expr {$height - 0.2}]
    label $net c metal4
    port make $index
    incr index
}

set errors [drc_errors]
puts "layout: bias_gen [format %.1f $width] x [format %.1f $height] um, Magic DRC errors: $errors"
write_cell bias_gen
finish
