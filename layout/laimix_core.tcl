# ----------------------------------------------------------------------------
# laimix_core.tcl   drawn mixer core, Magic batch script
# ----------------------------------------------------------------------------

drc off
units internal
snap internal
source layout/lib/draw.tcl
set out build/layout/laimix_core
file mkdir $out
cd $out
load laimix_core -silent
cellname delete (UNNAMED)
cellname filepath laimix_core .

# ---------------------------------------------------------------- drawing procs

# gate bar to a metal3 line through a metal2 stub; the bar is widened away
# from the diffusion, on the side given by out (1 up, -1 down)
proc gate_drop {x ybar out yline} {
    pad_via $x $ybar $out
    set lo [expr {min($ybar, $ybar + 0.29 * $out)}]
    set hi [expr {max($ybar, $ybar + 0.29 * $out)}]
    rect metal2 [expr {$x - 0.2}] [expr {min($lo, $yline) - 0.2}] [expr {$x + 0.2}] [expr {max($hi, $yline) + 0.2}]
    rect via2   [expr {$x - 0.14}] [expr {$yline - 0.14}] [expr {$x + 0.14}] [expr {$yline + 0.14}]
}

# ---------------------------------------------------------------- devices
# Each w below is one finger; the schematic gives the total.

set sink      [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8     w 7.5 l 1.8  nf 48 guard 0]
set sink_end  [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8     w 7.5 l 1.8  nf 1  guard 0 topc 1 botc 0]
set cg        [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8     w 5   l 0.15 nf 8  guard 0]
set cg_end    [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8     w 5   l 0.15 nf 1  guard 0 topc 1 botc 0]
set quad      [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 4   l 0.15 nf 32 guard 0]
set quad_end  [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 4   l 0.15 nf 1  guard 0 topc 1 botc 0]
set load      [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 10  l 2.5  nf 32 guard 0]
set load_end  [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 10  l 2.5  nf 1  guard 0 topc 0 botc 1]

load laimix_core

# ---------------------------------------------------------------- floorplan
# Row centres, bottom to top: sinks, common-gate units, quad row CSN (M3 M4),
# quad row CSP (M1 M2), loads. Each NMOS row has its VSS tap strip below it.

set y_sink 0.0
set y_cg   9.0
set y_qc   16.0
set y_qb   23.0
set y_load 32.0

set tap_sink [expr {$y_sink - 3.75 - 1.15}]
set tap_cg   [expr {$y_cg - 2.5 - 1.15}]
set tap_qc   [expr {$y_qc - 2.0 - 1.15}]
set tap_qb   [expr {$y_qb - 2.0 - 1.15}]
set tap_load [expr {$y_load + 5.0 + 1.15}]

set vss_edge 54.8
set vdd_edge 49.8

# ---------------------------------------------------------------- taps and rails

foreach y [list $tap_sink $tap_cg $tap_qc $tap_qb] {
    ptap -$vss_edge $vss_edge $y
}
foreach side {-1 1} {
    set x [expr {$side * ($vss_edge - 0.3)}]
    rect metal1 [expr {$x - 0.3}] [expr {$tap_sink - 0.15}] [expr {$x + 0.3}] [expr {$tap_qb + 0.15}]
}

ntap -$vdd_edge $vdd_edge $tap_load
foreach side {-1 1} {
    set x [expr {$side * ($vdd_edge - 0.3)}]
    rect metal1 [expr {$x - 0.3}] [expr {$y_load - 4.0}] [expr {$x + 0.3}] [expr {$tap_load + 0.15}]
    strip_via $x [expr {$y_load - 4.0}] [expr {$y_load - 2.0}]
}
rect nwell [expr {-$vdd_edge - 0.5}] [expr {$y_load - 5.7}] [expr {$vdd_edge + 0.5}] [expr {$tap_load + 0.75}]

# ---------------------------------------------------------------- current sinks
# XSKP and XSKN share one diffusion: the drain strips alternate RFP, RFN and
# every other strip is VSS, so both sinks have 24 fingers about one centre.

set pitch 2.09
place $sink xsink 0 $y_sink
nfet_dummy $sink_end xsink_dummy_left  -52.1 $y_sink 7.5 1.045 $tap_sink
nfet_dummy $sink_end xsink_dummy_right  52.1 $y_sink 7.5 1.045 $tap_sink

set rfp_bus [list [expr {$y_sink + 1.6}] [expr {$y_sink + 3.2}]]
set rfn_bus [list [expr {$y_sink - 0.8}] [expr {$y_sink + 0.8}]]
set vss_bus [list [expr {$y_sink - 3.2}] [expr {$y_sink - 1.6}]]
shared_row 48 $pitch 50.3 $vss_edge $rfp_bus $rfn_bus $vss_bus
foreach side {-1 1} {
    strip_via [expr {$side * ($vss_edge - 0.3)}] {*}$vss_bus
}

# gate bar, every finger contacted at both ends
rect metal1 -49.995 [expr {$y_sink + 3.91}] 49.995 [expr {$y_sink + 4.14}]

# ---------------------------------------------------------------- common-gate pair
# Twelve 8-finger units in ABBA order (A is XCGP), one diffusion each because
# the two sides share no source or drain.

set unit_pitch 4.63
set order {p n n p p n n p p n n p}
set csp_bus [list [expr {$y_cg + 1.35}] [expr {$y_cg + 2.25}]]
set csn_bus [list [expr {$y_cg + 0.15}] [expr {$y_cg + 1.05}]]
set rfn_cg  [list [expr {$y_cg - 1.05}] [expr {$y_cg - 0.15}]]
set rfp_cg  [list [expr {$y_cg - 2.25}] [expr {$y_cg - 1.35}]]
foreach bus [list $csp_bus $csn_bus $rfn_cg $rfp_cg] {
    rect metal2 -27.6 [lindex $bus 0] 27.6 [lindex $bus 1]
}

for {set u 0} {$u < 12} {incr u} {
    set side [lindex $order $u]
    set centre [expr {($u - 5.5) * $unit_pitch}]
    place $cg xcg_${side}$u $centre $y_cg
    foreach edge {top bottom} {
        if {$edge eq "top"} {
            set y1 [expr {$y_cg + 2.61}]
        } else {
            set y1 [expr {$y_cg - 2.94}]
        }
        rect poly [expr {$centre - 1.845}] $y1 [expr {$centre + 1.845}] [expr {$y1 + 0.33}]
    }
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {$centre + ($k - 4) * 0.48}]
        if {$k % 2 == 0} {
            strip_via $x {*}[set cs${side}_bus]
        } else {
            strip_via $x {*}[set rf${side}_cg]
        }
    }
}
nfet_dummy $cg_end xcg_dummy_left  -28.5 $y_cg 5 0.22 $tap_cg
nfet_dummy $cg_end xcg_dummy_right  28.5 $y_cg 5 0.22 $tap_cg

# gate bars over the alternating contacts
rect metal1 -27.3 [expr {$y_cg + 2.66}] 27.3 [expr {$y_cg + 2.89}]
rect metal1 -27.3 [expr {$y_cg - 2.89}] 27.3 [expr {$y_cg - 2.66}]

# ---------------------------------------------------------------- switching quad
# Two rows of 32 fingers, 2 x 2 common centroid. Row CSP holds XM1 (GP) on the
# left and XM2 (GN) on the right, row CSN holds XM3 (GN) on the left and XM4
# (GP) on the right. Even strips are the shared common source, odd strips the
# drains, OUTP on the left half and OUTN on the right. Poly bars join each
# half's fingers, whose contacts alternate top and bottom.

proc quad_row {cell end name y tap cs_edge} {
    place $cell x${name} 0 $y
    nfet_dummy $end x${name}_dummy_left  -8.79 $y 4 0.22 $tap
    nfet_dummy $end x${name}_dummy_right  8.79 $y 4 0.22 $tap

    set drain [list [expr {$y + 0.3}] [expr {$y + 1.5}]]
    set source [list [expr {$y - 1.5}] [expr {$y - 0.3}]]
    rect metal2 -11.0 [lindex $drain 0] -0.2 [lindex $drain 1]
    rect metal2 0.2 [lindex $drain 0] 11.0 [lindex $drain 1]
    rect metal2 -$cs_edge [lindex $source 0] $cs_edge [lindex $source 1]
    for {set k 0} {$k <= 32} {incr k} {
        set x [expr {($k - 16) * 0.48}]
        if {$k % 2} {
            strip_via $x {*}$drain
        } else {
            strip_via $x {*}$source
        }
    }

    rect poly -7.515 [expr {$y + 2.11}] -0.075 [expr {$y + 2.44}]
    rect poly  0.165 [expr {$y + 2.11}]  7.605 [expr {$y + 2.44}]
    rect poly -7.605 [expr {$y - 2.44}] -0.165 [expr {$y - 2.11}]
    rect poly  0.075 [expr {$y - 2.44}]  7.515 [expr {$y - 2.11}]
    rect metal1 -7.105 [expr {$y + 2.16}] -0.095 [expr {$y + 2.39}]
    rect metal1  0.575 [expr {$y + 2.16}]  7.585 [expr {$y + 2.39}]
    rect metal1 -7.585 [expr {$y - 2.39}] -0.575 [expr {$y - 2.16}]
    rect metal1  0.095 [expr {$y - 2.39}]  7.105 [expr {$y - 2.16}]
    return [list $drain $source]
}

lassign [quad_row $quad $quad_end quad_csn $y_qc $tap_qc 15.0] qc_drain qc_source
lassign [quad_row $quad $quad_end quad_csp $y_qb $tap_qb 13.0] qb_drain qb_source

# LO lines between the rows: GP joins XM1 (upper left) to XM4 (lower right)
# and GN joins XM2 (upper right) to XM3 (lower left). The two are drawn as
# mirror images so that they load the LO buffer equally.
set y_gp 20.2
set y_gn 19.2
rect metal3 -4.3 [expr {$y_gp - 0.3}] 4.3 [expr {$y_gp + 0.3}]
rect metal3 -5.3 [expr {$y_gn - 0.3}] 5.3 [expr {$y_gn + 0.3}]
gate_drop -4.0 [expr {$y_qb - 2.16}] -1 $y_gp
gate_drop  5.0 [expr {$y_qb - 2.16}] -1 $y_gn
gate_drop  4.0 [expr {$y_qc + 2.16}]  1 $y_gp
gate_drop -5.0 [expr {$y_qc + 2.16}]  1 $y_gn

# ---------------------------------------------------------------- triode loads
# XLP and XLN share one diffusion in the same way as the sinks, about VDD.

set pitch 2.79
place $load xload 0 $y_load
pfet_dummy $load_end xload_dummy_left  -46.93 $y_load 10 1.395 $tap_load
pfet_dummy $load_end xload_dummy_right  46.93 $y_load 10 1.395 $tap_load

set outp_bus [list [expr {$y_load + 2.0}] [expr {$y_load + 4.0}]]
set outn_bus [list [expr {$y_load - 1.0}] [expr {$y_load + 1.0}]]
set vdd_bus  [list [expr {$y_load - 4.0}] [expr {$y_load - 2.0}]]
shared_row 32 $pitch 44.8 $vdd_edge $outp_bus $outn_bus $vdd_bus

rect metal1 -44.475 [expr {$y_load + 5.205}] 44.475 [expr {$y_load + 5.435}]

# ---------------------------------------------------------------- trunks

foreach x {-21.0 19.0} {
    trunk $x [lindex $rfp_bus 0] [lindex $rfp_cg 1]
    trunk_via $x {*}$rfp_bus
    trunk_via $x {*}$rfp_cg
}
foreach x {-19.0 21.0} {
    trunk $x [lindex $rfn_bus 0] [lindex $rfn_cg 1]
    trunk_via $x {*}$rfn_bus
    trunk_via $x {*}$rfn_cg
}
foreach x {-14.5 14.5} {
    trunk $x [lindex $csn_bus 0] [lindex $qc_source 1]
    trunk_via $x {*}$csn_bus
    trunk_via $x {*}$qc_source
}
foreach x {-12.5 12.5} {
    trunk $x [lindex $csp_bus 0] [lindex $qb_source 1]
    trunk_via $x {*}$csp_bus
    trunk_via $x {*}$qb_source
}
trunk -10.5 [lindex $qc_drain 0] [lindex $outp_bus 1]
trunk  10.5 [lindex $qc_drain 0] [lindex $outn_bus 1]
foreach bus [list $qc_drain $qb_drain] {
    trunk_via -10.5 {*}$bus
    trunk_via  10.5 {*}$bus
}
trunk_via -10.5 {*}$outp_bus
trunk_via  10.5 {*}$outn_bus

# ---------------------------------------------------------------- labels
# Ports in the schematic's order, then the inner nets that benches read.

pin RFP  metal3 -21.3 [expr {[lindex $rfp_cg 1] - 0.6}] -20.7 [lindex $rfp_cg 1] 1
pin RFN  metal3 -19.3 [expr {[lindex $rfn_cg 1] - 0.6}] -18.7 [lindex $rfn_cg 1] 2
pin VBN  metal1 -2.0 [expr {$y_sink + 3.91}] 2.0 [expr {$y_sink + 4.14}] 3
pin VBCG metal1 -2.0 [expr {$y_cg + 2.66}] 2.0 [expr {$y_cg + 2.89}] 4
pin GP   metal3 -1.0 [expr {$y_gp - 0.3}] 1.0 [expr {$y_gp + 0.3}] 5
pin GN   metal3 -1.0 [expr {$y_gn - 0.3}] 1.0 [expr {$y_gn + 0.3}] 6
pin OUTP metal3 -10.8 [expr {$y_load + 3.0}] -10.2 [expr {$y_load + 3.6}] 7
pin OUTN metal3 10.2 [expr {$y_load}] 10.8 [expr {$y_load + 0.6}] 8
pin VBL  metal1 -2.0 [expr {$y_load + 5.205}] 2.0 [expr {$y_load + 5.435}] 9
pin VDD  metal1 -2.0 [expr {$tap_load - 0.15}] 2.0 [expr {$tap_load + 0.15}] 10
pin VSS  metal1 -2.0 [expr {$tap_sink - 0.15}] 2.0 [expr {$tap_sink + 0.15}] 11
pin CSP  metal3 -12.8 [expr {$y_qc - 0.3}] -12.2 [expr {$y_qc + 0.3}]
pin CSN  metal3 -14.8 [expr {$y_cg + 3.5}] -14.2 [expr {$y_cg + 4.1}]

# ---------------------------------------------------------------- write

select top cell
writeall force
gds write laimix_core.gds
quit -noprompt
