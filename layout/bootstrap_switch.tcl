# Bootstrapped switch layout

puts "bootstrap_switch: drawing"
cellname rename (UNNAMED) bootstrap_switch
load bootstrap_switch
tech unlock *
snap internal

# Paint a rectangle
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a via of 0.3 um, stacked from the lowest to the highest named layer
# Metal2 to Metal5 get pads of 0.3 by 0.5 um for their 0.144 um2 minimum area.
proc via {x y args} {
    set metals {via1 {metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach layer $args {
        foreach metal [dict get $metals $layer] {
            rect $metal [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        }
    }
    foreach layer $args {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# Label a net on metal
proc pin {net layer x y} {
    box values $x $y $x $y
    label $net FreeSans 0.3 0 0 0 c $layer
    port make
}

# Place one of the kit's transistors
# The generator draws w per finger, so w here is the netlist width over the fingers.
# Each device records where its strips and gate contacts lie, for the wiring below.
proc device {name kind w l nf x y} {
    global devices
    box values $x $y $x $y
    magic::gencell sg13g2::sg13_lv_$kind $name w $w l $l nf $nf guard 0 gate_ring 0 \
        full_metal 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0
    set pitch [expr {$l + 0.38}]
    if {$kind eq "pmos"} {
        set strip_x [expr {$x + 0.46}]
        set bottom [expr {$y + 0.38}]
        set top [expr {$y + $w + 0.24}]
        set gate_y [expr {$y + $w + 0.45}]
        set gate_x [expr {$x + 0.65 + $l / 2.0}]
    } else {
        set strip_x [expr {$x + 0.15}]
        set bottom [expr {$y + 0.25}]
        set top [expr {$y + $w + 0.11}]
        set gate_y [expr {$y + $w + 0.32}]
        set gate_x [expr {$x + 0.34 + $l / 2.0}]
    }
    dict set devices $name [dict create kind $kind pitch $pitch nf $nf strip_x $strip_x \
        bottom $bottom top $top gate_y $gate_y gate_x $gate_x]
}

# Read a device's geometry
proc geometry {name key} {
    global devices
    return [dict get $devices $name $key]
}

# Find the centre of strip k
proc strip {name k} {
    return [expr {[geometry $name strip_x] + $k * [geometry $name pitch]}]
}

# List the strips of one side, even (0, 2, ...) or odd
proc strips {name side} {
    set list {}
    for {set k [expr {$side eq "even" ? 0 : 1}]} {$k <= [geometry $name nf]} {incr k 2} {
        lappend list $k
    }
    return $list
}

# Join the gates and return the point of their via stack
# The M1 bar runs over the gate contacts and on past the last strip, where the stack sits.
proc gate {name} {
    set y [geometry $name gate_y]
    set nf [geometry $name nf]
    set end [expr {[strip $name $nf] + 0.51}]
    rect metal1 [expr {[geometry $name gate_x] - 0.13}] $y [expr {$end + 0.15}] [expr {$y + 0.3}]
    via $end [expr {$y + 0.15}] via1
    return [list $end [expr {$y + 0.15}]]
}

# Join one side's strips on M2 at height y and return the point of its first strip
proc side {name side y} {
    set list [strips $name $side]
    foreach k $list {
        via [strip $name $k] $y via1
    }
    set first [strip $name [lindex $list 0]]
    set last [strip $name [lindex $list end]]
    rect metal2 [expr {$first - 0.15}] [expr {$y - 0.15}] [expr {$last + 0.15}] [expr {$y + 0.15}]
    return [list $first $y]
}

# Run one side's strips down to a rail on M1
proc down {name side y} {
    foreach k [strips $name $side] {
        set x [strip $name $k]
        rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {[geometry $name bottom] + 0.3}]
    }
}

# Run one side's strips down to a rail on M2
proc down2 {name side y} {
    foreach k [strips $name $side] {
        set x [strip $name $k]
        set top [expr {[geometry $name bottom] + 0.15}]
        via $x $top via1
        rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$top + 0.15}]
    }
}

# Tracks in the channel above the row
set tracks {top gate bottom body discharge pgate pgate_mid hold hold_mid sample samplen
    sample_late late1 sample_later}
set track_y 7.4
set track_pitch 0.7
foreach net $tracks {
    set track($net) $track_y
    set track_y [expr {$track_y + $track_pitch}]
}

# Rise from a point to a net's track on M3
proc rise {net point} {
    global track reach
    lassign $point x y
    via $x $y via2
    via $x $track($net) via2
    rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $track($net)
    lappend reach($net) $x
}

# Rails below the row
set vss_y1 -3.3
set vss_y2 -2.7
set vdd_y1 -4.4
set vdd_y2 -3.8

# Feedthrough replica below the rails, then the ring and the port ends
set replica_length 3.45
set replica_y [expr {$vdd_y1 - 0.6 - $replica_length}]
set ring_y [expr {$replica_y - 1.0}]
set port_y [expr {$ring_y - 1.0}]

# Boost capacitor
# The top plate (TopMetal1) is net top and the bottom plate (Metal5) is net bottom.
puts "bootstrap_switch: placing the boost capacitor"
box values 0 -4.4 0 -4.4
magic::gencell sg13g2::cap_cmim xboost w 22 l 22 doports 0

# Bring the bottom plate to its track
rect metal5 23.0 [expr {$track(bottom) - 0.2}] 24.2 [expr {$track(bottom) + 0.2}]
via 23.9 $track(bottom) via2 via3 via4
lappend reach(bottom) 23.9

# Bring the top plate to its track
# TopVia1 needs a wide landing, so the top plate leaves the capacitor through its own M5 island.
rect metal6 22.0 [expr {$track(top) - 0.85}] 25.6 [expr {$track(top) + 0.85}]
rect via5 24.2 [expr {$track(top) - 0.5}] 25.2 [expr {$track(top) + 0.5}]
rect metal5 24.1 [expr {$track(top) - 0.6}] 25.3 [expr {$track(top) + 0.6}]
via 24.7 $track(top) via2 via3 via4
lappend reach(top) 24.7

# Charge devices in the well of the top plate
puts "bootstrap_switch: placing the devices"
device xcharge pmos 1 0.13 1 27.0 0
device xconnect pmos 2 0.13 2 29.6 0
box values 26.6 -0.4 32.6 3.6
sg13g2::nwell_draw
rise top [list 26.6 3.0]
via 26.6 3.0 via1

# Wire the charge devices
rise gate [gate xcharge]
rise top [side xcharge odd 1.0]
down2 xcharge even $vdd_y1
rise pgate [gate xconnect]
rise top [side xconnect even 1.3]
rise gate [side xconnect odd 2.0]

# Isolated p-well around a device region
# A p-tap ring holds the well 0.75 um outside the devices, the deep n-well reaches 1.55 um past
# the ring (nBuLay encloses the well's active by 1.24 um), and the kit's ring of n-well and n-taps
# is widened inwards so that it overlaps the deep n-well by 0.8 um. Returns the deep n-well box.
proc isolated {x1 y1 x2 y2} {
    set r [list [expr {$x1 - 0.75}] [expr {$y1 - 0.75}] [expr {$x2 + 0.75}] [expr {$y2 + 0.75}]]
    box values {*}$r
    sg13g2::guard_ring_draw psc psd
    lassign $r x1 y1 x2 y2
    set d [list [expr {$x1 - 1.55}] [expr {$y1 - 1.55}] [expr {$x2 + 1.55}] [expr {$y2 + 1.55}]]
    lassign $d x1 y1 x2 y2
    rect nwell [expr {$x1 - 0.425}] [expr {$y1 - 0.425}] [expr {$x1 + 0.8}] [expr {$y2 + 0.425}]
    rect nwell [expr {$x2 - 0.8}] [expr {$y1 - 0.425}] [expr {$x2 + 0.425}] [expr {$y2 + 0.425}]
    rect nwell [expr {$x1 - 0.425}] [expr {$y1 - 0.425}] [expr {$x2 + 0.425}] [expr {$y1 + 0.8}]
    rect nwell [expr {$x1 - 0.425}] [expr {$y2 - 0.8}] [expr {$x2 + 0.425}] [expr {$y2 + 0.425}]
    box values {*}$d
    sg13g2::deep_nwell_draw
    return $d
}

# Tie a deep n-well ring to the vdd rail at x
proc ring_to_vdd {box x} {
    global vdd_y1
    set y [expr {[lindex $box 1] - 0.03}]
    via $x $y via1
    rect metal2 [expr {$x - 0.15}] $vdd_y1 [expr {$x + 0.15}] $y
}

# Isolated well of the switch
# The body follows vin while tracking. The deep n-well and its ring sit on vdd.
device xswitch nmos 4 0.13 6 38.5 0
device xbottom_input nmos 2 0.13 2 43.5 0
device xbody_track nmos 1 0.13 1 46.3 0
set well [isolated 38.5 0 47.62 4.62]
ring_to_vdd $well 37.5

# Wire the switch
# vin and vout leave downwards on M3, vout from the middle strip, and never meet the
# boosted nets above.
set vin_point [side xswitch even 0.7]
side xswitch odd 1.5
rise gate [gate xswitch]
side xbottom_input even 0.7
rect metal2 [lindex $vin_point 0] 0.55 [strip xbody_track 0] 0.85
via [strip xbody_track 0] 0.7 via1
rise bottom [side xbottom_input odd 1.5]
rise gate [gate xbottom_input]
rise gate [gate xbody_track]
rise body [side xbody_track odd 0.7]
rect metal1 [expr {[strip xbody_track 1] - 0.13}] -0.83 [expr {[strip xbody_track 1] + 0.13}] 0.5

# Feedthrough replica
# vcross, the other side's input, couples to vout through a copy of the switch's source and
# drain wiring with no device beneath, so that it cancels the vin to vout coupling. Being the
# same metal, it follows that coupling at every corner, which MIM units did not. vout takes
# the outer strips and lower bar as vin does in the switch, and vcross the inner ones.
puts "bootstrap_switch: drawing the feedthrough replica"
dict set devices replica [dict create pitch [geometry xswitch pitch] nf [geometry xswitch nf] \
    strip_x [strip xswitch 3]]
foreach k [concat [strips replica even] [strips replica odd]] {
    set x [strip replica $k]
    rect metal1 [expr {$x - 0.15}] $replica_y [expr {$x + 0.15}] [expr {$replica_y + $replica_length}]
}
set replica_vout [side replica even [expr {$replica_y + 0.45}]]
side replica odd [expr {$replica_y + 1.25}]
via {*}$replica_vout via2

# Run vin, vout and vcross down to the port ends on M3
# vout passes over the replica's first strip and lower bar, as vin does in the switch.
set vcross_point [list [strip replica 3] [expr {$replica_y + 1.25}]]
foreach {net point} [list vin $vin_point vout [list [strip xswitch 3] 1.5] vcross $vcross_point] {
    lassign $point x y
    via $x $y via2
    rect metal3 [expr {$x - 0.15}] $port_y [expr {$x + 0.15}] $y
    pin $net metal3 $x [expr {$port_y + 0.2}]
}

# Isolated well of the cascode
# Its p-well is tied to its source, the discharge node, and its gate to the vdd ring.
device xgate_cascode nmos 2 0.13 8 55.42 0
set well [isolated 55.42 0 60.31 2.62]
ring_to_vdd $well 54.2
down xgate_cascode even -0.83
via [strip xgate_cascode 0] -0.75 via1
rise discharge [list [strip xgate_cascode 0] -0.75]
rise gate [side xgate_cascode odd 1.5]
lassign [gate xgate_cascode] x y
set top [expr {[lindex $well 3] + 0.03}]
via $x $top via1
rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $top

# Logic devices on the substrate
# Each row gives the device, its size, the nets of its even and odd strips and of its gate.
# vss on the even strips runs down to the rail. Every other net rises to its track.
set nmos {
    xgate_off 2 0.13 4 vss discharge samplen
    xinverter_n 2 0.13 2 vss samplen sample
    xdelay_n 0.5 0.13 1 vss sample_late samplen
    xlate1_n 0.5 0.5 1 vss late1 sample_late
    xlate2_n 0.5 0.5 1 vss sample_later late1
    xhold_n2 1 0.13 1 vss hold_mid sample_later
    xhold_n1 1 0.13 1 hold_mid hold sample
    xbody_hold 1 0.13 1 vss body late1
    xbottom_reset 2 0.13 1 vss bottom hold
    xpgate_late 1 0.13 1 bottom pgate_mid sample_late
    xpgate_down 1 0.13 1 pgate_mid pgate sample
}
set pmos {
    xinverter_p 2 0.13 4 vdd samplen sample
    xdelay_p 1 0.13 1 vdd sample_late samplen
    xlate1_p 0.5 0.5 1 vdd late1 sample_late
    xlate2_p 0.5 0.5 1 vdd sample_later late1
    xhold_p1 1 0.13 1 vdd hold sample
    xhold_p2 1 0.13 1 vdd hold sample_later
    xpgate_up 0.5 0.13 1 vdd pgate sample
}

# Place and wire one group of logic devices from x
proc group {kind list x} {
    global vss_y2 vdd_y1
    foreach {name w l nf even odd input} $list {
        device $name $kind $w $l $nf $x 0
        set y [expr {([geometry $name bottom] + [geometry $name top]) / 2.0}]
        switch $even {
            vss {down $name even $vss_y2}
            vdd {down2 $name even $vdd_y1}
            default {rise $even [side $name even $y]}
        }
        rise $odd [side $name odd $y]
        rise $input [gate $name]
        set x [expr {$x + $nf * [geometry $name pitch] + 0.30 + ($kind eq "pmos" ? 0.62 : 0) + 0.9}]
    }
    return $x
}

# Place the logic
set x [group nmos $nmos 66.0]
set pmos_start [expr {$x + 1.2}]
set x [group pmos $pmos [expr {$pmos_start + 0.4}]]
set end [expr {$x + 0.4}]

# Well of the logic PMOS
box values $pmos_start -0.4 $end 3.6
sg13g2::nwell_draw
via $pmos_start 0.5 via1
rect metal2 [expr {$pmos_start - 0.15}] $vdd_y1 [expr {$pmos_start + 0.15}] 0.5

# Draw the tracks
puts "bootstrap_switch: drawing the tracks"
foreach net $tracks {
    set xs [lsort -real $reach($net)]
    rect metal2 [expr {[lindex $xs 0] - 0.15}] [expr {$track($net) - 0.15}] \
        [expr {[lindex $xs end] + 0.15}] [expr {$track($net) + 0.15}]
}

# Draw the rails and the substrate ties beneath vss
set right [expr {$end + 1.0}]
rect metal1 65.5 $vss_y1 [expr {$right + 0.1}] $vss_y2
rect psd 65.5 -3.22 $right -2.78
rect psc 65.57 -3.15 [expr {$right - 0.07}] -2.85
rect metal2 26.0 $vdd_y1 $end $vdd_y2

# Ring the cell with substrate ties
box values -1.0 $ring_y $right 19.6
sg13g2::subconn_guard_draw

# Label the ports and the gate node
pin vdd metal2 [expr {$end - 0.5}] [expr {($vdd_y1 + $vdd_y2) / 2.0}]
pin vss metal1 [expr {$right - 1.0}] [expr {$vss_y1 + 0.05}]
pin sample metal2 [expr {[lindex [lsort -real $reach(sample)] 0] + 0.26}] $track(sample)
pin gate metal2 [expr {[lindex [lsort -real $reach(gate)] 0] + 0.2}] $track(gate)

# Write the layout
select top cell
puts "bootstrap_switch: cell [box values]"
file mkdir build/layout
gds write build/layout/bootstrap_switch.gds
puts "bootstrap_switch: wrote build/layout/bootstrap_switch.gds"
quit -noprompt
