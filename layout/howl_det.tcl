# ------------------------------------------------------------------------------
# howl_det.tcl  Detector and replica layout from the kit's generators
# ------------------------------------------------------------------------------

# Lengths are in um. The block's axis is x = 0, with the detector half on the
# left and the replica half on the right.

file mkdir build/layout
cd build/layout
drc off
snap internal

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
proc on_grid {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc set_box {x1 y1 x2 y2} { box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um }
proc rect {layer x1 y1 x2 y2} { set_box $x1 $y1 $x2 $y2; paint $layer }
# horizontal and vertical wires of width w
proc hwire {layer x1 x2 y w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2)}] [expr {$y - $h}] [expr {max($x1,$x2)}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2)}] [expr {$x + $h}] [expr {max($y1,$y2)}]
}
proc square {layer x y s} { set h [expr {$s / 2.0}]; rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
# vias with their landing pads
proc via1_pad {x y} { square metal1 $x $y 0.32; square metal2 $x $y 0.32; square via1 $x $y 0.26 }
proc via2_pad {x y} { square metal2 $x $y 0.40; square metal3 $x $y 0.40; square via2 $x $y 0.28 }
proc via3_pad {x y} { square metal3 $x $y 0.44; square metal4 $x $y 0.44; square via3 $x $y 0.32 }

# generator cells, made once for each parameter set
proc dev {name params} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__$name {*}$params]
}
# place a cell with its origin (the generator's centre) at x y
proc place {inst cell x y {orient ""}} {
    load howl_det
    set_box $x $y $x $y
    if {$orient eq ""} { set i [getcell $cell child 0 0] } else { set i [getcell $cell $orient child 0 0] }
    select cell $i
    identify $inst
    select clear
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------
# Offsets below are those of these generator cells (centre at 0 0):
#  finger  nfet_01v8_lvt w=12.75 l=2.5: strips x = -/+1.395 (0.23 wide), diffusion
#          y -6.53..6.22, gate pad m1 x -1.23..1.23 y 6.38..6.61
#  mirror  nfet_01v8_lvt w=7.7 l=2.5 nf=8: strips x = -11.16 + 2.79 k, diffusion
#          y -4.005..3.695, gate pads y 3.855..4.085
#  unit    pfet_01v8 w=1 l=8 nf=4 or 5: strips x = (k - nf/2) 8.29, diffusion
#          y -0.68..0.32, gate pads y 0.525..0.755
#  diode   pfet_01v8 w=10 l=0.25 nf=12: strips x = -3.24 + 0.54 k, diffusion
#          y -5..5, gate pads at both ends, y 5.205..5.435 and -5.435..-5.205
#  bar     res_high_po_0p35 l=33, turned 90 degrees: end contacts (m1)
#          x 16.445..18.55 and the mirror image, y -0.125..0.125
#  mim     cap_mim_m3_1 16.58 x 30: bottom plate (m3) -9.22..9.22 x -15.2..15.2,
#          top plate (m4) x -8.825..7.365, y -14.805..14.805
#  shunt   nfet_01v8 w l=0.15 nf: strips x = 0.48 (k - nf/2), diffusion -/+w/2,
#          gate pads (m1, 0.29 wide) at alternate ends, y w/2+0.16..w/2+0.39
#          over fingers -0.24, 0.72 and below fingers -0.72, 0.24
#  switch  pfet_01v8 w=1.5 l=0.15: strips x = -/+0.22, diffusion y -0.93..0.57,
#          gate pad m1 x -0.145..0.145 y 0.775..1.005
#  search  cap_mim_m3_1 22 x 22: bottom plate (m3) -11.93..11.93 x -11.2..11.2,
#          its m4 contact strip x 11.43..11.91, top plate (m4) x -11.535..10.075,
#          y -10.805..10.805
cellname create howl_det
set c_finger [dev nfet_01v8_lvt {w 12.75 l 2.5 nf 1 guard 0 botc 0}]
set c_mirror [dev nfet_01v8_lvt {w 7.7 l 2.5 nf 8 guard 0 botc 0}]
set c_unit4  [dev pfet_01v8 {w 1 l 8 nf 4 guard 0 botc 0}]
set c_unit5  [dev pfet_01v8 {w 1 l 8 nf 5 guard 0 botc 0}]
set c_diode  [dev pfet_01v8 {w 10 l 0.25 nf 12 guard 0 botc 0}]
set bar_l    33
set c_bar    [dev res_high_po_0p35 [list w 0.35 l $bar_l guard 0]]
set c_cc     [dev cap_mim_m3_1 {w 16.58 l 30}]
set c_co     [dev cap_mim_m3_1 {w 21.6 l 21.6}]
set shunt_w  2.75
set shunt_nf 4
set c_shunt  [dev nfet_01v8 [list w $shunt_w l 0.15 nf $shunt_nf guard 0 botc 0]]
set c_switch [dev pfet_01v8 {w 1.5 l 0.15 nf 1 guard 0 botc 0}]
set c_cx     [dev cap_mim_m3_1 {w 22 l 22}]
load howl_det

# ------------------------------------------------------------------------------
# Detector array: XMD and XMR as two fingers each, a cross-coupled quad
# ------------------------------------------------------------------------------
# Row A (y = 19.8) reads D R and row B (y = 3.6) R D, so both devices have their
# centroid on the axis and halfway between the rows. The fingers are w = 12.75:
# at l = 2.5 the kit's nfet_01v8_lvt changes model bin at w = 7, and the pair
# mirror (w = 7.7) and the pair must share a bin. A shorted dummy ends each row.
# Each row has three tracks over the fingers (vss, det, rep) and two gate
# tracks above (gd, gr).
set rows {A 19.8 {D R} B 3.6 {R D}}
set nfin 0
foreach {row yr pattern} $rows {
    set y_vss [expr {$yr - 4.0}]; set y_det [expr {$yr - 1.0}]; set y_rep [expr {$yr + 2.0}]
    set y_gd  [expr {$yr + 7.2}]; set y_gr [expr {$yr + 7.8}]
    foreach x {-1.75 1.75} who $pattern {
        incr nfin
        place X${who}${nfin} $c_finger $x $yr
        set xs [expr {$x - 1.395}]; set xd [expr {$x + 1.395}]
        via1_pad $xs $y_vss
        if {$who eq "D"} { via1_pad $xd $y_det; set yg $y_gd } else { via1_pad $xd $y_rep; set yg $y_gr }
        vwire metal1 $x [expr {$yr + 6.38}] [expr {$yg + 0.16}] 0.3
        via1_pad $x $yg
    }
    # dummies: gate pad joined to the source strip, both strips on vss
    foreach x {-5.25 5.25} side {L R} {
        place XDUM${row}${side} $c_finger $x $yr
        rect metal1 [expr {$x - 1.51}] [expr {$yr + 6.0}] [expr {$x - 0.9}] [expr {$yr + 6.61}]
        via1_pad [expr {$x - 1.395}] $y_vss
        via1_pad [expr {$x + 1.395}] $y_vss
    }
    hwire metal2 -15.55 15.55 $y_vss 0.3
    hwire metal2 -13.8 3.3 $y_det 0.3
    hwire metal2 -3.3 13.8 $y_rep 0.3
    hwire metal2 -14.6 1.75 $y_gd 0.3
    hwire metal2 -1.75 14.6 $y_gr 0.3
    via1_pad -15.55 $y_vss; via1_pad 15.55 $y_vss
    via2_pad -13.8 $y_det; via2_pad 13.8 $y_rep
    via2_pad -14.6 $y_gd;  via2_pad 14.6 $y_gr
}

# The ring's top edge and everything above it are placed through u, Y0 higher.
set Y0 16.0
proc u {y} { global Y0; return [expr {$y + $Y0}] }

# ------------------------------------------------------------------------------
# Pair mirror: XMBD1 over XMBD2, nf = 8 each, on the axis
# ------------------------------------------------------------------------------
# XMBD1 drains (odd strips) are bias and tied to its gate pads; its sources (even)
# are bd. XMBD2 drains are bd, sources vss.
place XMBD1 $c_mirror 0 -9.0
place XMBD2 $c_mirror 0 -18.5
rect metal1 -10.995 -5.145 10.995 -4.915
rect metal1 -10.995 -14.645 10.995 -14.415
for {set k 0} {$k <= 8} {incr k} {
    set x [expr {-11.16 + 2.79 * $k}]
    if {$k % 2} {
        via1_pad $x -7.5
        rect metal1 [expr {$x - 0.115}] -5.4 [expr {$x + 0.115}] -4.915
        via1_pad $x -17.0
    } else {
        via1_pad $x -10.5
        via1_pad $x -20.0
    }
}
hwire metal2 -11.4 11.4 -7.5 0.4
hwire metal2 -11.4 12.7 -10.5 0.4
hwire metal2 -11.4 12.7 -17.0 0.4
hwire metal2 -15.55 15.55 -20.0 0.4
via2_pad 0 -7.5
via2_pad 12.5 -10.5; via2_pad 12.5 -17.0; vwire metal3 12.5 -17.0 -10.5 0.4
via1_pad 15.55 -20.0; via1_pad -15.55 -20.0
# XMBD2 gate to the bias trunk
via1_pad -1.0 -14.53; hwire metal2 -1.16 0.2 -14.53 0.32; via2_pad 0 -14.53

# ------------------------------------------------------------------------------
# Substrate ring (ptap) round the array, with bars between the rows and under them
# ------------------------------------------------------------------------------
proc ptap {x1 y1 x2 y2 {diff psd} {cont psc}} {
    # a tap band: p+ (or n+) diffusion, contacts, li, mcon and metal1 over its length
    rect $diff $x1 $y1 $x2 $y2
    if {($x2 - $x1) > ($y2 - $y1)} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect $cont [expr {$x1 + 0.165}] [expr {$yc - 0.085}] [expr {$x2 - 0.165}] [expr {$yc + 0.085}]
        rect locali [expr {$x1 + 0.085}] [expr {$yc - 0.165}] [expr {$x2 - 0.085}] [expr {$yc + 0.165}]
        rect mcon [expr {$x1 + 0.165}] [expr {$yc - 0.085}] [expr {$x2 - 0.165}] [expr {$yc + 0.085}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect $cont [expr {$xc - 0.085}] [expr {$y1 + 0.165}] [expr {$xc + 0.085}] [expr {$y2 - 0.165}]
        rect locali [expr {$xc - 0.165}] [expr {$y1 + 0.085}] [expr {$xc + 0.165}] [expr {$y2 - 0.085}]
        rect mcon [expr {$xc - 0.085}] [expr {$y1 + 0.165}] [expr {$xc + 0.085}] [expr {$y2 - 0.165}]
    }
    rect metal1 $x1 $y1 $x2 $y2
}
ptap -15.8 [u 12.2] 15.8 [u 12.7]
ptap -15.8 -23.9 15.8 -23.4
ptap -15.8 -3.9 15.8 -3.4
# a bar between the rows keeps every finger within 15 um of a tap (LU.2)
ptap -15.8 12.0 15.8 12.5
ptap -15.8 -23.9 -15.3 [u 12.7]
ptap 15.3 -23.9 15.8 [u 12.7]

# ------------------------------------------------------------------------------
# Resistor bank: XRBD and XRBR, two bars of l = 33 each in series
# ------------------------------------------------------------------------------
# Four horizontal bars along the bottom read, top to bottom, D R R D (common
# centroid). Each resistor has one joint, at its midpoint: every joint carries
# some femtofarads, and a joint near the gate lowers the resistance that rf_in
# sees at 916 MHz. The D bars join on the right and end on the left (gd, bias);
# the R bars join on the left and end on the right (gr, bias). Stubs run in m1
# from the end contacts (x = -/+xe) to vertical m2 tracks beside them.
set xe [expr {$bar_l / 2.0 + 1.0}]
set xt [expr {$xe + 2.1}]
set xj [expr {$xe + 3.3}]
set yb -41.6
set bars {D R R D}
for {set k 0} {$k < 4} {incr k} {
    place XRB[lindex $bars $k]$k $c_bar 0 [expr {$yb + 3.0 - 2.0 * $k}] 90
}
proc barend {k side x} {
    # m1 from bar k's end contact on side -1 (left) or 1 (right) to x, and a via
    global yb xe
    set y [expr {$yb + 3.0 - 2.0 * $k}]
    hwire metal1 [expr {$side * $xe}] $x $y 0.3
    via1_pad $x $y
    return $y
}
# D: joint on the right (outer track), ends on the left
vwire metal2 $xj [barend 0 1 $xj] [barend 3 1 $xj] 0.3
vwire metal2 -$xt [barend 0 -1 -$xt] [expr {$yb + 4.2}] 0.3
vwire metal2 -$xt [barend 3 -1 -$xt] [expr {$yb - 4.2}] 0.3
# R: joint on the left (outer track), ends on the right
vwire metal2 -$xj [barend 1 -1 -$xj] [barend 2 -1 -$xj] 0.3
vwire metal2 $xt [barend 1 1 $xt] [expr {$yb + 4.8}] 0.3
vwire metal2 $xt [barend 2 1 $xt] [expr {$yb - 4.2}] 0.3
# gd and gr up to their straps, bias along the bottom to the trunk
set xw [expr {$xt + 0.15}]
hwire metal2 -$xw -14.6 [expr {$yb + 4.2}] 0.3
hwire metal2 $xw 14.6 [expr {$yb + 4.8}] 0.3
hwire metal2 -$xw $xw [expr {$yb - 4.2}] 0.3
via2_pad -14.6 [expr {$yb + 4.2}]; via2_pad 14.6 [expr {$yb + 4.8}]; via2_pad 0 [expr {$yb - 4.2}]
set T3 [expr {$yb - 4.2}]; set T4d [expr {$yb + 4.2}]; set T4r [expr {$yb + 4.8}]

# ------------------------------------------------------------------------------
# Gate straps and bias trunk (m3)
# ------------------------------------------------------------------------------
vwire metal3 -14.6 $T4d 27.0 0.4
vwire metal3 14.6 $T4r 27.6 0.4
vwire metal3 0 $T3 [u 41.35] 0.4

# ------------------------------------------------------------------------------
# Couplings XCCD and XCCR: 2 x 2 units of 16.58 x 30 each, mirror images
# ------------------------------------------------------------------------------
# XCCD's units are flipped so that their bottom-plate contacts face outwards on
# both sides. Bottom plates are joined in m3, top plates in m4 across the row
# gap and along a bar under each group.
set ccx {28.0 47.74}
set ccy {11.8 -19.9}
foreach side {-1 1} name {XCCD XCCR} {
    set n 0
    foreach cx $ccx {
        foreach cy $ccy {
            if {$side < 0} { place ${name}$n $c_cc [expr {-$cx}] $cy h } else { place ${name}$n $c_cc $cx $cy }
            incr n
        }
        set x [expr {$side * $cx}]
        # top plates: bridge across the row gap and down to the bar
        rect metal4 [expr {$x - 5.0}] -5.2 [expr {$x + 5.0}] -2.9
        rect metal4 [expr {$x - 5.0}] -36.2 [expr {$x + 5.0}] -34.6
    }
    set xi [expr {$side * 18.78}]; set xo [expr {$side * 56.96}]
    rect metal3 [expr {min($xi,$xo)}] -35.1 [expr {max($xi,$xo)}] 27.0
    rect metal4 [expr {$side * 23.0}] -36.2 [expr {$side * 52.74}] -35.6
    # same stub on both sides beside the inner top unit; on the right it takes vss
    rect metal4 [expr {min($side * 16.7, $side * 20.0)}] 11.4 [expr {max($side * 16.7, $side * 20.0)}] 12.2
    # bottom plate to its gate strap
    rect metal3 [expr {min($side * 14.6, $side * 19.0)}] -4.3 [expr {max($side * 14.6, $side * 19.0)}] -3.7
}
via3_pad 16.95 11.8; hwire metal3 16.1 17.0 11.8 0.4; via2_pad 16.1 11.8; hwire metal2 15.55 16.1 11.8 0.4; via1_pad 15.55 11.8

# ------------------------------------------------------------------------------
# Input shunt XMSH: four fingers under the detector coupling, in a tap ring
# ------------------------------------------------------------------------------
# Odd strips are drains and rise in m2 to a bar, which climbs to the rf_in bar
# in m4. Even strips are sources and drop to a bar on the ring, whose top band
# runs on as a wide m1 strap to the array ring. At l = 0.15 the generator puts
# the gate contacts at alternate ends, so an m1 loop on the right joins them.
set xsh -38.0; set ysh -40.1
set hw [expr {$shunt_w / 2.0}]
set y_sdrain [expr {$ysh + $hw + 1.0}]; set y_ssource [expr {$ysh - $hw - 1.0}]
place XMSH $c_shunt $xsh $ysh
set xl [expr {$xsh - 0.24 * ($shunt_nf - 1) - 0.145}]
rect metal1 $xl [expr {$ysh + $hw + 0.16}] [expr {$xsh + 1.8}] [expr {$ysh + $hw + 0.39}]
rect metal1 $xl [expr {$ysh - $hw - 0.39}] [expr {$xsh + 1.8}] [expr {$ysh - $hw - 0.16}]
rect metal1 [expr {$xsh + 1.5}] [expr {$ysh - $hw - 0.39}] [expr {$xsh + 1.8}] [expr {$ysh + $hw + 0.39}]
via1_pad [expr {$xsh + 1.65}] $ysh
hwire metal2 [expr {$xsh + 1.65}] [expr {$xsh + 5.0}] $ysh 0.3

# strips
for {set k 0} {$k <= $shunt_nf} {incr k} {
    set x [expr {$xsh + 0.48 * ($k - $shunt_nf / 2.0)}]
    via1_pad $x $ysh
    if {$k % 2} { vwire metal2 $x $ysh $y_sdrain 0.3 } else { vwire metal2 $x $y_ssource $ysh 0.3 }
}
hwire metal2 [expr {$xsh - 0.5}] [expr {$xsh + 0.5}] $y_sdrain 0.4
hwire metal2 [expr {$xsh - 3.0}] [expr {$xsh + 3.0}] $y_ssource 0.3
via1_pad [expr {$xsh - 3.0}] $y_ssource; via1_pad [expr {$xsh + 3.0}] $y_ssource

# tap ring and strap
ptap [expr {$xsh - 3.25}] [expr {$ysh - 3.5}] [expr {$xsh + 3.25}] [expr {$ysh - 3.0}]
ptap [expr {$xsh - 3.25}] [expr {$ysh + 2.5}] [expr {$xsh + 3.25}] [expr {$ysh + 3.0}]
ptap [expr {$xsh - 3.25}] [expr {$ysh - 3.5}] [expr {$xsh - 2.75}] [expr {$ysh + 3.0}]
ptap [expr {$xsh + 2.75}] [expr {$ysh - 3.5}] [expr {$xsh + 3.25}] [expr {$ysh + 3.0}]
rect metal1 [expr {$xsh + 2.75}] [expr {$ysh + 2.5}] -17.3 [expr {$ysh + 3.8}]
rect metal1 -17.3 [expr {$ysh + 2.5}] -15.3 -23.4

# drain to the rf_in bar
via2_pad $xsh $y_sdrain
vwire metal3 $xsh $y_sdrain -37.0 0.4
via3_pad $xsh -37.0
vwire metal4 $xsh -37.0 -35.9 0.6

# ------------------------------------------------------------------------------
# Diode loads: XMLD and XMLR, two nf = 12 halves each, D R R D
# ------------------------------------------------------------------------------
# Odd strips are drains, joined to the gate pads at both ends (diode); even strips
# are sources on vdd. Tracks over the diffusion: vdd, det, rep.
set yd [u 22.0]
set y_dvdd [expr {$yd + 2.5}]; set y_ddet [expr {$yd - 1.5}]; set y_drep [expr {$yd - 3.0}]
foreach x {-11.4 -3.8 3.8 11.4} who {D R R D} {
    place XML${who}[expr {$x < 0 ? "l" : "r"}] $c_diode $x $yd
    rect metal1 [expr {$x - 3.115}] [expr {$yd + 5.205}] [expr {$x + 3.115}] [expr {$yd + 5.435}]
    rect metal1 [expr {$x - 3.115}] [expr {$yd - 5.435}] [expr {$x + 3.115}] [expr {$yd - 5.205}]
    for {set k 0} {$k <= 12} {incr k} {
        set xs [expr {$x - 3.24 + 0.54 * $k}]
        if {$k % 2} {
            rect metal1 [expr {$xs - 0.115}] [expr {$yd + 4.9}] [expr {$xs + 0.115}] [expr {$yd + 5.3}]
            rect metal1 [expr {$xs - 0.115}] [expr {$yd - 5.3}] [expr {$xs + 0.115}] [expr {$yd - 4.9}]
            via1_pad $xs [expr {$who eq "D" ? $y_ddet : $y_drep}]
        } else {
            via1_pad $xs $y_dvdd
        }
    }
}
hwire metal2 -57.2 57.2 $y_dvdd 0.5
hwire metal2 -23.0 14.9 $y_ddet 0.4
hwire metal2 -14.9 23.0 $y_drep 0.4
via2_pad -13.8 $y_ddet; via2_pad 13.8 $y_drep
vwire metal3 -13.8 2.6 $y_ddet 0.4
vwire metal3 13.8 2.6 $y_drep 0.4
via2_pad -57.0 $y_dvdd; via2_pad 57.0 $y_dvdd

# ------------------------------------------------------------------------------
# Output poles XCOD and XCOR beside the diode row
# ------------------------------------------------------------------------------
# Bottom plates (vss) reach the ring's top corners through m3, via2 and m2; top
# plates (det, rep) reach the output trunks through m4 and via3.
foreach side {-1 1} name {XCOD XCOR} {
    set cx [expr {$side * 36.5}]
    if {$side < 0} { place $name $c_co $cx [u 25.5] h } else { place $name $c_co $cx [u 25.5] }
    set xv [expr {$side * 30.0}]
    vwire metal3 $xv [u 12.3] [u 14.6] 0.6
    via2_pad $xv [u 12.45]
    hwire metal2 $xv [expr {$side * 15.55}] [u 12.45] 0.32
    via1_pad [expr {$side * 15.55}] [u 12.45]
    rect metal4 [expr {min($side * 22.8, $side * 30.0)}] [u 29.6] [expr {max($side * 22.8, $side * 30.0)}] [u 30.4]
    via3_pad [expr {$side * 23.0}] [u 30.0]
}
via2_pad -23.0 $y_ddet; via2_pad 23.0 $y_drep

# ------------------------------------------------------------------------------
# Feed and bleed rows
# ------------------------------------------------------------------------------
# P1, P2 hold XMSD1, XMBF1, XMSR1 (sources on vdd); P3, P4 hold XMSD2, XMBF2,
# XMSR2. Even strips are sources and odd strips drains. Under each row run an
# upper track U and a lower track L (m2), cut into left, centre and right parts.
# The bleeds swap sides from one row to the next (SD BF SR over SR BF SD), so
# each bleed half has its centroid at the feed's centre, as its twin has.
set prow [list P1 [u 49.6] 1 P2 [u 46.4] 1 P3 [u 43.2] 2 P4 [u 40.0] 2]
set parts(P1) {SD -39.0 4 BF 0.0 5 SR 39.0 4}
set parts(P2) {SR -39.0 4 BF 0.0 5 SD 39.0 4}
set parts(P3) $parts(P1)
set parts(P4) $parts(P2)
set seg {-56.2 -22.3 -21.5 21.5 22.3 56.2}
foreach {row yr half} $prow {
    set yU [expr {$yr - 1.25}]; set yL [expr {$yr - 1.85}]
    foreach {name x nf} $parts($row) {
        place XM${name}${half}_$row [expr {$nf == 4 ? $c_unit4 : $c_unit5}] $x $yr
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$x + ($k - $nf / 2.0) * 8.29}]
            # upper halves: sources to U (vdd), drains to L; lower halves: sources
            # to U (the mid node), drains to L (det, bias, rep)
            set yt [expr {$k % 2 ? $yL : $yU}]
            vwire metal1 $xs [expr {$yr - 0.6}] $yt 0.23
            via1_pad $xs $yt
        }
    }
    # gate bar joining every gate pad of the row, out to the vbp spine
    rect metal1 -58.65 [expr {$yr + 0.525}] 56.2 [expr {$yr + 0.755}]
    if {$half == 1} {
        hwire metal2 -57.2 57.2 $yU 0.3
        via2_pad -57.0 $yU; via2_pad 57.0 $yU
    } else {
        foreach {a b} $seg { hwire metal2 $a $b $yU 0.3 }
    }
    foreach {a b} $seg { hwire metal2 $a $b $yL 0.3 }
}
vwire metal1 -58.5 [u 40.4] [u 50.4] 0.3

# mid node bf: P1.L, P2.L, P3.U, P4.U in the centre
foreach x {-10.0 10.0} {
    vwire metal3 $x [u 38.75] [u 47.75] 0.4
    foreach y {47.75 44.55 41.95 38.75} { via2_pad $x [u $y] }
}
# mid nodes sd and sr: rows P1 and P3 on an outer m3 track each side, P2 and
# P4 on an inner one. sd joins the outer left to the inner right in m4, and
# sr the mirror image, one track higher.
foreach side {-1 1} {
    set xo [expr {$side * 51.4}]; set xi [expr {$side * 47.0}]
    vwire metal3 $xo [u 41.95] [u 47.75] 0.4
    foreach y {47.75 41.95} { via2_pad $xo [u $y] }
    vwire metal3 $xi [u 38.75] [u 44.55] 0.4
    foreach y {44.55 38.75} { via2_pad $xi [u $y] }
}
hwire metal4 -51.4 47.0 [u 42.9] 0.3
via3_pad -51.4 [u 42.9]; via3_pad 47.0 [u 42.9]
hwire metal4 -47.0 51.4 [u 43.9] 0.3
via3_pad -47.0 [u 43.9]; via3_pad 51.4 [u 43.9]

# outputs: bias from the centre of P3.L and P4.L, det and rep from P3.L
# straight onto their trunks, and from P4.L on the far side across in m4
foreach y {41.35 38.15} { via2_pad 0.0 [u $y] }
via2_pad -23.0 [u 41.35]; via2_pad 23.0 [u 41.35]
vwire metal3 -23.0 $y_ddet [u 41.35] 0.4
vwire metal3 23.0 $y_drep [u 41.35] 0.4
via2_pad 27.0 [u 38.15]; vwire metal3 27.0 [u 38.15] [u 39.5] 0.4; via3_pad 27.0 [u 39.5]
hwire metal4 -23.0 27.0 [u 39.5] 0.3; via3_pad -23.0 [u 39.5]
via2_pad -27.0 [u 38.15]; vwire metal3 -27.0 [u 38.15] [u 40.5] 0.4; via3_pad -27.0 [u 40.5]
hwire metal4 -27.0 23.0 [u 40.5] 0.3; via3_pad 23.0 [u 40.5]
# vdd trunks at both edges
vwire metal3 -57.0 $y_dvdd [u 52.2] 0.4
vwire metal3 57.0 $y_dvdd [u 52.2] 0.4

# ------------------------------------------------------------------------------
# N-well over every pfet, and its taps
# ------------------------------------------------------------------------------
rect nwell -59.0 [u 15.9] 59.0 [u 53.2]
ptap -56.6 [u 51.95] 56.6 [u 52.45] nsd nsc
# a second tap over the diode row keeps its p+ diffusion within 15 um of one (LU.3)
ptap -17.0 [u 29.0] 17.0 [u 29.5] nsd nsc
foreach s {-1 1} {
    vwire metal1 [expr {$s * 16.5}] [u 24.5] [u 29.25] 0.3
    via1_pad [expr {$s * 16.5}] [u 24.5]
}
foreach s {-1 1} {
    via1_pad [expr {$s * 56.3}] [u 52.2]
    hwire metal2 [expr {$s * 56.3}] [expr {$s * 57.0}] [u 52.2] 0.32
    via2_pad [expr {$s * 57.0}] [u 52.2]
}

# ------------------------------------------------------------------------------
# Search switches XMXD and XMXR above the n-well taps
# ------------------------------------------------------------------------------
# The outer strip takes det (rep) from its trunk, the inner one goes to the
# bottom plate of its own side's capacitor group overhead.
set yx [u 55.0]
foreach side {-1 1} name {XMXD XMXR} {
    place $name $c_switch [expr {$side * 22.78}] $yx
    set xo [expr {$side * 23.0}]; set xi [expr {$side * 22.56}]; set xp [expr {$side * 21.0}]
    via1_pad $xo [expr {$yx - 0.7}]
    via1_pad $xi [expr {$yx + 0.35}]
    vwire metal3 $xo [u 41.35] [u 50.0] 0.4
    via2_pad $xo [u 50.0]
    vwire metal2 $xo [u 50.0] [expr {$yx - 0.7}] 0.3
    hwire metal2 $xi $xp [expr {$yx + 0.35}] 0.3
    vwire metal2 $xp [u 51.4] [expr {$yx + 0.35}] 0.3
    via2_pad $xp [u 51.4]
    rect nwell [expr {min($side * 20.4, $side * 25.0)}] [u 53.0] [expr {max($side * 20.4, $side * 25.0)}] [expr {$yx + 1.8}]
}
rect metal1 -22.925 [expr {$yx + 0.775}] 22.925 [expr {$yx + 1.005}]

# ------------------------------------------------------------------------------
# Search capacitors XCXB and XCXA: two units of 22 x 22 each, mirror images
# ------------------------------------------------------------------------------
# XCXB on the left has its bottom plates on cxd, XCXA on the right on cxr. The
# top plates of each pair join along a bar above the row, which crosses the
# axis onto a tongue of the other pair's bottom plate. The two bars sit at
# different heights so that neither meets the other's risers.
set cxx {14.0 39.0}
set cy  79.2
set ybar(-1) 92.5; set ybar(1) 91.3
foreach side {-1 1} name {XCXB XCXA} {
    set n 0
    set yt [expr {$ybar($side) + 0.3}]
    foreach cx $cxx {
        if {$side < 0} { place ${name}$n $c_cx [expr {-$cx}] $cy h } else { place ${name}$n $c_cx $cx $cy }
        incr n
        set x [expr {$side * $cx}]
        rect metal4 [expr {$x - 5.0}] 89.5 [expr {$x + 5.0}] $yt
    }
    rect metal3 [expr {min($side * 2.07, $side * 50.93)}] [u 51.0] [expr {max($side * 2.07, $side * 50.93)}] 90.4
    set xv [expr {-$side * 3.0}]
    hwire metal4 [expr {$side * 44.0}] [expr {$xv - $side * 0.22}] $ybar($side) 0.6
    via3_pad $xv $ybar($side)
    # tongue of the other side's bottom plate under the via
    rect metal3 [expr {min($xv * 4.0 / 3.0, -$side * 2.07)}] 90.4 [expr {max($xv * 4.0 / 3.0, -$side * 2.07)}] $yt
}

# ------------------------------------------------------------------------------
# Port and probe labels, on metal in the top cell
# ------------------------------------------------------------------------------
proc lab {name layer x y} {
    set_box $x $y $x $y
    label $name c $layer
}
lab vdd      metal3 -57.0 [u 35.0]
lab vss      metal1 0.0 [u 12.45]
lab vbp      metal1 -58.5 [u 45.0]
lab rf_in    metal4 -38.0 -35.9
lab det      metal3 -23.0 [u 34.0]
lab rep      metal3 23.0 [u 34.0]
lab gd       metal3 -14.6 -15.0
lab gr       metal3 14.6 -15.0
lab cal_done metal1 0.0 [expr {$yx + 0.89}]
lab shunt    metal2 [expr {$xsh + 4.5}] $ysh
lab cxd      metal3 -26.0 [u 51.5]
lab cxr      metal3 26.0 [u 51.5]

# ------------------------------------------------------------------------------
# DRC summary and output
# ------------------------------------------------------------------------------
select top cell
drc on
drc check
drc catchup
set errs [drc listall why]
puts "DRC_COUNT [drc list count total]"
foreach {why boxes} $errs { puts "DRC: $why ([llength $boxes])  [lrange $boxes 0 2]" }
drc off
writeall force
gds write howl_det.gds
quit -noprompt
