# Drawing procedures shared by the layout scripts, in um

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.2 0 0 0 c $layer
}

proc via1_at {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2_at {x y} {
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.22}] [expr {$x + 0.16}] [expr {$y + 0.22}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via3_at {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc bbox_um {use} {
    select cell $use
    set b [box values]
    select clear
    return [lmap v $b {expr {$v * 0.005}}]
}

# A generated device's guard ring lies 0.18 um inside its bounding box (implant and well beyond).
proc place {use device x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$device $use {*}$args
    return [bbox_um $use]
}

# A capacitor of nx by ny equal MIM units (w across, l up) whose bounding box starts at (x, y),
# mirrored left to right when asked. The generator joins each column's bottom plates on metal4; we
# join the columns' bottom plates on metal3 and their top plates with a metal4 bar above the array.
# Returns the bounding box and the bar.
proc mim_array {use w l nx ny x y mirror} {
    place $use sky130_fd_pr__cap_mim_m3_1 $x $y w $w l $l nx $nx ny $ny
    select cell $use
    if {$mirror} { sideways }
    lassign [lmap v [box values] {expr {$v * 0.005}}] bl bb br bt
    move e [expr {$x - $bl}]um
    move n [expr {$y - $bb}]um
    select clear
    set br [expr {$br - $bl + $x}]; set bt [expr {$bt - $bb + $y}]
    set bl $x; set bb $y
    set pitch [expr {$w + 3.06}]

    # Each row's bottom plate, l + 0.4 high. Several rows' bounding box reaches 0.6 beyond the plates,
    # where the generator's metal4 joins them.
    set base [expr {$ny == 1 ? 0.0 : 0.6}]
    set rows {}
    for {set r 0} {$r < $ny} {incr r} {
        set row_bottom [expr {$bb + $base + $r * ($l + 1.6)}]
        lappend rows [list $row_bottom [expr {$row_bottom + $l + 0.4}]]
    }

    # bottom plates across the gaps between the columns, in every row
    for {set c 0} {$c < $nx - 1} {incr c} {
        set gap_l [expr {$bl + $w + 1.86 + $c * $pitch}]
        if {$mirror} { set gap_l [expr {$bl + $br - $gap_l - 1.2}] }
        foreach row $rows {
            lassign $row row_bottom row_top
            rect metal3 [expr {$gap_l - 0.1}] $row_bottom [expr {$gap_l + 1.3}] $row_top
        }
    }

    # top plates of every column up to the bar; a single row's bounding box ends at its bottom plate,
    # above the top plate, so its columns start lower
    set bar [list [expr {$bl + 0.395}] [expr {$bt + 0.3}] [expr {$br - 0.395}] [expr {$bt + 0.9}]]
    set from [expr {$ny == 1 ? $bb + $l - 0.1 : $bt - 0.1}]
    for {set c 0} {$c < $nx} {incr c} {
        if {$mirror} {
            set x1 [expr {$br - $w - 0.005 - $c * $pitch}]; set x2 [expr {$br - 0.395 - $c * $pitch}]
        } else {
            set x1 [expr {$bl + 0.395 + $c * $pitch}]; set x2 [expr {$bl + $w + 0.005 + $c * $pitch}]
        }
        rect metal4 $x1 $from $x2 [lindex $bar 3]
    }
    rect metal4 {*}$bar
    return [dict create box [list $bl $bb $br $bt] bar $bar rows $rows]
}

# the two by two array of the core's taps and coupling capacitors
proc mim_quad {use w l x y mirror} {
    return [mim_array $use $w $l 2 2 $x $y $mirror]
}

# MOSFET whose guard ring starts at (x, y); returns the geometry that the wiring needs
proc mos {use device w l nf x y} {
    set b [place $use $device [expr {$x + 0.085}] [expr {$y + 0.085}] w $w l $l nf $nf]
    lassign [lmap v $b {expr {$v}}] bl bb br bt
    set rl [expr {$bl + 0.18}]; set rb [expr {$bb + 0.18}]
    set rr [expr {$br - 0.18}]; set rt [expr {$bt - 0.18}]
    set cx [expr {($rl + $rr) / 2.0}]
    set cy [expr {($rb + $rt) / 2.0}]
    # finger pitch of the generator: contacted poly sets it at the shortest length
    set p [expr {$l < 0.26 ? 0.48 : $l + 0.29}]
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} { lappend cols [expr {$cx + ($i - $nf / 2.0) * $p}] }
    set fingers {}
    for {set j 0} {$j < $nf} {incr j} { lappend fingers [expr {$cx + ($j + 0.5 - $nf / 2.0) * $p}] }
    return [dict create rl $rl rb $rb rr $rr rt $rt cx $cx cy $cy w $w l $l nf $nf cols $cols fingers $fingers \
        padb [list [expr {$rb + 0.48}] [expr {$rb + 0.71}]] padt [list [expr {$rt - 0.71}] [expr {$rt - 0.48}]]]
}

# via1 on every column of one parity (0 even, 1 odd) at height y, joined on metal2
proc sd_bar {dev parity y} {
    set xs {}
    set i 0
    foreach x [dict get $dev cols] {
        if {$i % 2 == $parity} { via1_at $x $y; lappend xs $x }
        incr i
    }
    rect metal2 [expr {[lindex $xs 0] - 0.13}] [expr {$y - 0.19}] [expr {[lindex $xs end] + 0.13}] [expr {$y + 0.19}]
    return $xs
}

# gate pads joined on metal1, brought out to a bar outside the ring on one side; returns the bar's x
proc gate_loop {dev side} {
    set rl [dict get $dev rl]
    set rr [dict get $dev rr]
    set fingers [dict get $dev fingers]
    set half [expr {[dict get $dev l] < 0.26 ? 0.145 : 0.23}]
    set x1 [expr {[lindex $fingers 0] - $half}]
    set x2 [expr {[lindex $fingers end] + $half}]
    if {$side eq "left"} {
        set x1 [expr {$rl - 0.55}]; set bx [expr {$x1 + 0.13}]
    } else {
        set x2 [expr {$rr + 0.55}]; set bx [expr {$x2 - 0.13}]
    }
    lassign [dict get $dev padb] b1 b2
    lassign [dict get $dev padt] t1 t2
    rect metal1 $x1 $b1 $x2 $b2
    rect metal1 $x1 $t1 $x2 $t2
    rect metal1 [expr {$bx - 0.13}] $b1 [expr {$bx + 0.13}] $t2
    return $bx
}

# one edge of the guard ring on metal1; returns the edge's centre height
proc ring_edge {dev edge} {
    set rl [dict get $dev rl]
    set rr [dict get $dev rr]
    if {$edge eq "bottom"} { set y [dict get $dev rb] } else { set y [expr {[dict get $dev rt] - 0.17}] }
    rect mcon $rl $y $rr [expr {$y + 0.17}]
    rect metal1 [expr {$rl - 0.06}] [expr {$y - 0.03}] [expr {$rr + 0.06}] [expr {$y + 0.2}]
    return [expr {$y + 0.085}]
}

# Channels: each net has a metal3 track; pins drop to it on metal2

array set tracks {}
array set pins {}
set drops {}

proc channel {name top pitch nets} {
    global tracks
    set y $top
    foreach net $nets {
        set tracks($name,$net) $y
        set y [expr {$y - $pitch}]
    }
}

# a metal2 pin at (x, y), already on metal2 there, to be wired to its net's track
proc pin {chan net x y {via 1}} {
    global pins tracks
    if {![info exists tracks($chan,$net)]} { error "no track for $net in channel $chan" }
    lappend pins($chan) [list $net $x $y $via]
}

proc route {chan} {
    global pins tracks
    set spans {}
    set segments {}
    foreach item $pins($chan) {
        lassign $item net x y via
        set ty $tracks($chan,$net)
        dict lappend spans $net $x
        if {!$via} { continue }
        set y1 [expr {min($y, $ty) - 0.25}]
        set y2 [expr {max($y, $ty) + 0.25}]
        foreach other $segments {
            lassign $other onet ox oy1 oy2
            if {$onet ne $net && abs($ox - $x) < 0.45 && $oy1 < $y2 && $y1 < $oy2} {
                error "pins of $net and $onet in channel $chan cross at x = $x"
            }
        }
        lappend segments [list $net $x $y1 $y2]
        rect metal2 [expr {$x - 0.13}] [expr {min($y, $ty)}] [expr {$x + 0.13}] [expr {max($y, $ty)}]
        via2_at $x $ty
    }
    dict for {net xs} $spans {
        set ty $tracks($chan,$net)
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + 0.2}]
    }
}

# a metal2 riser joining a net's tracks in two channels
proc riser {net x from to} {
    global tracks
    set y1 $tracks($from,$net)
    set y2 $tracks($to,$net)
    pin $from $net $x $y1
    pin $to $net $x $y2
    rect metal2 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

# a track carried to x1 and x2, for abutment
proc track_span {chan net x1 x2} {
    global tracks
    set ty $tracks($chan,$net)
    rect metal3 $x1 [expr {$ty - 0.2}] $x2 [expr {$ty + 0.2}]
}

# a net taken from its track to metal4 and down to y; returns nothing
# Metal3 painted later would cut the via, so the via and its metal4 wait for finish_drops.
proc drop4 {chan net x y} {
    global tracks drops
    set ty $tracks($chan,$net)
    pin $chan $net $x $ty 0
    lappend drops [list $x $ty $y]
}

proc finish_drops {} {
    global drops
    foreach item $drops {
        lassign $item x ty y
        via3_at $x $ty
        rect metal4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$ty + 0.2}]
    }
    set drops {}
}

# Resistor whose guard ring starts at (x, y); returns its ring and the centres of its two terminal pads
proc res {use device l x y} {
    set b [place $use $device [expr {$x + 0.085}] [expr {$y + 0.085}] l $l]
    lassign $b bl bb br bt
    set rl [expr {$bl + 0.18}]; set rb [expr {$bb + 0.18}]
    set rr [expr {$br - 0.18}]; set rt [expr {$bt - 0.18}]
    return [dict create rl $rl rb $rb rr $rr rt $rt cx [expr {($rl + $rr) / 2.0}] \
        bottom [expr {$rb + 0.68 + 1.05}] top [expr {$rt - 0.68 - 1.05}]]
}

# a device pin on metal2 over a via1 at (x, y)
proc dpin {chan net x y} {
    via1_at $x $y
    pin $chan $net $x $y
}

proc edge_pin {chan net dev edge x} {
    set y [ring_edge $dev $edge]
    dpin $chan $net $x $y
}

# snaked resistor whose guard ring starts at (x, y); both ends sit at the bottom, on metal1 here
proc snake {use device l nx x y} {
    set b [place $use $device [expr {$x + 0.085}] [expr {$y + 0.085}] l $l nx $nx snake 1]
    lassign $b bl bb br bt
    set rl [expr {$bl + 0.18}]; set rb [expr {$bb + 0.18}]
    set rr [expr {$br - 0.18}]; set rt [expr {$bt - 0.18}]
    set ends {}
    foreach x1 [list [expr {$rl + 0.65}] [expr {$rr - 1.34}]] {
        set x2 [expr {$x1 + 0.69}]
        rect mcon [expr {$x1 + 0.1}] [expr {$rb + 0.8}] [expr {$x2 - 0.1}] [expr {$rb + 2.66}]
        rect metal1 [expr {$x1 + 0.04}] [expr {$rb + 0.74}] [expr {$x2 - 0.04}] [expr {$rb + 2.72}]
        lappend ends [expr {($x1 + $x2) / 2.0}]
    }
    return [dict create rl $rl rb $rb rr $rr rt $rt ends $ends pad_y [expr {$rb + 1.73}]]
}

# Deep n-well under devices whose body is not vss, closed by an n-well ring whose tap strip runs
# along the top or bottom band and joins net in channel chan at x; the well's edge lies margin
# beyond the box
proc body_well {x1 y1 x2 y2 side chan net x {margin 1.5}} {
    set x1 [expr {$x1 - $margin}]; set y1 [expr {$y1 - $margin}]
    set x2 [expr {$x2 + $margin}]; set y2 [expr {$y2 + $margin}]
    rect dnwell $x1 $y1 $x2 $y2
    foreach {a b c d} [list [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y1 + 1.05}] \
                             [expr {$x1 - 0.4}] [expr {$y2 - 1.05}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}] \
                             [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x1 + 1.05}] [expr {$y2 + 0.4}] \
                             [expr {$x2 - 1.05}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]] {
        rect nwell $a $b $c $d
    }
    set ty [expr {$side eq "top" ? $y2 - 0.3 : $y1 + 0.3}]
    rect nsd [expr {$x1 + 0.5}] [expr {$ty - 0.25}] [expr {$x2 - 0.5}] [expr {$ty + 0.25}]
    rect nsc [expr {$x1 + 0.6}] [expr {$ty - 0.085}] [expr {$x2 - 0.6}] [expr {$ty + 0.085}]
    rect locali [expr {$x1 + 0.5}] [expr {$ty - 0.085}] [expr {$x2 - 0.5}] [expr {$ty + 0.085}]
    rect mcon [expr {$x1 + 0.6}] [expr {$ty - 0.085}] [expr {$x2 - 0.6}] [expr {$ty + 0.085}]
    rect metal1 [expr {$x1 + 0.54}] [expr {$ty - 0.145}] [expr {$x2 - 0.54}] [expr {$ty + 0.145}]
    dpin $chan $net $x $ty
}

# Gate pads of one row of an interdigitated pair with a dummy finger at each end: the odd fingers at
# the top, the even ones at the bottom. Units of two fingers alternate between the halves; p pads run
# up to y_p on metal1 and n pads to a via at y_n. The dummies tie to the ring on local interconnect.
# Returns the pads' x of each half.
proc gate_pads {fingers last row y_pad y_n y_p rt rb} {
    set ends [dict create p {} n {}]
    for {set f [expr {$row eq "top" ? 1 : 0}]} {$f <= $last} {incr f 2} {
        set fx [lindex $fingers $f]
        if {$f == 0 || $f == $last} {
            set edge [expr {$row eq "top" ? $rt - 0.1 : $rb + 0.1}]
            rect locali [expr {$fx - 0.165}] [expr {min($y_pad, $edge)}] [expr {$fx + 0.165}] [expr {max($y_pad, $edge)}]
            rect metal1 [expr {$fx - 0.145}] [expr {min($y_pad, $edge)}] [expr {$fx + 0.145}] [expr {max($y_pad, $edge)}]
            continue
        }
        set half [expr {(($f - 1) / 2) % 2 == 0 ? "p" : "n"}]
        set to [expr {$half eq "p" ? $y_p : $y_n}]
        rect metal1 [expr {$fx - 0.115}] [expr {min($y_pad, $to)}] [expr {$fx + 0.115}] [expr {max($y_pad, $to)}]
        if {$half eq "n"} { via1_at $fx $to }
        dict lappend ends $half $fx
    }
    return $ends
}

proc ring_box {dev} {
    return [list [dict get $dev rl] [dict get $dev rb] [dict get $dev rr] [dict get $dev rt]]
}

# odd columns joined high and pinned up to one channel, even ones low and pinned down to another
proc terminals {d up_chan up_net up_col down_chan down_net down_col} {
    set w [dict get $d w]
    set high [expr {[dict get $d cy] + $w / 2.0 - 0.3}]
    set low [expr {[dict get $d cy] - $w / 2.0 + 0.3}]
    sd_bar $d 1 $high
    sd_bar $d 0 $low
    set cols [dict get $d cols]
    pin $up_chan $up_net [lindex $cols $up_col] $high
    pin $down_chan $down_net [lindex $cols $down_col] $low
}
