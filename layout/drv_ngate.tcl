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
source layout/driver_cell.tcl

load drv_ngate_draw -force

# ---------------------------------------------------------------- devices
# Flag pull-downs on n1 and series chain to p0
nmos MNL  2.22  0.3  0.6 3
pmos MPL  5.58  1.6  0.5 3

# n1 stage: MPL heads MP2, MP1 and MP3. MN1, MN2 and MN3 share one
# active, with n2 on both outer columns of MN1 and MN2.
pmos MP21 8.53  0.6  0.5 2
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
