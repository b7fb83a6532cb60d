# CML latch of the prescaler, drawn as a cell of its own

# The plain latch is either half of sd_latch. merged gives the master of
# oe_latch, whose read side is a NOR of x and y on the true output and a
# series NAND on the other. pins(name) keeps the points the top level wires.
proc latch {name merged} {
    global size pins

    set wr $size(read_w)
    set wh $size(hold_w)
    set wn $size(nand_w)
    set w1 [expr {$merged ? $wn : $wr}]
    set wcr $size(read_sw_w)
    set wch [expr {$size(hold_sw_w) / 2.0}]
    set wcl [expr {$size(lo_sw_w) / 2.0}]
    set wcx $size(hold_hi_sw_w)
    set units $size(tail_units)
    set hunits $size(hold_tail_units)
    set lunits $size(lo_tail_units)
    set l $size(l)
    foreach k {hold_tail_units lo_tail_units} {
        if {$size($k) < 2 || $size($k) % 2} {
            error "latch: $k is split over both sides, so give it an even number of units"
        }
    }

    # rows: gate centre lines of tail, switches, series device and pairs
    set yT 1.475
    set ytm 2.615
    set yH 2.95
    set yS 3.3
    set ys1 3.8
    set yM5 4.3
    set yP 5.3
    set yX [expr {$yP + 1.0}]
    set yMB [expr {$yP - 0.6}]
    # half gap between the read devices, whose gate contacts face each other
    set g 0.75

    cellname create $name
    pushstack $name
    set p [dict create]

    # read devices
    set M1 [mos_flat nfet $w1 $l [expr {$g + $w1 / 2.0}] $yP left]
    set M2 [mos_flat nfet $wr $l [expr {-$g - $wr / 2.0}] $yP right]
    set left_edge [expr {-$g - $wr - 0.5}]
    set right_edge [expr {$g + $w1 + 0.5}]
    if {$merged} {
        set M5 [mos_flat nfet $wn $l [expr {$g + $wn / 2.0}] $yM5 right]
        set M6 [mos_flat nfet $wr $l [expr {-$g - 1.5 * $wr - 0.5}] $yP left]
        # past M6's gate contact
        set left_edge [expr {-$g - 2 * $wr - 0.5 - 0.44 - 0.34}]
    }

    # latch pair outside, gate contacts outward; its switch halves below it
    set xM4 [expr {$left_edge - $wh / 2.0}]
    set xM3 [expr {$right_edge + $wh / 2.0}]
    set M4 [mos_flat nfet $wh $l $xM4 $yP left]
    set M3 [mos_flat nfet $wh $l $xM3 $yP right]
    set CR [mos_flat nfet $wcr $l 0.0 $yS right]
    set CHL [mos_flat nfet $wch $l $xM4 $yS left]
    set CHR [mos_flat nfet $wch $l $xM3 $yS right]

    # Tail units on one gate line: the read tail in the middle, R_lo's units
    # either side of it and the latch pair's own tail outermost
    # (1.2 um between diffusions keeps the gate contacts 0.21 apart).
    # The outermost unit on the left is the narrow one behind R_hi's hold
    # switch, which stands right over it. Where the latch pair reaches out as
    # far (the merged master), that unit moves out until the switch clears
    # the clock via of the latch pair's switch by 0.2 um.
    set n [expr {$units + $hunits + $lunits}]
    set kinds {}
    set widths {}
    for {set i 0} {$i < $n} {incr i} {
        set j [expr {min($i, $n - 1 - $i)}]
        if {$j < $hunits / 2} {
            lappend kinds hold
            lappend widths $size(hold_tail_w)
        } elseif {$j < ($hunits + $lunits) / 2} {
            lappend kinds lo
            lappend widths $size(tail_w)
        } else {
            lappend kinds read
            lappend widths $size(tail_w)
        }
    }
    lset kinds 0 switched
    lset widths 0 $size(hold_hi_tail_w)
    # the row is centred on the read and R_lo units, so the narrow left unit
    # does not pull them off the read switch
    set span [expr {[tcl::mathop::+ {*}$widths] + 1.2 * ($n - 1)}]
    set k [expr {$hunits / 2}]
    set left [tcl::mathop::+ {*}[lrange $widths 0 [expr {$k - 1}]]]
    set right [tcl::mathop::+ {*}[lrange $widths end-[expr {$k - 1}] end]]
    set x [expr {($right - $left - $span) / 2.0}]
    set reach [expr {$x + $size(hold_hi_tail_w) / 2.0 + $wcx / 2.0 - ($xM4 - 0.775 - 0.13 - 0.2)}]
    set out [expr {max(0.0, ceil($reach * 100.0) / 100.0)}]
    set tails {}
    foreach w $widths {
        set xc [expr {$x + $w / 2.0}]
        if {![llength $tails]} { set xc [expr {$xc - $out}] }
        lappend tails [mos_flat nfet $w $size(tail_l) $xc $yT {left right}]
        set x [expr {$x + $w + 1.2}]
    }

    # nbias along the tail gates
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [dict get [lindex $tails $i] right] x1 y1
        lassign [dict get [lindex $tails [expr {$i + 1}]] left] - - x2 y2
        rect m1 $x1 $y1 $x2 $y2
    }

    # Sources down to the ring. The read and R_lo units rise on m1 to their
    # bars at ytm, the latch pair's units to an m2 line over the bars.
    set hold_x {}
    set read_x {}
    set lo_x(-1) {}
    set lo_x(1) {}
    foreach t $tails kind $kinds {
        lassign [dict get $t up] x1 y1 x2 y2
        lassign [dict get $t down] - b1 - b2
        rect m1 $x1 0.3 $x2 $b2
        set xc [expr {($x1 + $x2) / 2.0}]
        switch -- $kind {
            switched {
                # R_hi's hold switch: its lower strip (hmx) down onto the
                # unit, the upper one up to the latch pair's line, lo_b out
                # on m3
                set X [mos_flat nfet $wcx $l $xc $yH left]
                # the jumper takes the narrower of the two strips, to keep
                # clear of the unit's gate contacts
                lassign [dict get $X down] sx1 - sx2 sy2
                rect m1 [expr {max($sx1, $x1)}] $y1 [expr {min($sx2, $x2)}] $sy2
                lassign [rect_mid [dict get $X up]] - yu
                via1 $xc $yu h
                wire m2 0.2 $xc $yu $xc $ytm
                lappend hold_x $xc
                set hi_left [dict get $X left]
                lassign [rect_mid $hi_left] xg yg
                via1 $xg $yg v
                via2 $xg $yg v
                dict set p lo_h [list $xg $yg]
            }
            hold {
                via1 $xc [expr {($y1 + $y2) / 2.0}] h
                wire m2 0.2 $xc [expr {($y1 + $y2) / 2.0}] $xc $ytm
                lappend hold_x $xc
            }
            lo {
                rect m1 $x1 $y1 $x2 [expr {$ytm + 0.115}]
                lappend lo_x([expr {$xc < 0 ? -1 : 1}]) $x1 $x2
            }
            read {
                rect m1 $x1 $y1 $x2 [expr {$ytm + 0.115}]
                lappend read_x $x1 $x2
            }
        }
    }

    # read tail (rm): the bar over the read units and the read switch
    lassign [dict get $CR down] x1 y1 x2 y2
    rect m1 $x1 [expr {$ytm - 0.115}] $x2 $y2
    lappend read_x $x1 $x2
    set tm_x2 [tcl::mathfunc::max {*}$read_x]
    rect m1 [tcl::mathfunc::min {*}$read_x] [expr {$ytm - 0.115}] $tm_x2 [expr {$ytm + 0.115}]

    # R_lo's switch in two halves beside the read switch, gate contacts inward:
    # the inner ends of their lower strips stand on the read tail's bar, and
    # the upper strips step out and down to R_lo's bar (xm) on their side
    set xcl [expr {$tm_x2 - 0.4 + $wcl / 2.0}]
    foreach s {-1 1} side {right left} key {lo_l lo_r} {
        set CL [mos_flat nfet $wcl $l [expr {$s * $xcl}] $yS $side]
        lassign [dict get $CL down] x1 y1 x2 y2
        if {$s > 0} {
            rect m1 $x1 [expr {$ytm - 0.115}] $tm_x2 $y2
        } else {
            rect m1 [expr {-$tm_x2}] [expr {$ytm - 0.115}] $x2 $y2
        }
        lassign [dict get $CL up] x1 y1 x2 y2
        set xo [expr {$s > 0 ? $x2 : $x1}]
        set xa [expr {$xo + $s * 0.15}]
        set xb [expr {$xo + $s * 0.45}]
        rect m1 $xo $y1 $xb $y2
        rect m1 $xa [expr {$ytm - 0.115}] $xb $y2
        set xs [concat $lo_x($s) $xa $xb]
        rect m1 [tcl::mathfunc::min {*}$xs] [expr {$ytm - 0.115}] [tcl::mathfunc::max {*}$xs] [expr {$ytm + 0.115}]
        lassign [rect_mid [dict get $CL $side]] x y
        via1 $x $y v
        via2 $x $y v
        dict set p $key [list $x $y]
    }

    # R_lo's two bars joined on m2 below the latch pair's line
    set xin [expr {min(abs([tcl::mathfunc::max {*}$lo_x(-1)]), [tcl::mathfunc::min {*}$lo_x(1)]) + $size(tail_w) / 2.0}]
    set yu [expr {$yT + 0.645}]
    foreach s {-1 1} {
        via1 [expr {$s * $xin}] $yu h
    }
    wire m2 0.2 [expr {-$xin}] $yu $xin $yu

    # the latch pair's tail (hm): its units and switch halves on m2
    foreach d [list $CHL $CHR] {
        lassign [rect_mid [dict get $d down]] xc yc
        via1 $xc $yc h
        wire m2 0.2 $xc $yc $xc $ytm
        lappend hold_x $xc
    }
    wire m2 0.2 [tcl::mathfunc::min {*}$hold_x] $ytm [tcl::mathfunc::max {*}$hold_x] $ytm

    # s0: read devices down to the read switch
    lassign [dict get $CR up] cx1 cy1 cx2 cy2
    lassign [dict get $M2 down] x1 y1 x2 y2
    rect m1 $cx1 $cy1 $x2 $y2
    if {$merged} {
        lassign [dict get $M5 down] x1 y1 x2 y2
        rect m1 $x1 $cy1 $cx2 $y2
        # x0 between the NAND devices
        lassign [dict get $M5 up] x1 y1 x2 y2
        lassign [dict get $M1 down] - - - y4
        rect m1 $x1 $y1 $x2 $y4
        # M6 beside M2: sources and drains joined across the gap
        lassign [dict get $M6 down] x1 y1
        lassign [dict get $M2 down] - - x2 y2
        rect m1 $x1 $y1 $x2 $y2
    } else {
        lassign [dict get $M1 down] x1 y1 x2 y2
        rect m1 $x1 $cy1 $cx2 $y2
    }

    # s1: latch pair down to its switch halves, joined on m2
    foreach {dev sw} [list $M4 $CHL $M3 $CHR] {
        lassign [dict get $sw up] x1 y1 x2 y2
        lassign [dict get $dev down] - - - y4
        rect m1 $x1 $y1 $x2 $y4
    }
    via1 $xM4 $ys1 v
    via1 $xM3 $ys1 v
    wire m2 0.26 $xM4 $ys1 $xM3 $ys1

    # drains: m on the left, mb on the right, each a bar over its devices
    set mdevs [list $M4 $M2]
    if {$merged} { lappend mdevs $M6 }
    set ybar [expr {$yP + 0.55}]
    set ytop [expr {$yP + 0.78}]
    foreach {net devs} [list m $mdevs mb [list $M1 $M3]] {
        set xs {}
        foreach d $devs {
            lassign [dict get $d up] x1 y1 x2
            rect m1 $x1 $y1 $x2 $ytop
            lappend xs $x1 $x2
        }
        set bar($net) [list [tcl::mathfunc::min {*}$xs] $ybar [tcl::mathfunc::max {*}$xs] $ytop]
        rect m1 {*}$bar($net)
    }

    # cross-coupling: m over the top to M3's gate, mb under the pair to M4's
    lassign [rect_mid [dict get $M2 diff]] xa
    lassign [rect_mid [dict get $M1 diff]] xb
    lassign [rect_mid [dict get $M3 right]] x3 y3
    lassign [rect_mid [dict get $M4 left]] x4 y4
    via1 $xa $ybar v
    via1 $xb $ybar v
    via1 $x3 $y3 v
    via1 $x4 $y4 v
    wire m2 0.2 $xa $ybar $xa $yX
    wire m2 0.2 [expr {$xa - 0.1}] $yX [expr {$x3 + 0.1}] $yX
    wire m2 0.2 $x3 $yX $x3 $y3
    wire m2 0.2 $xb $ybar $xb $yMB
    wire m2 0.2 [expr {$xb + 0.1}] $yMB [expr {$x4 - 0.1}] $yMB
    wire m2 0.2 $x4 $yMB $x4 $y4

    # gate contacts that leave the cell: up to m3. The clock vias keep their
    # places whatever the switch widths, so that the risers of the top level
    # stay clear of the input and output risers; a narrow switch reaches its
    # via on an m1 stub.
    set gates [dict create d [list [dict get $M1 left] {}] db [list [dict get $M2 right] {}] \
        ckr [list [dict get $CR right] 1.275] \
        ckhl [list [dict get $CHL left] [expr {$xM4 - 0.775}]] \
        ckhr [list [dict get $CHR right] [expr {$xM3 + 0.775}]]]
    if {$merged} {
        dict set gates yn [list [dict get $M5 right] {}]
        dict set gates yp [list [dict get $M6 left] {}]
    }
    dict for {k g} $gates {
        lassign $g r xv
        lassign [rect_mid $r] x y
        if {$xv ne "" && abs($xv) > abs($x)} {
            rect m1 $x [expr {$y - 0.16}] $xv [expr {$y + 0.16}]
            set x $xv
        }
        via1 $x $y v
        via2 $x $y v
        dict set p $k [list $x $y]
    }
    dict set p nbias_l [rect_mid [dict get [lindex $tails 0] left]]
    dict set p nbias_r [rect_mid [dict get [lindex $tails end] right]]
    dict set p m [list $xM4 $ybar]
    dict set p mb [list $xM3 $ybar]

    # substrate ring round the transistors, m1 on its bottom side (VSS)
    set xl [expr {[lindex [dict get $M4 left] 0] - 0.44}]
    foreach r [list [dict get $CHL left] [dict get [lindex $tails 0] left] $hi_left] {
        set xl [expr {min($xl, [lindex $r 0] - 0.05)}]
    }
    set xr [expr {[lindex [dict get $M3 right] 2] + 0.44}]
    foreach r [list [dict get $CHR right] [dict get [lindex $tails end] right]] {
        set xr [expr {max($xr, [lindex $r 2] + 0.05)}]
    }
    set ring_l [expr {$xl - 0.385}]
    set ring_r [expr {$xr + 0.385}]
    set ring_b 0.3
    set ring_t [expr {$yP + 0.8}]
    ptap_ring $ring_l $ring_b $ring_r $ring_t
    mcon_row [expr {$ring_l + 0.3}] [expr {$ring_b - 0.085}] [expr {$ring_r - 0.3}] [expr {$ring_b + 0.085}]

    # loads: R1 from each output up to the midpoint, R2 on to VDD, tops level
    set rw $size(res_w)
    set len1 [expr {$size(r_out_l) + 4.16}]
    set len2 [expr {$size(r_vdd_l) + 4.16}]
    set xr1 2.15
    set xr2 [expr {$xr1 + $rw + 0.48}]
    set rring [expr {$ring_t + 0.5}]
    set yb [expr {$rring + 0.565}]
    set ytopr [expr {$yb + max($len1, $len2)}]
    # the load switch's strips (0.22 off its centre) take the midpoints near
    # the heads' top; its well ring runs 0.355 outside its diffusion
    set ymid [expr {$ytopr - 0.385}]
    set yW [expr {$ymid - 1.0}]
    set xsw [expr {$l / 2.0 + 0.145}]
    set xw [expr {$l / 2.0 + 0.29 + 0.355}]
    foreach {s net} {-1 m 1 mb} {
        set R1 [res_bar $rw $size(r_out_l) [expr {$s * $xr1}] [expr {$ytopr - $len1 / 2.0}]]
        set R2 [res_bar $rw $size(r_vdd_l) [expr {$s * $xr2}] [expr {$ytopr - $len2 / 2.0}]]

        # output bar up to R1
        lassign [dict get $R1 bottom] - - - hy
        rect m1 [expr {$s * $xr1 - 0.15}] $ytop [expr {$s * $xr1 + 0.15}] $hy

        # midpoint: R1 and R2 heads joined
        rect m1 [expr {$s * $xr1}] [expr {$ymid - 0.115}] [expr {$s * $xr2}] [expr {$ymid + 0.115}]
        via1 [expr {$s * $xr1}] $ymid h
        wire m2 0.2 [expr {$s * $xr1}] $ymid [expr {$s * $xsw}] $ymid
        via1_side [expr {$s * $xsw}] $ymid $s

        # VDD end of R2 over to the well ring
        lassign [dict get $R2 bottom] - hy1 - hy2
        set yv [expr {$hy1 + 0.5}]
        via1 [expr {$s * $xr2}] $yv v
        wire m2 0.26 [expr {$s * $xr2}] $yv [expr {$s * $xw}] $yv
        via1 [expr {$s * $xw}] $yv v

        # substrate ring round each pair of bars
        set xa [expr {$s * ($xr1 - $rw / 2.0 - 0.565)}]
        set xb [expr {$s * ($xr2 + $rw / 2.0 + 0.565)}]
        ptap_ring [expr {min($xa, $xb)}] $rring [expr {max($xa, $xb)}] [expr {$ytopr + 0.565}]
    }

    # load switch between the midpoints, in an n-well whose sides carry VDD
    # down to the R2 ends
    set W [mos pfet $size(load_sw_w) $l 0.0 $yW 0 {top bottom}]
    set wb [expr {$ring_t + 0.7}]
    set wt [expr {[lindex [dict get $W diff] 3] + 0.92}]
    nwell_ring [expr {-$xw}] $wb $xw $wt
    foreach x [list [expr {-$xw}] $xw] {
        mcon_row [expr {$x - 0.085}] [expr {$wb + 0.3}] [expr {$x + 0.085}] [expr {$wt - 0.3}]
        rect m1 [expr {$x - 0.115}] [expr {$wt - 0.3}] [expr {$x + 0.115}] [expr {$wt + 0.115}]
    }
    mcon_row [expr {0.3 - $xw}] [expr {$wt - 0.085}] [expr {$xw - 0.3}] [expr {$wt + 0.085}]
    rect m1 [expr {-$xw - 0.115}] [expr {$wt - 0.115}] [expr {$xw + 0.115}] [expr {$wt + 0.115}]
    # the unused lower gate contact needs more metal for its area
    lassign [dict get $W bottom] x1 y1 x2 y2
    rect m1 $x1 [expr {$y1 - 0.06}] $x2 [expr {$y2 + 0.06}]
    lassign [rect_mid [dict get $W top]] x y
    via1 $x $y v
    via2 $x $y v
    dict set p lo_b [list $x $y]
    dict set p vdd [list 0.0 $wt]

    popstack
    set pins($name) $p
    return $p
}
