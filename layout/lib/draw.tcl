# ----------------------------------------------------------------------------
# draw.tcl   drawing procedures shared by the block scripts in layout/
# ----------------------------------------------------------------------------
# Coordinates are in um and snap to the 5 nm grid. Each block script sources
# this file from the repository's top folder, before it moves into its
# build folder.

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# a rectangle given by any two opposite corners
proc rect {layer x1 y1 x2 y2} {
    set left   [grid [expr {min($x1, $x2)}]]
    set right  [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top    [grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# an instance with its origin at (x, y), turned by Magic's orient when given
proc place {cell name x y {orient {}}} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    if {$orient eq {}} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    identify $name
}

# via1 onto a source or drain strip, spanning a bus; the strip is widened
# under it because the kit's strips are narrower than a via
proc strip_via {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {$y1 + 0.02}] [expr {$x + 0.13}] [expr {$y2 - 0.02}]
    rect via1   [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
}

# via2 from a bus up to a trunk, half a width either side of x
proc trunk_via {x y1 y2 {half 0.2}} {
    rect via2 [expr {$x - $half}] [expr {$y1 + 0.06}] [expr {$x + $half}] [expr {$y2 - 0.06}]
}

proc trunk {x y1 y2 {half 0.3}} {
    rect metal3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc ptap {x1 x2 y} {
    rect psd    $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect li     [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect psc    [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    rect mcon   [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

proc ntap {x1 x2 y} {
    rect nsd    $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect li     [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect nsc    [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    rect mcon   [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# via1 onto a gate contact; the contact's metal1 is widened away from the
# diffusion, on the side given by out (1 up, -1 down)
proc pad_via {x ybar out} {
    if {$out > 0} {
        set lo $ybar
        set hi [expr {$ybar + 0.29}]
    } else {
        set lo [expr {$ybar - 0.29}]
        set hi $ybar
    }
    rect metal1 [expr {$x - 0.2}] $lo [expr {$x + 0.2}] $hi
    rect via1   [expr {$x - 0.13}] [expr {$lo + 0.015}] [expr {$x + 0.13}] [expr {$hi - 0.015}]
}

# label on metal in the top cell, made a port when given an index
proc pin {name layer x1 y1 x2 y2 {index {}}} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    if {$index ne {}} {
        port make $index
    }
}

# a pin that paints its own metal pad first
proc painted_pin {name layer x1 y1 x2 y2 {index {}}} {
    rect $layer $x1 $y1 $x2 $y2
    pin $name $layer $x1 $y1 $x2 $y2 $index
}

# A dummy sits on its own diffusion with drain, gate and source on one rail,
# so LVS drops it. Its strips run to the rail's tap strip and its gate
# contact is tied to the strips on the far side. A one-sided gate contact
# moves the generated cell's origin off the diffusion centre (0.155 um for
# the nfets, 0.18 um for the pfets), so the dummy is placed by its diffusion.
proc nfet_dummy {cell name x y w offset tap} {
    place $cell $name $x [expr {$y + 0.155}]
    set top [expr {$y + $w / 2.0}]
    set bottom [expr {$y - $w / 2.0}]
    foreach side {-1 1} {
        set strip [expr {$x + $side * $offset}]
        rect metal1 [expr {$strip - 0.115}] [expr {$tap - 0.15}] [expr {$strip + 0.115}] $bottom
    }
    rect metal1 [expr {$x - $offset - 0.115}] [expr {$top - 0.06}] [expr {$x + $offset + 0.115}] [expr {$top + 0.39}]
}

proc pfet_dummy {cell name x y w offset tap} {
    place $cell $name $x [expr {$y - 0.18}]
    set top [expr {$y + $w / 2.0}]
    set bottom [expr {$y - $w / 2.0}]
    foreach side {-1 1} {
        set strip [expr {$x + $side * $offset}]
        rect metal1 [expr {$strip - 0.115}] $top [expr {$strip + 0.115}] [expr {$tap + 0.15}]
    }
    rect metal1 [expr {$x - $offset - 0.115}] [expr {$bottom - 0.435}] [expr {$x + $offset + 0.115}] [expr {$bottom + 0.06}]
}

# buses and strip vias of a two-device row on one diffusion
# Odd strips go to the rail, and the even ones alternate between the devices'
# drains, first bus A, then bus B.
proc shared_row {fingers pitch span rail_edge a_bus b_bus rail_bus} {
    rect metal2 -$span [lindex $a_bus 0] $span [lindex $a_bus 1]
    rect metal2 -$span [lindex $b_bus 0] $span [lindex $b_bus 1]
    rect metal2 -$rail_edge [lindex $rail_bus 0] $rail_edge [lindex $rail_bus 1]
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {($k - $fingers / 2) * $pitch}]
        if {$k % 2} {
            strip_via $x {*}$rail_bus
        } elseif {($k / 2) % 2 == 0} {
            strip_via $x {*}$a_bus
        } else {
            strip_via $x {*}$b_bus
        }
    }
}
