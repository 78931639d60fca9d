# ======================================================================
# drv_ngate.tcl  gate driver of the pull-down and SWN NMOS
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
set n2_low        1.1
set n2_high       1.3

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

load drv_ngate_draw -force

# ---------------------------------------------------------------- devices
# Flag pull-downs on n1 and series chain to p0
nmos MNL  2.22  0.3  0.6 3
pmos MPL  5.58  1.6  0.5 3

# n1 stage: MPL heads MP2, MP1 and MP3. MN1, MN2 and MN3 share one
# active, with n2 on both outer columns of MN1 and MN2.
pmos MP21 8.53  1.2  0.5 2
nmos MNA  8.97  0.8  0.6 3
pmos MP3  10.60 0.6

# Output inverter and its driver
pmos MP5  12.44 1.6
nmos MN5  12.49 0.8
pmos MP4  14.20 1.0
nmos MN4  14.25 0.5

# ---------------------------------------------------------------- supplies
rect metal1 0 0            $width $vss_top
rect psd    0.3 0.22       23.7   0.58
rect psc    0.4 0.32       23.6   0.48

rect metal1 0 $vddh_bottom $width $height
rect nwell  0 [expr {$p_top - 2.4 - 0.62}] $width $height
rect hvnsd  0.7 [expr {$p_top + 0.8}]  23.3 [expr {$p_top + 1.16}]
rect hvnsc  0.8 [expr {$p_top + 0.9}]  23.2 [expr {$p_top + 1.06}]

foreach {name k} {MNL 0 MNL 2 MNA 3 MN5 1 MN4 1
                  MPL 0 MP5 1 MP4 1} {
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

# ---------------------------------------------------------------- n1 stage
# p0 joins MPL and MP2, and n1 joins MP1 and MP3, on Metal1 across the
# gaps between their actives. n2 runs under MNA on Metal1.
foreach {left right} {MPL MP21 MP21 MP3} {
    lassign [dict get $devices $left] x w l nf
    rect metal1 [expr {[column $left $nf] - 0.13}] [expr {$p_top - 0.5}] \
        [expr {[column $right 0] + 0.13}] [expr {$p_top - 0.2}]
}
foreach k {0 2} {
    rect metal1 [expr {[column MNA $k] - 0.13}] $n2_low [expr {[column MNA $k] + 0.13}] [expr {$n_bottom + 0.2}]
}
rect metal1 [expr {[column MNA 0] - 0.13}] $n2_low [expr {[column MNA 2] + 0.13}] $n2_high

foreach k {0 1 2} yj [list $jog_low {} $jog_low] pmos_gate {{MP21 0} {MP21 1} {MP3 0}} {
    set n [gt MNA $k]
    riser [list [lindex $n 0] $vss_top] $n
    riser $n [gt {*}$pmos_gate] $yj
}

set p0_left  [sd MPL 3]
set p0_right [sd MP3 1]
riser $p0_left  [list [lindex $p0_left 0] $track_high]
riser $p0_right [list [lindex $p0_right 0] $track_high]
track $track_high [lindex $p0_left 0] [lindex $p0_right 0]

set n1_gate [gt MN4 0]
riser $n1_gate [gt MP4 0] $jog_low

set n1_xs [list [lindex $n1_gate 0]]
foreach point [list [sd MNL 1] [sd MNL 3] [sd MNA 1 [expr {$n_bottom + 0.5}]] [sd MP21 2]] {
    riser $point [list [lindex $point 0] $track_low]
    lappend n1_xs [lindex $point 0]
}
track $track_low {*}$n1_xs

# ---------------------------------------------------------------- output inverter
set n3 [sd MN4 0]
riser $n3 [sd MP4 0]
riser [gt MN5 0] [gt MP5 0] $jog_low
rect metal2 [expr {[gate_x MP5 0] - 0.1}] [expr {$jog_low - 0.1}] \
    [expr {[lindex $n3 0] + 0.1}] [expr {$jog_low + 0.1}]

set out [sd MN5 0]
sd MP5 0
rect metal2 [expr {$out_x - 0.1}] [expr {[lindex $out 1] - 0.145}] [expr {$out_x + 0.1}] $height
rect metal2 [expr {$out_x - $out_half}] $vddh_bottom [expr {$out_x + $out_half}] $height

# ---------------------------------------------------------------- flatten
select top cell
flatten drv_ngate
load drv_ngate

# ---------------------------------------------------------------- ports
proc pin {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

foreach name {OTHER0 OTHER1 OTHER2 FOFF IN FON_N} x [list \
        [gate_x MNL 0] [gate_x MNL 1] [gate_x MNL 2] \
        [gate_x MNA 0] [gate_x MNA 1] [gate_x MNA 2]] {
    rect metal2 [expr {$x - $pin_half}] 0 [expr {$x + $pin_half}] $vss_top
    pin $name metal2 [expr {$x - $pin_half}] 0 [expr {$x + $pin_half}] $vss_top
}
pin OUT  metal2 [expr {$out_x - $out_half}] $vddh_bottom [expr {$out_x + $out_half}] $height
pin VDDH metal1 0 $vddh_bottom $width $height
pin VSS  metal1 0 0 $width $vss_top

# ---------------------------------------------------------------- write
file mkdir build/layout
cd build/layout
gds write drv_ngate.gds
quit -noprompt
