# ----------------------------------------------------------------------------
# laimix_replica.tcl   drawn replica bias, Magic batch script
# ----------------------------------------------------------------------------

drc off
units internal
snap internal
source layout/lib/draw.tcl
set out build/layout/laimix_replica
file mkdir $out
cd $out
load laimix_replica -silent
cellname delete (UNNAMED)
cellname filepath laimix_replica .

# ---------------------------------------------------------------- drawing procs

# metal4 run across the trunks, joined to each trunk named in xs
proc spine {y x1 x2 xs} {
    rect metal4 [expr {$x1 - 0.3}] [expr {$y - 0.3}] [expr {$x2 + 0.3}] [expr {$y + 0.3}]
    foreach x $xs {
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
}

# metal2 line over the gate contacts of one side, from x1 to x2
proc gate_line {x1 x2 ybar out} {
    if {$out > 0} {
        rect metal2 [expr {$x1 - 0.2}] [expr {$ybar - 0.07}] [expr {$x2 + 0.2}] [expr {$ybar + 0.36}]
    } else {
        rect metal2 [expr {$x1 - 0.2}] [expr {$ybar - 0.36}] [expr {$x2 + 0.2}] [expr {$ybar + 0.07}]
    }
}

# one gate contact up to a trunk
proc gate_tap {x ybar out} {
    pad_via $x $ybar $out
    gate_line $x $x $ybar $out
    if {$out > 0} {
        trunk_via $x [expr {$ybar - 0.07}] [expr {$ybar + 0.36}]
    } else {
        trunk_via $x [expr {$ybar - 0.36}] [expr {$ybar + 0.07}]
    }
}

# metal1 up to a trunk at one point
proc stack {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.22}] [expr {$x + 0.2}] [expr {$y + 0.22}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# strip k of an nf-finger cell centred on xc, and finger j
proc strip_x {xc nf pitch k} {
    return [expr {$xc + ($k - $nf / 2.0) * $pitch}]
}

proc finger_x {xc nf pitch j} {
    return [expr {$xc + ($j - ($nf - 1) / 2.0) * $pitch}]
}

# metal2 track of the unit row, offset from the row's centre
proc track {offset} {
    global y_unit
    return [list [expr {$y_unit + $offset - 0.3}] [expr {$y_unit + $offset + 0.3}]]
}

# metal1 from a strip's end to a tap strip
proc strip_to_tap {x from tap} {
    if {$tap > $from} {
        rect metal1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] [expr {$tap + 0.15}]
    } else {
        rect metal1 [expr {$x - 0.115}] [expr {$tap - 0.15}] [expr {$x + 0.115}] $from
    }
}

# ---------------------------------------------------------------- devices
# Each w below is one finger; the schematic gives the total.

set mirror      [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8     w 10  l 8    nf 8  guard 0]
set mirror_end  [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8     w 10  l 8    nf 1  guard 0 topc 1 botc 0]
set unit        [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8     w 7.5 l 1.8  nf 2  guard 0]
set unit_end    [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8     w 7.5 l 1.8  nf 1  guard 0 topc 1 botc 0]
set casc4       [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8     w 5   l 0.15 nf 4  guard 0]
set casc6       [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8     w 5   l 0.15 nf 6  guard 0]
set shift       [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8     w 5   l 0.5  nf 8  guard 0]
set shift_end   [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8     w 5   l 0.5  nf 1  guard 0 topc 1 botc 0]
set small_n     [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8     w 1   l 1    nf 1  guard 0 topc 1 botc 0]
set small_p     [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8     w 1   l 1    nf 1  guard 0 topc 0 botc 1]
set start       [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 5   l 0.5  nf 2  guard 0 topc 0 botc 1]
set pair        [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 10  l 4    nf 8  guard 0]
set pair_end    [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 10  l 4    nf 1  guard 0 topc 0 botc 1]
set load        [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 10  l 2.5  nf 2  guard 0 topc 0 botc 1]
set bias        [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 5   l 2    nf 31 guard 0 topc 0 botc 1]
set bias_end    [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 5   l 2    nf 1  guard 0 topc 0 botc 1]
set res_ref     [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 17.15 guard 0]
set res_cg      [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 17.8  guard 0]
set res_filter  [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 10    guard 0]
set decap       [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30]

load laimix_replica

# ---------------------------------------------------------------- floorplan
# Rows, bottom to top: mirror, unit sinks with the cascodes and followers,
# resistors with the start-up device, OTA input pair with the replica load,
# PMOS bias. NMOS rows have their VSS tap strip below, PMOS rows their VDD
# tap strip above. Metal2 runs along the rows, metal3 trunks run up and
# metal4 carries the long runs across.

set y_mir   0.0
set y_unit  11.3
set y_res   21.0
set y_pair  33.0
set y_bias  43.0

set tap_mir   [expr {$y_mir - 5.0 - 1.15}]
set tap_unit  6.4
set tap_res   16.5
set tap_pair  [expr {$y_pair + 5.0 + 1.15}]
set tap_bias  [expr {$y_bias + 2.5 + 1.15}]
set tap_start [expr {$y_res + 2.5 + 1.15}]

set vss_edge 44.0
set vss_rail [expr {$vss_edge - 0.3}]

# ---------------------------------------------------------------- taps and wells

foreach y [list $tap_mir $tap_unit $tap_res] {
    ptap -$vss_edge $vss_edge $y
}
foreach side {-1 1} {
    set x [expr {$side * $vss_rail}]
    rect metal1 [expr {$x - 0.3}] [expr {$tap_mir - 0.15}] [expr {$x + 0.3}] [expr {$tap_res + 0.15}]
}

ntap -41.6 16.5 $tap_pair
ntap -41.6 39.0 $tap_bias
rect metal1 -41.5 [expr {$tap_pair - 0.15}] -40.9 [expr {$tap_bias + 0.15}]
rect nwell -41.9 [expr {$y_pair - 6.0}] 17.2 [expr {$tap_pair + 1.0}]
rect nwell -41.9 [expr {$y_bias - 3.4}] 39.6 [expr {$tap_bias + 0.75}]

# ---------------------------------------------------------------- mirror
# XMIRROR and XMIRROR_OUT share one diffusion: odd strips are VSS and the
# even ones alternate between the drains, so each has 4 fingers about the
# centre.

set pitch 8.29
place $mirror xmirror 0 $y_mir
nfet_dummy $mirror_end xmirror_dummy_left  -38.2 $y_mir 10 4.145 $tap_mir
nfet_dummy $mirror_end xmirror_dummy_right  38.2 $y_mir 10 4.145 $tap_mir

set mirror_bus [list [expr {$y_mir + 3.0}] [expr {$y_mir + 4.2}]]
set vbo_bus    [list [expr {$y_mir - 0.6}] [expr {$y_mir + 0.6}]]
set mir_vss    [list [expr {$y_mir - 4.2}] [expr {$y_mir - 3.0}]]
rect metal2 -33.6 [lindex $mirror_bus 0] 33.6 [lindex $mirror_bus 1]
rect metal2 -33.6 [lindex $vbo_bus 0] 33.6 [lindex $vbo_bus 1]
rect metal2 -$vss_edge [lindex $mir_vss 0] $vss_edge [lindex $mir_vss 1]
for {set k 0} {$k <= 8} {incr k} {
    set x [strip_x 0 8 $pitch $k]
    if {$k % 2} {
        strip_via $x {*}$mir_vss
    } elseif {($k / 2) % 2 == 0} {
        strip_via $x {*}$mirror_bus
    } else {
        strip_via $x {*}$vbo_bus
    }
}
foreach side {-1 1} {
    strip_via [expr {$side * $vss_rail}] {*}$mir_vss
}

# gate bar, every finger contacted at both ends
rect metal1 -32.995 [expr {$y_mir + 5.16}] 32.995 [expr {$y_mir + 5.39}]

# ---------------------------------------------------------------- unit sinks
# Ten 7.5 / 1.8 um fingers in five two-finger cells, each pair about its
# VSS strip, with the IREF diode in the middle:
#   XSINK_REP XSINK_REF | XLOAD_SINK XREF_SINK | XDIODE XDIODE |
#   XREF_SINK XLOAD_SINK | XLOAD_SINK XSINK_PBIAS

set unit_centres {-37.0 -31.5 -26.0 -20.5 -15.0}
foreach xc $unit_centres index {0 1 2 3 4} {
    place $unit xunit$index $xc $y_unit
}
nfet_dummy $unit_end xunit_dummy_left  -41.03 $y_unit 7.5 1.045 $tap_unit
nfet_dummy $unit_end xunit_dummy_right -10.97 $y_unit 7.5 1.045 $tap_unit

# tracks over the unit row, continued over the cascodes
set unit_vss       [track 3.15]
set replica_sink   [track 2.1]
set reference_sink [track 1.05]
set diode_drain    [track 0.0]
set cascode_drains [track -1.05]
set single_drains   [track -2.1]

rect metal2 -$vss_edge [lindex $unit_vss 0] -14.7 [lindex $unit_vss 1]
rect metal2 -33.75 [lindex $replica_sink 0] 3.25 [lindex $replica_sink 1]
rect metal2 -29.65 [lindex $reference_sink 0] -1.75 [lindex $reference_sink 1]
rect metal2 -28.35 [lindex $diode_drain 0] -5.75 [lindex $diode_drain 1]
rect metal2 -25.8 [lindex $cascode_drains 0] -6.25 [lindex $cascode_drains 1]
strip_via -$vss_rail {*}$unit_vss

# drain strip of each finger, left to right
set drains [list \
    -39.09 $single_drains  -34.91 $single_drains \
    -33.59 $replica_sink   -29.41 $reference_sink \
    -28.09 $diode_drain    -23.91 $diode_drain \
    -22.59 $reference_sink -18.41 $replica_sink \
    -17.09 $replica_sink   -12.91 $single_drains]
foreach {x bus} $drains {
    strip_via $x {*}$bus
}
foreach xc $unit_centres {
    strip_via $xc {*}$unit_vss
}

# local pads of the single-finger drains, each under its own trunk
foreach x {-39.09 -34.91 -12.91} {
    rect metal2 [expr {$x - 0.3}] [lindex $single_drains 0] [expr {$x + 0.3}] [lindex $single_drains 1]
    trunk_via $x {*}$single_drains
}

# gates: VBN on top, the diode's IREF below
set vbn_bar  [expr {$y_unit + 3.91}]
set iref_bar [expr {$y_unit - 3.91}]
foreach xc $unit_centres {
    foreach side {-1 1} {
        set x [expr {$xc + $side * 1.045}]
        if {$xc == -26.0} {
            pad_via $x $iref_bar -1
        } else {
            pad_via $x $vbn_bar 1
        }
    }
}
gate_line -38.045 -13.955 $vbn_bar 1
gate_line -27.045 -24.955 $iref_bar -1

# ---------------------------------------------------------------- cascodes
# XDIODE_CASC, XREF_CASC, XLOAD_CASC and XCG_REPLICA, all gated by VBCG.
# Sources even strips, drains odd strips.

# name, centre, fingers, source track, drain track
set cascodes {
    xdiode_casc -7.0 4 0.0  -1.05
    xref_casc   -3.0 4 1.05 -1.05
    xload_casc   1.5 6 2.1  -1.05
    xcg_replica  6.0 4 0.0  -1.05
}
foreach {name xc nf s_offset d_offset} $cascodes {
    if {$nf == 4} {
        place $casc4 $name $xc $y_unit
    } else {
        place $casc6 $name $xc $y_unit
    }
    set half [expr {($nf - 1) / 2.0 * 0.48}]
    rect poly [expr {$xc - $half - 0.165}] [expr {$y_unit + 2.61}] [expr {$xc + $half + 0.165}] [expr {$y_unit + 2.94}]
    rect poly [expr {$xc - $half - 0.165}] [expr {$y_unit - 2.94}] [expr {$xc + $half + 0.165}] [expr {$y_unit - 2.61}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [strip_x $xc $nf 0.48 $k]
        if {$k % 2} {
            strip_via $x {*}[track $d_offset]
        } else {
            strip_via $x {*}[track $s_offset]
        }
    }
}

# drain pads: reference, replica and VBCG; cg_source on the source track
rect metal2 -3.75 [lindex $cascode_drains 0] -2.25 [lindex $cascode_drains 1]
rect metal2 0.25 [lindex $cascode_drains 0] 2.75 [lindex $cascode_drains 1]
rect metal2 5.25 [lindex $cascode_drains 0] 6.75 [lindex $cascode_drains 1]
rect metal2 4.6 [lindex $diode_drain 0] 7.25 [lindex $diode_drain 1]

# gate bars over the alternating contacts
rect metal1 -7.865 [expr {$y_unit + 2.66}] 6.865 [expr {$y_unit + 2.89}]
rect metal1 -7.865 [expr {$y_unit - 2.89}] 6.865 [expr {$y_unit - 2.66}]
gate_tap 6.3 [expr {$y_unit + 2.66}] 1

# ---------------------------------------------------------------- level shift
# XSHIFT_REP and XSHIFT_REF share one diffusion about their VDD drains:
# even strips alternate between the two sources, so each has 4 fingers
# about the centre. Replica gates are joined on top, reference gates below.

set x_shift 14.0
set pitch 0.79
place $shift xshift $x_shift $y_unit
nfet_dummy $shift_end xshift_dummy_left  [expr {$x_shift - 4.45}] $y_unit 5 0.395 $tap_unit
nfet_dummy $shift_end xshift_dummy_right [expr {$x_shift + 4.45}] $y_unit 5 0.395 $tap_unit

set shift_vdd [list [expr {$y_unit + 1.2}] [expr {$y_unit + 2.1}]]
set shift_rep [list [expr {$y_unit - 0.45}] [expr {$y_unit + 0.45}]]
set shift_ref [list [expr {$y_unit - 2.1}] [expr {$y_unit - 1.2}]]
rect metal2 10.0 [lindex $shift_vdd 0] 16.65 [lindex $shift_vdd 1]
rect metal2 10.55 [lindex $shift_rep 0] 17.45 [lindex $shift_rep 1]
rect metal2 12.15 [lindex $shift_ref 0] 15.85 [lindex $shift_ref 1]
for {set k 0} {$k <= 8} {incr k} {
    set x [strip_x $x_shift 8 $pitch $k]
    if {$k % 2} {
        strip_via $x {*}$shift_vdd
    } elseif {($k / 2) % 2 == 0} {
        strip_via $x {*}$shift_rep
    } else {
        strip_via $x {*}$shift_ref
    }
}

set shift_top    [expr {$y_unit + 2.66}]
set shift_bottom [expr {$y_unit - 2.66}]
for {set j 0} {$j < 8} {incr j} {
    set x [finger_x $x_shift 8 $pitch $j]
    if {$j % 4 == 0 || $j % 4 == 3} {
        pad_via $x $shift_top 1
    } else {
        pad_via $x $shift_bottom -1
    }
}
gate_line [finger_x $x_shift 8 $pitch 0] 22.0 $shift_top 1
gate_line -3.0 [finger_x $x_shift 8 $pitch 6] $shift_bottom -1

# ---------------------------------------------------------------- start-up pull-down
# XSENSE_N and XPULL, sources straight down to the tap strip

set y_small $y_unit
place $small_n xsense_n 22.0 [expr {$y_small + 0.155}]
place $small_n xpull    25.5 [expr {$y_small + 0.155}]
strip_to_tap 21.355 [expr {$y_small - 0.5}] $tap_unit
strip_to_tap 24.855 [expr {$y_small - 0.5}] $tap_unit

set small_bar [expr {$y_small + 0.66}]
set small_bus [list [expr {$y_small - 0.3}] [expr {$y_small + 0.3}]]

# pulldown: XSENSE_N drain to the XPULL gate
strip_via 22.645 {*}$small_bus
rect metal2 22.445 [lindex $small_bus 0] 22.845 [expr {$small_bar + 0.36}]
pad_via 25.5 $small_bar 1
gate_line 22.645 25.5 $small_bar 1
trunk_via 23.6 [expr {$small_bar - 0.07}] [expr {$small_bar + 0.36}]

# replica gate of XSENSE_N, joined to the top gate line of the followers
pad_via 22.0 $small_bar 1
rect metal2 21.8 [expr {$small_bar - 0.07}] 22.2 [expr {$shift_top + 0.36}]

# VBL drain of XPULL
strip_via 26.145 {*}$small_bus
rect metal2 25.945 [lindex $small_bus 0] 27.2 [lindex $small_bus 1]
trunk_via 26.9 {*}$small_bus

# ---------------------------------------------------------------- resistors
# XFILTER and XCG_RES lie along x, as does XREF_RES beside the replica load.

place $res_filter xfilter -31.5 $y_res 90
place $res_cg     xcg_res 14.47 $y_res 90
foreach x {-37.5 -25.5 4.9} {
    stack $x $y_res
}

# VSS end of XCG_RES down to the tap strip
rect metal1 23.8 $tap_res 24.3 $y_res

# ---------------------------------------------------------------- start-up device
# XSTART in a well of its own, whose tap is IREF like its source

set x_start -10.0
place $start xstart $x_start [expr {$y_res - 0.18}]
rect nwell -12.6 [expr {$y_res - 3.3}] -7.4 [expr {$tap_start + 0.65}]
ntap -12.2 -7.8 $tap_start
foreach k {0 2} {
    strip_to_tap [strip_x $x_start 2 0.79 $k] [expr {$y_res + 2.5}] $tap_start
}
set start_bus [list [expr {$y_res - 0.4}] [expr {$y_res + 0.4}]]
rect metal2 -10.2 [lindex $start_bus 0] -9.8 [lindex $start_bus 1]
strip_via $x_start {*}$start_bus
trunk_via $x_start {*}$start_bus
set start_bar [expr {$y_res - 2.705}]
foreach j {0 1} {
    pad_via [finger_x $x_start 2 0.79 $j] $start_bar -1
}
gate_line -10.395 6.3 $start_bar -1
trunk_via 6.3 [expr {$start_bar - 0.36}] [expr {$start_bar + 0.07}]
stack -11.5 $tap_start

# ---------------------------------------------------------------- OTA input pair
# XIN_REP and XIN_REF share one diffusion about their tail strips, ABBA about
# the centre: fingers 0, 3, 4 and 7 are XIN_REP (drain mirror), fingers 1, 2,
# 5 and 6 are XIN_REF (drain VBO).

set x_pair -18.0
set pitch 4.29
place $pair xpair $x_pair $y_pair
pfet_dummy $pair_end xpair_dummy_left  [expr {$x_pair - 20.2}] $y_pair 10 2.145 $tap_pair
pfet_dummy $pair_end xpair_dummy_right [expr {$x_pair + 20.2}] $y_pair 10 2.145 $tap_pair

set pair_mirror [list [expr {$y_pair + 3.0}] [expr {$y_pair + 4.2}]]
set pair_vbo    [list [expr {$y_pair - 0.6}] [expr {$y_pair + 0.6}]]
set pair_tail   [list [expr {$y_pair - 4.2}] [expr {$y_pair - 3.0}]]
rect metal2 -35.45 [lindex $pair_mirror 0] -0.55 [lindex $pair_mirror 1]
rect metal2 -26.85 [lindex $pair_vbo 0] -9.15 [lindex $pair_vbo 1]
rect metal2 -31.1 [lindex $pair_tail 0] -4.85 [lindex $pair_tail 1]
for {set k 0} {$k <= 8} {incr k} {
    set x [strip_x $x_pair 8 $pitch $k]
    if {$k % 2} {
        strip_via $x {*}$pair_tail
    } elseif {($k / 2) % 2 == 0} {
        strip_via $x {*}$pair_mirror
    } else {
        strip_via $x {*}$pair_vbo
    }
}

set pair_top    [expr {$y_pair + 5.205}]
set pair_bottom [expr {$y_pair - 5.205}]
for {set j 0} {$j < 8} {incr j} {
    set x [finger_x $x_pair 8 $pitch $j]
    if {$j % 4 == 0 || $j % 4 == 3} {
        pad_via $x $pair_top 1
    } else {
        pad_via $x $pair_bottom -1
    }
}
gate_line -39.09 [finger_x $x_pair 8 $pitch 7] $pair_top 1
gate_line -34.91 [finger_x $x_pair 8 $pitch 6] $pair_bottom -1

# ---------------------------------------------------------------- replica load
# XLOAD with XREF_RES beside it, both conducting along x. XSENSE_P sits
# low in the row so that its drain meets the pulldown trunk.

set x_load 13.0
place $load xload $x_load [expr {$y_pair - 0.18}]
foreach k {0 2} {
    strip_to_tap [strip_x $x_load 2 2.79 $k] [expr {$y_pair + 5.0}] $tap_pair
}
rect metal2 12.8 [expr {$y_pair - 0.4}] 13.2 [expr {$y_pair + 0.4}]
strip_via $x_load [expr {$y_pair - 0.4}] [expr {$y_pair + 0.4}]
trunk_via $x_load [expr {$y_pair - 0.4}] [expr {$y_pair + 0.4}]

# VDD for the followers, from the load's source strip
set x_vdd [strip_x $x_load 2 2.79 0]
rect metal2 [expr {$x_vdd - 0.2}] [expr {$y_pair + 3.0}] [expr {$x_vdd + 0.2}] [expr {$y_pair + 3.8}]
strip_via $x_vdd [expr {$y_pair + 3.0}] [expr {$y_pair + 3.8}]
trunk_via $x_vdd [expr {$y_pair + 3.0}] [expr {$y_pair + 3.8}]

set load_bar [expr {$y_pair - 5.205}]
foreach j {0 1} {
    pad_via [finger_x $x_load 2 2.79 $j] $load_bar -1
}
gate_line [finger_x $x_load 2 2.79 0] 27.0 $load_bar -1

set y_sense [expr {$y_pair - 4.0}]
place $small_p xsense_p 8.0 [expr {$y_sense - 0.18}]
strip_to_tap 7.355 [expr {$y_sense + 0.5}] $tap_pair
rect metal2 8.445 [expr {$y_sense - 0.3}] 9.2 [expr {$y_sense + 0.3}]
strip_via 8.645 [expr {$y_sense - 0.3}] [expr {$y_sense + 0.3}]
trunk_via 9.0 [expr {$y_sense - 0.3}] [expr {$y_sense + 0.3}]
gate_tap 7.7 [expr {$y_sense - 0.705}] -1

place $res_ref xref_res 29.5 $y_pair 90
rect metal1 [expr {$x_load + 2.79 - 0.115}] [expr {$y_pair - 0.3}] 19.5 [expr {$y_pair + 0.3}]
stack 39.07 $y_pair

# ---------------------------------------------------------------- PMOS bias
# XTAIL, XPBIAS and XCG_SOURCE on one diffusion, odd strips VDD straight up
# to the tap strip. Strip 0 is the tail drain, then the drain strips run
# C P C five times (C for XCG_SOURCE, P for XPBIAS).

set pitch 2.29
place $bias xbias 0 [expr {$y_bias - 0.18}]
pfet_dummy $bias_end xbias_dummy_left  -37.535 $y_bias 5 1.145 $tap_bias
pfet_dummy $bias_end xbias_dummy_right  37.535 $y_bias 5 1.145 $tap_bias

set bias_vbcg  [list [expr {$y_bias + 1.2}] [expr {$y_bias + 2.1}]]
set bias_pbias [list [expr {$y_bias - 0.45}] [expr {$y_bias + 0.45}]]
set bias_tail  [list [expr {$y_bias - 2.1}] [expr {$y_bias - 1.2}]]
rect metal2 -31.2 [lindex $bias_vbcg 0] 33.5 [lindex $bias_vbcg 1]
rect metal2 -26.6 [lindex $bias_pbias 0] 28.9 [lindex $bias_pbias 1]
rect metal2 -35.7 [lindex $bias_tail 0] -27.7 [lindex $bias_tail 1]
for {set k 0} {$k <= 31} {incr k} {
    set x [strip_x 0 31 $pitch $k]
    if {$k % 2} {
        strip_to_tap $x [expr {$y_bias + 2.5}] $tap_bias
    } elseif {$k == 0} {
        strip_via $x {*}$bias_tail
    } elseif {($k - 4) % 6 == 0} {
        strip_via $x {*}$bias_pbias
    } else {
        strip_via $x {*}$bias_vbcg
    }
}
rect metal1 [expr {[finger_x 0 31 $pitch 0] - 0.98}] [expr {$y_bias - 2.935}] \
    [expr {[finger_x 0 31 $pitch 30] + 0.98}] [expr {$y_bias - 2.705}]
gate_tap -12.91 [expr {$y_bias - 2.705}] -1

# ---------------------------------------------------------------- VBCG decoupling

place $decap xcg_decap 62.0 20.0
rect metal3 43.4 9.7 46.5 10.3
stack $vss_rail 10.0

# ---------------------------------------------------------------- trunks

# mirror: mirror drains and gates, XIN_REP drains
trunk -31.0 [lindex $mirror_bus 0] [lindex $pair_mirror 1]
trunk_via -31.0 {*}$mirror_bus
trunk_via -31.0 {*}$pair_mirror
gate_tap -31.0 [expr {$y_mir + 5.16}] 1

# VBO
trunk -21.0 [lindex $vbo_bus 0] [lindex $pair_vbo 1]
trunk_via -21.0 {*}$vbo_bus
trunk_via -21.0 {*}$pair_vbo

# level-shifted nodes to the OTA gates, with the followers' sources on metal4
trunk -39.09 [lindex $single_drains 0] [expr {$y_pair + 5.565}]
trunk_via -39.09 [expr {$y_pair + 5.135}] [expr {$y_pair + 5.565}]
trunk -34.91 [lindex $single_drains 0] [expr {$y_pair - 5.135}]
trunk_via -34.91 [expr {$y_pair - 5.565}] [expr {$y_pair - 5.135}]
trunk 16.6 [lindex $shift_rep 0] 14.3
trunk_via 16.6 {*}$shift_rep
trunk 12.6 [lindex $shift_ref 0] 15.3
trunk_via 12.6 {*}$shift_ref
spine 14.0 -39.09 16.6 {-39.09 16.6}
spine 15.0 -34.91 12.6 {-34.91 12.6}

# pbias: XSINK_PBIAS drain to the bias row's drains and gates
trunk -12.91 [lindex $single_drains 0] [lindex $bias_pbias 1]
trunk_via -12.91 {*}$bias_pbias

# tail
trunk -28.0 [lindex $pair_tail 0] [lindex $bias_tail 1]
trunk_via -28.0 {*}$pair_tail
trunk_via -28.0 {*}$bias_tail

# VBN: unit gates to XFILTER
trunk -37.5 [expr {$vbn_bar - 0.07}] [expr {$y_res + 0.3}]
trunk_via -37.5 [expr {$vbn_bar - 0.07}] [expr {$vbn_bar + 0.36}]

# IREF: diode gates, XDIODE_CASC drains, XFILTER, XSTART
trunk -25.5 [expr {$iref_bar - 0.36}] [expr {$y_res + 0.3}]
trunk_via -25.5 [expr {$iref_bar - 0.36}] [expr {$iref_bar + 0.07}]
trunk_via -25.5 {*}$cascode_drains
trunk -11.5 [lindex $cascode_drains 0] [expr {$tap_start + 0.3}]
trunk_via -11.5 {*}$cascode_drains

# diode_drain to XSTART
trunk -10.0 [lindex $diode_drain 0] [lindex $start_bus 1]
trunk_via -10.0 {*}$diode_drain

# reference: XREF_CASC drains, XSHIFT_REF gates, XREF_RES
trunk -3.0 [expr {$y_unit - 2.66 - 0.36}] 25.3
trunk_via -3.0 [expr {$y_unit - 2.66 - 0.36}] [expr {$y_unit - 2.66 + 0.07}]
trunk_via -3.0 {*}$cascode_drains
trunk 39.07 24.7 [expr {$y_pair + 0.3}]
spine 25.0 -3.0 39.07 {-3.0 39.07}

# replica: XLOAD_CASC drains, XSHIFT_REP and XSENSE_N gates, XLOAD drains,
# XSENSE_P gate
trunk 1.5 [lindex $cascode_drains 0] 26.3
trunk_via 1.5 {*}$cascode_drains
trunk 18.0 [expr {$y_unit + 2.59}] 26.3
trunk_via 18.0 [expr {$y_unit + 2.59}] [expr {$y_unit + 3.02}]
trunk 13.0 25.7 [expr {$y_pair + 0.4}]
trunk 7.7 25.7 [expr {$y_sense - 0.705 + 0.07}]
spine 26.0 1.5 18.0 {1.5 7.7 13.0 18.0}

# cg_source to XCG_RES
trunk 4.9 [lindex $diode_drain 0] [expr {$y_res + 0.3}]
trunk_via 4.9 {*}$diode_drain

# VBCG: CG replica drains and cascode gates, XSTART gate, XCG_SOURCE drains,
# decoupling
trunk 6.3 [lindex $cascode_drains 0] [lindex $bias_vbcg 1]
trunk_via 6.3 {*}$cascode_drains
trunk_via 6.3 {*}$bias_vbcg
spine 29.0 6.3 47.0 {6.3}

# VDD to the followers' drains
trunk $x_vdd [lindex $shift_vdd 0] [expr {$y_pair + 3.8}]
trunk_via $x_vdd {*}$shift_vdd

# pulldown: XSENSE_N drain and XPULL gate to XSENSE_P drain
trunk 23.6 [expr {$small_bar - 0.07}] 24.3
trunk 9.0 23.7 [expr {$y_sense + 0.3}]
spine 24.0 9.0 23.6 {9.0 23.6}

# VBL: XPULL drain to the load gates
trunk 26.9 [lindex $small_bus 0] [expr {$load_bar + 0.07}]
trunk_via 26.9 [expr {$load_bar - 0.36}] [expr {$load_bar + 0.07}]

# ---------------------------------------------------------------- labels
# Ports in the schematic's order, then the inner nets that benches read.

pin IREF metal3 -25.8 18.0 -25.2 18.6 1
pin VBN  metal3 -37.8 18.0 -37.2 18.6 2
pin VBCG metal3 6.0 [expr {$y_res + 2.0}] 6.6 [expr {$y_res + 2.6}] 3
pin VBO  metal3 -21.3 18.0 -20.7 18.6 4
pin VBL  metal3 26.6 [expr {$y_res + 2.0}] 27.2 [expr {$y_res + 2.6}] 5
pin VDD  metal1 -2.0 [expr {$tap_bias - 0.15}] 2.0 [expr {$tap_bias + 0.15}] 6
pin VSS  metal1 -2.0 [expr {$tap_mir - 0.15}] 2.0 [expr {$tap_mir + 0.15}] 7
pin mirror            metal3 -31.3 18.0 -30.7 18.6
pin replica           metal3 1.2 18.0 1.8 18.6
pin reference         metal3 -3.3 18.0 -2.7 18.6
pin pulldown          metal3 23.3 18.0 23.9 18.6
pin replica_shifted   metal3 -39.39 18.0 -38.79 18.6
pin reference_shifted metal3 -35.21 18.0 -34.61 18.6
pin pbias             metal3 -13.21 18.0 -12.61 18.6
pin tail              metal3 -28.3 30.0 -27.7 30.6
pin diode_drain       metal3 -10.3 18.0 -9.7 18.6
pin cg_source         metal3 4.6 18.0 5.2 18.6
pin replica_sink      metal2 -33.0 [lindex $replica_sink 0] -32.0 [lindex $replica_sink 1]
pin reference_sink    metal2 -29.0 [lindex $reference_sink 0] -28.0 [lindex $reference_sink 1]

# ---------------------------------------------------------------- write

select top cell
writeall force
gds write laimix_replica.gds
quit -noprompt
