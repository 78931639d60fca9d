# ======================================================================
# out_stage.tcl  output stage layout, flat cell out_stage
# ======================================================================

# ----------------------------------------------------------------------
# Device sizes (total W, L in um, fingers)
# ----------------------------------------------------------------------
set mpu_w   18.0  ;  set mpu_l  0.5  ;  set mpu_nf  3
set msp_w   43.0  ;  set msp_l  0.5  ;  set msp_nf  6
set msn_w   10.0  ;  set msn_l  0.6  ;  set msn_nf  2
set mpd_w    6.0  ;  set mpd_l  0.6  ;  set mpd_nf  2

# ----------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------
set cell_w      96.0
set cell_h_max  34.0
set pin_x       {PU_G 12.0  SWN_G 36.0  SWP_G 60.0  PD_G 84.0}
set switch_x    48.0
set riser_gap    2.5
set riser_w      0.6
set strap_h      2.6
set supply_gap   0.8
set tie_inset    0.8
set tie_h        1.0
set bus_w        4.0
set bus_gap      1.0
set bus_clear    1.0
set well_margin  0.5

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------
proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

proc label_at {inst name} {
    findlabel $inst/$name
    lrange [box values] 0 1
}

# The generator leaves the last contact of a row unlabelled. Its place
# is found from the pitch of D0 and S1.
proc diff_x {inst nf} {
    set x0    [lindex [label_at $inst D0] 0]
    set pitch [expr {[lindex [label_at $inst S1] 0] - $x0}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {$x0 + $k * $pitch}]
    }
    return $xs
}

# Generate at the origin, then move so that contact D0 lands on (x, y).
proc place {inst type x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $inst {*}$args
    select cell $inst
    findlabel $inst/D0
    move to ${x}um ${y}um
    select clear
}

# Finger widths are rounded to 10 nm, which makes MSP 43.02 um wide.
proc finger_w {w nf} {
    expr {round(100.0 * $w / $nf) / 100.0}
}

# 0.38 um is the width of the generator's contact column.
proc span {l nf} {
    expr {$nf * ($l + 0.38)}
}

# ----------------------------------------------------------------------
# Vertical stack
# ----------------------------------------------------------------------
set mpu_wf [finger_w $mpu_w $mpu_nf]
set msp_wf [finger_w $msp_w $msp_nf]
set msn_wf [finger_w $msn_w $msn_nf]
set mpd_wf [finger_w $mpd_w $mpd_nf]

set face    [expr {$bus_gap / 2.0 + $bus_w + $bus_clear}]
set y_mid   [expr {$strap_h + $supply_gap + max($mpu_wf, $msp_wf) + $face}]
set y_mid   [expr {ceil($y_mid * 10.0 - 1e-6) / 10.0}]
set cell_h  [expr {$y_mid + $face + max($msn_wf, $mpd_wf) + $supply_gap + $strap_h}]
set cell_h  [expr {ceil($cell_h * 10.0 - 1e-6) / 10.0}]
if {$cell_h > $cell_h_max} {
    error "out_stage is $cell_h um tall, over $cell_h_max um"
}

set out_y0  [expr {$y_mid - $bus_gap / 2.0 - $bus_w}]
set out_y1  [expr {$y_mid - $bus_gap / 2.0}]
set vmid_y0 [expr {$y_mid + $bus_gap / 2.0}]
set vmid_y1 [expr {$vmid_y0 + $bus_w}]
set p_edge  [expr {$y_mid - $face}]
set n_edge  [expr {$y_mid + $face}]

load out_stage_draw -force

# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------
# Gate contacts face the buses on both rows, so MSP and MSN are mirror
# images about y_mid.
# Gate pads stay on Metal1 because Via1 pads would sit 0.2 um from the
# Metal2 contact strips.
set pmos_args {topc 1 botc 0 viagate 0}
set nmos_args {topc 0 botc 1 viagate 0}

place mpu sg13_hv_pmos \
    [expr {[dict get $pin_x PU_G] + $riser_gap}] [expr {$p_edge - $mpu_wf / 2.0}] \
    w $mpu_wf l $mpu_l nf $mpu_nf {*}$pmos_args
place msp sg13_hv_pmos \
    [expr {$switch_x - [span $msp_l $msp_nf] / 2.0}] [expr {$p_edge - $msp_wf / 2.0}] \
    w $msp_wf l $msp_l nf $msp_nf {*}$pmos_args
place msn sg13_hv_nmos \
    [expr {$switch_x - [span $msn_l $msn_nf] / 2.0}] [expr {$n_edge + $msn_wf / 2.0}] \
    w $msn_wf l $msn_l nf $msn_nf {*}$nmos_args
place mpd sg13_hv_nmos \
    [expr {[dict get $pin_x PD_G] - $riser_gap - [span $mpd_l $mpd_nf]}] \
    [expr {$n_edge + $mpd_wf / 2.0}] \
    w $mpd_wf l $mpd_l nf $mpd_nf {*}$nmos_args

# ----------------------------------------------------------------------
# Supply straps and ties
# ----------------------------------------------------------------------
# VDDH runs along the bottom edge, where the drivers' VDDH straps abut,
# and its n-well reaches that edge. VSS runs along the top edge.
rect metal1 0 0 $cell_w $strap_h
rect metal1 0 [expr {$cell_h - $strap_h}] $cell_w $cell_h

select cell mpu
set well_x0 [expr {[lindex [select bbox] 0] - $well_margin}]
select cell msp
set well_x1 [expr {[lindex [select bbox] 2] + $well_margin}]
set well_y1 [expr {[lindex [select bbox] 3] + $well_margin}]
select clear
rect nwell $well_x0 0 $well_x1 $well_y1

set tie_y0 $tie_inset
set tie_y1 [expr {$tie_y0 + $tie_h}]
rect hvnsd [expr {$well_x0 + 0.7}] $tie_y0 [expr {$well_x1 - 0.7}] $tie_y1
rect hvnsc [expr {$well_x0 + 0.8}] [expr {$tie_y0 + 0.1}] \
    [expr {$well_x1 - 0.8}] [expr {$tie_y1 - 0.1}]

set tie_y1 [expr {$cell_h - $tie_inset}]
set tie_y0 [expr {$tie_y1 - $tie_h}]
rect hvpsd 0.5 $tie_y0 [expr {$cell_w - 0.5}] $tie_y1
rect hvpsc 0.6 [expr {$tie_y0 + 0.1}] [expr {$cell_w - 0.6}] [expr {$tie_y1 - 0.1}]

# ----------------------------------------------------------------------
# OUT and VMID buses
# ----------------------------------------------------------------------
rect metal3 0 $out_y0  $cell_w $out_y1
rect metal3 0 $vmid_y0 $cell_w $vmid_y1

# ----------------------------------------------------------------------
# Source and drain wiring
# ----------------------------------------------------------------------
# Bus nets run on strips, one per contact, and drop into their own bus.
# The lower row uses Metal2 and Via2, the upper row Metal4 and Via3
# from a stack over the contact, because the switch halves share their
# centre and strips of both rows on one layer would collide between the
# buses. Supply nets run on Metal1 to the strap.
set bus_span [dict create OUT [list $out_y0 $out_y1] VMID [list $vmid_y0 $vmid_y1]]

proc wire_diff {inst nf wf nets side} {
    global bus_span cell_h
    set xs    [diff_x $inst $nf]
    set yc    [lindex [label_at $inst D0] 1]
    set pitch [expr {[lindex $xs 1] - [lindex $xs 0]}]
    set half  [expr {($pitch - 0.4) / 2.0}]
    set inner [expr {$half - 0.05}]
    set d0    [expr {$yc - $wf / 2.0}]
    set d1    [expr {$yc + $wf / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x   [lindex $xs $k]
        set net [lindex $nets [expr {$k % 2}]]
        if {[dict exists $bus_span $net]} {
            lassign [dict get $bus_span $net] b0 b1
            if {$side eq "up"} {
                rect metal2 [expr {$x - $half}] $d0 [expr {$x + $half}] $b1
                rect via2 [expr {$x - $inner}] [expr {$b0 + 0.1}] \
                    [expr {$x + $inner}] [expr {$b1 - 0.1}]
            } else {
                rect metal2 [expr {$x - $half}] $d0 [expr {$x + $half}] $d1
                rect metal3 [expr {$x - $half}] $d0 [expr {$x + $half}] $d1
                rect via2 [expr {$x - $inner}] [expr {$d0 + 0.1}] \
                    [expr {$x + $inner}] [expr {$d1 - 0.1}]
                rect via3 [expr {$x - $inner}] [expr {$d0 + 0.1}] \
                    [expr {$x + $inner}] [expr {$d1 - 0.1}]
                rect metal4 [expr {$x - $half}] $b0 [expr {$x + $half}] $d1
                rect via3 [expr {$x - $inner}] [expr {$b0 + 0.1}] \
                    [expr {$x + $inner}] [expr {$b1 - 0.1}]
            }
        } elseif {$side eq "up"} {
            rect metal1 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $yc
        } else {
            rect metal1 [expr {$x - 0.15}] $yc [expr {$x + 0.15}] $cell_h
        }
    }
}

wire_diff mpu $mpu_nf $mpu_wf {VDDH OUT} up
wire_diff msp $msp_nf $msp_wf {VMID OUT} up
wire_diff msn $msn_nf $msn_wf {VMID OUT} down
wire_diff mpd $mpd_nf $mpd_wf {VSS  OUT} down

# ----------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------
# The Metal1 bar keeps the height of the kit's gate pads, because a
# taller bar comes closer than 0.18 um to the contact strips.
proc wire_gate {inst nf x} {
    global riser_w
    set g0 [label_at $inst G0]
    set gn [label_at $inst G[expr {$nf - 1}]]
    set yg [lindex $g0 1]
    set x0 [expr {min($x, [lindex $g0 0] - 0.24)}]
    set x1 [expr {max($x, [lindex $gn 0] + 0.24)}]
    rect metal1 $x0 [expr {$yg - 0.105}] $x1 [expr {$yg + 0.105}]
    rect metal1 [expr {$x - 0.3}] [expr {$yg - 0.3}] [expr {$x + 0.3}] [expr {$yg + 0.3}]
    rect metal2 [expr {$x - $riser_w / 2.0}] 0 [expr {$x + $riser_w / 2.0}] [expr {$yg + 0.3}]
    rect via1 [expr {$x - 0.15}] [expr {$yg - 0.15}] [expr {$x + 0.15}] [expr {$yg + 0.15}]
}

wire_gate mpu $mpu_nf [dict get $pin_x PU_G]
wire_gate msn $msn_nf [dict get $pin_x SWN_G]
wire_gate msp $msp_nf [dict get $pin_x SWP_G]
wire_gate mpd $mpd_nf [dict get $pin_x PD_G]

# ----------------------------------------------------------------------
# Flatten, ports and GDS
# ----------------------------------------------------------------------
# The generator's contact labels (D0, G0) are dropped in the flat cell
# and the ports are labelled afresh.
select top cell
flatten -nolabels out_stage
load out_stage

dict for {name x} $pin_x {
    pin $name metal2 [expr {$x - $riser_w / 2.0}] 0 [expr {$x + $riser_w / 2.0}] $riser_w
}
pin OUT  metal3 [expr {$cell_w - 2.0}] $out_y0  $cell_w $out_y1
pin VMID metal3 [expr {$cell_w - 2.0}] $vmid_y0 $cell_w $vmid_y1
pin VDDH metal1 0 0 $cell_w $strap_h
pin VSS  metal1 0 [expr {$cell_h - $strap_h}] $cell_w $cell_h

puts [format "out_stage %.2f x %.2f um, OUT y %.2f to %.2f, VMID y %.2f to %.2f" \
    $cell_w $cell_h $out_y0 $out_y1 $vmid_y0 $vmid_y1]

file mkdir build/layout
cd build/layout
gds write out_stage.gds
cd ../..
quit -noprompt
