# lcvco: the LC oscillator without its coil, drawn from the kit's device generators
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lcvco.tcl

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

source [file join [file dirname [info script]] common.tcl]

# Sizes, as in circuits/lcvco.spice

# cross-coupled pair: fingers of each half, finger width
set pair_nf 8
set pair_w 6
# tail: fingers, finger width
set tail_nf 16
set tail_w 9
# fixed capacitor: unit width and length of each half's two by two units
set fixed_w 4.84
set fixed_l 5.04
# bank MIM units, 3.54 um long: width, columns and rows of each side's array, by bit
set unit_l 3.54
set units {
    0 {3.53 1 1}
    1 {3.26 2 1}
    2 {3.135 4 1}
    3 {3.08 4 2}
    4 {3.13 4 4}
}
# bank switches: finger width and fingers, by bit
set switches {
    0 {3.4 3}
    1 {4.08 5}
    2 {4.53 9}
    3 {9.07 9}
    4 {9.6 17}
}
# Bleed and park resistors: stripes of each resistor, by bit, and the stripe length of each group
# of bits drawn as one cell
set bleeds {0 8 1 4 2 2 3 2 4 2}
set stripe_l {0 39.15 1 39.15 2 39.15 3 18.69 4 8.9}
# gate rail: divider stripes (length, count), capacitor units (width, length, columns, rows)
set rail_top {2.7 1}
set rail_bottom {7.055 6}
set rail_cap {14.79 13.2 4 3}

# Floor plan
# The pair's axis is x = 0. The tank_p half lies at negative x and the tank_n half mirrors it. From
# the top: the fixed capacitor beside the pair, the tail, the bank with bit 4 first, a routing strip,
# the bleed and park resistors under the gate rail's capacitor, and the bit inverters.

# Metal2 lines beside the switches: vss, then each bit's bank node from its row down to the strip.
# vss and bits 4 and 3 come down between the resistor cells, and the others on bit 3's cell, where
# only pins to lower tracks rise.
set vss_x 5.95
set bundle_pitch 0.6
set array_in 9.55
# tank buses on metal5, over the outer columns
set bus_in 31.1
set bus_out 35.1
set bus_via 33.1
# the on_k gate lines on metal4, and the risers of off_k, centred on the axis
set on_x {0 -0.25 1 0.75 2 1.75 3 -1.25 4 -2.25}
set off_x {0 -1.75 1 -0.75 2 0.25 3 1.25 4 2.25}

proc bundle_x {bit} {
    global vss_x bundle_pitch
    return [expr {$vss_x + (5 - $bit) * $bundle_pitch}]
}

proc via4_at {x y} {
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# a metal4 bar's end carried to the tank bus on its side
proc to_bus {side bar} {
    global bus_via
    lassign $bar x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    if {$side eq "p"} {
        rect metal4 [expr {-$bus_via - 0.6}] $y1 $x1 $y2
        via4_at [expr {-$bus_via}] $y
    } else {
        rect metal4 $x2 $y1 [expr {$bus_via + 0.6}] $y2
        via4_at $bus_via $y
    }
}

# via1 with its wider metal along x, to keep clear of the source and drain strips below a gate row
proc via1_flat {x y} {
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc hline {layer x1 x2 y {half 0.15}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Bank bit: both MIM arrays, the switch between them, its gate stack, the tabs from its source and
# drain to the arrays and the start of its two bundle lines. Returns the row's bottom and the
# heights of the two tabs and the gate stack.
proc bank_bit {bit top} {
    global units switches unit_l array_in vss_x on_x
    lassign [dict get $units $bit] w nx ny
    lassign [dict get $switches $bit] sw snf

    # local heights, from the arrays' bottom
    set width [expr {$nx * $w + ($nx - 1) * 3.06 + 1.86}]
    set height [expr {$ny == 1 ? $unit_l + 0.4 : $ny * ($unit_l + 1.6)}]
    set base [expr {$ny == 1 ? 0.0 : 0.6}]
    set centres {}
    for {set r 0} {$r < $ny} {incr r} { lappend centres [expr {$base + $r * ($unit_l + 1.6) + ($unit_l + 0.4) / 2.0}] }
    if {$ny == 1} {
        set y_even [expr {[lindex $centres 0] + 0.45}]
        set y_odd [expr {[lindex $centres 0] - 0.45}]
    } else {
        set y_even [lindex $centres [expr {$ny / 2}]]
        set y_odd [lindex $centres [expr {$ny / 2 - 1}]]
    }
    set cy [expr {($y_even + $y_odd) / 2.0}]
    set ring_h [expr {$sw + 1.74}]
    set ring_w [expr {$snf * 0.48 + 1.31}]
    set ring_b [expr {$cy - $ring_h / 2.0}]
    set local_top [expr {max($height + 0.9, $ring_b + $ring_h + 0.2)}]
    set bb [expr {$top - $local_top}]

    # arrays, mirror images, bottom plates toward the axis
    set left [mim_array cbank${bit}_p $w $unit_l $nx $ny [expr {-$array_in - $width}] $bb 0]
    set right [mim_array cbank${bit}_n $w $unit_l $nx $ny $array_in $bb 1]
    to_bus p [dict get $left bar]
    to_bus n [dict get $right bar]

    # switch on the axis: even columns to bank_p, odd ones to bank_n
    set y_even [expr {$bb + $y_even}]
    set y_odd [expr {$bb + $y_odd}]
    set d [mos switch$bit sky130_fd_pr__nfet_01v8 $sw 0.15 $snf [expr {-$ring_w / 2.0}] [expr {$bb + $ring_b}]]
    set cols [dict get $d cols]
    sd_bar $d 0 $y_even
    sd_bar $d 1 $y_odd
    foreach {side y x_col dx} [list p $y_even [lindex $cols 0] -0.4 n $y_odd [lindex $cols end] 0.4] {
        set x_via [expr {$x_col + $dx}]
        hline metal2 $x_col $x_via $y 0.19
        via2_at $x_via $y
        set x_array [expr {($side eq "p" ? -1 : 1) * ($array_in + 0.5)}]
        hline metal3 $x_array $x_via $y 0.2
        set x_line [expr {($side eq "p" ? -1 : 1) * [bundle_x $bit]}]
        via2_at $x_line $y
    }

    # gate to its metal4 line
    gate_loop $d left
    set x_gate [dict get $on_x $bit]
    set y_gate [expr {[dict get $d rt] - 0.595}]
    via1_flat $x_gate $y_gate
    via2_at $x_gate $y_gate
    rect metal3 [expr {$x_gate - 0.2}] [expr {$y_gate - 0.3}] [expr {$x_gate + 0.2}] [expr {$y_gate + 0.3}]
    via3_at $x_gate $y_gate

    # ring to the vss lines through a metal3 bar under the switch
    set y_ring [ring_edge $d bottom]
    set y_vss [expr {[dict get $d rb] - 0.75}]
    via1_at 0 $y_ring
    vline metal2 0 $y_ring $y_vss 0.13
    via2_at 0 $y_vss
    hline metal3 [expr {-$vss_x - 0.2}] [expr {$vss_x + 0.2}] $y_vss 0.2
    via2_at [expr {-$vss_x}] $y_vss
    via2_at $vss_x $y_vss

    set bottom [expr {min($bb, $y_vss - 0.2)}]
    return [dict create bottom $bottom y_p $y_even y_n $y_odd y_gate $y_gate]
}

# One generator cell of n straight stripes of length l, the first at x, its bottom at y; returns the
# stripes' x. The cell's resistor implant is one rectangle, so cells keep 1.76 um apart.
proc stripes {use l n x y} {
    place $use sky130_fd_pr__res_high_po_0p35 $x $y l $l nx $n guard 0
    set xs {}
    for {set i 0} {$i < $n} {incr i} { lappend xs [expr {$x + 0.175 + $i * 0.83}] }
    return $xs
}

# A resistor's stripes in series, from one end to the other: joined on metal1 at the bottom after
# the first stripe, then at the top and the bottom in turn, so an even count has both ends at the
# top. The generator's heads carry their own contacts and metal1.
proc series {xs y_top y_bottom} {
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set a [lindex $xs $i]
        set b [lindex $xs [expr {$i + 1}]]
        set y [expr {$i % 2 == 0 ? $y_bottom : $y_top}]
        rect metal1 [expr {min($a, $b) - 0.115}] [expr {$y - 0.145}] [expr {max($a, $b) + 0.115}] [expr {$y + 0.145}]
    }
}

# Bleed and park resistors of one bit on one side, in series from vss through the bank node to off,
# on the stripes xs (2n of them, going outward): the bleed resistor inside, the park one outside
proc chain {bit side xs y_top y_bottom} {
    set n [expr {[llength $xs] / 2}]
    set bleed [lreverse [lrange $xs 0 [expr {$n - 1}]]]
    set park [lrange $xs $n end]
    series $park $y_top $y_bottom
    series $bleed $y_top $y_bottom
    set bank_a [lindex $park 0]
    set bank_b [lindex $bleed 0]
    set to_vss [lindex $park end]
    set to_off [lindex $bleed end]
    foreach x [list $to_vss $bank_a $to_off] { via1_at $x $y_top }
    hline metal1 $bank_a $bank_b $y_top 0.19
    pin C vss $to_vss $y_top
    pin [expr {$side eq "p" ? "L" : "R"}] bank${bit}_$side $bank_a $y_top
    pin C off$bit $to_off $y_top
}

# The bank resistors of one side: bit 4's cell, bit 3's, then one cell for bits 2, 1 and 0, outward
# from the axis
proc bank_resistors {side top} {
    global bleeds stripe_l
    set x 2.7
    foreach group {{4} {3} {2 1 0}} {
        set l [dict get $stripe_l [lindex $group 0]]
        set n 0
        foreach bit $group { incr n [expr {2 * [dict get $bleeds $bit]}] }
        set width [expr {($n - 1) * 0.83 + 0.35}]
        set bottom [expr {$top - $l - 4.16}]
        set xs [stripes res[join $group ""]_$side $l $n [expr {$side eq "p" ? -$x - $width : $x}] $bottom]
        if {$side eq "p"} { set xs [lreverse $xs] }

        # each bit on its next 2n stripes, going outward
        set i 0
        foreach bit $group {
            set count [expr {2 * [dict get $bleeds $bit]}]
            chain $bit $side [lrange $xs $i [expr {$i + $count - 1}]] [expr {$top - 0.4}] [expr {$bottom + 0.4}]
            incr i $count
        }
        set x [expr {$x + $width + 1.76}]
    }
}

# An inverter column, pfet over nfet with gates and drains joined on metal2; returns its gate line's
# x and the height of the pfet's gate pad
proc inverter {name source out x y_p y_n} {
    set p [mos ${name}_p sky130_fd_pr__pfet_01v8 2 0.15 1 $x $y_p]
    set n [mos ${name}_n sky130_fd_pr__nfet_01v8 1 0.15 1 $x $y_n]
    set bx [gate_loop $p left]
    gate_loop $n left
    set y_gp [lindex [dict get $p padb] 0]
    set y_gn [lindex [dict get $n padt] 1]
    via1_at $bx $y_gp
    via1_at $bx $y_gn
    vline metal2 $bx $y_gn $y_gp 0.13
    lassign [dict get $p cols] source_x drain_x
    set y_pc [dict get $p cy]
    set y_nc [dict get $n cy]
    via1_at $drain_x $y_pc
    via1_at $drain_x $y_nc
    vline metal2 $drain_x $y_nc $y_pc 0.13
    pin U $out $drain_x $y_pc
    dpin U $source $source_x $y_pc
    dpin D vss $source_x $y_nc
    edge_pin D vss $n bottom [expr {[dict get $n rr] - 0.3}]
    if {$source eq "vdd"} { edge_pin U vdd $p top [dict get $p rl] }
    return [dict create gate $bx y_gate $y_gp]
}

# The cross-coupled pair in one row: units of two fingers about a shared drain alternate between the
# halves (p n p n ...), and a dummy finger at each end has its gate on the ring, which is the tail.
# Gate contacts alternate top and bottom at this length. In each row the p gates rise on metal1 to an
# outer bar that leaves on the right, where the n drains meet them (tank_n); the n gates drop a via
# to a metal2 bar that leaves on the left, where the p drains meet them (tank_p).
proc pair_wiring {d nf} {
    set cols [dict get $d cols]
    set fingers [dict get $d fingers]
    lassign [ring_box $d] rl rb rr rt
    set cy [dict get $d cy]
    set last [expr {2 * $nf + 1}]

    # sources, with the ring at both ends, then each half's drains
    set y [dict create source [expr {$cy - 1.5}] p $cy n [expr {$cy + 1.5}]]
    set xs [dict create source {} p {} n {}]
    set c 0
    foreach col $cols {
        if {$c % 2 == 1 || $c == 0 || $c == $last + 1} {
            set bar source
        } else {
            set bar [expr {($c / 2 - 1) % 2 == 0 ? "p" : "n"}]
        }
        dict lappend xs $bar $col
        incr c
    }
    dict for {bar at} $xs { foreach col $at { via1_at $col [dict get $y $bar] } }
    set y_source [dict get $y source]
    foreach x [list [expr {$rl + 0.085}] [expr {$rr - 0.085}]] {
        rect mcon [expr {$x - 0.085}] [expr {$y_source - 0.085}] [expr {$x + 0.085}] [expr {$y_source + 0.085}]
        via1_at $x $y_source
    }
    hline metal2 [expr {$rl + 0.085}] [expr {$rr - 0.085}] $y_source 0.19
    hline metal2 [expr {$rl - 0.68}] [expr {[lindex [dict get $xs p] end] + 0.13}] [dict get $y p] 0.19
    hline metal2 [expr {[lindex [dict get $xs n] 0] - 0.13}] [expr {$rr + 0.68}] [dict get $y n] 0.19
    via1_at [expr {$rr + 0.55}] [dict get $y n]

    # gate rows
    set rows [dict create top [list [expr {$rt - 0.595}] [expr {$rt + 0.35}] [expr {$rt + 1.1}]] \
                          bottom [list [expr {$rb + 0.595}] [expr {$rb - 0.35}] [expr {$rb - 1.1}]]]
    dict for {row ys} $rows {
        lassign $ys y_pad y_n y_p
        set ends [gate_pads $fingers $last $row $y_pad $y_n $y_p $rt $rb]
        hline metal1 [lindex [dict get $ends p] 0] [expr {$rr + 0.68}] $y_p
        hline metal2 [expr {$rl - 0.68}] [expr {[lindex [dict get $ends n] end] + 0.13}] $y_n 0.19
    }
    set top [dict get $rows top]
    set bottom [dict get $rows bottom]
    rect metal1 [expr {$rr + 0.42}] [expr {[lindex $bottom 2] - 0.15}] [expr {$rr + 0.68}] [expr {[lindex $top 2] + 0.15}]
    via1_at [expr {$rr + 0.55}] [lindex $top 2]
    rect metal2 [expr {$rl - 0.68}] [expr {[lindex $bottom 1] - 0.19}] [expr {$rl - 0.42}] [expr {[lindex $top 1] + 0.19}]
    return [dict create left [expr {$rl - 0.55}] left_from [expr {[lindex $bottom 1] - 0.19}] \
        right [expr {$rr + 0.55}] right_from [lindex $top 2] source $y_source]
}

proc draw_lcvco {} {
    global pair_nf pair_w tail_nf tail_w fixed_w fixed_l rail_top rail_bottom rail_cap
    global vss_x array_in bus_in bus_out on_x off_x tracks
    load lcvco
    box values 0 0 0 0

    # Bank, bit 4 at the top
    set top 0.0
    set bits {}
    foreach bit {4 3 2 1 0} {
        set row [bank_bit $bit $top]
        dict set bits $bit $row
        set top [expr {[dict get $row bottom] - 0.6}]
    }
    set bank_bottom [expr {$top + 0.6}]

    # Strip: gate stacks, then the bank tracks on each side, then off and vss across
    set strip_top [expr {$bank_bottom - 0.4}]
    set y_on [expr {$strip_top - 0.3}]
    set l_top [expr {$y_on - 0.9}]
    channel L $l_top 0.8 {bank4_p bank2_p bank1_p bank0_p bank3_p}
    channel R $l_top 0.8 {bank4_n bank2_n bank1_n bank0_n bank3_n}
    set c_top [expr {$l_top - 5 * 0.8}]
    channel C $c_top 0.8 {off4 off3 off2 off1 off0 vss}
    set y_vss $tracks(C,vss)

    # bundle lines down into the strip
    foreach bit {4 3 2 1 0} {
        set x [bundle_x $bit]
        foreach {side sign y_key} {p -1 y_p n 1 y_n} {
            set y [dict get $bits $bit $y_key]
            vline metal2 [expr {$sign * $x}] $strip_top $y
            pin [expr {$side eq "p" ? "L" : "R"}] bank${bit}_$side [expr {$sign * $x}] $strip_top
        }
        # gate line from the strip up to the switch
        set x_gate [dict get $on_x $bit]
        vline metal4 $x_gate $y_on [dict get $bits $bit y_gate] 0.2
        via2_at $x_gate $y_on
        rect metal3 [expr {$x_gate - 0.2}] [expr {$y_on - 0.3}] [expr {$x_gate + 0.2}] [expr {$y_on + 0.3}]
        via3_at $x_gate $y_on
    }
    foreach sign {-1 1} { pin C vss [expr {$sign * $vss_x}] $strip_top }

    # Gate rail capacitor over the resistors, its vss bar under the strip's vss track
    lassign $rail_cap cap_w cap_l cap_nx cap_ny
    set cap_width [expr {$cap_nx * $cap_w + ($cap_nx - 1) * 3.06 + 1.86}]
    set cap_height [expr {$cap_ny * ($cap_l + 1.6)}]
    # the capacitor keeps 1.34 um from unrelated metal3
    set cap_top [expr {$y_vss - 0.9}]
    set cap_bottom [expr {$cap_top - $cap_height}]
    set crail [mim_array crail $cap_w $cap_l $cap_nx $cap_ny [expr {-$cap_width / 2.0}] $cap_bottom 0]
    lassign [dict get $crail bar] bar_l - bar_r -
    foreach x [list [expr {$bar_l + 1.0}] -20 -12 12 20 [expr {$bar_r - 1.0}]] { via3_at $x $y_vss }

    # Resistors under it, ends at the top
    set res_top [expr {$cap_top - 0.6}]
    foreach side {p n} { bank_resistors $side $res_top }

    # Inverters and the divider under the capacitor
    set u_top [expr {$cap_bottom - 1.0}]
    channel U $u_top 0.8 {von vdd on4 on3 on2 on1 on0 off4 off3 off2 off1 off0}
    set y_p [expr {$u_top - 12 * 0.8 - 4.0}]
    set y_n [expr {$y_p - 4.2}]
    channel D [expr {$y_n - 0.8}] 0.8 {vss}
    set bottom [expr {$tracks(D,vss) - 1.2}]
    # three bits left of the risers, two right of them
    foreach bit {2 4 3 1 0} x {-21.0 -15.0 -9.0 3.4 9.4} {
        set on [inverter invon$bit von on$bit $x $y_p $y_n]
        pin U off$bit [dict get $on gate] [dict get $on y_gate]
        set off [inverter invoff$bit vdd off$bit [expr {$x + 3.0}] $y_p $y_n]
        set x_in [dict get $off gate]
        vline metal2 $x_in $bottom [dict get $off y_gate] 0.13
        port_label b$bit metal2 [expr {$x_in - 0.13}] $bottom [expr {$x_in + 0.13}] [expr {$bottom + 0.4}]
    }

    # one n-well for each group of pfets, since the generator's wells would sit closer than their spacing
    rect nwell -21.4 [expr {$y_p - 0.4}] -3.8 [expr {$y_p + 4.14}]
    rect nwell 3.0 [expr {$y_p - 0.4}] 17.4 [expr {$y_p + 4.14}]

    # Divider: rail_top one stripe from vdd at its top to von at its bottom, rail_bottom in series
    # from von to vss, both ends at its top
    set x_div 18.6
    set div_top [expr {$y_p + 3.74}]
    lassign $rail_top l n
    set x_rt [lindex [stripes rail_top $l $n $x_div [expr {$div_top - $l - 4.16}]] 0]
    dpin U vdd $x_rt [expr {$div_top - 0.4}]
    set y_von [expr {$div_top - $l - 4.16 + 0.4}]
    hline metal1 [expr {$x_rt - 0.115}] [expr {$x_rt + 0.73}] $y_von 0.145
    dpin U von [expr {$x_rt + 0.6}] $y_von
    lassign $rail_bottom l n
    set rb [stripes rail_bottom $l $n [expr {$x_div + 2.11}] [expr {$div_top - $l - 4.16}]]
    series $rb [expr {$div_top - 0.4}] [expr {$div_top - $l - 4.16 + 0.4}]
    foreach {x_end net chan} [list [lindex $rb 0] von U [lindex $rb end] vss D] {
        dpin $chan $net $x_end [expr {$div_top - 0.4}]
    }

    # the capacitor's bottom plate down to von, its top plate down to vss
    foreach x {-18 -6 6 18} {
        rect metal3 [expr {$x - 0.3}] [expr {$tracks(U,von) - 0.2}] [expr {$x + 0.3}] [expr {$cap_bottom + 1.2}]
    }
    set x_riser [expr {$bar_l + 0.6}]
    vline metal4 $x_riser $tracks(D,vss) [lindex [dict get $crail bar] 3] 0.3
    via3_at $x_riser $tracks(D,vss)

    # risers from the inverters to the strip
    foreach bit {4 3 2 1 0} {
        set x_on [dict get $on_x $bit]
        pin U on$bit $x_on $y_on
        set x_off [dict get $off_x $bit]
        pin U off$bit $x_off $tracks(C,off$bit)
        pin C off$bit $x_off $tracks(U,off$bit)
    }

    # Tail above the bank
    set x_left [expr {-$bus_out}]
    set x_right $bus_out
    set ring_w [expr {$tail_nf * 0.79 + 1.31}]
    set tail [mos tail sky130_fd_pr__nfet_01v8 $tail_w 0.5 $tail_nf [expr {-$ring_w / 2.0}] 0.8]
    set cy [dict get $tail cy]
    set y_source [expr {$cy - 2.5}]
    set y_drain [expr {$cy + 2.5}]
    sd_bar $tail 0 $y_source
    set drains [sd_bar $tail 1 $y_drain]
    hline metal2 [expr {-$vss_x - 0.15}] [expr {$vss_x + 0.15}] $y_source 0.19
    foreach sign {-1 1} { vline metal2 [expr {$sign * $vss_x}] $strip_top $y_source }
    set y_ring [ring_edge $tail bottom]
    via1_at 0 $y_ring
    vline metal2 0 $y_ring $y_source 0.13
    set bx [gate_loop $tail left]
    via1_at $bx $cy
    via2_at $bx $cy
    hline metal3 $x_left $bx $cy 0.2
    port_label nb_vco metal3 $x_left [expr {$cy - 0.2}] [expr {$x_left + 0.4}] [expr {$cy + 0.2}]
    set x_tail [lindex $drains end]
    via2_at $x_tail $y_drain
    hline metal3 $x_tail $x_right $y_drain 0.2
    port_label tail metal3 [expr {$x_right - 0.4}] [expr {$y_drain - 0.2}] $x_right [expr {$y_drain + 0.2}]

    # Fixed capacitor's cross straps above the tail
    set y_a [expr {[dict get $tail rt] + 0.9}]
    set y_b [expr {$y_a + 0.6}]

    # Pair in its well, interdigitated with a dummy finger at each end
    set nf [expr {2 * $pair_nf + 2}]
    set ring_w [expr {$nf * 0.48 + 1.31}]
    set pair [mos pair sky130_fd_pr__nfet_01v8 $pair_w 0.15 $nf [expr {-$ring_w / 2.0}] [expr {$y_b + 3.5}]]
    set wires [pair_wiring $pair $pair_nf]
    lassign [ring_box $pair] rl rb rr rt
    # The well reaches 2.3 um beyond the ring, so that its tap strip clears the outer gate bars.
    channel W [expr {$rt + 2.8}] 0.8 {vdd}
    body_well $rl $rb $rr $rt top W vdd 0 2.3
    set y_w $tracks(W,vdd)

    # Fixed capacitor beside the pair, mirror images; each half's bottom plate crosses to the other's
    # top plate on metal2 above the tail
    set width [expr {2 * $fixed_w + 4.92}]
    set fixed_bottom [expr {$y_b + 0.5}]
    set left [mim_array cfix_p $fixed_w $fixed_l 2 2 [expr {-$array_in - $width}] $fixed_bottom 0]
    set right [mim_array cfix_n $fixed_w $fixed_l 2 2 $array_in $fixed_bottom 1]
    to_bus p [dict get $left bar]
    to_bus n [dict get $right bar]
    set y_bar [expr {([lindex [dict get $left bar] 1] + [lindex [dict get $left bar] 3]) / 2.0}]
    set row [lindex [dict get $left rows] 0]
    foreach {sign y_strap} [list -1 $y_a 1 $y_b] {
        set x_tab [expr {$sign * ($array_in + 0.2)}]
        rect metal3 [expr {$x_tab - 0.2}] [expr {$y_strap - 0.2}] [expr {$x_tab + 0.2}] [expr {[lindex $row 0] + 0.6}]
        via2_at $x_tab $y_strap
        set x_far [expr {-$sign * 29.0}]
        hline metal2 $x_tab $x_far $y_strap
        via2_at $x_far $y_strap
        rect metal3 [expr {$x_far - 0.2}] [expr {$y_strap - 0.3}] [expr {$x_far + 0.2}] [expr {$y_strap + 0.3}]
        via3_at $x_far $y_strap
        vline metal4 $x_far $y_strap $y_bar 0.3
    }

    # pair drains and gates up to the fixed capacitor's bars
    foreach {side x y_from bar} [list p [dict get $wires left] [dict get $wires left_from] [dict get $left bar] \
                                      n [dict get $wires right] [dict get $wires right_from] [dict get $right bar]] {
        vline metal2 $x $y_from $y_bar 0.13
        via2_at $x $y_bar
        rect metal3 [expr {$x - 0.2}] [expr {$y_bar - 0.3}] [expr {$x + 0.2}] [expr {$y_bar + 0.3}]
        via3_at $x $y_bar
        lassign $bar x1 y1 x2 y2
        if {$side eq "p"} { rect metal4 $x2 $y1 [expr {$x + 0.2}] $y2 } else { rect metal4 [expr {$x - 0.2}] $y1 $x1 $y2 }
    }

    # tail up to the pair's sources on metal3
    foreach x [list [lindex $drains 2] [lindex $drains end-2]] {
        via2_at $x $y_drain
        vline metal3 $x $y_drain [dict get $wires source] 0.2
        via2_at $x [dict get $wires source]
    }

    # vdd on metal5 along the axis, from the pair's well to the inverters
    track_span W vdd -0.6 0.6
    via3_at 0 $y_w
    via4_at 0 $y_w
    via3_at 0 $tracks(U,vdd)
    via4_at 0 $tracks(U,vdd)
    vline metal5 0 $tracks(U,vdd) $y_w 0.8

    # Tank buses and the coil pins on metal5
    set cell_top [expr {max($y_w, $y_bar) + 2.0}]
    set bus_bottom [expr {[dict get $bits 0 bottom] + 0.5}]
    foreach {net sign} {tank_p -1 tank_n 1} {
        set x1 [expr {$sign * $bus_in}]
        set x2 [expr {$sign * $bus_out}]
        rect metal5 [expr {min($x1, $x2)}] $bus_bottom [expr {max($x1, $x2)}] $cell_top
        port_label $net metal5 [expr {min($x1, $x2)}] [expr {$cell_top - 2.0}] [expr {max($x1, $x2)}] $cell_top
    }

    # supply ports at the left edge
    foreach {chan net} {U vdd D vss} {
        track_span $chan $net $x_left 0
        set y $tracks($chan,$net)
        port_label $net metal3 $x_left [expr {$y - 0.2}] [expr {$x_left + 0.4}] [expr {$y + 0.2}]
    }

    track_span C vss [expr {$bar_l + 0.6}] [expr {$bar_r - 0.6}]
    foreach chan {L R C U D W} { route $chan }
}

draw_lcvco
gds write $out/lcvco.gds

quit -noprompt
