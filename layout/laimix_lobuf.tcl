# ----------------------------------------------------------------------------
# laimix_lobuf.tcl   drawn LO buffer, Magic batch script
# ----------------------------------------------------------------------------

drc off
units internal
snap internal
source layout/lib/draw.tcl
set out build/layout/laimix_lobuf
file mkdir $out
cd $out
load laimix_lobuf -silent
cellname delete (UNNAMED)
cellname filepath laimix_lobuf .

# ---------------------------------------------------------------- drawing procs

proc via2_at {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
}

proc m2_line {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

proc m2_column {x y1 y2} {
    rect metal2 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
}

proc m3_line {y x1 x2} {
    rect metal3 $x1 [expr {$y - 0.23}] $x2 [expr {$y + 0.23}]
}

# ---------------------------------------------------------------- rows
# Every NMOS has its inner (gate contact) edge on y_n and every PMOS on y_p,
# so that the gate contacts face each other across the routing channel.
# Sources run out in metal1 to the rails, drains come into the channel in
# metal2. Channel tracks, bottom to top: local metal2 links between stages,
# then four metal3 lines (TESTB, TEST, FORCE, SL).

set y_vss  0.0
set y_n    9.0
set y_p    14.0
set y_vdd  22.75
set y_top  23.5

set track_local [expr {$y_n + 0.95}]
set track_testb [expr {$y_n + 1.75}]
set track_test  [expr {$y_n + 2.55}]
set track_force [expr {$y_n + 3.35}]
set track_sl    [expr {$y_n + 4.15}]

# ---------------------------------------------------------------- device procs

# centre of the diffusion in the generated cell's own frame; a one-sided
# gate contact moves it off the cell's origin
proc diffusion_centre {cell type} {
    load $cell
    box values 0um 0um 1um 1um
    set scale [expr {1.0 / [lindex [box values] 2]}]
    box values -1000000 -1000000 1000000 1000000
    select area $type
    set bounds [select bbox]
    select clear
    return [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0 * $scale}]
}

proc device {key kind w l nf} {
    global cells offsets
    if {[string match n* $kind]} {
        set model sky130::sky130_fd_pr__nfet_01v8
        set type ndiff
        set contacts {topc 1 botc 0}
    } else {
        set model sky130::sky130_fd_pr__pfet_01v8
        set type pdiff
        set contacts {topc 0 botc 1}
    }
    if {[string match *lvt $kind]} {
        append model _lvt
    }
    set cells($key) [magic::gencell_makecell $model w $w l $l nf $nf guard 0 {*}$contacts]
    set offsets($key) [diffusion_centre $cells($key) $type]
}

# NMOS hangs below y_n, PMOS stands on y_p
proc nmos {key name x w} {
    global cells offsets y_n
    place $cells($key) $name $x [expr {$y_n - $w / 2.0 - $offsets($key)}]
}

proc pmos {key name x w} {
    global cells offsets y_p
    place $cells($key) $name $x [expr {$y_p + $w / 2.0 - $offsets($key)}]
}

# source strip out to its rail
proc source_n {x w} {
    global y_n y_vss
    rect metal1 [expr {$x - 0.115}] $y_vss [expr {$x + 0.115}] [expr {$y_n - $w + 0.1}]
}

proc source_p {x w} {
    global y_p y_vdd
    rect metal1 [expr {$x - 0.115}] [expr {$y_p + $w - 0.1}] [expr {$x + 0.115}] $y_vdd
}

# via at the inner end of a drain strip
proc drain_n {x} {
    global y_n
    strip_via $x [expr {$y_n - 0.8}] [expr {$y_n - 0.1}]
}

proc drain_p {x} {
    global y_p
    strip_via $x [expr {$y_p + 0.1}] [expr {$y_p + 0.8}]
}

# NMOS drain to PMOS drain across the channel
proc drain_column {x} {
    global y_n y_p
    drain_n $x
    drain_p $x
    m2_column $x [expr {$y_n - 0.8}] [expr {$y_p + 0.8}]
}

# gate line in metal1 from the NMOS contact up to the PMOS contact
proc gate_line {x} {
    global y_n y_p
    rect metal1 [expr {$x - 0.145}] [expr {$y_n + 0.17}] [expr {$x + 0.145}] [expr {$y_p - 0.17}]
}

# metal1 bar over the inner gate contacts of a multi-finger device; short
# fingers also get a poly bar, because their contacts alternate between the
# two ends
proc gate_bar {side x1 x2 {poly 0}} {
    global y_n y_p
    if {$side eq "n"} {
        rect metal1 [expr {$x1 - 0.145}] [expr {$y_n + 0.16}] [expr {$x2 + 0.145}] [expr {$y_n + 0.39}]
        if {$poly} {
            rect poly [expr {$x1 - 0.165}] [expr {$y_n + 0.11}] [expr {$x2 + 0.165}] [expr {$y_n + 0.44}]
        }
    } else {
        rect metal1 [expr {$x1 - 0.145}] [expr {$y_p - 0.435}] [expr {$x2 + 0.145}] [expr {$y_p - 0.205}]
        if {$poly} {
            rect poly [expr {$x1 - 0.165}] [expr {$y_p - 0.485}] [expr {$x2 + 0.165}] [expr {$y_p - 0.11}]
        }
    }
}

# The far-side gate contacts of a multi-finger device are left unrouted;
# their metal1 is grown to the minimum area.
proc far_contact {side x w} {
    global y_n y_p
    if {$side eq "n"} {
        set edge [expr {$y_n - $w}]
        rect metal1 [expr {$x - 0.145}] [expr {$edge - 0.49}] [expr {$x + 0.145}] [expr {$edge - 0.16}]
    } else {
        set edge [expr {$y_p + $w}]
        rect metal1 [expr {$x - 0.145}] [expr {$edge + 0.205}] [expr {$x + 0.145}] [expr {$edge + 0.535}]
    }
}

# gate input: a metal1 jog from the gate line to x_port, then via1 to a
# metal2 pad and, for a metal3 line, via2
proc gate_port {x_gate x_port y {layer metal2}} {
    set x1 [expr {min($x_port - 0.2, $x_gate - 0.145)}]
    set x2 [expr {max($x_port + 0.2, $x_gate + 0.145)}]
    rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect via1   [expr {$x_port - 0.13}] [expr {$y - 0.13}] [expr {$x_port + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x_port - 0.2}] [expr {$y - 0.2}] [expr {$x_port + 0.2}] [expr {$y + 0.2}]
    if {$layer eq "metal3"} {
        via2_at $x_port $y
    }
}

# ---------------------------------------------------------------- devices
# Each w below is one finger; the schematic gives the total.

device in_n      nlvt 4  0.15 1
device in_p      plvt 6  0.35 2
device limit_n   n    2  0.15 1
device limit_p   plvt 6  0.35 1
device nand1_n   n    6  0.15 1
device nand1_p   p    4  0.15 1
device nand2_n   n    2  0.15 1
device nand2_p   p    2  0.15 1
device nand3_n   n    8  0.15 1
device nand3_p   p    8  0.15 1
device pre_n     n    6  0.15 2
device pre_p     p    6  0.15 2
device drive_n   n    4  0.15 2
device drive_p   p    6  0.15 8
device control_n n    1  0.15 1
device control_p p    2  0.15 1

set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 20 l 20]
set res [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l 20 guard 0]

# ---------------------------------------------------------------- one phase
# Drawn once and placed twice. The chain runs left to right from the coupling
# capacitor to the drivers, and the phase's right edge (x_edge) faces the
# block's centre line.

load laimix_lophase -silent
cellname filepath laimix_lophase .

# columns: input inverter, limiter, three NAND gates (left column the input
# next to VSS in the stack), pre-driver, driver
set x_in     0.0
set x_limit  2.0
set x_nand1  3.8
set x_nand2  7.2
set x_nand3  10.6
set x_pre    14.2
set x_drive  17.6
set x_edge   20.4
set nand_pitch 1.6

# input inverter; the NMOS is shifted so that its drain lines up with the
# PMOS's middle strip
set x_in_n [expr {$x_in - 0.22}]
nmos in_n xi1n $x_in_n 4
pmos in_p xi1p $x_in 6
source_n [expr {$x_in_n - 0.22}] 4
source_p [expr {$x_in - 0.64}] 6
source_p [expr {$x_in + 0.64}] 6
gate_bar p [expr {$x_in - 0.32}] [expr {$x_in + 0.32}]
gate_line $x_in_n
drain_column $x_in

# limiting inverter, likewise aligned on the drain
set x_limit_n [expr {$x_limit + 0.1}]
nmos limit_n xi2n $x_limit_n 2
pmos limit_p xi2p $x_limit 6
source_n [expr {$x_limit_n - 0.22}] 2
source_p [expr {$x_limit - 0.32}] 6
gate_line $x_limit_n
drain_column [expr {$x_limit + 0.32}]
gate_port $x_limit_n [expr {$x_limit_n - 0.8}] $track_local
m2_line $track_local [expr {$x_in - 0.16}] [expr {$x_limit_n - 0.8}]

# NAND gate of two columns, left at x: the NMOS stack is VSS, left gate, the
# shared node, right gate, output; the PMOS pair has the output on both outer
# strips and VDD in the middle
proc nand {name key_n key_p x w_n w_p} {
    global nand_pitch y_n y_p
    set right [expr {$x + $nand_pitch}]
    nmos $key_n x${name}nb $x $w_n
    nmos $key_n x${name}n  $right $w_n
    pmos $key_p x${name}pb $x $w_p
    pmos $key_p x${name}p  $right $w_p

    # stack node, joined below the diffusion
    set bottom [expr {$y_n - $w_n}]
    foreach strip [list [expr {$x + 0.22}] [expr {$right - 0.22}]] {
        rect metal1 [expr {$strip - 0.115}] [expr {$bottom - 0.6}] [expr {$strip + 0.115}] [expr {$bottom + 0.1}]
    }
    rect metal1 [expr {$x + 0.105}] [expr {$bottom - 0.6}] [expr {$right - 0.105}] [expr {$bottom - 0.3}]

    source_n [expr {$x - 0.22}] $w_n
    source_p [expr {$x + 0.22}] $w_p
    source_p [expr {$right - 0.22}] $w_p

    # output: both PMOS drains on a metal2 bar, the NMOS drain up to it
    set out [expr {$right + 0.22}]
    drain_column $out
    drain_p [expr {$x - 0.22}]
    rect metal2 [expr {$x - 0.38}] [expr {$y_p + 0.1}] [expr {$out + 0.16}] [expr {$y_p + 0.8}]

    gate_line $x
    gate_line $right
    return $out
}

set x_nand1_out [nand s1 nand1_n nand1_p $x_nand1 6 4]
set x_nand2_out [nand s2 nand2_n nand2_p $x_nand2 2 2]
set x_nand3_out [nand s3 nand3_n nand3_p $x_nand3 8 8]

# NAND1: TESTB (left) and Z from the limiter (right)
gate_port $x_nand1 [expr {$x_nand1 - 0.8}] $track_testb metal3
set x_port [expr {$x_nand1 + $nand_pitch - 0.8}]
gate_port [expr {$x_nand1 + $nand_pitch}] $x_port $track_local
m2_line $track_local [expr {$x_limit + 0.32 - 0.16}] $x_port

# NAND2: TEST (left) and FORCE (right), both static lines from the centre
gate_port $x_nand2 [expr {$x_nand2 - 0.8}] $track_test metal3
gate_port [expr {$x_nand2 + $nand_pitch}] [expr {$x_nand2 + $nand_pitch - 0.8}] $track_force metal3

# NAND3: SF from NAND2 (left) and SL from NAND1 over NAND2 (right)
set x_port [expr {$x_nand3 - 0.8}]
gate_port $x_nand3 $x_port $track_local
m2_line $track_local [expr {$x_nand2_out - 0.16}] $x_port
set x_port [expr {$x_nand3 + $nand_pitch - 0.8}]
gate_port [expr {$x_nand3 + $nand_pitch}] $x_port $track_sl metal3
via2_at $x_nand1_out $track_sl
m3_line $track_sl [expr {$x_nand1_out - 0.23}] [expr {$x_port + 0.23}]

# two-finger device: outer strips are the source, the middle one the drain.
# The far-side gate contacts block one source strip, so the sources are
# joined in metal2 and the other strip runs out to the rail.
proc pair_n {key name x w} {
    global y_n
    nmos $key $name $x $w
    set y1 [expr {$y_n - $w + 0.1}]
    set y2 [expr {$y_n - $w + 0.8}]
    strip_via [expr {$x - 0.48}] $y1 $y2
    strip_via [expr {$x + 0.48}] $y1 $y2
    rect metal2 [expr {$x - 0.64}] $y1 [expr {$x + 0.64}] $y2
    source_n [expr {$x + 0.48}] $w
    gate_bar n [expr {$x - 0.24}] [expr {$x + 0.24}] 1
    far_contact n [expr {$x - 0.24}] $w
}

# pre-driver
pair_n pre_n xd1n $x_pre 6
pmos pre_p xd1p $x_pre 6
set y1 [expr {$y_p + 6 - 0.8}]
set y2 [expr {$y_p + 6 - 0.1}]
strip_via [expr {$x_pre - 0.48}] $y1 $y2
strip_via [expr {$x_pre + 0.48}] $y1 $y2
rect metal2 [expr {$x_pre - 0.64}] $y1 [expr {$x_pre + 0.64}] $y2
source_p [expr {$x_pre - 0.48}] 6
gate_bar p [expr {$x_pre - 0.24}] [expr {$x_pre + 0.24}] 1
far_contact p [expr {$x_pre + 0.24}] 6
gate_line [expr {$x_pre - 0.24}]
drain_column $x_pre
set x_port [expr {$x_pre - 1.04}]
gate_port [expr {$x_pre - 0.24}] $x_port $track_local
m2_line $track_local [expr {$x_nand3_out - 0.16}] $x_port

# driver: the PMOS has eight fingers, drains on the odd strips
pair_n drive_n xd2n $x_drive 4
pmos drive_p xd2p $x_drive 6
set source_y1 [expr {$y_p + 6 - 0.8}]
set source_y2 [expr {$y_p + 6 - 0.1}]
set drain_y1  [expr {$y_p + 0.1}]
set drain_y2  [expr {$y_p + 0.8}]
for {set k 0} {$k <= 8} {incr k} {
    set x [expr {$x_drive + ($k - 4) * 0.48}]
    if {$k % 2} {
        strip_via $x $drain_y1 $drain_y2
    } else {
        strip_via $x $source_y1 $source_y2
    }
}
set x_stub [expr {$x_drive + 2.4}]
rect metal2 [expr {$x_drive - 2.08}] $source_y1 [expr {$x_stub + 0.2}] $source_y2
rect metal2 [expr {$x_drive - 1.6}] $drain_y1 [expr {$x_drive + 1.6}] $drain_y2
source_p [expr {$x_drive - 1.92}] 6
rect metal1 [expr {$x_stub - 0.15}] $source_y1 [expr {$x_stub + 0.15}] $y_vdd
rect via1 [expr {$x_stub - 0.13}] [expr {$source_y1 + 0.05}] [expr {$x_stub + 0.13}] [expr {$source_y2 - 0.05}]
gate_bar p [expr {$x_drive - 1.68}] [expr {$x_drive + 1.68}] 1
foreach finger {-1.2 -0.24 0.72 1.68} {
    far_contact p [expr {$x_drive + $finger}] 6
}
gate_line [expr {$x_drive - 0.24}]
drain_n $x_drive
m2_column $x_drive [expr {$y_n - 0.8}] $drain_y2
set x_port [expr {$x_drive - 1.04}]
gate_port [expr {$x_drive - 0.24}] $x_port $track_local
m2_line $track_local [expr {$x_pre - 0.16}] $x_port

# output trunk, up through the PMOS row to the top edge
via2_at $x_drive [expr {$y_p + 0.45}]
rect metal3 [expr {$x_drive - 0.3}] [expr {$y_p + 0.1}] [expr {$x_drive + 0.3}] $y_top

# static lines to the centre
m3_line $track_testb [expr {$x_nand1 - 1.03}] $x_edge
m3_line $track_test  [expr {$x_nand2 - 1.03}] $x_edge
m3_line $track_force [expr {$x_nand2 + $nand_pitch - 1.03}] $x_edge

# ---------------------------------------------------------------- coupling and bias
# The bottom plate (metal3) is X and the top plate (metal4) the LO input.
# The feedback resistor lies under the capacitor, its X end tied up to the
# bottom plate and its FB end next to the Y pin.

set x_cap [expr {$x_in - 2.4 - 10.93}]
set y_cap [expr {($y_vss + $y_vdd) / 2.0}]
place $cap xcc $x_cap $y_cap

set x_res [expr {$x_in - 2.6 - 12.05}]
set y_res $track_local
place $res xrf $x_res $y_res 90

# X end up to the bottom plate, outside the capacitor's own area
set x_end [expr {$x_res - 11.0}]
rect metal1 [expr {$x_end - 0.7}] [expr {$y_res - 0.2}] [expr {$x_end + 0.7}] [expr {$y_res + 0.2}]
rect via1   [expr {$x_end - 0.6}] [expr {$y_res - 0.13}] [expr {$x_end + 0.6}] [expr {$y_res + 0.13}]
set x_via [expr {$x_cap - 10.93 - 0.6}]
m2_line $y_res [expr {$x_end - 0.7}] [expr {$x_via + 0.2}]
via2_at $x_via $y_res
m3_line $y_res $x_via [expr {$x_cap - 10.93 + 0.1}]

# bottom plate to the input inverter's gate
set x_port [expr {$x_in_n - 1.0}]
gate_port $x_in_n $x_port $track_testb metal3
m3_line $track_testb [expr {$x_cap + 10.5}] [expr {$x_port + 0.23}]

# Y out to its pin beside FB
m2_line $track_local -2.0 [expr {$x_in + 0.16}]

# ---------------------------------------------------------------- block
# XP on the left as drawn, XN mirrored about the centre line, so GP and GN
# leave on metal3 at the same height and with the same length.

load laimix_lobuf

set x_offset [expr {$x_edge + 2.6}]
place laimix_lophase xp [expr {-$x_offset}] 0
place laimix_lophase xn $x_offset 0 h

proc left  {x} { global x_offset; return [expr {$x - $x_offset}] }
proc right {x} { global x_offset; return [expr {$x_offset - $x}] }

# ---------------------------------------------------------------- taps and rails
# One tap strip of each kind under both phases and the control inverters.

set x_rail [expr {$x_offset + 1.6}]
ptap -$x_rail $x_rail $y_vss
ntap [expr {-$x_rail + 0.3}] [expr {$x_rail - 0.3}] $y_vdd
rect nwell [expr {-$x_rail}] [expr {$y_p - 1.0}] $x_rail [expr {$y_vdd + 0.55}]

# ---------------------------------------------------------------- control inverters
# LOPOL's inverter left of the centre line: LOPOLB leaves to the left for
# XP and LOPOL comes in from XN. TEST's inverter on the right, on lines that
# cross the centre.

set x_lopol -1.2
set x_test   1.2

nmos control_n xpn $x_lopol 1
pmos control_p xpp $x_lopol 2
source_n [expr {$x_lopol + 0.22}] 1
source_p [expr {$x_lopol + 0.22}] 2
gate_line $x_lopol
drain_column [expr {$x_lopol - 0.22}]
via2_at [expr {$x_lopol - 0.22}] $track_force
gate_port $x_lopol [expr {$x_lopol + 0.8}] $track_force metal3

nmos control_n xtn $x_test 1
pmos control_p xtp $x_test 2
source_n [expr {$x_test - 0.22}] 1
source_p [expr {$x_test - 0.22}] 2
gate_line $x_test
drain_column [expr {$x_test + 0.22}]
via2_at [expr {$x_test + 0.22}] $track_testb
gate_port $x_test [expr {$x_test - 0.8}] $track_test metal3

set x_join [expr {$x_offset - $x_edge + 0.3}]
m3_line $track_testb -$x_join $x_join
m3_line $track_test  -$x_join $x_join
m3_line $track_force -$x_join [expr {$x_lopol - 0.22 + 0.23}]
m3_line $track_force [expr {$x_lopol + 0.8 - 0.23}] $x_join

# ---------------------------------------------------------------- labels
# Ports in the schematic's order.

set x_plate [expr {$x_cap - 10.535}]
painted_pin LOP    metal4 [left [expr {$x_plate - 1.2}]] [expr {$y_cap - 1.0}] [left [expr {$x_plate + 0.2}]] [expr {$y_cap + 1.0}] 1
painted_pin LON    metal4 [right [expr {$x_plate - 1.2}]] [expr {$y_cap - 1.0}] [right [expr {$x_plate + 0.2}]] [expr {$y_cap + 1.0}] 2
painted_pin TEST   metal3 -0.3 [expr {$track_test - 0.23}] 0.3 [expr {$track_test + 0.23}] 3
painted_pin LOPOL  metal3 0.6 [expr {$track_force - 0.23}] 1.2 [expr {$track_force + 0.23}] 4
painted_pin GP     metal3 [left [expr {$x_drive - 0.3}]] [expr {$y_top - 0.6}] [left [expr {$x_drive + 0.3}]] $y_top 5
painted_pin GN     metal3 [right [expr {$x_drive - 0.3}]] [expr {$y_top - 0.6}] [right [expr {$x_drive + 0.3}]] $y_top 6
painted_pin LOP_Y  metal2 [left -2.0] [expr {$track_local - 0.2}] [left -1.6] [expr {$track_local + 0.2}] 7
painted_pin LOP_FB metal1 [left -3.2] [expr {$y_res - 0.12}] [left -2.7] [expr {$y_res + 0.12}] 8
painted_pin LON_Y  metal2 [right -2.0] [expr {$track_local - 0.2}] [right -1.6] [expr {$track_local + 0.2}] 9
painted_pin LON_FB metal1 [right -3.2] [expr {$y_res - 0.12}] [right -2.7] [expr {$y_res + 0.12}] 10
painted_pin VDD    metal1 -2.0 [expr {$y_vdd - 0.15}] 2.0 [expr {$y_vdd + 0.15}] 11
painted_pin VSS    metal1 -2.0 [expr {$y_vss - 0.15}] 2.0 [expr {$y_vss + 0.15}] 12

# ---------------------------------------------------------------- write

select top cell
writeall force
gds write laimix_lobuf.gds
quit -noprompt
