# Converter of the prescaler (cml2cmos), drawn as two cells

# Tail units on one gate line at yT with nbias joined along the gates, the
# sources down to the ring at y = 0.3 and the drains up to a bar at ytop.
proc tail_row {n yT ytop} {
    global size
    set tails {}
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {($i - ($n - 1) / 2.0) * 2.2}]
        lappend tails [mos_flat nfet $size(tail_w) $size(tail_l) $x $yT {left right}]
    }
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [dict get [lindex $tails $i] right] x1 y1
        lassign [dict get [lindex $tails [expr {$i + 1}]] left] - - x2 y2
        rect m1 $x1 $y1 $x2 $y2
    }
    set xs {}
    foreach t $tails {
        lassign [dict get $t up] x1 y1 x2 y2
        lassign [dict get $t down] - - - b2
        rect m1 $x1 0.3 $x2 $b2
        rect m1 $x1 $y1 $x2 $ytop
        lappend xs $x1 $x2
    }
    return [list $tails [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# substrate ring with its VSS side (bottom) in m1
proc nmos_ring {x1 x2 ytop} {
    ptap_ring $x1 0.3 $x2 $ytop
    mcon_row [expr {$x1 + 0.3}] 0.215 [expr {$x2 - 0.3}] 0.385
}

# a converter's tail row and its NMOS pair, sources joined on an m1 bar at ybar;
# returns the tails, the row's right end and the left and right devices
proc tail_pair {w yT ybar yQ g} {
    global size
    lassign [tail_row $size(tail_units) $yT [expr {$ybar + 0.115}]] tails tx1 tx2
    set left [mos_flat nfet $w $size(l) [expr {-$g - $w / 2.0}] $yQ right]
    set right [mos_flat nfet $w $size(l) [expr {$g + $w / 2.0}] $yQ left]
    set xs [list $tx1 $tx2]
    foreach d [list $right $left] {
        lassign [dict get $d down] x1 y1 x2 y2
        rect m1 $x1 [expr {$ybar - 0.115}] $x2 $y2
        lappend xs $x1 $x2
    }
    rect m1 [tcl::mathfunc::min {*}$xs] [expr {$ybar - 0.115}] [tcl::mathfunc::max {*}$xs] [expr {$ybar + 0.115}]
    return [list $tails $tx2 $left $right]
}

# B to the CMOS pclk: pair, PMOS mirror and inverter
proc conv_pclk {name} {
    global size pins
    set l $size(l)
    set wp $size(cv_pair_w)
    set wm $size(cv_mirror_w)
    set wip $size(cv_inv_p_w)
    set win $size(cv_inv_n_w)
    set yT 1.475
    set ycs 2.615
    set yQ 3.3
    set yj 4.55
    set yR 5.9
    set g 0.75

    cellname create $name
    pushstack $name

    # tail, pair (inn left, inp right) and the cs bar between them
    lassign [tail_pair $wp $yT $ycs $yQ $g] tails - N2 N1

    # PMOS mirror over the pair, gates facing each other; dm and o1 straight down
    set P1 [mos_flat pfet $wm $l [expr {-$g - $wm / 2.0}] $yR right]
    set P2 [mos_flat pfet $wm $l [expr {$g + $wm / 2.0}] $yR left]
    foreach {n p} [list $N2 $P1 $N1 $P2] {
        lassign [dict get $n up] x1 y1 x2 y2
        lassign [dict get $p down] - - - y4
        rect m1 $x1 $y1 $x2 $y4
    }
    lassign [dict get $P1 right] x1 y1
    lassign [dict get $P2 left] - - x2 y2
    rect m1 $x1 $y1 $x2 $y2
    lassign [dict get $N2 up] x1
    rect m1 [expr {$x1 + 1.0}] [expr {$yj - 0.115}] 0.115 [expr {$yj + 0.115}]
    rect m1 -0.115 [expr {$yj - 0.115}] 0.115 $y1

    # inverter to the right, both gate contacts on one line to the left
    set xi [expr {$g + $wm + 0.13 + 0.21 + 0.485}]
    set N3 [mos_flat nfet $win $l [expr {$xi + $win / 2.0}] $yQ left]
    set P3 [mos_flat pfet $wip $l [expr {$xi + $wip / 2.0}] $yR left]
    lassign [dict get $N3 left] gx1 gy1 gx2
    lassign [dict get $P3 left] hx1 - hx2 hy2
    rect m1 [expr {max($gx1, $hx1)}] $gy1 [expr {min($gx2, $hx2)}] $hy2
    lassign [dict get $N1 up] - - ox2
    rect m1 [expr {$ox2 - 0.75}] [expr {$yj - 0.115}] [expr {min($gx2, $hx2)}] [expr {$yj + 0.115}]
    lassign [dict get $N3 up] x1 y1 x2
    lassign [dict get $P3 down] - - - y4
    rect m1 $x1 $y1 $x2 $y4
    lassign [dict get $N3 down] x1 - x2 y2
    rect m1 $x1 0.3 $x2 $y2

    # rings: substrate round the NMOS, n-well with VDD on top round the PMOS
    set xl [expr {[lindex [dict get [lindex $tails 0] left] 0] - 0.435}]
    set xr [expr {[lindex [dict get $N3 diff] 2] + 0.385}]
    nmos_ring $xl $xr [expr {$yQ + 0.8}]
    set wl [expr {[lindex [dict get $P1 diff] 0] - 0.13 - 0.3 - 0.085}]
    set wr [expr {[lindex [dict get $P3 diff] 2] + 0.13 + 0.3 + 0.085}]
    set wb [expr {$yR - 0.72}]
    set wt [expr {$yR + 0.72}]
    nwell_ring $wl $wb $wr $wt
    mcon_row [expr {$wl + 0.3}] [expr {$wt - 0.085}] [expr {$wr - 0.3}] [expr {$wt + 0.085}]
    foreach p [list $P1 $P2 $P3] {
        lassign [dict get $p up] x1 y1 x2
        rect m1 $x1 $y1 $x2 $wt
    }

    set p [dict create]
    foreach {k r} [list inn [dict get $N2 right] inp [dict get $N1 left]] {
        lassign [rect_mid $r] x y
        via1 $x $y v
        via2 $x $y v
        dict set p $k [list $x $y]
    }
    lassign [dict get $N3 diff] x1 - x2
    set xc [expr {($x1 + $x2) / 2.0}]
    via1 $xc $yj v
    via2 $xc $yj v
    dict set p pclk [list $xc $yj]
    dict set p nbias_l [rect_mid [dict get [lindex $tails 0] left]]
    dict set p vdd [list $wl $wt $wr $wt]
    popstack
    set pins($name) $p
    return $p
}

# mc to the CML pair mcp, mcn, and the inverters of mc and load_sel
proc conv_mc {name} {
    global size pins
    set l $size(l)
    set wp $size(mc_pair_w)
    set wip $size(mc_inv_p_w)
    set win $size(mc_inv_n_w)
    set rw $size(res_w)
    set yT 1.475
    set ymt 2.615
    set yQ 3.3
    set yR 5.9
    set g 0.75

    cellname create $name
    pushstack $name

    # tail and the mc pair: N7 (mcb, drain mcp) left, N6 (mc, drain mcn) right
    lassign [tail_pair $wp $yT $ymt $yQ $g] tails tx2 N7 N6
    set ring_t [expr {$yQ + 0.8}]

    # loads to VDD straight above the drains
    set rring [expr {$ring_t + 0.5}]
    set len [expr {$size(mc_res_l) + 4.16}]
    set yb [expr {$rring + 0.565}]
    set xres [expr {$g + $wp / 2.0}]
    set p [dict create]
    foreach {s d net} [list -1 $N7 mcp 1 $N6 mcn] {
        set R [res_bar $rw $size(mc_res_l) [expr {$s * $xres}] [expr {$yb + $len / 2.0}]]
        lassign [dict get $d up] x1 y1 x2
        lassign [dict get $R bottom] - - - hy
        rect m1 $x1 $y1 $x2 [expr {$y1 + 0.4}]
        rect m1 [expr {$s * $xres - 0.15}] $y1 [expr {$s * $xres + 0.15}] $hy
        lassign [dict get $R top] hx1 hy hx2
        rect m1 $hx1 $hy $hx2 [expr {$yb + $len + 1.0}]
        set yo [expr {$ring_t + 0.5}]
        via1 [expr {$s * $xres}] $yo v
        via2 [expr {$s * $xres}] $yo v
        dict set p $net [list [expr {$s * $xres}] $yo]
    }
    set xa [expr {$xres + $rw / 2.0 + 0.565}]
    ptap_ring [expr {-$xa}] $rring $xa [expr {$yb + $len + 0.565}]
    set yvdd [expr {$yb + $len + 1.0}]
    rect m1 [expr {-$xres - 0.15}] [expr {$yvdd - 0.2}] [expr {$xres + 0.15}] [expr {$yvdd + 0.2}]

    # inverters for mc and load_sel to the right, in one n-well
    set inv {}
    set xi [expr {$tx2 + 0.39 + 1.0}]
    foreach k {mc ls} {
        set N [mos_flat nfet $win $l [expr {$xi + $win / 2.0}] $yQ left]
        set P [mos_flat pfet $wip $l [expr {$xi + $wip / 2.0}] $yR left]
        lassign [dict get $N left] gx1 gy1 gx2
        lassign [dict get $P left] hx1 - hx2 hy2
        set gl [list [expr {max($gx1, $hx1)}] [expr {min($gx2, $hx2)}]]
        rect m1 [lindex $gl 0] [expr {$gy1 - 0.9}] [lindex $gl 1] $hy2
        lassign [dict get $N up] x1 y1 x2
        lassign [dict get $P down] - - - y4
        rect m1 $x1 $y1 $x2 $y4
        lassign [dict get $N down] x1 - x2 y2
        rect m1 $x1 0.3 $x2 $y2
        dict set inv $k [list $N $P $gl]
        set xi [expr {$xi + 2.0}]
    }
    lassign [dict get $inv mc] N4 P4 gl4
    lassign [dict get $inv ls] N5 P5 gl5

    # mc to N6 under the pair, mcb to N7 over it
    set xg4 [expr {([lindex $gl4 0] + [lindex $gl4 1]) / 2.0}]
    set y1 [expr {$yQ - 0.6}]
    lassign [rect_mid [dict get $N6 left]] x6 y6
    via1 $x6 $y6 v
    via1 $xg4 $y1 v
    wire m2 0.2 $x6 $y1 $x6 $y6
    wire m2 0.2 [expr {$x6 - 0.1}] $y1 $xg4 $y1
    set y2 [expr {$yQ + 0.7}]
    lassign [rect_mid [dict get $N7 right]] x7 y7
    lassign [rect_mid [dict get $N4 diff]] xb
    via1 $x7 $y7 v
    via1 $xb $y2 v
    wire m2 0.2 $x7 $y7 $x7 $y2
    wire m2 0.2 [expr {$x7 - 0.1}] $y2 $xb $y2
    # mc and load_sel leave as m3 from their gate lines
    set xg5 [expr {([lindex $gl5 0] + [lindex $gl5 1]) / 2.0}]
    via2 $xg4 $y1 v
    dict set p mc [list $xg4 $y1]
    via1 $xg5 $y1 v
    via2 $xg5 $y1 v
    dict set p load_sel [list $xg5 $y1]
    # load_sel_b leaves past the right of the cell, clear of the gate lines
    lassign [dict get $N5 diff] - - x5
    set xb5 [expr {$x5 + 1.6}]
    rect m1 $x5 [expr {$y2 - 0.115}] [expr {$xb5 + 0.13}] [expr {$y2 + 0.115}]
    via1 $xb5 $y2 h
    via2 $xb5 $y2 v
    dict set p lo_b [list $xb5 $y2]

    # rings
    set xl [expr {[lindex [dict get [lindex $tails 0] left] 0] - 0.435}]
    set xr [expr {[lindex [dict get $N5 diff] 2] + 0.385}]
    nmos_ring $xl $xr $ring_t
    set wl [expr {[lindex [dict get $P4 left] 0] - 0.05 - 0.385}]
    set wr [expr {[lindex [dict get $P5 diff] 2] + 0.13 + 0.3 + 0.085}]
    set wb [expr {$yR - 0.72}]
    set wt [expr {$yR + 0.72}]
    nwell_ring $wl $wb $wr $wt
    mcon_row [expr {$wl + 0.3}] [expr {$wt - 0.085}] [expr {$wr - 0.3}] [expr {$wt + 0.085}]
    foreach p2 [list $P4 $P5] {
        lassign [dict get $p2 up] x1 y1 x2
        rect m1 $x1 $y1 $x2 $wt
    }
    dict set p nbias_l [rect_mid [dict get [lindex $tails 0] left]]
    dict set p vdd [list $wl $wt $wr $wt]
    popstack
    set pins($name) $p
    return $p
}
