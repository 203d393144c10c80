# hopcore: switches, combiner and follower drawn from the kit's device generators
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/hopcore.tcl

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

source [file join [file dirname [info script]] common.tcl]

# Switch cell
proc draw_hopswitch {} {
    global pins tracks drops
    array unset pins
    array unset tracks
    load hopswitch
    box values 0 0 0 0

    # metal3 track pitch of the channels
    set pitch 0.8

    # switch row: M1 pair mirrored about the axis, M3 on it
    set y_sw 24.0
    set m1p [mos m1_p sky130_fd_pr__nfet_01v8_lvt 5.75 0.15 8 -8.365 $y_sw]
    set m3 [mos m3 sky130_fd_pr__nfet_01v8_lvt 5.75 0.15 4 -1.615 $y_sw]
    set m1n [mos m1_n sky130_fd_pr__nfet_01v8_lvt 5.75 0.15 8 3.215 $y_sw]
    set cy [dict get $m1p cy]
    set hi [expr {$cy + 2.3}]
    set mid [expr {$cy + 1.5}]
    set lo [expr {$cy - 2.3}]

    # taps, mirror images, bottom plates toward the axis
    set y_cap [expr {[dict get $m1p rt] + 2.5}]
    set tap 3.17
    set tap_width [expr {2 * $tap + 4.92}]
    set tap_p [mim_quad tap_p $tap $tap [expr {-1.22 - $tap_width}] $y_cap 0]
    set tap_n [mim_quad tap_n $tap $tap 1.22 $y_cap 1]
    set bar_top [lindex [dict get $tap_p bar] 3]

    # sw_p and sw_n run on metal2 from the M1 drains across M3 and up to the bottom plates
    sd_bar $m1p 1 $hi
    sd_bar $m1n 1 $hi
    sd_bar $m3 0 $mid
    sd_bar $m3 1 $hi
    rect metal2 [lindex [dict get $m1p cols] 1] [expr {$hi - 0.19}] -2.47 [expr {$hi + 0.19}]
    rect metal2 -2.73 [expr {$mid - 0.19}] [lindex [dict get $m3 cols] 0] [expr {$mid + 0.19}]
    rect metal2 [lindex [dict get $m3 cols] 1] [expr {$hi - 0.19}] [lindex [dict get $m1n cols] 7] [expr {$hi + 0.19}]
    foreach {x net} {-2.6 sw_p 2.6 sw_n} {
        rect metal2 [expr {$x - 0.13}] [expr {$mid - 0.19}] [expr {$x + 0.13}] [expr {$y_cap + 1.1}]
        via2_at $x [expr {$y_cap + 0.9}]
        rect metal3 [expr {$x - 0.2}] [expr {$y_cap + 0.6}] [expr {$x + 0.2}] [expr {$y_cap + 1.2}]
    }
    sd_bar $m1p 0 $lo
    sd_bar $m1n 0 $lo

    # feeds on metal4 from the top plates' bars to the top edge
    set feed_top [expr {$bar_top + 1.5}]
    global switch_ports
    set switch_ports [dict create]
    foreach {cap net} [list $tap_p tank_p $tap_n tank_n] {
        lassign [dict get $cap box] x1 - x2 -
        set x [expr {($x1 + $x2) / 2.0}]
        rect metal4 [expr {$x - 1.0}] [expr {$bar_top - 0.3}] [expr {$x + 1.0}] $feed_top
        port_label $net metal4 [expr {$x - 1.0}] [expr {$feed_top - 0.5}] [expr {$x + 1.0}] $feed_top
        dict set switch_ports $net [list [expr {$x - 1.0}] [expr {$feed_top - 0.5}] [expr {$x + 1.0}] $feed_top]
    }

    # channel A, under the switch row
    set a_top [expr {$y_sw - 0.8}]
    channel A $a_top $pitch {vss vbs vdd sw_p gate3 sw_n gate1_p out_p gate2 out_n gate1_n}

    # vss shields on metal4 between the two taps and at the cell's edges, down to the vss track
    foreach x {0.0 20.3} {
        drop4 A vss $x $a_top
        rect metal4 [expr {$x - 0.3}] $a_top [expr {$x + 0.3}] $feed_top
    }
    set bx [gate_loop $m1p left]
    dpin A gate1_p $bx [lindex [dict get $m1p padb] 0]
    set bx [gate_loop $m1n right]
    dpin A gate1_n $bx [lindex [dict get $m1n padb] 0]
    set bx [gate_loop $m3 left]
    dpin A gate3 $bx [lindex [dict get $m3 padb] 0]
    pin A sw_p -2.6 $mid
    pin A sw_n 2.6 $hi
    pin A out_p [dict get $m1p cx] $lo
    pin A out_n [dict get $m1n cx] $lo
    edge_pin A vbs $m1p bottom [expr {[dict get $m1p rl] + 1.2}]
    edge_pin A vbs $m3 bottom [expr {[dict get $m3 rl] + 0.4}]
    edge_pin A vbs $m1n bottom [expr {[dict get $m1n rr] - 1.2}]

    # the switch row's isolated p-well, its ring tapped to vdd along the bottom
    body_well [dict get $m1p rl] [dict get $m1p rb] [dict get $m1n rr] [dict get $m1n rt] bottom A vdd -3.6

    # passives row: gate and bias resistors, M2 on the axis
    set y_pass [expr {$a_top - 11 * $pitch - 8.3}]
    set b_top [expr {$y_pass - 2.3}]
    channel B $b_top $pitch {vss vbs drive_on drive_off vdd}
    # ring left edges, mirror images about the axis; the gate3 and gate2 resistors stand clear
    # of the out_p and out_n leads coming down from the switch row
    foreach {use device l top bottom x} {
        rg1_p sky130_fd_pr__res_high_po_1p41 1.4 gate1_p drive_on -17.455
        rb_swp sky130_fd_pr__res_high_po_0p35 2.3 sw_p vbs -13.6
        rb_outp sky130_fd_pr__res_high_po_0p35 2.3 out_p vbs -10.6
        rg3 sky130_fd_pr__res_high_po_1p41 1.4 gate3 drive_off -6.555
        m2 {} 0 {} {} -1.135
        rg2 sky130_fd_pr__res_high_po_1p41 1.4 gate2 drive_off 3.845
        rb_outn sky130_fd_pr__res_high_po_0p35 2.3 out_n vbs 8.95
        rb_swn sky130_fd_pr__res_high_po_0p35 2.3 sw_n vbs 11.95
        rg1_n sky130_fd_pr__res_high_po_1p41 1.4 gate1_n drive_on 14.745
    } {
        if {$use eq "m2"} {
            set m2 [mos m2 sky130_fd_pr__nfet_01v8_lvt 6 0.15 2 $x $y_pass]
            set cols [dict get $m2 cols]
            set up [expr {[dict get $m2 cy] + 2.3}]
            set down [expr {[dict get $m2 cy] - 2.3}]
            dpin A out_p [lindex $cols 0] $up
            dpin A out_p [lindex $cols 2] $up
            dpin A out_n [lindex $cols 1] $down
            set bx [gate_loop $m2 left]
            dpin A gate2 $bx [lindex [dict get $m2 padt] 1]
            edge_pin B vbs $m2 bottom [dict get $m2 cx]
            body_well {*}[ring_box $m2] bottom B vdd [expr {[dict get $m2 rr] + 0.6}]
            continue
        }
        set r [res $use $device $l $x $y_pass]
        dpin A $top [dict get $r cx] [dict get $r top]
        dpin B $bottom [dict get $r cx] [dict get $r bottom]
        edge_pin B vss $r bottom [expr {[dict get $r rl] + 0.3}]
    }

    # logic: select and drivers, pfets over nfets
    set c_top [expr {$b_top - 5 * $pitch - 0.3 - 6.0 - 0.8}]
    set y_p [expr {$c_top + 0.8}]
    set c_nets {cal_busy sel cal_sel busy_b pick_sel pick_cal chosen chosen_b drive_on drive_off nsel ncal nout}
    channel C $c_top $pitch $c_nets
    set x -14.6
    set well_top $y_p
    foreach {use w nf drain gate} {
        busyinv_p 2 1 busy_b cal_busy
        nandsel_p1 2 1 pick_sel sel
        nandsel_p2 2 1 pick_sel busy_b
        nandcal_p1 2 1 pick_cal cal_sel
        nandcal_p2 2 1 pick_cal cal_busy
        nandout_p1 4 1 chosen pick_sel
        nandout_p2 4 1 chosen pick_cal
        invb_p 4 2 chosen_b chosen
        drvon_p 4 4 drive_on chosen_b
        drvoff_p 4 2 drive_off chosen
    } {
        set d [mos $use sky130_fd_pr__pfet_01v8 $w 0.15 $nf $x $y_p]
        set cols [dict get $d cols]
        set low [expr {[dict get $d cy] - $w / 2.0 + 0.3}]
        set high [expr {[dict get $d cy] + $w / 2.0 - 0.3}]
        if {$nf > 1} { sd_bar $d 0 $low; sd_bar $d 1 $high }
        dpin C $drain [lindex $cols 0] $low
        dpin B vdd [lindex $cols 1] $high
        set bx [gate_loop $d left]
        dpin C $gate $bx [lindex [dict get $d padb] 0]
        edge_pin B vdd $d top [expr {[dict get $d rl] + 0.3}]
        set x [expr {[dict get $d rr] + 1.4}]
        set well_right [expr {[dict get $d rr] + 0.18}]
        set well_top [expr {max($well_top, [dict get $d rt] + 0.18)}]
    }
    # one well for the row, since the generator's wells would sit closer than their spacing
    rect nwell [expr {-14.6 - 0.2}] [expr {$y_p - 0.2}] $well_right $well_top

    set y_n [expr {$c_top - [llength $c_nets] * $pitch - 0.3 - 5.74}]
    channel D [expr {$y_n - 0.8}] 0.7 {vss}
    set x -15.3
    foreach {use w nf low high gate} {
        busyinv_n 1 1 vss busy_b cal_busy
        nandsel_n1 2 1 nsel pick_sel sel
        nandsel_n2 2 1 vss nsel busy_b
        nandcal_n1 2 1 ncal pick_cal cal_sel
        nandcal_n2 2 1 vss ncal cal_busy
        nandout_n1 4 1 nout chosen pick_sel
        nandout_n2 4 1 vss nout pick_cal
        invb_n 4 1 vss chosen_b chosen
        drvon_n 4 2 vss drive_on chosen_b
        drvoff_n 4 1 vss drive_off chosen
    } {
        set d [mos $use sky130_fd_pr__nfet_01v8 $w 0.15 $nf $x $y_n]
        set cols [dict get $d cols]
        set ylow [expr {[dict get $d cy] - $w / 2.0 + 0.3}]
        set yhigh [expr {[dict get $d cy] + $w / 2.0 - 0.3}]
        if {$nf > 1} { sd_bar $d 0 $ylow; sd_bar $d 1 $yhigh }
        if {$low eq "vss"} {
            dpin D vss [lindex $cols 0] $ylow
            via1_at [lindex $cols 0] [ring_edge $d bottom]
        } else {
            dpin C $low [lindex $cols 0] $ylow
            edge_pin D vss $d bottom [expr {[dict get $d rr] - 0.25}]
        }
        dpin C $high [lindex $cols 1] $yhigh
        set bx [gate_loop $d left]
        dpin C $gate $bx [lindex [dict get $d padt] 1]
        set x [expr {[dict get $d rr] + 1.4}]
    }

    # risers at the left edge, ports and edge tracks
    set x_left -21.0
    riser vss -18.4 D A
    riser vbs -18.9 B A
    riser vdd -19.4 B A
    riser drive_on -19.9 C B
    riser drive_off -20.4 C B
    set x_right 20.6
    set bottom [expr {$tracks(D,vss) - 1.0}]
    foreach {net x} {out_p -2.4 out_n 2.4} {
        drop4 A $net $x $bottom
        port_label $net metal4 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$bottom + 0.4}]
    }
    foreach {net x} {sel 17.3 cal_sel 18.0} {
        drop4 C $net $x $bottom
        port_label $net metal4 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$bottom + 0.4}]
    }
    foreach {chan net} {C cal_busy B vdd B vbs D vss} {
        track_span $chan $net $x_left $x_right
        set ty $tracks($chan,$net)
        dict set switch_ports $net [list $x_left $ty]
        port_label $net metal3 $x_left [expr {$ty - 0.2}] [expr {$x_left + 0.4}] [expr {$ty + 0.2}]
    }
    foreach chan {A B C D} { route $chan }
    finish_drops
}

# A current sink of L 0.5 with its drain and gate up to channel F and its source down to G; the
# drain and source pins take the columns given
proc sink {use w nf x y drain_net drain_col source_col} {
    set d [mos $use sky130_fd_pr__nfet_01v8 $w 0.5 $nf $x $y]
    terminals $d F $drain_net $drain_col G vss $source_col
    set bx [gate_loop $d left]
    dpin F nb_buf $bx [lindex [dict get $d padt] 1]
    edge_pin G vss $d bottom [expr {[dict get $d rl] + 0.4}]
    return $d
}

# A combiner pair interdigitated in one row: units of two fingers about a shared drain alternate
# between the halves (p n p n ...), with a dummy finger at each end whose sides join the tail and whose
# gate joins the ring. Contacts alternate top and bottom at this length, so each row of gate pads
# holds both halves: the p pads rise on metal1 to a bar beyond the n bar, the n pads drop a via to
# a metal2 bar, and the two rows of each half meet at its side of the ring.
proc pair_row {use w nf x y b} {
    set d [mos $use sky130_fd_pr__nfet_01v8_lvt $w 0.15 [expr {2 * $nf + 2}] $x $y]
    set cols [dict get $d cols]
    set fingers [dict get $d fingers]
    set rl [dict get $d rl]; set rr [dict get $d rr]
    set rb [dict get $d rb]; set rt [dict get $d rt]
    set cy [dict get $d cy]

    # sources, then each half's drains, on metal2 bars leaving at the sides
    set y_source [expr {$cy - 0.65}]
    set y_drain [dict create n $cy p [expr {$cy + 0.65}]]
    set xs [dict create source {} p {} n {}]
    set c 0
    foreach col $cols {
        if {$c % 2 == 1 || $c == 0 || $c == 2 * $nf + 2} {
            set bar source
        } else {
            set bar [expr {($c / 2 - 1) % 2 == 0 ? "p" : "n"}]
        }
        dict lappend xs $bar $col
        incr c
    }
    set exits [dict create source [expr {$rl - 1.8}] p [expr {$rl - 1.2}] n [expr {$rr + 1.2}]]
    dict for {bar at} $exits {
        set y [expr {$bar eq "source" ? $y_source : [dict get $y_drain $bar]}]
        foreach col [dict get $xs $bar] { via1_at $col $y }
        set span [concat [dict get $xs $bar] $at]
        rect metal2 [expr {[tcl::mathfunc::min {*}$span] - 0.13}] [expr {$y - 0.19}] \
            [expr {[tcl::mathfunc::max {*}$span] + 0.13}] [expr {$y + 0.19}]
    }
    pin F tail$b [dict get $exits source] $y_source
    pin E out_n [dict get $exits p] [dict get $y_drain p]
    pin E out_p [dict get $exits n] [dict get $y_drain n]

    # gate pads: even fingers at the bottom, odd ones at the top
    set rows [dict create top [list [expr {$rt - 0.595}] [expr {$rt + 0.35}] [expr {$rt + 1.1}]] \
                          bottom [list [expr {$rb + 0.595}] [expr {$rb - 0.35}] [expr {$rb - 1.1}]]]
    set last [expr {2 * $nf + 1}]
    dict for {row ys} $rows {
        lassign $ys y_pad y_n y_p
        set ends [gate_pads $fingers $last $row $y_pad $y_n $y_p $rt $rb]
        rect metal1 [expr {$rl - 0.68}] [expr {$y_p - 0.15}] [expr {[lindex [dict get $ends p] end] + 0.115}] [expr {$y_p + 0.15}]
        via1_at [expr {$rr + 0.55}] $y_n
        rect metal2 [expr {[lindex [dict get $ends n] 0] - 0.13}] [expr {$y_n - 0.19}] [expr {$rr + 0.68}] [expr {$y_n + 0.19}]
    }
    lassign [dict get $rows top] - top_n top_p
    lassign [dict get $rows bottom] - bottom_n bottom_p
    rect metal1 [expr {$rl - 0.68}] [expr {$bottom_p - 0.15}] [expr {$rl - 0.42}] [expr {$top_p + 0.15}]
    rect metal1 [expr {$rr + 0.42}] $bottom_n [expr {$rr + 0.68}] $top_n
    dpin E gate${b}_p [expr {$rl - 0.55}] $top_p
    pin E gate${b}_n [expr {$rr + 0.55}] $top_n

    # ring to vss from its left edge, below the source bar
    set y_tap [expr {$rb + 0.5}]
    rect mcon $rl [expr {$y_tap - 0.085}] [expr {$rl + 0.17}] [expr {$y_tap + 0.085}]
    dpin F vss [expr {$rl + 0.085}] $y_tap
}

# Combiner and follower in one cell, each branch under its switch
# branch axes at 0, pitch and 2 pitch, as the switch cells abut
proc draw_buffer {pitch} {
    global pins tracks
    array unset pins
    array unset tracks
    load buffer
    box values 0 0 0 0

    # sizes, as in the combiner and follower schematics
    set cap_w 5.5; set cap_l 8.78
    set pair_w 2; set pair_nf 10
    set tail_w 8; set tail_nf 33
    set load_l 2.6
    set sf_w 4; set sf_nf 20
    set sink_w 8; set sink_nf 30
    set gate_l 10.11; set gate_nx 4

    set track 0.8
    set cap_top -1.0
    set cap_height [expr {2 * $cap_l + 3.2}]
    set cap_width [expr {2 * $cap_w + 4.92}]
    set cap_bottom [expr {$cap_top - $cap_height}]
    set e_top [expr {$cap_bottom - 1.6}]
    # out_p and out_n, the combiner's high-impedance outputs, get empty tracks either side
    set e_nets {vbc gate1_p gate1_n gate2_p gate2_n gate3_p gate3_n vdd spacing1 out_p spacing2 vss spacing3 out_n spacing4}
    channel E $e_top $track $e_nets
    set row1_top [expr {$e_top - [llength $e_nets] * $track - 0.4}]
    set f_top [expr {$row1_top - 14.3 - 0.8}]
    set f_nets {tail1 tail2 tail3 nb_buf lo_p lo_n vss}
    channel F $f_top $track $f_nets
    set row2_top [expr {$f_top - [llength $f_nets] * $track - 0.4}]
    set row2_bottom [expr {$row2_top - $tail_w - 1.74}]
    channel G [expr {$row2_bottom - 0.8}] $track {vss}

    foreach b {1 2 3} {
        set axis [expr {($b - 1) * $pitch}]

        # coupling caps, top plates toward the axis where the switch outputs land
        mim_quad cin${b}_p $cap_w $cap_l [expr {$axis - 0.8 - $cap_width}] $cap_bottom 1
        mim_quad cin${b}_n $cap_w $cap_l [expr {$axis + 0.8}] $cap_bottom 0
        foreach {side x1 x2} [list p [expr {$axis - 3.0}] [expr {$axis - 0.8}] n [expr {$axis + 0.8}] [expr {$axis + 3.0}]] {
            rect metal4 $x1 [expr {$cap_top - 4.0}] $x2 0.5
            set xp [expr {$side eq "p" ? $x2 - 0.2 : $x1 + 0.2}]
            port_label in${b}_$side metal4 [expr {$xp - 0.2}] -0.4 [expr {$xp + 0.2}] 0
        }
        foreach {side x} [list p [expr {$axis - 4.0}] n [expr {$axis + 4.0}]] {
            rect metal3 [expr {$x - 0.4}] [expr {$cap_bottom - 0.8}] [expr {$x + 0.4}] [expr {$cap_bottom + 1.0}]
            via2_at $x [expr {$cap_bottom - 0.4}]
            pin E gate${b}_$side $x [expr {$cap_bottom - 0.4}]
        }

        # gate bias resistors at the column's edges, pair on the axis
        set rp [snake rg${b}_p sky130_fd_pr__res_high_po_0p69 $gate_l $gate_nx [expr {$axis - 17.5}] [expr {$row1_top - 14.23}]]
        set rn [snake rg${b}_n sky130_fd_pr__res_high_po_0p69 $gate_l $gate_nx [expr {$axis + 12.0}] [expr {$row1_top - 14.23}]]
        foreach {r side} [list $rp p $rn n] {
            lassign [dict get $r ends] end1 end2
            set y [dict get $r pad_y]
            if {$side eq "p"} { set to_gate $end2; set to_bias $end1 } else { set to_gate $end1; set to_bias $end2 }
            dpin E gate${b}_$side $to_gate $y
            dpin E vbc $to_bias $y
            edge_pin F vss $r bottom [expr {([dict get $r rl] + [dict get $r rr]) / 2.0}]
        }
        set pair_width [expr {(2 * $pair_nf + 2) * 0.48 + 1.31}]
        pair_row m$b $pair_w $pair_nf [expr {$axis - $pair_width / 2.0}] [expr {$row1_top - $pair_w - 3.3}] $b

        # tail under the pair
        set tail_width [expr {$tail_nf * 0.79 + 1.31}]
        sink tail$b $tail_w $tail_nf [expr {$axis - $tail_width / 2.0}] $row2_bottom tail$b 11 10
    }

    # loads and follower beyond the third branch, lo leaving on the right edge
    set x [expr {2 * $pitch + 19.5}]
    foreach side {p n} {
        set r [res rload_$side sky130_fd_pr__res_high_po_5p73 $load_l $x [expr {$row1_top - $load_l - 5.5}]]
        set cx [dict get $r cx]
        dpin E vdd [expr {$cx - 1.5}] [dict get $r top]
        dpin E out_$side [expr {$cx + 1.5}] [dict get $r bottom]
        edge_pin F vss $r bottom [expr {$cx - 2.5}]
        set x [expr {[dict get $r rr] + 1.4}]
    }
    set x [expr {$x + 2.5}]
    set sf_height [expr {$sf_w + 1.74}]
    foreach side {p n} {
        set m [mos sf_$side sky130_fd_pr__nfet_01v8_lvt $sf_w 0.15 $sf_nf $x [expr {$row1_top - $sf_height}]]
        terminals $m E vdd 1 F lo_$side 4
        set bx [gate_loop $m left]
        dpin E out_$side $bx [lindex [dict get $m padt] 1]
        edge_pin F lo_$side $m bottom [expr {[dict get $m rr] - 0.3}]
        body_well {*}[ring_box $m] top E vdd [expr {[dict get $m rr] + 0.5}]
        set k [sink sink_$side $sink_w $sink_nf $x $row2_bottom lo_$side 7 6]
        set x [expr {max([dict get $m rr], [dict get $k rr]) + 3.5}]
    }

    # ports and the vss riser at the left edge
    global buffer_ports
    set buffer_ports [dict create]
    set x_left [expr {-19.0}]
    set x_right [expr {$x + 1.0}]
    riser vss [expr {$x_left + 0.8}] G F
    riser vss [expr {$x_left + 1.4}] F E
    pin E vss [expr {$x_right - 0.2}] $tracks(E,vss) 0
    foreach {chan net} {E vbc F nb_buf E vdd G vss} {
        set ty $tracks($chan,$net)
        dict set buffer_ports $net [list $x_left $ty]
        pin $chan $net [expr {$x_left + 0.2}] $ty 0
        port_label $net metal3 $x_left [expr {$ty - 0.2}] [expr {$x_left + 0.4}] [expr {$ty + 0.2}]
    }
    foreach net {lo_p lo_n} {
        set ty $tracks(F,$net)
        dict set buffer_ports $net [list $x_right $ty]
        pin F $net [expr {$x_right - 0.2}] $ty 0
        port_label $net metal3 [expr {$x_right - 0.4}] [expr {$ty - 0.2}] $x_right [expr {$ty + 0.2}]
    }
    foreach chan {E F G} { route $chan }
}

# The core: three switches side by side over the buffer
proc cell_box {name} {
    load $name
    select top cell
    set b [lmap v [box values] {expr {$v * 0.005}}]
    select clear
    return $b
}

proc place_cell {name use x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name
    identify $use
}

proc draw_hopcore {pitch} {
    set switch [cell_box hopswitch]
    set buffer [cell_box buffer]
    load hopcore
    box values 0 0 0 0

    # each switch's axis at (b - 1) pitch; the buffer's top meets the switches' bottom
    set switch_bottom [lindex $switch 1]
    foreach b {1 2 3} {
        set axis [expr {($b - 1) * $pitch}]
        place_cell hopswitch xsw$b [expr {$axis + [lindex $switch 0]}] [lindex $switch 1]
    }
    place_cell buffer xbuf [lindex $buffer 0] [expr {$switch_bottom + [lindex $buffer 1] - 0.0}]
    set core_bottom [expr {$switch_bottom + [lindex $buffer 1] - 1.0}]

    # selects down past the buffer to the bottom edge
    foreach b {1 2 3} {
        set axis [expr {($b - 1) * $pitch}]
        foreach {net dx} {sel 17.3 cal_sel 18.0} {
            set x [expr {$axis + $dx}]
            rect metal4 [expr {$x - 0.2}] $core_bottom [expr {$x + 0.2}] [expr {$switch_bottom + 0.5}]
            port_label $net$b metal4 [expr {$x - 0.2}] $core_bottom [expr {$x + 0.2}] [expr {$core_bottom + 0.4}]
        }
    }
    # feeds at the top edge
    global switch_ports buffer_ports
    foreach b {1 2 3} {
        set axis [expr {($b - 1) * $pitch}]
        foreach {net side} {tank_p p tank_n n} {
            lassign [dict get $switch_ports $net] x1 y1 x2 y2
            rect metal4 [expr {$x1 + $axis}] $y1 [expr {$x2 + $axis}] $y2
            port_label feed${b}_$side metal4 [expr {$x1 + $axis}] $y1 [expr {$x2 + $axis}] $y2
        }
    }

    # supplies joined on metal4 straps at the left edge
    foreach {net x} {vdd -22.2 vss -23.5} {
        set ys {}
        foreach {ports dy} [list $switch_ports 0 $buffer_ports $switch_bottom] {
            lassign [dict get $ports $net] x_edge ty
            set ty [expr {$ty + $dy}]
            rect metal3 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x_edge + 0.4}] [expr {$ty + 0.2}]
            via3_at $x $ty
            lappend ys $ty
        }
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        rect metal4 [expr {$x - 0.4}] [expr {$y1 - 0.2}] [expr {$x + 0.4}] [expr {$y2 + 0.2}]
        port_label $net metal4 [expr {$x - 0.4}] [expr {$y2 - 0.6}] [expr {$x + 0.4}] [expr {$y2 + 0.2}]
    }

    # the other ports on their tracks at the core's edges
    foreach {ports net dy} [list $switch_ports cal_busy 0 $switch_ports vbs 0 $buffer_ports vbc $switch_bottom \
                                 $buffer_ports nb_buf $switch_bottom $buffer_ports lo_p $switch_bottom $buffer_ports lo_n $switch_bottom] {
        lassign [dict get $ports $net] x ty
        set ty [expr {$ty + $dy}]
        if {$net eq "lo_p" || $net eq "lo_n"} { set x1 [expr {$x - 0.4}]; set x2 $x } else { set x1 $x; set x2 [expr {$x + 0.4}] }
        rect metal3 $x1 [expr {$ty - 0.2}] $x2 [expr {$ty + 0.2}]
        port_label $net metal3 $x1 [expr {$ty - 0.2}] $x2 [expr {$ty + 0.2}]
    }
}

# Cells

draw_hopswitch
draw_buffer 41.6
draw_hopcore 41.6
gds write $out/hopcore.gds

quit -noprompt
