# ======================================================================
# por_clamp.tcl  power-on clamp, VDDL sensed from VDDH
# ======================================================================

# ---------------------------------------------------------------- sizes (um)
set width         22.0
set height        50.0
set rail           1.2

set well_x0        0.4
set well_x1       11.6
set well_y0        2.0
set well_y1       49.9
set ntap_x         1.25
set ptap_x        15.0

# Long devices stand upright, all from the same channel top
set long_top      47.8
set long_bottom    7.8
set starve_bottom 32.8
set col_mp1a       2.6
set col_mp1b       4.4
set col_mps2       6.2
set col_mns3      20.4

# Inverter rows, PMOS left of the well edge and NMOS right of it
set col_p          8.8
set col_n         13.6
set row_a         29.6
set row_b         26.0
set row_c         21.5
set mph_x          6.6
set mph_y         25.5

set md_x          17.7
set md_y          39.85
set md_l           9.5

# Wire tracks
set n1_y           6.6
set n1_x           5.9
set d_y           28.0
set x_gate_y      23.35
set hold_gate_y   18.85
set vg3_y          6.85
set vs4_y         31.6
set vs4_x          7.5
set vddh_x         8.36
set feed_x         3.5
set feed_y         8.3
set x_link_x      11.0
set hold_link_x   10.4
set hold_n_x       9.8
set vss_top_y     48.1
set bridge_y0     38.0
set bridge_y1     42.0

# Pins on the left edge
set hold_y        24.5
set hold_n_y      21.5
set vddl_y        39.95
set pin_length     0.5

# Capacitors: MIM side and centre
array set cap {
    CH  {7.0  4.6 44.1}
    CD  {5.0  3.6 36.4}
    CHN {7.0 16.7 29.3}
    CX  {3.0 14.7 22.9}
}
set lead_width     1.64
set vddh_tab_x     4.0
set vddh_tab_y    49.25
set cd_tab_x       4.9
set hold_n_tab    29.5
set lead_x_cx     10.1
set lead_x_chn     9.0

# ---------------------------------------------------------------- helpers
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via stack between two metal levels, with pads big enough for the area
# rule on the levels in between. A stack that ends on Metal5 lands on a
# plate or a TopVia1 pad.
proc stack {x y from to} {
    square metal$from $x $y 0.15
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {
            rect metal$level [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        }
        square via$level $x $y 0.1
    }
    if {$to < 5} {
        square metal$to $x $y 0.15
    }
}

# The TopMetal1 leads are drawn wide enough to enclose the cut
proc top_via {x y} {
    square metal5 $x $y 0.5
    square via5   $x $y 0.31
}

# Devices are placed by the centre of their channel. The generator's
# origin sits 0.095 um from that centre, towards a one-sided gate contact.
proc device {name type xa ya orient w l sides} {
    set shift    [dict get {top 0.095 bottom -0.095 both 0.0} $sides]
    set contacts [dict get {top {1 0} bottom {0 1} both {1 1}} $sides]
    switch $orient {
        0   {set xp $xa; set yp [expr {$ya + $shift}]}
        90  {set xp [expr {$xa + $shift}]; set yp $ya}
        270 {set xp [expr {$xa - $shift}]; set yp $ya}
    }
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$type $name w $w l $l nf 1 \
        topc [lindex $contacts 0] botc [lindex $contacts 1] \
        viasrc 0 viadrn 0 viagate 0 doports 0
    place $name $orient $xp $yp
}

# The cap generator puts its lower-left corner at the box, so every
# capacitor is made at the origin and placed again by its centre
proc capacitor {name} {
    lassign $::cap($name) size x y
    box 0um 0um 0um 0um
    magic::gencell sg13g2::cap_cmim $name w $size l $size doports 0
    place $name 0 $x $y
}

proc place {name orient x y} {
    select cell $name
    set def [instance list celldef $name]
    delete
    if {$orient == 0} {
        getcell $def child 0 0 parent ${x}um ${y}um
    } else {
        getcell $def $orient child 0 0 parent ${x}um ${y}um
    }
}

# Edge of a capacitor's MIM, moved outwards by "grow"
proc cap_edge {name side {grow 0.0}} {
    lassign $::cap($name) size x y
    set half [expr {$size / 2.0 + $grow}]
    switch $side {
        left   {expr {$x - $half}}
        right  {expr {$x + $half}}
        bottom {expr {$y - $half}}
        top    {expr {$y + $half}}
    }
}

load por_clamp_draw -force

# ======================================================================
# Devices
# ======================================================================

set mid_long   [expr {($long_top + $long_bottom) / 2.0}]
set mid_starve [expr {($long_top + $starve_bottom) / 2.0}]
set mid_mp1b   [expr {$long_bottom + 10.0}]

# Gate contacts of MP1A face those of MP1B and MPS4 across one VSS sheet
device MP1A sg13_hv_pmos $col_mp1a $mid_long   90  0.3 40.0 top
device MP1B sg13_hv_pmos $col_mp1b $mid_mp1b   270 0.3 20.0 top
device MPS4 sg13_hv_pmos $col_mp1b $mid_starve 270 0.3 15.0 top
device MPS2 sg13_hv_pmos $col_mps2 $mid_starve 270 0.3 15.0 top
device MNS3 sg13_hv_nmos $col_mns3 $mid_long   90  0.3 40.0 top

# MD stands alone between the tap column and MNS3, about 1.8 um from
# each, with no foreign wiring over its channel
device MD   sg13_hv_nmos $md_x $md_y 90 1.5 $md_l both

device MPH  sg13_hv_pmos $mph_x $mph_y 0 0.3 0.5 bottom
device MP3  sg13_hv_pmos $col_p $row_a 0 1.0 0.5 bottom
device MP4  sg13_hv_pmos $col_p $row_b 0 2.0 0.5 bottom
device MP5  sg13_hv_pmos $col_p $row_c 0 2.0 0.5 bottom
device MN2  sg13_hv_nmos $col_n $row_a 0 0.5 0.6 bottom
device MN3  sg13_hv_nmos $col_n $row_b 0 1.0 0.6 bottom
device MN4  sg13_hv_nmos $col_n $row_c 0 1.0 0.6 bottom

foreach name {CH CD CHN CX} {
    capacitor $name
}

# ======================================================================
# Supplies and ties
# ======================================================================

rect metal1 0 0 $width $rail
rect metal1 0 [expr {$height - $rail}] $width $height

# Well ties along the left and top edges of the n-well
rect nwell  $well_x0 $well_y0 $well_x1 $well_y1
rect hvnsd  [expr {$ntap_x - 0.2}] 2.65 [expr {$ntap_x + 0.2}] 49.26
rect hvnsd  [expr {$ntap_x - 0.2}] 48.9 10.95                   49.26
rect hvnsc  [expr {$ntap_x - 0.1}] 2.75 [expr {$ntap_x + 0.1}] 49.16
rect hvnsc  [expr {$ntap_x - 0.1}] 49.0 10.85                   49.16
rect metal1 [expr {$ntap_x - 0.25}] 2.6 [expr {$ntap_x + 0.25}] $height

# Substrate ties under the VSS strap and up the tap column
rect hvpsd  0.5 0.4  [expr {$width - 0.5}] 0.8
rect hvpsc  0.6 0.52 [expr {$width - 0.6}] 0.68
rect hvpsd  [expr {$ptap_x - 0.2}]  0.4  [expr {$ptap_x + 0.2}]  [expr {$vss_top_y + 0.1}]
rect hvpsc  [expr {$ptap_x - 0.08}] 0.52 [expr {$ptap_x + 0.08}] [expr {$vss_top_y - 0.02}]
rect metal1 [expr {$ptap_x - 0.25}] 0    [expr {$ptap_x + 0.25}] [expr {$vss_top_y + 0.2}]

# PMOS channel tops to VDDH
foreach x [list $col_mp1a $col_mp1b $col_mps2] {
    rect metal1 [expr {$x - 0.08}] [expr {$long_top + 0.06}] [expr {$x + 0.08}] [expr {$height - $rail}]
}

# ---------------------------------------------------------------- VSS gates
# One Metal1 sheet joins the gate contacts of MP1A, MP1B and MPS4, and a
# bridge over the MPS4 channel brings in MPS2. The sheet stops at the
# MP1B contact edge to keep M1.e clear of the VS4 pad.
rect metal1 [expr {$col_mp1a + 0.29}] [expr {$long_bottom + 0.02}] \
    [expr {$col_mp1b - 0.45}] [expr {$long_top - 0.02}]
rect metal1 [expr {$col_mp1b - 0.45}] $bridge_y0 [expr {$col_mps2 - 0.29}] $bridge_y1
stack $feed_x 0.6 1 2
stack $feed_x $feed_y 1 2
rect metal2 [expr {$feed_x - 0.15}] 0.45 [expr {$feed_x + 0.15}] [expr {$feed_y + 0.15}]

# ---------------------------------------------------------------- N1
foreach x [list $col_mp1a $col_mp1b] {
    rect metal1 [expr {$x - 0.08}] [expr {$n1_y - 0.15}] [expr {$x + 0.08}] [expr {$long_bottom - 0.06}]
}
rect metal1 [expr {$col_mp1a - 0.08}] [expr {$n1_y - 0.15}] [expr {$n1_x + 0.15}] [expr {$n1_y + 0.15}]
stack $n1_x $n1_y 1 2

set mph_left  [expr {$mph_x - 0.44}]
set mph_right [expr {$mph_x + 0.44}]
rect metal1 [expr {$n1_x - 0.15}] [expr {$mph_y - 0.08}] [expr {$mph_left + 0.13}] [expr {$mph_y + 0.22}]
stack $n1_x [expr {$mph_y + 0.07}] 1 2
rect metal2 [expr {$n1_x - 0.15}] [expr {$n1_y - 0.15}] [expr {$n1_x + 0.15}] [expr {$mph_y + 0.22}]

# ---------------------------------------------------------------- D
rect metal1 [expr {$col_mp1b - 0.08}] [expr {$d_y - 0.15}] [expr {$col_n + 0.65}] [expr {$d_y + 0.15}]
rect metal1 [expr {$mph_right - 0.13}] [expr {$mph_y - 0.08}] [expr {$mph_right + 0.13}] $d_y
rect metal1 [expr {$col_p - 0.1}] $d_y [expr {$col_p + 0.1}] [expr {$row_a - 0.72}]
rect metal1 [expr {$col_n - 0.1}] $d_y [expr {$col_n + 0.1}] [expr {$row_a - 0.47}]

# MD drain comes in on Metal2 across the tap column
set md_bottom [expr {$md_y - $md_l / 2.0}]
set md_top    [expr {$md_y + $md_l / 2.0}]
rect metal1 [expr {$md_x - 0.3}] [expr {$md_bottom - 1.0}] [expr {$md_x + 0.3}] [expr {$md_bottom - 0.06}]
stack $md_x [expr {$md_bottom - 0.8}] 1 2
stack [expr {$col_n + 0.5}] $d_y 1 2
rect metal2 [expr {$md_x - 0.15}] [expr {$d_y - 0.15}] [expr {$md_x + 0.15}] [expr {$md_bottom - 0.65}]
rect metal2 [expr {$col_n + 0.35}] [expr {$d_y - 0.15}] [expr {$md_x + 0.15}] [expr {$d_y + 0.15}]

# ---------------------------------------------------------------- VS2 and VS4
set starve_contact [expr {$starve_bottom - 0.06}]
rect metal1 [expr {$col_mps2 - 0.08}] [expr {$row_a - 0.15}] [expr {$col_mps2 + 0.08}] $starve_contact
rect metal1 [expr {$col_mps2 - 0.08}] [expr {$row_a - 0.15}] [expr {$col_p - 0.31}] [expr {$row_a + 0.15}]

rect metal1 [expr {$col_mp1b - 0.08}] [expr {$vs4_y - 0.15}] [expr {$col_mp1b + 0.22}] $starve_contact
stack [expr {$col_mp1b + 0.07}] $vs4_y 1 2
rect metal2 [expr {$col_mp1b - 0.08}] [expr {$vs4_y - 0.15}] [expr {$vs4_x + 0.15}] [expr {$vs4_y + 0.15}]
rect metal2 [expr {$vs4_x - 0.15}] [expr {$row_c - 0.15}] [expr {$vs4_x + 0.15}] [expr {$vs4_y + 0.15}]
rect metal2 [expr {$vs4_x - 0.15}] [expr {$row_c - 0.15}] [expr {$vddh_x + 0.15}] [expr {$row_c + 0.15}]
stack $vddh_x $row_c 1 2

# ---------------------------------------------------------------- inverter rows
# Drains meet on Metal1 at the row height and gates hang from a track
# below each row. Links between rows are on Metal2.
foreach y [list $row_a $row_b $row_c] {
    rect metal1 [expr {$col_p + 0.31}] [expr {$y - 0.15}] [expr {$col_n - 0.36}] [expr {$y + 0.15}]
}
foreach y [list $row_a $row_c] {
    rect metal1 [expr {$col_n + 0.36}] [expr {$y - 0.15}] [expr {$ptap_x + 0.05}] [expr {$y + 0.15}]
}

rect metal1 [expr {$mph_x - 0.1}] $x_gate_y [expr {$mph_x + 0.1}] [expr {$mph_y - 0.37}]
rect metal1 [expr {$mph_x - 0.1}] [expr {$x_gate_y - 0.15}] [expr {$col_n + 0.1}] [expr {$x_gate_y + 0.15}]
rect metal1 [expr {$col_p - 0.1}] $x_gate_y [expr {$col_p + 0.1}] [expr {$row_b - 1.22}]
rect metal1 [expr {$col_n - 0.1}] $x_gate_y [expr {$col_n + 0.1}] [expr {$row_b - 0.72}]

rect metal1 [expr {$col_p - 0.1}] [expr {$hold_gate_y - 0.15}] [expr {$col_n + 0.1}] [expr {$hold_gate_y + 0.15}]
rect metal1 [expr {$col_p - 0.1}] $hold_gate_y [expr {$col_p + 0.1}] [expr {$row_c - 1.22}]
rect metal1 [expr {$col_n - 0.1}] $hold_gate_y [expr {$col_n + 0.1}] [expr {$row_c - 0.72}]

set x_tab_y [expr {[cap_edge CX bottom -0.2] + $lead_width / 2.0}]
stack $x_link_x $row_a 1 2
stack $x_link_x $x_gate_y 1 2
rect metal2 [expr {$x_link_x - 0.15}] [expr {$x_tab_y - 0.25}] [expr {$x_link_x + 0.15}] [expr {$row_a + 0.15}]

stack $hold_link_x $row_b 1 2
stack $hold_link_x $hold_gate_y 1 2
rect metal2 [expr {$hold_link_x - 0.15}] [expr {$hold_gate_y - 0.15}] \
    [expr {$hold_link_x + 0.15}] [expr {$row_b + 0.15}]

# MP4 source from the top strap
stack $vddh_x $row_b 1 2
stack $vddh_x [expr {$height - 0.6}] 1 2
rect metal2 [expr {$vddh_x - 0.15}] [expr {$row_b - 0.15}] [expr {$vddh_x + 0.15}] [expr {$height - 0.45}]

# ---------------------------------------------------------------- MNS3
set mns3_gate [expr {$col_mns3 + 0.29}]
rect metal1 $mns3_gate [expr {$long_top - 0.02}] [expr {$mns3_gate + 0.16}] [expr {$height - $rail}]
rect metal1 $ptap_x [expr {$vss_top_y - 0.2}] [expr {$col_mns3 + 0.08}] [expr {$vss_top_y + 0.2}]

rect metal1 [expr {$col_mns3 - 0.08}] [expr {$vg3_y - 0.15}] [expr {$col_mns3 + 0.08}] [expr {$long_bottom - 0.06}]
stack $col_mns3 $vg3_y 1 2
stack [expr {$col_n + 0.49}] $row_b 1 2
rect metal2 [expr {$col_n + 0.34}] [expr {$vg3_y - 0.15}] [expr {$col_n + 0.64}] [expr {$row_b + 0.15}]
rect metal2 [expr {$col_n + 0.34}] [expr {$vg3_y - 0.15}] [expr {$col_mns3 + 0.15}] [expr {$vg3_y + 0.15}]

# ---------------------------------------------------------------- MD
rect metal1 [expr {$md_x - 0.3}] [expr {$md_top + 0.06}] [expr {$md_x + 0.3}] [expr {$vss_top_y + 0.2}]

set md_gate [expr {$md_x - 0.97}]
rect metal1 [expr {$md_gate - 0.33}] [expr {$vddl_y - 0.25}] [expr {$md_gate + 0.08}] [expr {$vddl_y + 0.25}]
stack [expr {$md_gate - 0.13}] $vddl_y 1 3
rect metal3 0 [expr {$vddl_y - 0.15}] [expr {$md_gate + 0.02}] [expr {$vddl_y + 0.15}]

# ---------------------------------------------------------------- HOLD and HOLD_N
rect metal3 0 [expr {$hold_y - 0.15}] [expr {$hold_link_x + 0.15}] [expr {$hold_y + 0.15}]
stack $hold_link_x $hold_y 2 3

rect metal3 0 [expr {$hold_n_y - 0.15}] [expr {$hold_n_x + 0.15}] [expr {$hold_n_y + 0.15}]
stack $hold_n_x $row_c 1 4

# ======================================================================
# Capacitor plates
# ======================================================================

# CH and CD top plates, joined on TopMetal1, to the top strap
rect metal6 [expr {$vddh_tab_x - 2.0}] [cap_edge CD bottom -0.2] \
    [expr {$vddh_tab_x + 1.9}] [expr {$height - 0.1}]
top_via $vddh_tab_x $vddh_tab_y
stack $vddh_tab_x $vddh_tab_y 1 5

# CH bottom plate to HOLD
set ch_tab_x [cap_edge CH right 0.3]
set ch_tab_y [cap_edge CH bottom -0.2]
stack $ch_tab_x $ch_tab_y 4 5
rect metal4 [expr {$ch_tab_x - 0.15}] [expr {$hold_y - 0.15}] [expr {$ch_tab_x + 0.15}] [expr {$ch_tab_y + 0.15}]
stack $ch_tab_x $hold_y 3 4

# CD bottom plate to D
set cd_tab_y [cap_edge CD bottom 0.3]
stack $cd_tab_x $cd_tab_y 4 5
rect metal4 [expr {$cd_tab_x - 0.15}] [expr {$d_y - 0.15}] [expr {$cd_tab_x + 0.15}] [expr {$cd_tab_y + 0.15}]
stack $cd_tab_x $d_y 1 4

# CX and CHN bottom plates share one VSS plate over the tap column
rect metal5 [cap_edge CX left 0.6] [cap_edge CX top 0.3] [cap_edge CX right 0.6] [cap_edge CHN bottom 0.3]
set vss_tab_y [expr {([cap_edge CX top] + [cap_edge CHN bottom]) / 2.0}]
stack $ptap_x $vss_tab_y 1 5

# CX top plate to X
rect metal6 $lead_x_cx [cap_edge CX bottom -0.2] \
    [cap_edge CX left -0.4] [expr {[cap_edge CX bottom -0.2] + $lead_width}]
top_via $x_link_x $x_tab_y
stack $x_link_x $x_tab_y 2 5

# CHN top plate to HOLD_N
rect metal6 $lead_x_chn [expr {$hold_n_tab - 1.0}] [cap_edge CHN left -0.4] [expr {$hold_n_tab + 1.0}]
top_via $hold_n_x $hold_n_tab
stack $hold_n_x $hold_n_tab 4 5
rect metal4 [expr {$hold_n_x - 0.15}] [expr {$row_c - 0.15}] [expr {$hold_n_x + 0.15}] [expr {$hold_n_tab + 0.15}]

# ======================================================================
# Flatten, pins, GDS
# ======================================================================

select top cell
flatten por_clamp
load por_clamp

# The layer takes a leading dash, because with a plain layer name Magic
# shrinks a strap's label to the stretch left of its first via
proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c -$layer
    port make
}

pin VSS    metal1 0 0 $width $rail
pin VDDH   metal1 0 [expr {$height - $rail}] $width $height
pin VDDL   metal3 0 [expr {$vddl_y - 0.15}]   $pin_length [expr {$vddl_y + 0.15}]
pin HOLD   metal3 0 [expr {$hold_y - 0.15}]   $pin_length [expr {$hold_y + 0.15}]
pin HOLD_N metal3 0 [expr {$hold_n_y - 0.15}] $pin_length [expr {$hold_n_y + 0.15}]

file mkdir build/layout
cd build/layout
gds write por_clamp.gds
quit -noprompt
