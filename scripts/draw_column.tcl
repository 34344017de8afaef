drc off
snap internal

# ROW PLAN
# Bottom to top: VSSA rail on substrate ties, NMOS source/drain line yn, gate tracks on Metal2,
# PMOS source/drain line yp, a Metal2 track, VDDA rail on well ties. Metal1 runs vertically,
# Metal2 horizontally and Metal3 vertically through the whole column.
set row_width 37.2
set well_width 10.6
set row_height 6.0
set driver_height 7.6

# GEOMETRY HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.2}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# Metal1 runs vertically and Metal2 horizontally at a via1; each overhangs 0.05 um along its run.
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# The Metal2 pad of a via2 meets the minimum area on its own (M2.d).
proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# DEVICES
# A probe copy of each size, with port labels, gives the terminal positions. The placed copy
# has no labels, so that the column's only labels are its ports.
set device_cells [dict create]
set probe_cells {}

proc device_cell {type w l} {
    global device_cells probe_cells
    set key "$type $w $l"
    if {[dict exists $device_cells $key]} {
        return [dict get $device_cells $key]
    }
    if {$type eq "nmos"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    set options [list w $w l $l nf 1 m 1 guard 0 {*}$contacts viasrc 0 viadrn 0 viagate 0]
    set probe [magic::gencell_makecell sg13g2::sg13_lv_$type {*}$options doports 1]
    lappend probe_cells $probe
    load $probe
    findlabel D
    set terminal_y [lindex [box values] 1]
    findlabel G
    set gate_y [lindex [box values] 1]
    findlabel S
    set half_span [lindex [box values] 0]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type {*}$options doports 0]
    set info [dict create cell $cell terminal_y $terminal_y gate_y $gate_y half_span $half_span]
    dict set device_cells $key $info
    return $info
}

# source/drain line at y; returns the gate contact's y
proc device {type w l x y} {
    set info [device_cell $type $w $l]
    set origin_y [expr {$y - [dict get $info terminal_y]}]
    getcell [dict get $info cell] child 0 0 parent ${x}um ${origin_y}um
    return [expr {$origin_y + [dict get $info gate_y]}]
}

proc span {type w l} {
    return [dict get [device_cell $type $w $l] half_span]
}

# Every size is made before any row, because probing loads the probe as the edit cell.
foreach {type w l} {nmos 0.15 0.13 nmos 0.2 0.13 nmos 0.3 0.13 nmos 0.4 0.13 nmos 2 0.13
        nmos 0.5 1 nmos 0.5 20 pmos 0.15 0.13 pmos 0.3 0.13 pmos 0.5 0.13 pmos 1 0.13} {
    device_cell $type $w $l
}

# ROW PARTS
proc rails {with_vdd yvdd {well_bottom 0}} {
    global row_width well_width line_x
    set w $row_width
    rect m1 0 0 $w 0.4
    rect psd 0.4 0.05 [expr {$w - 0.4}] 0.35
    rect psc 0.5 0.12 [expr {$w - 0.5}] 0.28
    stack [dict get $line_x VSSA] 0.2
    if {$with_vdd} {
        rect m1 0 [expr {$yvdd - 0.2}] $w [expr {$yvdd + 0.2}]
        rect nwell 0 $well_bottom $well_width [expr {$yvdd + 0.45}]
        rect nsd 0.4 [expr {$yvdd - 0.15}] [expr {$well_width - 0.4}] [expr {$yvdd + 0.15}]
        rect nsc 0.5 [expr {$yvdd - 0.08}] [expr {$well_width - 0.5}] [expr {$yvdd + 0.08}]
        stack [dict get $line_x VDDA] $yvdd
    }
}

# Metal3 lines, bottom to top of a row
set line_x [dict create BL 0.715 BLB 5.385 SUM 10.115 DUMP 11.785 VCASU 13.1 VSSA 20.0 VBN 24.6 VDDA 36.2]
proc lines {names height {bottom 0}} {
    global line_x
    foreach name $names {
        set width [expr {$name in {VSSA VDDA} ? 1.0 : 0.3}]
        vwire m3 [dict get $line_x $name] $bottom $height $width
    }
}

# source/drain to a rail
proc to_vssa {x yn} { vwire m1 $x 0.2 $yn }
proc to_vdda {x yp yvdd} { vwire m1 $x $yp $yvdd }

# Metal1 between two devices through both strips, with jogs to an NMOS and a PMOS terminal
proc through {x yn yp n_terminal p_terminal} {
    vwire m1 $x $yn $yp 0.2
    hwire m1 $yn $x $n_terminal
    hwire m1 $yp $x $p_terminal
}

# Stack on a narrow device's terminal: 0.1 um below the source/drain line to clear the gate
# contact, and 0.3 um wide for Metal1's minimum area (M1.d).
proc pad {x} {
    global yn
    vwire m1 $x [expr {$yn - 0.25}] [expr {$yn + 0.08}] 0.3
    stack $x [expr {$yn - 0.1}]
}

# BRANCH
# Shared by weight and pedestal cells: output inverter, steering switches, cascode, unit source
set yn 1.3
set yp 4.0
set track_a 2.1
set track_b 2.55
set track_c 3.0
set track_d 3.45
set yc 4.55
set yvdd 5.15

proc branch {} {
    global yn yp track_a track_b yvdd

    # OUTPUT INVERTER
    set gn [device nmos 0.15 0.13 9.2 $yn]
    set gp [device pmos 0.3 0.13 9.2 $yp]
    vwire m1 9.2 [expr {$gn - 0.08}] [expr {$gp + 0.08}]
    via1 9.2 $track_a
    to_vssa [expr {9.2 + [span nmos 0.15 0.13]}] $yn
    to_vdda [expr {9.2 + [span pmos 0.3 0.13]}] $yp $yvdd
    through 8.45 $yn $yp [expr {9.2 - [span nmos 0.15 0.13]}] [expr {9.2 - [span pmos 0.3 0.13]}]
    via1 8.45 $track_b

    # STEERING SWITCHES
    # The SUM switch comes first, so that SUM's line runs clear of X. With the switches the other
    # way round, X coupled 0.15 fF to SUM and the branch charge rose by 0.04 fC at ff_hot.
    set s [span nmos 0.15 0.13]
    set g [device nmos 0.15 0.13 10.4 $yn]
    vwire m1 10.4 [expr {$g - 0.08}] [expr {$track_b + 0.15}]
    via1 10.4 $track_b
    hwire m2 $track_b 8.3 10.45
    set g [device nmos 0.15 0.13 11.5 $yn]
    vwire m1 11.5 [expr {$g - 0.08}] [expr {$track_a + 0.15}]
    via1 11.5 $track_a
    hwire m2 $track_a 9.05 11.55
    pad [expr {10.4 - $s}]
    pad [expr {11.5 + $s}]

    # CASCODE AND UNIT SOURCE
    set gc [device nmos 0.5 1 13.1 $yn]
    stack 13.1 $gc
    set gs [device nmos 0.5 20 24.6 $yn]
    stack 24.6 $gs
    to_vssa [expr {24.6 + [span nmos 0.5 20]}] $yn

    # X, under the DUMP switch; XS
    hwire m1 $yn [expr {10.4 + $s}] [expr {11.5 - $s}]
    set cascode_drain [expr {13.1 - [span nmos 0.5 1]}]
    vwire m1 10.95 0.75 $yn 0.2
    hwire m1 0.75 10.95 $cascode_drain
    vwire m1 $cascode_drain 0.75 $yn
    hwire m1 $yn [expr {13.1 + [span nmos 0.5 1]}] [expr {24.6 - [span nmos 0.5 20]}]
}

# WEIGHT CELL
load dewcim_weight_cell
rails 1 $yvdd 3.2
lines {BL BLB DUMP SUM VCASU VSSA VBN VDDA} $row_height
branch

set n2 [span nmos 0.2 0.13]
set n4 [span nmos 0.4 0.13]
set n3 [span nmos 0.3 0.13]
set p1 [span pmos 0.15 0.13]
set p3 [span pmos 0.3 0.13]

# pass gates and pull-downs
set g0 [device nmos 0.2 0.13 1.0 $yn]
set g1 [device nmos 0.4 0.13 2.5 $yn]
set g2 [device nmos 0.4 0.13 3.6 $yn]
set g3 [device nmos 0.2 0.13 5.1 $yn]
# pull-ups
set h1 [device pmos 0.15 0.13 2.5 $yp]
set h2 [device pmos 0.15 0.13 3.6 $yp]

# word line
foreach x {1.0 5.1} {
    vwire m1 $x [expr {$g0 - 0.08}] [expr {$track_a + 0.15}]
    via1 $x $track_a
}
hwire m2 $track_a 0 5.25

# bit lines
pad [expr {1.0 - $n2}]
pad [expr {5.1 + $n2}]

# supplies of the latch
to_vssa [expr {2.5 + $n4}] $yn
to_vssa [expr {3.6 - $n4}] $yn
to_vdda [expr {2.5 + $p1}] $yp $yvdd
to_vdda [expr {3.6 - $p1}] $yp $yvdd

# Q
hwire m1 $yn [expr {1.0 + $n2}] [expr {2.5 - $n4}]
through 1.75 $yn $yp 1.75 [expr {2.5 - $p1}]
via1 1.75 $track_c
vwire m1 3.6 [expr {$g2 - 0.08}] [expr {$h2 + 0.08}]
via1 3.6 $track_c
hwire m2 $track_c 1.6 6.75

# QB
hwire m1 $yn [expr {3.6 + $n4}] [expr {5.1 - $n2}]
through 4.35 $yn $yp 4.35 [expr {3.6 + $p1}]
via1 4.35 $track_b
vwire m1 2.5 [expr {$g1 - 0.08}] [expr {$h1 + 0.08}]
via1 2.5 $track_b
hwire m2 $track_b 2.35 4.5

# NAND of weight and activation
set g4 [device nmos 0.3 0.13 6.6 $yn]
set g5 [device nmos 0.3 0.13 7.7 $yn]
set h4 [device pmos 0.3 0.13 6.6 $yp]
set h5 [device pmos 0.3 0.13 7.7 $yp]
vwire m1 6.6 [expr {$g4 - 0.08}] [expr {$h4 + 0.08}]
via1 6.6 $track_c
vwire m1 7.7 [expr {$g5 - 0.08}] [expr {$h5 + 0.08}]
via1 7.7 $track_d
hwire m2 $track_d 0 7.85
hwire m1 $yn [expr {6.6 + $n3}] [expr {7.7 - $n3}]
to_vssa [expr {7.7 + $n3}] $yn
to_vdda [expr {6.6 + $p3}] $yp $yvdd
to_vdda [expr {7.7 - $p3}] $yp $yvdd

# SB
through 5.85 $yn $yp [expr {6.6 - $n3}] [expr {6.6 - $p3}]
via1 5.85 $track_a
hwire m2 $track_a 5.7 9.2
foreach x [list [expr {6.6 - $p3}] [expr {7.7 + $p3}]] {
    vwire m1 $x $yp [expr {$yc + 0.15}]
    via1 $x $yc
}
hwire m2 $yc [expr {6.6 - $p3 - 0.15}] [expr {7.7 + $p3 + 0.15}]

# PEDESTAL CELL
load dewcim_pedestal_cell
rails 1 $yvdd 3.2
lines {DUMP SUM VCASU VSSA VBN VDDA} $row_height
branch

set n1 [span nmos 0.15 0.13]
set gn [device nmos 0.15 0.13 5.5 $yn]
set gp [device pmos 0.3 0.13 5.5 $yp]
vwire m1 5.5 [expr {$gn - 0.08}] [expr {$gp + 0.08}]
via1 5.5 $track_d
hwire m2 $track_d 0 5.65
to_vssa [expr {5.5 - $n1}] $yn
to_vdda [expr {5.5 - $p3}] $yp $yvdd
through 6.25 $yn $yp [expr {5.5 + $n1}] [expr {5.5 + $p3}]
via1 6.25 $track_a
hwire m2 $track_a 6.1 9.2

# DUMMY CELLS
# cascode and unit source, every terminal on VSSA
foreach {name names} {dewcim_dummy_bottom {BL BLB VSSA VDDA} dewcim_dummy_top {DUMP SUM VCASU VSSA VBN VDDA}} {
    load $name
    rails 0 0
    lines $names $row_height
    foreach {w l x} {0.5 1 13.1 0.5 20 24.6} {
        set g [device nmos $w $l $x $yn]
        set s [span nmos $w $l]
        to_vssa [expr {$x - $s}] $yn
        to_vssa [expr {$x + $s}] $yn
        # gate to source round the end of the gate
        rect m1 [expr {$x + $s - 0.27}] $yn [expr {$x + $s + 0.13}] [expr {$g + 0.08}]
    }
}

# WRITE DRIVERS
load dewcim_write_driver
set dn 1.75
set dp 5.3
set d_track1 3.55
set d_track2 4.0
set d_track3 4.45
set dc 6.15
set dvdd 6.75
rails 1 $dvdd 4.3
lines {VSSA VDDA} $driver_height
lines {BL BLB} $driver_height [expr {$dc - 0.15}]

set w3 [span nmos 0.3 0.13]
set w20 [span nmos 2 0.13]
set p5 [span pmos 0.5 0.13]
set p10 [span pmos 1 0.13]

# D to DB
set gn [device nmos 0.3 0.13 1.5 $dn]
set gp [device pmos 0.5 0.13 1.5 $dp]
vwire m1 1.5 [expr {$gn - 0.08}] [expr {$gp + 0.08}]
via1 1.5 $d_track2
to_vssa [expr {1.5 - $w3}] $dn
to_vdda [expr {1.5 - $p5}] $dp $dvdd
through 2.25 $dn $dp [expr {1.5 + $w3}] [expr {1.5 + $p5}]
via1 2.25 $d_track1

# NAND gates to BL and BLB
foreach {x gate} {3.0 DB 4.1 WE 5.6 D 6.7 WE} {
    set gn [device nmos 2 0.13 $x $dn]
    set gp [device pmos 1 0.13 $x $dp]
    vwire m1 $x [expr {$gn - 0.08}] [expr {$gp + 0.08}]
    via1 $x [dict get [dict create DB $d_track1 D $d_track2 WE $d_track3] $gate]
}
hwire m2 $d_track1 2.1 3.15
hwire m2 $d_track2 0 5.75
hwire m2 $d_track3 0 6.85
foreach {left right} {3.0 4.1 5.6 6.7} line {4.85 7.45} {
    to_vssa [expr {$left - $w20}] $dn
    hwire m1 $dn [expr {$left + $w20}] [expr {$right - $w20}]
    to_vdda [expr {$left + $p10}] $dp $dvdd
    to_vdda [expr {$right - $p10}] $dp $dvdd
    through $line $dn $dp [expr {$right + $w20}] [expr {$right + $p10}]
    foreach x [list [expr {$left - $p10}] [expr {$right + $p10}]] {
        vwire m1 $x $dp [expr {$dc + 0.15}]
        via1 $x $dc
    }
}
hwire m2 $dc 0.715 [expr {4.1 + $p10 + 0.15}]
via2 0.715 $dc
hwire m2 $dc [expr {5.6 - $p10 - 0.15}] [expr {6.7 + $p10 + 0.15}]
via2 5.385 $dc

# COLUMN
# write drivers, dummy, sixteen weight cells, pedestal, dummy
load dewcim_column
set y 0
getcell dewcim_write_driver child 0 0 parent 0 ${y}um
set y [expr {$y + $driver_height}]
getcell dewcim_dummy_bottom child 0 0 parent 0 ${y}um
set y [expr {$y + $row_height}]
set weight_y {}
for {set i 0} {$i < 16} {incr i} {
    getcell dewcim_weight_cell child 0 0 parent 0 ${y}um
    lappend weight_y $y
    set y [expr {$y + $row_height}]
}
set pedestal_y $y
getcell dewcim_pedestal_cell child 0 0 parent 0 ${y}um
set y [expr {$y + $row_height}]
getcell dewcim_dummy_top child 0 0 parent 0 ${y}um
set top [expr {$y + $row_height}]

# PORTS
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

foreach name {SUM DUMP VBN VCASU} {
    set xc [dict get $line_x $name]
    pin $name m3 [expr {$xc - 0.15}] [expr {$top - 0.6}] [expr {$xc + 0.15}] $top
}
for {set i 0} {$i < 16} {incr i} {
    set yrow [lindex $weight_y $i]
    pin AE$i m2 0 [expr {$yrow + $track_d - 0.1}] 0.5 [expr {$yrow + $track_d + 0.1}]
}
pin PED m2 0 [expr {$pedestal_y + $track_d - 0.1}] 0.5 [expr {$pedestal_y + $track_d + 0.1}]
for {set i 0} {$i < 16} {incr i} {
    set yrow [lindex $weight_y $i]
    pin WL$i m2 0 [expr {$yrow + $track_a - 0.1}] 0.5 [expr {$yrow + $track_a + 0.1}]
}
pin D m2 0 [expr {$d_track2 - 0.1}] 0.5 [expr {$d_track2 + 0.1}]
pin WE m2 0 [expr {$d_track3 - 0.1}] 0.5 [expr {$d_track3 + 0.1}]
foreach name {VDDA VSSA} {
    set xc [dict get $line_x $name]
    pin $name m3 [expr {$xc - 0.5}] [expr {$top - 0.6}] [expr {$xc + 0.5}] $top
}

# OUTPUT
file mkdir build/mag
cd build/mag
load dewcim_column
foreach cell [list {*}$probe_cells (UNNAMED)] {
    cellname delete $cell
}
writeall force
gds write ../dewcim_column.gds
quit -noprompt
