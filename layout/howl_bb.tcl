# ----------------------------------------------------------------------------
# howl_bb.tcl  Baseband amplifier drawn from kit device generators
# ----------------------------------------------------------------------------

set out build/layout
file mkdir $out
load howl_bb -silent

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

# Every coordinate goes onto the 5 nm grid before Magic reads it.
proc um {v} {
    return [format %.3fum [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc cut {x y half} {
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
}

proc via1 {x y} { cut $x $y 0.13; sky130::via1_draw }
proc via2 {x y} { cut $x $y 0.14; sky130::via2_draw }
proc via3 {x y} { cut $x $y 0.16; sky130::via3_draw }
proc stack {x y} { via1 $x $y; via2 $x $y }

# One definition for each parameter set, placed by its centre
proc device {name generator x y args} {
    global definitions
    set key "$generator $args"
    if {![info exists definitions($key)]} {
        set definitions($key) \
            [magic::gencell_makecell sky130::sky130_fd_pr__$generator {*}$args]
        # The generator leaves the box in the new definition, so the top
        # cell is selected again before the placement.
        select top cell
        select clear
    }
    box position [um $x] [um $y]
    getcell $definitions($key) child 0 0
    identify $name
    select clear
}

# Contact strips and gate centres of a finger row centred on x
proc strips {x nf l} {
    set pitch [expr {$l + 0.29}]
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend result [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    return $result
}

proc gates {x nf l} {
    set pitch [expr {$l + 0.29}]
    set result {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend result [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    return $result
}

# M1 bar over one row of poly contacts
proc gate_bar {x nf l y} {
    set centres [gates $x $nf $l]
    set half [expr {$l / 2.0 - 0.02}]
    hwire m1 $y [expr {[lindex $centres 0] - $half}] \
        [expr {[lindex $centres end] + $half}] 0.23
}

# M2 track over the diffusion, via1 on the strips of one parity
proc track {xs parity y} {
    set picked {}
    for {set k $parity} {$k < [llength $xs]} {incr k 2} {
        lappend picked [lindex $xs $k]
        via1 [lindex $xs $k] $y
    }
    hwire m2 $y [expr {[lindex $picked 0] - 0.13}] \
        [expr {[lindex $picked end] + 0.13}] 0.36
    return $picked
}

# Tap row: contact, local interconnect, mcon and an m1 rail
proc tap_row {kind x1 x2 y rail} {
    box values [um $x1] [um [expr {$y - 0.085}]] [um $x2] [um [expr {$y + 0.085}]]
    if {$kind eq "p"} {
        sky130::subconn_draw
    } else {
        paint nsc
        box grow e 0.08um
        box grow w 0.08um
        paint li
        box grow e 0.04um
        box grow w 0.04um
        paint nsd
    }
    box values [um [expr {$x1 + 0.2}]] [um [expr {$y - 0.085}]] \
        [um [expr {$x2 - 0.2}]] [um [expr {$y + 0.085}]]
    sky130::mcon_draw
    hwire m1 $y [expr {$x1 - 0.3}] [expr {$x2 + 0.3}] $rail
}

proc port_label {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Rails and channel, bottom to top (y in um)
set y_vss   0.4
set y_vbn   1.4
set y_inn   2.2
set y_inp   3.0
set y_o1n  11.4
set y_o1p  12.2
set y_o2n  13.0
set y_o2p  13.8
set y_vdd  18.0

# Stage 1 pair: 2 um fingers, 5.4 um columns, dummy at each end
set q1_cols {12.5 17.9 23.3 28.7}
set q1_rows {8.2 5.0}
# Stage 2 pair: 1 um fingers, 3.3 um columns
set q2_cols {33.0 36.3 39.6 42.9}
set q2_rows {7.8 5.4}

set x_tail1  5.0
set x_tail2 49.3
set y_tail   6.6

# ----------------------------------------------------------------------------
# Supplies and bias rail
# ----------------------------------------------------------------------------

tap_row p 0.5 70.0 $y_vss 0.8
hwire m2 $y_vbn $x_tail1 $x_tail2 0.4

# ----------------------------------------------------------------------------
# Stage 1 pair, common centroid
# ----------------------------------------------------------------------------

# Row 1 holds XM1 then XM2 and row 2 the reverse, so both centroids sit on
# the array centre in x and y.
set q1_w 2.0
set q1_l 2.0
set q1_p [expr {$q1_l + 0.29}]
set q1_plan {
    {DUM XM1 XM2 DUM}
    {DUM XM2 XM1 DUM}
}
set q1_gate  [dict create XM1 inp XM2 inn]
set q1_drain [dict create XM1 o1n XM2 o1p]
set q1_gate_y  [dict create inp $y_inp inn $y_inn]
set q1_drain_y [dict create o1n $y_o1n o1p $y_o1p]

for {set r 0} {$r < 2} {incr r} {
    set y [lindex $q1_rows $r]
    set top_bar [expr {$y + $q1_w / 2.0 + 0.275}]
    set bottom_bar [expr {$y - $q1_w / 2.0 - 0.275}]
    set upper [expr {$y + $q1_w / 2.0 - 0.25}]
    set lower [expr {$y - $q1_w / 2.0 + 0.25}]
    for {set c 0} {$c < 4} {incr c} {
        set x [lindex $q1_cols $c]
        set role [lindex $q1_plan $r $c]
        device ${role}_q1_${r}${c} nfet_01v8 $x $y w $q1_w l $q1_l nf 2 guard 0
        set xs [strips $x 2 $q1_l]
        if {$role eq "DUM"} {
            # dummy with gate, drains and source on vss through m1
            rect m1 [expr {$x - $q1_p - 0.115}] [expr {$y - $q1_w / 2.0 - 0.39}] \
                [expr {$x + $q1_p + 0.115}] [expr {$y + $q1_w / 2.0 + 0.39}]
            continue
        }
        track $xs 0 $upper
        via1 $x $lower
        set gate_net [dict get $q1_gate $role]
        set drain_net [dict get $q1_drain $role]
        if {$r == 0} {
            # upper row gate down to its input rail in m3
            gate_bar $x 2 $q1_l $top_bar
            stack $x $top_bar
            vwire m3 $x [dict get $q1_gate_y $gate_net] $top_bar 0.4
            via2 $x [dict get $q1_gate_y $gate_net]
            set x_drain [expr {$x + 1.6}]
        } else {
            # lower row gate straight down in m1
            gate_bar $x 2 $q1_l $bottom_bar
            vwire m1 [expr {$x + 0.6}] [dict get $q1_gate_y $gate_net] $bottom_bar 0.3
            via1 [expr {$x + 0.6}] [dict get $q1_gate_y $gate_net]
            set x_drain [expr {$x - 1.6}]
        }
        via2 $x_drain $upper
        vwire m3 $x_drain $upper [dict get $q1_drain_y $drain_net] 0.4
        via2 $x_drain [dict get $q1_drain_y $drain_net]
    }
    # shared source track out to the tail column
    hwire m2 $lower [expr {$x_tail1 + 4.145}] [expr {[lindex $q1_cols 2] + 0.2}] 0.36
}

# dummies down to the vss rail
foreach c {0 3} {
    set x [lindex $q1_cols $c]
    rect m1 [expr {$x - $q1_p - 0.115}] 0.0 [expr {$x + $q1_p + 0.115}] \
        [expr {[lindex $q1_rows 0] + $q1_w / 2.0 + 0.39}]
}

# input rails
hwire m2 $y_inp 15.0 26.5 0.4
hwire m2 $y_inn 15.0 26.5 0.4

# ----------------------------------------------------------------------------
# Stage 2 pair, common centroid
# ----------------------------------------------------------------------------

set q2_w 1.0
set q2_l 1.0
set q2_p [expr {$q2_l + 0.29}]
set q2_plan {
    {DUM XM8 XM9 DUM}
    {DUM XM9 XM8 DUM}
}
set q2_gate  [dict create XM8 o1p XM9 o1n]
set q2_drain [dict create XM8 o2n XM9 o2p]
set q2_net_y [dict create o1n $y_o1n o1p $y_o1p o2n $y_o2n o2p $y_o2p]

for {set r 0} {$r < 2} {incr r} {
    set y [lindex $q2_rows $r]
    set top_bar [expr {$y + $q2_w / 2.0 + 0.275}]
    set upper [expr {$y + $q2_w / 2.0 - 0.25}]
    set lower [expr {$y - $q2_w / 2.0 + 0.25}]
    for {set c 0} {$c < 4} {incr c} {
        set x [lindex $q2_cols $c]
        set role [lindex $q2_plan $r $c]
        device ${role}_q2_${r}${c} nfet_01v8 $x $y w $q2_w l $q2_l nf 2 guard 0
        set xs [strips $x 2 $q2_l]
        if {$role eq "DUM"} {
            rect m1 [expr {$x - $q2_p - 0.115}] [expr {$y - $q2_w / 2.0 - 0.39}] \
                [expr {$x + $q2_p + 0.115}] [expr {$y + $q2_w / 2.0 + 0.39}]
            continue
        }
        track $xs 0 $upper
        via1 $x $lower
        set gate_y [dict get $q2_net_y [dict get $q2_gate $role]]
        set drain_y [dict get $q2_net_y [dict get $q2_drain $role]]
        gate_bar $x 2 $q2_l $top_bar
        if {$r == 0} {
            vwire m1 $x $top_bar $gate_y 0.3
            via1 $x $gate_y
            set x_drain [expr {$x + 0.8}]
        } else {
            # lower row gate from between the rows, up in m3
            stack $x $top_bar
            vwire m3 $x $top_bar $gate_y 0.4
            via2 $x $gate_y
            set x_drain [expr {$x - 0.8}]
        }
        # The via sits 50 nm above the track to clear the source track.
        via2 $x_drain [expr {$upper + 0.05}]
        vwire m3 $x_drain $upper $drain_y 0.4
        via2 $x_drain $drain_y
    }
    hwire m2 $lower [expr {[lindex $q2_cols 1] - 0.2}] [expr {$x_tail2 - 4.145}] 0.36
}

foreach c {0 3} {
    set x [lindex $q2_cols $c]
    rect m1 [expr {$x - $q2_p - 0.115}] 0.0 [expr {$x + $q2_p + 0.115}] \
        [expr {[lindex $q2_rows 0] + $q2_w / 2.0 + 0.39}]
}

# ----------------------------------------------------------------------------
# Tail sources
# ----------------------------------------------------------------------------

# Five stacked w=1 l=8 units share their poly contacts. The strip facing
# the pair is the drain, the outer strip goes to vss.
proc tail_source {name x y tail_side y_vbn y_vss} {
    device $name nfet_01v8 $x $y w 1 l 8 nf 1 m 5 poverlap 1 guard 0
    set rows {}
    for {set i 0} {$i < 5} {incr i} { lappend rows [expr {$y + ($i - 2) * 1.55}] }
    set inner [expr {$x + $tail_side * 4.145}]
    set outer [expr {$x - $tail_side * 4.145}]
    foreach row $rows {
        via1 $inner $row
        via1 $outer $row
    }
    vwire m2 $inner [expr {[lindex $rows 0] - 0.18}] [expr {[lindex $rows end] + 0.18}] 0.26
    vwire m2 $outer $y_vss [expr {[lindex $rows end] + 0.18}] 0.26
    via1 $outer $y_vss
    # gate column through every poly contact row
    vwire m1 $x $y_vbn [expr {[lindex $rows end] + 0.775 + 0.115}] 0.3
    via1 $x $y_vbn
}

tail_source XM3  $x_tail1 $y_tail  1 $y_vbn $y_vss   ;# five bias units, 0.5 uA
tail_source XM10 $x_tail2 $y_tail -1 $y_vbn $y_vss   ;# five bias units, 0.5 uA

# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------

# Sources on the upper track up to vdd, drains on the lower track down to
# the channel in m3, gates from the lower poly contacts down in m1.
proc load_device {name x y w l nf drain_y gate_y drain_strip gate_index vdd_rail} {
    device $name pfet_01v8 $x $y w $w l $l nf $nf guard 0
    set xs [strips $x $nf $l]
    set upper [expr {$y + $w / 2.0 - 0.25}]
    set lower [expr {$y - $w / 2.0 + 0.25}]
    set bar [expr {$y - $w / 2.0 - 0.32}]
    foreach xsource [track $xs 1 $upper] {
        vwire m2 $xsource $upper $vdd_rail 0.26
    }
    track $xs 0 $lower
    set x_drain [lindex $xs $drain_strip]
    via2 $x_drain $lower
    vwire m3 $x_drain $drain_y $lower 0.4
    via2 $x_drain $drain_y
    gate_bar $x $nf $l $bar
    # The upper contacts are joined as well, because each island alone is
    # under the m1 area rule.
    gate_bar $x $nf $l [expr {$y + $w / 2.0 + 0.32}]
    set x_gate [lindex [gates $x $nf $l] $gate_index]
    vwire m1 $x_gate $gate_y $bar 0.3
    via1 $x_gate $gate_y
}

# Stage 1 loads, 1.6 um fingers: XM6 XM4 | XM5 XM7
set vdd_low [expr {$y_vdd - 0.3}]
load_device XM6 4.425  15.6 1.6 0.35 7  $y_o1n $y_o1p 3 3 $vdd_low   ;# cross-coupled, 0.7 of diode
load_device XM4 11.155 15.6 1.6 0.35 10 $y_o1n $y_o1n 5 4 $vdd_low   ;# diode load
load_device XM5 18.845 15.6 1.6 0.35 10 $y_o1p $y_o1p 3 5 $vdd_low   ;# diode load
load_device XM7 25.575 15.6 1.6 0.35 7  $y_o1p $y_o1n 5 3 $vdd_low   ;# cross-coupled, 0.7 of diode

# Stage 2 loads, 2 um fingers: XM13 XM11 | XM12 XM14
load_device XM13 32.4   15.8 2.0 0.5 7  $y_o2n $y_o2p 3 3 $vdd_low  ;# cross-coupled, 0.7 of diode
load_device XM11 40.405 15.8 2.0 0.5 10 $y_o2n $y_o2n 7 4 $vdd_low  ;# diode load
load_device XM12 49.595 15.8 2.0 0.5 10 $y_o2p $y_o2p 5 5 $vdd_low  ;# diode load
load_device XM14 57.6   15.8 2.0 0.5 7  $y_o2p $y_o2n 1 3 $vdd_low  ;# cross-coupled, 0.7 of diode

# n-well and its ties
rect nwell 1.2 14.0 61.3 18.7
tap_row n 2.0 60.5 $y_vdd 0.6
hwire m2 $y_vdd 1.5 61.0 0.6
for {set x 2.5} {$x < 60.5} {set x [expr {$x + 4.0}]} { via1 $x $y_vdd }

# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

hwire m2 $y_o1n 2.0 40.5 0.4
hwire m2 $y_o1p 2.0 40.5 0.4
hwire m2 $y_o2n 31.5 67.5 0.4
hwire m2 $y_o2p 31.5 67.5 0.4

# ----------------------------------------------------------------------------
# Output pole capacitors
# ----------------------------------------------------------------------------

# Both plates are reached the same way on each capacitor: top plate up
# through m4 and m3 to its rail, bottom plate down in m3 to vss.
proc pole_cap {name x y rail_y vss_y} {
    set side 3
    set half [expr {$side / 2.0}]
    device $name cap_mim_m3_1 $x $y w $side l $side
    set xc [expr {$x + 0.8}]
    # The via3 sits 1.6 um above the capm edge, past the 1.34 um of capm.11.
    rect m4 [expr {$xc - 0.4}] [expr {$y + $half - 0.5}] [expr {$xc + 0.4}] [expr {$y + $half + 1.8}]
    via3 $xc [expr {$y + $half + 1.6}]
    vwire m3 $xc [expr {$y + $half + 1.6}] $rail_y 0.4
    via2 $xc $rail_y
    vwire m3 $xc $vss_y [expr {$y - $half}] 0.6
    stack $xc $vss_y
}

pole_cap XC1 58.0 5.0 $y_o2p $y_vss   ;# 19 fF, pole near 2 MHz with the loads
pole_cap XC2 66.0 5.0 $y_o2n $y_vss   ;# 19 fF, pole near 2 MHz with the loads

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

port_label vdd m2  1.5 17.7  3.0 18.3 1
port_label vss m1  0.2  0.0  1.7  0.8 2
port_label vbn m2  5.0  1.2  6.5  1.6 3
port_label inp m2 15.0  2.8 16.0  3.2 4
port_label inn m2 15.0  2.0 16.0  2.4 5
port_label o1p m2  2.0 12.0  3.0 12.4 6
port_label o1n m2  2.0 11.2  3.0 11.6 7
port_label o2p m2 66.5 13.6 67.5 14.0 8
port_label o2n m2 66.5 12.8 67.5 13.2 9

# ----------------------------------------------------------------------------
# Check and write
# ----------------------------------------------------------------------------

select top cell
drc catchup
drc check
drc catchup
set errors [drc list count total]
puts "howl_bb: DRC errors $errors"
if {$errors > 0} { puts [drc listall why] }

cd $out
catch {cellname delete (UNNAMED)}
writeall force
gds write howl_bb.gds
quit -noprompt
