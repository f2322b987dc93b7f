# Input stage leaf (cells/input_stage.spice), drawn from the kit's MOS generators.
#
#   .subckt input_stage column det gate_p sum row_en row_enb gate_n src vdda vss
#   XS1 column switch  hv PMOS  60/0.45  ng 6   column - det,  gate row_enb, bulk vdda
#   XM1 MP1            hv PMOS 1280/4    ng 16  sum - det,     gate gate_p,  bulk vdda
#   XS2 drain switch   hv NMOS  20/0.45  ng 2   sum - drain,   gate row_en,  bulk vss
#   XS3 park switch    hv NMOS  20/0.45  ng 2   vdda - drain,  gate row_enb, bulk vss
#   XM2 MN1            hv NMOS 2560/8    ng 32  drain - src,   gate gate_n,  bulk vss
#
# Floor plan (x to the right, y up; ports on the edges):
#
#   top edge     det  column row_enb                  row_en
#                        row_enb: Metal5 from XS1's gate riser to XS3's, under the top edge
#                                 vdda: Metal3 from the n+ ring to XS3, above the top rings
#                +----------------------+      +------------------------------------+
#                | XS1                  |      | XS2  XS3  vdda drop                |
#                |----------------------|      |------------------------------------|
#    gate_p  det | MP1 q  |  MP1 q      | sum  drain | MN1 q       |  MN1 q        | src gate_n
#    trunk trunk |--------+-------------| trunk trunk|-------------+---------------| trunk trunk
#                | MP1 q  |  MP1 q      |      |     | MN1 q       |  MN1 q        |
#                +----------------------+      +------------------------------------+
#   bottom edge  gate_p                 sum                            src  gate_n
#                 n-well, n+ tap ring and cross on vdda     p+ tap ring and cross on vss, and a
#                                                           p+ stripe through each MN1 quarter
#
# MP1 and MN1 are each four identical quarters (q), 2 x 2 about the array's centre, so both
# axes of a process gradient cancel at the device's centroid. A quarter of MP1 is one
# generator row of four 80 um fingers of L = 4 um; a quarter of MN1 is two such rows of four
# fingers of L = 8 um, mirrored about a p+ tap stripe between them. Each row has its source
# (det, src) on both outer columns, and a one-finger dummy at each end, so that the outer
# fingers have a poly neighbour as the inner ones do. A dummy stands on its own
# diffusion, 0.3 um from the row's, with gate, source and drain all on the tap (vdda for
# MP1, vss for MN1): it is shorted and drops out of LVS, and it loads neither det nor src.
# (Sharing the row's end diffusion would put the dummy's gate on det or src: about
# (n - 1)/n Cox of 2560 um2 of gate, a few pF of depletion capacitance on det and twice as
# much on src.)
# The tap cross between the quarters keeps every P+ point of MP1 within 15 um of an n+ tie
# (LU.a allows 20 um); the p+ cross gives MN1 the same ring on every quarter.
# LU.b asks the same of every n+ point of MN1 and a p+ tie: a row of eight fingers at 8.38 um
# pitch would put its middle 41 um from the nearest tie, so the row is split in two about a p+
# stripe. A row of four fingers with its dummies then spans 38.8 um between stripes, and no n+
# point of MN1 is more than 19.4 um from a tie. MN1's dummies are 1 um long for that: two 8 um
# dummies would stretch the span to 52.8 um, while the end finger's poly neighbour is the
# dummy's near edge whatever its length. MP1's dummies keep its L of 4 um.
#
# Wiring: each finger's source and drain carry a Metal2 stripe from the generator. Metal3
# straps run across the fingers (via2 only on the stripes of their own net) and end on
# Metal4 trunks beside each array: det and gate_p on the left of MP1, sum between the arrays
# where the drain switch sits, MN1's drain beside it, src and gate_n on the right of MN1.
# sum and det are 3 um trunks reached by straps 4 um wide; the two gate trunks stay at the
# outer edges and run nowhere near row_en and row_enb, which leave from the switch row at
# the top edge.
# The park switch XS3 sits right of XS2 in the same row and shares its drain strap. Its gate
# riser joins XS1's (the row_enb port) by a Metal5 bar under the top edge, and its vdda side
# reaches the n+ ring by a Metal3 bar above the top rings: the NMOS half has no vdda of its
# own. The two bars cross only each other, the p+ ring and the row_en and row_enb risers,
# far from gate_p and gate_n.
#
# Everything is placed in a work cell and flattened into input_stage at the end: the tap
# ring and cross are then one drawn shape per layer, so Magic cuts one contact array on
# their crossings instead of two overlapping ones, and the thick-oxide marker is grown
# over the whole of each region at once.

namespace eval input_stage {
    # tap stripes: 0.7 um of active, a row of contacts along the middle, Metal1 over all of it
    variable wt 0.7
    # device active to tap active (the P+ implant of an hv PMOS reaches 0.4 um past its gate)
    variable gx 0.5
    # gate poly end to tap active; the gate pads' Metal1 stays 0.34 um from the tap's
    variable gy 0.3
    # a dummy's diffusion to its row's (Act.b asks 0.21 um)
    variable dgap 0.3
    # fingers 80 um wide: source and drain stripes end at +-39.97, the poly at +-40.37
    variable fw 80.0
    variable poly_end 40.37
    # gate pads of the generator (Metal2 over the poly contacts), y from the row centre
    variable pad_lo 40.075
    variable pad_hi 40.365
}

# snap to the 5 nm grid
proc input_stage::g {v} { return [expr {round($v * 200.0) / 200.0}] }

# paint one rectangle (um)
proc input_stage::rect {layer x1 y1 x2 y2} {
    set x1 [g $x1]; set y1 [g $y1]; set x2 [g $x2]; set y2 [g $y2]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# one generator cell, its origin (the device's centre) at x, y
proc input_stage::device {name gencell x y params} {
    set cell [magic::gencell_makecell sg13g2::$gencell {*}$params]
    load input_stage_work
    box values 0 0 0 0
    box position [g $x]um [g $y]um
    getcell $cell child 0 0
    identify $name
}

# tap stripe: diffusion, contacts inset by 0.07 um, and Metal1 over the whole stripe
proc input_stage::tap {kind x1 y1 x2 y2} {
    variable wt
    if {$kind eq "n"} { set d hvnsd; set c hvnsc } else { set d hvpsd; set c hvpsc }
    rect $d $x1 $y1 $x2 $y2
    rect $c [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 $x1 $y1 $x2 $y2
}

# ring of tap stripes centred on the box x1..x2, y1..y2 (stripe centre lines)
proc input_stage::ring {kind x1 y1 x2 y2} {
    variable wt
    set h [expr {$wt / 2.0}]
    tap $kind [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
    tap $kind [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    tap $kind [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
    tap $kind [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
}

# via2 on a source/drain stripe (0.2 um wide Metal2) under a Metal3 strap y1..y2
proc input_stage::sd_via {x y1 y2} {
    rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.1}] [expr {$x + 0.1}] [expr {$y2 - 0.1}]
}

# via3 where a Metal3 strap lands on a Metal4 trunk (area x1..x2, y1..y2)
proc input_stage::trunk_via {x1 y1 x2 y2} {
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# x offset of a row's dummies (of length ld) from its centre, and the row's half width (active)
proc input_stage::dummy_dx {l nfa ld} {
    variable dgap
    set p [expr {$l + 0.38}]
    return [expr {$nfa / 2.0 * $p + 0.15 + $dgap + ($ld + 0.38) / 2.0 + 0.15}]
}
proc input_stage::half_width {l nfa ld} {
    return [expr {[dummy_dx $l $nfa $ld] + ($ld + 0.38) / 2.0 + 0.15}]
}

# One row of a big device at (xc, yc): a generator row of nfa fingers at pitch p = l + 0.38
# (columns j = 0..nfa at xc + (j - nfa/2) p, even ones the source), and a one-finger dummy of
# length ld on each side. Draws the dummies' ties to the tap and the via2s of the active
# gate pads.
proc input_stage::finger_row {name gencell xc yc l nfa ld} {
    variable fw
    variable poly_end
    variable gy
    variable pad_lo
    variable pad_hi
    set p [expr {$l + 0.38}]
    set pd [expr {$ld + 0.38}]
    set tap_in [expr {$poly_end + $gy}]
    set par [list w $fw m 1 guard 0 conn_gates 0 doports 0 full_metal 1 \
        viasrc 100 viadrn 100 viagate 100]
    device $name $gencell $xc $yc [list nf $nfa l $l {*}$par]
    set dx [dummy_dx $l $nfa $ld]
    foreach side {-1 1} tag {l r} {
        set dc [expr {$xc + $side * $dx}]
        device ${name}_d$tag $gencell $dc $yc [list nf 1 l $ld {*}$par]
        # gate pad, both columns' ends and the gap to the tap ring in one Metal1 block, top
        # and bottom: the dummy's gate, source and drain all sit on the tap
        set x1 [expr {$dc - $pd / 2.0 - 0.15}]; set x2 [expr {$dc + $pd / 2.0 + 0.15}]
        rect m1 $x1 [expr {$yc - $tap_in - 0.1}] $x2 [expr {$yc - 39.8}]
        rect m1 $x1 [expr {$yc + 39.8}] $x2 [expr {$yc + $tap_in + 0.1}]
    }
    # active gates: via2 on each gate pad (top and bottom) to the Metal3 gate straps
    for {set k 0} {$k < $nfa} {incr k} {
        set gc [expr {$xc + ($k - ($nfa - 1) / 2.0) * $p}]
        set hw [expr {$l / 2.0 - 0.5}]
        rect via2 [expr {$gc - $hw}] [expr {$yc - $pad_hi + 0.045}] \
                  [expr {$gc + $hw}] [expr {$yc - $pad_lo - 0.045}]
        rect via2 [expr {$gc - $hw}] [expr {$yc + $pad_lo + 0.045}] \
                  [expr {$gc + $hw}] [expr {$yc + $pad_hi - 0.045}]
    }
}

# x of column j of a row centred at xc
proc input_stage::col {xc l nf j} {
    return [expr {$xc + ($j - $nf / 2.0) * ($l + 0.38)}]
}

# Metal3 source/drain straps across the finger rows centred at xcs, row centre yc.
#   offsets: strap centres from the row centre, nets: "s" or "d" for each, h: strap height
#   Straps of net s run from xs_to (a trunk) to past the last source column, those of
#   net d likewise to xd_to; via2 only on the columns of the strap's own net.
proc input_stage::straps {xcs yc l nf offsets nets h xs_to xd_to sname dname} {
    variable strap
    foreach off $offsets net $nets {
        set y1 [expr {$yc + $off - $h / 2.0}]
        set y2 [expr {$yc + $off + $h / 2.0}]
        set xs {}
        foreach xc $xcs {
            for {set j 0} {$j <= $nf} {incr j} {
                set src [expr {$j % 2 == 0}]
                if {($net eq "s") == $src} {
                    set x [col $xc $l $nf $j]
                    sd_via $x $y1 $y2
                    lappend xs $x
                }
            }
        }
        set xs [lsort -real $xs]
        set to [expr {$net eq "s" ? $xs_to : $xd_to}]
        set lo [expr {min($to, [lindex $xs 0] - 0.3)}]
        set hi [expr {max($to, [lindex $xs end] + 0.3)}]
        rect m3 $lo $y1 $hi $y2
        lappend strap([expr {$net eq "s" ? $sname : $dname}]) [list $y1 $y2]
    }
}

# Metal4 trunk x1..x2 from y1 to y2, with via3 on every strap of its net
proc input_stage::trunk {net x1 x2 y1 y2} {
    variable strap
    rect m4 $x1 $y1 $x2 $y2
    foreach s $strap($net) {
        lassign $s sy1 sy2
        if {$sy2 - $sy1 < 0.8} {
            # a gate strap (0.29 um) widens to 0.8 um where it lands, to hold a via3
            set yc [expr {($sy1 + $sy2) / 2.0}]
            set sy1 [expr {$yc - 0.4}]; set sy2 [expr {$yc + 0.4}]
            rect m3 $x1 $sy1 $x2 $sy2
        }
        trunk_via $x1 $sy1 $x2 $sy2
    }
}

# lowest and highest y of the straps of a net
proc input_stage::ends {net} {
    variable strap
    set lo 1e9; set hi -1e9
    foreach s $strap($net) {
        set lo [expr {min($lo, [lindex $s 0])}]; set hi [expr {max($hi, [lindex $s 1])}]
    }
    return [list $lo $hi]
}

# Metal3 gate strap from xa to xb over the gate pads between y1 and y2
proc input_stage::gate_strap {net xa xb y1 y2} {
    variable strap
    rect m3 $xa $y1 $xb $y2
    lappend strap($net) [list $y1 $y2]
}

# A switch: generator row of nf fingers of 10 um at (xc, yc), gates joined by the generator's
# Metal1 bars (its Metal2 gate bar would sit 0.15 um from the source/drain stripes, under
# M2.b). Columns alternate net a (even) and b (odd): a Metal3 strap of net a below the
# centre runs to xa_to, one of net b above it to xb_to ("" for none), and with xriser a
# Metal4 riser takes net b from its strap to ytop. The gate leaves from the top bar's right
# end through a via stack to a Metal4 riser up to ytop; returns that riser's x range.
proc input_stage::switch_row {name gencell xc yc nf a b xa_to xb_to ytop xriser} {
    variable strap
    device $name $gencell $xc $yc [list w 10 l 0.45 nf $nf m 1 guard 0 conn_gates 1 \
        doports 0 full_metal 1 viasrc 100 viadrn 100 viagate 0]
    set p 0.83
    foreach net [list $a $b] y1 [list [expr {$yc - 4.0}] [expr {$yc + 1.0}]] \
            to [list $xa_to $xb_to] par {0 1} {
        set y2 [expr {$y1 + 3.0}]
        set xs {}
        for {set j 0} {$j <= $nf} {incr j} {
            if {$j % 2 == $par} {
                set x [expr {$xc + ($j - $nf / 2.0) * $p}]
                sd_via $x $y1 $y2
                lappend xs $x
            }
        }
        if {$to eq ""} { set to [lindex $xs 0] }
        set lo [expr {min($to, [lindex $xs 0] - 0.3)}]
        set hi [expr {max($to, [lindex $xs end] + 0.3)}]
        rect m3 $lo $y1 $hi $y2
        lappend strap($net) [list $y1 $y2]
    }
    # gate: the top Metal1 bar (y +5.115..+5.325) carried right, past the outer column by
    # 0.8 um, to a via1-via2-via3 stack and a 1 um Metal4 riser to the top edge
    set xo [expr {$xc + $nf / 2.0 * $p + 0.15}]
    set x1 [expr {$xo + 0.8}]; set x2 [expr {$x1 + 1.0}]
    rect m1 [expr {$xc}] [expr {$yc + 5.115}] $x2 [expr {$yc + 5.325}]
    rect m1 $x1 [expr {$yc + 4.9}] $x2 [expr {$yc + 5.9}]
    foreach v {via1 via2 via3} {
        rect $v [expr {$x1 + 0.1}] [expr {$yc + 5.0}] [expr {$x2 - 0.1}] [expr {$yc + 5.8}]
    }
    rect m4 $x1 [expr {$yc + 4.9}] $x2 $ytop
    set gate_riser [list $x1 $x2]
    # riser of net b (above the top ring) from its strap to the top edge
    if {$xriser ne ""} {
        rect m4 [expr {$xriser - 0.75}] [expr {$yc + 1.0}] [expr {$xriser + 0.75}] $ytop
        trunk_via [expr {$xriser - 0.75}] [expr {$yc + 1.0}] [expr {$xriser + 0.75}] [expr {$yc + 4.0}]
    }
    return $gate_riser
}

proc draw_input_stage {} {
    namespace eval input_stage {
        variable wt; variable gx; variable gy; variable poly_end; variable pad_lo; variable pad_hi
        variable strap
        array unset strap
        set h [expr {$wt / 2.0}]
        # the work cell lives in memory only
        cellname create input_stage_work
        load input_stage_work
        box values 0 0 0 0

        # ---- grid of the two arrays
        # quarter pitch: rows of 80 um fingers, tap stripe between rows
        set yp [expr {2 * ($poly_end + $gy) + $wt}]
        # MP1 quarter: 4 fingers of L = 4 um and two dummies of 4 um
        set lp 4.0; set nfp 4
        set xpp [expr {2 * ([half_width $lp $nfp $lp] + $gx) + $wt}]
        # MN1 quarter: two rows (xph apart, a p+ stripe between them) of 4 fingers of L = 8 um
        # and two dummies of 1 um
        set ln 8.0; set nfn 4; set ldn 1.0
        set xph [expr {2 * ([half_width $ln $nfn $ldn] + $gx) + $wt}]
        set xpn [expr {2 * $xph}]

        # tap stripe centre lines
        set yb 2.5                            ;# bottom ring
        set ym [expr {$yb + $yp}]             ;# between the rows: the arrays' centre line
        set ya [expr {$yb + 2 * $yp}]         ;# between the arrays and the switch row
        set ysw [expr {$ya + $h + 2.0 + 5.37}] ;# switch row centre (10 um fingers, poly 5.37)
        set yt [expr {$ysw + 5.37 + 2.0 + $h}] ;# top ring
        set rows [list [expr {$yb + $yp / 2.0}] [expr {$ym + $yp / 2.0}]]

        # x: trunks left of MP1, the PMOS well, sum and drain trunks, the NMOS ring, trunks
        set x_gp {0.0 1.5}
        set x_det {3.0 6.0}
        set nw_l 7.0
        set xp0 [expr {$nw_l + 1.0 + $h + $xpp}]          ;# MP1 centre (x)
        set xpl [expr {$xp0 - $xpp}]; set xpr [expr {$xp0 + $xpp}]
        set nw_r [expr {$xpr + $h + 1.0}]
        set x_sum [list [expr {$nw_r + 1.5}] [expr {$nw_r + 4.5}]]
        set x_drn [list [expr {$nw_r + 5.5}] [expr {$nw_r + 8.5}]]
        set xnl [expr {$nw_r + 9.5 + $h}]                  ;# NMOS ring, left stripe centre
        set xn0 [expr {$xnl + $xpn}]
        set xnr [expr {$xn0 + $xpn}]
        set x_src [list [expr {$xnr + $h + 1.5}] [expr {$xnr + $h + 4.5}]]
        set x_gn [list [expr {$xnr + $h + 6.0}] [expr {$xnr + $h + 7.5}]]
        set top [expr {$yt + $h + 3.0}]

        # ---- MP1: four quarters, n-well, n+ ring and cross on vdda
        set qp [list [expr {$xp0 - $xpp / 2.0}] [expr {$xp0 + $xpp / 2.0}]]
        set i 0
        foreach yc $rows {
            foreach xc $qp {
                finger_row xm1_$i sg13_hv_pmos $xc $yc $lp $nfp $lp
                incr i
            }
        }
        rect nwell $nw_l [expr {$yb - $h - 1.0}] $nw_r [expr {$yt + $h + 1.0}]
        ring n $xpl $yb $xpr $yt
        tap n [expr {$xpl - $h}] [expr {$ym - $h}] [expr {$xpr + $h}] [expr {$ym + $h}]
        tap n [expr {$xpl - $h}] [expr {$ya - $h}] [expr {$xpr + $h}] [expr {$ya + $h}]
        tap n [expr {$xp0 - $h}] [expr {$yb - $h}] [expr {$xp0 + $h}] [expr {$ya + $h}]

        # ---- MN1: four quarters of two rows each, p+ ring and cross on vss, and a p+ stripe
        # through the middle of each quarter (LU.b)
        set qn {}
        foreach k {0 1 2 3} { lappend qn [expr {$xnl + ($k + 0.5) * $xph}] }
        set i 0
        foreach yc $rows {
            foreach xc $qn {
                finger_row xm2_$i sg13_hv_nmos $xc $yc $ln $nfn $ldn
                incr i
            }
        }
        ring p $xnl $yb $xnr $yt
        tap p [expr {$xnl - $h}] [expr {$ym - $h}] [expr {$xnr + $h}] [expr {$ym + $h}]
        tap p [expr {$xnl - $h}] [expr {$ya - $h}] [expr {$xnr + $h}] [expr {$ya + $h}]
        foreach k {1 2 3} {
            set xk [expr {$xnl + $k * $xph}]
            tap p [expr {$xk - $h}] [expr {$yb - $h}] [expr {$xk + $h}] [expr {$ya + $h}]
        }

        # ---- source/drain straps: 8 a row, 4 um high, alternating, mirrored about ym
        set offs {-35 -25 -15 -5 5 15 25 35}
        set nb {s d s d s d s d}
        set nt [lreverse $nb]
        foreach yc $rows nets [list $nb $nt] {
            # MP1: det (s) straps to the det trunk, sum (d) straps to the sum trunk
            straps $qp $yc $lp $nfp $offs $nets 4.0 [lindex $x_det 0] [lindex $x_sum 1] det sum
            # MN1: drain (d) straps to the drain trunk, src (s) straps to the src trunk
            straps $qn $yc $ln $nfn $offs $nets 4.0 [lindex $x_src 1] [lindex $x_drn 0] src drain
        }

        # ---- gate straps over the pad rows: below the bottom row, between the rows, above
        # the top row; MP1's run left to gate_p, MN1's right to gate_n
        set rb [lindex $rows 0]; set rt [lindex $rows 1]
        set gys [list [expr {$rb - $pad_hi}] [expr {$rb - $pad_lo}] \
                      [expr {$rb + $pad_lo}] [expr {$rt - $pad_lo}] \
                      [expr {$rt + $pad_lo}] [expr {$rt + $pad_hi}]]
        # from the trunks to the far edge of the last active gate
        set gp_hi [expr {[col [lindex $qp 1] $lp $nfp $nfp] - 0.19}]
        set gn_lo [expr {[col [lindex $qn 0] $ln $nfn 0] + 0.19}]
        foreach {y1 y2} $gys {
            gate_strap gate_p [lindex $x_gp 0] $gp_hi $y1 $y2
            gate_strap gate_n $gn_lo [lindex $x_gn 1] $y1 $y2
        }

        # ---- switch row: XS1 (column switch) over MP1, XS2 (drain switch) over MN1, each
        # 2 um inside its ring on the side of its trunks (2.64 and 0.98 um: their half widths)
        set xs1 [expr {$xpl + $h + 2.0 + 2.64}]
        set r_enb [switch_row xs1 sg13_hv_pmos $xs1 $ysw 6 det column [lindex $x_det 0] "" $top $xs1]
        set xs2 [expr {$xnl + $h + 2.0 + 0.98}]
        set r_en [switch_row xs2 sg13_hv_nmos $xs2 $ysw 2 sum drain [lindex $x_sum 0] [lindex $x_drn 0] $top ""]
        # XS3 (park switch), the same device, 2 um right of XS2's gate riser: vdda on its outer
        # columns (strap below the centre, out to a drop right of its own gate riser, which
        # ends 2.78 um right of its centre), drain on its middle column (strap above the
        # centre, over XS2's drain strap to the drain trunk)
        set xs3 [expr {[lindex $r_en 1] + 2.0 + 0.98}]
        set x_vd [list [expr {$xs3 + 3.78}] [expr {$xs3 + 5.28}]]
        set r_enb3 [switch_row xs3 sg13_hv_nmos $xs3 $ysw 2 vdda drain [lindex $x_vd 1] [lindex $x_drn 0] $top ""]

        # ---- row_enb to XS3: a Metal5 bar under the top edge, from XS1's gate riser to XS3's,
        # clear of the port tops; it crosses only XS2's riser (row_en, its complement)
        set ye1 [expr {$top - 2.2}]; set ye2 [expr {$top - 1.2}]
        rect m5 [lindex $r_enb 0] $ye1 [lindex $r_enb3 1] $ye2
        foreach r [list $r_enb $r_enb3] {
            rect via4 [expr {[lindex $r 0] + 0.1}] [expr {$ye1 + 0.1}] [expr {[lindex $r 1] - 0.1}] [expr {$ye2 - 0.1}]
        }

        # ---- vdda to XS3: the n+ ring holds the only vdda metal. A 4 um Metal1 pad on the top
        # stripe's right end, above its diffusion (no via1 on the tap contacts), takes a
        # via1-via2 stack to a Metal3 bar above the top rings, which runs right to a 1.5 um
        # Metal3 drop down to XS3's vdda strap. The bar clears the gate stacks' Metal3 (switch
        # row centre +5..+5.8) by 2.4 um and passes under the row_en and row_enb risers.
        set yv1 [expr {$yt + $h + 0.1}]; set yv2 [expr {$yv1 + 1.3}]
        set xv0 [expr {$xpr + $h - 4.0}]; set xv1 [expr {$xpr + $h}]
        rect m1 $xv0 [expr {$yt + $h}] $xv1 $yv2
        foreach v {via1 via2} {
            rect $v [expr {$xv0 + 0.1}] [expr {$yv1 + 0.1}] [expr {$xv1 - 0.1}] [expr {$yv2 - 0.1}]
        }
        rect m3 $xv0 $yv1 [lindex $x_vd 1] $yv2
        rect m3 [lindex $x_vd 0] [expr {$ysw - 4.0}] [lindex $x_vd 1] $yv2

        # ---- Metal4 trunks; gate_p, sum, src and gate_n leave at the bottom edge, det at the top
        trunk gate_p {*}$x_gp 0 [lindex [ends gate_p] 1]
        trunk det {*}$x_det [lindex [ends det] 0] $top
        trunk sum {*}$x_sum 0 [lindex [ends sum] 1]
        trunk drain {*}$x_drn {*}[ends drain]
        trunk src {*}$x_src 0 [lindex [ends src] 1]
        trunk gate_n {*}$x_gn 0 [lindex [ends gate_n] 1]

        # ---- flatten into the leaf, then label the ports on their metal (order as the .subckt)
        flatten input_stage
        load input_stage
        set ports [list \
            column  m4 [expr {$xs1 - 0.75}] [expr {$top - 1.0}] [expr {$xs1 + 0.75}] $top \
            det     m4 [lindex $x_det 0] [expr {$top - 1.0}] [lindex $x_det 1] $top \
            gate_p  m4 [lindex $x_gp 0] 0 [lindex $x_gp 1] 1.0 \
            sum     m4 [lindex $x_sum 0] 0 [lindex $x_sum 1] 1.0 \
            row_en  m4 [lindex $r_en 0] [expr {$top - 1.0}] [lindex $r_en 1] $top \
            row_enb m4 [lindex $r_enb 0] [expr {$top - 1.0}] [lindex $r_enb 1] $top \
            gate_n  m4 [lindex $x_gn 0] 0 [lindex $x_gn 1] 1.0 \
            src     m4 [lindex $x_src 0] 0 [lindex $x_src 1] 1.0 \
            vdda    m1 [expr {$xpl - $h}] [expr {$yb - $h}] [expr {$xpl + $h}] [expr {$yb + $h}] \
            vss     m1 [expr {$xnl - $h}] [expr {$yb - $h}] [expr {$xnl + $h}] [expr {$yb + $h}]]
        set idx 1
        foreach {name layer x1 y1 x2 y2} $ports {
            box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
            label $name c $layer
            select area label
            port make $idx
            select clear
            incr idx
        }
    }
}
