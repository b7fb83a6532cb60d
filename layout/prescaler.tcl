# Prescaler layout; run with the kit's sky130A.magicrc, writes build/layout/prescaler.gds

# sizes from cells/sd_latch.sch, cells/oe_latch.sch and cells/cml2cmos.sch (um)
array set size {
    l               0.15
    read_w          4.0
    hold_w          3.33
    nand_w          8.0
    read_sw_w       4.0
    hold_sw_w       1.0
    hold_hi_sw_w    1.0
    lo_sw_w         4.0
    tail_w          1.0
    tail_l          1.0
    tail_units      4
    hold_tail_w     1.75
    hold_hi_tail_w  0.75
    hold_tail_units 2
    lo_tail_units   6
    res_w           0.69
    r_out_l         5.24
    r_vdd_l         3.12
    load_sw_w       3.0
    cv_pair_w       2.0
    cv_mirror_w     6.0
    cv_inv_p_w      4.0
    cv_inv_n_w      1.0
    mc_pair_w       1.0
    mc_inv_p_w      0.84
    mc_inv_n_w      0.42
    mc_res_l        8.0
}

set here [file dirname [file normalize [info script]]]
set out [file join [file dirname $here] build layout]
file mkdir $out
source [file join $here cml_lib.tcl]
source [file join $here cml_latch.tcl]
source [file join $here cml_conv.tcl]

# x extent of a cell
proc bbox_x {cell} {
    load $cell
    select top cell
    lassign [box values] x1 - x2
    return [list [expr {$x1 / 200.0}] [expr {$x2 / 200.0}]]
}

# pin of an instance in top coordinates
proc pin {i key} {
    global inst pins
    lassign $inst($i) cell o x0 y0
    set p [dict get $pins($cell) $key]
    lassign [xform $o $x0 $y0 {*}[lrange $p 0 1]] x y
    return [list [grid $x] [grid $y]]
}

# a failed run leaves no layout behind and exits non-zero, which Magic alone
# would not do
file delete -force [file join $out prescaler.gds]
if {[catch {
    drc off
    snap internal

    # cells
    latch lat_nor 1
    latch lat 0
    conv_pclk cv_pclk
    conv_mc cv_mc

    array set bx {}
    foreach c {lat_nor lat cv_pclk cv_mc} { set bx($c) [bbox_x $c] }

    cellname create prescaler
    load prescaler

    # Masters above the channel, slaves below it turned round (180), so that
    # every riser of a slave clears the one of its master at the same x. The
    # converter's mc half is mirrored only, to keep its inverters on the right.
    set cols {
        A lat_nor lat
        B lat lat
        C lat_nor lat
        V cv_pclk cv_mc
    }
    set gap 1.0
    set x_left 0.0
    set x $x_left
    foreach {col top bot} $cols {
        set bo [expr {$col eq "V" ? "v" : "180"}]
        lassign $bx($top) t1 t2
        lassign $bx($bot) b1 b2
        if {$bo eq "180"} { lassign [list [expr {-$b2}] [expr {-$b1}]] b1 b2 }
        set x0 [expr {$x - min($t1, $b1)}]
        set inst(${col}m) [list $top 0 $x0 0.0]
        set inst(${col}s) [list $bot $bo $x0 0.0]
        set x [expr {$x0 + max($t2, $b2) + $gap}]
    }
    set x_right [expr {$x - $gap}]
    foreach k [lsort [array names inst]] {
        lassign $inst($k) cell o x0 y0
        getcell $cell $o child 0 0 parent [u $x0] [u $y0]
        identify $k
    }

    # Channel tracks (m4), top to bottom. A riser from a master and one from a
    # slave at the same x must end on tracks in this order. No two halves of a
    # pair lie side by side, where their coupling would count twice on the
    # swing, and ck and ckb sit 1.5 um either side of the middle, so that the
    # masters' and the slaves' clock risers add up to the same length on each.
    set pitch 1.0
    set tracks {cp ap_mcn Bmb bp ck an_mcp cn ckb Bm bn ACmb ACm}
    set i 0
    foreach t $tracks {
        set ty($t) [expr {(([llength $tracks] - 1) / 2.0 - $i) * $pitch}]
        incr i
    }

    # load_sel is static: the masters' R_lo switches take it from a track
    # above the channel and the slaves' from one below, joined at the left
    set ty(lsm) [expr {$ty(cp) + $pitch}]
    set ty(lss) [expr {$ty(ACm) - $pitch}]
    set x_ls [expr {$x_left - 0.9}]

    # nets: track and the pins on it (instance key); outputs get their via
    # stack here, on the drain bar
    set nets {
        ap     ap_mcn {As m Bm d}
        mcn    ap_mcn {Vs mcn Cm yp}
        an     an_mcp {As mb Bm db}
        mcp    an_mcp {Vs mcp Cm yn}
        Bint   Bm     {Bm m Bs d}
        Bintb  Bmb    {Bm mb Bs db}
        bp     bp     {Bs m Am db Cm d Vm inn}
        bn     bn     {Bs mb Am d Cm db Vm inp}
        cp     cp     {Cs m Am yp}
        cn     cn     {Cs mb Am yn}
        ck     ck     {Am ckhl Am ckhr Bm ckhl Bm ckhr Cm ckhl Cm ckhr As ckr Bs ckr Cs ckr}
        ckb    ckb    {Am ckr Bm ckr Cm ckr As ckhl As ckhr Bs ckhl Bs ckhr Cs ckhl Cs ckhr}
        Aint   ACm    {Am m As d}
        Aintb  ACmb   {Am mb As db}
        Cint   ACm    {Cm m Cs d}
        Cintb  ACmb   {Cm mb Cs db}
        load_sel lsm  {Am lo_l Am lo_r Bm lo_l Bm lo_r Cm lo_l Cm lo_r}
        load_sel lss  {As lo_l As lo_r Bs lo_l Bs lo_r Cs lo_l Cs lo_r Vs load_sel}
    }
    set risers {}
    foreach {net track pinlist} $nets {
        set yt $ty($track)
        set xs {}
        foreach {i key} $pinlist {
            lassign [pin $i $key] px py
            if {$key in {m mb}} {
                via1 $px $py v
                via2 $px $py v
            }
            # a short riser runs on past its track for the m3 area
            set ye $yt
            if {abs($yt - $py) < 0.8} {
                set ye [expr {$yt + ($yt >= $py ? 1 : -1) * (0.8 - abs($yt - $py))}]
            }
            wire m3 0.3 $px $py $px $ye
            via3 $px $yt
            lappend xs $px
            lappend risers [list $net $px [expr {min($py, $ye)}] [expr {max($py, $ye)}]]
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {$net in {ck ckb}} { set x1 [expr {$x_left - 0.5}] }
        if {$net eq "load_sel"} { set x1 $x_ls }
        wire m4 0.3 [expr {$x1 - 0.165}] $yt [expr {$x2 + 0.165}] $yt
    }

    foreach t {lsm lss} { via3 $x_ls $ty($t) }
    wire m3 0.3 $x_ls $ty(lss) $x_ls $ty(lsm)

    # R_hi's hold switches take load_sel_b straight from its rail on their
    # own side
    lassign [pin Am vdd] - yv
    set ylob [expr {$yv + 0.75}]
    foreach i {Am Bm Cm As Bs Cs} {
        lassign [pin $i lo_h] x y
        set ye [expr {$y > 0 ? $ylob : -$ylob}]
        wire m3 0.3 $x $y $x $ye
        lappend risers [list load_sel_b $x [expr {min($y, $ye)}] [expr {max($y, $ye)}]]
    }

    # Two risers of different nets must keep 0.72 um apart unless their spans
    # in y leave more than 0.64 um between them.
    foreach a $risers {
        foreach b $risers {
            lassign $a na xa a1 a2
            lassign $b nb xb b1 b2
            if {$na eq $nb || abs($xa - $xb) >= 0.72} continue
            if {$a1 > $b2 + 0.64 || $b1 > $a2 + 0.64} continue
            error "risers $na and $nb clash at x $xa / $xb"
        }
    }

    # VSS between the rows, nbias along each row's tail gates
    set xl [expr {$x_left - 1.2}]
    set xr [expr {$x_right + 1.2}]
    rect m1 $xl -0.415 $xr 0.415
    foreach s {1 -1} row [list m s] {
        set y [expr {$s * 1.475}]
        set prev [list $xl $y]
        foreach col {A B C V} {
            set i $col$row
            lassign [pin $i nbias_l] x2
            rect m1 [lindex $prev 0] [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
            if {$col ne "V"} { set prev [pin $i nbias_r] }
        }
        via1 [expr {$xl + 0.2}] $y v
    }
    wire m2 0.3 [expr {$xl + 0.2}] -1.475 [expr {$xl + 0.2}] 1.475

    # VDD rails along the outer edges, joined at the right; load_sel_b beside them
    foreach s {1 -1} {
        rect m1 $xl [expr {$s * $yv - 0.2}] $xr [expr {$s * $yv + 0.2}]
        wire m3 0.3 $xl [expr {$s * $ylob}] $xr [expr {$s * $ylob}]
        via1 [expr {$xr - 0.3}] [expr {$s * $yv}] v
    }
    wire m2 0.3 [expr {$xr - 0.3}] [expr {-$yv}] [expr {$xr - 0.3}] $yv
    foreach i {Am Bm Cm As Bs Cs} {
        lassign [pin $i lo_b] x y
        set s [expr {$y > 0 ? 1 : -1}]
        wire m3 0.3 $x $y $x [expr {$s * $ylob}]
    }
    lassign [pin Vs lo_b] x y
    wire m3 0.3 $x [expr {-$ylob}] $x $ylob

    # converter: VDD of its wells and loads to the rails
    lassign $inst(Vm) - - xv
    lassign [dict get $pins(cv_pclk) vdd] w1 wy w2
    rect m1 [expr {$xv + $w2 - 1.2}] $wy [expr {$xv + $w2 - 0.6}] $yv
    lassign [dict get $pins(cv_mc) vdd] w1 wy w2
    rect m1 [expr {$xv + $w2 - 1.2}] [expr {-$yv}] [expr {$xv + $w2 - 0.6}] [expr {-$wy}]

    # ports
    label_at VSS m1 [expr {$xl + 0.6}] 0.0
    label_at VDD m1 [expr {$xl + 0.6}] $yv
    label_at nbias m2 [expr {$xl + 0.2}] 0.8
    label_at ck m4 [expr {$x_left - 0.3}] $ty(ck)
    label_at ckb m4 [expr {$x_left - 0.3}] $ty(ckb)
    foreach k {mc load_sel} {
        lassign [pin Vs $k] x y
        wire m3 0.3 $x $y $x [expr {-$ylob + 0.5}]
        label_at $k m3 $x [expr {-$ylob + 0.6}]
    }
    lassign [pin Vm pclk] x y
    rect m3 [expr {$x - 0.31}] [expr {$y - 0.2}] [expr {$x + 0.31}] [expr {$y + 0.2}]
    via3 $x $y
    wire m4 0.3 $x $y $xr $y
    label_at pclk m4 [expr {$xr - 0.2}] $y

    select top cell
    lassign [box values] bx1 by1 bx2 by2
    puts [format "prescaler: %.2f x %.2f um" [expr {($bx2 - $bx1) / 200.0}] [expr {($by2 - $by1) / 200.0}]]

    gds write [file join $out prescaler.gds]
} msg]} {
    puts stderr "prescaler.tcl: $msg"
    exit 1
}
quit -noprompt
