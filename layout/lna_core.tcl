# elkloop core layout

# Device table: name, kind, width (um, per finger or leg), length (um), count, nets
# nfet nets are drain gate source; res nets are top bottom; mim nets are top plate, bottom plate.
# A res count is its legs in parallel, or in series where the kind is "series".
# Legs must be at least 0.51 um, because the kit's generator draws the body 0.16 um shorter
# and Magic's P+poly.1a check refuses a body under 0.35 um.
set devices {
    M1     nfet    6     0.18  64  {d1 g1 s1}
    M5     nfet    6     0.18  2   {iref iref s5}
    M4     nfet    6     0.15  1   {vb3 vb3 s4}
    MD     nfet    6     0.18  2   {vss vss vss}
    M2     nfet    10    0.15  28  {sense g2 s2}
    M3     nfet    6     0.15  16  {d3 g3 s3}
    R1     res     5.73  2.1   42  {s1 vss}
    R2     res     5.73  2.1   6   {fbv mid}
    Rpd    res     5.73  1.54  4   {pd in}
    Rbx    series  5.73  0.6   2   {s5 vss}
    Rb1    res     0.69  20    1   {iref g1}
    Rb3    res     0.69  20    1   {vb3 g3}
    R4     series  1.41  20    3   {vdd vb3}
    Rx4    res     1.41  11.3  1   {s4 vss}
    Rx     res     5.73  8.0   3   {s3 vss}
    Rd3a   series  5.73  16.4  3   {vdd d3}
    Rd3b   series  5.73  16.4  3   {vdd d3}
    Rd3c   series  5.73  16.4  3   {vdd d3}
    Rg2    res     0.69  9.5   1   {vdd g2}
    Rload  res     5.73  12.4  18  {pk sense}
    Rlg    res     5.73  1.1   4   {x g2}
    Rso    res     5.73  0.6   10  {sense out}
    Rg3    res     5.73  2.2   2   {gc3 g3}
    Cin    mim     30    30    9   {g1 gx}
    Cf     mim     30    30    33  {mid s1}
    Cvb    mim     20    20    1   {iref vss}
    Cvb3   mim     20    20    1   {vb3 vss}
    Cg3    mim     30    30    3   {fbn gc3}
    Ccomp  mim     10    10    1   {s3 vss}
    Cc3    mim     30    30    9   {in d3}
    C1     mim     30    30    1   {d1 x}
    C2     mim     30    30    66  {s2 vss}
}

# Device row from left to right; M1 is split in two halves around M5
# N2 sits beside the pin's resistor, M1 between R1 and the second stage, which keeps
# d1, x, g2 and sense short on their way to the right edge.
set row {Rpd M3 Rg3 Rx Rd3a Rd3b Rd3c Rb3 M4 Rx4 R4 Rb1 Rbx R1 MD M1 M5 M1 MD R2 M2 Rg2 Rlg Rload Rso}

# MIM columns from left to right, at most mim_rows units high
# Cg3 sits at the right end, so fbn stays short and gc3 runs the length to Rg3 beside M3
set mims {Cc3 Ccomp Cvb Cvb3 Cf Cin C1 C2 Cg3}
set mim_rows 10

# Channel tracks from bottom to top: net and metal3 width (um)
# Quiet nets (supplies, bias and s2, which C2 grounds) lie between the signal tracks.
# sense, out, fbv and fbn are adjacent, so that their pins sit side by side.
set tracks {
    vss 4  s1 6  vb3 2  g1 3  vdd 2  d1 3  s2 3  x 2  s4 2  g2 2  iref 2  pk 2
    sense 2  out 2  fbv 2  fbn 2  s5 2  mid 2  pd 2  in 2  gx 2  d3 2  s3 2  g3 2  gc3 2
}

# Ports on the left and the right edge
# Ports on the left and the right edge, and ports labelled where their track ends
# The inductor nets of the second stage stop at their last device, because a track run
# out to the edge adds its capacitance to the nodes that set N1's gain.
set ports_left {in pd iref vdd}
set ports_right {fbn fbv sense out}
set ports_inside {gx d1 s2 x g2 pk}

set device_gap 1.5
set mim_gap 1.5
set track_gap 2.0
set rail_height 8
set output build/layout/lna_core

# Index the table
foreach {name kind width length count nets} $devices {
    set dev($name) [list $kind $width $length $count $nets]
}

# Snap a coordinate to the 5 nm grid
proc q {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Paint a rectangle given in um
proc rect {layer x0 y0 x1 y1} {
    box [q $x0]um [q $y0]um [q $x1]um [q $y1]um
    paint $layer
}

# Paint a via inside a region that both of its metals cover, with room for every enclosure rule
proc via {layer x0 y0 x1 y1} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $layer]
    foreach metal $metals {rect $metal $x0 $y0 $x1 $y1}
    rect $layer [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
}

# Place a generated cell with its own origin at x y
proc place {generator inst params x y} {
    box 0 0 0 0
    magic::gencell sky130::$generator $inst {*}$params
    set def [instance list celldef $inst]
    set fixed [cellname list property $def FIXED_BBOX]
    set abut [instance list abutment $inst]
    set origin_x [expr {[lindex $abut 0] - [lindex $fixed 0]}]
    set origin_y [expr {[lindex $abut 1] - [lindex $fixed 1]}]
    select cell $inst
    set bbox [box values]
    move to [q [expr {$x + [lindex $bbox 0] - $origin_x}]]um [q [expr {$y + [lindex $bbox 1] - $origin_y}]]um
    select clear
}

# Queue a vertical wire to a channel track: net, x range, start y and metal
set stubs {}
proc stub {net x0 x1 y layer} {
    global stubs
    lappend stubs [list $net [q $x0] [q $x1] [q $y] $layer]
}

# Finger pitch of the kit's nfet, which stretches gates under 0.185 um
proc finger_pitch {length} {
    set half [expr {ceil(max($length, 0.185) * 100.0 - 1e-6) / 200.0}]
    return [expr {2 * $half + 0.29}]
}

# Half width and half height of a device (um)
proc extent {name} {
    global dev
    lassign $dev($name) kind width length count
    if {$kind eq "nfet"} {
        if {$name eq "M1"} {set count [expr {$count / 2}]}
        set diffusion [expr {$count / 2.0 * [finger_pitch $length] + 0.145}]
        return [list [expr {max($diffusion + 0.3, 1.25) + 1.06}] [expr {$width / 2.0 + 1.05}]]
    }
    set span [expr {($count * ($width + 0.48) - 0.48) / 2.0}]
    return [list [expr {$span + 0.9}] [expr {$length / 2.0 + 2.95}]]
}

# Draw an nfet with straps: poly bars and gate buses at both ends of the fingers,
# drain and source straps on metal2, and its guard ring tied to the rail
proc nfet {name inst x y} {
    global dev rail_top
    lassign $dev($name) kind width length count nets
    lassign $nets drain gate source
    set nf $count
    if {$name eq "M1"} {set nf [expr {$count / 2}]}
    set params [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set params w $width
    dict set params l $length
    dict set params nf $nf
    dict set params viagb 100
    place sky130_fd_pr__nfet_01v8 $inst $params $x $y

    set pitch [finger_pitch $length]
    set pad [expr {max(0.165, $length / 2.0)}]
    set half_width [expr {$width / 2.0}]
    set diffusion [expr {$nf / 2.0 * $pitch + 0.145}]
    set strap [expr {max($diffusion + 0.3, 1.25)}]
    set bar [expr {$strap + 0.46}]
    set first_gate [expr {$x - ($nf - 1) / 2.0 * $pitch}]
    set last_gate [expr {$x + ($nf - 1) / 2.0 * $pitch}]

    # Contact every finger at the top and the bottom
    foreach sign {1 -1} {
        set y0 [expr {$y + $sign * ($half_width + 0.11)}]
        set y1 [expr {$y + $sign * ($half_width + 0.44)}]
        rect poly [expr {$first_gate - $pad}] [expr {min($y0, $y1)}] [expr {$last_gate + $pad}] [expr {max($y0, $y1)}]
        set y0 [expr {$y + $sign * ($half_width + 0.19)}]
        set y1 [expr {$y + $sign * ($half_width + 0.36)}]
        rect locali [expr {$first_gate - $pad}] [expr {min($y0, $y1)}] [expr {$last_gate + $pad}] [expr {max($y0, $y1)}]
        for {set k 0} {$k < $nf} {incr k} {
            set x_gate [expr {$first_gate + $k * $pitch}]
            rect polycont [expr {$x_gate - 0.085}] [expr {min($y0, $y1)}] [expr {$x_gate + 0.085}] [expr {max($y0, $y1)}]
            rect viali [expr {$x_gate - 0.085}] [expr {min($y0, $y1)}] [expr {$x_gate + 0.085}] [expr {max($y0, $y1)}]
        }
        set y0 [expr {$y + $sign * ($half_width + 0.16)}]
        set y1 [expr {$y + $sign * ($half_width + 0.39)}]
        rect metal1 [expr {$x - $bar - 0.6}] [expr {min($y0, $y1)}] [expr {$x + $bar + 0.6}] [expr {max($y0, $y1)}]
    }

    # Join the gate buses outside the guard ring
    foreach {bar_left bar_right} [list [expr {$x - $bar - 0.6}] [expr {$x - $bar}] [expr {$x + $bar}] [expr {$x + $bar + 0.6}]] {
        via via1 $bar_left [expr {$y - $half_width - 0.39}] $bar_right [expr {$y + $half_width + 0.39}]
        if {$gate eq "vss"} {
            rect metal2 $bar_left $rail_top $bar_right [expr {$y + $half_width + 0.39}]
        } else {
            stub $gate $bar_left $bar_right [expr {$y - $half_width - 0.39}] metal2
        }
    }

    # Strap drains and sources on metal2
    set strap_left [expr {$x - $strap}]
    set strap_right [expr {$x + $strap}]
    for {set j 0} {$j <= $nf} {incr j} {
        set x_strip [expr {$x + ($j - $nf / 2.0) * $pitch}]
        if {$j % 2} {
            set y0 [expr {$y + 0.3}]
            set y1 [expr {$y + $half_width - 0.15}]
        } else {
            set y0 [expr {$y - $half_width + 0.15}]
            set y1 [expr {$y - 0.3}]
        }
        rect metal1 [expr {$x_strip - 0.16}] [expr {$y0 - 0.03}] [expr {$x_strip + 0.16}] [expr {$y1 + 0.03}]
        rect via1 [expr {$x_strip - 0.13}] $y0 [expr {$x_strip + 0.13}] $y1
    }
    rect metal2 $strap_left [expr {$y + 0.25}] $strap_right [expr {$y + $half_width - 0.1}]
    rect metal2 $strap_left [expr {$y - $half_width + 0.1}] $strap_right [expr {$y - 0.25}]

    # Tie the guard ring to the rail
    via via1 [expr {$x - $diffusion - 0.34}] [expr {$y - $half_width - 1.0}] [expr {$x + $diffusion + 0.34}] [expr {$y - $half_width - 0.6}]
    rect metal2 [expr {$x - $diffusion - 0.34}] $rail_top [expr {$x + $diffusion + 0.34}] [expr {$y - $half_width - 0.6}]

    # Take drains up on metal2 and sources up on metal3 jumpers, in alternate slots
    if {$source eq "vss"} {
        rect metal2 $strap_left $rail_top $strap_right [expr {$y - 0.25}]
        if {$drain eq "vss"} {
            rect metal2 $strap_left [expr {$y - 0.25}] $strap_right [expr {$y + 0.25}]
        }
    }
    set total [expr {$strap_right - $strap_left}]
    set pairs [expr {max(1, int($total / 5.0))}]
    set slot [expr {$total / $pairs}]
    set top [expr {$y + $half_width + 1.87}]
    for {set i 0} {$i < $pairs} {incr i} {
        set left_edge [expr {$strap_left + $i * $slot}]
        set right_edge [expr {$left_edge + $slot}]
        set middle [expr {($left_edge + $right_edge) / 2.0}]
        if {$drain ne "vss"} {
            stub $drain [expr {$left_edge + 0.25}] [expr {$middle - 0.25}] [expr {$y + $half_width - 0.1}] metal2
        }
        if {$source ne "vss"} {
            set jumper_left [expr {$middle + 0.25}]
            set jumper_right [expr {$right_edge - 0.25}]
            via via2 $jumper_left [expr {$y - $half_width + 0.1}] $jumper_right [expr {$y - 0.25}]
            rect metal3 $jumper_left [expr {$y - $half_width + 0.1}] $jumper_right $top
            via via2 $jumper_left [expr {$top - 0.6}] $jumper_right $top
            stub $source $jumper_left $jumper_right [expr {$top - 0.6}] metal2
        }
    }
}

# Draw a res_high_po array with its legs joined on metal2 straps
proc res {name inst x y} {
    global dev rail_top stubs
    lassign $dev($name) kind width length count nets
    lassign $nets first last
    set params [sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]_defaults]
    dict set params w $width
    dict set params l $length
    dict set params nx $count
    dict set params viagb 100
    place sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]] $inst $params $x $y

    # Nets of each leg end; series legs are joined at the top and the bottom in turn
    set tops {}
    set bottoms {}
    for {set i 0} {$i < $count} {incr i} {
        if {$kind eq "res"} {
            lappend tops $first
            lappend bottoms $last
            continue
        }
        set top_net $last
        set bottom_net $last
        if {$i % 2 == 0 && $i + 1 < $count} {set top_net $name.[expr {$i}]}
        if {$i % 2 == 1} {set top_net $name.[expr {$i - 1}]}
        if {$i % 2 == 1 && $i + 1 < $count} {set bottom_net $name.[expr {$i}]}
        if {$i % 2 == 0 && $i > 0} {set bottom_net $name.[expr {$i - 1}]}
        if {$i == 0} {set bottom_net $first}
        lappend tops $top_net
        lappend bottoms $bottom_net
    }

    set pitch [expr {$width + 0.48}]
    set span [expr {($count * $pitch - 0.48) / 2.0}]
    set half_length [expr {$length / 2.0}]
    set pad [expr {$width / 2.0 - 0.05}]
    set top [expr {$y + $half_length + 3.73}]

    # Contact every leg end and strap equal neighbours
    set previous_right 0
    for {set i 0} {$i < $count} {incr i} {
        set xc [expr {$x - $span + $width / 2.0 + $i * $pitch}]
        set left_edge [expr {$xc - $pad}]
        set right_edge [expr {$xc + $pad}]
        if {$i == 0} {set left_edge [expr {$left_edge - 0.6}]}
        if {$i == $count - 1} {set right_edge [expr {$right_edge + 0.6}]}
        via via1 [expr {$xc - $pad}] [expr {$y + $half_length - 0.025}] [expr {$xc + $pad}] [expr {$y + $half_length + 2.02}]
        via via1 [expr {$xc - $pad}] [expr {$y - $half_length - 2.02}] [expr {$xc + $pad}] [expr {$y - $half_length + 0.025}]
        rect metal2 $left_edge [expr {$y + $half_length - 0.025}] $right_edge [expr {$y + $half_length + 2.02}]
        rect metal2 $left_edge [expr {$y - $half_length - 2.02}] $right_edge [expr {$y - $half_length + 0.025}]
        if {$i > 0 && [lindex $tops $i] eq [lindex $tops [expr {$i - 1}]]} {
            rect metal2 $previous_right [expr {$y + $half_length - 0.025}] $left_edge [expr {$y + $half_length + 2.02}]
        }
        if {$i > 0 && [lindex $bottoms $i] eq [lindex $bottoms [expr {$i - 1}]]} {
            rect metal2 $previous_right [expr {$y - $half_length - 2.02}] $left_edge [expr {$y - $half_length + 0.025}]
        }
        set before_right $previous_right
        set previous_right $right_edge

        # Take each leg end to the rail or the channel
        set top_net [lindex $tops $i]
        set bottom_net [lindex $bottoms $i]
        set up_top [expr {[string first . $top_net] < 0}]
        set up_bottom [expr {[string first . $bottom_net] < 0 && $bottom_net ne "vss"}]
        if {$bottom_net eq "vss"} {
            rect metal2 $left_edge $rail_top $right_edge [expr {$y - $half_length + 0.025}]
            if {$i > 0 && [lindex $bottoms [expr {$i - 1}]] eq "vss"} {
                rect metal2 $before_right $rail_top $left_edge [expr {$y - $half_length + 0.025}]
            }
        }
        if {$up_top && $up_bottom} {
            set middle [expr {($left_edge + $right_edge) / 2.0}]
            stub $top_net $left_edge [expr {$middle - 0.25}] [expr {$y + $half_length - 0.025}] metal2
            set jumper_left [expr {$middle + 0.25}]
            set jumper_right $right_edge
        } elseif {$up_top} {
            # Merge with the last leg's stub, because a narrow bridge between wide stubs breaks met2.3a
            set last [lindex $stubs end]
            if {$i > 0 && [lindex $last 0] eq $top_net && [lindex $last 2] == [q $before_right]} {
                set stubs [lreplace $stubs end end]
                stub $top_net [lindex $last 1] $right_edge [expr {$y + $half_length - 0.025}] metal2
            } else {
                stub $top_net $left_edge $right_edge [expr {$y + $half_length - 0.025}] metal2
            }
        } elseif {$up_bottom} {
            set jumper_left $left_edge
            set jumper_right $right_edge
        }
        if {$up_bottom} {
            via via2 $jumper_left [expr {$y - $half_length - 2.02}] $jumper_right [expr {$y - $half_length + 0.025}]
            rect metal3 $jumper_left [expr {$y - $half_length - 2.02}] $jumper_right $top
            via via2 $jumper_left [expr {$top - 0.6}] $jumper_right $top
            stub $bottom_net $jumper_left $jumper_right [expr {$top - 0.6}] metal2
        }
    }

    # Tie the guard ring to the rail
    via via1 [expr {$x - $span - 0.4}] [expr {$y - $half_length - 2.85}] [expr {$x + $span + 0.4}] [expr {$y - $half_length - 2.45}]
    rect metal2 [expr {$x - $span - 0.4}] $rail_top [expr {$x + $span + 0.4}] [expr {$y - $half_length - 2.45}]
}

# Draw one column of MIM units with its bottom plate brought out below it
proc mim {name inst units xleft ybottom} {
    global dev
    lassign $dev($name) kind width length count nets
    lassign $nets top_net bottom_net
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $width
    dict set params l $length
    dict set params ny $units
    set pitch [expr {$length + 1.6}]
    set plate_bottom [expr {$ybottom + 3.0}]
    set x [expr {$xleft + $width / 2.0 + 0.93}]
    set y [expr {$plate_bottom + ($units - 1) / 2.0 * $pitch + $length / 2.0 + 0.2}]
    place sky130_fd_pr__cap_mim_m3_1 $inst $params $x $y

    set cap_left [expr {$x - $width / 2.0 - 0.73}]
    set cap_right [expr {$x + $width / 2.0 - 0.73}]
    set wide [expr {$width * 0.3}]
    rect metal3 [expr {$x - $width / 2.0 - 0.93}] $ybottom [expr {$x + $width / 2.0 + 0.93}] $plate_bottom
    via via3 [expr {$cap_right - $wide}] [expr {$ybottom + 0.4}] [expr {$cap_right + 1.5}] [expr {$plate_bottom - 0.4}]
    stub $bottom_net [expr {$cap_right - $wide}] [expr {$cap_right + 1.5}] [expr {$plate_bottom - 0.4}] metal4
    set ytop [expr {$plate_bottom + 0.395 + 2.0}]
    rect metal4 [expr {$cap_left + 0.195}] [expr {$plate_bottom + 0.395}] [expr {$cap_right - $wide - 1.0}] $ytop
    stub $top_net [expr {$cap_left + 0.195}] [expr {$cap_right - $wide - 1.0}] $ytop metal4
    return [expr {$width + 1.86}]
}

# Start the cell
units microns
drc off
cellname create lna_core
load lna_core
box 0 0 0 0

# Size the row from the table
set half_height 0
foreach name $row {
    lassign [extent $name] half_x half_y
    set half_height [expr {max($half_height, $half_y)}]
}
set rail_top [expr {-$half_height - 3.0}]
set rail_bottom [expr {$rail_top - $rail_height}]
set channel_bottom [expr {$half_height + 4.0}]

# Place and strap the device row
set x 0
set copies [dict create]
foreach name $row {
    lassign [extent $name] half_x half_y
    dict incr copies $name
    set inst x${name}_[dict get $copies $name]
    set x [expr {$x + $half_x}]
    if {[lindex $dev($name) 0] eq "nfet"} {
        nfet $name $inst $x 0
    } else {
        res $name $inst $x 0
    }
    set x [expr {$x + $half_x + $device_gap}]
}
set row_right $x
puts "lna_core: placed [llength $row] row devices, [format %.1f $row_right] um wide"

# Stack the channel tracks
set y $channel_bottom
foreach {net width} $tracks {
    set track($net) [list [q $y] [q [expr {$y + $width}]]]
    set y [expr {$y + $width + $track_gap}]
}
set channel_top [expr {$y - $track_gap}]

# Place the MIM columns above the channel
set x 0
set mim_bottom [expr {$channel_top + 2.0}]
foreach name $mims {
    set count [lindex $dev($name) 3]
    set columns [expr {($count + $mim_rows - 1) / $mim_rows}]
    for {set c 0} {$c < $columns} {incr c} {
        set units [expr {$count / $columns + ($c < $count % $columns ? 1 : 0)}]
        set used [mim $name x${name}_[expr {$c + 1}] $units $x $mim_bottom]
        set x [expr {$x + $used + $mim_gap}]
    }
}
set mim_right $x
puts "lna_core: placed the MIM columns, [format %.1f $mim_right] um wide"

# Set the block edges, with room for the rail risers
set left -8.0
set right [expr {max($row_right, $mim_right) + 8.0}]

# Draw the rail and its risers to the channel vss track
rect metal2 $left $rail_bottom $right $rail_top
stub vss $left [expr {$left + 5.0}] $rail_bottom metal2
stub vss [expr {$right - 5.0}] $right $rail_bottom metal2

# Draw the tracks and stubs
foreach {net width} $tracks {
    lassign $track($net) track_bottom track_top
    set x0 {}
    set x1 {}
    foreach s $stubs {
        lassign $s stub_net stub_left stub_right stub_y layer
        if {$stub_net ne $net} continue
        if {$x0 eq "" || $stub_left < $x0} {set x0 $stub_left}
        if {$x1 eq "" || $stub_right > $x1} {set x1 $stub_right}
        if {$layer eq "metal2"} {
            rect metal2 $stub_left $stub_y $stub_right $track_top
            via via2 $stub_left $track_bottom $stub_right $track_top
        } else {
            rect metal4 $stub_left $track_bottom $stub_right $stub_y
            via via3 $stub_left $track_bottom $stub_right $track_top
        }
    }
    if {$x0 eq ""} {error "track $net has no stub"}
    if {$net in $ports_left} {set x0 $left}
    if {$net in $ports_right} {set x1 $right}
    set track_end($net) $x1
    rect metal3 $x0 $track_bottom $x1 $track_top
}
foreach s $stubs {
    if {![info exists track([lindex $s 0])]} {error "net [lindex $s 0] has no track"}
}
puts "lna_core: drew [expr {[llength $tracks] / 2}] tracks and [llength $stubs] stubs"

# Label the ports
set index 0
foreach net [concat $ports_left $ports_right $ports_inside] {
    lassign $track($net) track_bottom track_top
    if {$net in $ports_left} {
        box [q $left]um ${track_bottom}um [q [expr {$left + 1.0}]]um ${track_top}um
    } elseif {$net in $ports_right} {
        box [q [expr {$right - 1.0}]]um ${track_bottom}um [q $right]um ${track_top}um
    } else {
        box [q [expr {$track_end($net) - 1.0}]]um ${track_bottom}um [q $track_end($net)]um ${track_top}um
    }
    label $net c metal3
    port make [incr index]
}
box [q $left]um [q $rail_bottom]um [q [expr {$left + 1.0}]]um [q $rail_top]um
label vss c metal2
port make [incr index]

# Write the cell
file mkdir [file dirname $output]
select top cell
puts "lna_core: [box width] x [box height] um"
cd [file dirname $output]
writeall force
gds write [file tail $output].gds
puts "lna_core: wrote $output.mag and $output.gds"
quit -noprompt
