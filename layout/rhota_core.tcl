# RHOTA core layout

# Run from the project's root. Each block is drawn by its own file, and this one
# places the three cells and draws the wires between them. Coordinates below are
# in um, on the 5 nm grid.

set layout_folder [file dirname [info script]]
source [file join $layout_folder rhota_amp.tcl]
source [file join $layout_folder rhota_pass.tcl]
source [file join $layout_folder rhota_detector.tcl]

proc core_units {value} {
    return [expr {round($value * 200)}]
}

proc core_paint {layer x0 y0 x1 y1} {
    box values [core_units $x0] [core_units $y0] [core_units $x1] [core_units $y1]
    paint $layer
}

proc core_place {cell instance x y} {
    box values [core_units $x] [core_units $y] [core_units $x] [core_units $y]
    getcell $cell
    identify $instance
    select clear
}

proc core_port {name index layer x0 y0 x1 y1} {
    box values [core_units $x0] [core_units $y0] [core_units $x1] [core_units $y1]
    label $name c $layer
    port make $index
}

proc draw_rhota_core {} {
    draw_rhota_amp
    draw_rhota_pass
    draw_rhota_detector

    set here [pwd]
    cd build/layout
    file delete -force rhota_core.mag rhota_core.gds
    load rhota_core
    snap internal

    # Place the detector at the bottom, the amplifier above it with its GATE
    # facing the pass device, and leave a 12 um channel between the two
    core_place rhota_detector detector 15 0
    core_place rhota_amp amp 15 165.4
    core_place rhota_pass pass 120 136

    # Join GATE from the amplifier to the pass device
    core_paint metal2 107.56 186.7 121 187.1

    # Take GATE down the channel and round the left side to the detector
    core_paint metal2 113.6 186.3 115.4 187.5
    core_paint metal4 114.1 130.6 114.9 187.2
    core_paint metal4 6.9 130.6 114.9 131.4
    core_paint metal4 6.9 27.4 7.7 131.4
    core_paint metal3 6.9 27.4 7.7 28.2
    core_paint metal3 6.9 27.58 16 27.98
    core_paint via2 114.2 186.6 114.8 187.2
    core_paint via3 114.2 186.6 114.8 187.2
    core_paint via3 7.0 27.5 7.6 28.1

    # Feed the detector's bias from the amplifier on the same route
    core_paint metal2 107.56 189.1 109.7 189.5
    core_paint metal2 109.0 189.0 109.6 189.6
    core_paint metal3 109.0 124.0 109.6 189.6
    core_paint metal3 3.0 124.0 109.6 124.6
    core_paint metal3 3.0 5.09 3.6 124.6
    core_paint metal3 3.0 5.09 16 5.49
    core_paint via2 109.0 189.0 109.6 189.6

    # Return the replica current to the amplifier
    core_paint metal2 107.56 194.7 111.9 195.2
    core_paint metal2 111.2 194.6 111.9 195.3
    core_paint metal3 111.2 179.0 111.9 195.3
    core_paint metal3 111.2 179.0 121 180.0
    core_paint via2 111.25 194.65 111.85 195.25

    # Supply the amplifier from the pass device's VIN bus
    core_paint metal2 107.0 202.0 118.6 203.0
    core_paint via2 117.4 202.1 118.4 202.9
    core_paint via3 117.4 202.1 118.4 202.9
    core_paint metal4 117.3 137.0 118.5 203.0
    core_paint metal4 117.3 137.0 125.0 145.0
    foreach x {121.5 123.0} {
        foreach y {138.5 140.0 141.5 143.0} {
            core_paint via3 $x $y [expr {$x + 0.6}] [expr {$y + 0.6}]
        }
    }

    # Join the three grounds
    core_paint metal2 107.0 165.4 112.5 166.4
    core_paint metal2 111.5 127.5 112.5 166.4
    core_paint metal1 111.5 146.1 121 147.1
    core_paint metal3 111.5 127.5 250.8 128.5
    core_paint metal4 250.0 5.7 250.8 128.5
    core_paint metal3 250.0 5.7 250.8 6.5
    core_paint metal3 241.87 5.89 250.8 6.29
    core_paint via1 111.5 146.1 112.5 147.1
    core_paint via2 111.5 127.6 112.5 128.4
    core_paint via3 250.0 127.6 250.8 128.4
    core_paint via3 250.0 5.7 250.8 6.5

    # Bring the detector's supply and flag to the right edge
    core_paint metal3 241.87 40.38 256.5 40.78
    core_paint metal3 241.87 59.27 256.5 59.67

    # Bring the amplifier's inputs to the left edge, away from GATE and VOUT
    core_paint metal2 0 187.5 15.4 187.9
    core_paint metal2 0 188.3 15.4 188.7
    core_paint metal2 0 183.5 15.4 183.9

    # Label the ports in the schematic's order
    core_port VIN 1 metal3 120 136 130 146
    core_port VDET 2 metal3 255.5 59.27 256.5 59.67
    core_port VSS 3 metal3 200 127.5 201 128.5
    core_port VREF 4 metal2 0 187.5 0.4 187.9
    core_port IBIAS 5 metal2 0 183.5 0.4 183.9
    core_port FB 6 metal2 0 188.3 0.4 188.7
    core_port GATE 7 metal2 108.5 186.7 109.5 187.1
    core_port VOUT 8 metal3 255.5 182 256.5 250.5
    core_port VALID 9 metal3 255.5 40.38 256.5 40.78

    select top cell
    writeall force
    gds write rhota_core.gds
    cd $here
}

draw_rhota_core
quit -noprompt
