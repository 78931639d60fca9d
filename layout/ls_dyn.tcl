# ======================================================================
# ls_dyn.tcl  latching level shifter, VDDL to VDDH
# ======================================================================

# ---------------------------------------------------------------- sizes (um)
set width          24.0
set height         12.0
set vss_top         0.8
set vddh_bottom    10.6

set y_input         2.2
set y_stack         4.5
set y_latch         8.8
set y_vmid          6.05
set y_hold_n        7.05
set y_hold          8.05
set strap_half      0.25
set y_cross_out     7.3
set y_cross_outb    8.0

set x_input         3.765
set x_cascode       4.0
set x_cut           6.0
set x_clamp         8.0
set x_latch         5.0
set x_out           7.0

# Contact rows of the generated devices, relative to the device origin
set row_input       0.095
set row_stack      -0.095
set row_latch       0.095
set gate_input     -0.375
set gate_stack      0.525
set gate_clamp      0.275
set gate_latch     -0.275

# ---------------------------------------------------------------- helpers
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc mirror {x} {
    global width
    return [format %.3f [expr {$width - $x}]]
}

# Paints a box and its image about the vertical centre line
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [mirror $x2] $y1 [mirror $x1] $y2
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.15
    square metal2 $x $y 0.15
    square via1   $x $y 0.10
}

proc via2 {x y} {
    square metal2 $x $y 0.15
    square metal3 $x $y 0.15
    square via2   $x $y 0.10
}

# Source and drain vias are left off because the generator's Metal2
# stubs break M2.b on the short LV device. They are drawn where needed.
proc device {name type x y args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$type $name {*}$args viasrc 0 viadrn 0 doports 0
    select cell $name
    set def [instance list celldef $name]
    delete
    getcell $def child 0 0 parent ${x}um ${y}um
}

load ls_dyn_draw -force

# ---------------------------------------------------------------- devices
set lv_input {w 0.5 l 0.13 nf 1 topc 0 botc 1}
set hv_stack {w 0.8 l 0.6  nf 1 topc 1 botc 0}
set hv_clamp {w 0.3 l 0.6  nf 1 topc 1 botc 0}
set hv_latch {w 0.3 l 1.0  nf 1 topc 0 botc 1 viagate 0}

device MNA3 sg13_lv_nmos $x_input             $y_input {*}$lv_input
device MNB3 sg13_lv_nmos [mirror $x_input]    $y_input {*}$lv_input
device MNA2 sg13_hv_nmos $x_cascode           $y_stack {*}$hv_stack
device MNB2 sg13_hv_nmos [mirror $x_cascode]  $y_stack {*}$hv_stack
device MNA1 sg13_hv_nmos $x_cut               $y_stack {*}$hv_stack
device MNB1 sg13_hv_nmos [mirror $x_cut]      $y_stack {*}$hv_stack
device MNH  sg13_hv_nmos $x_clamp             $y_stack {*}$hv_clamp
device MND  sg13_hv_nmos [mirror $x_clamp]    $y_stack {*}$hv_clamp
device MP1  sg13_hv_pmos $x_latch             $y_latch {*}$hv_latch
device MP2  sg13_hv_pmos [mirror $x_latch]    $y_latch {*}$hv_latch

# ---------------------------------------------------------------- supplies
rect metal1 0    0            $width  $vss_top
rect psd    0.3  0.22         23.7    0.58
rect psc    0.4  0.32         23.6    0.48

rect metal1 0    $vddh_bottom $width  $height
rect nwell  1.3  8.0          22.7    11.7
rect hvnsd  2.0  10.7         22.0    11.06
rect hvnsc  2.1  10.8         21.9    10.96

# ---------------------------------------------------------------- gate straps
foreach y [list $y_vmid $y_hold_n $y_hold] {
    rect metal3 0 [expr {$y - $strap_half}] $width [expr {$y + $strap_half}]
}

# ---------------------------------------------------------------- input pair
set pad_bottom [expr {$y_input + $row_input - 0.18}]
set pad_top    [expr {$y_input + $row_input + 0.18}]

both metal2 3.615 0 3.915 [expr {$y_input + $gate_input + 0.145}]
both metal1 3.89 $pad_bottom 4.8 $pad_top
both metal1 4.5  0           4.8 $pad_top

# ---------------------------------------------------------------- stacks
set row [expr {$y_stack + $row_stack}]

both metal1 3.38 $pad_bottom 3.64 [expr {$row + 0.33}]
both metal1 4.36 [expr {$row - 0.2}] 5.64 [expr {$row + 0.2}]
both metal1 6.36 [expr {$row - 0.08}] 7.64 [expr {$row + 0.08}]
via1 $x_out $row
via1 [mirror $x_out] $row

set y_gate [expr {$y_stack + $gate_stack}]
foreach {x y_strap} [list $x_cascode $y_vmid $x_cut $y_hold_n] {
    both metal2 [expr {$x - 0.15}] $y_gate [expr {$x + 0.15}] $y_strap
    via2 $x $y_strap
    via2 [mirror $x] $y_strap
}

# ---------------------------------------------------------------- hold clamp and dummy
both metal1 8.36 0 8.62 [expr {$row + 0.08}]

set y_gate [expr {$y_stack + $gate_clamp}]
rect metal2 [expr {$x_clamp - 0.15}] $y_gate [expr {$x_clamp + 0.15}] $y_hold
via2 $x_clamp $y_hold

# The dummy gate is tied to its own source (VSS). Its unused gate via
# keeps a larger Metal2 pad to meet M2.d.
rect metal1 15.38 [expr {$y_gate - 0.105}] 16.24 [expr {$y_gate + 0.105}]
rect metal1 15.38 [expr {$row - 0.08}]     15.64 [expr {$y_gate + 0.105}]
rect metal2 15.81 [expr {$y_gate - 0.145}] 16.19 [expr {$y_gate + 0.33}]

# ---------------------------------------------------------------- latch
set row [expr {$y_latch + $row_latch}]

both metal1 4.18 [expr {$row - 0.08}] 4.44 $vddh_bottom
both metal1 5.56 [expr {$row - 0.08}] 7.15 [expr {$row + 0.08}]
via1 $x_out $row
via1 [mirror $x_out] $row

both metal2 6.85 [expr {$y_stack + $row_stack - 0.15}] 7.15 $height

# Cross-coupling: OUT takes the lower Metal1 track to MP2, OUTB the
# upper one to MP1.
set y_gate [expr {$y_latch + $gate_latch}]
rect metal1 6.85  [expr {$y_cross_out - 0.15}]  19.15 [expr {$y_cross_out + 0.15}]
rect metal1 18.85 [expr {$y_cross_out - 0.15}]  19.15 $y_gate
via1 $x_out $y_cross_out

rect metal1 4.85  [expr {$y_cross_outb - 0.15}] 17.15 [expr {$y_cross_outb + 0.15}]
rect metal1 4.85  [expr {$y_cross_outb - 0.15}] 5.15  $y_gate
via1 [mirror $x_out] $y_cross_outb

# ---------------------------------------------------------------- flatten
select top cell
flatten ls_dyn
load ls_dyn

# ---------------------------------------------------------------- ports
proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

pin INP    metal2 [mirror 3.915] 0 [mirror 3.615] 0.3
pin INN    metal2 3.615 0 3.915 0.3
pin OUT    metal2 6.85 [expr {$height - 0.3}] 7.15 $height
pin OUTB   metal2 [mirror 7.15] [expr {$height - 0.3}] [mirror 6.85] $height
pin HOLD   metal3 0 [expr {$y_hold   - $strap_half}] $width [expr {$y_hold   + $strap_half}]
pin HOLD_N metal3 0 [expr {$y_hold_n - $strap_half}] $width [expr {$y_hold_n + $strap_half}]
pin VMID   metal3 0 [expr {$y_vmid   - $strap_half}] $width [expr {$y_vmid   + $strap_half}]
pin VDDH   metal1 0 $vddh_bottom $width $height
pin VSS    metal1 0 0 $width $vss_top

# ---------------------------------------------------------------- write
file mkdir build/layout
cd build/layout
gds write ls_dyn.gds
quit -noprompt
