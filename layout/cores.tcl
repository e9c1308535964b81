# ============================================================================
# cores.tcl  the three bit cores, drawn from the kit's device generators
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cores.tcl
# run from build/layout/cores (make layout): writes CELL.mag and the generated
# device cells there, and CELL.gds one folder up.
#
# Plan of one core (um, y = 0 the centre line):
#   the high-pass arm above, the low-pass arm below, each the other's mirror
#   image; left to right: rfi strip (metal2), switch A (drain to rfi), route
#   to the a-side inductor terminal (metal3), the arm's MIM column, route to
#   the b-side terminal (metal4), switch B (drain to rfo), rfo strip.
#   Each gate resistor stands just outside its switch's guard ring, the rings
#   joined in li; the resistors' far heads meet on the gate bus at the arm's
#   outer edge. A metal1 vss bus on the centre line takes the guard rings of
#   all four switches (and through them the resistors' rings) and the
#   low-pass shunt MIMs' bottom plates: one ground.
# Ports are labelled in this cell at its edge: rfi rfo and vss on the left and
# right, the gate bus and the inductor terminals at each arm's outer edge.

source [file join [file dirname [info script]] kit.tcl]

# ----------------------------------------------------------------------------
# Sizes: the schematics' values, in one place (a change goes in both)
# ----------------------------------------------------------------------------
# nf     fingers of each switch of the arm (5 um fingers, L 0.15)
# rl     gate resistor length, res_high_po 0.35 um wide
# cw     MIM side (W = L)
# names  instance names as in the schematic: switch A, switch B, resistor A,
#        resistor B, then the MIMs from the centre line outwards. High-pass:
#        top plates alternate a side, b side (the series pair facing opposite
#        ways); low-pass: the a-side shunt, then the b-side shunt.
set SIZES {
    bit45_core {
        hp {nf 48 rl 9.66 cw 27.04 names {M1 M2 R1 R2 C1 C2 C3 C4}}
        lp {nf 56 rl 8.14 cw 9.08  names {M3 M4 R3 R4 C5 C6}}
    }
    bit180_core {
        hp {nf 28 rl 17.24 cw 18.46 names {M1 M2 R1 R2 C1 C2}}
        lp {nf 20 rl 24.53 cw 23.70 names {M3 M4 R3 R4 C3 C4}}
    }
    bit90_core {
        hp {nf 52 rl 8.84 cw 23.28 names {M1 M2 R1 R2 C1 C2}}
        lp {nf 50 rl 9.23  cw 13.11 names {M3 M4 R3 R4 C3 C4}}
    }
}
set FINGER_W 5
set GATE_L   0.15
set PORTS    {rfi rfo gh gl vss hp_a hp_b lp_a lp_b}

# ----------------------------------------------------------------------------
# Geometry of the generated devices (device-local um, centred on the origin),
# as the kit's generators draw them with these parameters
# ----------------------------------------------------------------------------
set PITCH 0.48                          ;# finger pitch of a 0.15 um nfet
proc ring_half {nf} { expr {0.655 + 0.24 * $nf} }    ;# nfet guard ring, outer edge of li
set RING_Y   3.37                       ;# nfet ring outer edge (y); inner 3.2
set PAD_Y    {2.66 2.89}                ;# nfet gate pads in metal1 (top row; bottom mirrored)
set SD_Y     2.5                        ;# nfet source/drain columns reach +/-2.5 in metal1
proc res_ring {rl} { expr {$rl / 2.0 + 2.73} }       ;# resistor ring outer edge (y)
proc res_head {rl} { list [expr {$rl / 2.0 - 0.055}] [expr {$rl / 2.0 + 2.05}] }
proc cap_m3 {cw} { list [expr {$cw / 2.0 + 0.93}] [expr {$cw / 2.0 + 0.2}] } ;# plate half sizes x y
# top plate metal4 (x from, x to) and bottom-plate metal4 strip (x from, x to),
# for the generator's orientation (strip on the +x side)
proc cap_top   {cw} { list [expr {-$cw / 2.0 - 0.535}] [expr {$cw / 2.0 - 0.925}] }
proc cap_strip {cw} { list [expr {$cw / 2.0 + 0.43}] [expr {$cw / 2.0 + 0.91}] }

# ----------------------------------------------------------------------------
# Drawing helpers: x is absolute, y is arm-local (away from the centre line)
# and mirrored by SY for the low-pass arm
# ----------------------------------------------------------------------------
set SY 1
proc wire {layer x1 y1 x2 y2} {
    global SY
    set ya [expr {$SY * $y1}]
    set yb [expr {$SY * $y2}]
    if {$ya > $yb} { lassign [list $ya $yb] yb ya }
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    box values [on_grid $x1]um [on_grid $ya]um [on_grid $x2]um [on_grid $yb]um
    paint $layer
}


# place a device cell with its origin at (x, y arm-local); flip mirrors it in x
proc put {def name x y {flip 0}} {
    global SY
    set orient [expr {$SY > 0 ? ($flip ? "h" : "0") : ($flip ? "180" : "v")}]
    box position [on_grid $x]um [on_grid [expr {$SY * $y}]]um
    getcell $def $orient child 0 0
    identify $name
}

proc port_label {name layer x1 y1 x2 y2 index} {
    wire $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# ----------------------------------------------------------------------------
# One core
# ----------------------------------------------------------------------------
set CENTRE_BUS 0.75     ;# vss bus on the centre line, half height
set SW_Y       4.0      ;# switch centre (arm-local y)
set RING_GAP   0.5      ;# switch ring to resistor ring, bridged in li
set CAP_Y0     2.0      ;# lower edge of the first MIM's bottom plate
set CAP_GAP    2.0      ;# plate to plate up the MIM column
set STRIP_W    2.0      ;# rfi and rfo strips, routes
set ROUTE_GAP  1.5      ;# route to a MIM plate (metal3 keeps 1.34 um off a foreign MIM)

proc draw_core {cell sizes} {
    global SY FINGER_W GATE_L PITCH RING_Y PAD_Y SD_Y CENTRE_BUS SW_Y RING_GAP CAP_Y0 \
        CAP_GAP STRIP_W ROUTE_GAP PORTS
    load $cell -silent
    # ---- sizes of both arms and the common x plan ----
    foreach arm {hp lp} {
        set a [dict get $sizes $arm]
        set nf($arm) [dict get $a nf]
        set rl($arm) [dict get $a rl]
        set cw($arm) [dict get $a cw]
        set names($arm) [dict get $a names]
        set ro($arm) [ring_half $nf($arm)]
        lassign [cap_m3 $cw($arm)] px($arm) py($arm)
    }
    set romax [expr {max($ro(hp), $ro(lp))}]
    set romin [expr {min($ro(hp), $ro(lp))}]
    set stack [expr {2 * max($px(hp), $px(lp))}]
    set xa   [expr {$STRIP_W + 1.5 + $romax}]                ;# switch A centre
    set lr0  [expr {$xa + $romax + 1.0}]                     ;# a-side route (metal3)
    set lr1  [expr {$lr0 + $STRIP_W}]
    set xc   [expr {$lr1 + $ROUTE_GAP + $stack / 2.0}]       ;# MIM column centre
    set rr0  [expr {$xc + $stack / 2.0 + $ROUTE_GAP}]        ;# b-side route (metal4)
    set rr1  [expr {$rr0 + $STRIP_W}]
    set xb   [expr {$rr1 + 1.2 + $romax}]                    ;# switch B centre
    set xo0  [expr {$xb + $romax + 1.5}]                     ;# rfo strip
    set width [expr {$xo0 + $STRIP_W}]
    set xra  [expr {$xa - $romin + 1.4}]                     ;# gate resistors
    set xrb  [expr {$xb - $romin + 1.4}]

    # ---- centre line: vss bus ----
    set SY 1
    wire metal1 0 -$CENTRE_BUS $width $CENTRE_BUS
    port_label vss metal1 0 -$CENTRE_BUS 1.0 $CENTRE_BUS [expr {[lsearch $PORTS vss] + 1}]

    foreach arm {hp lp} sy {1 -1} gate {gh gl} na {hp_a lp_a} nb {hp_b lp_b} {
        set SY $sy
        set caps [lassign $names($arm) nma nmb nra nrb]
        set n $nf($arm)
        set r $ro($arm)
        # ---- switches: same orientation, drain (odd columns) to the common node ----
        set mdef [devdef sky130_fd_pr__nfet_01v8 [list w $FINGER_W l $GATE_L nf $n viagb 100]]
        lassign $PAD_Y p0 p1
        foreach x [list $xa $xb] nm [list $nma $nmb] {
            put $mdef $nm $x $SW_Y
            # source/drain columns up to metal2: drain bus over the outer half,
            # source bus over the inner half
            for {set k 0} {$k <= $n} {incr k} {
                set xk [expr {$x + ($k - $n / 2.0) * $PITCH}]
                wire metal1 [expr {$xk - 0.13}] [expr {$SW_Y - $SD_Y}] [expr {$xk + 0.13}] [expr {$SW_Y + $SD_Y}]
                if {$k % 2} {
                    wire via1 [expr {$xk - 0.13}] [expr {$SW_Y + 0.3}] [expr {$xk + 0.13}] [expr {$SW_Y + 2.3}]
                } else {
                    wire via1 [expr {$xk - 0.13}] [expr {$SW_Y - 2.3}] [expr {$xk + 0.13}] [expr {$SW_Y - 0.3}]
                }
            }
            # gate pads: odd fingers on the outer row, even on the inner, joined
            # by two bars and a strip left of the ring
            set xl [expr {$x - $r - 0.6}]
            set xtop [expr {$x + ($n - 1) / 2.0 * $PITCH + 0.145}]
            set xbot [expr {$x + ($n - 3) / 2.0 * $PITCH + 0.145}]
            wire metal1 $xl [expr {$SW_Y + $p0}] $xtop [expr {$SW_Y + $p1}]
            wire metal1 $xl [expr {$SW_Y - $p1}] $xbot [expr {$SW_Y - $p0}]
            wire metal1 $xl [expr {$SW_Y - $p1}] [expr {$xl + 0.3}] [expr {$SW_Y + $p1}]
            # guard ring (vss, metal1 on its inner side) down to the centre bus
            wire metal1 [expr {$x - $r + 0.11}] 0 [expr {$x + $r - 0.11}] [expr {$SW_Y - $RING_Y + 0.2}]
        }
        # drain buses: A to rfi, B to rfo
        wire metal2 0 [expr {$SW_Y + 0.1}] [expr {$xa + $r}] [expr {$SW_Y + $SD_Y}]
        wire metal2 [expr {$xb - $r}] [expr {$SW_Y + 0.1}] $width [expr {$SW_Y + $SD_Y}]
        # source buses: A right to the a-side route, B left to the b-side route
        wire metal2 [expr {$xa - $r}] [expr {$SW_Y - $SD_Y}] $lr1 [expr {$SW_Y - 0.1}]
        wire metal2 $rr0 [expr {$SW_Y - $SD_Y}] [expr {$xb + $r}] [expr {$SW_Y - 0.1}]

        # ---- MIM column: plates from CAP_Y0 outwards ----
        set c $cw($arm)
        set cdef [devdef sky130_fd_pr__cap_mim_m3_1 [list w $c l $c]]
        set cys {}
        for {set i 0} {$i < [llength $caps]} {incr i} {
            lappend cys [expr {$CAP_Y0 + $py($arm) + $i * (2 * $py($arm) + $CAP_GAP)}]
        }
        # ---- gate resistors beside the switch rings (li joins the rings) ----
        set rdef [devdef sky130_fd_pr__res_high_po_0p35 [list l $rl($arm)]]
        set ring0 [expr {$SW_Y + $RING_Y + $RING_GAP}]
        set yr [expr {$ring0 + [res_ring $rl($arm)]}]
        set h0 [lindex [res_head $rl($arm)] 0]
        set top [expr {max([lindex $cys end] + $py($arm), $yr + [res_ring $rl($arm)]) + 1.5}]
        foreach x [list $xra $xrb] nm [list $nra $nrb] {
            put $rdef $nm $x $yr
            wire locali [expr {$x - 0.825}] [expr {$SW_Y + $RING_Y - 0.17}] [expr {$x + 0.825}] [expr {$ring0 + 0.17}]
            wire metal1 [expr {$x - 0.125}] [expr {$SW_Y + $p0}] [expr {$x + 0.125}] [expr {$yr - $h0}]
            wire metal1 [expr {$x - 0.125}] [expr {$yr + $h0}] [expr {$x + 0.125}] [expr {$top - 0.3}]
        }
        wire metal1 [expr {$xra - 0.3}] [expr {$top - 0.6}] [expr {$xrb + 0.3}] $top
        port_label $gate metal1 [expr {$xra - 0.3}] [expr {$top - 0.6}] [expr {$xra + 0.3}] $top \
            [expr {[lsearch $PORTS $gate] + 1}]

        # ---- routes to the inductor terminals ----
        # a side: metal3 from switch A's source bus to the outer edge
        wire metal3 $lr0 [expr {$SW_Y - $SD_Y}] $lr1 $top
        wire via2 [expr {$lr0 + 0.2}] [expr {$SW_Y - 2.3}] [expr {$lr1 - 0.2}] [expr {$SW_Y - 0.3}]
        port_label $na metal3 $lr0 [expr {$top - 1.0}] $lr1 $top [expr {[lsearch $PORTS $na] + 1}]
        # b side: switch B's source bus up to metal3, then metal4 to the outer edge
        wire metal3 $rr0 [expr {$SW_Y - $SD_Y}] $rr1 [expr {$SW_Y + 0.1}]
        wire via2 [expr {$rr0 + 0.2}] [expr {$SW_Y - 2.3}] [expr {$rr1 - 0.2}] [expr {$SW_Y - 1.4}]
        wire via3 [expr {$rr0 + 0.2}] [expr {$SW_Y - 1.0}] [expr {$rr1 - 0.2}] [expr {$SW_Y - 0.1}]
        wire metal4 $rr0 [expr {$SW_Y - 1.2}] $rr1 $top
        port_label $nb metal4 $rr0 [expr {$top - 1.0}] $rr1 $top [expr {[lsearch $PORTS $nb] + 1}]

        # ---- MIMs: even ones in the generator's orientation (top plate fed
        # from the a side, bottom-plate strip on the b side), odd ones mirrored ----
        set t0 [lindex [cap_top $c] 0]
        set s0 [lindex [cap_strip $c] 0]
        set i 0
        foreach nm $caps cy $cys {
            set odd [expr {$i % 2}]
            put $cdef $nm $xc $cy $odd
            if {!$odd} {
                # top plate from the a-side route (metal3 up to metal4)
                wire via3 [expr {$lr0 + 0.2}] [expr {$cy - 0.8}] [expr {$lr1 - 0.2}] [expr {$cy + 0.8}]
                wire metal4 $lr0 [expr {$cy - 1.0}] [expr {$xc + $t0 + 0.5}] [expr {$cy + 1.0}]
                if {$arm eq "hp"} {
                    # bottom plate (its strip) to the b-side route
                    wire metal4 [expr {$xc + $s0}] [expr {$cy - 1.0}] $rr1 [expr {$cy + 1.0}]
                }
            } else {
                # top plate to the b-side route
                wire metal4 [expr {$xc - $t0 - 0.5}] [expr {$cy - 1.0}] $rr1 [expr {$cy + 1.0}]
                if {$arm eq "hp"} {
                    # bottom plate (strip side) from the a-side route
                    wire metal3 $lr0 [expr {$cy - 1.0}] [expr {$xc - $px($arm) + 0.5}] [expr {$cy + 1.0}]
                }
            }
            incr i
        }
        if {$arm eq "lp"} {
            # shunt MIMs: bottom plates joined and taken down to the vss bus
            set y0 [expr {[lindex $cys 0] + $py($arm) - 0.5}]
            set y1 [expr {[lindex $cys end] - $py($arm) + 0.5}]
            wire metal3 [expr {$xc - 1.5}] $y0 [expr {$xc + 1.5}] $y1
            wire metal3 [expr {$xc - 2.5}] 0 [expr {$xc + 2.5}] [expr {$CAP_Y0 + 0.5}]
            wire via2 [expr {$xc + 0.3}] 0.1 [expr {$xc + 2.3}] 0.6
            wire metal2 [expr {$xc - 2.3}] 0.0 [expr {$xc + 2.3}] 0.7
            wire via1 [expr {$xc - 2.3}] 0.1 [expr {$xc - 0.3}] 0.6
        }
    }
    # ---- rfi and rfo strips join the two arms' drain buses ----
    set SY 1
    set ys [expr {$SW_Y + $SD_Y}]
    wire metal2 0 -$ys $STRIP_W $ys
    wire metal2 $xo0 -$ys $width $ys
    port_label rfi metal2 0 -0.5 $STRIP_W 0.5 [expr {[lsearch $PORTS rfi] + 1}]
    port_label rfo metal2 $xo0 -0.5 $width 0.5 [expr {[lsearch $PORTS rfo] + 1}]

    set errors [drc_errors]
    puts "layout: $cell [format %.1f $width] um wide, Magic DRC errors: $errors"
    write_cell $cell
}

# ----------------------------------------------------------------------------
drc euclidean on
foreach {cell sizes} $SIZES {
    draw_core $cell $sizes
}
finish
