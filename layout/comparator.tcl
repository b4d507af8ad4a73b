# Comparator layout

drc off
snap internal
puts "comparator: drawing"

# Device sizes
# Each netlist device is {total width, length, fingers} in um, as in
# netlist/comparator.sp. The drawing takes every finger from here.
set sizes {
    clock_n        {1   0.13 1}
    clock_p        {2   0.13 2}
    tail           {2   0.25 1}
    tail_reset     {0.5 0.13 1}
    input_a        {20.04 0.2 12}
    input_b        {20.04 0.2 12}
    dummy_left     {1.67 0.2  1}
    dummy_right    {1.67 0.2  1}
    reset_drain_a  {0.3 0.13 1}
    reset_drain_b  {0.3 0.13 1}
    cap_a          {2   0.5  1}
    cap_b          {2   0.5  1}
    stage_a        {6   0.13 3}
    stage_b        {6   0.13 3}
    cross_na       {1.5 0.75 2}
    cross_nb       {1.5 0.75 2}
    cross_pa       {1   0.2  2}
    cross_pb       {1   0.2  2}
    latch_tail     {1   1    1}
    reset_foot     {0.3 0.13 1}
    sense_an       {0.5 0.13 1}
    sense_ap       {1   0.13 1}
    sense_bn       {0.5 0.13 1}
    sense_bp       {1   0.13 1}
    latch_pn1      {1   0.13 1}
    latch_pn2      {1   0.13 1}
    latch_pp1      {2   0.13 1}
    latch_pp2      {2   0.13 1}
    latch_nn1      {1   0.13 1}
    latch_nn2      {1   0.13 1}
    latch_np1      {2   0.13 1}
    latch_np2      {2   0.13 1}
    buffer_pn      {1   0.13 1}
    buffer_pp      {2   0.13 1}
    buffer_nn      {1   0.13 1}
    buffer_np      {2   0.13 1}
}

# Slots
# Each slot holds a group of PMOS above a group of NMOS, both centred on the slot.
# A cell is {name type shared strips gates devices}: shared 1 lets fingers share
# diffusion, strips names the net on every source/drain column from left to right
# ("-" for an inner node), gates names every finger's gate and devices the netlist
# device of every finger. The right half mirrors the left with a and b swapped,
# about the axis of the interdigitated pairs. The clock inverter with the latch
# tail switches and the input tail switches stand at the two ends, each in a wider
# gap behind a grounded column, with a supply column towards the buffers.
set slots {
    {{{clock_p pmos 1 {vdd clk_b vdd} {clk clk} {clock_p clock_p}}
      {reset_foot pmos 1 {foot vdd} {clk} {reset_foot}}}
     {{clock_n nmos 1 {clk_b vss} {clk} {clock_n}}
      {latch_tail nmos 1 {foot vss} {clk} {latch_tail}}}}
    {{{buffer_np pmos 1 {vdd outn} {latch_p} {buffer_np}}}
     {{buffer_nn nmos 1 {vss outn} {latch_p} {buffer_nn}}}}
    {{{latch_pp pmos 1 {latch_p - vdd} {latch_n sense_a} {latch_pp2 latch_pp1}}}
     {{latch_pn nmos 1 {vss latch_p vss} {latch_n sense_a} {latch_pn2 latch_pn1}}}}
    {{{sense_ap pmos 1 {sense_a vdd} {regen_a} {sense_ap}}}
     {{sense_an nmos 1 {sense_a vss} {regen_a} {sense_an}}}}
    {{{stage_a pmos 1 {vdd regen_a vdd regen_a} {drain_a drain_a drain_a}
       {stage_a stage_a stage_a}}}
     {{cap_a nmos 1 {vss vss} {drain_a} {cap_a}}
      {reset_drain_a nmos 1 {drain_a vss} {clk_b} {reset_drain_a}}}}
    {{{cross_p pmos 0
       {regen_a vdd regen_b vdd vdd regen_a vdd regen_b}
       {regen_b regen_a regen_b regen_a}
       {cross_pa cross_pb cross_pa cross_pb}}}
     {{cross_n nmos 0
       {regen_a foot regen_b foot foot regen_a foot regen_b}
       {regen_b regen_a regen_b regen_a}
       {cross_na cross_nb cross_na cross_nb}}}}
    {{{stage_b pmos 1 {regen_b vdd regen_b vdd} {drain_b drain_b drain_b}
       {stage_b stage_b stage_b}}}
     {{reset_drain_b nmos 1 {vss drain_b} {clk_b} {reset_drain_b}}
      {cap_b nmos 1 {vss vss} {drain_b} {cap_b}}}}
    {{{sense_bp pmos 1 {vdd sense_b} {regen_b} {sense_bp}}}
     {{sense_bn nmos 1 {vss sense_b} {regen_b} {sense_bn}}}}
    {{{latch_np pmos 1 {vdd - latch_n} {sense_b latch_p} {latch_np1 latch_np2}}}
     {{latch_nn nmos 1 {vss latch_n vss} {sense_b latch_p} {latch_nn1 latch_nn2}}}}
    {{{buffer_pp pmos 1 {outp vdd} {latch_n} {buffer_pp}}}
     {{buffer_pn nmos 1 {outp vss} {latch_n} {buffer_pn}}}}
    {{{tail pmos 1 {vdd tail} {clk_b} {tail}}}
     {{tail_reset nmos 1 {vss tail} {clk_b} {tail_reset}}}}
}
set axis_slot 5

# Input row
# The input pair has a row of its own above the slots, centred on the same axis,
# with its gates towards the top edge. Its 24 fingers form ABBA in finger pairs three
# times over, so every pair of drain_a fingers has a drain_b pair at its mirror
# image, and a dummy finger stands at each end on the outer tail strip.
set row_strips {vdd tail}
set row_gates {vdd}
set row_devices {dummy_left}
foreach side {a b b a a b b a a b b a} {
    set input [dict get {a inp b inn} $side]
    lappend row_strips drain_$side tail
    lappend row_gates $input $input
    lappend row_devices input_$side input_$side
}
lappend row_strips vdd
lappend row_gates vdd
lappend row_devices dummy_right
set input_row [list input pmos 1 $row_strips $row_gates $row_devices]

# Track of each net
# Nets on one track never overlap along it. The P channel above the slots holds the
# slot strips on P1 and R1 to R2, a vdd track V1, then the input row's strips: the
# drain pair between the vdd shields V1 and V2, and the tail on top. Each matched
# pair takes two neighbouring tracks or mirrored halves of one track. clk stays on
# G0 within its end slot, and clk_b runs the whole width on G7 below the grounded
# track S1.
set p_track {clk_b P1 foot P1 outn P1 latch_p P1 sense_a P1 regen_a R1 regen_b R2
    sense_b P1 latch_n P1 outp P1 tail T1 vdd V1}
set q_track {tail T1 drain_a D1 drain_b D2 vdd V2}
set g_track {clk G0 sense_a G1 sense_b G1 latch_p G2 regen_a G3 regen_b G4 latch_n G5
    drain_a G6 drain_b G6 clk_b G7}
set n_track {clk_b N1 outn N1 latch_p N1 sense_a N1 drain_a N1 foot F1 regen_a F2
    regen_b F3 drain_b N1 sense_b N1 latch_n N1 outp N1 tail N1}
set i_track {inp I1 inn I2}

# Both nets of a matched pair run on to the farther of their two tracks, so they
# carry equal Metal1 and cross the same straps.
set floors [dict create P:regen_a R2 P:regen_b R2 Q:drain_b D1 \
    G:regen_a G4 G:regen_b G3 N:foot F4 N:regen_a F3 I:inp I2]

# The foot takes a strap on both sides of the regeneration pair, so that regen_a and
# regen_b each have the foot on one side and each other on the other.
set tied_floors {N:foot}

# Metal3 jumpers
# Each joins one net's pieces in the listed channels above a column of a device.
set jumpers {
    clk_b clock_p strip 1 {P G N}
    foot reset_foot strip 0 {P N}
    outn buffer_np strip 1 {P N}
    latch_p latch_pp strip 0 {P G N}
    sense_a sense_ap strip 0 {P G N}
    drain_a stage_a gate 0 {P G N}
    regen_a cross_p strip 0 {P G N}
    regen_b cross_p strip 7 {P G N}
    drain_b stage_b gate 2 {P G N}
    sense_b sense_bp strip 1 {P G N}
    latch_n latch_np strip 2 {P G N}
    outp buffer_pp strip 0 {P N}
    tail tail strip 1 {P N}
}

# Matched straps
# Both straps of a pair cover the mirror images of each other's spans, and a net
# listed with itself becomes symmetric about the axis.
set pairs {
    I1 inp I2 inn 0
    D1 drain_a D2 drain_b 1
    R1 regen_a R2 regen_b 1
    G3 regen_a G4 regen_b 1
    G2 latch_p G5 latch_n 1
    G1 sense_a G1 sense_b 1
    G6 drain_a G6 drain_b 1
    F2 regen_a F3 regen_b 1
    F1 foot F1 foot 1
    F4 foot F4 foot 1
    G7 clk_b G7 clk_b 1
}

# Rows and tracks
# Tracks are 0.5 um apart. Each channel starts 0.4 um beyond the widest diffusion
# that faces it, and the regeneration tracks R1 and R2 run between the slot row
# and P1 over the devices next to the axis.
set ring_width 0.4
set pitch 0.5
proc finger_width {device} {
    global sizes
    lassign [dict get $sizes $device] width length fingers
    return [expr {double($width) / $fingers}]
}
proc device_length {device} {
    global sizes
    return [lindex [dict get $sizes $device] 1]
}
proc cell_width {cell} {
    return [finger_width [lindex [lindex $cell 5] 0]]
}
proc widest {groups} {
    set widest 0
    foreach group $groups {
        foreach cell $group {
            set widest [expr {max($widest, [cell_width $cell])}]
        }
    }
    return $widest
}
set p_groups {}
set n_groups {}
foreach slot $slots {
    lappend p_groups [lindex $slot 0]
    lappend n_groups [lindex $slot 1]
}
set centre_p [lrange $p_groups [expr {$axis_slot - 1}] [expr {$axis_slot + 1}]]

set tracks [dict create]
set y 0.95
foreach name {N1 F4 F3 F2 F1} {
    dict set tracks $name $y
    set y [expr {$y + $pitch}]
}
set n_diff_top [expr {$y - $pitch + 0.4 + [widest $n_groups]}]
set y [expr {$n_diff_top + 0.8}]
foreach name {G7 S1 G6 G5 G4 G3 G2 G1 G0} {
    dict set tracks $name $y
    set y [expr {$y + $pitch}]
}
set p_diff_bottom [expr {$y - $pitch + 0.75}]
set p_diff_top [expr {$p_diff_bottom + [widest $p_groups]}]
dict set tracks R1 [expr {$p_diff_bottom + [widest $centre_p] + 0.6}]
dict set tracks R2 [expr {[dict get $tracks R1] + $pitch}]
set y [expr {max($p_diff_top + 0.45, [dict get $tracks R2] + $pitch)}]
foreach name {P1 V1 D1 D2 V2 T1} {
    dict set tracks $name $y
    set y [expr {$y + $pitch}]
}
set q_diff_bottom [expr {$y - $pitch + 0.45}]
set q_diff_top [expr {$q_diff_bottom + [cell_width $input_row]}]
set y [expr {$q_diff_top + 0.75}]
foreach name {I1 I2} {
    dict set tracks $name $y
    set y [expr {$y + $pitch}]
}
set vdd_rail [list [expr {$y - $pitch + 0.4}] [expr {$y - $pitch + 0.8}]]
set nwell_top [expr {[lindex $vdd_rail 1] + 0.4}]
set height [expr {$nwell_top + 1.0}]

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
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

# Check a cell against the size table
# Every finger of one cell must have the same width and length, and each device must
# get as many fingers as the netlist gives it.
set drawn_fingers [dict create]
proc cell_geometry {cell} {
    global sizes
    lassign $cell name type shared strips gates devices
    set width [finger_width [lindex $devices 0]]
    set length [device_length [lindex $devices 0]]
    foreach device $devices {
        if {abs([finger_width $device] - $width) > 1e-6 || abs([device_length $device] - $length) > 1e-6} {
            error "comparator: $device does not match the other fingers of $name"
        }
    }
    set fingers [llength $gates]
    if {[llength $devices] != $fingers} {error "comparator: $name lists [llength $devices] devices for $fingers gates"}
    set columns [expr {$shared ? $fingers + 1 : 2 * $fingers}]
    if {[llength $strips] != $columns} {error "comparator: $name needs $columns strips"}
    return [list $width $length $fingers]
}

proc group_width {group} {
    set total 0
    foreach cell $group {
        lassign [cell_geometry $cell] width length fingers
        set shared [lindex $cell 2]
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

# Place one cell and record its columns
# Side P has its gates below the diffusion, sides N and Q above it.
proc place_cell {cell side center} {
    global p_diff_bottom n_diff_top q_diff_top drops columns drawn_fingers
    lassign $cell name type shared strips gates devices
    lassign [cell_geometry $cell] width length fingers
    foreach device $devices {dict incr drawn_fingers $device}
    if {$side eq "P"} {
        set y [expr {$p_diff_bottom + $width / 2.0 - 0.095}]
        place $name $type $width $length $fingers $shared $center $y 0
        set strip_end [expr {$p_diff_bottom + $width - 0.07}]
        set pad_edge [expr {$p_diff_bottom - 0.14}]
    } else {
        set top [expr {$side eq "N" ? $n_diff_top : $q_diff_top}]
        set y [expr {$top - $width / 2.0 + 0.095}]
        place $name $type $width $length $fingers $shared $center $y 1
        set strip_end [expr {$top - $width + 0.07}]
        set pad_edge [expr {$top + 0.14}]
    }
    set strip_x [strip_positions $center $length $fingers $shared]
    set gate_x [gate_positions $center $length $fingers $shared]
    dict set columns $name [dict create strip $strip_x gate $gate_x]
    foreach net $strips position $strip_x {
        if {$net ne "-"} {lappend drops [list $side strip $net $position $strip_end]}
    }
    foreach net $gates position $gate_x {
        lappend drops [list $side gate $net $position $pad_edge]
    }
}

# Size the slots
# A slot and its mirror image take the wider span of the two, so the cell is
# symmetric about the axis.
set spans {}
foreach slot $slots {
    lassign $slot p_group n_group
    lappend spans [expr {max([group_width $p_group], [group_width $n_group])}]
}
set count [llength $slots]
for {set k 0} {$k < $count} {incr k} {
    set mirror [expr {$count - 1 - $k}]
    lset spans $k [expr {max([lindex $spans $k], [lindex $spans $mirror])}]
}

# Lay out the slots
# The clock slots at the ends stand clock_gap from their neighbours.
set clock_gap 2.0
set x 1.3
set slot_centers {}
set last [expr {[llength $slots] - 1}]
foreach slot $slots span $spans {
    lassign $slot p_group n_group
    set index [llength $slot_centers]
    set center [expr {$x + $span / 2.0}]
    lappend slot_centers $center
    set gap [expr {$index == 0 || $index == $last - 1 ? $clock_gap : 0.7}]
    set x [expr {$x + $span + $gap}]
    foreach group [list $p_group $n_group] side {P N} {
        set device_x [expr {$center - [group_width $group] / 2.0}]
        foreach cell $group {
            lassign [cell_geometry $cell] width length fingers
            set half [expr {[diffusion_width $length $fingers [lindex $cell 2]] / 2.0}]
            set device_x [expr {$device_x + $half}]
            place_cell $cell $side $device_x
            set device_x [expr {$device_x + $half + 0.7}]
        }
    }
}
set width [expr {$x - 0.7 + 1.3}]
set axis [lindex $slot_centers $axis_slot]
place_cell $input_row Q $axis

# Check that every device is drawn
dict for {device size} $sizes {
    set fingers [lindex $size 2]
    if {![dict exists $drawn_fingers $device] || [dict get $drawn_fingers $device] != $fingers} {
        error "comparator: $device needs $fingers fingers"
    }
}
puts "comparator: [dict size $columns] cells placed, cell $width um wide, $height um high"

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
# Slot strips run up (P) or down (N) to their channel, input row strips down into the P
# channel, and gates into the channel they face. Slot sources on vss run down to the
# ring, and the dummy gates run up to the vdd rail.
set rail_low [lindex $vdd_rail 0]
set landings {}
set channel_tables [dict create P:strip $p_track N:strip $n_track Q:strip $q_track \
    P:gate $g_track N:gate $g_track Q:gate $i_track]
foreach drop $drops {
    lassign $drop side kind net x start
    set x1 [expr {$x - 0.13}]
    set x2 [expr {$x + 0.13}]
    if {$kind eq "strip" && $net eq "vss"} {
        rect metal1 $x1 [expr {$ring_width - 0.1}] $x2 $start
        continue
    }
    if {$side eq "Q" && $kind eq "gate" && $net eq "vdd"} {
        rect metal1 $x1 $start $x2 [expr {$rail_low + 0.1}]
        continue
    }
    set track [dict get [dict get $channel_tables $side:$kind] $net]
    set y [dict get $tracks $track]
    set low $y
    set high $y
    set floor [dict get {P:strip P N:strip N Q:strip Q P:gate G N:gate G Q:gate I} $side:$kind]:$net
    if {[dict exists $floors $floor]} {
        set end [dict get $tracks [dict get $floors $floor]]
        set low [expr {min($y, $end)}]
        set high [expr {max($y, $end)}]
    }
    if {($side eq "P" && $kind eq "strip") || ($side ne "P" && $kind eq "gate")} {
        set span [list $start [expr {$high + 0.15}]]
    } else {
        set span [list [expr {$low - 0.15}] $start]
    }
    rect metal1 $x1 [lindex $span 0] $x2 [lindex $span 1]
    lappend landings [list $track $net $x $span]
    extend_strap $track $net $x
    if {$floor in $tied_floors} {
        set end_track [dict get $floors $floor]
        lappend landings [list $end_track $net $x $span]
        extend_strap $end_track $net $x
    }
}

# Land the drops on their tracks
# Two drops of one net closer than the Via1 pitch, a P gate above an N gate, share
# one via and are joined in Metal1 where they run side by side.
set landings [lsort -real -index 2 $landings]
set landed {}
foreach landing $landings {
    lassign $landing track net x span
    set joined 0
    foreach previous $landed {
        lassign $previous previous_track previous_net previous_x previous_span
        if {$previous_track eq $track && $previous_net eq $net && $x - $previous_x < 0.5} {
            set low [expr {max([lindex $span 0], [lindex $previous_span 0])}]
            set high [expr {min([lindex $span 1], [lindex $previous_span 1])}]
            rect metal1 [expr {$previous_x - 0.13}] $low [expr {$x + 0.13}] $high
            set joined 1
        }
    }
    if {!$joined} {
        via1_at $x [dict get $tracks $track]
        lappend landed $landing
    }
}

# Draw the jumpers
set jumper_x [dict create]
set channel_tracks [dict create P [dict merge $p_track $q_track] G $g_track N $n_track]
foreach {net device kind index channels} $jumpers {
    set x [lindex [dict get $columns $device $kind] $index]
    dict set jumper_x $net $x
    set levels {}
    foreach channel $channels {
        set track [dict get [dict get $channel_tracks $channel] $net]
        extend_strap $track $net $x
        lappend levels [dict get $tracks $track]
        via2_at $x [dict get $tracks $track]
    }
    set low [expr {[tcl::mathfunc::min {*}$levels] - 0.15}]
    set high [expr {[tcl::mathfunc::max {*}$levels] + 0.15}]
    rect metal3 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
}

# Tie the vdd tracks to the rail
# A jumper in each gap beside the second-stage slots joins the rail to both vdd
# tracks, so the shields of the drain pair are fed from both ends alike.
set rail_y [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
set stage_left [lindex $slot_centers [expr {$axis_slot - 1}]]
set gap_offset [expr {$axis - $stage_left + [lindex $spans [expr {$axis_slot - 1}]] / 2.0 + 0.35}]
foreach x [list [expr {$axis - $gap_offset}] [expr {$axis + $gap_offset}]] {
    foreach track {V1 V2} {
        extend_strap $track vdd $x
        via2_at $x [dict get $tracks $track]
    }
    via2_at $x $rail_y
    rect via1 [expr {$x - 0.1}] [expr {$rail_y - 0.1}] [expr {$x + 0.1}] [expr {$rail_y + 0.1}]
    rect metal2 [expr {$x - 0.3}] [expr {$rail_y - 0.13}] [expr {$x + 0.3}] [expr {$rail_y + 0.13}]
    rect metal3 [expr {$x - 0.13}] [expr {[dict get $tracks V1] - 0.15}] \
        [expr {$x + 0.13}] [expr {$rail_y + 0.15}]
}

# Match the pair straps
foreach {track_a net_a track_b net_b mirror} $pairs {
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
lassign [dict get $straps {I1 inp}] input_low input_high

# Shield the drain pair
# Both vdd tracks cover the drain straps and stay symmetric about the axis.
foreach track {V1 V2} {
    lassign [dict get $straps [list $track vdd]] low high
    lassign [dict get $straps {D1 drain_a}] drain_low drain_high
    set low [expr {min($low, $drain_low, 2 * $axis - $high)}]
    dict set straps [list $track vdd] [list $low [expr {2 * $axis - $low}]]
}

# Draw the Metal2 straps
# Short straps are stretched to the Metal2 minimum area.
dict for {key span} $straps {
    lassign $key track net
    lassign $span low high
    set y [dict get $tracks $track]
    set short [expr {0.6 - ($high - $low + 0.3)}]
    if {$short > 0} {
        set low [expr {$low - $short / 2.0}]
        set high [expr {$high + $short / 2.0}]
    }
    rect metal2 [expr {$low - 0.15}] [expr {$y - 0.13}] [expr {$high + 0.15}] [expr {$y + 0.13}]
}
puts "comparator: [llength $drops] drops, [dict size $straps] straps, [dict size $jumper_x] jumpers"

# Shield the pair tracks from clk_b
# A vss strap runs the whole width between clk_b and the gate tracks of the pairs,
# tied to the substrate ring at both ends, so that clk_b reaches no pair net along
# its length.
set shield_y [dict get $tracks S1]
rect metal2 0.05 [expr {$shield_y - 0.13}] [expr {$width - 0.05}] [expr {$shield_y + 0.13}]
foreach x [list 0.2 [expr {$width - 0.2}]] {
    rect via1 [expr {$x - 0.1}] [expr {$shield_y - 0.1}] [expr {$x + 0.1}] [expr {$shield_y + 0.1}]
}

# Shield the clock slots
# A vss column in Metal1 and Metal3 rises from the ring in the middle of each clock
# gap, between the clock drops and jumpers of the end slots and those of their
# neighbours.
foreach index [list 0 [expr {$last - 1}]] {
    set x [expr {[lindex $slot_centers $index] + [lindex $spans $index] / 2.0 + $clock_gap / 2.0}]
    set top [expr {[lindex $vdd_rail 0] - 0.3}]
    rect metal1 [expr {$x - 0.13}] [expr {$ring_width - 0.1}] [expr {$x + 0.13}] $top
    rect metal3 [expr {$x - 0.13}] 0.05 [expr {$x + 0.13}] $top
    rect metal2 [expr {$x - 0.25}] 0.05 [expr {$x + 0.25}] 0.35
    rect via1 [expr {$x - 0.1}] 0.1 [expr {$x + 0.1}] 0.3
    via2_at $x 0.2
}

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
port_label inp metal2 [expr {$input_low - 0.12}] [dict get $tracks I1]
port_label inn metal2 [expr {$input_low - 0.12}] [dict get $tracks I2]
port_label clk metal2 [expr {[lindex [dict get $straps {G0 clk}] 0] - 0.12}] [dict get $tracks G0]
foreach net {outp outn} {
    port_label $net metal3 [dict get $jumper_x $net] [dict get $tracks G4]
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
