# Drawing helpers for the prescaler layout

# um to internal units (5 nm)
proc u {v} {
    return [expr {int(round($v * 200.0))}]
}

# nearest point of the 5 nm grid
proc grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# wire of a given width between two points on one axis
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x1 + $h}] $y2
    } elseif {$y1 == $y2} {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y1 + $h}]
    } else {
        error "wire $layer is not straight: $x1 $y1 $x2 $y2"
    }
}

proc label_at {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make
}

# Vias centred at (x, y). dir names the axis of the wider enclosure of the
# lower metal (v: along y), and the upper metal takes the other axis.
proc via1 {x y {dir v}} {
    set x [grid $x]
    set y [grid $y]
    if {$dir eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via1 on a vertical m1 strip whose wider m1 enclosure is on one side only
# (side -1 left, 1 right), for two vias that face each other closely
proc via1_side {x y side} {
    set x [grid $x]
    set y [grid $y]
    set xo [expr {$x + $side * 0.16}]
    set xi [expr {$x - $side * 0.13}]
    rect m1 $xo [expr {$y - 0.13}] $xi [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y {dir v}} {
    set x [grid $x]
    set y [grid $y]
    if {$dir eq "v"} {
        rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    } else {
        rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    }
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    set x [grid $x]
    set y [grid $y]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# li to m1 contacts along a strip of li; the m1 reaches 0.06 past the ends
proc mcon_row {x1 y1 x2 y2} {
    if {($x2 - $x1) >= ($y2 - $y1)} {
        rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
    } else {
        rect m1 [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]
    }
    rect mcon $x1 $y1 $x2 $y2
}

# Magic's orientations: 90 turns clockwise
proc xform {orient x0 y0 x y} {
    switch -- $orient {
        0   { return [list [expr {$x0 + $x}] [expr {$y0 + $y}]] }
        90  { return [list [expr {$x0 + $y}] [expr {$y0 - $x}]] }
        180 { return [list [expr {$x0 - $x}] [expr {$y0 - $y}]] }
        v   { return [list [expr {$x0 + $x}] [expr {$y0 - $y}]] }
    }
    error "orientation $orient"
}

proc xform_rect {orient x0 y0 r} {
    lassign $r x1 y1 x2 y2
    lassign [xform $orient $x0 $y0 $x1 $y1] a b
    lassign [xform $orient $x0 $y0 $x2 $y2] c d
    return [list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]]
}

proc rect_mid {r} {
    lassign $r x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# One kit transistor (one finger) with its origin at (x, y). pads lists the
# gate contacts in the generator's own frame (top, bottom). Returns the
# placed rectangles: diff, strips a and b (left and right in the generator's
# frame) and one rectangle per pad, all in the parent's um.
proc mos {kind w l x y orient pads} {
    set topc [expr {"top" in $pads}]
    set botc [expr {"bottom" in $pads}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8 \
        w $w l $l nf 1 m 1 guard 0 topc $topc botc $botc]
    getcell $cell $orient child 0 0 parent [u $x] [u $y]

    # the generator centres its bounding box, so one pad shifts the device;
    # a PMOS gate contact sits 0.045 further out, and the shift rounds to 0.18
    set ce [expr {$kind eq "pfet" ? 0.045 : 0.0}]
    set shift [expr {$kind eq "pfet" ? 0.18 : 0.155}]
    set yc 0.0
    if {$botc && !$topc} { set yc $shift }
    if {$topc && !$botc} { set yc [expr {-$shift}] }
    set hl [expr {$l / 2.0}]
    set y1 [expr {$yc - $w / 2.0}]
    set y2 [expr {$yc + $w / 2.0}]
    set hp [expr {max(0.145, $hl - 0.02)}]
    set local [dict create \
        diff [list [expr {-$hl - 0.29}] $y1 [expr {$hl + 0.29}] $y2] \
        a    [list [expr {-$hl - 0.26}] $y1 [expr {-$hl - 0.03}] $y2] \
        b    [list [expr {$hl + 0.03}] $y1 [expr {$hl + 0.26}] $y2]]
    if {$topc} {
        dict set local top [list [expr {-$hp}] [expr {$y2 + 0.16 + $ce}] $hp [expr {$y2 + 0.39 + $ce}]]
    }
    if {$botc} {
        dict set local bottom [list [expr {-$hp}] [expr {$y1 - 0.39 - $ce}] $hp [expr {$y1 - 0.16 - $ce}]]
    }
    set placed [dict create]
    dict for {key r} $local {
        dict set placed $key [xform_rect $orient $x $y $r]
    }
    return $placed
}

# A transistor turned so that its gate runs along x: strip "up" faces +y and
# "down" faces -y, and the gate contacts sit on the sides named in pads
# (left, right). Returns diff, up, down and the side pads by name.
proc mos_flat {kind w l x y pads} {
    # turning clockwise (90) moves the generator's top to the right and its
    # left strip to the top
    set gpads {}
    if {"right" in $pads} { lappend gpads top }
    if {"left" in $pads} { lappend gpads bottom }
    # one pad shifts the generator's device along its own y, which turns into
    # x here; place so that (x, y) is the centre of the diffusion
    set shift 0.0
    if {[llength $gpads] == 1} {
        set shift [expr {$kind eq "pfet" ? 0.18 : 0.155}]
        if {$gpads eq "top"} { set shift [expr {-$shift}] }
    }
    set d [mos $kind $w $l [expr {$x - $shift}] $y 90 $gpads]
    set out [dict create diff [dict get $d diff] up [dict get $d a] down [dict get $d b]]
    if {[dict exists $d top]} { dict set out right [dict get $d top] }
    if {[dict exists $d bottom]} { dict set out left [dict get $d bottom] }
    return $out
}

# A res_high_po bar standing along y, centred at (x, y). Returns the m1 of
# its two heads, top and bottom.
proc res_bar {w l x y} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
        w $w l $l m 1 nx 1 guard 0]
    getcell $cell child 0 0 parent [u $x] [u $y]
    # body l - 0.16 long, each head 2.16 long with 2.105 of m1 on it
    set body [expr {($l - 0.16) / 2.0}]
    set top [list [expr {$x - 0.295}] [expr {$y + $body + 0.025}] [expr {$x + 0.295}] [expr {$y + $body + 2.13}]]
    set bot [list [expr {$x - 0.295}] [expr {$y - $body - 2.13}] [expr {$x + 0.295}] [expr {$y - $body - 0.025}]]
    return [dict create top $top bottom $bot]
}

# Substrate tap ring (p+ in the substrate) whose contacts run along the
# centre lines of the given box; the kit's guard ring drawing.
proc ptap_ring {x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    sky130::subconn_guard_draw
}

# N-well with its n+ tap ring on the box's centre lines
proc nwell_ring {x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    sky130::nwell_draw
}
