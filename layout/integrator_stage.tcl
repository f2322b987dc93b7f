# Integrator stage, drawn: cells/integrator_stage.spice.
#
# Floor plan (x right, y up), all in um:
#   left trunks | rows of the OTA, bottom to top           | right trunks | C_int over C_out | C_load (two halves)
#                 N1  folding sinks XMS1/XMS2 (ABBA)
#                 N2  cascodes, bias branch, reset NMOS, load NMOS
#                 P1  input pair XM1/XM2, 48 fingers ABBA.. with a dummy at each end, own well on tail
#                 P2  bias mirror, PMOS cascode mirror, reset PMOS, load PMOS
# Every device is the kit's generator cell with its own guard ring. From each source/drain strip a
# metal3 drop runs down into the channel below the row, from the gates (joined by a metal1 bar on
# the top contacts) a metal3 riser runs up into the channel above; there each net has one metal4
# track. Metal3 trunks at the sides join a net's tracks, the two rhigh resistors (far left) and the
# capacitors (right). Metal4 runs only in the channels, with the stubs to the resistors and C_load.

namespace eval istage {
    variable cells   ;# generator cell of each parameter set
    variable dev     ;# device geometry: name -> {X yc W L nf half-width}
    variable tracks  ;# channel -> ordered nets, and channel,net -> y
    variable pts     ;# channel,net -> x of every via3 on that track
    variable trunk   ;# net -> x of its metal3 trunk
    variable tys     ;# net -> y of every via3 on its trunk
}

# ---- small helpers: rectangles and vias in um
proc istage::rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}
# a via centred at x y, 0.3 um square (one cut with room for the enclosures)
proc istage::via {type x y {s 0.3}} {
    set h [expr {$s / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# ---- one MOS from the kit's generator (gate contacts top and bottom, its own guard ring),
# diffusion bottom at base, bounding box from x left. The cell is centred on its origin.
# Fingers at pitch L + 0.38; the ring's metal1 runs 0.51 um beyond the outer contacts and
# 0.59 um above and below the diffusion.
proc istage::mos {name model W L nf xl base} {
    variable cells
    variable dev
    set key "$model $W $L $nf"
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sg13g2::$model w $W l $L nf $nf m 1 guard 1]
    }
    set p [expr {$L + 0.38}]
    set well [expr {$model eq "sg13_hv_pmos" ? 0.62 : 0.27}]
    set hw [expr {$nf * $p / 2.0 + 0.66 + $well}]
    set X [expr {$xl + $hw}]
    set yc [expr {$base + $W / 2.0}]
    box values 0 0 0 0
    getcell $cells($key) child 0 0 parent ${X}um ${yc}um
    identify $name
    set dev($name) [list $X $yc $W $L $nf $hw]
    # below 1 um of L the gate's metal2 landing is under the minimum area: lengthen it outwards
    if {$L < 1} {
        set h [expr {$L < 0.42 ? 0.13 : 0.115}]
        for {set j 0} {$j < $nf} {incr j} {
            set x [gx $name $j]
            set y [expr {$W / 2.0 + 0.22}]
            rect m2 [expr {$x - $h}] [expr {$yc + $y - 0.145}] [expr {$x + $h}] [expr {$yc + $y + 0.6}]
            rect m2 [expr {$x - $h}] [expr {$yc - $y + 0.145}] [expr {$x + $h}] [expr {$yc - $y - 0.6}]
        }
    }
    return [expr {$xl + 2 * $hw}]
}
proc istage::sdx {name k} {
    variable dev
    lassign $dev($name) X yc W L nf
    return [expr {$X + ($k - $nf / 2.0) * ($L + 0.38)}]
}
proc istage::gx {name j} {
    variable dev
    lassign $dev($name) X yc W L nf
    return [expr {$X + ($j + 0.5 - $nf / 2.0) * ($L + 0.38)}]
}
proc istage::pady {name} {
    variable dev
    lassign $dev($name) X yc W
    return [expr {$yc + $W / 2.0 + 0.22}]
}
proc istage::top {name} {
    variable dev
    lassign $dev($name) X yc W L nf
    return [expr {$yc + $W / 2.0 + 0.74}]
}

# ---- channels: an ordered list of nets, one metal4 track each at 1 um pitch
proc istage::channel {ch y0 nets} {
    variable tracks
    set tracks($ch) $nets
    set i 0
    foreach net $nets {
        if {$net ne "-"} { set tracks($ch,$net) [expr {$y0 + 0.5 + $i}] }
        incr i
    }
    return [expr {$y0 + [llength $nets]}]
}
proc istage::point {ch net x} {
    variable pts
    lappend pts($ch,$net) $x
}
# metal3 from a via2 at x y1 to a via3 on the track at y2
proc istage::drop {x y1 y2} {
    via via2 $x $y1
    rect m3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    via via3 $x $y2
}

# source/drain strip k of a device: a via2 near the strip's lower end, metal3 down to the track
proc istage::sd {name ch nets} {
    variable tracks
    variable dev
    lassign $dev($name) X yc W
    set k 0
    foreach net $nets {
        if {$net ne "-"} {
            set x [sdx $name $k]
            drop $x [expr {$yc - $W / 2.0 + 0.3}] $tracks($ch,$net)
            point $ch $net $x
        }
        incr k
    }
}
# gates: a metal1 bar over the top contacts of fingers j1..j2, metal3 up from finger js's landing
proc istage::gate {name j1 j2 js ch net} {
    variable tracks
    set y [pady $name]
    if {$j2 > $j1} { rect m1 [gx $name $j1] [expr {$y - 0.105}] [gx $name $j2] [expr {$y + 0.105}] }
    set x [gx $name $js]
    via via2 $x $y 0.2
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] $tracks($ch,$net)
    via via3 $x $tracks($ch,$net)
    point $ch $net $x
}
# the guard ring's lower left corner down to the bulk net's track
proc istage::ringtie {name ch net} {
    variable tracks
    variable dev
    lassign $dev($name) X yc W L nf
    set x [expr {[sdx $name 0] - 0.51}]
    set y [expr {$yc - $W / 2.0 - 0.59}]
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via1 $x $y
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.65}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    drop [expr {$x - 0.1}] [expr {$y - 0.5}] $tracks($ch,$net)
    point $ch $net [expr {$x - 0.1}]
}

# ---- trunks: metal3 verticals; a track reaches its net's trunk with a via3
proc istage::tap {net x y} {
    variable tys
    via via3 $x $y
    lappend tys($net) $y
}
proc istage::finish {} {
    variable tracks
    variable pts
    variable trunk
    variable tys
    foreach key [array names pts] {
        lassign [split $key ,] ch net
        set xs $pts($key)
        set y $tracks($key)
        if {[info exists trunk($net)]} {
            lappend xs $trunk($net)
            tap $net $trunk($net) $y
        }
        rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.25}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.25}]
    }
    foreach net [array names tys] {
        set x $trunk($net)
        rect m3 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$tys($net)] - 0.3}] \
                [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$tys($net)] + 0.3}]
    }
}

# ---- the rhigh layers that Magic leaves out of its GDS (nSD 7/0, EXTBlock 111/0), as a cell of
# plain rectangles written here and read back read-only, so that Magic copies it into the GDS.
proc istage::gds_rects {file cell rects} {
    set pad {apply {{s} { if {[string length $s] % 2} { append s "\0" }; return $s }}}
    set date [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set lib [{*}$pad LIB]
    set name [{*}$pad $cell]
    set g [binary format SccS 6 0 2 600]
    append g [binary format Scc 28 1 2] $date
    append g [binary format Scc [expr {4 + [string length $lib]}] 2 6] $lib
    append g [binary format Scc 20 3 5] [binary format H* 3e4189374bc6a7f03944b82fa09b5a54]
    append g [binary format Scc 28 5 2] $date
    append g [binary format Scc [expr {4 + [string length $name]}] 6 6] $name
    foreach r $rects {
        lassign $r layer dtype x1 y1 x2 y2
        append g [binary format Scc 4 8 0] [binary format SccS 6 13 2 $layer] [binary format SccS 6 14 2 $dtype]
        append g [binary format Scc 44 16 3] [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]
        append g [binary format Scc 4 17 0]
    }
    append g [binary format Scc 4 7 0] [binary format Scc 4 4 0]
    set f [open $file wb]
    puts -nonewline $f $g
    close $f
}

proc draw_integrator_stage {} {
    namespace eval istage {
        array unset cells; array unset dev; array unset tracks; array unset pts
        array unset trunk; array unset tys
    }
    load integrator_stage
    set ::istage::gap 1.5   ;# between device outlines in a row (wells of one net, or p-substrate)

    # ---- left trunks (bias and folding nets), the resistors to their left
    # the resistors' nets leftmost: a resistor's metal4 stub then crosses only their tracks
    set x 7.0
    foreach net {vbn vcn pc pb fold1 fold2 tail ibias} {
        set ::istage::trunk($net) $x
        set x [expr {$x + 1.2}]
    }
    set x0 [expr {$x + 1.0}]

    # ---- N1: folding sinks, 4 + 4 fingers of 5/10 um, ABBA around drains (odd diffusions),
    # sources on vss between them; long L, so no end dummies
    set y [istage::channel C0 0 {vss fold1 fold2}]
    set base [expr {$y + 1.5}]
    istage::mos XMS sg13_hv_nmos 5 10 8 $x0 $base
    set rowN1 [list $base [istage::top XMS]]
    istage::sd XMS C0 {vss fold1 vss fold2 vss fold2 vss fold1 vss}
    istage::ringtie XMS C0 vss

    # ---- C1: N1 gates below, N2 sources and drains above
    set y [istage::channel C1 [expr {[istage::top XMS] + 1.0}] \
        {vbn - vss fold1 pc fold2 int nb sum load vcm}]
    istage::gate XMS 0 7 3 C1 vbn

    # ---- N2: bias branch, cascodes, reset NMOS, load switches
    set base [expr {$y + 1.5}]
    set x $x0
    set x [istage::mos XMBN sg13_hv_nmos 4 10 1 $x $base]
    set x [istage::mos XMBC sg13_hv_nmos 8 1 2 [expr {$x + $::istage::gap}] $base]
    set x [istage::mos XMC1 sg13_hv_nmos 10 1 2 [expr {$x + $::istage::gap}] $base]
    set x [istage::mos XMC2 sg13_hv_nmos 10 1 2 [expr {$x + $::istage::gap}] $base]
    set x [istage::mos XRN1 sg13_hv_nmos 5 0.45 4 [expr {$x + $::istage::gap}] $base]
    # XLN (vcm-load, gate rst) and XSN (load-int, gate rstb) share the load diffusion
    set x [istage::mos XLSN sg13_hv_nmos 2 0.45 2 [expr {$x + $::istage::gap}] $base]
    set topN2 0
    foreach d {XMBN XMBC XMC1 XMC2 XRN1 XLSN} {
        set topN2 [expr {max($topN2, [istage::top $d])}]
    }
    set rowN2 [list $base $topN2]
    istage::sd XMBN C1 {nb vss}
    istage::sd XMBC C1 {nb vbn nb}
    istage::sd XMC1 C1 {fold1 pc fold1}
    istage::sd XMC2 C1 {fold2 int fold2}
    istage::sd XRN1 C1 {int sum int sum int}
    istage::sd XLSN C1 {vcm load int}
    foreach d {XMBN XMBC XMC1 XMC2 XRN1 XLSN} { istage::ringtie $d C1 vss }

    # ---- C2: N2 gates below, the pair's sources and drains above
    set y [istage::channel C2 [expr {$topN2 + 1.0}] {vcn vbn rst rstb - tail fold1 fold2}]
    istage::gate XMBN 0 0 0 C2 vbn
    istage::gate XMBC 0 1 0 C2 vcn
    istage::gate XMC1 0 1 0 C2 vcn
    istage::gate XMC2 0 1 1 C2 vcn
    istage::gate XRN1 0 3 3 C2 rst
    istage::gate XLSN 0 0 0 C2 rst
    istage::gate XLSN 1 1 1 C2 rstb

    # ---- P1: input pair, 24 + 24 fingers of 20/1 um and a dummy at each end, in one row on one
    # diffusion. Units of two fingers around a drain (even diffusions 2..48) run ABBA ABBA ..., so
    # both halves share one centroid along the row; sources (odd diffusions) and the dummies' outer
    # diffusions on tail, like the well and its ring.
    set base [expr {$y + 1.5}]
    istage::mos XM12 sg13_hv_pmos 20 1 50 $x0 $base
    set rowP1 [list $base [istage::top XM12]]
    set nets {tail tail}
    set order {}
    for {set u 0} {$u < 24} {incr u} {
        set ab [lindex {A B B A} [expr {$u % 4}]]
        lappend order $ab
        lappend nets [expr {$ab eq "A" ? "fold1" : "fold2"}] tail
    }
    lappend nets tail
    istage::sd XM12 C2 $nets
    istage::ringtie XM12 C2 tail

    # ---- C3: the pair's gates below (fb under vcm, so the load PMOS's drop to vcm clears the fb
    # risers), P2 sources and drains above
    set y [istage::channel C3 [expr {[istage::top XM12] + 1.0}] \
        {fb vcm - vcn vdda tail ibias x1 x2 pb int sum load}]
    set u 0
    foreach ab $order {
        set j [expr {2 * $u + 1}]
        istage::gate XM12 $j [expr {$j + 1}] $j C3 [expr {$ab eq "A" ? "vcm" : "fb"}]
        incr u
    }
    # the dummies' gates to the ring (tail) by metal1
    set yp [istage::pady XM12]
    foreach j {0 49} {
        set gxj [istage::gx XM12 $j]
        istage::rect m1 [expr {$gxj - 0.2}] $yp [expr {$gxj + 0.2}] [expr {[istage::top XM12] - 0.15}]
    }

    # ---- P2: bias mirror (XMB1; XMT and XMB0 on one diffusion; gate ibias), PMOS cascode mirror,
    # reset PMOS, load switches
    set base [expr {$y + 1.5}]
    set x $x0
    # XMT and XMB0 on one diffusion, fingers of 5/2 um: XMT x4 | XMB0 x2 around its ibias drain | XMT x5
    set x [istage::mos XMB1 sg13_hv_pmos 6 2 1 $x $base]
    set x [istage::mos XMBT sg13_hv_pmos 5 2 11 [expr {$x + $::istage::gap}] $base]
    set x [istage::mos XMP34 sg13_hv_pmos 4 4 2 [expr {$x + $::istage::gap}] $base]
    set x [istage::mos XMP5 sg13_hv_pmos 10 1 1 [expr {$x + $::istage::gap}] $base]
    set x [istage::mos XMP6 sg13_hv_pmos 10 1 1 [expr {$x + $::istage::gap}] $base]
    set x [istage::mos XRP1 sg13_hv_pmos 10 0.4 4 [expr {$x + $::istage::gap}] $base]
    # XLP (vcm-load, gate rstb) and XSP (load-int, gate rst) share the load diffusion
    set x [istage::mos XLSP sg13_hv_pmos 4 0.4 2 [expr {$x + $::istage::gap}] $base]
    set topP2 0
    foreach d {XMB1 XMBT XMP34 XMP5 XMP6 XRP1 XLSP} {
        set topP2 [expr {max($topP2, [istage::top $d])}]
    }
    set rowP2 [list $base $topP2]
    istage::sd XMB1 C3 {vcn vdda}
    istage::sd XMBT C3 {vdda tail vdda tail vdda ibias vdda tail vdda tail vdda tail}
    istage::sd XMP34 C3 {x1 vdda x2}
    istage::sd XMP5 C3 {x1 pb}
    istage::sd XMP6 C3 {x2 int}
    istage::sd XRP1 C3 {int sum int sum int}
    istage::sd XLSP C3 {vcm load int}
    foreach d {XMB1 XMBT XMP34 XMP5 XMP6 XRP1 XLSP} { istage::ringtie $d C3 vdda }

    # ---- C4: P2 gates
    set ytop [istage::channel C4 [expr {$topP2 + 1.0}] {ibias pb pc rstb rst}]
    istage::gate XMB1 0 0 0 C4 ibias
    istage::gate XMBT 0 10 5 C4 ibias
    istage::gate XMP34 0 1 0 C4 pb
    istage::gate XMP5 0 0 0 C4 pc
    istage::gate XMP6 0 0 0 C4 pc
    istage::gate XRP1 0 3 3 C4 rstb
    istage::gate XLSP 0 0 0 C4 rstb
    istage::gate XLSP 1 1 1 C4 rst

    set ::istage::rows [list $rowN1 $rowN2 $rowP1 $rowP2]
    set ::istage::xrow $x
    set ::istage::ytop $ytop
    istage::passives
    istage::finish
    istage::pins
}

# ---- resistors (left column), right trunks, capacitors, pins
proc istage::passives {} {
    variable dev
    variable trunk
    variable tracks
    variable cells
    # right edge of the rows
    set xmax 0
    foreach name [array names dev] {
        lassign $dev($name) X yc W L nf hw
        set xmax [expr {max($xmax, $X + $hw)}]
    }
    set x [expr {$xmax + 2.0}]
    # load nearest the capacitors: its metal4 strap to C_load then crosses no track
    foreach net {rst rstb vcm vss sum int load} {
        set trunk($net) $x
        set x [expr {$x + 2.5}]
    }
    set xcap [expr {$x + 3.0}]

    # rhigh resistors, one above the other in one column, each in its own p+ ring on vss.
    # A terminal's metal4 stub runs right to its trunk; it must clear the tracks of the nets
    # whose trunks lie left of its own, so each resistor moves up until both stubs are clear.
    set xr 1.2
    set ymin 2.5
    set marks {}
    foreach {name l top bot} {XRN 30 vcn vbn XRP 15 pb pc} {
        set key "rhigh $l"
        set cells($key) [magic::gencell_makecell sg13g2::rhigh w 0.5 l $l m 1 nx 1 bar 0 guard 1]
        set half [expr {$l / 2.0}]
        set yr [expr {$ymin + $half + 1.17}]
        while {![stub_clear $top [expr {$yr + $half + 0.28}]] || ![stub_clear $bot [expr {$yr - $half - 0.28}]]} {
            set yr [expr {$yr + 0.25}]
        }
        box values 0 0 0 0
        getcell $cells($key) child 0 0 parent ${xr}um ${yr}um
        identify $name
        foreach {net y} [list $top [expr {$yr + $half + 0.28}] $bot [expr {$yr - $half - 0.28}]] {
            rect m2 [expr {$xr - 0.25}] [expr {$y - 0.25}] [expr {$xr + 0.25}] [expr {$y + 0.25}]
            via via2 $xr $y
            rect m3 [expr {$xr - 0.2}] [expr {$y - 0.2}] [expr {$xr + 0.75}] [expr {$y + 0.2}]
            via via3 [expr {$xr + 0.55}] $y
            rect m4 [expr {$xr + 0.35}] [expr {$y - 0.25}] $trunk($net) [expr {$y + 0.25}]
            tap $net $trunk($net) $y
        }
        # ring corner to the vss track of C0
        set yb [expr {$yr - $half - 0.99}]
        set xt [expr {$xr - 0.81}]
        rect m1 [expr {$xt - 0.2}] [expr {$yb - 0.2}] [expr {$xt + 0.2}] [expr {$yb + 0.2}]
        via via1 $xt $yb
        rect m2 [expr {$xt - 0.15}] [expr {$yb - 0.65}] [expr {$xt + 0.15}] [expr {$yb + 0.15}]
        drop $xt [expr {$yb - 0.5}] $tracks(C0,vss)
        point C0 vss $xt
        # nSD and EXTBlock over body and heads, 0.18 um beyond the poly (as the kit's rhigh)
        set r [list [expr {round(($xr - 0.43) * 1000)}] [expr {round(($yr - $half - 0.61) * 1000)}] \
                    [expr {round(($xr + 0.43) * 1000)}] [expr {round(($yr + $half + 0.61) * 1000)}]]
        lappend marks [list 7 0 {*}$r] [list 111 0 {*}$r]
        set ymin [expr {$yr + $half + 1.17 + 1.5}]
    }
    set file [file normalize build/layout/integrator_stage_rmarks.gds]
    gds_rects $file integrator_stage_rmarks $marks
    gds readonly true
    gds read $file
    gds readonly false
    load integrator_stage
    box values 0 0 0 0
    getcell integrator_stage_rmarks child 0 0 parent 0 0

    # ---- capacitors. C_out (int over vss) below C_int (sum over int), C_load (int over load)
    # in two halves of 40.8 x 81.6 um, each under the kit's 5625 um2 per MIM, joined plate to plate.
    set co [magic::gencell_makecell sg13g2::cap_cmim w 36.5 l 36.5 nx 1 ny 1]
    set cl [magic::gencell_makecell sg13g2::cap_cmim w 40.8 l 81.6 nx 1 ny 1]
    set x1 [expr {$xcap + 18.85}]
    set yo 20.0
    set yi [expr {$yo + 37.7 + 4.0}]
    set x2 [expr {$x1 + 18.85 + 4.0 + 21.0}]
    set x3 [expr {$x2 + 42.0 + 4.0}]
    set yl [expr {$yo - 18.85 + 41.4}]
    foreach {name cell x y} [list XCO $co $x1 $yo XCI $co $x1 $yi XCLA $cl $x2 $yl XCLB $cl $x3 $yl] {
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${x}um ${y}um
        identify $name
    }
    # bottom plates: metal5 out to the trunks (via4 at least 0.81 um from any MIM)
    metal5_tap vss [expr {$x1 - 18.85}] [expr {$yo - 10}]
    metal5_tap int [expr {$x1 - 18.85}] [expr {$yi - 10}]
    # C_load's bottom plates: joined across their gap, a tab into the gap on C_out's side,
    # and a metal4 strap under C_out back to the load trunk
    rect m5 [expr {$x2 + 20}] [expr {$yl - 5}] [expr {$x3 - 20}] [expr {$yl + 5}]
    set xt [expr {$x2 - 21.0 - 2.0}]
    set yt [expr {$yo - 12.0}]
    rect m5 $xt [expr {$yt - 1.0}] [expr {$x2 - 20.0}] [expr {$yt + 1.0}]
    via via4 [expr {$xt + 0.5}] $yt
    rect m4 $trunk(load) [expr {$yt - 0.5}] [expr {$xt + 0.8}] [expr {$yt + 0.5}]
    tap load $trunk(load) $yt
    # top plates: C_out and both C_load halves on TopMetal1 (int), C_int's top to sum
    rect m6 [expr {$x1 + 17}] [expr {$yo - 5}] [expr {$x2 - 17}] [expr {$yo + 5}]
    rect m6 [expr {$x2 + 17}] [expr {$yl - 5}] [expr {$x3 - 17}] [expr {$yl + 5}]
    metal6_tap int [expr {$x1 - 18.25}] [expr {$yo + 10}]
    metal6_tap sum [expr {$x1 - 18.25}] [expr {$yi + 10}]
}

# a stub at y for net clears every track of a net whose trunk lies left of net's trunk
proc istage::stub_clear {net y} {
    variable tracks
    variable trunk
    foreach key [array names tracks *,*] {
        lassign [split $key ,] ch other
        if {$other eq "vss" && $ch eq "C0"} { if {abs($tracks($key) - $y) < 1.0} { return 0 } }
        if {![info exists trunk($other)] || $other eq $net} continue
        if {$trunk($other) <= $trunk($net) && abs($tracks($key) - $y) < 1.0} { return 0 }
    }
    return 1
}
# metal4 landing on a trunk: via4 above, via3 below
proc istage::land45 {net x y} {
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.55}] [expr {$x + 0.3}] [expr {$y + 0.55}]
    via via4 $x [expr {$y + 0.3}]
    tap $net $x [expr {$y - 0.3}]
}
# metal5 from a bottom plate's left edge x to net's trunk
proc istage::metal5_tap {net x y} {
    variable trunk
    rect m5 [expr {$trunk($net) - 0.5}] [expr {$y - 1.0}] [expr {$x + 0.5}] [expr {$y + 1.0}]
    land45 $net $trunk($net) $y
}
# TopMetal1 from a top plate's left edge x to net's trunk, TopVia1 down to metal5
proc istage::metal6_tap {net x y} {
    variable trunk
    set xt $trunk($net)
    rect m6 [expr {$xt - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    via via5 $xt $y 1.0
    rect m5 [expr {$xt - 0.5}] [expr {$y - 2.5}] [expr {$xt + 0.5}] [expr {$y + 0.5}]
    land45 $net $xt [expr {$y - 1.8}]
}

# ---- ports, in the order of the .subckt line, each labelled on metal of the top cell:
# on its trunk where it has one, else on its track
proc istage::pins {} {
    variable trunk
    variable tracks
    variable tys
    variable pts
    foreach net {sum fb int vcm rst rstb ibias vdda vss} {
        if {[info exists trunk($net)]} {
            set x $trunk($net)
            set y [tcl::mathfunc::max {*}$tys($net)]
            box values [expr {$x - 0.3}]um [expr {$y - 0.3}]um [expr {$x + 0.3}]um [expr {$y + 0.3}]um
            label $net c metal3
        } else {
            set y $tracks(C3,$net)
            set x [tcl::mathfunc::min {*}$pts(C3,$net)]
            box values [expr {$x - 0.3}]um [expr {$y - 0.25}]um [expr {$x + 0.3}]um [expr {$y + 0.25}]um
            label $net c metal4
        }
        port make
    }
}
