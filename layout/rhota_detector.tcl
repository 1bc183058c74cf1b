# RHOTA detector layout

# Coordinates are in Magic's internal units of 5 nm.

# Devices in rows from the bottom: name, type, drain, gate, source, total width, length, fingers
# Each source, drain and gate rises on metal2 into the channel above its row, which holds a
# metal3 track for each of the row's nets. Nets that reach more than one channel meet on
# metal2 spines at the right.
set detector_rows {
    {
        {XMNB n IBDET IBDET VSS 4 8 4}
        {XMNL n PBIAS IBDET VSS 4 8 4}
        {XMNCH n HIGH_FOOT IBDET VSS 4 8 4}
        {XMCLN n LOW_N_FOOT IBDET VSS 4 8 4}
        {XMCX n XNOR_FOOT IBDET VSS 4 8 4}
        {XMNKC n XNOR_KEEP_DN IBDET VSS 1 8 1}
        {XMNR n READY IBDET VSS 1 8 1}
    }
    {
        {XMNIL n LOW GATE VSS 200 0.5 20}
        {XMNIH n HIGH GATE HIGH_FOOT 4 0.15 1}
        {XMNKM n KICK IBDET VSS 6 1 1}
        {XMNKS n PBIAS READY_N KICK 0.42 0.5 1}
        {XMCR n VSS READY VSS 2 2 1}
        {XMNRI n READY_N READY VSS 0.42 1 1}
        {XMNLN n LOW_N LOW LOW_N_FOOT 0.42 0.15 1}
        {XMNHN n HIGH_N HIGH VSS 0.42 0.15 1}
        {XMNX1 n XNOR LOW XNOR_DN1 0.42 0.15 1}
        {XMNX2 n XNOR_DN1 HIGH_N XNOR_FOOT 0.42 0.15 1}
        {XMNX3 n XNOR LOW_N XNOR_DN2 0.42 0.15 1}
        {XMNX4 n XNOR_DN2 HIGH XNOR_FOOT 0.42 0.15 1}
        {XMNK n XNOR VALID XNOR_KEEP_DN 0.42 0.15 1}
        {XMNO n VALID XNOR VSS 0.42 0.15 1}
        {XMNOR n VALID READY_N VSS 0.42 0.15 1}
    }
    {
        {XMPIH p HIGH GATE VDET 120 0.17 12}
        {XMPIL p LOW GATE LOW_TOP 4 0.15 1}
        {XMPHK p HIGH XNOR HIGH_KEEP 0.42 0.15 1}
        {XMPLK p LOW VALID LOW_KEEP 0.42 0.15 1}
        {XMPLN p LOW_N LOW VDET 0.42 0.15 1}
        {XMPHN p HIGH_N HIGH HIGH_N_TOP 0.42 0.15 1}
        {XMPX1 p XNOR_UP1 LOW VDET 0.42 0.15 1}
        {XMPX2 p XNOR HIGH XNOR_UP1 0.42 0.15 1}
        {XMPX3 p XNOR_UP2 LOW_N VDET 0.42 0.15 1}
        {XMPX4 p XNOR HIGH_N XNOR_UP2 0.42 0.15 1}
        {XMPK p XNOR VALID XNOR_KEEP_UP 0.42 0.15 1}
        {XMPOR p VALID_MID READY_N VALID_TOP 0.42 0.15 1}
        {XMPO p VALID XNOR VALID_MID 0.42 0.15 1}
        {XMPRI p READY_N READY VDET 0.42 0.15 1}
    }
    {
        {XMPB p PBIAS PBIAS VDET 4 8 4}
        {XMPCL p LOW_TOP PBIAS VDET 4 8 4}
        {XMCHN p HIGH_N_TOP PBIAS VDET 4 8 4}
        {XMCO p VALID_TOP PBIAS VDET 4 8 4}
        {XMPHKC p HIGH_KEEP PBIAS VDET 1 8 1}
        {XMPLKC p LOW_KEEP PBIAS VDET 1 8 1}
        {XMPKC p XNOR_KEEP_UP PBIAS VDET 1 8 1}
        {XMPR p READY PBIAS VDET 2 8 2}
    }
}

# Bypass capacitors: name, top plate, bottom plate, side
set detector_capacitors {
    {XCPB1 PBIAS VDET 22}
    {XCPB2 PBIAS VDET 22}
    {XCPB3 PBIAS VDET 22}
    {XCPB4 PBIAS VDET 22}
    {XCNB IBDET VSS 25}
}

proc detector_paint {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc detector_port {name index layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# Rectangles of one layer in a saved cell, in the cell's own coordinates
proc detector_rects {file layer} {
    set rects {}
    set current ""
    set handle [open $file]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\w+) >>} $line -> name]} {
            set current $name
        } elseif {$current eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            lappend rects [list $x0 $y0 $x1 $y1]
        }
    }
    close $handle
    return $rects
}

# Instance offsets of the saved top cell
proc detector_offsets {file} {
    set offsets [dict create]
    set handle [open $file]
    set child ""
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^use (\S+) +(\S+)} $line -> cell instance]} {
            set child $cell
            set name $instance
        } elseif {$child ne "" && [regexp {^transform 1 0 (-?\d+) 0 1 (-?\d+)} $line -> dx dy]} {
            dict set offsets $name [list $child $dx $dy]
            set child ""
        }
    }
    close $handle
    return $offsets
}

# Source and drain strips, gate contacts and tie row of one transistor, from its contacts to metal1
proc detector_terminals {file dx dy} {
    set contacts [detector_rects $file viali]
    set strips {}
    set others {}
    foreach rect $contacts {
        lassign $rect x0 y0 x1 y1
        if {$y1 - $y0 > $x1 - $x0} {
            lappend strips [list [expr {($x0 + $x1) / 2 + $dx}] [expr {$y0 + $dy}] [expr {$y1 + $dy}]]
        } else {
            lappend others [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
        }
    }
    set strips [lsort -integer -index 0 $strips]
    set strip_bottom [lindex $strips 0 1]
    set strip_top [lindex $strips 0 2]
    set tie_bottom 1000000000
    foreach rect $others {
        set tie_bottom [expr {min($tie_bottom, [lindex $rect 1])}]
    }
    set top {}
    set bottom {}
    set tie {}
    foreach rect $others {
        lassign $rect x0 y0 x1 y1
        if {$y0 == $tie_bottom} {
            lappend tie $rect
        } elseif {$y0 > $strip_top} {
            lappend top $rect
        } else {
            lappend bottom $rect
        }
    }
    return [dict create strips $strips top $top bottom $bottom tie $tie]
}

# Join a row of gate contacts with a metal1 bar that runs out to the ear at ear_x
proc detector_gate_bar {contacts ear_x} {
    set right $ear_x
    foreach rect $contacts {
        lassign $rect x0 y0 x1 y1
        set right [expr {max($right, $x1 + 12)}]
        set bottom [expr {$y0 - 6}]
        set top [expr {$y1 + 6}]
    }
    detector_paint metal1 [expr {$ear_x - 26}] $bottom $right $top
    return [list $bottom $top]
}

# Widen a spine's span to take in y
proc detector_reach {low_name high_name net y} {
    upvar $low_name low $high_name high
    if {![dict exists $low $net] || $y < [dict get $low $net]} {
        dict set low $net $y
    }
    if {![dict exists $high $net] || $y > [dict get $high $net]} {
        dict set high $net $y
    }
}

proc draw_rhota_detector {} {
    global detector_rows detector_capacitors
    set here [pwd]
    file mkdir build/layout
    cd build/layout

    file delete -force rhota_detector.mag rhota_detector.gds
    load rhota_detector
    snap internal
    box 0 0 0 0

    set device_gap 240
    set track_pitch 160
    set channel_margin 200
    set ports {VDET 1 VSS 2 GATE 3 IBDET 4 VALID 5}
    set left_ports {GATE IBDET}
    set right_ports {VDET VSS VALID}

    # Place each row on the bottom of its guard rings
    # A generated device lands with its fixed box at the box corner, and its guard ring reaches 53 units beyond.
    set row_bottom 0
    set widest 0
    set row_tops {}
    set row_bottoms {}
    set row_rights {}
    set channels {}
    set left_edges [dict create]
    set ported [dict create]
    foreach row $detector_rows {
        set x 600
        set top $row_bottom
        foreach device $row {
            lassign $device name type drain gate source total_width length fingers
            set params [sky130::sky130_fd_pr__${type}fet_01v8_defaults]
            dict set params w [expr {$total_width / double($fingers)}]
            dict set params l $length
            dict set params nf $fingers
            dict set params topc 1
            dict set params botc 0
            dict set params viagb 100
            dict set params viagt 0
            dict set params viagl 0
            dict set params viagr 0
            set before [cellname list children rhota_detector]
            box values [expr {$x + 53}] [expr {$row_bottom + 53}] [expr {$x + 53}] [expr {$row_bottom + 53}]
            magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $name {*}$params
            lassign [box values] x0 y0 x1 y1
            dict set left_edges $name $x0
            set top [expr {max($top, $y1)}]
            set x [expr {$x1 + $device_gap}]

            # Rename each new device cell, apart from other blocks' cells in the same folder
            foreach cell [cellname list children rhota_detector] {
                if {[lsearch -exact $before $cell] < 0} {
                    cellname rename $cell rhota_detector_[string tolower $name]
                }
            }
        }
        set widest [expr {max($widest, $x)}]
        lappend row_rights [expr {$x - $device_gap}]
        lappend row_bottoms $row_bottom
        lappend row_tops $top

        # Leave a channel above the row with a track for each of its nets
        set nets {}
        foreach device $row {
            foreach net [lrange $device 2 4] {
                if {[lsearch -exact $nets $net] < 0} {
                    lappend nets $net
                }
            }
        }
        set tracks [dict create]
        set y [expr {$top + 300 + $channel_margin}]
        foreach net $nets {
            dict set tracks $net $y
            incr y $track_pitch
        }
        lappend channels $tracks
        set row_bottom [expr {$y + $channel_margin}]
    }

    # Place the capacitors in one row above the channels
    set line_vdet [expr {$row_bottom + 100}]
    set line_vss [expr {$row_bottom + 400}]
    set cap_bottom [expr {$row_bottom + 800}]
    set x 600
    set cap_top $cap_bottom
    foreach capacitor $detector_capacitors {
        lassign $capacitor name top_net bottom_net side
        set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
        dict set params w $side
        dict set params l $side
        set before [cellname list children rhota_detector]
        box values $x $cap_bottom $x $cap_bottom
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
        lassign [box values] x0 y0 x1 y1
        set cap_top [expr {max($cap_top, $y1)}]
        set x [expr {$x1 + 400}]
        foreach cell [cellname list children rhota_detector] {
            if {[lsearch -exact $before $cell] < 0} {
                cellname rename $cell rhota_detector_[string tolower $name]
            }
        }
    }
    set widest [expr {max($widest, $x)}]

    # Read the devices back for their contacts
    writeall force {*}[concat rhota_detector [cellname list children rhota_detector]]
    set offsets [detector_offsets rhota_detector.mag]

    # Give every net that leaves one channel a metal2 spine at the right
    set reach [dict create]
    set row_number 0
    foreach tracks $channels {
        foreach net [dict keys $tracks] {
            dict lappend reach $net $row_number
        }
        incr row_number
    }
    set spine_nets {}
    dict for {net rows} $reach {
        if {[llength $rows] > 1 || $net in {VDET VSS PBIAS IBDET} || $net in $right_ports} {
            lappend spine_nets $net
        }
    }
    set spine_x [dict create]
    set spine_low [dict create]
    set spine_high [dict create]
    set x [expr {$widest + 400}]
    foreach net $spine_nets {
        dict set spine_x $net $x
        incr x $track_pitch
    }
    set width [expr {$x + 400}]

    # Wire each row into the channel above it
    set row_number 0
    foreach row $detector_rows {
        set tracks [lindex $channels $row_number]
        set span [dict create]
        set rail_net [expr {[lindex $row 0 1] eq "n" ? "VSS" : "VDET"}]
        foreach device $row {
            lassign $device name type drain gate source total_width length fingers
            lassign [dict get $offsets $name] cell dx dy
            set terminals [detector_terminals $cell.mag $dx $dy]

            # Strap each source and drain strip to its track
            set index 0
            foreach strip [dict get $terminals strips] {
                lassign $strip x y0 y1
                set net [expr {$index % 2 == 0 ? $source : $drain}]
                set track [dict get $tracks $net]
                set metal_top [expr {$y1 + 12}]
                detector_paint via1 [expr {$x - 26}] [expr {$metal_top - 100}] [expr {$x + 26}] $metal_top
                detector_paint metal2 [expr {$x - 26}] [expr {$metal_top - 100}] [expr {$x + 26}] [expr {$track + 40}]
                detector_paint via2 [expr {$x - 28}] [expr {$track - 40}] [expr {$x + 28}] [expr {$track + 40}]
                dict lappend span $net $x
                incr index
            }

            # Join the gate contacts at an ear left of the guard ring
            set ear [expr {[dict get $left_edges $name] - 90}]
            lassign [detector_gate_bar [dict get $terminals top] $ear] bar_bottom bar_top
            if {[llength [dict get $terminals bottom]] > 0} {
                lassign [detector_gate_bar [dict get $terminals bottom] $ear] low_bottom low_top
                detector_paint metal1 [expr {$ear - 26}] $low_bottom [expr {$ear + 26}] $bar_top
            }
            set track [dict get $tracks $gate]
            detector_paint via1 [expr {$ear - 26}] $bar_bottom [expr {$ear + 26}] [expr {$bar_bottom + 100}]
            detector_paint metal2 [expr {$ear - 26}] $bar_bottom [expr {$ear + 26}] [expr {$track + 40}]
            detector_paint via2 [expr {$ear - 28}] [expr {$track - 40}] [expr {$ear + 28}] [expr {$track + 40}]
            dict lappend span $gate $ear

            # Note the tie row for the rail
            set tie [lindex [dict get $terminals tie] 0]
            set rail_bottom [expr {[lindex $tie 1] - 6}]
            set rail_top [expr {[lindex $tie 3] + 6}]
        }

        # Run the rail along the tie rows to its spine
        set rail_x [dict get $spine_x $rail_net]
        detector_paint metal1 400 $rail_bottom [expr {$rail_x + 26}] $rail_top
        set rail_middle [expr {($rail_bottom + $rail_top) / 2}]
        detector_paint via1 [expr {$rail_x - 26}] [expr {$rail_middle - 50}] [expr {$rail_x + 26}] [expr {$rail_middle + 50}]
        detector_reach spine_low spine_high $rail_net [expr {$rail_middle - 50}]
        detector_reach spine_low spine_high $rail_net [expr {$rail_middle + 50}]

        # Draw each track from its first terminal to its last, its spine or the cell's edge
        dict for {net track} $tracks {
            set xs [lsort -integer [dict get $span $net]]
            set left [expr {[lindex $xs 0] - 100}]
            set right [expr {[lindex $xs end] + 100}]
            if {[dict exists $spine_x $net]} {
                set x [dict get $spine_x $net]
                set right [expr {max($right, $x + 100)}]
                detector_paint via2 [expr {$x - 28}] [expr {$track - 40}] [expr {$x + 28}] [expr {$track + 40}]
                detector_reach spine_low spine_high $net [expr {$track - 40}]
                detector_reach spine_low spine_high $net [expr {$track + 40}]
            }
            if {$net in $left_ports && ![dict exists $ported $net]} {
                set left 0
                detector_port $net [dict get $ports $net] metal3 0 [expr {$track - 40}] 200 [expr {$track + 40}]
                dict set ported $net 1
            }
            if {$net in $right_ports && ![dict exists $ported $net]} {
                set right $width
                detector_port $net [dict get $ports $net] metal3 [expr {$width - 200}] [expr {$track - 40}] $width [expr {$track + 40}]
                dict set ported $net 1
            }
            detector_paint metal3 $left [expr {$track - 40}] $right [expr {$track + 40}]
        }
        incr row_number
    }

    # Cover each PMOS row with one n-well
    set row_number 0
    foreach row $detector_rows {
        if {[lindex $row 0 1] eq "p"} {
            detector_paint nwell 200 [lindex $row_bottoms $row_number] [lindex $row_rights $row_number] [lindex $row_tops $row_number]
        }
        incr row_number
    }

    # Tie the capacitor plates to their spines
    set bus_ibdet [expr {$cap_top + 300}]
    set bus_pbias [expr {$cap_top + 700}]
    set first [dict create]
    foreach capacitor $detector_capacitors {
        lassign $capacitor name top_net bottom_net side
        lassign [dict get $offsets $name] cell dx dy
        lassign [lindex [detector_rects $cell.mag mimcapcontact] 0] x0 y0 x1 y1
        set middle [expr {($x0 + $x1) / 2 + $dx}]
        set plate_top [expr {$y1 + $dy}]
        set bus [expr {$top_net eq "PBIAS" ? $bus_pbias : $bus_ibdet}]
        detector_paint metal4 [expr {$middle - 200}] [expr {$plate_top - 200}] [expr {$middle + 200}] [expr {$bus + 100}]
        set line [expr {$bottom_net eq "VDET" ? $line_vdet : $line_vss}]
        detector_paint metal3 [expr {$middle - 200}] $line [expr {$middle + 200}] [expr {$cap_bottom + 200}]
        foreach {net x} [list $top_net [expr {$middle - 200}] $bottom_net [expr {$middle - 200}]] {
            if {![dict exists $first $net]} {
                dict set first $net $x
            }
        }
    }
    foreach {net layer y} [list PBIAS metal4 $bus_pbias IBDET metal4 $bus_ibdet VDET metal3 $line_vdet VSS metal3 $line_vss] {
        set x [dict get $spine_x $net]
        detector_paint $layer [dict get $first $net] $y [expr {$x + 100}] [expr {$y + 100}]
        if {$layer eq "metal4"} {
            detector_paint via3 [expr {$x - 40}] [expr {$y + 10}] [expr {$x + 40}] [expr {$y + 90}]
            detector_paint metal3 [expr {$x - 60}] $y [expr {$x + 60}] [expr {$y + 100}]
        }
        detector_paint via2 [expr {$x - 28}] [expr {$y + 10}] [expr {$x + 28}] [expr {$y + 90}]
        detector_reach spine_low spine_high $net [expr {$y + 10}]
        detector_reach spine_low spine_high $net [expr {$y + 90}]
    }

    # Draw the spines
    dict for {net x} $spine_x {
        detector_paint metal2 [expr {$x - 26}] [dict get $spine_low $net] [expr {$x + 26}] [dict get $spine_high $net]
    }

    writeall force {*}[concat rhota_detector [cellname list children rhota_detector]]
    gds write rhota_detector.gds
    cd $here
}
