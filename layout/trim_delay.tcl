# ======================================================================
# trim_delay.tcl  layout of the trimmed turn-on delay cell
# ======================================================================

# ---------------------------------------------------------------- sizes (um)
set cell_width   24.0
set cell_height  28.4
set rail_height  0.8

set unit_size    1.5
set unit_pitch   3.3
set plate_size   2.7
set top_inset    0.53
set array_x      0.75
set array_y      0.2

set nrow_y       19.88
set nact_y       20.06
set prow_y       22.88
set well_y       22.92
set gate_via_y   22.955
set ndrain_via_y 20.16
set pdrain_via_y 23.45
set xbus_y       21.485
set tbus_y       23.95
set trunk_x      11.95
set slot_via_y   16.71

set col_sw0  1.0
set col_sw1  2.2
set col_sw2  3.4
set col_bi3  4.6
set col_bi2  5.8
set col_bi1  7.0
set col_bi0  8.2
set col_m6   9.4
set col_m4   10.6
set col_m3   12.0
set col_m2   16.08
set col_m7   17.28
set col_m9   18.48
set col_sw3  19.9

# G bus heights, the columns of the bank switches and of the bit
# inverters, and the heights of the BN tracks on Metal3
array set gbus_y   {3 17.45  2 18.0  1 18.55  0 19.1}
array set sw_col   [list 3 $col_sw3  2 $col_sw2  1 $col_sw1  0 $col_sw0]
array set bi_col   [list 3 $col_bi3  2 $col_bi2  1 $col_bi1  0 $col_bi0]
array set bn_y     {3 24.6  2 20.9  1 21.5  0 22.1}

# ---------------------------------------------------------------- helpers
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc cut {type x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via stack between two metal levels, with pads big enough for the area rule
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {
            rect m$level [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        }
        cut via$level $x $y
    }
}

proc plate_x {i} { global array_x unit_pitch; expr {$array_x + $unit_pitch * $i} }
proc plate_y {j} { global array_y unit_pitch; expr {$array_y + $unit_pitch * $j} }

proc place {name x y generator args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$generator $name {*}$args doports 0 viasrc 0 viadrn 0 viagate 0
}

proc nmos {name x w {l 0.13}} {
    global nrow_y
    place $name $x $nrow_y sg13_lv_nmos w $w l $l nf 1 topc 1 botc 0
}

proc pmos {name x w} {
    global prow_y
    place $name [expr {$x - 0.31}] $prow_y sg13_lv_pmos w $w l 0.13 nf 1 topc 0 botc 1
}

load trim_delay_draw -force
file mkdir build/layout

# ======================================================================
# Capacitor array
# ======================================================================

# Every unit is one instance of a single generated cell. The generator's
# 2 um minimum and its contact inset are overridden, because with the
# default inset a 1.5 um plate gets no TopVia1.
box 0 0 0 0
magic::gencell sg13g2::cap_cmim unit w $unit_size l $unit_size \
    wmin $unit_size lmin $unit_size cap_surround 0.0 doports 0
set unit_cell [lindex [cellname list children trim_delay_draw] 0]
select cell unit
delete

# Digits are trim bits, B the base units, D dummies and S the feed slot
# of T (row 0 is the bottom ring row)
set unit_map {
    {D D D D D D D}
    {D 3 2 1 2 3 D}
    {D 0 3 B 3 D D}
    {D D 3 B 3 D D}
    {D 3 2 1 2 3 D}
    {D D D S D D D}
}

for {set j 0} {$j < 6} {incr j} {
    for {set i 0} {$i < 7} {incr i} {
        if {[lindex $unit_map $j $i] eq "S"} continue
        box [plate_x $i]um [plate_y $j]um [plate_x $i]um [plate_y $j]um
        getcell $unit_cell
    }
}

# ---------------------------------------------------------------- dummy ties
# Neighbouring dummies share a Metal5 tab and a TopMetal1 bridge joined
# by a TopVia1, so the ring and the inner dummies form one VSS net.
proc tie_right {i j} {
    global plate_size top_inset
    set x  [expr {[plate_x $i] + $plate_size}]
    set y  [plate_y $j]
    set xm [expr {([plate_x $i] + $plate_size + [plate_x [expr {$i + 1}]]) / 2.0}]
    rect m5 $x [expr {$y + 0.85}] [plate_x [expr {$i + 1}]] [expr {$y + 1.85}]
    rect m6 [expr {[plate_x $i] + $plate_size - $top_inset}] [expr {$y + $top_inset}] \
        [expr {[plate_x [expr {$i + 1}]] + $top_inset}] [expr {$y + $plate_size - $top_inset}]
    cut via5 $xm [expr {$y + 1.35}] 0.62
}

proc tie_up {i j} {
    global plate_size top_inset
    set x  [plate_x $i]
    set y  [expr {[plate_y $j] + $plate_size}]
    set ym [expr {([plate_y $j] + $plate_size + [plate_y [expr {$j + 1}]]) / 2.0}]
    rect m5 [expr {$x + 0.85}] $y [expr {$x + 1.85}] [plate_y [expr {$j + 1}]]
    rect m6 [expr {$x + $top_inset}] [expr {[plate_y $j] + $plate_size - $top_inset}] \
        [expr {$x + $plate_size - $top_inset}] [expr {[plate_y [expr {$j + 1}]] + $top_inset}]
    cut via5 [expr {$x + 1.35}] $ym 0.62
}

foreach i {0 1 2 3 4 5} { tie_right $i 0 }
foreach i {0 1 4 5}     { tie_right $i 5 }
foreach j {0 1 2 3 4}   { tie_up 0 $j; tie_up 6 $j }
tie_right 0 3
tie_right 5 2
tie_right 5 3

# Ring to the VSS rail
foreach x {1.5 12.0 22.5} {
    stack $x 0.5 1 5
}

# ---------------------------------------------------------------- T comb
# Rows of top plates joined into bars, one spine up the centre column
# and out through the slot in the top ring row.
foreach {j i0 i1} {4 1 5  3 2 4  2 1 4  1 1 5} {
    rect m6 [expr {[plate_x $i0] + $top_inset}] [expr {[plate_y $j] + $top_inset}] \
        [expr {[plate_x $i1] + $plate_size - $top_inset}] [expr {[plate_y $j] + $plate_size - $top_inset}]
}
rect m6 [expr {[plate_x 3] + $top_inset}] [expr {[plate_y 1] + $top_inset}] \
    [expr {[plate_x 3] + $plate_size - $top_inset}] 17.4
rect m5 [expr {$trunk_x - 0.31}] [expr {$slot_via_y - 0.31}] \
    [expr {$trunk_x + 0.31}] [expr {$slot_via_y + 0.31}]
cut via5 $trunk_x $slot_via_y 0.62
stack $trunk_x $slot_via_y 2 4
cut via4 $trunk_x $slot_via_y
rect m4 [expr {$trunk_x - 0.15}] [expr {$slot_via_y - 0.25}] \
    [expr {$trunk_x + 0.15}] [expr {$slot_via_y + 0.25}]

# ---------------------------------------------------------------- bottom plates
# Each bit leaves its plates by Via4 in the plate margin and runs up on
# Metal4 to its Metal3 bus above the array.
proc plate_via {i j side} {
    set x [expr {[plate_x $i] + ($side eq "left" ? 0.3 : 2.4)}]
    cut via4 $x [expr {[plate_y $j] + 1.35}]
    return $x
}

proc g_riser {x j0 bit} {
    global gbus_y
    set y0 [expr {[plate_y $j0] + 1.35}]
    rect m4 [expr {$x - 0.15}] [expr {$y0 - 0.15}] [expr {$x + 0.15}] [expr {$gbus_y($bit) + 0.15}]
    cut via3 $x $gbus_y($bit)
}

foreach {i j side} {1 1 left  1 4 left  2 2 right  2 3 right
                    4 2 left  4 3 left  5 1 right  5 4 right} {
    plate_via $i $j $side
}
foreach {i j side} {2 1 left  2 4 left  4 1 right  4 4 right} { plate_via $i $j $side }
foreach {i j side} {3 1 left  3 4 left} { plate_via $i $j $side }
plate_via 1 2 right

g_riser 4.35  1 3
g_riser 9.75  2 3
g_riser 14.25 2 3
g_riser 19.65 1 3
g_riser 7.65  1 2
g_riser 16.35 1 2
g_riser 10.95 1 1
g_riser 6.45  2 0

# Base units go to the bottom ring row
plate_via 3 2 right
plate_via 3 3 right
rect m5 [expr {[plate_x 3] + 0.85}] [expr {[plate_y 2] + $plate_size}] \
    [expr {[plate_x 3] + 1.85}] [plate_y 3]
plate_via 3 0 right
rect m4 12.9 [expr {[plate_y 0] + 1.2}] 13.2 [expr {[plate_y 3] + 1.5}]

# G buses and the risers to the switch drains in the PMOS row
foreach {bit x0 x1} {3 4.35 20.05  2 3.55 16.35  1 2.35 10.95  0 1.15 8.35} {
    set y $gbus_y($bit)
    rect m3 [expr {$x0 - 0.15}] [expr {$y - 0.15}] [expr {$x1 + 0.15}] [expr {$y + 0.15}]
    set x [expr {$sw_col($bit) + 0.15}]
    cut via2 $x $y
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$pdrain_via_y + 0.15}]
    rect m1 [expr {$x - 0.19}] [expr {$pdrain_via_y - 0.15}] [expr {$x + 0.13}] [expr {$pdrain_via_y + 0.15}]
    cut via1 $x $pdrain_via_y
}

# ======================================================================
# Devices
# ======================================================================

nmos MI3N $col_bi3 0.3
nmos MI2N $col_bi2 0.3
nmos MI1N $col_bi1 0.3
nmos MI0N $col_bi0 0.3
nmos M6  $col_m6  0.8
nmos M4  $col_m4  1.0
nmos M3  $col_m3  0.3 3.0
nmos M2  $col_m2  1.0
nmos M7  $col_m7  2.0
nmos M9  $col_m9  1.0

pmos MI3P $col_bi3 0.6
pmos MI2P $col_bi2 0.6
pmos MI1P $col_bi1 0.6
pmos MI0P $col_bi0 0.6
pmos MS3 $col_sw3 2.4
pmos MS2 $col_sw2 1.2
pmos MS1 $col_sw1 0.6
pmos MS0 $col_sw0 0.3
pmos M5  $col_m4  2.0
pmos M1  $col_m2  4.0
pmos M8  $col_m7  4.0
pmos M10 $col_m9  2.0

# ---------------------------------------------------------------- supplies
# The VSS side straps lie on the cell's edges, as the rails do, so that
# abutted delay cells share one 0.8 um strap: two 0.4 um straps with a
# gap of under 0.22 um between them would break M1.e (0.22 um beside a
# line wider than 0.3 um).
rect m1 0 0 $cell_width $rail_height
rect m1 0 [expr {$cell_height - $rail_height}] $cell_width $cell_height
rect m1 0 0 0.4 19.78
rect m1 [expr {$cell_width - 0.4}] 0 $cell_width 19.78
rect m1 0.1 19.38 23.9 19.78
rect psd 0.6 19.43 23.4 19.73
rect psc 0.7 19.5 23.3 19.66
rect nwell 0 $well_y $cell_width 28.2
rect nsd 0.6 27.65 23.4 27.95
rect nsc 0.7 27.72 23.3 27.88

# NMOS sources down to the rail
foreach {x w} [list $col_bi3 0.3 $col_bi2 0.3 $col_bi1 0.3 $col_bi0 0.3 $col_m6 0.8 \
                   $col_m4 1.0 $col_m2 1.0 $col_m7 2.0 $col_m9 1.0] {
    rect m1 [expr {$x + 0.53}] 19.78 [expr {$x + 0.79}] [expr {$nact_y + 0.12}]
}

# PMOS sources up to the rail
foreach x [list $col_m4 $col_m2 $col_m7 $col_m9 $col_sw3] {
    rect m1 [expr {$x + 0.53}] 24.0 [expr {$x + 0.79}] 27.6
}

# The small PMOS have their source contact below 24 um
foreach x [list $col_sw0 $col_sw1 $col_sw2 $col_bi3 $col_bi2 $col_bi1 $col_bi0] {
    rect m1 [expr {$x + 0.53}] 23.32 [expr {$x + 0.79}] 27.6
}

# ---------------------------------------------------------------- gates
# Each N/P pair shares its gate through the gap between the rows, and
# the gate is reached by Via1 on the right-hand side of the column. A
# bank switch, alone in its column, has the pad and the via only.
proc gate_pair {x nw} {
    global gate_via_y nact_y
    rect m1 [expr {$x + 0.275}] [expr {$nact_y + $nw + 0.14}] [expr {$x + 0.535}] 23.11
    rect m1 [expr {$x + 0.275}] 22.80 [expr {$x + 0.81}] 23.11
    cut via1 [expr {$x + 0.655}] $gate_via_y
}

foreach {x w} [list $col_bi3 0.3 $col_bi2 0.3 $col_bi1 0.3 $col_bi0 0.3 \
                   $col_m4 1.0 $col_m2 1.0 $col_m7 2.0 $col_m9 1.0] {
    gate_pair $x $w
}

proc gate_alone {x} {
    global gate_via_y
    rect m1 [expr {$x + 0.275}] 22.80 [expr {$x + 0.81}] 23.11
    cut via1 [expr {$x + 0.655}] $gate_via_y
}

foreach bit {0 1 2 3} {
    gate_alone $sw_col($bit)
}

# Trim bits and IN come up from the bottom edge
foreach x [list $col_bi3 $col_bi2 $col_bi1 $col_bi0 $col_m2] {
    rect m2 [expr {$x + 0.56}] 0 [expr {$x + 0.76}] [expr {$gate_via_y + 0.145}]
}

# ---------------------------------------------------------------- drains
proc drain_link {x} {
    global ndrain_via_y pdrain_via_y
    rect m1 [expr {$x - 0.04}] [expr {$ndrain_via_y - 0.15}] [expr {$x + 0.28}] [expr {$ndrain_via_y + 0.15}]
    rect m1 [expr {$x - 0.04}] [expr {$pdrain_via_y - 0.15}] [expr {$x + 0.28}] [expr {$pdrain_via_y + 0.15}]
    cut via1 [expr {$x + 0.15}] $ndrain_via_y
    cut via1 [expr {$x + 0.15}] $pdrain_via_y
    rect m2 [expr {$x + 0.05}] [expr {$ndrain_via_y - 0.15}] [expr {$x + 0.25}] [expr {$pdrain_via_y + 0.15}]
}

foreach x [list $col_bi3 $col_bi2 $col_bi1 $col_bi0 $col_m4 $col_m7 $col_m9] {
    drain_link $x
}

# ---------------------------------------------------------------- BN
# Each bit inverter's output runs on Metal3 to its switch gate: bits 0
# to 2 to the left, bit 3 over the cell to the right-hand side.
foreach bit {0 1 2 3} {
    set xi [expr {$bi_col($bit) + 0.15}]
    set xs [expr {$sw_col($bit) + 0.655}]
    set y  $bn_y($bit)
    rect m3 [expr {min($xi, $xs) - 0.15}] [expr {$y - 0.15}] [expr {max($xi, $xs) + 0.15}] [expr {$y + 0.15}]
    cut via2 $xi $y
    cut via2 $xs $y
    rect m2 [expr {$xs - 0.1}] [expr {min($y, $gate_via_y) - 0.15}] \
        [expr {$xs + 0.1}] [expr {max($y, $gate_via_y) + 0.15}]
    if {$y > $pdrain_via_y} {
        rect m2 [expr {$xi - 0.1}] $pdrain_via_y [expr {$xi + 0.1}] [expr {$y + 0.15}]
    }
}

# OUTB and OUT run on to the top edge
foreach x [list $col_m7 $col_m9] {
    rect m2 [expr {$x + 0.05}] $pdrain_via_y [expr {$x + 0.25}] $cell_height
}

# ---------------------------------------------------------------- T
# M3 drain pad reaches left of the long gate to make room for the via
rect m1 [expr {$col_m3 - 0.25}] [expr {$ndrain_via_y - 0.15}] [expr {$col_m3 + 0.28}] [expr {$ndrain_via_y + 0.15}]
cut via1 $trunk_x $ndrain_via_y
rect m2 [expr {$trunk_x - 0.1}] [expr {$slot_via_y - 0.25}] [expr {$trunk_x + 0.1}] [expr {$tbus_y + 0.15}]

# M6 drain
rect m1 [expr {$col_m6 - 0.04}] [expr {$ndrain_via_y - 0.15}] [expr {$col_m6 + 0.28}] [expr {$ndrain_via_y + 0.15}]
cut via1 [expr {$col_m6 + 0.15}] $ndrain_via_y
rect m2 [expr {$col_m6 + 0.05}] [expr {$ndrain_via_y - 0.15}] [expr {$col_m6 + 0.25}] [expr {$tbus_y + 0.15}]

# M4 and M5 gates
rect m2 [expr {$col_m4 + 0.56}] [expr {$gate_via_y - 0.145}] [expr {$col_m4 + 0.76}] [expr {$tbus_y + 0.15}]

# M1 drain
stack [expr {$col_m2 + 0.15}] $tbus_y 1 3

rect m3 $col_m6 [expr {$tbus_y - 0.15}] [expr {$col_m2 + 0.30}] [expr {$tbus_y + 0.15}]
foreach x [list [expr {$col_m6 + 0.15}] [expr {$col_m4 + 0.66}] $trunk_x] {
    cut via2 $x $tbus_y
}

# ---------------------------------------------------------------- X
rect m1 [expr {$col_m6 + 0.275}] [expr {$xbus_y - 0.485}] [expr {$col_m6 + 0.535}] [expr {$xbus_y + 0.155}]
rect m1 [expr {$col_m6 + 0.275}] [expr {$xbus_y - 0.155}] [expr {$col_m6 + 0.81}] [expr {$xbus_y + 0.155}]
stack [expr {$col_m6 + 0.655}] $xbus_y 1 3
cut via2 [expr {$col_m4 + 0.15}] $xbus_y
stack [expr {$col_m7 + 0.655}] $xbus_y 2 3
rect m2 [expr {$col_m7 + 0.56}] [expr {$xbus_y - 0.15}] [expr {$col_m7 + 0.76}] [expr {$gate_via_y + 0.145}]
rect m3 [expr {$col_m6 + 0.505}] [expr {$xbus_y - 0.15}] [expr {$col_m7 + 0.805}] [expr {$xbus_y + 0.15}]

# ---------------------------------------------------------------- OUTB to M9 and M10
cut via2 [expr {$col_m7 + 0.15}] $gate_via_y
stack [expr {$col_m9 + 0.655}] $gate_via_y 2 3
rect m2 [expr {$col_m9 + 0.505}] [expr {$gate_via_y - 0.25}] [expr {$col_m9 + 0.805}] [expr {$gate_via_y + 0.25}]
rect m3 [expr {$col_m7 + 0.05}] [expr {$gate_via_y - 0.15}] [expr {$col_m9 + 0.805}] [expr {$gate_via_y + 0.15}]

# ---------------------------------------------------------------- P and the M3 gate
rect m1 [expr {$col_m3 + 3.40}] [expr {$nact_y + 0.07}] [expr {$col_m2 + 0.28}] [expr {$nact_y + 0.23}]
rect m1 [expr {$col_m3 + 2.50}] [expr {$nact_y + 0.44}] [expr {$col_m3 + 2.76}] 27.6

# ======================================================================
# Flatten, pins, GDS
# ======================================================================

select top cell
flatten trim_delay
load trim_delay

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

pin VSS  m1 0 0 $cell_width $rail_height
pin VDDL m1 0 [expr {$cell_height - $rail_height}] $cell_width $cell_height
foreach {name x} [list B3 $col_bi3 B2 $col_bi2 B1 $col_bi1 B0 $col_bi0 IN $col_m2] {
    pin $name m2 [expr {$x + 0.56}] 0 [expr {$x + 0.76}] 0.4
}
pin OUTB m2 [expr {$col_m7 + 0.05}] [expr {$cell_height - 0.4}] [expr {$col_m7 + 0.25}] $cell_height
pin OUT  m2 [expr {$col_m9 + 0.05}] [expr {$cell_height - 0.4}] [expr {$col_m9 + 0.25}] $cell_height

cd build/layout
gds write trim_delay.gds
quit -noprompt
