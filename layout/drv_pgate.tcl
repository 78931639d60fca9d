# ======================================================================
# drv_pgate.tcl  gate driver of the pull-up and SWP PMOS
# ======================================================================

# ---------------------------------------------------------------- sizes (um)
set width        24.0
set height        9.6
set vss_top       0.8
set vddh_bottom   8.4
set n_bottom      1.5
set p_top         7.8
set track_low     3.75
set track_high    4.35
set jog_low       4.9
set jog_high      5.4
set flag_tracks  {2.55 3.15 4.95}
set out_x        12.0
set out_half      0.3
set pin_half      0.15

# ---------------------------------------------------------------- helpers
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

load drv_pgate_draw -force

# ---------------------------------------------------------------- devices
# Flag pull-downs on n1 and series chain to p0
nmos MNL  3.13  0.3  0.6 3
pmos MPL  6.49  1.6  0.5 3

# n1 stage: MPL heads MP2 and MP1; MN2 and MN1 share one active
pmos MP21 9.44  1.2  0.5 2
nmos MNA  9.49  0.6  0.6 2

# Output inverter
pmos MP3  $out_x 1.0 0.5 2
nmos MN3  11.51 1.0

# On sense inverter, its drains in line with the ON pin
pmos MPS1 20.05 0.5
nmos MNS1 18.80 0.3  3.0

# ---------------------------------------------------------------- supplies
rect metal1 0 0            $width $vss_top
rect psd    0.3 0.22       23.7   0.58
rect psc    0.4 0.32       23.6   0.48

rect metal1 0 $vddh_bottom $width $height
rect nwell  0 [expr {$p_top - 2.4 - 0.62}] $width $height
rect hvnsd  0.7 [expr {$p_top + 0.8}]  23.3 [expr {$p_top + 1.16}]
rect hvnsc  0.8 [expr {$p_top + 0.9}]  23.2 [expr {$p_top + 1.06}]

foreach {name k} {MNL 0 MNL 2 MNA 1 MN3 0 MNS1 0
                  MPL 0 MP3 0 MP3 2 MPS1 0} {
    supply $name $k
}

# ---------------------------------------------------------------- interlock
# The chain takes OTHER2 at its VDDH end, so each flag crosses over
# to its PMOS gate on a Metal1 track of its own.
foreach k {0 1 2} y $flag_tracks {
    set n [gt MNL $k]
    set p [gt MPL [expr {2 - $k}]]
    riser [list [lindex $n 0] $vss_top] $n
    riser $n [list [lindex $n 0] $y]
    riser [list [lindex $p 0] $y] $p
    track $y [lindex $n 0] [lindex $p 0]
}

# p0 joins MPL and MP2 on Metal1 across the gap between their actives
rect metal1 [expr {[column MPL 3] - 0.13}] [expr {$p_top - 0.5}] \
    [expr {[column MP21 0] + 0.13}] [expr {$p_top - 0.2}]

# ---------------------------------------------------------------- n1 stage
set hold [gt MNA 0]
riser [list [lindex $hold 0] $vss_top] $hold
riser $hold [gt MP21 0]

set in [gt MNA 1]
riser [list [lindex $in 0] $vss_top] $in
riser $in [gt MP21 1] $jog_low

set n1_right [sd MNA 2]
set n1_gate  [gt MN3 0]
riser $n1_right [sd MP21 2] $jog_high
riser $n1_gate  [gt MP3 0] $jog_low

set n1_xs [list [lindex $n1_right 0] [lindex $n1_gate 0]]
foreach point [list [sd MNL 1] [sd MNL 3] [sd MNA 0]] {
    riser $point [list [lindex $point 0] $track_low]
    lappend n1_xs [lindex $point 0]
}
track $track_low {*}$n1_xs

# ---------------------------------------------------------------- output inverter
# Both MP3 gates share one Metal1 bar at the height of the kit's pads
set y [gate_y MP3]
rect metal1 [expr {[gate_x MP3 0] - 0.23}] [expr {$y - 0.105}] \
    [expr {[gate_x MP3 1] + 0.23}] [expr {$y + 0.105}]

set out [sd MN3 1]
sd MP3 1
rect metal2 [expr {$out_x - 0.1}] [expr {[lindex $out 1] - 0.145}] [expr {$out_x + 0.1}] $height
rect metal2 [expr {$out_x - $out_half}] $vddh_bottom [expr {$out_x + $out_half}] $height

# ---------------------------------------------------------------- on sense
set sense_gate [gt MNS1 0]
riser $sense_gate [gt MPS1 0]
track $track_high $out_x [lindex $sense_gate 0]

set on [sd MNS1 1]
riser [list [lindex $on 0] $vss_top] [sd MPS1 1]

# ---------------------------------------------------------------- flatten
select top cell
flatten drv_pgate
load drv_pgate

# ---------------------------------------------------------------- ports
proc pin {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

foreach name {OTHER0 OTHER1 OTHER2 HOLD IN ON} x [list \
        [gate_x MNL 0] [gate_x MNL 1] [gate_x MNL 2] \
        [gate_x MNA 0] [gate_x MNA 1] [column MNS1 1]] {
    rect metal2 [expr {$x - $pin_half}] 0 [expr {$x + $pin_half}] $vss_top
    pin $name metal2 [expr {$x - $pin_half}] 0 [expr {$x + $pin_half}] $vss_top
}
pin OUT  metal2 [expr {$out_x - $out_half}] $vddh_bottom [expr {$out_x + $out_half}] $height
pin VDDH metal1 0 $vddh_bottom $width $height
pin VSS  metal1 0 0 $width $vss_top

# ---------------------------------------------------------------- write
file mkdir build/layout
cd build/layout
gds write drv_pgate.gds
quit -noprompt
