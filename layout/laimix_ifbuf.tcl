# ----------------------------------------------------------------------------
# laimix_ifbuf.tcl   drawn IF buffer and tester mux, Magic batch script
# ----------------------------------------------------------------------------

drc off
units internal
snap internal
source layout/lib/draw.tcl
set out build/layout/laimix_ifbuf
file mkdir $out
cd $out
load laimix_ifbuf -silent
cellname delete (UNNAMED)
cellname filepath laimix_ifbuf .

# ---------------------------------------------------------------- drawing procs

# the follower trunks carry the IF current, so they are twice the core's width
proc wide_trunk {x y1 y2} { trunk $x $y1 $y2 0.6 }
proc wide_trunk_via {x y1 y2} { trunk_via $x $y1 $y2 0.45 }

# ---------------------------------------------------------------- devices
# Each w below is one finger; the schematic gives the total.

set sink      [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8     w 7.5 l 1.8  nf 30 guard 0]
set sink_end  [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8     w 7.5 l 1.8  nf 1  guard 0 topc 1 botc 0]
set follower  [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 5   l 0.15 nf 16 guard 0]
set fol_end   [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 5   l 0.15 nf 1  guard 0 topc 1 botc 0]
set tg_n      [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8     w 6   l 0.15 nf 4  guard 0]
set tg_p      [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8     w 6   l 0.15 nf 8  guard 0]
set inv_n     [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8     w 1   l 0.15 nf 1  guard 0 topc 1 botc 0]
set inv_p     [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8     w 2   l 0.15 nf 1  guard 0 topc 0 botc 1]

load laimix_ifbuf

# ---------------------------------------------------------------- floorplan
# Row centres, bottom to top: follower sinks, followers with the NMOS halves
# of the transmission gates, TEST inverter, PMOS halves in the n-well. The
# IFP side is drawn left of the centre line and the IFN side right of it.

set y_sink  0.0
set y_fol   9.2
set y_invn  16.4
set y_invp  19.0
set y_tgp   20.8

set tap_sink -4.9
set tap_fol   5.0
set tap_inv  15.1
set tap_vdd  25.1

set x_tg     11.5
set x_vdd     6.2
set vss_edge 36.2
set vdd_edge 14.2

set y_test  {13.0 13.6}
set y_testb {13.9 14.5}

# ---------------------------------------------------------------- taps and rails
# VSS is a 1.4 um rail under the sinks with 1.5 um side rails up to the
# inverter's tap; VDD is a 1.6 um rail over the n-well tap.

foreach y [list $tap_sink $tap_fol $tap_inv] {
    ptap -$vss_edge $vss_edge $y
}
rect metal1 -$vss_edge -6.0 $vss_edge -4.6
foreach side {-1 1} {
    rect metal1 [expr {$side * ($vss_edge - 1.5)}] -6.0 [expr {$side * $vss_edge}] [expr {$tap_inv + 0.15}]
}

ntap [expr {-$vdd_edge + 0.4}] [expr {$vdd_edge - 0.4}] $tap_vdd
rect metal1 -$vdd_edge 24.8 $vdd_edge 26.4
rect nwell -$vdd_edge 17.3 $vdd_edge 25.7

# ---------------------------------------------------------------- follower sinks
# XSFP and XSFN share one diffusion: the drain strips alternate IFP and IFN
# and every other strip is VSS, so both sinks have 15 fingers about one centre.

set pitch 2.09
place $sink xsink 0 $y_sink
nfet_dummy $sink_end xsink_dummy_left  -33.29 $y_sink 7.5 1.045 $tap_sink
nfet_dummy $sink_end xsink_dummy_right  33.29 $y_sink 7.5 1.045 $tap_sink

set ifp_sink [list [expr {$y_sink + 1.6}] [expr {$y_sink + 3.2}]]
set ifn_sink [list [expr {$y_sink - 0.8}] [expr {$y_sink + 0.8}]]
set vss_sink [list [expr {$y_sink - 3.2}] [expr {$y_sink - 1.6}]]
shared_row 30 $pitch 31.5 $vss_edge $ifp_sink $ifn_sink $vss_sink
foreach side {-1 1} {
    rect via1 [expr {$side * ($vss_edge - 1.4)}] [expr {[lindex $vss_sink 0] + 0.05}] \
        [expr {$side * ($vss_edge - 0.1)}] [expr {[lindex $vss_sink 1] - 0.05}]
}

# gate bar, every finger contacted at both ends
rect metal1 -31.185 [expr {$y_sink + 3.91}] 31.185 [expr {$y_sink + 4.14}]

# ---------------------------------------------------------------- source followers
# Sixteen fingers on one diffusion. Even strips are the common drain (VDD),
# and each odd strip is the source shared by a pair of fingers. The pairs
# run ABBAABBA (A is XFP), so both followers have 8 fingers about one centre.
# Gate contacts alternate bottom and top, so poly bars join each pair at
# both ends; XFP takes its gate from the top and XFN from the bottom. The
# unused contact pads are lengthened to the metal1 minimum area.

place $follower xfollower 0 $y_fol
nfet_dummy $fol_end xfollower_dummy_left  -4.9 $y_fol 5 0.22 $tap_fol
nfet_dummy $fol_end xfollower_dummy_right  4.9 $y_fol 5 0.22 $tap_fol

set vdd_fol [list [expr {$y_fol - 2.35}] [expr {$y_fol - 1.0}]]
set ifn_fol [list [expr {$y_fol - 0.65}] [expr {$y_fol + 0.65}]]
set ifp_fol [list [expr {$y_fol + 1.0}]  [expr {$y_fol + 2.35}]]
rect metal2 [expr {-$x_vdd - 0.6}] [lindex $vdd_fol 0] [expr {$x_vdd + 0.6}] [lindex $vdd_fol 1]
rect metal2 -3.97 [lindex $ifn_fol 0] [expr {$x_tg - 2.9}] [lindex $ifn_fol 1]
rect metal2 [expr {-$x_tg + 2.9}] [lindex $ifp_fol 0] 3.97 [lindex $ifp_fol 1]

set pairs {p n n p p n n p}
for {set k 0} {$k <= 16} {incr k} {
    set x [expr {($k - 8) * 0.48}]
    if {$k % 2 == 0} {
        strip_via $x {*}$vdd_fol
    } else {
        strip_via $x {*}[set if[lindex $pairs [expr {$k / 2}]]_fol]
    }
}

set outp_line [list [expr {$y_fol + 3.3}] [expr {$y_fol + 3.7}]]
set outn_line [list [expr {$y_fol - 3.7}] [expr {$y_fol - 3.3}]]
for {set j 0} {$j < 8} {incr j} {
    set even [expr {(2 * $j - 7.5) * 0.48}]
    set odd  [expr {$even + 0.48}]
    rect poly [expr {$even - 0.075}] [expr {$y_fol + 2.61}] [expr {$odd + 0.165}] [expr {$y_fol + 2.94}]
    rect poly [expr {$even - 0.165}] [expr {$y_fol - 2.94}] [expr {$odd + 0.075}] [expr {$y_fol - 2.61}]
    if {[lindex $pairs $j] eq "p"} {
        rect metal1 [expr {$odd - 0.145}] [expr {$y_fol + 2.66}] [expr {$odd + 0.145}] [lindex $outp_line 1]
        rect metal1 [expr {$even - 0.145}] [expr {$y_fol - 2.96}] [expr {$even + 0.145}] [expr {$y_fol - 2.66}]
    } else {
        rect metal1 [expr {$even - 0.145}] [lindex $outn_line 0] [expr {$even + 0.145}] [expr {$y_fol - 2.66}]
        rect metal1 [expr {$odd - 0.145}] [expr {$y_fol + 2.66}] [expr {$odd + 0.145}] [expr {$y_fol + 2.96}]
    }
}
rect metal1 -3.265 [lindex $outp_line 0] 3.745 [lindex $outp_line 1]
rect metal1 -2.785 [lindex $outn_line 0] 2.305 [lindex $outn_line 1]

# ---------------------------------------------------------------- transmission gates
# XTGPN/XTGPP on the left and XTGNN/XTGNP on the right are mirror images
# about the centre line: the right-hand cells are flipped and every wire is
# drawn at x = centre + mirror * u. Each side's IF trunk runs from its sink
# bus to its PMOS bus at u = 3.5, its tester trunk at u = -3.0.

proc tgate {side nfet pfet} {
    global x_tg y_fol y_tgp y_test y_testb ifp_sink ifn_sink
    set centre [expr {$side * $x_tg}]
    set mirror [expr {-$side}]
    set tag [expr {$side < 0 ? "p" : "n"}]
    set flip [expr {$side < 0 ? "" : "h"}]
    set x0 [expr {$centre + $mirror * 4.1}]

    # NMOS half: IF on the odd strips (upper bus), tester pin on the even ones
    place $nfet xtg${tag}n $centre $y_fol $flip
    set if_n [list [expr {$y_fol + 1.0}] [expr {$y_fol + 2.35}]]
    set at_n [list [expr {$y_fol - 2.35}] [expr {$y_fol - 1.0}]]
    rect metal2 $x0 [lindex $if_n 0] [expr {$centre - $mirror * 1.1}] [lindex $if_n 1]
    rect metal2 [expr {$centre + $mirror * 1.1}] [lindex $at_n 0] [expr {$centre - $mirror * 3.6}] [lindex $at_n 1]
    for {set k 0} {$k <= 4} {incr k} {
        set x [expr {$centre + $mirror * ($k - 2) * 0.48}]
        if {$k % 2} {
            strip_via $x {*}$if_n
        } else {
            strip_via $x {*}$at_n
        }
    }
    set first [expr {-1.5 * 0.48}]
    set last  [expr {1.5 * 0.48}]
    rect poly [expr {$centre + $mirror * ($first - 0.075)}] [expr {$y_fol + 3.11}] \
        [expr {$centre + $mirror * ($last + 0.165)}] [expr {$y_fol + 3.44}]
    rect poly [expr {$centre + $mirror * ($first - 0.165)}] [expr {$y_fol - 3.44}] \
        [expr {$centre + $mirror * ($last + 0.075)}] [expr {$y_fol - 3.11}]
    rect metal1 [expr {$centre + $mirror * ($first + 0.48 - 0.145)}] [expr {$y_fol + 3.16}] \
        [expr {$centre + $mirror * ($last + 0.145)}] [expr {$y_fol + 3.39}]
    rect metal1 [expr {$centre + $mirror * ($first - 0.145)}] [expr {$y_fol - 3.39}] \
        [expr {$centre + $mirror * ($last - 0.48 + 0.145)}] [expr {$y_fol - 3.16}]

    # TEST from the top gate bar up to its line
    rect metal1 [expr {$centre - 0.2}] [expr {$y_fol + 3.16}] [expr {$centre + 0.2}] [expr {$y_fol + 3.45}]
    rect via1   [expr {$centre - 0.13}] [expr {$y_fol + 3.175}] [expr {$centre + 0.13}] [expr {$y_fol + 3.435}]
    rect metal2 [expr {$centre - 0.2}] [expr {$y_fol + 3.1}] [expr {$centre + 0.2}] [lindex $y_test 1]

    # PMOS half: IF on the odd strips (upper bus), tester pin on the even ones
    place $pfet xtg${tag}p $centre $y_tgp $flip
    set if_p [list [expr {$y_tgp + 0.6}] [expr {$y_tgp + 2.4}]]
    set at_p [list [expr {$y_tgp - 2.4}] [expr {$y_tgp - 0.6}]]
    rect metal2 $x0 [lindex $if_p 0] [expr {$centre - $mirror * 2.06}] [lindex $if_p 1]
    rect metal2 [expr {$centre + $mirror * 2.06}] [lindex $at_p 0] [expr {$centre - $mirror * 3.6}] [lindex $at_p 1]
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {$centre + $mirror * ($k - 4) * 0.48}]
        if {$k % 2} {
            strip_via $x {*}$if_p
        } else {
            strip_via $x {*}$at_p
        }
    }
    set first [expr {-3.5 * 0.48}]
    set last  [expr {3.5 * 0.48}]
    rect poly [expr {$centre + $mirror * ($first - 0.075)}] [expr {$y_tgp + 3.125}] \
        [expr {$centre + $mirror * ($last + 0.165)}] [expr {$y_tgp + 3.485}]
    rect poly [expr {$centre + $mirror * ($first - 0.165)}] [expr {$y_tgp - 3.485}] \
        [expr {$centre + $mirror * ($last + 0.075)}] [expr {$y_tgp - 3.125}]
    rect metal1 [expr {$centre + $mirror * ($first + 0.48 - 0.145)}] [expr {$y_tgp + 3.205}] \
        [expr {$centre + $mirror * ($last + 0.145)}] [expr {$y_tgp + 3.435}]
    rect metal1 [expr {$centre + $mirror * ($first - 0.145)}] [expr {$y_tgp - 3.435}] \
        [expr {$centre + $mirror * ($last - 0.48 + 0.145)}] [expr {$y_tgp - 3.205}]

    # TESTB from its line up to the bottom gate bar
    rect metal1 [expr {$centre - 0.2}] [expr {$y_tgp - 3.495}] [expr {$centre + 0.2}] [expr {$y_tgp - 3.205}]
    rect via1   [expr {$centre - 0.13}] [expr {$y_tgp - 3.48}] [expr {$centre + 0.13}] [expr {$y_tgp - 3.22}]
    rect metal2 [expr {$centre - 0.2}] [lindex $y_testb 0] [expr {$centre + 0.2}] [expr {$y_tgp - 3.15}]

    # trunks: IF from the sink bus to the PMOS bus, tester pin between halves
    set x_if [expr {$centre + $mirror * 3.5}]
    set sink_bus [expr {$side < 0 ? $ifp_sink : $ifn_sink}]
    wide_trunk $x_if [lindex $sink_bus 0] [lindex $if_p 1]
    foreach bus [list $sink_bus $if_n $if_p] {
        wide_trunk_via $x_if {*}$bus
    }
    set x_at [expr {$centre - $mirror * 3.0}]
    wide_trunk $x_at [lindex $at_n 0] [lindex $at_p 1]
    wide_trunk_via $x_at {*}$at_n
    wide_trunk_via $x_at {*}$at_p
    return [list $x_if $x_at]
}

lassign [tgate -1 $tg_n $tg_p] x_ifp x_atp
lassign [tgate  1 $tg_n $tg_p] x_ifn x_atn
wide_trunk_via $x_ifn {*}$ifn_fol

# ---------------------------------------------------------------- TEST inverter
# XTIN and XTIP on the centre line between the gates, their gate contacts
# facing each other. Their drains (right strips) meet on metal2 and drop to
# the TESTB line; TEST comes up from its line on metal3 left of them.

rect metal2 [expr {-$x_tg - 0.2}] [lindex $y_test 0]  [expr {$x_tg + 0.2}] [lindex $y_test 1]
rect metal2 [expr {-$x_tg - 0.2}] [lindex $y_testb 0] [expr {$x_tg + 0.2}] [lindex $y_testb 1]

place $inv_n xinv_n 0 [expr {$y_invn + 0.155}]
place $inv_p xinv_p 0 [expr {$y_invp - 0.18}]

rect poly   -0.165 [expr {$y_invn + 0.61}] 0.165 [expr {$y_invp - 1.155}]
rect metal1 -0.145 [expr {$y_invn + 0.66}] 0.145 [expr {$y_invp - 1.205}]
rect metal1 -2.3 17.3 0.145 17.56
rect via1 -1.2 17.3 -0.94 17.56
rect metal2 -2.36 17.2 -0.85 17.66
rect via2 -2.2 17.29 -1.92 17.57
rect metal3 -2.36 [lindex $y_test 0] -1.76 17.66
rect via2 -2.2 13.16 -1.92 13.44

strip_via 0.22 [expr {$y_invn - 0.45}] [expr {$y_invn + 0.45}]
strip_via 0.22 [expr {$y_invp - 0.95}] [expr {$y_invp + 0.95}]
rect metal2 0.09 [lindex $y_testb 0] 0.35 [expr {$y_invp + 0.93}]

rect metal1 -0.335 [expr {$tap_inv - 0.15}] -0.105 [expr {$y_invn - 0.45}]
rect metal1 -0.335 [expr {$y_invp + 0.95}] -0.105 24.9

# ---------------------------------------------------------------- supply trunks
# The followers' drain bus reaches the VDD rail through two metal3 trunks,
# 1.2 um wide, one each side of the followers.

foreach x [list -$x_vdd $x_vdd] {
    wide_trunk $x [lindex $vdd_fol 0] 26.4
    wide_trunk_via $x {*}$vdd_fol
    rect metal2 [expr {$x - 0.6}] 24.85 [expr {$x + 0.6}] 26.35
    rect via1   [expr {$x - 0.5}] 24.9  [expr {$x + 0.5}] 25.45
    rect via2   [expr {$x - 0.5}] 25.8  [expr {$x + 0.5}] 26.3
}

# ---------------------------------------------------------------- labels
# Ports in the schematic's order.

pin OUTP  metal1 -1.0 [lindex $outp_line 0] 1.0 [lindex $outp_line 1] 1
pin OUTN  metal1 -1.0 [lindex $outn_line 0] 1.0 [lindex $outn_line 1] 2
pin TEST  metal2 -6.0 [lindex $y_test 0] -4.0 [lindex $y_test 1] 3
pin VBN   metal1 -2.0 [expr {$y_sink + 3.91}] 2.0 [expr {$y_sink + 4.14}] 4
pin IFP   metal3 [expr {$x_ifp - 0.6}] 3.5 [expr {$x_ifp + 0.6}] 4.5 5
pin IFN   metal3 [expr {$x_ifn - 0.6}] 3.5 [expr {$x_ifn + 0.6}] 4.5 6
pin ATP   metal3 [expr {$x_atp - 0.6}] 13.0 [expr {$x_atp + 0.6}] 14.0 7
pin ATN   metal3 [expr {$x_atn - 0.6}] 13.0 [expr {$x_atn + 0.6}] 14.0 8
pin VDD   metal1 -2.0 24.8 2.0 26.4 9
pin VSS   metal1 -2.0 -6.0 2.0 -4.6 10
pin TESTB metal2 -6.0 [lindex $y_testb 0] -4.0 [lindex $y_testb 1]

# ---------------------------------------------------------------- write

select top cell
writeall force
gds write laimix_ifbuf.gds
quit -noprompt
