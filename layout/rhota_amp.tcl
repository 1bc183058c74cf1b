# RHOTA error amplifier layout

# Coordinates are in nm and every one is a multiple of 5 nm, Magic's internal unit.
# The NMOS arrays sit on the VSS bus at the bottom, the PMOS arrays hang from the VIN bus at the top,
# and a channel of metal2 tracks between the rows carries every net that joins the two.
# Metal3 drops from the NMOS row sit on a 1.6 um grid and those from the PMOS row halfway between, so the two never meet.

proc amp_box {x0 y0 x1 y1} {
    box values [expr {$x0 / 5}] [expr {$y0 / 5}] [expr {$x1 / 5}] [expr {$y1 / 5}]
}

proc amp_paint {layer x0 y0 x1 y1} {
    amp_box $x0 $y0 $x1 $y1
    paint $layer
}

proc amp_port {name index layer x0 y0 x1 y1} {
    amp_box $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# Draw one finger array from the kit's generator with its lower left ring corner at x, y
proc amp_array {name kind width length fingers x y} {
    global amp
    set params [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    dict set params w $width
    dict set params l $length
    dict set params nf $fingers
    dict set params viagb 100
    dict set params viagt 100
    if {$kind eq "nfet"} {
        dict set params botc 0
    } else {
        dict set params topc 0
    }
    amp_box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 amp_$name {*}$params

    set w [expr {round($width * 1000)}]
    set l [expr {round($length * 1000)}]
    set amp($name,kind) $kind
    set amp($name,x) $x
    set amp($name,y) $y
    set amp($name,l) $l
    set amp($name,fingers) $fingers
    set amp($name,right) [expr {$x + 850 + $fingers * $l + ($fingers + 1) * 290}]
    if {$kind eq "nfet"} {
        set amp($name,strip_bottom) [expr {$y + 475}]
        set amp($name,gate_bottom) [expr {$y + $w + 635}]
        set amp($name,gate_top) [expr {$y + $w + 1005}]
        set amp($name,top) [expr {$y + $w + 1260}]
    } else {
        set amp($name,strip_bottom) [expr {$y + 835}]
        set amp($name,gate_bottom) [expr {$y + 255}]
        set amp($name,gate_top) [expr {$y + 630}]
        set amp($name,top) [expr {$y + $w + 1310}]
    }
    set amp($name,strip_top) [expr {$amp($name,strip_bottom) + $w}]
}

proc amp_strip {name k} {
    global amp
    return [expr {$amp($name,x) + 570 + $k * ($amp($name,l) + 290)}]
}

proc amp_pad_left {name k} {
    global amp
    return [expr {$amp($name,x) + 735 + $k * ($amp($name,l) + 290)}]
}

proc amp_pad_right {name k} {
    global amp
    return [expr {[amp_pad_left $name $k] + $amp($name,l) - 40}]
}

# Join the gate contacts of fingers first to last in metal1
proc amp_gate_bar {name first last} {
    global amp
    amp_paint metal1 [amp_pad_left $name $first] $amp($name,gate_bottom) [amp_pad_right $name $last] $amp($name,gate_top)
}

# Join a source or drain strip to the gate bar
proc amp_diode {name k} {
    global amp
    set x [amp_strip $name $k]
    if {$amp($name,kind) eq "nfet"} {
        amp_paint metal1 [expr {$x - 115}] $amp($name,strip_top) [expr {$x + 115}] $amp($name,gate_top)
    } else {
        amp_paint metal1 [expr {$x - 115}] $amp($name,gate_bottom) [expr {$x + 115}] $amp($name,strip_bottom)
    }

    # Reach the bar from an end strip, which no gate contact covers
    if {$k == 0} {
        amp_paint metal1 $x $amp($name,gate_bottom) [amp_pad_left $name 0] $amp($name,gate_top)
    } elseif {$k == $amp($name,fingers)} {
        amp_paint metal1 [amp_pad_right $name [expr {$k - 1}]] $amp($name,gate_bottom) $x $amp($name,gate_top)
    }
}

# Join source strips to the guard ring, which is on VSS or VIN
proc amp_to_ring {name strips} {
    global amp
    foreach k $strips {
        set x [amp_strip $name $k]
        if {$amp($name,kind) eq "nfet"} {
            amp_paint metal1 [expr {$x - 115}] [expr {$amp($name,y) + 100}] [expr {$x + 115}] $amp($name,strip_bottom)
        } else {
            amp_paint metal1 [expr {$x - 115}] $amp($name,strip_top) [expr {$x + 115}] [expr {$amp($name,top) - 100}]
        }
    }
}

# Strap strips with a metal2 bar from x0 to x1 at height y
proc amp_bar {name strips y {x0 ""} {x1 ""}} {
    global amp
    if {$x0 eq ""} {
        set x0 [expr {[amp_strip $name 0] - 230}]
    }
    if {$x1 eq ""} {
        set x1 [expr {[amp_strip $name $amp($name,fingers)] + 230}]
    }
    amp_paint metal2 $x0 $y $x1 [expr {$y + 500}]
    foreach k $strips {
        set x [amp_strip $name $k]
        amp_paint via1 [expr {$x - 130}] $y [expr {$x + 130}] [expr {$y + 500}]
    }
}

# Land a metal3 drop on a metal2 bar or track
proc amp_via2 {x y} {
    amp_paint via2 [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$y + 150}]
}

# Run a metal3 drop at x between two metal2 bars or tracks, centred at y0 and y1
proc amp_drop {x y0 y1} {
    if {$y0 > $y1} {
        set swap $y0
        set y0 $y1
        set y1 $swap
    }
    amp_paint metal3 [expr {$x - 200}] [expr {$y0 - 200}] [expr {$x + 200}] [expr {$y1 + 200}]
    amp_via2 $x $y0
    amp_via2 $x $y1
}

# Take a gate bar up to metal2 at x and drop it to a track
proc amp_gate_drop {name x track} {
    global amp
    set y [expr {($amp($name,gate_bottom) + $amp($name,gate_top)) / 2}]
    set y [expr {$y - $y % 5}]
    amp_paint metal2 [expr {$x - 350}] [expr {$y - 250}] [expr {$x + 350}] [expr {$y + 250}]
    amp_paint via1 [expr {$x - 250}] [expr {$y - 130}] [expr {$x + 250}] [expr {$y + 130}]
    amp_drop $x $y [amp_track $track]
}

# Drop a metal2 bar at height y to a track
proc amp_bar_drop {x y track} {
    amp_drop $x [expr {$y + 250}] [amp_track $track]
}

proc amp_track {index} {
    return [expr {13500 + 800 * $index}]
}

proc amp_track_paint {index x0 x1} {
    set y [amp_track $index]
    amp_paint metal2 $x0 [expr {$y - 200}] $x1 [expr {$y + 200}]
}

proc draw_rhota_amp {} {
    global amp
    set here [pwd]
    file mkdir build/layout
    cd build/layout

    file delete -force rhota_amp.mag rhota_amp.gds
    load rhota_amp
    snap internal
    box 0 0 0 0

    set width 92960
    set height 37600
    set n_row 1200
    set p_row 25000

    # Give each net a track in the channel
    array set track {
        FOLDA 0 FOLDB 1 VBT 2 MASTER 3 VBPF 4 VBPC 5 IBIAS 6 VBP 7
        VBNC 8 MIRROR 9 GATE 10 VREF 11 FB 12 IBDET 13
    }

    # Place the NMOS row
    amp_array pair nfet 10 1 10 1600 $n_row
    amp_array tail nfet 10 1 4 17240 $n_row
    amp_array master nfet 10 1 6 25140 $n_row
    amp_array bias nfet 4 2 2 35620 $n_row
    amp_array fixed nfet 2 4 1 35620 7660
    amp_array nbias nfet 1.5 1 1 43585 $n_row
    amp_array mirror nfet 10 0.5 16 47615 $n_row
    amp_array sinkb nfet 10 0.5 8 70995 $n_row
    amp_array sinka nfet 10 0.5 8 80055 $n_row

    # Place the PMOS row
    amp_array fold pfet 10 1 31 24630 $p_row
    amp_array foldb pfet 10 0.5 8 67360 $p_row
    amp_array folda pfet 10 0.5 8 76420 $p_row
    amp_array clamp pfet 10 0.5 6 85480 $p_row
    amp_array detector pfet 2 20 1 1600 33000
    amp_array pbias pfet 4 2 3 1600 26490
    amp_array fixedp pfet 2 2 1 10810 28490
    amp_array cascode pfet 1.5 0.5 1 15835 28990

    # Draw the buses and the well of the PMOS row
    amp_paint metal1 0 0 $width [expr {$n_row + 100}]
    amp_paint metal2 0 0 $width 1000
    amp_paint via1 200 200 [expr {$width - 200}] 800
    set p_top $amp(fold,top)
    amp_paint metal1 0 [expr {$p_top - 100}] $width $height
    amp_paint metal2 0 [expr {$height - 1000}] $width $height
    amp_paint via1 200 [expr {$height - 800}] [expr {$width - 200}] [expr {$height - 200}]
    amp_paint nwell 1000 24500 [expr {$width - 1000}] $height

    # Tie the stacked small devices' rings to the ones beside the buses
    amp_paint metal1 [expr {35620 - 115}] [expr {$amp(bias,top) - 100}] [expr {35620 + 115}] [expr {7660 + 100}]
    foreach name {pbias fixedp cascode} {
        set x $amp($name,x)
        amp_paint metal1 [expr {$x - 115}] [expr {$amp($name,top) - 100}] [expr {$x + 115}] [expr {33000 + 100}]
    }

    # Interdigitate the input pair as dummy, A A B B B B A A, dummy, with TAIL on every odd strip and both ends
    # Each dummy has its gate, source and drain on TAIL, so that LVS drops it.
    amp_gate_bar pair 1 2
    amp_gate_bar pair 3 6
    amp_gate_bar pair 7 8
    amp_diode pair 0
    amp_diode pair 10
    amp_bar pair {2 8} 10800
    amp_bar pair {4 6} 9800
    amp_gate_drop pair 4800 $track(VREF)
    amp_gate_drop pair 12800 $track(VREF)
    amp_gate_drop pair 8000 $track(FB)
    amp_bar_drop 3200 10800 $track(FOLDA)
    amp_bar_drop 9600 9800 $track(FOLDB)

    # Draw the tail, XMT1 on finger 0 and XMT0 on fingers 1 to 3, on one bar with the pair's sources
    amp_gate_bar tail 0 3
    amp_diode tail 0
    amp_to_ring tail {1 3}
    amp_bar pair {0 1 3 5 7 9 10} 8800 "" [expr {[amp_strip tail 4] + 230}]
    amp_bar tail {2 4} 8800
    amp_gate_drop tail 19200 $track(VBT)

    # Draw the master mirror, XMQ0, XMM0 on four fingers and XMP0
    amp_gate_bar master 0 5
    amp_diode master 2
    amp_diode master 4
    amp_to_ring master {1 3 5}
    amp_bar master {6} 10800
    amp_bar master {0} 9800
    amp_gate_drop master 28800 $track(MASTER)
    amp_bar_drop 32000 10800 $track(VBPF)
    amp_bar_drop 27200 9800 $track(VBPC)

    # Draw the reference diode XMB0 and its copy XMB1
    amp_gate_bar bias 0 1
    amp_diode bias 0
    amp_to_ring bias {1}
    amp_bar bias {2} 3000
    amp_gate_drop bias 38400 $track(IBIAS)
    amp_bar_drop 40000 3000 $track(VBP)

    # Stack the fixed cascode-bias sink XMQ2 over them
    amp_gate_bar fixed 0 0
    amp_to_ring fixed {1}
    amp_bar fixed {0} 9000
    amp_gate_drop fixed 38400 $track(IBIAS)
    amp_bar_drop 36800 9000 $track(VBPC)

    # Draw the NMOS cascode-bias diode XMN1
    amp_gate_bar nbias 0 0
    amp_diode nbias 0
    amp_to_ring nbias {1}
    amp_gate_drop nbias 44800 $track(VBNC)

    # Interdigitate the wide-swing mirror in pairs A B B A A B B A, SINKA for A and SINKB for B
    amp_gate_bar mirror 0 15
    set ground_strips {}
    set sinka_strips {}
    set sinkb_strips {}
    for {set p 0} {$p < 8} {incr p} {
        lappend ground_strips [expr {2 * $p}]
        if {[lindex {A B B A} [expr {$p % 4}]] eq "A"} {
            lappend sinka_strips [expr {2 * $p + 1}]
        } else {
            lappend sinkb_strips [expr {2 * $p + 1}]
        }
    }
    lappend ground_strips 16
    amp_to_ring mirror $ground_strips
    amp_bar mirror $sinka_strips 10800 "" [expr {[amp_strip sinka 8] + 230}]
    amp_bar mirror $sinkb_strips 9800 "" [expr {[amp_strip sinkb 8] + 230}]
    amp_gate_drop mirror 56000 $track(MIRROR)

    # Draw the NMOS cascodes on the mirror's bars
    amp_gate_bar sinkb 0 7
    amp_bar sinkb {0 2 4 6 8} 9800
    amp_bar sinkb {1 3 5 7} 8800
    amp_gate_drop sinkb 72000 $track(VBNC)
    amp_bar_drop 73600 8800 $track(MIRROR)
    amp_gate_bar sinka 0 7
    amp_bar sinka {0 2 4 6 8} 10800
    amp_bar sinka {1 3 5 7} 7800
    amp_gate_drop sinka 81600 $track(VBNC)
    amp_bar_drop 84800 7800 $track(GATE)

    # Draw the folding array, XMT2, XMP1, folding pairs A B B A A B B A A B B A and XMN0
    amp_gate_bar fold 0 30
    amp_diode fold 4
    set vin_strips {}
    for {set k 1} {$k <= 31} {incr k 2} {
        lappend vin_strips $k
    }
    amp_to_ring fold $vin_strips
    set folda_strips {}
    set foldb_strips {}
    set pattern {A B B A A B B A A B B A}
    for {set q 0} {$q < 12} {incr q} {
        if {[lindex $pattern $q] eq "A"} {
            lappend folda_strips [expr {6 + 2 * $q}]
        } else {
            lappend foldb_strips [expr {6 + 2 * $q}]
        }
    }
    amp_bar fold $folda_strips 26300 "" [expr {[amp_strip folda 8] + 230}]
    amp_bar fold $foldb_strips 27300 "" [expr {[amp_strip foldb 8] + 230}]
    amp_bar fold {0 2} 28300
    amp_bar fold {30} 29300
    amp_gate_drop fold 26400 $track(VBPF)
    amp_bar_drop 28000 28300 $track(VBT)
    amp_bar_drop 36000 26300 $track(FOLDA)
    amp_bar_drop 37600 27300 $track(FOLDB)
    amp_bar_drop 64800 29300 $track(VBNC)

    # Draw the PMOS cascodes on the folding array's bars
    amp_gate_bar foldb 0 7
    amp_bar foldb {0 2 4 6 8} 27300
    amp_bar foldb {1 3 5 7} 28300
    amp_gate_drop foldb 69600 $track(VBPC)
    amp_bar_drop 72800 28300 $track(MIRROR)
    amp_gate_bar folda 0 7
    amp_bar folda {0 2 4 6 8} 26300
    amp_bar folda {1 3 5 7} 28300
    amp_gate_drop folda 79200 $track(VBPC)
    amp_bar_drop 80800 28300 $track(GATE)

    # Draw the replica clamp XML0 and take ISENSE out of the right edge
    amp_gate_bar clamp 0 5
    amp_bar clamp {1 3 5} 28300
    amp_bar clamp {0 2 4 6} 29300 "" $width
    amp_gate_drop clamp 87200 $track(VBP)
    amp_bar_drop 88800 28300 $track(MASTER)

    # Draw the detector bias source XMD0
    amp_gate_bar detector 0 0
    amp_to_ring detector {1}
    amp_bar detector {0} 34300
    amp_gate_drop detector 20000 $track(VBP)
    amp_bar_drop 21600 34300 $track(IBDET)

    # Draw the PMOS bias diode XMB2 and the fixed source XMN2
    amp_gate_bar pbias 0 2
    amp_diode pbias 0
    amp_to_ring pbias {1 3}
    amp_bar pbias {2} 28300
    amp_gate_drop pbias 4000 $track(VBP)
    amp_bar_drop 7200 28300 $track(VBNC)

    # Draw the fixed share XMF0
    amp_gate_bar fixedp 0 0
    amp_to_ring fixedp {1}
    amp_bar fixedp {0} 30000
    amp_gate_drop fixedp 12000 $track(VBP)
    amp_bar_drop 13600 30000 $track(MASTER)

    # Draw the PMOS cascode-bias diode XMQ1
    amp_gate_bar cascode 0 0
    amp_diode cascode 0
    amp_to_ring cascode {1}
    amp_gate_drop cascode 16800 $track(VBPC)

    # Draw the tracks, with the ports' tracks out to their edge
    amp_track_paint $track(FOLDA) 2900 36300
    amp_track_paint $track(FOLDB) 9300 37900
    amp_track_paint $track(VBT) 18900 28300
    amp_track_paint $track(MASTER) 13300 89100
    amp_track_paint $track(VBPF) 26100 32300
    amp_track_paint $track(VBPC) 16500 79500
    amp_track_paint $track(IBIAS) 0 38700
    amp_track_paint $track(VBP) 3700 87500
    amp_track_paint $track(VBNC) 6900 81900
    amp_track_paint $track(MIRROR) 55700 73900
    amp_track_paint $track(GATE) 80500 $width
    amp_track_paint $track(VREF) 0 13100
    amp_track_paint $track(FB) 0 8300
    amp_track_paint $track(IBDET) 21300 $width

    # Label the ports in the schematic's order
    amp_port VIN 1 metal2 0 [expr {$height - 1000}] $width $height
    amp_port VSS 2 metal2 0 0 $width 1000
    foreach {name index} {VREF 3 FB 4 IBIAS 5} {
        set y [amp_track $track($name)]
        amp_port $name $index metal2 0 [expr {$y - 200}] 400 [expr {$y + 200}]
    }
    amp_port ISENSE 6 metal2 [expr {$width - 400}] 29300 $width 29800
    foreach {name index} {GATE 7 IBDET 8} {
        set y [amp_track $track($name)]
        amp_port $name $index metal2 [expr {$width - 400}] [expr {$y - 200}] $width [expr {$y + 200}]
    }

    select top cell
    writeall force
    gds write rhota_amp.gds
    cd $here
}
