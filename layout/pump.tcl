# CELL TYPES
# A well group is named by the net of its n-well and lists its pfets as
# {name finger_width fingers {drain gate source}}, with the gate length last where it is not
# the usual one. The substrate group lists its nfets alike.
# A capacitor group is {width length units top bottom}, with units 1 or even.
# A resistor group, where there is one, lists xhigh_po_0p35 resistors as
# {name {length segments {end end}}}, drawn as equal segments in series in the substrate.
# A segment's length must be a multiple of 0.01 um, because the generator draws half of it on
# each side of the centre. The output cell's resistor is cut into ten so that it stands about as
# tall as the switch, and the end contacts of the nine extra segments add about 1 % to its value.
# Groups are placed left to right in the order written.

set cell_types {
    pump_first {
        ports {a b phi sw swb bias gate well vss}
        wells {
            well {
                xms {10 4 {b gate a}}
                xmb {3 1 {gate bias b}}
            }
            a {
                xbp {1 1 {bias swb a}}
            }
        }
        substrate {
            xmn {2 1 {gate sw vss}}
            xbn {1 1 {bias swb phi}}
            xclamp {2 1 {b a a}}
        }
        caps {
            {35 36 4 b phi}
        }
    }
    pump_cell {
        ports {a b phi phis bg gate well vbat vss}
        wells {
            well {
                xms {10 4 {b gate a}}
                xmb {6 1 {gate bg b}}
            }
        }
        substrate {
            xclamp {2 1 {b vbat vbat}}
        }
        caps {
            {35 36 4 b phi}
            {16 16 1 gate phis}
        }
    }
    pump_output {
        ports {a b phis bg gate well vss}
        wells {
            well {
                xms {10 4 {b gate a}}
                xmb {6 1 {gate bg b}}
            }
        }
        substrate {}
        caps {
            {35 36 4 b vss}
            {16 16 1 gate phis}
        }
    }
    pump_well {
        ports {a b phi phis bg gate well vss}
        wells {
            well {
                xms {4 1 {b gate a}}
                xmb {8 1 {gate bg b}}
                xlift {0.42 1 {gate gate b} 8}
            }
        }
        substrate {}
        caps {
            {7 7 1 gate phis}
            {7 7 1 gate phi}
            {10 10 1 b phi}
        }
    }
    pump_hold {
        ports {w2 phis park well gate}
        wells {
            well {
                xhold {2 1 {well gate w2}}
                xpark {1 1 {gate park well}}
            }
        }
        substrate {}
        caps {
            {7 7 1 gate phis}
            {5 5 1 gate w2}
            {7 7 1 well w2}
        }
    }
    pump_stack4 {
        ports {high low well t1 t2 t3}
        wells {
            well {
                xd1 {1 1 {high t1 t1} 2}
                xd2 {1 1 {t1 t2 t2} 2}
                xd3 {1 1 {t2 t3 t3} 2}
                xd4 {1 1 {t3 low low} 2}
            }
        }
        substrate {}
        caps {}
    }
    pump_stack2 {
        ports {high low well t1}
        wells {
            well {
                xd1 {1 1 {high t1 t1} 4}
                xd2 {1 1 {t1 low low} 4}
            }
        }
        substrate {}
        caps {}
    }
    pump_stack6 {
        ports {high low well t1 t2 t3 t4 t5}
        wells {
            well {
                xd1 {1 1 {high t1 t1} 2}
                xd2 {1 1 {t1 t2 t2} 2}
                xd3 {1 1 {t2 t3 t3} 2}
                xd4 {1 1 {t3 t4 t4} 2}
                xd5 {1 1 {t4 t5 t5} 2}
                xd6 {1 1 {t5 low low} 2}
            }
        }
        substrate {}
        caps {}
    }
}

# CHAIN
# An instance whose first well is on the same net as the last well drawn joins that well and
# its guard ring, so the well cells, the hold and the bleeds share one well.

set chain {
    xcell1   pump_first  {vbat n1 phi1 sw1 phi2s bias1 gate1 n3 vss}
    xcell2   pump_cell   {n1 n2 phi2 phi1s n1 gate2 w1 vbat vss}
    xcell3   pump_cell   {n2 n3 phi1 phi2s n2 gate3 w2 vbat vss}
    xcell4   pump_output {n3 vout phi1s n3 gate4 w2 vss}
    xwell1   pump_well   {n3 w1 phi2 phi1s n3 gatew1 wellw vss}
    xwell2   pump_well   {w1 w2 phi1 phi2s w1 gatew2 wellw vss}
    xhold    pump_hold    {w2 phi1s gatew2 wellw gateh}
    xrelease pump_stack4  {wellw w2 wellw r1 r2 r3}
    xbleed1  pump_stack2  {w1 n3 w2 b1t1}
    xbleed2  pump_stack6  {w2 w1 w2 b2t1 b2t2 b2t3 b2t4 b2t5}
}

set ports {vbat vss phi1 phi2 phi1s phi2s sw1 vout}

# TRACKS
# Nets that carry the pump current get wide tracks. The order runs from the capacitors up.
set wide_nets {phi1 phi2 vss vbat n1 n2 n3 vout}
set track_order {phi1 phi2 vss vbat n1 n2 n3 vout w1 w2 wellw phi1s phi2s sw1}

# SIZES (um)
set gate_length 0.5
set device_gap 1.6      ;# diffusion to diffusion inside a well
set gate_reach 0.6      ;# gate strap left of the first diffusion
set ring_margin 1.4     ;# gate contacts to guard-ring centre line
set well_gap 3.2        ;# ring centre line to the next ring, keeps n-wells 2 um apart
set cap_gap 1.2
set cell_gap 3.0
set stub_width 0.5
set wide_track 2.0
set narrow_track 0.8
set track_space 0.6
set channel_clearance 2.5   ;# MIM bottom plates to the first track, and tracks to the rings
set substrate_margin 3.0

# DRAWING HELPERS

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via {kind xc yc width height} {
    set x1 [expr {$xc - $width / 2.0}]
    set y1 [expr {$yc - $height / 2.0}]
    box values [grid $x1]um [grid $y1]um [grid [expr {$x1 + $width}]]um [grid [expr {$y1 + $height}]]um
    sky130::${kind}_draw
}

proc probe {layers x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    select clear
    select area $layers
    set found [select bbox]
    select clear
    return [lmap value $found {magic::i2u $value}]
}

proc cell_bbox {} {
    select top cell
    set found [select bbox]
    select clear
    return [lmap value $found {magic::i2u $value}]
}

proc place {cell x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
}

# DEVICE CELLS
# The kit's generators draw at the origin of the edit cell, whatever the box, so each size
# gets a cell of its own. The probes read back the diffusion, the source and drain stripes
# and the lower gate contacts, in the cell's coordinates.

# Opens a new cell for drawing, or says that the named cache already holds it.
proc open_cell {cache name} {
    upvar #0 $cache drawn
    if {[info exists drawn($name)]} {
        return 0
    }
    load $name
    box values 0 0 0 0
    return 1
}

proc device_cell {kind width fingers length} {
    global device editing
    set name [string map {. p} "sonrise_${kind}_w${width}_l${length}_nf${fingers}"]
    if {![open_cell device $name]} {
        return $name
    }
    set generator sky130::sky130_fd_pr__${kind}_g5v0d10v5
    set parameters [dict merge [${generator}_defaults] \
        [list w $width l $length nf $fingers guard 0]]
    ${generator}_draw $parameters
    if {$kind eq "pfet"} {
        set diffusion [probe mvpdiff,mvpdc,mvpfet -20 -20 20 20]
    } else {
        set diffusion [probe mvndiff,mvndc,mvnfet -20 -20 20 20]
    }
    lassign $diffusion dx1 dy1 dx2 dy2
    set yc [expr {($dy1 + $dy2) / 2.0}]
    lassign [probe m1 $dx1 [expr {$yc - 0.01}] $dx2 [expr {$yc + 0.01}]] sx1 - sx2 -
    lassign [probe m1 $sx1 [expr {$yc - 0.01}] [expr {$sx1 + 0.3}] [expr {$yc + 0.01}]] - - first -
    set stripe_width [expr {$first - $sx1}]
    set pitch [expr {($sx2 - $sx1 - $stripe_width) / $fingers}]
    set stripes {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend stripes [expr {$sx1 + $stripe_width / 2.0 + $j * $pitch}]
    }
    set x0 [lindex $stripes 0]
    lassign [probe m1 [expr {$x0 - 0.01}] -20 [expr {$x0 + 0.01}] 20] - ty1 - ty2
    set pads [probe m1 [expr {$dx1 - 1}] [expr {$dy1 - 2}] [expr {$dx2 + 1}] [expr {$ty1 - 0.01}]]
    set device($name) [dict create diffusion $diffusion stripes $stripes \
        stripe_y [list $ty1 $ty2] pads $pads]
    load $editing
    return $name
}

# Guard ring by the kit's own guard-ring routine, with metal1 strapped along every side.
# The straps stop short of the corners, where the kit's side contacts would meet. An n+
# ring fills its inside with n-well.
proc ring_cell {kind width height} {
    global ring editing
    set name [string map {. p} "sonrise_ring_${kind}_[grid $width]x[grid $height]"]
    if {![open_cell ring $name]} {
        return $name
    }
    if {$kind eq "n"} {
        set types {plus_diff_type mvnsd plus_contact_type mvnsc sub_type nwell
            guard_sub_type nwell guard_sub_surround 0.33 sub_surround 0.33}
    } else {
        set types {plus_diff_type mvpsd plus_contact_type mvpsc sub_type pwell
            guard_sub_type pwell guard_sub_surround 0.18 sub_surround 0.18}
    }
    sky130::guard_ring $width $height [dict merge $sky130::ruleset $types {full_metal 1}]
    set x [expr {$width / 2.0}]
    set y [expr {$height / 2.0}]
    foreach {x1 y1 x2 y2 direction} [list \
        [expr {0.5 - $x}] [expr {-$y - 0.085}] [expr {$x - 0.5}] [expr {0.085 - $y}] horz \
        [expr {0.5 - $x}] [expr {$y - 0.085}] [expr {$x - 0.5}] [expr {$y + 0.085}] horz \
        [expr {-$x - 0.085}] [expr {0.5 - $y}] [expr {0.085 - $x}] [expr {$y - 0.5}] vert \
        [expr {$x - 0.085}] [expr {0.5 - $y}] [expr {$x + 0.085}] [expr {$y - 0.5}] vert] {
        box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
        sky130::mcon_draw $direction
    }
    set ring($name) 1
    load $editing
    return $name
}

proc mim_cell {width length units} {
    global mim editing
    set name [string map {. p} "sonrise_mim_${width}x${length}_$units"]
    if {![open_cell mim $name]} {
        return $name
    }
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $width l $length ny $units]]
    lassign [cell_bbox] x1 y1 x2 y2
    set strip [probe m4 [expr {$x2 - 0.8}] [expr {$y2 - 3}] $x2 $y2]
    set plate [probe m4 $x1 [expr {$y2 - 3}] [expr {$x1 + 2}] $y2]
    set mim($name) [dict create bbox [list $x1 $y1 $x2 $y2] strip $strip plate $plate]
    load $editing
    return $name
}

# The generator draws the segments side by side with metal1 over each end contact. They are
# joined here top and bottom in turn, so the first segment's lower end is the first terminal.
proc resistor_cell {length segments} {
    global resistor editing
    set name [string map {. p} "sonrise_xres_l${length}_n${segments}"]
    if {![open_cell resistor $name]} {
        return $name
    }
    set generator sky130::sky130_fd_pr__res_xhigh_po_0p35
    ${generator}_draw [dict merge [${generator}_defaults] \
        [list l [expr {double($length) / $segments}] nx $segments guard 0]]
    lassign [cell_bbox] x1 y1 x2 y2
    set yc [expr {($y1 + $y2) / 2.0}]
    lassign [probe m1 $x1 $yc $x2 $y2] mx1 top_low mx2 top_high
    lassign [probe m1 $x1 $y1 $x2 $yc] - bottom_low - bottom_high
    lassign [probe m1 $mx1 $top_low [expr {$mx1 + 0.4}] $top_high] - - first -
    set stripe_width [expr {$first - $mx1}]
    set pitch [expr {$segments > 1 ? ($mx2 - $mx1 - $stripe_width) / ($segments - 1) : 0}]

    # series straps
    for {set j 0} {$j < $segments - 1} {incr j} {
        set sx1 [expr {$mx1 + $j * $pitch}]
        set sx2 [expr {$sx1 + $pitch + $stripe_width}]
        if {$j % 2} {
            rect m1 $sx1 $bottom_low $sx2 [expr {$bottom_low + 0.4}]
        } else {
            rect m1 $sx1 [expr {$top_high - 0.4}] $sx2 $top_high
        }
    }

    set bottom [expr {($bottom_low + $bottom_high) / 2.0}]
    set top [expr {($top_low + $top_high) / 2.0}]
    set last [expr {$segments % 2 ? $top : $bottom}]
    set ends [list [list [expr {$mx1 + $stripe_width / 2.0}] $bottom] \
        [list [expr {$mx2 - $stripe_width / 2.0}] $last]]
    set resistor($name) [dict create bbox [list $x1 $y1 $x2 $y2] ends $ends]
    load $editing
    return $name
}

# CONNECTIONS
# Every terminal reaches its net's metal3 track in the channel, devices from above on
# metal2 stubs and capacitors from below on metal4 tabs.

set links {}

proc link {net x y layer width} {
    global links
    lappend links [list $net $x $y $layer $width]
}

proc stub {net x y} {
    global stub_width
    via via1 $x $y 0.26 0.26
    link $net $x $y m2 $stub_width
}

# WELL AND SUBSTRATE GROUPS
# The bottom side of the ring lies at y = 0 of the device row.

proc draw_group {kind net devices x0} {
    global device device_gap gate_reach ring_margin
    set x [expr {$x0 + $ring_margin + $gate_reach}]
    set top 0.0
    set placed {}
    foreach spec $devices {
        lassign $spec width fingers length drain gate source
        set cell [device_cell $kind $width $fingers $length]
        lassign [dict get $device($cell) diffusion] dx1 dy1 dx2 dy2
        lassign [dict get $device($cell) pads] px1 py1 px2 py2
        set ox [expr {$x - $dx1}]
        set oy [expr {$ring_margin - $py1}]
        lappend placed [list $cell $ox $oy $drain $gate $source]
        set top [expr {max($top, $oy + $dy2)}]
        set x [expr {$ox + $dx2 + $device_gap + $gate_reach}]
    }
    set x2 [expr {$x - $device_gap - $gate_reach + $ring_margin}]
    set y2 [expr {$top + $ring_margin}]
    set ring_name [ring_cell [expr {$kind eq "pfet" ? "n" : "p"}] [expr {$x2 - $x0}] $y2]
    place $ring_name [expr {($x0 + $x2) / 2.0}] [expr {$y2 / 2.0}]
    stub $net [expr {$x0 + 0.7}] 0.0

    foreach item $placed {
        lassign $item cell ox oy drain gate source
        place $cell $ox $oy
        set data $device($cell)
        lassign [dict get $data stripe_y] ty1 ty2
        set ys [expr {$oy + ($ty1 + $ty2) / 2.0}]
        set j 0
        foreach xs [dict get $data stripes] {
            stub [expr {$j % 2 ? $drain : $source}] [expr {$ox + $xs}] $ys
            incr j
        }
        lassign [dict get $data diffusion] dx1
        lassign [dict get $data pads] px1 py1 px2 py2
        set xg [expr {$ox + $dx1 - $gate_reach}]
        rect m1 [expr {$xg - 0.18}] [expr {$oy + $py1}] [expr {$ox + $px2}] [expr {$oy + $py2}]
        stub $gate $xg [expr {$oy + ($py1 + $py2) / 2.0}]
    }
    return $x2
}

# RESISTOR GROUPS
# Placed like a substrate group, in a ring of their own that ties the resistor bodies to vss.

proc draw_resistors {net resistors x0} {
    global resistor device_gap ring_margin
    set x [expr {$x0 + $ring_margin}]
    set top 0.0
    set placed {}
    foreach spec $resistors {
        lassign $spec length segments end_a end_b
        set cell [resistor_cell $length $segments]
        lassign [dict get $resistor($cell) bbox] bx1 by1 bx2 by2
        set ox [expr {$x - $bx1}]
        set oy [expr {$ring_margin - $by1}]
        lappend placed [list $cell $ox $oy $end_a $end_b]
        set top [expr {max($top, $oy + $by2)}]
        set x [expr {$ox + $bx2 + $device_gap}]
    }
    set x2 [expr {$x - $device_gap + $ring_margin}]
    set y2 [expr {$top + $ring_margin}]
    place [ring_cell p [expr {$x2 - $x0}] $y2] [expr {($x0 + $x2) / 2.0}] [expr {$y2 / 2.0}]
    stub $net [expr {$x0 + 0.7}] 0.0

    foreach item $placed {
        lassign $item cell ox oy end_a end_b
        place $cell $ox $oy
        foreach end [dict get $resistor($cell) ends] terminal [list $end_a $end_b] {
            lassign $end xe ye
            stub $terminal [expr {$ox + $xe}] [expr {$oy + $ye}]
        }
    }
    return $x2
}

# CAPACITOR GROUPS
# Top edges at y = 0, below the channel. The top plate leaves on a tab at its left end,
# the bottom plate on the kit's contact strip at the right.

proc draw_caps {spec x0} {
    global mim cap_gap
    lassign $spec width length units top_net bottom_net
    set column [expr {min($units, 2)}]
    set cell [mim_cell $width $length $column]
    set data $mim($cell)
    lassign [dict get $data bbox] bx1 by1 bx2 by2
    lassign [dict get $data plate] - - - plate_top
    lassign [dict get $data strip] sx1 - sx2 strip_top
    set plate_x1 [expr {$bx1 + 1.0}]
    set plate_x2 [expr {$bx1 + min(4.0, $width / 2.0)}]
    set x $x0
    for {set n 0} {$n < $units / $column} {incr n} {
        set ox [expr {$x - $bx1}]
        set oy [expr {-$by2}]
        place $cell $ox $oy
        rect m4 [expr {$ox + $plate_x1}] [expr {$oy + $plate_top - 1.0}] [expr {$ox + $plate_x2}] 0.6
        link $top_net [expr {$ox + ($plate_x1 + $plate_x2) / 2.0}] 0.6 m4 \
            [expr {$plate_x2 - $plate_x1}]
        rect m4 [expr {$ox + $sx1}] [expr {$oy + $strip_top - 0.5}] [expr {$ox + $sx2}] 0.6
        set tab_x1 [expr {$ox + $sx1 - 1.0}]
        set tab_x2 [expr {$ox + $sx2}]
        rect m4 $tab_x1 0.6 $tab_x2 1.2
        link $bottom_net [expr {($tab_x1 + $tab_x2) / 2.0}] 0.6 m4 [expr {$tab_x2 - $tab_x1}]
        set x [expr {$x + $bx2 - $bx1 + $cap_gap}]
    }
    return [expr {$x - $cap_gap}]
}

# CHAIN TO COLUMNS
# Each column holds the groups of one instance, or of several that share a well, with their
# nets resolved, and the capacitor groups that go below them.

proc resolve {devices nets} {
    global gate_length
    set resolved {}
    foreach {name spec} $devices {
        lassign $spec width fingers terminals length
        if {$length eq ""} {
            set length $gate_length
        }
        lappend resolved [list $width $fingers $length {*}[lmap terminal $terminals {dict get $nets $terminal}]]
    }
    return $resolved
}

set columns {}
foreach {instance type actual} $chain {
    set nets {}
    foreach port [dict get $cell_types $type ports] net $actual {
        dict set nets $port $net
    }
    set groups {}
    foreach {well devices} [dict get $cell_types $type wells] {
        lappend groups [list pfet [dict get $nets $well] [resolve $devices $nets]]
    }
    set substrate [dict get $cell_types $type substrate]
    if {[llength $substrate]} {
        lappend groups [list nfet [dict get $nets vss] [resolve $substrate $nets]]
    }
    if {[dict exists $cell_types $type resistors]} {
        set resistors {}
        foreach {name spec} [dict get $cell_types $type resistors] {
            lassign $spec length segments ends
            lappend resistors [list $length $segments {*}[lmap end $ends {dict get $nets $end}]]
        }
        lappend groups [list res [dict get $nets vss] $resistors]
    }
    set caps {}
    foreach spec [dict get $cell_types $type caps] {
        lassign $spec width length units top bottom
        lappend caps [list $width $length $units [dict get $nets $top] [dict get $nets $bottom]]
    }

    if {[llength $columns]} {
        lassign [lindex $columns end] last_groups last_caps
        lassign [lindex $last_groups end] last_kind last_net last_devices
        lassign [lindex $groups 0] kind net devices
        if {$kind eq $last_kind && $net eq $last_net} {
            lset last_groups end 2 [concat $last_devices $devices]
            lset columns end [list [concat $last_groups [lrange $groups 1 end]] [concat $last_caps $caps]]
            continue
        }
    }
    lappend columns [list $groups $caps]
}

# BUILD

set editing sonrise_pump_devices
load $editing
set editing pump
load $editing

# capacitors in the top cell, device groups in the device row, column by column
set x 0.0
foreach column $columns {
    lassign $column groups caps
    set editing pump
    load $editing
    set right $x
    foreach spec $caps {
        set right [expr {[draw_caps $spec $right] + $cap_gap}]
    }
    set caps_right [expr {$right - $cap_gap}]

    set editing sonrise_pump_devices
    load $editing
    set right $x
    foreach group $groups {
        lassign $group kind net devices
        if {$kind eq "res"} {
            set right [expr {[draw_resistors $net $devices $right] + $well_gap}]
        } else {
            set right [expr {[draw_group $kind $net $devices $right] + $well_gap}]
        }
    }
    set x [expr {max($caps_right, $right - $well_gap) + $cell_gap}]
}
set chain_right [expr {$x - $cell_gap}]
set editing pump
load $editing

# tracks, packed first fit, ports run to the left edge
set left_edge [expr {-$substrate_margin - 2.0}]
set span {}
foreach item $links {
    lassign $item net xl - - width
    set lo [expr {$xl - $width / 2.0 - 0.5}]
    set hi [expr {$xl + $width / 2.0 + 0.5}]
    if {$net in $ports} {
        set lo $left_edge
    }
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] old_lo old_hi
        set lo [expr {min($lo, $old_lo)}]
        set hi [expr {max($hi, $old_hi)}]
    }
    dict set span $net [list $lo $hi]
}
set order $track_order
foreach net [lsort -command {apply {{a b} {
    expr {[lindex [dict get $::span $a] 0] < [lindex [dict get $::span $b] 0] ? -1 : 1}
}}} [dict keys $span]] {
    if {$net ni $order} {
        lappend order $net
    }
}
set rows {}
foreach net $order {
    lassign [dict get $span $net] lo hi
    set width [expr {$net in $wide_nets ? $wide_track : $narrow_track}]
    set chosen -1
    set index 0
    foreach row $rows {
        lassign $row row_width intervals
        set free [expr {$row_width == $width}]
        foreach interval $intervals {
            lassign $interval a b
            if {$lo < $b + $track_space && $hi > $a - $track_space} {
                set free 0
            }
        }
        if {$free} {
            set chosen $index
            break
        }
        incr index
    }
    if {$chosen < 0} {
        lappend rows [list $width [list [list $lo $hi]]]
        set chosen [expr {[llength $rows] - 1}]
    } else {
        lset rows $chosen 1 end+1 [list $lo $hi]
    }
    set track_row($net) $chosen
}
set y $channel_clearance
set index 0
foreach row $rows {
    set width [lindex $row 0]
    set row_y($index) [expr {$y + $width / 2.0}]
    set y [expr {$y + $width + $track_space}]
    incr index
}
set channel_top [expr {$y - $track_space}]
set device_y [expr {$channel_top + $channel_clearance + 0.5}]

place sonrise_pump_devices 0 $device_y
foreach net $order {
    set y $row_y($track_row($net))
    set width [lindex $rows $track_row($net) 0]
    lassign [dict get $span $net] lo hi
    rect m3 $lo [expr {$y - $width / 2.0}] $hi [expr {$y + $width / 2.0}]
    if {$net ni $ports} {
        box values [grid [expr {$lo + 0.5}]]um [grid $y]um [grid [expr {$lo + 0.5}]]um [grid $y]um
        label $net c m3
    }
    set track_y($net) $y
    set track_width($net) $width
}
foreach item $links {
    lassign $item net xl yl layer width
    set y $track_y($net)
    set height [expr {$track_width($net) - 0.2}]
    if {$layer eq "m2"} {
        rect m2 [expr {$xl - $width / 2.0}] $y [expr {$xl + $width / 2.0}] [expr {$device_y + $yl}]
        via via2 $xl $y $width $height
    } else {
        rect m4 [expr {$xl - $width / 2.0}] $yl [expr {$xl + $width / 2.0}] $y
        via via3 $xl $y [expr {$width - 0.1}] $height
    }
}

# substrate ring, tied to vss on its left side
lassign [cell_bbox] x1 y1 x2 y2
set ring_x1 [expr {-$substrate_margin}]
set ring_x2 [expr {$chain_right + $substrate_margin}]
set ring_y1 [expr {$y1 - $substrate_margin}]
set ring_y2 [expr {$y2 + $substrate_margin}]
place [ring_cell p [expr {$ring_x2 - $ring_x1}] [expr {$ring_y2 - $ring_y1}]] \
    [expr {($ring_x1 + $ring_x2) / 2.0}] [expr {($ring_y1 + $ring_y2) / 2.0}]
via via1 $ring_x1 $track_y(vss) 0.26 0.26
via via2 $ring_x1 $track_y(vss) 0.28 0.28

# ports, in the order of the subcircuit
set index 1
foreach net $ports {
    box values [grid [expr {$left_edge + 0.5}]]um [grid $track_y($net)]um [grid [expr {$left_edge + 0.5}]]um [grid $track_y($net)]um
    label $net c m3
    port make $index
    incr index
}

# WRITE
file mkdir build/layout
select top cell
gds write build/layout/pump.gds
quit -noprompt
