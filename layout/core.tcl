# DEVICE SIZES
# The OTA sizes follow spice/ota.sp; a resize is a change here.
set pair_w 20                 ;# per device, um
set pair_l 2
set pair_nf 1                 ;# fingers of each of the two units per device
set pair_well vnw             ;# tie net of the pair's n-well: vnw or tail
set mirror_w 4                ;# per unit
set mirror_l 1
set mirror_units 4            ;# per device
set tail_w 4                  ;# per finger
set tail_l 2
set tail_fingers 5
set decap_w 4
set decap_l 4
set tailcap_w 7
set tailcap_l 9
set switch_w 0.42
set swing_w 1
set unit_side 2.1

set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out_dir

drc off
units microns

# DRAWING HELPERS
# The kit's well and tap procedures read the box in internal units.
proc kit {procname} {
    units internal
    $procname
    units microns
}

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width/2.}] [expr {$y - $height/2.}] \
        [expr {$x + $width/2.}] [expr {$y + $height/2.}]
}

proc hwire {layer y x1 x2 {width 0.2}} {
    rect $layer [expr {min($x1,$x2) - $width/2.}] [expr {$y - $width/2.}] \
        [expr {max($x1,$x2) + $width/2.}] [expr {$y + $width/2.}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    rect $layer [expr {$x - $width/2.}] [expr {min($y1,$y2) - $width/2.}] \
        [expr {$x + $width/2.}] [expr {max($y1,$y2) + $width/2.}]
}

proc via1 {x y} {
    pad m1 $x $y 0.26 0.32
    pad m2 $x $y 0.26 0.32
    pad via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    pad m2 $x $y 0.38 0.38
    pad m3 $x $y 0.34 0.34
    pad via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    pad m3 $x $y 0.38 0.38
    pad m4 $x $y 0.34 0.34
    pad via3 $x $y 0.32 0.32
}

proc mcon {x y} {
    pad li $x $y 0.17 0.33
    pad m1 $x $y 0.29 0.35
    pad viali $x $y 0.17 0.17
}

proc tap {kind x y1 y2} {
    # vertical tap strip: psc for a p-well or substrate, nsc for an n-well
    box values [um [expr {$x - 0.085}]] [um $y1] [um [expr {$x + 0.085}]] [um $y2]
    if {$kind eq "p"} {
        kit sky130::subconn_draw
    } else {
        paint nsc
        box grow n 0.08um
        box grow s 0.08um
        paint li
        box grow n 0.04um
        box grow s 0.04um
        paint nsd
    }
    mcon $x [expr {($y1 + $y2)/2.}]
}

proc label_port {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

proc label_net {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# DEVICE PLACEMENT
# Each generated cell is made once and placed by its origin, which the generator puts at
# the centre of the device when gate contacts are drawn on both ends.
array set made {}
proc makecell {type args} {
    global made
    set key [list $type {*}$args]
    if {[info exists made($key)]} { return $made($key) }
    set before [cellname list allcells]
    box values -200um -200um -200um -200um
    magic::gencell sky130::$type scratch {*}$args
    select cell scratch
    delete
    foreach name [cellname list allcells] {
        if {[lsearch -exact $before $name] < 0 && [string match ${type}_* $name]} { set made($key) $name }
    }
    return $made($key)
}

proc place {cell name x y {orient 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient child 0 0
    identify $name
}

# Terminal positions of a generated MOS, relative to its centre
array set gate_offset {nfet 0.275 pfet 0.32}
proc mos {name type w l nf x y} {
    global mosinfo gate_offset
    set cell [makecell $type w $w l $l nf $nf guard 0 topc 1 botc 1]
    place $cell $name $x $y
    set kind [expr {[string match *nfet* $type] ? "nfet" : "pfet"}]
    # widen the unused bottom gate contacts to the metal1 minimum area
    set pitch [expr {$l + 0.29}]
    set half [expr {max($l/2. - 0.02, 0.2)}]
    set py [expr {$y - $w/2. - $gate_offset($kind)}]
    for {set i 0} {$i < $nf} {incr i} {
        set fx [expr {$x + ($i + 0.5 - $nf/2.) * $pitch}]
        rect m1 [expr {$fx - $half}] [expr {$py - 0.115}] [expr {$fx + $half}] [expr {$py + 0.115}]
    }
    set kind [expr {[string match *nfet* $type] ? "nfet" : "pfet"}]
    set mosinfo($name) [list $x $y $w $l $nf $gate_offset($kind)]
}

proc strip_x {name k} {
    global mosinfo
    lassign $mosinfo($name) x y w l nf
    return [expr {$x + ($k - $nf/2.) * ($l + 0.29)}]
}

# S/D strip k: a via to metal2 near the bottom of the strip, then metal2 down to a track
proc sd {name k track_y} {
    global mosinfo
    lassign $mosinfo($name) x y w l nf
    set sx [strip_x $name $k]
    set vy [expr {$y - $w/2. + 0.16}]
    via1 $sx $vy
    vwire m2 $sx $vy $track_y
    via1 $sx $track_y
}

# the top poly contacts joined in metal1
proc gate_bar {name} {
    global mosinfo
    lassign $mosinfo($name) x y w l nf g
    set py [expr {$y + $w/2. + $g}]
    set half [expr {max($l/2. - 0.02, 0.145)}]
    set first [expr {[strip_x $name 0] + ($l + 0.29)/2.}]
    set last [expr {[strip_x $name $nf] - ($l + 0.29)/2.}]
    rect m1 [expr {$first - $half}] [expr {$py - 0.115}] [expr {$last + $half}] [expr {$py + 0.115}]
    return $py
}

# gate: the top contact bar, a via, then metal2 up to a track
proc gate {name track_y {at ""}} {
    global mosinfo
    lassign $mosinfo($name) x y w l nf g
    set py [gate_bar $name]
    if {$at eq ""} { set at $x }
    set vy [expr {$py + 0.045}]
    via1 $at $vy
    vwire m2 $at $vy $track_y
    via1 $at $track_y
}

proc track {y x1 x2} { hwire m1 $y $x1 $x2 }

proc link {x y1 y2} {
    via1 $x $y1
    vwire m2 $x $y1 $y2
    via1 $x $y2
}

# ======================================================================
# COUNTER CELL
# ======================================================================
cellname create counter_cell
load counter_cell

# CAPACITOR ARRAY
# Column and row pitches of the unit cells (capm centres). The packet cells take columns 4
# and 5 of rows 4 and 5: the fine cell at the lower left on its own plate (sw) and the three
# coarse cells on a second plate (swc). A capm must keep 1.34 um from any metal3 that is not
# its own plate, which sets the pitches around and between the two packet plates. The wide
# row gap below them holds the int, pkt and pktc landings right over the guarded well.
set col_pitch {3.06 3.06 3.06 4.30 3.64 4.30 3.06 3.06 3.06 3.06 3.06}
set row_pitch {2.94 2.94 2.94 5.2 3.64 3.64 2.94 2.94 2.94 2.94 2.94}
set col_x {0.75}
foreach p $col_pitch { lappend col_x [expr {[lindex $col_x end] + $p}] }
set row_y {3.0}
foreach p $row_pitch { lappend row_y [expr {[lindex $row_y end] + $p}] }

# The generator puts the bottom-plate contact on the east side; end_spacing is pulled in
# from its default so that twelve columns fit in the core.
set unit [makecell sky130_fd_pr__cap_mim_m3_1 w $unit_side l $unit_side end_spacing 0.4]
set unit_offset 0.33           ;# capm centre to cell origin, contact side away

for {set row 0} {$row < 12} {incr row} {
    for {set col 0} {$col < 12} {incr col} {
        set xc [lindex $col_x $col]
        set yc [lindex $row_y $row]
        if {$col == 4} {
            place $unit c${col}_${row} [expr {$xc - $unit_offset}] $yc h
        } else {
            place $unit c${col}_${row} [expr {$xc + $unit_offset}] $yc
        }
    }
}

set x0 [lindex $col_x 0]
set x3 [lindex $col_x 3]
set x4 [lindex $col_x 4]
set x5 [lindex $col_x 5]
set x6 [lindex $col_x 6]
set y0 [lindex $row_y 0]
set y1 [lindex $row_y 1]
set y3 [lindex $row_y 3]
set y4 [lindex $row_y 4]
set y5 [lindex $row_y 5]
set y6 [lindex $row_y 6]
set y11 [lindex $row_y 11]
set right_edge [expr {[lindex $col_x 11] + 1.91}]

# Cint bottom plate: one metal3 sheet on vss, open around the packet cells
rect m3 [expr {$x0 - 1.25}] [expr {$y0 - 1.25}] $right_edge [expr {$y11 + 1.25}]
box values [um [expr {$x3 + 1.91}]] [um [expr {$y3 + 1.25}]] [um [expr {$x6 - 1.25}]] [um [expr {$y6 - 1.25}]]
erase m3

# Coarse bottom plate on swc: the three cells joined across their gaps
# Each fill stops 0.45 um from the centre line of its gap, where the metal4 join of the coarse
# top plates crosses. The fill edge trims the joins' coupling to swc, which sets the packet
# ratio (4.04 over full fills in an earlier drawing).
rect m3 [expr {$x5 + 0.45}] [expr {$y4 + 1.25}] [expr {$x5 + 1.91}] [expr {$y5 - 1.25}]
rect m3 [expr {$x4 + 1.25}] [expr {$y5 + 0.45}] [expr {$x5 - 1.25}] [expr {$y5 + 1.25}]

# Cint top plates: a metal4 strip on every column, joined by a bus below and above the array
set bus_low [expr {$y0 - 1.75}]
set bus_high [expr {$y11 + 1.75}]
for {set col 0} {$col < 12} {incr col} {
    set xc [lindex $col_x $col]
    if {$col in {4 5}} {
        vwire m4 $xc $bus_low $y3 1.0
        vwire m4 $xc $y6 $bus_high 1.0
    } else {
        vwire m4 $xc $bus_low $bus_high 1.0
    }
}
hwire m4 $bus_low [lindex $col_x 0] [lindex $col_x 11] 0.45
hwire m4 $bus_high [lindex $col_x 0] [lindex $col_x 11] 0.45

# Coarse top plates joined into pktc
hwire m4 $y5 $x4 $x5 0.4
vwire m4 $x5 $y4 $y5 0.4

# ROW A: switches in the deep n-well, under the landings
# The transfer and injection switches are the two fingers of one device and share its pkt
# strip, which keeps pkt to two diffusions. Strips are given their nets so that int, pkt and
# pktc rise straight from a strip to their landings.
set ya 15.5
set xm $x4                       ;# shared pkt strip, under the fine top plate
set landing_y [expr {$y3 + 2.6}]
mos xrsto sky130_fd_pr__nfet_01v8 $switch_w 0.15 1 [expr {$xm - 6.05}] $ya
mos xtie sky130_fd_pr__nfet_01v8 $switch_w 0.15 1 [expr {$xm - 2.95}] $ya
mos xrsti sky130_fd_pr__nfet_01v8 $switch_w 0.15 1 [expr {$xm - 1.55}] $ya
mos xrange sky130_fd_pr__nfet_01v8 $switch_w 0.15 1 [expr {$xm + 1.3}] $ya
mos xtiec sky130_fd_pr__nfet_01v8 $switch_w 0.15 1 [expr {$xm + 2.7}] $ya
set vrst_tap_x [expr {$xm - 6.95}]
set guard_tap_x [expr {$xm - 3.75}]

# two-finger device: finger 0 (xfer) has its gate contact below, finger 1 (hold) above
set pair [makecell sky130_fd_pr__nfet_01v8 w $switch_w l 0.15 nf 2 guard 0 topc 1 botc 1]
place $pair xpair $xm $ya
set pair_pitch 0.48
set pair_int_x [expr {$xm - $pair_pitch}]
set pair_guard_x [expr {$xm + $pair_pitch}]
set xfer_pad_y [expr {$ya - $switch_w/2. - 0.275}]
set hold_pad_y [expr {$ya + $switch_w/2. + 0.275}]
rect m1 [expr {$xm - 0.44}] [expr {$xfer_pad_y - 0.115}] [expr {$xm - 0.04}] [expr {$xfer_pad_y + 0.115}]
rect m1 [expr {$xm + 0.04}] [expr {$hold_pad_y - 0.115}] [expr {$xm + 0.44}] [expr {$hold_pad_y + 0.115}]

# deep n-well with the vrst p-well on the left and the guarded p-well on the right
box values [um [expr {$xm - 8.45}]] 12.8um [um [expr {$xm + 4.45}]] 17.6um
kit sky130::deep_nwell_draw
rect nwell [expr {$xm - 5.3}] 12.4 [expr {$xm - 4.3}] 18.0
set vnw_x [expr {$xm - 8.48}]
mcon $vnw_x $ya
tap p $vrst_tap_x [expr {$ya - 0.5}] [expr {$ya + 0.5}]
tap p $guard_tap_x [expr {$ya - 0.5}] [expr {$ya + 0.5}]

set t_vrst 11.9
set t_mid 12.4
set t_guard 12.9
set t_int 13.4
set t_gate 16.5
set t_range 17.0
set t_clear 17.0
set clear_x [expr {$xm - 8.2}]
set clearn_x [expr {$xm - 4.93}]
set xfer_x [expr {$xm - 0.95}]
set hold_x [expr {$xm + 0.3}]
set sw_x [expr {$xm + 3.5}]
set range_x [expr {$xm + 4.0}]
set rangen_x [expr {$xm + 4.4}]
set swc_x [expr {$x5 + 1.3}]

track $t_vrst $vrst_tap_x [strip_x xrsto 0]
track $t_mid [strip_x xrsto 1] [strip_x xrsti 0]
track $t_guard $guard_tap_x [strip_x xtiec 1]
track $t_int [strip_x xrsti 1] $pair_int_x
track $t_gate $clearn_x [lindex $mosinfo(xtie) 0]
track $t_gate $xfer_x $xfer_x
track $t_gate $hold_x $hold_x
track $t_gate [lindex $mosinfo(xtiec) 0] $rangen_x
track $t_range [lindex $mosinfo(xrange) 0] $range_x
track $t_clear $clear_x [lindex $mosinfo(xrsti) 0]

sd xrsto 0 $t_vrst
sd xrsto 1 $t_mid
gate xrsto $t_clear
sd xtie 0 $t_guard
sd xtie 1 $t_mid
gate xtie $t_gate
sd xrsti 0 $t_mid
sd xrsti 1 $t_int
gate xrsti $t_clear
gate xrange $t_range
sd xtiec 1 $t_guard
gate xtiec $t_gate
link $vrst_tap_x $ya $t_vrst
link $guard_tap_x $ya $t_guard

# the pair: strips down to their tracks, xfer out below finger 0, hold up from finger 1
set strip_via_y [expr {$ya - $switch_w/2. + 0.16}]
link $pair_int_x $strip_via_y $t_int
link $pair_guard_x $strip_via_y $t_guard
hwire m1 $xfer_pad_y $xfer_x [expr {$xm - 0.24}] 0.23
link $xfer_x $xfer_pad_y $t_gate
link $hold_x [expr {$hold_pad_y + 0.045}] $t_gate

# LANDINGS
# Metal3 islands in the row gap, 1.34 um from every capm, each on the riser of its strip.
# int and pkt stack via3 on via2 to keep the island small.
proc stacked_landing {x y} {
    rect m3 [expr {$x - 0.33}] [expr {$y - 0.2}] [expr {$x + 0.33}] [expr {$y + 0.2}]
    via2 $x $y
    via3 $x $y
}
# pkt joins the shared strip and the range switch on its island and rises into the fine cell
set pkt_range_x [strip_x xrange 0]
stacked_landing $xm $landing_y
rect m3 $xm [expr {$landing_y - 0.2}] [expr {$pkt_range_x + 0.19}] [expr {$landing_y + 0.2}]
foreach x [list $xm $pkt_range_x] {
    via1 $x $strip_via_y
    vwire m2 $x $strip_via_y $landing_y
}
via2 $pkt_range_x $landing_y
vwire m4 $xm $landing_y [expr {$y4 - 0.5}] 0.34

# pktc joins its two strips in metal1 between the devices and rises under the first coarse cell
set pktc_via3_x [expr {$x5 - 0.62}]
set pktc_range_x [strip_x xrange 1]
set pktc_tie_x [strip_x xtiec 0]
hwire m1 $ya $pktc_range_x $pktc_tie_x 0.23
rect m3 [expr {$pktc_tie_x - 0.19}] [expr {$landing_y - 0.2}] [expr {$pktc_via3_x + 0.19}] [expr {$landing_y + 0.2}]
via1 $pktc_tie_x $strip_via_y
vwire m2 $pktc_tie_x $strip_via_y $landing_y
via2 $pktc_tie_x $landing_y
via3 $pktc_via3_x $landing_y
vwire m4 $pktc_via3_x $landing_y [expr {$y4 - 0.5}] 0.34

# int rises from its strip in xrsti to the top plate strip of column 3
set int_x [strip_x xrsti 1]
stacked_landing $int_x $landing_y
hwire m4 $landing_y $x3 $int_x 0.34

# SWING DROPS
# sw leaves the fine plate on its contact side and runs above row A to the right-hand risers,
# swc leaves the coarse plate beside the first coarse cell.
set sw_drop_x [expr {$x4 - 1.3}]
set sw_drop_y [expr {$y4 + 0.58}]
via2 $sw_drop_x $sw_drop_y
hwire m2 $sw_drop_y $sw_drop_x $sw_x
set swc_drop_y [expr {$y4 - 0.6}]
via2 $swc_x $swc_drop_y

# ROW B: swing switches and the two inverters, in the substrate
set yb 5.1
mos xswl sky130_fd_pr__nfet_01v8 $swing_w 0.15 1 3.5 $yb
mos xswh sky130_fd_pr__nfet_01v8 $swing_w 0.15 1 5.0 $yb
mos xswcj sky130_fd_pr__nfet_01v8 $swing_w 0.15 1 6.5 $yb
mos xswcl sky130_fd_pr__nfet_01v8 $switch_w 0.15 1 8.6 $yb
mos xcln sky130_fd_pr__nfet_01v8 $switch_w 0.15 1 10.0 $yb
mos xrngn sky130_fd_pr__nfet_01v8 $switch_w 0.15 1 11.4 $yb
mos xclp sky130_fd_pr__pfet_01v8 $switch_w 0.15 1 13.9 $yb
mos xrngp sky130_fd_pr__pfet_01v8 $switch_w 0.15 1 15.3 $yb
tap p 2.5 [expr {$yb - 0.5}] [expr {$yb + 0.5}]
rect nwell 13.0 [expr {$yb - 1.1}] 17.1 [expr {$yb + 1.2}]
tap n 16.3 [expr {$yb - 0.5}] [expr {$yb + 0.5}]

set t_vdd 0.4
set t_vrefh 0.9
set t_vrefl 1.4
set t_sw 1.9
set t_clearn_b 2.4
set t_rangen_b 2.9
set t_swc 3.4
set t_vss 3.9
set t_swing 6.4
set t_clear_b 6.9
set t_range_b 7.4
set t_rangen_g 7.9
set vss_drop_x $x0
set vss_drop_y [expr {($y0 + $y1)/2.}]

track $t_vdd [strip_x xclp 0] 16.3
track $t_vrefh [strip_x xswh 0] [strip_x xswh 0]
track $t_vrefl [strip_x xswl 0] [strip_x xswcl 1]
track $t_clearn_b $clearn_x [strip_x xclp 1]
track $t_rangen_b [strip_x xrngn 1] $rangen_x
track $t_sw [strip_x xswl 1] $sw_x
track $t_swc [strip_x xswcj 1] $swc_x
track $t_vss $vss_drop_x [strip_x xrngn 0]
track $t_swing 3.5 3.5
track $t_swing 5.0 5.0
track $t_clear_b $clear_x [lindex $mosinfo(xclp) 0]
track $t_range_b [lindex $mosinfo(xswcj) 0] $range_x
track $t_rangen_g [lindex $mosinfo(xswcl) 0] $rangen_x

sd xswl 0 $t_vrefl
sd xswl 1 $t_sw
gate xswl $t_swing
sd xswh 0 $t_vrefh
sd xswh 1 $t_sw
gate xswh $t_swing
sd xswcj 0 $t_sw
sd xswcj 1 $t_swc
gate xswcj $t_range_b
sd xswcl 0 $t_swc
sd xswcl 1 $t_vrefl
gate xswcl $t_rangen_g
sd xcln 0 $t_vss
sd xcln 1 $t_clearn_b
gate xcln $t_clear_b
sd xrngn 0 $t_vss
sd xrngn 1 $t_rangen_b
gate xrngn $t_range_b
sd xclp 0 $t_vdd
sd xclp 1 $t_clearn_b
gate xclp $t_clear_b
sd xrngp 0 $t_vdd
sd xrngp 1 $t_rangen_b
gate xrngp $t_range_b
link 2.5 $yb $t_vss
link 16.3 $yb $t_vdd

# CROSS CONNECTIONS
link $clear_x $t_clear_b $t_clear
link $clearn_x $t_clearn_b $t_gate
link $range_x $t_range_b $t_range
link $rangen_x $t_rangen_b $t_rangen_g
link $rangen_x $t_rangen_g $t_gate
vwire m2 $vss_drop_x $vss_drop_y $t_vss
via2 $vss_drop_x $vss_drop_y
via1 $vss_drop_x $t_vss
vwire m2 $sw_x $sw_drop_y $t_sw
via1 $sw_x $t_sw
vwire m2 $swc_x $swc_drop_y $t_swc
via1 $swc_x $t_swc

# PORTS
label_port hold m1 $hold_x $t_gate
label_port xfer m1 $xfer_x $t_gate
label_port swh m1 5.0 $t_swing
label_port swl m1 3.5 $t_swing
label_port clear m1 [expr {$clear_x + 0.4}] $t_clear
label_port range m1 [expr {$range_x - 0.4}] $t_range
label_port vrst m1 [expr {$vrst_tap_x + 0.3}] $t_vrst
label_port vrefl m1 [strip_x xswl 0] $t_vrefl
label_port vrefh m1 [strip_x xswh 0] $t_vrefh
label_port int m1 [expr {$int_x + 0.4}] $t_int
label_port guard m1 [expr {$guard_tap_x + 0.3}] $t_guard
label_port vnw m1 $vnw_x $ya
label_port vdd m1 14.5 $t_vdd
label_port vss m1 1.6 $t_vss
label_net pkt m3 [expr {$xm + 0.6}] $landing_y
label_net pktc m3 [expr {$pktc_tie_x + 0.3}] $landing_y
label_net sw m1 12.0 $t_sw
label_net swc m1 12.0 $t_swc

select top cell
gds write $out_dir/counter_cell.gds


# ======================================================================
# OTA
# ======================================================================
cellname create ota
load ota

# The counter cell's right edge less the OTA's x in the core
set room_right 14.38

proc row_bottom {w g} { return [expr {$w/2. + $g + 0.115}] }
proc row_top {w g} { return [expr {$w/2. + $g + 0.205}] }

# a via on the bottom gate contact, which mos widens
proc bottom_gate {name {at ""}} {
    global mosinfo
    lassign $mosinfo($name) x y w l nf g
    set py [expr {$y - $w/2. - $g}]
    if {$at eq ""} { set at $x }
    via1 $at $py
    return $py
}

# MIRROR: one row of shared-diffusion fingers, each a unit of its own
# Drains sit on the even strips and alternate diode, out, diode, so the fingers run
# d o o d d o o d. The strips between them are vss.
set mirror_nf [expr {2*$mirror_units}]
if {$mirror_units % 2} { error "ota: the mirror order needs an even number of units a side" }
set ym [expr {1.7 + [row_bottom $mirror_w 0.275]}]
set t_vss 0.4
set t_diode_m 0.9
set t_out_m 1.4
set t_mirror_gate [expr {$ym + [row_top $mirror_w 0.275] + 0.3}]
set t_out_jog [expr {$t_mirror_gate + 0.5}]
set xm [expr {0.31 + $mirror_nf*($mirror_l + 0.29)/2.}]
mos xm sky130_fd_pr__nfet_01v8 $mirror_w $mirror_l $mirror_nf $xm $ym
set m_diode [expr {[strip_x xm $mirror_nf] + 0.45}]
set m_out [expr {$m_diode + 0.45}]
set sub_tap_x [expr {$m_out + 0.6}]

for {set k 0} {$k <= $mirror_nf} {incr k} {
    if {$k % 2} {
        sd xm $k $t_vss
    } elseif {$k % 4} {
        sd xm $k $t_out_m
    } else {
        sd xm $k $t_diode_m
    }
}
tap p $sub_tap_x [expr {$ym - 1.0}] [expr {$ym + 1.0}]
link $sub_tap_x $ym $t_vss
track $t_vss [strip_x xm 1] $sub_tap_x
track $t_diode_m [strip_x xm 0] $m_diode
track $t_out_m [strip_x xm 2] $m_out
link $m_diode $t_diode_m $t_mirror_gate
link $m_out $t_out_m $t_out_jog

# pair verticals: two on the left, three on the right of the pair, where the diode riser
# lands on the mirror's gate riser
set pair_unit [expr {$pair_w/(2.*$pair_nf)}]
set pair_span [expr {$pair_nf*($pair_l + 0.29)}]
set v_inp 0.5
set v_tail 0.95
set xa [expr {$v_tail + 0.45 + $pair_span/2.}]
set xb [expr {$xa + $pair_span + 1.0}]
set v_diode [expr {$xb + $pair_span/2. + 0.45}]
set v_out [expr {$v_diode + 0.45}]
set v_inn [expr {$v_out + 0.45}]
set well_right [expr {$v_inn + 0.4}]
set v_vss [strip_x xm [expr {$mirror_nf - 1}]]
if {$v_vss < $v_inn + 0.6} { error "ota: the vss riser runs into the pair verticals" }
gate xm $t_mirror_gate $v_diode
track $t_mirror_gate $v_diode $m_diode
track $t_out_jog $v_out $m_out

# INPUT PAIR: two units a device, cross-coupled
set well_bottom [expr {$t_mirror_gate + 0.6}]
set t_tail_1 [expr {$well_bottom + 0.7}]
set t_diode_1 [expr {$t_tail_1 + 0.5}]
set t_out_1 [expr {$t_diode_1 + 0.5}]
set y1 [expr {$t_out_1 + 0.3 + [row_bottom $pair_unit 0.32]}]
set t_inp_1 [expr {$y1 + [row_top $pair_unit 0.32] + 0.3}]
set t_inn_1 [expr {$t_inp_1 + 0.5}]
set t_tail_2 [expr {$t_inn_1 + 0.5}]
set t_diode_2 [expr {$t_tail_2 + 0.5}]
set t_out_2 [expr {$t_diode_2 + 0.5}]
set y2 [expr {$t_out_2 + 0.3 + [row_bottom $pair_unit 0.32]}]
set t_inp_2 [expr {$y2 + [row_top $pair_unit 0.32] + 0.3}]
set t_inn_2 [expr {$t_inp_2 + 0.5}]
set well_top [expr {$t_inn_2 + 0.4}]

mos xinp1 sky130_fd_pr__pfet_01v8_lvt $pair_unit $pair_l $pair_nf $xa $y1
mos xinn1 sky130_fd_pr__pfet_01v8_lvt $pair_unit $pair_l $pair_nf $xb $y1
mos xinn2 sky130_fd_pr__pfet_01v8_lvt $pair_unit $pair_l $pair_nf $xa $y2
mos xinp2 sky130_fd_pr__pfet_01v8_lvt $pair_unit $pair_l $pair_nf $xb $y2

box values [um 0.2] [um $well_bottom] [um $well_right] [um $well_top]
kit sky130::nwell_draw

proc pair_unit_wiring {name t_tail t_drain t_gate} {
    global pair_nf
    for {set k 0} {$k <= $pair_nf} {incr k} {
        sd $name $k [expr {$k % 2 ? $t_drain : $t_tail}]
    }
    gate $name $t_gate
}
pair_unit_wiring xinp1 $t_tail_1 $t_diode_1 $t_inp_1
pair_unit_wiring xinn1 $t_tail_1 $t_out_1 $t_inn_1
pair_unit_wiring xinn2 $t_tail_2 $t_out_2 $t_inn_2
pair_unit_wiring xinp2 $t_tail_2 $t_diode_2 $t_inp_2

set xb_last [strip_x xinn1 $pair_nf]
track $t_diode_1 $xa $v_diode
track $t_out_1 $xb $v_out
track $t_inp_1 $v_inp $xa
track $t_inn_1 $xb $v_inn
track $t_tail_2 $v_tail $xb_last
track $t_diode_2 $xb $v_diode
track $t_out_2 $xa $v_out
track $t_inp_2 $v_inp $xb
track $t_inn_2 $xa $v_inn

# pair well tie
set well_tap_y [expr {$y1 - 1.0}]
mcon 0.2 $well_tap_y
if {$pair_well eq "tail"} {
    hwire m1 $well_tap_y 0.2 $v_tail
    via1 $v_tail $well_tap_y
}

# TAIL FINGERS: one column in an n-well on vdd, right of the pair
# Each finger keeps its own tail strip (left) and vdd strip (right), joined in metal2 along
# the column, with the gates joined by a third metal2 line over the centres.
set tail_span [expr {$tail_l + 0.29}]
set tail_well_left [expr {$well_right + 0.265 + 1.27 + 0.05}]
set x_column [expr {$tail_well_left + 0.18 + 0.145 + 0.05 + $tail_span/2.}]
set x_tail [expr {$x_column - $tail_span/2.}]
set x_vdd [expr {$x_column + $tail_span/2.}]
set n_tap_x [expr {$x_vdd + 0.7}]
set finger_pitch [expr {[row_bottom $tail_w 0.32] + [row_top $tail_w 0.32] + 0.5}]
set y_finger [expr {$t_tail_1 + 0.3 + [row_bottom $tail_w 0.32]}]
set y_first $y_finger
for {set i 1} {$i <= $tail_fingers} {incr i} {
    mos xtail$i sky130_fd_pr__pfet_01v8 $tail_w $tail_l 1 $x_column $y_finger
    via1 $x_tail $y_finger
    via1 $x_vdd $y_finger
    set vbp_y [bottom_gate xtail$i]
    if {$i == 1} { set vbp_first $vbp_y }
    gate_bar xtail$i
    set y_last $y_finger
    set y_finger [expr {$y_finger + $finger_pitch}]
}

# n-taps beside every second finger keep the decap's diffusion within the latch-up distance
for {set i 2} {$i <= $tail_fingers} {incr i 2} {
    set y_tap [expr {$y_first + ($i - 1)*$finger_pitch}]
    tap n $n_tap_x [expr {$y_tap - 0.5}] [expr {$y_tap + 0.5}]
    hwire m1 $y_tap $x_vdd $n_tap_x
}

# VBP DECAP: above the column, against the room's right edge
set decap_span [expr {$decap_l + 0.29}]
set x_decap [expr {$room_right - 0.2 - 0.145 - $decap_span/2.}]
set y_decap [expr {$y_last + [row_top $tail_w 0.32] + 0.5 + [row_bottom $decap_w 0.32]}]
# the decap's well keeps the n-well spacing from the top corner of the pair's well
set y_decap [expr {max($y_decap, $well_top + 2.72 + $decap_w/2.)}]
mos xdecap sky130_fd_pr__pfet_01v8 $decap_w $decap_l 1 $x_decap $y_decap
set vbp_decap [bottom_gate xdecap $x_column]
gate_bar xdecap
via1 [strip_x xdecap 0] $y_decap
via1 [strip_x xdecap 1] $y_decap
hwire m2 $y_decap [strip_x xdecap 0] [strip_x xdecap 1] 0.26

set decap_well_left [expr {[strip_x xdecap 0] - 0.145 - 0.2}]
set decap_well_bottom [expr {$y_decap - $decap_w/2. - 0.4}]
rect nwell $tail_well_left [expr {$y_first - $tail_w/2. - 0.4}] $room_right $decap_well_bottom
rect nwell $decap_well_left $decap_well_bottom $room_right [expr {$y_decap + $decap_w/2. + 0.3}]

track $t_tail_1 $v_tail $x_tail
vwire m2 $x_tail $t_tail_1 $y_last
via1 $x_tail $t_tail_1
vwire m2 $x_vdd $y_first $y_decap
vwire m2 $x_column $vbp_first $vbp_decap

# TAIL CAPACITOR: in the substrate above the pair, left of the decap's well
# The gate is wired at its bottom contact so that tail and vss stay below the device.
set tailcap_span [expr {$tailcap_l + 0.29}]
set t_tailcap_gate [expr {$well_top + 0.8}]
set t_tailcap_vss [expr {$t_tailcap_gate + 0.5}]
set y_tailcap [expr {$t_tailcap_vss + 0.3 + [row_bottom $tailcap_w 0.275]}]
set x_tailcap [expr {$decap_well_left - 0.4 - 0.145 - $tailcap_span/2.}]
mos xtailcap sky130_fd_pr__nfet_01v8 $tailcap_w $tailcap_l 1 $x_tailcap $y_tailcap
set p_tap_x [expr {[strip_x xtailcap 0] - 0.7}]
sd xtailcap 0 $t_tailcap_vss
sd xtailcap 1 $t_tailcap_vss
set tailcap_gate_y [bottom_gate xtailcap]
vwire m2 $x_tailcap $tailcap_gate_y $t_tailcap_gate
via1 $x_tailcap $t_tailcap_gate
gate_bar xtailcap
tap p $p_tap_x [expr {$y_tailcap - 1.0}] [expr {$y_tailcap + 1.0}]
vwire m1 $p_tap_x $t_tailcap_vss $y_tailcap
track $t_tailcap_gate $v_tail $x_tailcap
track $t_tailcap_vss $p_tap_x $v_vss

# VERTICALS
link $v_inp $t_inp_1 $t_inp_2
link $v_tail $t_tail_1 $t_tail_2
link $v_tail $t_tail_2 $t_tailcap_gate
link $v_diode $t_mirror_gate $t_diode_1
link $v_diode $t_diode_1 $t_diode_2
link $v_out $t_out_jog $t_out_1
link $v_out $t_out_1 $t_out_2
link $v_inn $t_inn_1 $t_inn_2
link $v_vss $t_vss $t_tailcap_vss

# PORTS
label_port inp m1 [expr {$v_inp + 0.1}] $t_inp_1
label_port inn m1 [expr {$v_inn - 0.3}] $t_inn_1
label_port out m1 [expr {$v_out - 0.3}] $t_out_1
label_port vbp m1 $x_column $vbp_first
if {$pair_well eq "vnw"} {
    label_port vnw m1 0.2 $well_tap_y
}
label_port vdd m1 $n_tap_x $y_tap
label_port vss m1 [expr {$sub_tap_x - 0.5}] $t_vss

# internal nets, for probes in the extracted netlist
label_net tail m1 [expr {($well_right + $tail_well_left)/2.}] $t_tail_1
label_net diode m1 $v_diode $t_diode_1

select top cell
gds write $out_dir/ota.gds

# ======================================================================
# CORE: the OTA in the room left under the array
# ======================================================================
cellname create core
load core
place counter_cell counter 0 0
place ota follower 25.0 0.5
select top cell
gds write $out_dir/core.gds

quit -noprompt
