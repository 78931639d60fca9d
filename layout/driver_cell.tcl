# ======================================================================
# driver_cell.tcl  drawing procedures of the two gate-driver cells
# ======================================================================
# Sourced by drv_pgate.tcl and drv_ngate.tcl after their size tables.

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
    rect metal2 [expr {$x - 0.1}]  [expr {$y - 0.145}] [expr {$x + 0.1}]  [expr {$y + 0.145}]
    rect via1   [expr {$x - 0.1}]  [expr {$y - 0.1}]   [expr {$x + 0.1}]  [expr {$y + 0.1}]
}

# Devices are placed by the centre of their active area. The generator
# puts its origin 0.095 um off that centre, towards the gate contacts.
set devices [dict create]

proc device {name type x y w l nf sides} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$type $name w $w l $l nf $nf {*}$sides \
        viasrc 0 viadrn 0 viagate 0 doports 0
    select cell $name
    set def [instance list celldef $name]
    delete
    getcell $def child 0 0 parent ${x}um ${y}um
    dict set ::devices $name [list $x $w $l $nf]
}

proc nmos {name x w {l 0.6} {nf 1}} {
    device $name sg13_hv_nmos $x [expr {$::n_bottom + $w / 2.0 + 0.095}] $w $l $nf {topc 1 botc 0}
}

proc pmos {name x w {l 0.5} {nf 1}} {
    device $name sg13_hv_pmos $x [expr {$::p_top - $w / 2.0 - 0.095}] $w $l $nf {topc 0 botc 1}
}

proc is_nmos {name} {
    string match MN* $name
}

# Source and drain column k, counted from the left
proc column {name k} {
    lassign [dict get $::devices $name] x w l nf
    format %.3f [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
}

proc gate_x {name k} {
    lassign [dict get $::devices $name] x w l nf
    format %.3f [expr {$x + ($k + 0.5 - $nf / 2.0) * ($l + 0.38)}]
}

# Via on a source or drain column, kept off the gate contact side. On
# the 0.3 um devices its Metal1 pad runs on outwards to meet M1.d.
proc sd {name k {y {}}} {
    set x [column $name $k]
    set w [lindex [dict get $::devices $name] 1]
    set grow [expr {$w < 0.5 ? 0.3 : 0.0}]
    if {[is_nmos $name]} {
        if {$y eq {}} {set y [expr {$::n_bottom + 0.12}]}
        set y0 [expr {$y - $grow}]
        set y1 $y
    } else {
        if {$y eq {}} {set y [expr {$::p_top - 0.12}]}
        set y0 $y
        set y1 [expr {$y + $grow}]
    }
    rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    via $x $y
    list $x $y
}

proc gate_y {name} {
    set w [lindex [dict get $::devices $name] 1]
    expr {[is_nmos $name] ? $::n_bottom + $w + 0.22 : $::p_top - $w - 0.22}
}

# Via on a gate contact, with its Metal1 pad grown to hold the cut
proc gt {name k} {
    set x [gate_x $name $k]
    set y [gate_y $name]
    rect metal1 [expr {$x - 0.23}] [expr {$y - 0.105}] [expr {$x + 0.23}] [expr {$y + 0.105}]
    via $x $y
    list $x $y
}

proc supply {name k} {
    set x [column $name $k]
    if {[is_nmos $name]} {
        rect metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] [expr {$::n_bottom + 0.2}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$::p_top - 0.2}] [expr {$x + 0.13}] $::height
    }
}

# Metal2 riser between two via points, with one jog at height yj. The
# gate pitch is 0.98 um on the NMOS and 0.88 um on the PMOS, so risers
# that join them jog. Of two neighbours that jog the same way, the one
# that leads jogs at jog_low, to keep the Metal2 spacing.
proc riser {from to {yj {}}} {
    lassign $from x0 y0
    lassign $to   x1 y1
    if {$y0 > $y1} {
        lassign [list $x0 $y0 $x1 $y1] x1 y1 x0 y0
    }
    if {$yj eq {}} {set yj $y1}
    rect metal2 [expr {$x0 - 0.1}] [expr {$y0 - 0.145}] [expr {$x0 + 0.1}] [expr {$yj + 0.1}]
    rect metal2 [expr {min($x0, $x1) - 0.1}] [expr {$yj - 0.1}] \
        [expr {max($x0, $x1) + 0.1}] [expr {$yj + 0.1}]
    rect metal2 [expr {$x1 - 0.1}] [expr {$yj - 0.1}] [expr {$x1 + 0.1}] [expr {$y1 + 0.145}]
}

# Metal1 track through the channel, with a via at every x given
proc track {y args} {
    set xs [lsort -real $args]
    rect metal1 [expr {[lindex $xs 0] - 0.13}] [expr {$y - 0.15}] \
        [expr {[lindex $xs end] + 0.13}] [expr {$y + 0.15}]
    foreach x $xs {
        via $x $y
    }
}

# Port label on a drawn shape
proc pin {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}
