# elkloop core layout

# Device table: name, kind, width (um, per finger or leg), length (um), count, nets
# nfet nets are drain gate source; res nets are top bottom; mim nets are top plate, bottom plate.
# A res count is its legs in parallel, or in series where the kind is "series".
# MD's count is its dummy fingers at each end of M1's row.
# Legs must be at least 0.51 um, because the kit's generator draws the body 0.16 um shorter
# and Magic's P+poly.1a check refuses a body under 0.35 um.
set devices {
    M1     nfet    6     0.18  64  {d1 g1 s1}
    M5     nfet    6     0.18  4   {iref iref s5}
    M4     nfet    6     0.15  1   {vb3 vb3 s4}
    MD     nfet    6     0.18  2   {vss vss vss}
    M2     nfet    10    0.15  38  {sense g2 s2}
    M3     nfet    6     0.15  16  {d3 g3 s3}
    R1     res     5.73  2.1   42  {s1 vss}
    R2     res     5.73  2.1   6   {fbv mid}
    Rpd    res     5.73  1.45  4   {pd in}
    Rbx    res     5.73  2.65  2   {s5 vss}
    Rb1    res     0.69  12.5  1   {iref g1}
    Rb3    res     0.69  20    1   {vb3 g3}
    R4     series  1.41  22.8  4   {vdd vb3}
    Rx4    res     1.41  11.3  1   {s4 vss}
    Rx     res     5.73  6.5   3   {s3 vss}
    Rd3a   series  5.73  16.4  3   {vdd d3}
    Rd3b   series  5.73  16.4  3   {vdd d3}
    Rd3c   series  5.73  16.4  3   {vdd d3}
    Rg2    res     0.69  15.5  1   {vdd g2}
    Rload  res     5.73  9     18  {pk sense}
    Rlg    res     5.73  0.74  5   {x g2}
    Rso    res     5.73  0.6   15  {sense out}
    Rg3    res     5.73  1.2   2   {gc3 g3}
    Cin    mim     30    30    9   {g1 gx}
    Cf     mim     30    30    33  {mid s1}
    Cvb    mim     20    20    1   {iref vss}
    Cvb3   mim     20    20    1   {vb3 vss}
    Cg3    mim     30    30    3   {fbn gc3}
    Ccomp  mim     9     9     1   {s3 vss}
    Cc3    mim     30    30    9   {in d3}
    C1     mim     23    23    1   {d1 x}
    C2     mim     30    30    66  {s2 vss}
}

# Rbx is 24 times R1, although M1 has only 16 times M5's fingers. The difference is
# deliberate: M5 runs as a diode at a lower Vds than M1, and Rbx at 24 times R1 puts
# the stack near 18.2 times the reference.

# M1's row: M5's fingers spread among M1's and MD's at both ends, in one guard ring
# M5 sits in two groups of two fingers, each on a diffusion of its own, so that LVS sees
# M5 apart from M1. Two groups keep d1's run as short as with two single fingers.
set mirror {M1 M5 MD}
set mirror_groups 2
set diffusion_break 0.6

# Device row from left to right
# N2 sits beside the pin's resistor, with Rg3 and Rb3 next to M3, which keeps g3 short.
# M1's row lies between R1 and the second stage, which keeps d1, x, g2 and sense short on
# their way to the right edge. R2 sits at the right end beside fbv's port, and mid, which Cf
# holds to s1, runs the length instead.
set row {Rpd M3 Rg3 Rb3 Rx Rd3a Rd3b Rd3c M4 Rx4 R4 Rb1 Rbx R1 M1 Rg2 Rlg M2 Rload Rso R2}

# MIM columns from left to right, at most mim_rows units high; {C2 5} places C2's first five columns
# Cg3 sits above M3 and Rg3, so gc3 stays short and fbn runs the length to its port.
# C1 sits between C2's columns above M1's row, which keeps d1 and x short.
set mims {Cc3 Cg3 Ccomp Cvb Cvb3 Cf Cin {C2 5} C1 C2}
set mim_rows 10

# DC current at the hottest corner (mA), device by device along each path
# The stack leaves the core at s2 and comes back at d1 through Ld, marked "|".
set paths {
    10.0 {pk Rload sense M2 s2 | d1 M1 s1 R1 vss}
    1.2  {vdd {Rd3a Rd3b Rd3c} d3 M3 s3 Rx vss}
    0.6  {iref M5 s5 Rbx vss}
    0.3  {vdd R4 vb3 M4 s4 Rx4 vss}
}

# Current density at 125 C: 1.5 mA per um of metal3 width, pro-rated from the published
# limits of other processes to this kit's metal thickness. Metal1, metal2 and metal4 take
# the same figure in proportion to their thickness. A via cut takes the figure in the tech LEF
# of the kit's standard cells, which holds at Tj = 90 C, scaled by the same 1.5 of the LEF's
# 6.8 mA/um for metal3.
set metal3_density 1.5
set thickness {metal1 0.35 metal2 0.35 metal3 0.8 metal4 0.8}
set cut_rating {via1 0.29 via2 0.48 via3 0.48}
set cut_derating [expr {1.5 / 6.8}]

# Channel bands from bottom to top; a "shield" band is vss
# Jumpers run on metal3 straight into the lowest band. The nets that transistors bring up on
# metal4 (d1, sense, s2) lie below every band that a MIM column reaches down to.
# g3 and gc3 lie between vss bands. fbn runs the length of the core, so N2's nets and g2 lie
# below it, where Cg3's stub and their own cross nothing of it, and g1 lies a band above.
set tracks {
    s1 d1 sense s2 vss g3 shield gc3 shield d3 s3 g2 vdd iref out fbv fbn
    s5 g1 vb3 x s4 pk mid pd in gx
}
set track_width 2.0

# Ports on the left and the right edge, and ports labelled where their track ends
# The inductor nets of the second stage stop at their last device, because a track run
# out to the edge adds its capacitance to the nodes that set N1's gain. A port that carries
# DC is labelled where its current leaves the wide part of the track.
set ports_left {in pd iref vdd}
set ports_right {fbn fbv sense out}
set ports_inside {gx d1 s2 x g2 pk}

set device_gap 1.5
set mim_gap 1.5
set track_gap 2.0
set rail_height 8
set riser_width 5.0
set output build/layout/lna_core

# Index the table
foreach {name kind width length count nets} $devices {
    set dev($name) [list $kind $width $length $count $nets]
}
set lowest [lindex $tracks 0]

# Sum the DC current of each device and net, and note the ports it passes
foreach {amps path} $paths {
    for {set i 0} {$i < [llength $path]} {incr i} {
        set element [lindex $path $i]
        set before [lindex $path [expr {$i - 1}]]
        set after [lindex $path [expr {$i + 1}]]
        if {$element eq "|"} {
            set dc_port($before) 1
            set dc_port($after) 1
        } elseif {[info exists dev([lindex $element 0])]} {
            foreach device $element {
                lassign $dev($device) kind width length count nets
                set ends $nets
                if {$kind eq "nfet"} {set ends [list [lindex $nets 0] [lindex $nets 2]]}
                if {[lsort $ends] ne [lsort [list $before $after]]} {
                    error "path: $device does not join $before and $after"
                }
                set device_amps($device) [expr {$amps / [llength $element]}]
            }
        } else {
            if {![info exists net_amps($element)]} {set net_amps($element) 0}
            set net_amps($element) [expr {$net_amps($element) + $amps}]
        }
    }
    set dc_port([lindex $path 0]) 1
    set dc_port([lindex $path end]) 1
}

# DC current of a device and of a net
proc device_current {name} {
    global device_amps
    if {[info exists device_amps($name)]} {return $device_amps($name)}
    return 0
}

proc net_current {name} {
    global net_amps
    if {[info exists net_amps($name)]} {return $net_amps($name)}
    return 0
}

# Current per um of a metal, and per cut of a via
proc density {layer} {
    global metal3_density thickness
    return [expr {$metal3_density * [dict get $thickness $layer] / [dict get $thickness metal3]}]
}

proc rating {layer} {
    global cut_rating cut_derating
    return [expr {[dict get $cut_rating $layer] * $cut_derating}]
}

# Refuse a wire too narrow for its current
proc carry {layer width current what} {
    if {$current > $width * [density $layer] + 1e-9} {
        error "$what: [format %.2f $width] um of $layer carries less than $current mA"
    }
}

# Width of a track: 2 um, or wider where DC flows
proc track_size {net} {
    global track_width metal3_density
    set need [expr {ceil([net_current $net] / $metal3_density * 2.0 - 1e-9) / 2.0}]
    return [expr {max($track_width, $need)}]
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

# Count the cuts that Magic draws in a via region (um)
proc cuts {layer width height} {
    lassign [dict get {via1 {0.055 0.15 0.32} via2 {0.04 0.2 0.4} via3 {0.06 0.2 0.4}} $layer] border size pitch
    set count 1
    foreach side [list $width $height] {
        set count [expr {$count * max(0, int(floor(($side - 2 * $border - $size) / $pitch + 1e-6)) + 1)}]
    }
    return $count
}

# Paint a via inside a region that both of its metals cover, with room for every enclosure rule,
# and refuse it where its cuts cannot carry the current
proc via {layer x0 y0 x1 y1 {current 0}} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $layer]
    foreach metal $metals {rect $metal $x0 $y0 $x1 $y1}
    rect $layer [expr {$x0 + 0.07}] [expr {$y0 + 0.07}] [expr {$x1 - 0.07}] [expr {$y1 - 0.07}]
    set count [cuts $layer [expr {$x1 - $x0 - 0.14}] [expr {$y1 - $y0 - 0.14}]]
    if {$current > $count * [rating $layer] + 1e-9} {
        error "$layer at [format %.2f $x0] [format %.2f $y0]: $count cuts carry less than $current mA"
    }
}

# Height of a via region of a given width that carries the current
proc via_height {layer width current} {
    set height 0.6
    while {[cuts $layer [expr {$width - 0.14}] [expr {$height - 0.14}]] * [rating $layer] < $current} {
        set height [expr {$height + 0.1}]
        if {$height > 10} {error "$layer: [format %.2f $width] um is too narrow for $current mA"}
    }
    return $height
}

# Place a generated cell with its own origin at x y
# A cell without FIXED_BBOX (an nfet without its guard ring) is centered on its origin.
proc place {generator inst params x y} {
    box 0 0 0 0
    magic::gencell sky130::$generator $inst {*}$params
    set def [instance list celldef $inst]
    set fixed [cellname list property $def FIXED_BBOX]
    set abut [instance list abutment $inst]
    if {$fixed eq ""} {
        set origin_x [expr {([lindex $abut 0] + [lindex $abut 2]) / 2.0}]
        set origin_y [expr {([lindex $abut 1] + [lindex $abut 3]) / 2.0}]
    } else {
        set origin_x [expr {[lindex $abut 0] - [lindex $fixed 0]}]
        set origin_y [expr {[lindex $abut 1] - [lindex $fixed 1]}]
    }
    select cell $inst
    set bbox [box values]
    move to [q [expr {$x + [lindex $bbox 0] - $origin_x}]]um [q [expr {$y + [lindex $bbox 1] - $origin_y}]]um
    select clear
}

# Queue a vertical wire to a channel track: net, x range, start y, metal and DC current
set stubs {}
proc stub {net x0 x1 y layer {current 0}} {
    global stubs
    carry $layer [expr {$x1 - $x0}] $current "$net stub at [format %.2f $x0]"
    lappend stubs [list $net [q $x0] [q $x1] [q $y] $layer $current]
}

# Take a metal3 jumper from y up to its net's track: straight into the lowest band, or through
# a via above floor onto metal2, or onto metal4 where metal2 would be too narrow
proc jumper {net x0 x1 y floor current} {
    global lowest
    set width [expr {$x1 - $x0}]
    carry metal3 $width $current "$net jumper at [format %.2f $x0]"
    if {$net eq $lowest} {
        stub $net $x0 $x1 $y metal3 $current
        return
    }
    lassign {via2 metal2} cut metal
    if {$current > $width * [density metal2]} {lassign {via3 metal4} cut metal}
    set top [expr {$floor + [via_height $cut $width $current]}]
    rect metal3 $x0 $y $x1 $top
    via $cut $x0 $floor $x1 $top $current
    stub $net $x0 $x1 $floor $metal $current
}

# Finger pitch of the kit's nfet, which stretches gates under 0.185 um
proc finger_pitch {length} {
    set half [expr {ceil(max($length, 0.185) * 100.0 - 1e-6) / 200.0}]
    return [expr {2 * $half + 0.29}]
}

# Diffusion width of the kit's nfet; a single finger is not stretched
proc diffusion {length fingers} {
    if {$fingers == 1} {return [expr {$length + 0.58}]}
    return [expr {$fingers * [finger_pitch $length] + 0.29}]
}

# Diffusions of an nfet row from left to right: device, fingers, and whether the drain is on the left
# M5's groups alternate in direction, so that a gradient along the row cancels between them.
proc segments {name} {
    global dev mirror mirror_groups
    lassign $mirror main inner dummy
    if {$name ne $main} {return [list [list $name [lindex $dev($name) 3] 0]]}
    set fingers [lindex $dev($main) 3]
    set inners $mirror_groups
    set group [expr {[lindex $dev($inner) 3] / $inners}]
    if {$group * $inners != [lindex $dev($inner) 3]} {error "$inner's fingers do not split into $inners groups"}
    if {$fingers % (2 * $inners)} {error "$main's $fingers fingers do not split evenly around $inners of $inner"}
    set outer [expr {$fingers / (2 * $inners)}]
    set list [list [list $dummy [lindex $dev($dummy) 3] 0] [list $main $outer 0]]
    for {set k 1} {$k <= $inners} {incr k} {
        lappend list [list $inner $group [expr {$k % 2 == 0}]]
        lappend list [list $main [expr {$k < $inners ? 2 * $outer : $outer}] 0]
    }
    lappend list [list $dummy [lindex $dev($dummy) 3] 0]
    return $list
}

# Plan an nfet row about its center: the diffusions, their straps and the wires that leave
# the straps, each wide enough for its share of the DC current
proc plan {name} {
    global dev diffusion_break lowest
    set segments [segments $name]
    lassign $dev($name) kind width length
    set total [expr {-$diffusion_break}]
    foreach segment $segments {
        lassign $segment device fingers
        if {[lindex $dev($device) 1] != $width || [lindex $dev($device) 2] != $length} {
            error "$device does not share $name's finger width and length"
        }
        set total [expr {$total + [diffusion $length $fingers] + $diffusion_break}]
    }

    set single [expr {[llength $segments] == 1}]
    set left [expr {-$total / 2.0}]
    set reach [expr {$total / 2.0}]
    set records {}
    foreach segment $segments {
        lassign $segment device fingers flip
        lassign $dev($device) kind device_width device_length count nets
        lassign $nets drain gate source
        set right [expr {$left + [diffusion $length $fingers]}]
        set middle [expr {($left + $right) / 2.0}]
        set elements {}
        if {$single} {
            set half [expr {max(($right - $left) / 2.0 + 0.3, 1.25)}]
        } else {
            set half [expr {($right - $left + $diffusion_break - 0.2) / 2.0}]
        }

        # Size the wires that leave the straps
        if {$drain ne "vss" || $source ne "vss"} {
            set amps [expr {[device_current $device] * $fingers / $count}]
            set span [expr {2 * $half}]
            set pairs [expr {max(1, int($span / 5.0))}]
            set natural [expr {$span / (2.0 * $pairs) - 0.5}]
            set each [expr {$amps / $pairs}]
            if {$natural < 0.6} {
                # A narrow diffusion takes a drain stub and a source jumper side by side
                set edge [expr {$middle + $half}]
                lappend elements [list $drain [expr {$middle - $half}] [expr {$edge - 0.7}] $amps upper stub]
                lappend elements [list $source [expr {$edge - 0.5}] $edge $amps lower jumper]
            } else {
                set drain_kind stub
                set drain_wide $natural
                if {$drain eq $lowest || $each > $natural * [density metal2]} {
                    set drain_kind jumper
                    set drain_wide [expr {max($natural, $each / [density metal3])}]
                }
                set source_wide [expr {max($natural, $each / [density metal3])}]
                set slot [expr {$drain_wide + $source_wide + 1.0}]
                if {$pairs * $slot > $span + 1e-6} {
                    if {!$single} {error "$device: no room on its straps for [format %.1f $amps] mA"}
                    set half [expr {$pairs * $slot / 2.0}]
                    set span [expr {2 * $half}]
                }
                set spare [expr {($span / $pairs - $slot) / 2.0}]
                for {set i 0} {$i < $pairs} {incr i} {
                    set x0 [expr {$middle - $half + $i * $span / $pairs + 0.25}]
                    set x1 [expr {$x0 + $drain_wide + $spare}]
                    lappend elements [list $drain $x0 $x1 $each upper $drain_kind]
                    set x0 [expr {$x1 + 0.5}]
                    set x1 [expr {$x0 + $source_wide + $spare}]
                    lappend elements [list $source $x0 $x1 $each lower jumper]
                }
            }
        }
        set strap_left [expr {$middle - $half}]
        set strap_right [expr {$middle + $half}]
        set reach [expr {max($reach, -$strap_left, $strap_right)}]
        lappend records [dict create device $device fingers $fingers flip $flip left $left right $right \
            strap_left $strap_left strap_right $strap_right elements $elements]
        set left [expr {$right + $diffusion_break}]
    }
    return [dict create segments $records half [expr {$total / 2.0}] reach $reach]
}

# Distance from an nfet row's center to the inner edge of its gate bars
proc bar_offset {plan} {
    return [expr {max([dict get $plan reach] + 0.46, [dict get $plan half] + 0.76)}]
}

# Half width and half height of a device (um)
proc extent {name} {
    global dev
    lassign $dev($name) kind width length count
    if {$kind eq "nfet"} {
        return [list [expr {[bar_offset [plan $name]] + 0.6}] [expr {$width / 2.0 + 1.05}]]
    }
    set span [expr {($count * ($width + 0.48) - 0.48) / 2.0}]
    return [list [expr {$span + 0.9}] [expr {$length / 2.0 + 2.95}]]
}

# Draw an nfet row with straps: poly bars and gate buses at both ends of the fingers,
# drain and source straps on metal2, and one guard ring tied to the rail
proc nfet {name inst x y} {
    global dev rail_top
    lassign $dev($name) kind width length count nets
    set bus [lindex $nets 1]
    set plan [plan $name]
    set half_width [expr {$width / 2.0}]
    set pad [expr {max(0.165, $length / 2.0)}]
    set ring_left [expr {$x - [dict get $plan half] - 0.51}]
    set ring_right [expr {$x + [dict get $plan half] + 0.51}]
    set ring_bottom [expr {$y - $half_width - 0.87}]
    set ring_top [expr {$y + $half_width + 0.87}]
    set floor [expr {$y + $half_width + 0.3}]

    set copies 0
    foreach segment [dict get $plan segments] {
        dict with segment {}
        lassign [lindex $dev($device) 4] drain gate source
        if {$drain eq "vss" && $gate eq "vss" && $source eq "vss"} {
            set role dummy
        } elseif {$gate eq $bus} {
            set role bus
        } elseif {$gate eq $drain} {
            set role diode
        } else {
            error "$device's gate $gate is neither $name's gate nor its drain"
        }
        set params [sky130::sky130_fd_pr__nfet_01v8_defaults]
        dict set params w $width
        dict set params l $length
        dict set params nf $fingers
        dict set params guard 0
        dict set params viagate [expr {$role eq "bus" ? 100 : 0}]
        place sky130_fd_pr__nfet_01v8 ${inst}_[incr copies] $params [expr {$x + ($left + $right) / 2.0}] $y

        set step [expr {($right - $left - 0.29) / $fingers}]
        set first_strip [expr {$x + $left + 0.145}]
        set first_gate [expr {$first_strip + $step / 2.0}]
        set last_gate [expr {$first_gate + ($fingers - 1) * $step}]

        # Find the strips tied to the gate: a dummy's all, a diode's drains
        set tied {}
        set uppers 0
        for {set j 0} {$j <= $fingers} {incr j} {
            set upper [expr {($j % 2 == 1) != $flip}]
            incr uppers $upper
            if {$role eq "dummy" || ($role eq "diode" && $upper)} {
                lappend tied [expr {$first_strip + $j * $step}]
            }
        }
        set bar_left [expr {$first_gate - $pad}]
        set bar_right [expr {$last_gate + $pad}]
        foreach strip $tied {
            set bar_left [expr {min($bar_left, $strip - 0.085)}]
            set bar_right [expr {max($bar_right, $strip + 0.085)}]
        }
        if {$role eq "dummy"} {
            if {$first_gate < $x} {set bar_left $ring_left} else {set bar_right $ring_right}
        }

        # Contact every finger at the top and the bottom
        foreach sign {1 -1} {
            set y0 [expr {$y + $sign * ($half_width + 0.11)}]
            set y1 [expr {$y + $sign * ($half_width + 0.44)}]
            rect poly [expr {$first_gate - $pad}] [expr {min($y0, $y1)}] [expr {$last_gate + $pad}] [expr {max($y0, $y1)}]
            set y0 [expr {$y + $sign * ($half_width + 0.19)}]
            set y1 [expr {$y + $sign * ($half_width + 0.36)}]
            rect locali $bar_left [expr {min($y0, $y1)}] $bar_right [expr {max($y0, $y1)}]
            for {set k 0} {$k < $fingers} {incr k} {
                set x_gate [expr {$first_gate + $k * $step}]
                rect polycont [expr {$x_gate - 0.085}] [expr {min($y0, $y1)}] [expr {$x_gate + 0.085}] [expr {max($y0, $y1)}]
                if {$role eq "bus"} {
                    rect viali [expr {$x_gate - 0.085}] [expr {min($y0, $y1)}] [expr {$x_gate + 0.085}] [expr {max($y0, $y1)}]
                }
            }
            set y0 [expr {$y + $sign * ($half_width - 0.1)}]
            foreach strip $tied {
                rect locali [expr {$strip - 0.085}] [expr {min($y0, $y1)}] [expr {$strip + 0.085}] [expr {max($y0, $y1)}]
            }
        }
        if {$role eq "dummy"} continue

        # Strap drains and sources on metal2
        set amps [expr {[device_current $device] * $fingers / $count}]
        for {set j 0} {$j <= $fingers} {incr j} {
            set x_strip [expr {$first_strip + $j * $step}]
            if {($j % 2 == 1) != $flip} {
                set y0 [expr {$y + 0.3}]
                set y1 [expr {$y + $half_width - 0.15}]
                set share [expr {$amps / $uppers}]
            } else {
                set y0 [expr {$y - $half_width + 0.15}]
                set y1 [expr {$y - 0.3}]
                set share [expr {$amps / ($fingers + 1 - $uppers)}]
            }
            rect metal1 [expr {$x_strip - 0.16}] [expr {$y0 - 0.03}] [expr {$x_strip + 0.16}] [expr {$y1 + 0.03}]
            rect via1 [expr {$x_strip - 0.13}] $y0 [expr {$x_strip + 0.13}] $y1
            if {$share > [cuts via1 0.26 [expr {$y1 - $y0}]] * [rating via1] + 1e-9} {
                error "$device: a strip's via1 carries less than [format %.2f $share] mA"
            }
        }
        set upper_strap [list [expr {$y + 0.25}] [expr {$y + $half_width - 0.1}]]
        set lower_strap [list [expr {$y - $half_width + 0.1}] [expr {$y - 0.25}]]
        rect metal2 [expr {$x + $strap_left}] [lindex $upper_strap 0] [expr {$x + $strap_right}] [lindex $upper_strap 1]
        rect metal2 [expr {$x + $strap_left}] [lindex $lower_strap 0] [expr {$x + $strap_right}] [lindex $lower_strap 1]

        # Take drains up on metal2 stubs or metal3 jumpers, and sources up on metal3 jumpers
        foreach element $elements {
            lassign $element net x0 x1 current strap kind
            lassign [set ${strap}_strap] y0 y1
            set x0 [expr {$x + $x0}]
            set x1 [expr {$x + $x1}]
            if {$kind eq "stub"} {
                stub $net $x0 $x1 $y1 metal2 $current
            } else {
                via via2 $x0 $y0 $x1 $y1 $current
                jumper $net $x0 $x1 $y0 $floor $current
            }
        }
    }

    # Join the gate buses outside the guard ring
    set bar [bar_offset $plan]
    rect metal1 [expr {$x - $bar - 0.6}] [expr {$y + $half_width + 0.16}] [expr {$x + $bar + 0.6}] [expr {$y + $half_width + 1.0}]
    rect metal1 [expr {$x - $bar - 0.6}] [expr {$y - $half_width - 0.39}] [expr {$x + $bar + 0.6}] [expr {$y - $half_width - 0.16}]
    foreach {bar_left bar_right} [list [expr {$x - $bar - 0.6}] [expr {$x - $bar}] [expr {$x + $bar}] [expr {$x + $bar + 0.6}]] {
        via via1 $bar_left [expr {$y - $half_width - 0.39}] $bar_right [expr {$y + $half_width + 1.0}]
        stub $bus $bar_left $bar_right [expr {$y - $half_width - 0.39}] metal2
    }

    # Draw the guard ring, contacted all round and on metal1 along the bottom
    rect pwell [expr {$ring_left - 0.18}] [expr {$ring_bottom - 0.18}] [expr {$ring_right + 0.18}] [expr {$ring_top + 0.18}]
    set sides [list \
        $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.17}] \
        $ring_left [expr {$ring_top - 0.17}] $ring_right $ring_top \
        $ring_left $ring_bottom [expr {$ring_left + 0.17}] $ring_top \
        [expr {$ring_right - 0.17}] $ring_bottom $ring_right $ring_top]
    foreach {x0 y0 x1 y1} $sides {
        rect psubdiff $x0 $y0 $x1 $y1
        rect locali $x0 $y0 $x1 $y1
    }
    foreach {x0 y0 x1 y1} $sides {
        if {$x1 - $x0 > $y1 - $y0} {
            rect psubdiffcont [expr {$x0 + 0.48}] $y0 [expr {$x1 - 0.48}] $y1
        } else {
            rect psubdiffcont $x0 [expr {$y0 + 0.48}] $x1 [expr {$y1 - 0.48}]
        }
    }
    rect viali [expr {$ring_left + 0.17}] $ring_bottom [expr {$ring_right - 0.17}] [expr {$ring_bottom + 0.17}]
    rect metal1 [expr {$ring_left + 0.11}] [expr {$ring_bottom - 0.03}] [expr {$ring_right - 0.11}] [expr {$ring_bottom + 0.2}]

    # Tie the guard ring to the rail
    via via1 [expr {$ring_left + 0.17}] [expr {$y - $half_width - 1.0}] [expr {$ring_right - 0.17}] [expr {$y - $half_width - 0.6}]
    rect metal2 [expr {$ring_left + 0.17}] $rail_top [expr {$ring_right - 0.17}] [expr {$y - $half_width - 0.6}]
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
    set floor [expr {$y + $half_length + 3.13}]
    set leg_current [device_current $name]
    if {$kind eq "res"} {set leg_current [expr {$leg_current / $count}]}

    # Contact every leg end and strap equal neighbours
    set previous_right 0
    for {set i 0} {$i < $count} {incr i} {
        set xc [expr {$x - $span + $width / 2.0 + $i * $pitch}]
        set left_edge [expr {$xc - $pad}]
        set right_edge [expr {$xc + $pad}]
        if {$i == 0} {set left_edge [expr {$left_edge - 0.6}]}
        if {$i == $count - 1} {set right_edge [expr {$right_edge + 0.6}]}
        via via1 [expr {$xc - $pad}] [expr {$y + $half_length - 0.025}] [expr {$xc + $pad}] [expr {$y + $half_length + 2.02}] $leg_current
        via via1 [expr {$xc - $pad}] [expr {$y - $half_length - 2.02}] [expr {$xc + $pad}] [expr {$y - $half_length + 0.025}] $leg_current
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
            stub $top_net $left_edge [expr {$middle - 0.25}] [expr {$y + $half_length - 0.025}] metal2 $leg_current
            set jumper_left [expr {$middle + 0.25}]
            set jumper_right $right_edge
        } elseif {$up_top} {
            # Merge with the last leg's stub, because a narrow bridge between wide stubs breaks met2.3a
            set last [lindex $stubs end]
            if {$i > 0 && [lindex $last 0] eq $top_net && [lindex $last 2] == [q $before_right]} {
                set stubs [lreplace $stubs end end]
                stub $top_net [lindex $last 1] $right_edge [expr {$y + $half_length - 0.025}] metal2 \
                    [expr {[lindex $last 5] + $leg_current}]
            } else {
                stub $top_net $left_edge $right_edge [expr {$y + $half_length - 0.025}] metal2 $leg_current
            }
        } elseif {$up_bottom} {
            set jumper_left $left_edge
            set jumper_right $right_edge
        }
        if {$up_bottom} {
            via via2 $jumper_left [expr {$y - $half_length - 2.02}] $jumper_right [expr {$y - $half_length + 0.025}] $leg_current
            jumper $bottom_net $jumper_left $jumper_right [expr {$y - $half_length - 2.02}] $floor $leg_current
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
set rail_height [expr {max($rail_height, [net_current vss] / ([density metal2] + [density metal3]))}]
set rail_bottom [expr {$rail_top - $rail_height}]
set channel_bottom [expr {$half_height + 4.0}]

# Stack the channel bands, each as wide as its widest part
set y $channel_bottom
set shields 0
set bands {}
foreach net $tracks {
    if {$net eq "shield"} {
        set net shield[incr shields]
        set width $track_width
    } else {
        set width [track_size $net]
    }
    set track($net) [list [q $y] [q [expr {$y + $width}]]]
    lappend bands $net
    set y [expr {$y + $width + $track_gap}]
}
set channel_top [expr {$y - $track_gap}]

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

# Place the MIM columns above the channel, a device's columns in one or more groups
set x 0
set mim_bottom [expr {$channel_top + 2.0}]
set placed [dict create]
foreach entry $mims {
    lassign $entry name limit
    set count [lindex $dev($name) 3]
    set columns [expr {($count + $mim_rows - 1) / $mim_rows}]
    set first [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}]
    set last [expr {$limit eq "" ? $columns : min($columns, $first + $limit)}]
    for {set c $first} {$c < $last} {incr c} {
        set units [expr {$count / $columns + ($c < $count % $columns ? 1 : 0)}]
        set used [mim $name x${name}_[expr {$c + 1}] $units $x $mim_bottom]
        set x [expr {$x + $used + $mim_gap}]
    }
    dict set placed $name $last
}
foreach name [array names dev] {
    lassign $dev($name) kind width length count
    if {$kind ne "mim"} continue
    if {![dict exists $placed $name] || [dict get $placed $name] * $mim_rows < $count} {
        error "MIM $name is not placed whole"
    }
}
set mim_right $x
puts "lna_core: placed the MIM columns, [format %.1f $mim_right] um wide"

# Set the block edges, with room for the rail risers
set left -8.0
set right [expr {max($row_right, $mim_right) + 8.0}]

# Draw the rail, metal2 under metal3, and its risers to the channel vss track
# Each riser is sized for the whole of vss, because the track lies in parallel with the rail.
set riser_width [expr {max($riser_width, ceil([net_current vss] / ([density metal2] + [density metal4]) * 2.0) / 2.0)}]
set riser_share [expr {[net_current vss] * [density metal2] / ([density metal2] + [density metal4])}]
rect metal2 $left $rail_bottom $right $rail_top
via via2 [expr {$left + $riser_width + 0.5}] $rail_bottom [expr {$right - $riser_width - 0.5}] $rail_top
foreach riser_left [list $left [expr {$right - $riser_width}]] {
    set riser_right [expr {$riser_left + $riser_width}]
    via via3 $riser_left $rail_bottom $riser_right $rail_top
    stub vss $riser_left $riser_right $rail_bottom metal2 $riser_share
    stub vss $riser_left $riser_right $rail_bottom metal4 [expr {[net_current vss] - $riser_share}]
}

# Draw the tracks and stubs; a track is wide only where DC flows along it
set wires {}
foreach net $bands {
    if {[string match shield* $net]} continue
    lassign $track($net) band_bottom band_top
    set narrow_bottom [q [expr {$band_top - $track_width}]]
    set x0 {}
    set x1 {}
    set dc_x0 {}
    set dc_x1 {}
    foreach s $stubs {
        lassign $s stub_net stub_left stub_right stub_y layer amps
        if {$stub_net ne $net} continue
        if {$x0 eq "" || $stub_left < $x0} {set x0 $stub_left}
        if {$x1 eq "" || $stub_right > $x1} {set x1 $stub_right}
        if {$amps <= 0} continue
        if {$dc_x0 eq "" || $stub_left < $dc_x0} {set dc_x0 $stub_left}
        if {$dc_x1 eq "" || $stub_right > $dc_x1} {set dc_x1 $stub_right}
    }
    if {$x0 eq ""} {error "track $net has no stub"}
    set port [info exists dc_port($net)]
    if {$net in $ports_left} {
        set x0 $left
        if {$port} {set dc_x0 $left}
    }
    if {$net in $ports_right} {
        set x1 $right
        if {$port} {set dc_x1 $right}
    }
    set track_end($net) $x1
    if {$net in $ports_inside && $dc_x1 ne ""} {set track_end($net) $dc_x1}
    set label_bottom($net) [expr {$port ? $band_bottom : $narrow_bottom}]
    rect metal3 $x0 $narrow_bottom $x1 $band_top
    if {$dc_x0 ne ""} {
        carry metal3 [expr {$band_top - $band_bottom}] [net_current $net] "track $net"
        rect metal3 $dc_x0 $band_bottom $dc_x1 $band_top
        puts [format "lna_core: track %s carries %.1f mA, %.1f um wide from %.1f to %.1f um" \
            $net [net_current $net] [expr {$band_top - $band_bottom}] $dc_x0 $dc_x1]
    }

    # Land each stub on the part of the track that it meets
    foreach s $stubs {
        lassign $s stub_net stub_left stub_right stub_y layer amps
        if {$stub_net ne $net} continue
        set bottom $narrow_bottom
        if {$dc_x0 ne "" && $stub_right > $dc_x0 && $stub_left < $dc_x1} {set bottom $band_bottom}
        if {$layer eq "metal2"} {
            rect metal2 $stub_left $stub_y $stub_right $band_top
            via via2 $stub_left $bottom $stub_right $band_top $amps
            lappend wires [list $net metal2 $stub_left $stub_right $stub_y $band_top]
        } elseif {$layer eq "metal3"} {
            rect metal3 $stub_left $stub_y $stub_right $bottom
            lappend wires [list $net metal3 $stub_left $stub_right $stub_y $bottom]
        } else {
            set y0 [expr {min($stub_y, $bottom)}]
            set y1 [expr {max($stub_y, $band_top)}]
            rect metal4 $stub_left $y0 $stub_right $y1
            via via3 $stub_left $bottom $stub_right $band_top $amps
            lappend wires [list $net metal4 $stub_left $stub_right $y0 $y1]
        }
    }
}
foreach s $stubs {
    if {![info exists track([lindex $s 0])]} {error "net [lindex $s 0] has no track"}
}
puts "lna_core: drew [llength $bands] bands and [llength $stubs] stubs"

# Draw the vss shields, from the left riser past the end of the tracks beside them
for {set i 0} {$i < [llength $bands]} {incr i} {
    set net [lindex $bands $i]
    if {![string match shield* $net]} continue
    set shield_right [expr {$left + $riser_width}]
    foreach neighbour [list [lindex $bands [expr {$i - 1}]] [lindex $bands [expr {$i + 1}]]] {
        if {$neighbour eq "vss" || [string match shield* $neighbour]} continue
        set shield_right [expr {max($shield_right, $track_end($neighbour) + 2.0)}]
    }
    lassign $track($net) band_bottom band_top
    rect metal3 $left $band_bottom $shield_right $band_top
    rect metal2 $left $rail_bottom [expr {$left + $riser_width}] $band_top
    via via2 $left $band_bottom [expr {$left + $riser_width}] $band_top
    lappend wires [list vss metal2 $left [expr {$left + $riser_width}] $rail_bottom $band_top]
}

# Check that no two vertical wires of different nets come too close on one layer
set spacing {metal2 0.14 metal3 0.3 metal4 0.3}
for {set i 0} {$i < [llength $wires]} {incr i} {
    lassign [lindex $wires $i] net layer x0 x1 y0 y1
    set gap [dict get $spacing $layer]
    for {set j [expr {$i + 1}]} {$j < [llength $wires]} {incr j} {
        lassign [lindex $wires $j] other other_layer other_x0 other_x1 other_y0 other_y1
        if {$other eq $net || $other_layer ne $layer} continue
        if {$x0 < $other_x1 + $gap && $other_x0 < $x1 + $gap && $y0 < $other_y1 + $gap && $other_y0 < $y1 + $gap} {
            error "$layer: $net at [format %.2f $x0] meets $other at [format %.2f $other_x0]"
        }
    }
}
puts "lna_core: checked [llength $wires] vertical wires"

# Report the N2 input tracks
foreach net {g3 gc3} {
    set length 0
    foreach s $stubs {
        lassign $s stub_net stub_left
        if {$stub_net eq $net} {set length [expr {max($length, $track_end($net) - $stub_left)}]}
    }
    puts [format "lna_core: track %s runs %.1f um" $net $length]
}

# Label the ports
set index 0
foreach net [concat $ports_left $ports_right $ports_inside] {
    lassign $track($net) band_bottom band_top
    set bottom $label_bottom($net)
    if {$net in $ports_left} {
        box [q $left]um ${bottom}um [q [expr {$left + 1.0}]]um ${band_top}um
    } elseif {$net in $ports_right} {
        box [q [expr {$right - 1.0}]]um ${bottom}um [q $right]um ${band_top}um
    } else {
        box [q [expr {$track_end($net) - 1.0}]]um ${bottom}um [q $track_end($net)]um ${band_top}um
    }
    label $net c metal3
    port make [incr index]
    if {$net eq "vdd"} {port use power}
}
box [q $left]um [q $rail_bottom]um [q [expr {$left + 1.0}]]um [q $rail_top]um
label vss c metal2
port make [incr index]
port use ground

# Write the cell
file mkdir [file dirname $output]
select top cell
puts "lna_core: [box width] x [box height] um"
cd [file dirname $output]
writeall force
gds write [file tail $output].gds
puts "lna_core: wrote $output.mag and $output.gds"
quit -noprompt
