# QVCO active core layout
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/qvco_core.tcl

set out [file join [file dirname [info script]] qvco_core]
set column_width 42.0
set core_gap 12.0
set core_pitch [expr {2 * $column_width + $core_gap}]
set bank_bits {2 45.5 7.95 8 1 56.5 5.56 4 0 67.5 3.88 2}
set groups {1 84 15.64 6 2 111 14.25 5 3 138 14.25 5 4 165 15.64 6}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint metal from layer lo to hi over one box with the vias between them
proc stack {x1 y1 x2 y2 lo hi} {
    set vias {- via1 via2 via3 via4}
    for {set m $lo} {$m <= $hi} {incr m} {
        rect m$m $x1 $y1 $x2 $y2
    }
    for {set m $lo} {$m < $hi} {incr m} {
        set inset [expr {$m == 4 ? 0.2 : 0.1}]
        rect [lindex $vias $m] [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

proc place {device name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
}

# NMOS with drain and source buses on metal2 and both gate bars tied at one side
# Odd diffusion columns are drains. Returns the bus and tie rectangles.
# The generator's full-height metal1 columns are left out and each column gets metal1 under its own
# bus only, which halves the finger metal that faces the other terminal (drain to source 25 to 11 fF
# on a pair transistor).
proc nmos {name x y w nf {reach 0.0} {tie_side left}} {
    place nfet_01v8_lvt $name $x $y w $w l 0.15 nf $nf viasrc 0 viadrn 0
    set diff_low [expr {$y + 0.785}]
    set diff_high [expr {$diff_low + $w}]
    set split [expr {$diff_low + $w / 2.0}]
    set source [list [expr {$x + 0.355}] [expr {$diff_low + 0.1}] [expr {$x + 0.785 + 0.48 * $nf + $reach}] [expr {$split - 0.15}]]
    set drain [list [expr {$x + 0.355}] [expr {$split + 0.15}] [expr {$x + 0.785 + 0.48 * $nf + $reach}] [expr {$diff_high - 0.1}]]

    # strap the diffusion columns
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x + 0.57 + 0.48 * $i}]
        set bus [expr {$i % 2 ? $drain : $source}]
        lassign $bus bx1 by1 bx2 by2
        rect m1 [expr {$cx - 0.16}] [expr {$by1 + 0.05}] [expr {$cx + 0.16}] [expr {$by2 - 0.05}]
        rect mcon [expr {$cx - 0.085}] [expr {$by1 + 0.11}] [expr {$cx + 0.085}] [expr {$by2 - 0.11}]
        rect via1 [expr {$cx - 0.13}] [expr {$by1 + 0.11}] [expr {$cx + 0.13}] [expr {$by2 - 0.11}]
    }
    rect m2 {*}$source
    rect m2 {*}$drain

    # join the gate contacts, which alternate between bottom and top
    set first_pad [expr {$x + 0.665}]
    set last_bottom [expr {$x + 0.955 + 0.48 * (2 * (($nf - 1) / 2))}]
    set last_top [expr {$x + 0.955 + 0.48 * (2 * ($nf / 2) - 1)}]
    set bottom_bar [expr {$y + 0.395}]
    set top_bar [expr {$y + $w + 0.945}]
    if {$tie_side eq "left"} {
        set tie_x [expr {$x - 1.0}]
        rect m1 $tie_x $bottom_bar $last_bottom [expr {$bottom_bar + 0.23}]
        rect m1 $tie_x $top_bar $last_top [expr {$top_bar + 0.23}]
    } else {
        set tie_x [expr {$x + 1.74 + 0.48 * $nf}]
        rect m1 $first_pad $bottom_bar [expr {$tie_x + 0.4}] [expr {$bottom_bar + 0.23}]
        rect m1 [expr {$first_pad + 0.48}] $top_bar [expr {$tie_x + 0.4}] [expr {$top_bar + 0.23}]
    }
    set tie [list $tie_x $bottom_bar [expr {$tie_x + 0.4}] [expr {$top_bar + 0.23}]]
    rect m1 {*}$tie
    return [list $source $drain $tie]
}

# Varactor row: gates joined by the top bar, wells through the shields to metal2
# Returns the top bar and the metal2 bus rectangles.
# The rows go without the generator's guard ring, because each well is grown by 0.15 um
# past the gate contacts (varac.5) and would then reach the ring's tap. Each gate is
# contacted at its top end only, which keeps the bottom pad's wiring off the group node.
proc varactor_row {name x y w nf bar_left bus_right} {
    place cap_var_lvt $name [expr {$x + 0.285}] [expr {$y + 0.285}] w $w l 0.25 nf $nf guard 0 botc 0
    set bar [list $bar_left [expr {$y + $w + 0.755}] [expr {$x + 1.22 + 2.85 * ($nf - 1)}] [expr {$y + $w + 0.985}]]
    set bus [list [expr {$x + 0.5}] [expr {$y + 0.8}] $bus_right [expr {$y + $w + 0.39}]]
    rect m1 {*}$bar
    for {set i 0} {$i < $nf} {incr i} {
        set fx [expr {$x + 2.85 * $i}]
        rect via1 [expr {$fx + 0.7}] [expr {$y + 0.9}] [expr {$fx + 1.45}] [expr {$y + $w + 0.29}]
        rect nwell [expr {$fx + 0.285}] [expr {$y + 0.2}] [expr {$fx + 1.865}] [expr {$y + $w + 1.2}]
    }
    rect m2 {*}$bus
    return [list $bar $bus]
}

# Place a square MIM capacitor and return its top plate on metal4
# The generator's size limit is raised from 30 um, because the source capacitors are 31.4 um.
proc mim {name x y side} {
    place cap_mim_m3_1 $name $x $y w $side l $side wmax 40 lmax 40
    return [list [expr {$x + 0.395}] [expr {$y + 0.395}] [expr {$x + $side + 0.005}] [expr {$y + $side + 0.005}]]
}

# Place a vertical poly resistor and return its bottom and top pad centres
proc resistor {device name x y length} {
    place $device $name $x $y l $length
    set cx [expr {$x + ([string match *0p69 $device] ? 0.91 : 0.74)}]
    return [list $cx [expr {$y + 1.65}] $cx [expr {$y + $length + 3.64}]]
}

# Stack metal1 up to metal hi on a resistor pad
proc pad_stack {cx cy hi} {
    stack [expr {$cx - 0.5}] [expr {$cy - 0.6}] [expr {$cx + 0.5}] [expr {$cy + 0.6}] 1 $hi
}

# Build one tank column, drawn for the p side of the I core
proc column {width} {
    global bank_bits groups
    cellname create qvco_column
    load qvco_column

    # place the source capacitor and ground its bottom plate
    mim cs 4 0 31.4
    rect m4 36.76 0.06 $width 31.74
    rect m3 38.4 30.0 $width 44.2
    rect via3 38.6 30.2 39.8 31.5
    rect via2 38.6 43.2 39.8 44.0

    # place the pair and the gate capacitor, and join the gates to its top plate
    lassign [nmos pair 4 35.5 5 24 0.4 right] source drain tie
    mim cg 24 35.2 6.5
    rect m1 [lindex $tie 0] 37.9 19.7 39.5
    stack 18.1 37.9 19.7 39.5 1 4
    rect m4 18.1 37.9 25.0 39.5
    rect m4 31.86 40.4 $width 41.8
    rect via3 38.6 40.6 39.8 41.6

    # take the pair source to its capacitor and the drain up to metal5
    stack 5.0 36.4 6.6 [lindex $source 3] 2 4
    rect m4 5.0 31.0 6.6 [lindex $source 3]
    stack 8.0 [lindex $drain 1] 10.4 [lindex $drain 3] 2 5
    rect m5 8.0 [lindex $drain 1] 10.4 47.4
    rect m5 8.0 45.0 33.4 47.4

    # tie the substrate ring of the pair to ground
    rect li 6.0 41.985 7.0 42.6
    rect m1 6.0 42.0 7.0 44.2
    rect mcon 6.3 42.15 6.7 42.45
    rect via1 6.1 43.2 6.9 44.0

    # run the ground rail
    rect m2 0 43.0 $width 44.2

    # run ct and the ground spine through the bank
    rect m2 0.4 44.5 $width 45.2
    rect m3 0.6 44.5 1.6 73.5
    rect via2 0.7 44.6 1.5 45.1
    rect m3 24.0 43.4 25.0 73.0
    rect via2 24.1 43.5 24.9 44.1
    foreach {bit base side fingers} $bank_bits {
        rect m2 0 [expr {$base + 0.2}] $width [expr {$base + 0.9}]
        place res_xhigh_po_0p35 rk$bit 2.2 [expr {$base + 4.5}] l 15
        select cell rk$bit
        rotate 90
        set pad_y [expr {$base + 5.24}]

        # take the bias resistor to ct
        stack 3.0 [expr {$pad_y - 0.5}] 4.4 [expr {$pad_y + 0.5}] 1 3
        rect m3 0.6 [expr {$pad_y - 0.5}] 4.4 [expr {$pad_y + 0.5}]

        # put the switch gate on the bank rail and its source on the ground spine
        lassign [nmos sk$bit 23.6 [expr {$base + 1.5}] 6.75 $fingers] source drain tie
        rect m1 22.45 [expr {$base + 0.2}] 23.15 [expr {$base + 0.9}]
        rect m1 22.6 [expr {$base + 0.2}] 23.0 [lindex $tie 3]
        rect via1 22.55 [expr {$base + 0.3}] 23.05 [expr {$base + 0.8}]
        rect m2 24.0 [lindex $source 1] [lindex $source 2] [lindex $source 3]
        rect via2 24.1 [expr {[lindex $source 1] + 0.1}] 24.9 [expr {[lindex $source 3] - 0.1}]

        # join the switch drain, the resistor and the capacitor bottom plate
        stack 19.9 [expr {$pad_y - 0.5}] 21.5 [expr {$pad_y + 0.5}] 1 2
        rect m2 19.9 [expr {$pad_y - 0.5}] 21.5 [lindex $drain 3]
        rect m2 19.9 [lindex $drain 1] 29.7 [lindex $drain 3]
        stack 28.7 [lindex $drain 1] 29.7 [lindex $drain 3] 2 3
        rect m3 28.7 [expr {$base + 1.5}] 30.2 [lindex $drain 3]
        set plate [mim ck$bit 30.0 [expr {$base + 1.5}] $side]
        lappend trunk_taps $plate
    }

    # place the proportional varactor with its gates on the tank and its wells on vp
    lassign [varactor_row vp 20 79.5 1.5 2 20.5 25.2] bar bus
    rect m1 21.0 [lindex $bar 1] 33.4 [lindex $bar 3]
    stack 31.0 80.5 33.4 82.9 1 5
    rect m2 0.4 [lindex $bus 1] 21.0 [lindex $bus 3]
    rect m3 0.4 [lindex $bus 1] 1.0 192.0
    rect via2 0.5 [expr {[lindex $bus 1] + 0.1}] 0.9 [expr {[lindex $bus 3] - 0.1}]

    # build each integral group from four varactor rows, its coupling capacitor and bias resistor
    rect m3 18.4 85.0 19.0 194.3
    foreach {group base side fingers} $groups {
        for {set row 0} {$row < 4} {incr row} {
            set row_y [expr {$base + 1.0 + 4.6 * $row}]
            lassign [varactor_row vi${group}_$row 1.6 $row_y 2 $fingers 0.6 19.0] bar bus
            rect via2 18.45 [expr {[lindex $bus 1] + 0.15}] 18.95 [expr {[lindex $bus 3] - 0.15}]
            lappend bars $bar
        }
        rect m1 0.6 [lindex $bars 0 1] 1.0 [lindex $bars end 3]
        set bars {}
        set int_y [expr {$base + 4.3}]
        rect m1 0.45 $int_y 1.15 [expr {$int_y + 1.0}]
        rect via1 0.55 [expr {$int_y + 0.1}] 1.05 [expr {$int_y + 0.9}]
        rect m2 0.45 $int_y 20.7 [expr {$int_y + 1.0}]
        stack 19.8 $int_y 20.7 [expr {$int_y + 1.0}] 2 3
        rect m3 19.8 $int_y 21.2 [expr {$int_y + 1.0}]
        set plate [mim ci$group 21.0 [expr {$base + 0.5}] $side]
        lappend trunk_taps $plate

        # take the bias resistor from the group node to its reference rail
        lassign [resistor res_high_po_0p35 ri$group 39.6 [expr {$base + 0.3}] 21] bx by tx ty
        pad_stack $bx $by 3
        rect m3 [expr {21.0 + $side}] [expr {$by - 0.6}] [expr {$bx + 0.5}] [expr {$by + 0.6}]
        rect m1 [expr {$tx - 0.35}] [expr {$ty - 0.9}] [expr {$tx + 0.35}] [expr {$ty + 0.9}]
        rect via1 [expr {$tx - 0.25}] [expr {$ty - 0.7}] [expr {$tx + 0.25}] [expr {$ty + 0.7}]
        rect m2 0 [expr {$ty - 0.7}] $width [expr {$ty + 0.7}]
    }

    # Run the tank trunk on metal5 and tap each top plate beside the capacitor, because
    # via4 may not overlap the plate contacts.
    rect m5 31.0 45.0 33.4 [expr {$base + 20.0}]
    foreach plate $trunk_taps {
        set edge [lindex $plate 3]
        rect m4 31.0 $edge 33.4 [expr {$edge + 2.2}]
        rect via4 31.2 [expr {$edge + 0.7}] 33.2 [expr {$edge + 2.0}]
    }
}

# Place the winding switch and feed resistors of one core above its columns
proc core_strip {x0 y0} {
    # join vi and vp across the two columns
    rect m2 [expr {$x0 + 9.5}] [expr {$y0 + 0.5}] [expr {$x0 + 65.6}] [expr {$y0 + 1.3}]
    rect m3 [expr {$x0 + 18.4}] [expr {$y0 - 3.0}] [expr {$x0 + 19.0}] [expr {$y0 + 1.3}]
    rect m3 [expr {$x0 + 65.0}] [expr {$y0 - 3.0}] [expr {$x0 + 65.6}] [expr {$y0 + 1.3}]
    rect via2 [expr {$x0 + 18.45}] [expr {$y0 + 0.6}] [expr {$x0 + 18.95}] [expr {$y0 + 1.2}]
    rect via2 [expr {$x0 + 65.05}] [expr {$y0 + 0.6}] [expr {$x0 + 65.55}] [expr {$y0 + 1.2}]
    rect m3 [expr {$x0 + 0.4}] [expr {$y0 - 6.0}] [expr {$x0 + 1.0}] [expr {$y0 + 2.6}]
    rect m3 [expr {$x0 + 83.0}] [expr {$y0 - 6.0}] [expr {$x0 + 83.6}] [expr {$y0 + 2.6}]
    rect m2 [expr {$x0 + 0.4}] [expr {$y0 + 1.8}] [expr {$x0 + 83.6}] [expr {$y0 + 2.6}]
    rect via2 [expr {$x0 + 0.45}] [expr {$y0 + 1.9}] [expr {$x0 + 0.95}] [expr {$y0 + 2.5}]
    rect via2 [expr {$x0 + 83.05}] [expr {$y0 + 1.9}] [expr {$x0 + 83.55}] [expr {$y0 + 2.5}]

    # feed vi from v_int and vp from v_prop
    set feeds {ri 10.0 0.5 0.9 rp 14.0 1.8 2.2}
    foreach {name dx rail_low rail_high} $feeds {
        lassign [resistor res_high_po_0p35 f$name[expr {int($x0)}] [expr {$x0 + $dx}] [expr {$y0 + 4.0}] 10] bx by tx ty
        pad_stack $bx $by 3
        rect m3 [expr {$bx - 0.5}] [expr {$y0 + $rail_low}] [expr {$bx + 0.5}] $by
        rect via2 [expr {$bx - 0.4}] [expr {$y0 + $rail_low + 0.1}] [expr {$bx + 0.4}] [expr {$y0 + $rail_high + 0.3}]
        lappend tops $tx $ty
    }
    lassign $tops ix iy px py
    pad_stack $ix $iy 2
    rect m2 [expr {$ix - 0.5}] $iy [expr {$ix + 0.5}] [expr {$y0 + 20.0}]
    pad_stack $px $py 3
    rect m3 [expr {$px - 0.5}] $py [expr {$px + 0.5}] [expr {$y0 + 21.2}]
    rect via2 [expr {$px - 0.4}] [expr {$y0 + 20.5}] [expr {$px + 0.4}] [expr {$y0 + 21.1}]

    # place the winding switch with its ground resistors
    lassign [nmos mw[expr {int($x0)}] [expr {$x0 + 30.0}] [expr {$y0 + 4.0}] 10 24 0.4] source drain tie
    set sx [expr {$x0 + 46.0}]
    lassign [resistor res_high_po_0p35 wa[expr {int($x0)}] $sx [expr {$y0 + 4.0}] 20] ax ay atx aty
    lassign [resistor res_high_po_0p35 wb[expr {int($x0)}] [expr {$sx + 2.4}] [expr {$y0 + 4.0}] 20] bx by btx bty
    pad_stack $ax $ay 2
    rect m2 [lindex $source 0] [lindex $source 1] [expr {$ax + 0.5}] [lindex $source 3]
    pad_stack $bx $by 2
    rect m2 [lindex $drain 0] [lindex $drain 1] [expr {$bx + 0.5}] [lindex $drain 3]
    rect m2 [expr {$bx - 0.5}] $by [expr {$bx + 0.5}] [lindex $drain 3]
    foreach {cx cy} [list $atx $aty $btx $bty] {
        pad_stack $cx $cy 2
    }
    rect m1 [lindex $tie 0] [lindex $tie 1] [lindex $tie 2] [expr {$y0 + 22.8}]
    rect m1 [expr {[lindex $tie 0] - 0.15}] [expr {$y0 + 22.0}] [expr {[lindex $tie 2] + 0.15}] [expr {$y0 + 22.8}]
    rect via1 [expr {[lindex $tie 0] - 0.05}] [expr {$y0 + 22.1}] [expr {[lindex $tie 2] + 0.05}] [expr {$y0 + 22.7}]
}

# Place the tank columns. I and Q are translated copies, and p and n mirror about their shared edge.
column $column_width
cellname create qvco_build
load qvco_build
foreach {x mirror} [list 0 0 $column_width 1 $core_pitch 0 [expr {$core_pitch + $column_width}] 1] {
    box ${x}um 0 ${x}um 0
    getcell qvco_column
    if {$mirror} {
        sideways
    }
}
set right [expr {2 * $core_pitch - $core_gap}]

# Bridge the ground, bank and reference rails across the gap between the cores
set gap_left [expr {2 * $column_width}]
set gap_right $core_pitch
set rails {43.0 44.2}
foreach {bit base side fingers} $bank_bits {
    lappend rails [expr {$base + 0.2}] [expr {$base + 0.9}]
}
foreach {group base side fingers} $groups {
    lappend rails [expr {$base + 24.24}] [expr {$base + 25.64}]
    set reference($group) [expr {$base + 24.94}]
}
foreach {low high} $rails {
    rect m2 $gap_left $low $gap_right $high
}

# Stack the reference divider in the gap, each resistor from one rail to the next
set divider [list rd5 1.0 13.3 [expr {$reference(1) - 16.94}] rd4 4.0 8.9 [expr {$reference(1) - 1.65}] \
    rd3 1.0 8.9 [expr {$reference(2) - 1.65}] rd2 4.0 8.9 [expr {$reference(3) - 1.65}] rd1 1.0 1.84 [expr {$reference(4) - 1.65}]]
set next_rail [list rd4 $reference(2) rd3 $reference(3) rd2 $reference(4)]
foreach {name dx length y} $divider {
    lassign [resistor res_high_po_0p69 $name [expr {$gap_left + $dx}] $y $length] bx by tx ty
    switch $name {
        rd5 {
            pad_stack $bx $by 3
            rect m3 [expr {$bx - 0.5}] 43.0 [expr {$bx + 0.5}] $by
            rect via2 [expr {$bx - 0.4}] 43.2 [expr {$bx + 0.4}] 44.0
            pad_stack $tx $ty 2
        }
        rd1 {
            pad_stack $bx $by 2
            set vdd_pad [list $tx $ty]
        }
        default {
            pad_stack $bx $by 2
            pad_stack $tx $ty 3
            set rail [dict get $next_rail $name]
            rect m3 [expr {$tx - 0.5}] $ty [expr {$tx + 0.5}] [expr {$rail + 0.6}]
            rect via2 [expr {$tx - 0.4}] [expr {$rail - 0.5}] [expr {$tx + 0.4}] [expr {$rail + 0.5}]
        }
    }
}

# Place the strips over both cores and the rails they share, with a ground spine in the gap
set strip 197.0
core_strip 0 $strip
core_strip $core_pitch $strip
foreach {low high} {19.4 20.2 20.5 21.3 22.0 22.8 27.0 28.3} {
    rect m2 0 [expr {$strip + $low}] $right [expr {$strip + $high}]
}
rect m3 [expr {$gap_left + 10.0}] 43.0 [expr {$gap_left + 11.0}] [expr {$strip + 28.3}]
rect via2 [expr {$gap_left + 10.1}] 43.1 [expr {$gap_left + 10.9}] 44.1
rect via2 [expr {$gap_left + 10.1}] [expr {$strip + 27.1}] [expr {$gap_left + 10.9}] [expr {$strip + 28.2}]

# Flatten into the one cell and label the ports on their metal
select top cell
flatten qvco_core
load qvco_core
proc port_label {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}
foreach {core side offset flip} [list i p 0 0 i n [expr {2 * $column_width}] 1 q n $core_pitch 0 q p [expr {2 * $core_pitch - $core_gap}] 1] {
    foreach {net layer x y} {d m5 32.2 100.0 g m4 28.5 40.5 s m4 20.0 16.0} {
        set at [expr {$flip ? $offset - $x : $offset + $x}]
        port_label ${net}_${core}_$side $layer $at $y
    }
}
foreach {core x0} [list i 0 q $core_pitch] {
    port_label ct_$core m2 [expr {$x0 + 10.0}] 44.85
    port_label sw_${core}_a m2 [expr {$x0 + 36.0}] [expr {$strip + 7.0}]
    port_label sw_${core}_b m2 [expr {$x0 + 36.0}] [expr {$strip + 12.0}]
}
foreach {name y} [list bank2 46.05 bank1 57.05 bank0 68.05 vss 43.6 v_int [expr {$strip + 19.8}] v_prop [expr {$strip + 20.9}] band [expr {$strip + 22.4}]] {
    port_label $name m2 5.0 $y
}
port_label vdd m1 {*}$vdd_pad

# Fix the timestamp so that a rerun writes the same file
property generator layout/qvco_core.tcl
cellname timestamp qvco_core 1
save $out
quit -noprompt
