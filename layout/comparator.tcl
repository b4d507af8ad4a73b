# Comparator layout

drc off
snap internal
puts "comparator: drawing"

# Rows and tracks
# PMOS diffusions share one bottom edge and NMOS diffusions one top edge, so every gate
# contact of a row sits on one line facing the gate channel between the rows.
set ring_width 0.4
set pitch 0.5
set track_n [dict create N1 1.0]
set n_diff_top 2.75
set track_g [dict create]
for {set k 0} {$k <= 7} {incr k} {
    dict set track_g G$k [expr {3.55 + (7 - $k) * $pitch}]
}
set p_diff_bottom 7.8
set track_p [dict create P1 10.7 P2 11.2 P3 11.7 P4 12.2 P5 12.7 P6 13.2]
set vdd_rail {13.6 14.0}
set nwell_top 14.4
set height 15.4

# Regeneration tracks
# The regeneration nodes take their own tracks just outside the cross-coupled pairs,
# which are shorter than their neighbours in both rows.
set track_r [dict create R1 9.2 R2 9.7 R3 2.0 R4 1.5]
set tracks [dict merge $track_n $track_g $track_p $track_r]

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Slots
# Each slot holds a group of PMOS above a group of NMOS, both centred on the slot.
# A device is {name type finger_width length fingers shared strips gates}: shared 1
# lets fingers share diffusion, strips names the net on every source/drain column
# from left to right ("-" for an inner node), and gates names every finger.
# The slots either side of the cross-coupled pairs mirror each other with a and b
# swapped, and so do the interdigitated pairs themselves. The tail and the clock
# inverter, which carry clk_b, stand at the right end, away from both regeneration
# nodes. Beside the regen_b slot they coupled 0.06 fF more onto regen_b than onto
# regen_a, which gave 1.06 mV of offset at tt.
set slots {
    {{{buffer_np pmos 2 0.13 1 1 {outn vdd} {latch_p}}}
     {{buffer_nn nmos 1 0.13 1 1 {outn vss} {latch_p}}}}
    {{{latch_pp pmos 2 0.13 2 1 {latch_p - vdd} {latch_n sense_a}}}
     {{latch_pn nmos 1 0.13 2 1 {vss latch_p vss} {latch_n sense_a}}}}
    {{{drive_ap pmos 2 0.13 1 1 {sense_a vdd} {sense_a_b}}}
     {{drive_an nmos 1 0.13 1 1 {sense_a vss} {sense_a_b}}}}
    {{{input pmos 2 0.3 10 1
       {tail tail drain_a tail drain_b tail drain_b tail drain_a tail tail}
       {vdd inp inp inn inn inn inn inp inp vdd}}}
     {{reset_drain nmos 0.3 0.13 2 0 {drain_a vss vss drain_b} {clk_b clk_b}}}}
    {{{sense_ap pmos 0.5 0.13 1 1 {sense_a_b vdd} {regen_a}}}
     {{sense_an nmos 0.5 0.13 1 1 {sense_a_b vss} {regen_a}}
      {reset_regen_a nmos 0.3 0.13 1 1 {vss regen_a} {clk_b}}}}
    {{{cross_p pmos 1 0.13 4 0
       {regen_a drain_a regen_b drain_b drain_a regen_a drain_b regen_b}
       {regen_b regen_a regen_b regen_a}}}
     {{cross_n nmos 0.5 0.2 4 0
       {regen_a vss regen_b vss vss regen_a vss regen_b}
       {regen_b regen_a regen_b regen_a}}}}
    {{{sense_bp pmos 0.5 0.13 1 1 {vdd sense_b_b} {regen_b}}}
     {{reset_regen_b nmos 0.3 0.13 1 1 {regen_b vss} {clk_b}}
      {sense_bn nmos 0.5 0.13 1 1 {vss sense_b_b} {regen_b}}}}
    {{{drive_bp pmos 2 0.13 1 1 {vdd sense_b} {sense_b_b}}}
     {{drive_bn nmos 1 0.13 1 1 {vss sense_b} {sense_b_b}}}}
    {{{latch_np pmos 2 0.13 2 1 {vdd - latch_n} {sense_b latch_p}}}
     {{latch_nn nmos 1 0.13 2 1 {vss latch_n vss} {sense_b latch_p}}}}
    {{{buffer_pp pmos 2 0.13 1 1 {vdd outp} {latch_n}}}
     {{buffer_pn nmos 1 0.13 1 1 {vss outp} {latch_n}}}}
    {{{tail pmos 2.5 0.13 4 1 {vdd tail vdd tail vdd} {clk_b clk_b clk_b clk_b}}}
     {}}
    {{{clock_p pmos 2 0.13 2 1 {vdd clk_b vdd} {clk clk}}}
     {{clock_n nmos 1 0.13 2 1 {vss clk_b vss} {clk clk}}}}
}

# Track of each net
# Nets on one track never overlap along it. Each matched pair takes two neighbouring
# tracks with vdd or free space beyond them, so both nets see the same coupling.
# The latch nodes run the whole width and take the outermost gate tracks.
set p_track {outn P1 latch_p P1 sense_a P1 sense_a_b P1 regen_a R1 regen_b R2
    sense_b_b P1 clk_b P1 sense_b P1 latch_n P1 outp P1
    drain_a P3 drain_b P4 tail P6}
set g_track {latch_p G0 vdd G1 inp G2 regen_a G2 inn G3 regen_b G3
    sense_a G4 sense_b G4 clk G4 sense_a_b G5 sense_b_b G5 clk_b G6 latch_n G7}
set n_track {outn N1 latch_p N1 sense_a N1 sense_a_b N1 drain_a N1 drain_b N1
    regen_a R3 regen_b R4 sense_b_b N1 clk_b N1 sense_b N1 latch_n N1 outp N1}

# Both nets of a matched pair run on to the farther of their two tracks, so they
# carry equal Metal1.
set floors [dict create P:drain_a P4 P:drain_b P4 P:regen_a R2 P:regen_b R2 \
    N:regen_a R4 N:regen_b R4 G:inp G3 G:inn G3]

# Metal3 jumpers
# Each joins one net's pieces in the listed channels above a column of a device.
# The drain jumpers stand over tail columns of the quad, so both see the same.
set jumpers {
    outn buffer_np strip 0 {P N}
    latch_p latch_pp strip 0 {P G N}
    sense_a drive_ap strip 0 {P G N}
    sense_a_b sense_ap strip 0 {P G N}
    drain_a input strip 3 {P N}
    drain_b input strip 7 {P N}
    regen_a cross_p strip 0 {P G N}
    regen_b cross_p strip 7 {P G N}
    sense_b_b sense_bp strip 1 {P G N}
    clk_b clock_p strip 1 {P G N}
    sense_b drive_bp strip 1 {P G N}
    latch_n latch_np strip 2 {P G N}
    outp buffer_pp strip 1 {P N}
}

# Follow the generator's finger pitch
# A shared contact column adds 0.38 um to the gate length, and separate diffusions
# add their own contacts and 0.21 um of spacing.
proc finger_pitch {length shared} {
    if {$shared} {return [expr {$length + 0.38}]}
    return [expr {$length + 0.89}]
}

proc diffusion_width {length fingers shared} {
    set step [finger_pitch $length $shared]
    if {$shared} {return [expr {$fingers * $step + 0.30}]}
    return [expr {$fingers * $step - 0.21}]
}

proc gate_positions {center length fingers shared} {
    set step [finger_pitch $length $shared]
    set positions {}
    for {set j 0} {$j < $fingers} {incr j} {
        lappend positions [expr {$center + ($j - ($fingers - 1) / 2.0) * $step}]
    }
    return $positions
}

proc strip_positions {center length fingers shared} {
    set step [finger_pitch $length $shared]
    set positions {}
    if {$shared} {
        for {set k 0} {$k <= $fingers} {incr k} {
            lappend positions [expr {$center + ($k - $fingers / 2.0) * $step}]
        }
    } else {
        foreach gate [gate_positions $center $length $fingers $shared] {
            lappend positions [expr {$gate - $length / 2.0 - 0.19}]
            lappend positions [expr {$gate + $length / 2.0 + 0.19}]
        }
    }
    return $positions
}

proc group_width {group} {
    set total 0
    foreach device $group {
        lassign $device name type width length fingers shared
        set total [expr {$total + [diffusion_width $length $fingers $shared] + 0.7}]
    }
    return [expr {max(0, $total - 0.7)}]
}

# Place the kit's generators
set generated [dict create]
proc place {name type width length fingers shared x y top_contact} {
    global generated
    set key [list $type $width $length $fingers $shared $top_contact]
    if {![dict exists $generated $key]} {
        set cell [magic::gencell_makecell sg13g2::sg13_lv_$type \
            w $width l $length nf $fingers doverlap $shared \
            topc $top_contact botc [expr {1 - $top_contact}] \
            guard 0 gate_ring 0 full_metal 1 viasrc 0 viadrn 0 viagate 0 doports 0]
        dict set generated $key $cell
    }
    load comparator
    box values 0 0 0 0
    getcell [dict get $generated $key] child 0 0 parent [snap $x]um [snap $y]um
    identify x$name
}

load comparator
set drops {}
set columns [dict create]
set slot_centers {}

# Lay out the slots
set x 1.3
foreach slot $slots {
    lassign $slot p_group n_group
    set span [expr {max([group_width $p_group], [group_width $n_group])}]
    set center [expr {$x + $span / 2.0}]
    lappend slot_centers $center
    set x [expr {$x + $span + 0.7}]

    foreach group [list $p_group $n_group] {
        set device_x [expr {$center - [group_width $group] / 2.0}]
        foreach device $group {
            lassign $device name type width length fingers shared strips gates
            set half [expr {[diffusion_width $length $fingers $shared] / 2.0}]
            set device_x [expr {$device_x + $half}]
            if {$type eq "pmos"} {
                set y [expr {$p_diff_bottom + $width / 2.0 - 0.095}]
                place $name $type $width $length $fingers $shared $device_x $y 0
                set strip_end [expr {$p_diff_bottom + $width - 0.07}]
                set pad_edge [expr {$p_diff_bottom - 0.14}]
                set side P
            } else {
                set y [expr {$n_diff_top - $width / 2.0 + 0.095}]
                place $name $type $width $length $fingers $shared $device_x $y 1
                set strip_end [expr {$n_diff_top - $width + 0.07}]
                set pad_edge [expr {$n_diff_top + 0.14}]
                set side N
            }
            set strip_x [strip_positions $device_x $length $fingers $shared]
            set gate_x [gate_positions $device_x $length $fingers $shared]
            dict set columns $name [dict create strip $strip_x gate $gate_x]
            foreach net $strips position $strip_x {
                if {$net ne "-"} {lappend drops [list $side strip $net $position $strip_end]}
            }
            foreach net $gates position $gate_x {
                lappend drops [list $side gate $net $position $pad_edge]
            }
            set device_x [expr {$device_x + $half + 0.7}]
        }
    }
}
set width [expr {$x - 0.7 + 1.3}]
set axis [lindex $slot_centers 5]
puts "comparator: [dict size $columns] devices placed, cell $width um wide"

# Collect the straps
set straps [dict create]
proc extend_strap {track net x} {
    global straps
    set key [list $track $net]
    if {[dict exists $straps $key]} {
        lassign [dict get $straps $key] low high
        dict set straps $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set straps $key [list $x $x]
    }
}

proc via1_at {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Draw the drops
# Supply drops run on to the rails in Metal1.
set vdd_floor [lindex $vdd_rail 0]
foreach drop $drops {
    lassign $drop side kind net x start
    set x1 [expr {$x - 0.13}]
    set x2 [expr {$x + 0.13}]
    if {$kind eq "strip" && $net eq "vdd"} {
        rect metal1 $x1 $start $x2 [expr {$vdd_floor + 0.1}]
        continue
    }
    if {$kind eq "strip" && $net eq "vss"} {
        rect metal1 $x1 [expr {$ring_width - 0.1}] $x2 $start
        continue
    }
    if {$kind eq "gate"} {
        set track [dict get $g_track $net]
    } elseif {$side eq "P"} {
        set track [dict get $p_track $net]
    } else {
        set track [dict get $n_track $net]
    }
    set y [dict get $tracks $track]
    set low $y
    set high $y
    set floor "[expr {$kind eq "gate" ? "G" : $side}]:$net"
    if {[dict exists $floors $floor]} {
        set end [dict get $tracks [dict get $floors $floor]]
        set low [expr {min($y, $end)}]
        set high [expr {max($y, $end)}]
    }
    if {$side eq "P" && $kind eq "strip"} {
        rect metal1 $x1 $start $x2 [expr {$high + 0.15}]
    } elseif {$side eq "P"} {
        rect metal1 $x1 [expr {$low - 0.15}] $x2 $start
    } elseif {$kind eq "strip"} {
        rect metal1 $x1 [expr {$low - 0.15}] $x2 $start
    } else {
        rect metal1 $x1 $start $x2 [expr {$high + 0.15}]
    }
    via1_at $x $y
    extend_strap $track $net $x
}

# Draw the jumpers
set jumper_x [dict create]
foreach {net device kind index channels} $jumpers {
    set x [lindex [dict get $columns $device $kind] $index]
    dict set jumper_x $net $x
    set levels {}
    foreach channel $channels {
        set table [dict get [dict create P $p_track G $g_track N $n_track] $channel]
        set track [dict get $table $net]
        extend_strap $track $net $x
        lappend levels [dict get $tracks $track]
        via2_at $x [dict get $tracks $track]
        if {[dict exists $floors $channel:$net]} {
            lappend levels [dict get $tracks [dict get $floors $channel:$net]]
        }
    }
    set low [expr {[tcl::mathfunc::min {*}$levels] - 0.15}]
    set high [expr {[tcl::mathfunc::max {*}$levels] + 0.15}]
    rect metal3 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
}

# Tie the dummy gates to vdd
# The dummy fingers of the input quad take their gates from the vdd rail through a
# jumper above the left dummy, which also feeds the gate channel shields.
set dummy_x [lindex [dict get $columns input gate] 0]
set rail_y [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
set shield_y [dict get $track_g G4]
extend_strap G1 vdd $dummy_x
via2_at $dummy_x [dict get $track_g G1]
via2_at $dummy_x $shield_y
via2_at $dummy_x $rail_y
rect via1 [expr {$dummy_x - 0.1}] [expr {$rail_y - 0.1}] [expr {$dummy_x + 0.1}] [expr {$rail_y + 0.1}]
rect metal2 [expr {$dummy_x - 0.3}] [expr {$rail_y - 0.13}] [expr {$dummy_x + 0.3}] [expr {$rail_y + 0.13}]
rect metal3 [expr {$dummy_x - 0.13}] [expr {$shield_y - 0.15}] \
    [expr {$dummy_x + 0.13}] [expr {$rail_y + 0.15}]

# Match the pair straps
# Both straps of a pair cover the union of their spans. The regeneration straps
# mirror each other about the cross-coupled pairs.
foreach {track_a net_a track_b net_b mirror} {
    G2 inp G3 inn 0
    P3 drain_a P4 drain_b 0
    R1 regen_a R2 regen_b 1
    G2 regen_a G3 regen_b 1
    R3 regen_a R4 regen_b 1
} {
    lassign [dict get $straps [list $track_a $net_a]] low_a high_a
    lassign [dict get $straps [list $track_b $net_b]] low_b high_b
    if {$mirror} {
        set low [expr {min($low_a, 2 * $axis - $high_b)}]
        set high [expr {max($high_a, 2 * $axis - $low_b)}]
        dict set straps [list $track_a $net_a] [list $low $high]
        dict set straps [list $track_b $net_b] [list [expr {2 * $axis - $high}] [expr {2 * $axis - $low}]]
    } else {
        set span [list [expr {min($low_a, $low_b)}] [expr {max($high_a, $high_b)}]]
        dict set straps [list $track_a $net_a] $span
        dict set straps [list $track_b $net_b] $span
    }
}
lassign [dict get $straps {G2 inp}] input_low input_high

# Shield the pairs with vdd
# Two vdd straps flank the drain pair, and two more flank both the input and the
# regeneration pairs in the gate channel.
set drain_span [dict get $straps {P3 drain_a}]
dict set straps {P2 vdd} $drain_span
dict set straps {P5 vdd} $drain_span
set shield_x [lindex [dict get $columns sense_ap strip] 1]
via1_at $shield_x [dict get $track_p P2]
via1_at $shield_x [dict get $track_p P5]
set gate_span [list [lindex [dict get $straps {G1 vdd}] 0] [lindex [dict get $straps {G3 regen_b}] 1]]
dict set straps {G1 vdd} $gate_span
dict set straps {G4 vdd} $gate_span

# Extend clk_b over both drain jumpers
set quad_center [lindex [dict get $columns input strip] 5]
extend_strap G6 clk_b [expr {2 * $quad_center - [dict get $jumper_x drain_b]}]

# Draw the Metal2 straps
# A lone column on the outer NMOS track gets an upright pad, since the next track is
# free there. Other short straps are stretched to the Metal2 minimum area.
dict for {key span} $straps {
    lassign $key track net
    lassign $span low high
    set y [dict get $tracks $track]
    if {$high - $low < 0.3 && $track eq "N1"} {
        rect metal2 [expr {$low - 0.13}] [expr {$y - 0.3}] [expr {$high + 0.13}] [expr {$y + 0.3}]
        continue
    }
    set short [expr {0.6 - ($high - $low + 0.3)}]
    if {$short > 0} {
        set low [expr {$low - $short / 2.0}]
        set high [expr {$high + $short / 2.0}]
    }
    rect metal2 [expr {$low - 0.15}] [expr {$y - 0.13}] [expr {$high + 0.15}] [expr {$y + 0.13}]
}
puts "comparator: [llength $drops] drops, [dict size $straps] straps, [llength [dict keys $jumper_x]] jumper nets"

# Draw the well and its tap
lassign $vdd_rail rail_low rail_high
rect nwell 0.95 [expr {$p_diff_bottom - 0.31}] [expr {$width - 0.95}] $nwell_top
rect metal1 0.9 $rail_low [expr {$width - 0.9}] $rail_high
rect nsd 1.3 [expr {$rail_low + 0.05}] [expr {$width - 1.3}] [expr {$rail_high - 0.05}]
rect nsc 1.37 [expr {$rail_low + 0.12}] [expr {$width - 1.37}] [expr {$rail_high - 0.12}]

# Draw the substrate-tie ring
set inner [expr {$ring_width - 0.05}]
foreach {x1 y1 x2 y2} [list \
    0 0 $width $ring_width \
    0 [expr {$height - $ring_width}] $width $height \
    0 0 $ring_width $height \
    [expr {$width - $ring_width}] 0 $width $height] {
    rect metal1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list \
    0.05 0.05 [expr {$width - 0.05}] $inner \
    0.05 [expr {$height - $inner}] [expr {$width - 0.05}] [expr {$height - 0.05}] \
    0.05 0.05 $inner [expr {$height - 0.05}] \
    [expr {$width - $inner}] 0.05 [expr {$width - 0.05}] [expr {$height - 0.05}]] {
    rect psd $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list \
    0.12 0.12 [expr {$width - 0.12}] 0.28 \
    0.12 [expr {$height - 0.28}] [expr {$width - 0.12}] [expr {$height - 0.12}] \
    0.12 0.12 0.28 [expr {$height - 0.12}] \
    [expr {$width - 0.28}] 0.12 [expr {$width - 0.12}] [expr {$height - 0.12}]] {
    rect psc $x1 $y1 $x2 $y2
}

# Label the ports
proc port_label {name layer x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
}
port_label inp metal2 [expr {$input_low - 0.12}] [dict get $track_g G2]
port_label inn metal2 [expr {$input_low - 0.12}] [dict get $track_g G3]
port_label clk metal2 [expr {[lindex [dict get $straps {G4 clk}] 0] - 0.12}] [dict get $track_g G4]
foreach net {outp outn} {
    port_label $net metal3 [dict get $jumper_x $net] [dict get $track_g G5]
}
port_label vdd metal1 1.1 $rail_y
port_label vss metal1 [expr {$width / 2.0}] 0.36

# Write the GDS
file mkdir build/layout
select top cell
puts "comparator: [box values] um"
gds write build/layout/comparator.gds
puts "comparator: wrote build/layout/comparator.gds"
quit -noprompt
