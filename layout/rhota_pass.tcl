# RHOTA pass device layout

# Coordinates are in Magic's internal units of 5 nm.

# Paint one rectangle
proc pass_paint {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# Label a port on metal
proc pass_port {name index layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# Move a placed cell's lower left corner
proc pass_place {name x y} {
    select cell $name
    move to $x $y
    select clear
}

proc draw_rhota_pass {} {
    set here [pwd]
    file mkdir build/layout
    cd build/layout

    # Start an empty cell
    file delete -force rhota_pass.mag rhota_pass.gds
    load rhota_pass
    units internal
    snap internal
    box 0 0 0 0

    # Draw 218 fingers: a dummy, 100 pass fingers, the 16 replica fingers, 100 pass fingers and a dummy
    set fingers 218
    set replica_first 101
    set replica_last 116
    set params [sky130::sky130_fd_pr__pfet_01v8_defaults]
    dict set params w 25
    dict set params l 0.17
    dict set params nf $fingers
    dict set params viagl 0
    dict set params viagt 0
    dict set params viagb 0
    dict set params viagr 100
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 pass_array {*}$params

    # Take the generator's finger geometry
    set pitch 96
    set finger_half 2500
    set pad_inner 2541
    set pad_outer 2587
    set well_half_height 2719
    set well_half_width [expr {$fingers / 2 * $pitch + 167}]

    # Place the array with its n-well 4 um from the left edge
    set cx [expr {800 + $well_half_width}]
    set cy 5300
    pass_place pass_array [expr {$cx - $well_half_width}] [expr {$cy - $well_half_height}]

    # Place the Miller capacitor, eight 30 x 30 um units
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w 30
    dict set params l 30
    dict set params nx 4
    dict set params ny 2
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 miller {*}$params
    set mim_left 1040
    set mim_bottom [expr {$cy + 5080}]
    set mim_top [expr {$mim_bottom + 120 + 12400}]
    set plate_offset 3040
    set plate_pitch 6612
    pass_place miller $mim_left $mim_bottom

    # Set the bands below and above the array
    set width 27300
    set vin_top 2000
    set strip_top [expr {$cy + $finger_half - 10}]
    set strip_bottom [expr {$cy - $finger_half + 10}]
    set bar_depth 2920
    set isense_bottom [expr {$cy + 3300}]
    set isense_top [expr {$cy + 3500}]
    set vout_bottom [expr {$cy + 3900}]
    set vout_top [expr {$cy + 4500}]
    set gate_bottom [expr {$cy + 4660}]
    set gate_top [expr {$cy + 5120}]

    # Strap every strip in metal2: sources down to VIN, drains up to VOUT or ISENSE
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$cx + ($k - $fingers / 2) * $pitch}]
        if {$k % 2 == 1 || $k == 0 || $k == $fingers} {
            pass_paint metal2 [expr {$x - 26}] 1800 [expr {$x + 26}] $strip_top
        } elseif {$k > $replica_first && $k <= $replica_last} {
            pass_paint metal2 [expr {$x - 26}] $strip_bottom [expr {$x + 26}] $isense_top
        } else {
            pass_paint metal2 [expr {$x - 26}] $strip_bottom [expr {$x + 26}] $vout_top
        }
        for {set y [expr {$cy - 2450}]} {$y <= $cy + 2450} {incr y 200} {
            pass_paint via1 [expr {$x - 26}] [expr {$y - 50}] [expr {$x + 26}] [expr {$y + 50}]
        }
    }

    # Merge each dummy's two strips, since two strips 0.22 um apart at the wide VIN bus break met2.3a
    set left_strip [expr {$cx - $fingers / 2 * $pitch}]
    set right_strip [expr {$cx + $fingers / 2 * $pitch}]
    pass_paint metal2 [expr {$left_strip - 26}] 1800 [expr {$left_strip + $pitch + 26}] $strip_top
    pass_paint metal2 [expr {$right_strip - $pitch - 26}] 1800 [expr {$right_strip + 26}] $strip_top

    # Join the gates in metal1 bars above and below the array
    # The generator alternates the gate contacts between top and bottom at L = 0.17 um, so both bars are needed.
    set first_gate [expr {$cx - ($fingers - 1) * $pitch / 2}]
    set bottom_left [expr {$first_gate + 2 * $pitch - 29}]
    set bottom_right [expr {$first_gate + ($fingers - 2) * $pitch + 29}]
    set top_right [expr {$first_gate + ($fingers - 3) * $pitch + 29}]
    pass_paint metal1 $bottom_left [expr {$cy - $bar_depth}] $bottom_right [expr {$cy - $pad_inner}]
    pass_paint metal1 200 [expr {$cy - $bar_depth}] $bottom_left [expr {$cy - 2640}]
    pass_paint metal1 200 [expr {$cy + $pad_inner}] $top_right [expr {$cy + $bar_depth}]
    pass_paint metal1 200 [expr {$cy - $bar_depth}] 600 $gate_top

    # Tie the dummies' gates to their outer source strips
    pass_paint metal1 [expr {$left_strip - 23}] [expr {$cy - $pad_outer}] [expr {$left_strip + 23}] [expr {$cy - $finger_half}]
    pass_paint metal1 [expr {$right_strip - 23}] [expr {$cy + $finger_half}] [expr {$right_strip + 23}] [expr {$cy + $pad_outer}]

    # Tie the n-well ring to VIN from its right side
    set tie [expr {$cx + $well_half_width - 53}]
    pass_paint metal2 [expr {$tie - 26}] 1800 [expr {$tie + 26}] [expr {$cy + 2420}]
    for {set y [expr {$cy - 2400}]} {$y <= $cy + 2400} {incr y 200} {
        pass_paint via1 [expr {$tie - 26}] [expr {$y - 50}] [expr {$tie + 26}] [expr {$y + 50}]
    }

    # Draw the VIN bus along the bottom edge in metal2 to metal4
    # Separate via squares, not one large via, let a resistance extraction spread the current over the bus.
    foreach layer {metal2 metal3 metal4} {
        pass_paint $layer 0 0 $width $vin_top
    }
    for {set x 160} {$x + 160 <= $width} {incr x 320} {
        for {set y 160} {$y + 160 <= $vin_top} {incr y 320} {
            pass_paint via2 [expr {$x - 80}] [expr {$y - 80}] [expr {$x + 80}] [expr {$y + 80}]
            pass_paint via3 [expr {$x - 80}] [expr {$y - 80}] [expr {$x + 80}] [expr {$y + 80}]
        }
    }

    # Draw the substrate ring on VSS around the array, 0.5 um inside the left edge
    set ring_left 100
    set ring_right [expr {$cx + $well_half_width + 230}]
    set ring_bottom 2100
    set ring_top [expr {$cy + 3200}]
    set outer_right [expr {$ring_right + 34}]
    foreach layer {psubdiff locali} {
        pass_paint $layer $ring_left $ring_bottom $outer_right [expr {$ring_bottom + 34}]
        pass_paint $layer $ring_left [expr {$ring_top - 34}] $outer_right $ring_top
        pass_paint $layer $ring_left $ring_bottom [expr {$ring_left + 34}] $ring_top
        pass_paint $layer $ring_right $ring_bottom $outer_right $ring_top
    }
    pass_paint psubdiffcont [expr {$ring_left + 96}] $ring_bottom [expr {$outer_right - 96}] [expr {$ring_bottom + 34}]
    pass_paint psubdiffcont [expr {$ring_left + 96}] [expr {$ring_top - 34}] [expr {$outer_right - 96}] $ring_top
    pass_paint psubdiffcont $ring_left [expr {$ring_bottom + 96}] [expr {$ring_left + 34}] [expr {$ring_top - 96}]
    pass_paint psubdiffcont $ring_right [expr {$ring_bottom + 96}] $outer_right [expr {$ring_top - 96}]

    # Strap the ring's bottom and right sides in metal1, which no gate bar crosses
    pass_paint metal1 0 2020 [expr {$outer_right + 12}] 2220
    pass_paint metal1 [expr {$ring_right - 12}] 2020 [expr {$outer_right + 12}] [expr {$ring_top - 84}]
    pass_paint viali [expr {$ring_left + 96}] $ring_bottom [expr {$outer_right - 96}] [expr {$ring_bottom + 34}]
    pass_paint viali $ring_right [expr {$ring_bottom + 96}] $outer_right [expr {$ring_top - 96}]

    # Collect the replica drains into ISENSE
    set replica_left [expr {$cx + ($replica_first + 1 - $fingers / 2) * $pitch}]
    set replica_right [expr {$cx + ($replica_last - $fingers / 2) * $pitch}]
    pass_paint metal2 [expr {$replica_left - 26}] $isense_bottom [expr {$replica_right + 26}] $isense_top
    pass_paint metal3 0 $isense_bottom [expr {$replica_right + 26}] $isense_top
    pass_paint via2 $replica_left [expr {$isense_bottom + 30}] $replica_right [expr {$isense_top - 30}]

    # Collect the pass drains into VOUT and the capacitor's bottom-plate sheet
    set drain_left [expr {$cx + (2 - $fingers / 2) * $pitch}]
    set drain_right [expr {$cx + ($fingers / 2 - 2) * $pitch}]
    pass_paint metal2 [expr {$drain_left - 26}] $vout_bottom [expr {$drain_right + 26}] $vout_top
    pass_paint metal3 1000 [expr {$vout_bottom - 20}] $width $mim_top
    for {set x $drain_left} {$x + 80 <= $drain_right} {incr x 320} {
        pass_paint via2 $x [expr {$vout_bottom + 100}] [expr {$x + 160}] [expr {$vout_top - 100}]
    }

    # Join the top plates in metal5 through via4 pads on their lower stubs
    set last_plate [expr {$mim_left + $plate_offset + 3 * $plate_pitch}]
    pass_paint metal5 200 $gate_bottom [expr {$last_plate + 200}] $gate_top
    for {set column 0} {$column < 4} {incr column} {
        set x [expr {$mim_left + $plate_offset + $column * $plate_pitch}]
        pass_paint metal4 [expr {$x - 200}] $gate_bottom [expr {$x + 200}] [expr {$mim_bottom + 20}]
        pass_paint via4 [expr {$x - 120}] [expr {$gate_bottom + 110}] [expr {$x + 120}] [expr {$gate_top - 110}]
    }

    # Stack GATE from the gate bars up to the top plates
    foreach layer {metal2 metal3 metal4} {
        pass_paint $layer 200 $gate_bottom 600 $gate_top
    }
    pass_paint metal2 0 $gate_bottom 600 $gate_top
    foreach via {via1 via2 via3 via4} {
        pass_paint $via 280 [expr {$gate_bottom + 110}] 520 [expr {$gate_top - 110}]
    }

    # Label the ports in the schematic's order
    pass_port VIN 1 metal3 0 0 $width $vin_top
    pass_port VSS 2 metal1 0 2020 200 2220
    pass_port GATE 3 metal2 0 $gate_bottom 200 $gate_top
    pass_port VOUT 4 metal3 [expr {$width - 200}] $vout_bottom $width $mim_top
    pass_port ISENSE 5 metal3 0 $isense_bottom 200 $isense_top

    # Write the cell, its generated devices and the GDS
    select top cell
    writeall force
    gds write rhota_pass.gds
    cd $here
}
